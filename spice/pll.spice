* ============================================================================
* pll.spice            Bausel loop, every analog block as transistors
* ============================================================================
* Needs the leaf cells (hold_gate pfd lock_det pump biasgen vco_cell div2 divp
* buffer vctl_mon) and ring.spice. C_1, C_2 and the decoupling are ideal with the
* corner's spread.

.subckt pll ref_clk band0 band1 band2 p0 p1 p2 p3 hold freeze oe div_rstb en clk_out fb_clk
+ vctl_hi vctl_lo phase_ok vdd vss
+ c1=24p c2=2p cdecap=1n

* ----------------------------------------------------------------------------
* Phase detector and pumps
* ----------------------------------------------------------------------------
* freeze resets the pfd alone. The pump's centre tie follows hold alone, so
* that vctl holds on C_1 while the reference is lost.

xhold   hold freeze pfd_hold vdd vss                              hold_gate
xpfd    ref_clk fb_clk pfd_hold up upb dn dnb vdd vss             pfd
xpump   up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd vss pump
xlock   up dn ref_clk phase_ok vdd vss                            lock_det

* ----------------------------------------------------------------------------
* Bias and oscillator
* ----------------------------------------------------------------------------
xbias   vctl vbp vbn band0 band1 band2 en vdd vss                 biasgen
xring   vbp vbn band0 band1 band2 outp outn vdd vss               ring

* ----------------------------------------------------------------------------
* Loop capacitors and decoupling
* ----------------------------------------------------------------------------
* C_1 and C_2 go to vdd, because the ring's speed follows vdd - vctl and
* vdd - vbp, so supply ripple must move both nodes with it. cdecap with the
* supply's 1 nH resonates at 159 MHz, below the reference, with Q near 1.

c1      vctl vdd {c1*cap_scale}
c2      vbp  vdd {c2*cap_scale}
cdecap  vdd  vss {cdecap*cap_scale}

* ----------------------------------------------------------------------------
* Feedback divider and output buffer
* ----------------------------------------------------------------------------
xdiv2   outp outn div2_out div2_outb vdd vss                      div2
xdivp   div2_out p0 p1 p2 p3 div_rstb fb_clk vdd vss              divp
xbuf    outp outn oe en clk_out vdd vss                           buffer

* ----------------------------------------------------------------------------
* Control window monitor
* ----------------------------------------------------------------------------
xmon    vctl ref_clk vctl_hi vctl_lo vdd vss                      vctl_mon

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_hold   pfd_hold  vss {cwire}
cw_up     up        vss {cwire}
cw_upb    upb       vss {cwire}
cw_dn     dn        vss {cwire}
cw_dnb    dnb       vss {cwire}
cw_vctl   vctl      vss {cwire}
cw_vbp    vbp       vss {cwire}
cw_vbn    vbn       vss {cwire}
cw_d2     div2_out  vss {cwire}
cw_d2b    div2_outb vss {cwire}
cw_fb     fb_clk    vss {cwire}
cw_clk    clk_out   vss {cwire}
cw_hi     vctl_hi   vss {cwire}
cw_lo     vctl_lo   vss {cwire}
cw_ok     phase_ok  vss {cwire}
.ends pll
