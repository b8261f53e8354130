* ============================================================================
* pll.spice            Bausel loop, every analog block as transistors
* ============================================================================
* Needs the leaf cells (pfd pump biasgen vco_cell div2 divp buffer) and
* ring.spice. C_1 is an ideal capacitor with the corner's spread.

.subckt pll ref_clk band0 band1 band2 p0 p1 p2 p3 hold div_rstb en clk_out fb_clk vdd vss
+ c1=24p

* ----------------------------------------------------------------------------
* Phase detector and pumps
* ----------------------------------------------------------------------------
xpfd    ref_clk fb_clk hold up upb dn dnb vdd vss                 pfd
xpump   up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd vss pump
c1      vctl vss {c1*cap_scale}

* ----------------------------------------------------------------------------
* Bias and oscillator
* ----------------------------------------------------------------------------
xbias   vctl vbp vbn band0 band1 band2 en vdd vss                 biasgen
xring   vbp vbn band0 band1 band2 outp outn vdd vss               ring

* ----------------------------------------------------------------------------
* Feedback divider and output buffer
* ----------------------------------------------------------------------------
xdiv2   outp outn div2_out div2_outb vdd vss                      div2
xdivp   div2_out p0 p1 p2 p3 div_rstb fb_clk vdd vss              divp
xbuf    outp outn clk_out vdd vss                                 buffer

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_up     up        vss {cwire}
cw_upb    upb       vss {cwire}
cw_dn     dn        vss {cwire}
cw_dnb    dnb       vss {cwire}
cw_vctl   vctl      vss {cwire}
cw_vbp    vbp       vss {cwire}
cw_vbn    vbn       vss {cwire}
cw_outp   outp      vss {cwire}
cw_outn   outn      vss {cwire}
cw_d2     div2_out  vss {cwire}
cw_d2b    div2_outb vss {cwire}
cw_fb     fb_clk    vss {cwire}
cw_clk    clk_out   vss {cwire}
.ends pll
