* ============================================================================
* behavioural.spice    behavioural pfd, pumps, bias and oscillator-divider
* ============================================================================
* Every state node is a B-source target driven through an RC, and a held
* state feeds its own logic level back as the target, which latches it at a
* rail. The XSPICE d_dff was not used because its bridges sample on the time
* step and default to 1 ns delays, which would blur ps phase errors.

* ----------------------------------------------------------------------------
* Helpers
* ----------------------------------------------------------------------------
* Logic level of a node against the local supply, 0 to 1 over about 80 mV.

.func logic_level(x, supply) {0.5*(1 + tanh((x - 0.5*supply)/0.02))}
.func either(a, b) {1 - (1 - a)*(1 - b)}

* ============================================================================
* pfd_b               phase-frequency detector with delayed reset
* ============================================================================
* Each flip-flop is a master and a slave latch with D tied high. treset is
* close to the overlap of up and dn at the pump. Both flip-flops are held
* reset for the operating point (time = 0), so the detector starts idle.

.subckt pfd_b ref fb hold up upb dn dnb vdd vss
+ tlatch=1p treset=30p tedge=15p rout=1k cin=1f

.param rlatch = 1k
.param clatch = {tlatch/rlatch}
.param creset = {treset/0.6931/rlatch}
.param cout   = {tedge/2.197/rout}

* input gate load
cref  ref vss {cin}
cfb   fb  vss {cin}

* reset and hold
brst_t rst_t vss V = {v(vdd,vss)*(logic_level(v(upq,vss), v(vdd,vss))*logic_level(v(dnq,vss), v(vdd,vss))
+                     + logic_level(v(rst,vss), v(vdd,vss))
+                       *either(logic_level(v(upq,vss), v(vdd,vss)), logic_level(v(dnq,vss), v(vdd,vss))))}
rrst   rst_t rst {rlatch}
crst   rst   vss {creset}
bclear clear vss V = {1 - (time > 0)*(1 - logic_level(v(rst,vss), v(vdd,vss)))
+                        *(1 - logic_level(v(hold,vss), v(vdd,vss)))}

* up flip-flop, clocked by ref
bupm_t upm_t vss V = {v(vdd,vss)*(1 - v(clear,vss))*(1 - logic_level(v(ref,vss), v(vdd,vss))
+                     + logic_level(v(ref,vss), v(vdd,vss))*logic_level(v(upm,vss), v(vdd,vss)))}
rupm   upm_t upm {rlatch}
cupm   upm   vss {clatch}
bupq_t upq_t vss V = {v(vdd,vss)*(1 - v(clear,vss))*(logic_level(v(ref,vss), v(vdd,vss))*logic_level(v(upm,vss), v(vdd,vss))
+                     + (1 - logic_level(v(ref,vss), v(vdd,vss)))*logic_level(v(upq,vss), v(vdd,vss)))}
rupq   upq_t upq {rlatch}
cupq   upq   vss {clatch}

* dn flip-flop, clocked by fb
bdnm_t dnm_t vss V = {v(vdd,vss)*(1 - v(clear,vss))*(1 - logic_level(v(fb,vss), v(vdd,vss))
+                     + logic_level(v(fb,vss), v(vdd,vss))*logic_level(v(dnm,vss), v(vdd,vss)))}
rdnm   dnm_t dnm {rlatch}
cdnm   dnm   vss {clatch}
bdnq_t dnq_t vss V = {v(vdd,vss)*(1 - v(clear,vss))*(logic_level(v(fb,vss), v(vdd,vss))*logic_level(v(dnm,vss), v(vdd,vss))
+                     + (1 - logic_level(v(fb,vss), v(vdd,vss)))*logic_level(v(dnq,vss), v(vdd,vss)))}
rdnq   dnq_t dnq {rlatch}
cdnq   dnq   vss {clatch}

* output drivers
bup_t  up_t  vss V = {v(vdd,vss)*logic_level(v(upq,vss), v(vdd,vss))}
bupb_t upb_t vss V = {v(vdd,vss)*(1 - logic_level(v(upq,vss), v(vdd,vss)))}
bdn_t  dn_t  vss V = {v(vdd,vss)*logic_level(v(dnq,vss), v(vdd,vss))}
bdnb_t dnb_t vss V = {v(vdd,vss)*(1 - logic_level(v(dnq,vss), v(vdd,vss)))}
rup    up_t  up  {rout}
rupb   upb_t upb {rout}
rdn    dn_t  dn  {rout}
rdnb   dnb_t dnb {rout}
cup    up    vss {cout}
cupb   upb   vss {cout}
cdn    dn    vss {cout}
cdnb   dnb   vss {cout}
.ends pfd_b

* ============================================================================
* pump_b              integrating and proportional pumps
* ============================================================================
* up sinks current from vctl and vbp, because a lower vbp speeds the ring.
* Each switch follows the crossing of its true and complement inputs over
* about vsw, so that its current edges span several ps and a 2 ps step
* resolves them. With 80 mV switching the settled phase moved by 0.5 ps
* between 2 ps and 1 ps steps. The band inputs only load their nets, since
* ii and ip are set per run.

.subckt pump_b up upb dn dnb vctl vbp vbn hold band0 band1 band2 vdd vss
+ ii=20u ip=230u vsw=0.2 rhold=530 cin=1f

cup    up    vss {cin}
cupb   upb   vss {cin}
cdn    dn    vss {cin}
cdnb   dnb   vss {cin}
chold  hold  vss {cin}
cband0 band0 vss {cin}
cband1 band1 vss {cin}
cband2 band2 vss {cin}

bint  vctl vss I = {0.5*ii*(tanh(v(up,upb)/vsw) - tanh(v(dn,dnb)/vsw))}
bprop vbp  vss I = {0.5*ip*(tanh(v(up,upb)/vsw) - tanh(v(dn,dnb)/vsw))}

* hold to the window centre
bhold vctl vss I = {logic_level(v(hold,vss), v(vdd,vss))*(v(vctl,vss) - 0.5*v(vdd,vss))/rhold}
.ends pump_b

* ============================================================================
* biasgen_b           replica bias with a resistive vbp output
* ============================================================================
* vbp follows vctl through rout, the half-buffer's output resistance, which
* turns the proportional pump's current into a frequency step. vbn moves
* with vctl by gn. en low leaves vbp at vdd and vbn at vss.

.subckt biasgen_b vctl vbp vbn band0 band1 band2 en vdd vss
+ rout=400 vctl0=0.35 vbn0=0.45 gn=-0.5 rn=200 cin=1f

cvctl  vctl  vss {cin}
cen    en    vss {cin}
cband0 band0 vss {cin}
cband1 band1 vss {cin}
cband2 band2 vss {cin}

bvbp_t vbp_t vss V = {logic_level(v(en,vss), v(vdd,vss))*v(vctl,vss)
+                     + (1 - logic_level(v(en,vss), v(vdd,vss)))*v(vdd,vss)}
rvbp   vbp_t vbp {rout}
bvbn_t vbn_t vss V = {logic_level(v(en,vss), v(vdd,vss))*(vbn0 + gn*(v(vctl,vss) - vctl0))}
rvbn   vbn_t vbn {rn}
.ends biasgen_b

* ============================================================================
* vcodiv_b            ring and feedback divider as a phase integrator
* ============================================================================
* The phase is f0*time + dev + phase0 output cycles, where the node dev
* (1 V a cycle) integrates the frequency deviation. The large f0*time term
* stays out of the node, so that its relative tolerance is far below a ps. A line
* delays dev by tdiv, so each fb edge follows its own output edge by tdiv
* even while the frequency moves. dev is held at 0 for the operating point
* only. fb rises once every ndiv output cycles, with 10-90 % edges of tedge.
* kp is fitted to the proportional kick of the transistor chain, not to a
* static sweep of vbp, and kn then makes the slow gain through vctl match
* the trim's K_VCO, so that one fit serves both loop paths. vbp acts
* against vdd (vdd0 in the fitted run), because the loads hang from vdd and
* the settling run's supply drop differs from the chain's.

.subckt vcodiv_b vbp vbn fb vdd vss
+ f0=5g kp=-14g kn=2g vbp0=0.35 vbn0=0.45 vdd0=0.7 ndiv=20
+ cvbp=50f cvbn=100f tdiv=60p phase0=0 tedge=20p rout=200

.param sharpness = {2.197*ndiv/(6.283185307179586*f0*tedge)}

* ring gate load
cgp vbp vss {cvbp}
cgn vbn vss {cvbn}

* phase deviation
bdev vss dev I = {1e-12*(kp*(v(vbp,vdd) - vbp0 + vdd0) + kn*(v(vbn,vss) - vbn0)) - (time > 0 ? 0 : 1e3*v(dev,vss))}
cdev dev vss 1p

* divider delay
bdelay dev_b vss V = {v(dev,vss)}
tdelay dev_b vss dev_d vss z0=1k td={tdiv}
rdelay dev_d vss 1k

* divided clock
bfb_t fb_t vss V = {0.5*v(vdd,vss)*(1 + tanh(sharpness*sin(2*pi*(f0*(time - tdiv) + v(dev_d,vss) + phase0)/ndiv)))}
rfb   fb_t fb {rout}
.ends vcodiv_b
