# Static phase error bench notes

## 1. Bench

The spe bench (benches/spe.py, bench `spe` of signoff/bausel.toml) finds, for each of 16 fixed
mismatch seeds at N = 10 and N = 20, the skew between ref and fb at which the integrating pump
delivers no net charge to vctl over a reference cycle. It adds the mean output edge shift that
pump_prop's net pulse causes at that skew. Every FinFET of the cell netlist carries delvtrand of
15 mV / √nfin sigma from model/bausel/mismatch.py. Each deck sets its seed ahead of the corner
header, because ngspice keeps a deck's first seed option and signoff's header carries one
(.option seed=1). A seed draws the same devices at both N.

Each seed and N is one transient of pfd, pump pair and biasgen at the locked band and vctl, 7 ns
long, with ref and fb rising together at 0.5 and 4.5 ns. The first cycle brings the pfd's dynamic
nodes, vbp and the pump's replica nodes to their cycle, and the second is measured from 3.0 to
7.0 ns. The deck holds the loop's loads, which are listed in the following table.

| Node | Load in the deck |
|---|---|
| vdd | 1 Ω and 1 nH to the source, 1 nF of decoupling times cap_scale |
| vctl | C_1 (24 pF times cap_scale) to vdd, through the probe vc1 |
| vbp | C_2 (2 pF times cap_scale) to vdd, pump_prop through the probe vprop, the ring's gate load to vss |
| vbn | the ring's gate load to vss |
| ref_clk, fb | 20 ps edges through 50 Ω |
| up, upb, dn, dnb, vctl, vbp, vbn | {cwire} to vss |

The ring's gate loads come from blocks.gate_loads at the locked vbp and vbn, as in the settling
run. The pfd has its own hold pin, high for the operating point and released at 0.1 ns, because
its TSPC nodes float at DC. The pump's hold stays low, so that the operating point, taken with
vctl set to its locked value by .ic, settles both pump trims with the seed's draws.

## 2. Measurement

The charge on each probe is kept by a meter, a current-controlled source of gain 1000 into 1 pF,
read as the change of its level over the measured cycle. A trapezoidal sum of the probe current
was tried first and read about 1.8 % low against a run at a 1 ps step. ngspice cuts to backward
Euler for the first step after every breakpoint, and a meter capacitor keeps the same account as
the circuit's own capacitors.

I_i is the mean drain current of the devices that feed pump_int's sink and source tail nodes
(sink_int and source_int) over the same cycle, and I_p that of pump_prop's (sink_prop and
source_prop). With skew counted as the ref edge's time less the fb edge's, a positive skew widens
dn and the zero-charge skew is -Q_0 / I_i, where I_i is the source current for a negative Q_0 and
the sink current otherwise. pump_prop's charge is carried to that skew on its own two currents.

pump_prop's charge over the cycle holds a steady current as well as its pulse. Its output
switches leak out of vbp, about 9 nA at tt and 150 nA at ss (125 °C), which biasgen's half buffer
supplies at a vbp lower by R times the current. That is a DC offset which the integral path takes
out, with no ripple. The steady current is therefore read as the meter's slope from 3.0 to 4.4 ns,
before the measured edge, and left out of pump_prop's net charge. vctl's own leakage is not left
out, because C_1 integrates it and the skew must balance it.

The net charge Q_p of pump_prop kicks the output by k_p Q_p cycles every reference cycle, and the
integral path takes the kick back evenly over the cycle. With the kick taken as acting at once,
the output edges sit on average half a kick from the fb-sampled phase. A kick spread over vbp's
recovery gives less, so half the kick is an upper bound. error_ps is the largest magnitude of
the skew plus that half kick over seeds and both N, and prop_net_ps the largest magnitude of
pump_prop's net charge over its current. The bench fails on any failed run, on a cycle without
exactly one up and one dn pulse, on tail currents of the wrong sign, and when every seed gives the
same charge at an N.

## 3. Pump spread and each seed's loop

I_i and I_p of a seed are the means of its pump's sink and source tail currents over the measured cycle.
Their spread is the sample sigma over the 16 seeds as a share of the mean, at each N, and the bench prints
the worse N of each as int_sigma_pct and prop_sigma_pct. These are judged against the budgets of
architecture, section 5 (4 % for I_i and 2.5 % for I_p) by the own rows pump_int_sigma and
pump_prop_sigma. current_sigma_pct repeats the one that takes the larger share of its budget, and the log
names it.

Each seed's loop is the project's sampled model (phase.LoopModel) with that seed's I_i and I_p, and with
K_VCO, k_p and R measured by this bench at the corner with nominal devices. K_VCO is the slope at N f_REF
of the straight line in ln f through the two band points that place vctl (section 4). k_p is the kick of
section 5. R is biasgen's output resistance at vbp, from two operating points of biasgen and the pump at
the locked vctl, the second with 1 µA drawn out of vbp, as the model bench defines it. C_1 and C_2 are
24 pF and 2 pF times cap_scale. bw_min_mhz and bw_max_mhz are the least and greatest bandwidth over the
seeds and both N, and peak_max_db the greatest peaking.

error_3sigma_ps is the magnitude of the mean of the signed static phase error over the seeds plus three
times its sample sigma, at the worse N.

## 4. Locked band and vctl

The band is picked by cornerfit.search_band, the sequencer's search, on osc bench points
(osc.measure_point, biasgen and ring with div2 and the buffer, 64 steps a cycle within 2 to 5 ps)
at the window centre, each run only when the search reads it. The lock-point trim of the block code
(lock_trim in blocks.py) then steps vctl on ln f from the chosen band's centre point, the first step
with a gain guess of 6 per volt and the later ones by secant, with osc bench points until one lies
within 0.1 % of N f_REF, and fails after five. vbp and vbn are read from that last point.

The osc deck's supply is ideal, while the loop's ring draws its current through the package, so
the loop's vctl and vdd sit about 2 mV lower at the same vdd - vctl (vdd 0.6977 V in the loop
bench's fit at tt). The trimmed vctl of the loop bench at tt (0.35349 V at N = 20) is 2.4 mV below
this bench's 0.35589 V. The zero-skew deck does not draw the ring's current, so its vdd and vctl
keep the osc deck's difference. Single runs of seed 1 at N = 20 and tt, with an earlier form of
the measurement (a sum of the probe currents that kept pump_prop's steady current), read -1.278,
-1.185 and -1.089 ps of error at vctl 0.3535, 0.3559 and 0.3583 V, about 0.04 ps a mV.

## 5. Step and kick choices

The zero-skew runs step at most 20 ps, except over breakpoints every 2 ps from -20 to +120 ps
about each ref rise, -10 to +50 ps about each fall and -10 to +100 ps about the pfd's hold release.
The breakpoints come from a lone PWL source into 1 kΩ. A 20 ps step without them lost the step at
the supply inductor on the first edge, and at the hold release for some seeds.

The one-time comparison below ran the whole bench at tt twice on commit e8d6342, once with these
steps (the tt figures of section 6) and once at a 1 ps step throughout (`BAUSEL_CORNER=tt python3
benches/spe.py --step 1e-12`).

| Figure | Breakpoints and 20 ps | 1 ps throughout | Change |
|---|---|---|---|
| error_ps | 11.801 | 11.774 | 0.23 % |
| prop_net_ps | 13.966 | 13.962 | 0.03 % |
| largest change of one run's error | | | 0.038 ps |
| largest change of one run's net pulse | | | 0.024 ps |
| CPU of the 32 zero-skew runs | 261 s | 842 s | |

k_p comes from blocks.kick_pair, an up and a dn kick at a 2 ps step with nominal devices, started
at 1.5 ns and stopped at 5.5 ns instead of the model bench's 3 and 9 ns. The pairs were compared
once at tt, as the following table shows.

| Point | 1.5 to 5.5 ns | 3 to 9 ns | Change |
|---|---|---|---|
| N = 20, band 6, vctl 0.3535 V | 3.3965e13 cycles/C, 65 s | 3.3795e13 cycles/C, 116 s | +0.5 % |
| N = 10, band 1, vctl 0.34442 V | 1.9156e13 cycles/C, 66 s | 1.8691e13 cycles/C, 105 s | +2.5 % |

The N = 10 tail is the slower one, with R near 2.4 kΩ. With the longer kick's k_p the worst case
at tt (seed 9, N = 10) reads 11.837 ps instead of 11.801 ps, 0.3 % more.

## 6. Results

### 6.1 Matched pump

The figures of the matched pump (pump notes, sections 7 and 8) at each corner follow, each from
`signoff sim signoff/bausel.toml spe --corner C` on commit 885a724, whose decks and cells are those of
the final tree.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| error_ps | at most 15 ps | 7.916 ps | 10.438 ps | 7.754 ps |
| error_3sigma_ps | at most 15 ps (stretch) | 12.347 ps | 15.200 ps | 11.476 ps |
| samples | at least 16 | 16 | 16 | 16 |
| sigma_mv | at least 15 mV | 15 | 15 | 15 |
| prop_net_ps | below 7 ps (architecture, section 5) | 14.447 ps | 17.836 ps | 12.599 ps |
| int_sigma_pct | at most 4 % | 5.528 % | 3.834 % | 7.135 % |
| prop_sigma_pct | at most 2.5 % | 3.948 % | 2.936 % | 5.069 % |
| current_sigma_pct | | 3.948 % (I_p) | 2.936 % (I_p) | 5.069 % (I_p) |
| bw_min_mhz | at least 10 MHz | 12.122 MHz | 13.080 MHz | 11.329 MHz |
| bw_max_mhz | at most 17 MHz | 15.886 MHz | 15.379 MHz | 15.187 MHz |
| peak_max_db | at most 1.5 dB | 0.774 dB | 0.537 dB | 1.334 dB |
| CPU of the bench | 480 s (architecture, section 7) | 520 s | 511 s | 634 s |

The worst error is at seed 9, N = 10, at every corner, and so is the worst mean plus three sigma. At ss
the mean error over the seeds at N = 10 is +4.3 ps, near the offset that section 7 found without
mismatch on the first pump, so error_3sigma_ps misses the stretch row by 0.2 ps there. The least bandwidth is at N = 10 at tt and ff
and at N = 20 at ss, and the greatest peaking, 1.334 dB at ff, is at N = 10.

The CPU line is missed under the machine's load. The ff run shared the machine with a second run of
this worktree. The same kick deck stepped at 11 ms a step at N = 10 and at 21 ms at N = 20 in the
tt run, and the first pump's runs took 396 to 452 s on a quieter machine.
The zero-skew runs took 310 s at tt against 261 s for the first pump.

The bench was run again at each corner on commit 5cc209e, which restores the matched pump unchanged and
changes only the loop bench's settling run (`signoff sim signoff/bausel.toml spe --corner C`, two runs at a
time). Its figures follow in this table, and they lie within 0.03 of those above.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| error_ps | at most 15 ps | 7.914 ps | 10.438 ps | 7.758 ps |
| error_3sigma_ps | at most 15 ps (stretch) | 12.343 ps | 15.200 ps | 11.480 ps |
| samples, sigma_mv | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV |
| prop_net_ps | below 7 ps (architecture, section 5) | 14.447 ps | 17.836 ps | 12.602 ps |
| int_sigma_pct | at most 4 % | 5.528 % | 3.834 % | 7.135 % |
| prop_sigma_pct | at most 2.5 % | 3.948 % | 2.936 % | 5.069 % |
| bw_min_mhz | at least 10 MHz | 12.145 MHz | 13.081 MHz | 11.305 MHz |
| bw_max_mhz | at most 17 MHz | 15.887 MHz | 15.377 MHz | 15.167 MHz |
| peak_max_db | at most 1.5 dB | 0.771 dB | 0.537 dB | 1.332 dB |
| CPU of the bench | 480 s (architecture, section 7) | 284 s | 287 s | 358 s |

The seed loops take I_p as the steady current of the pump's 1 ns pulses. In the loop bench's transistor
run the matched pump's correction a cycle is 0.83 of what that current gives at tt, N = 20, and 0.92 at ss
(pump notes, section 10.5), so ω_c at N = 20 lies below what these loops assume by about as much. No seed
loop was run with the kick's charge in place of I_p.

With pump_prop's cascode at 32 slvt fins (commit 172675a) the bench read bw_min_mhz 12.107, 12.850 and
11.403 MHz, bw_max_mhz 15.820, 15.233 and 15.236 MHz and peak_max_db 0.776, 0.549 and 1.326 dB at tt, ss
and ff. The loop bench's kick then draws 93 to 96 % of I_p times its width, and the transistor run's
correction a cycle lies within 1.0 to 7.3 % of the model's (loop bench on commit 1f846cf, pump notes,
section 12.4).

### 6.2 Matched biasgen

With biasgen's replica, half-buffer and amplifier mirrors widened, the pump's mirrors widened, pump_prop's
legs doubled and C_2 at 2 pF (Bias generator notes, section 4), the bench gave the figures in this table
on commit 8c979eb (`signoff sim signoff/bausel.toml spe --corner C`).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| error_ps | at most 15 ps | 7.649 ps | 10.181 ps | 7.514 ps |
| error_3sigma_ps | at most 15 ps (stretch) | 12.303 ps | 15.118 ps | 11.436 ps |
| samples, sigma_mv | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV |
| prop_net_ps | below 7 ps (architecture, section 5) | 12.490 ps | 16.141 ps | 10.888 ps |
| int_sigma_pct | at most 4 % | 3.845 % | 2.752 % | 4.923 % |
| prop_sigma_pct | at most 2.5 % | 2.257 % | 1.705 % | 2.830 % |
| bw_min_mhz | at least 10 MHz | 12.125 MHz | 12.996 MHz | 11.531 MHz |
| bw_max_mhz | at most 17 MHz | 15.084 MHz | 14.626 MHz | 14.356 MHz |
| peak_max_db | at most 1.5 dB | 0.762 dB | 0.550 dB | 1.321 dB |
| CPU of the bench | 480 s (architecture, section 7) | 315 s | 310 s | 385 s |

Both spreads still miss at ff, where every mirror runs in weak inversion at -40 °C.

### 6.3 First pump

The figures of the first pump at each corner follow, each from `signoff sim signoff/bausel.toml spe
--corner C` on commit d4764ed. Runs on commit e8d6342 gave the same figures. The worst seed is at N = 10 at every corner, where I_i over the seeds is 4.4 to
11.8 µA against 7.6 to 17.9 µA at N = 20, so the same charge gives about twice the skew.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| error_ps | at most 15 ps | 11.801 ps | 10.531 ps | 11.149 ps |
| samples | at least 16 | 16 | 16 | 16 |
| sigma_mv | at least 15 mV | 15 | 15 | 15 |
| prop_net_ps | below 7 ps (architecture, section 5) | 13.966 ps | 13.728 ps | 12.726 ps |
| worst seed | | 9 at N = 10 | 7 at N = 10 | 9 at N = 10 |
| band and vctl at N = 10 | | 1, 0.34442 V | 2, 0.33661 V | 0, 0.35131 V |
| band and vctl at N = 20 | | 6, 0.35589 V | 7, 0.32913 V | 4, 0.36215 V |
| k_p at N = 10 and 20 (cycles/C) | | 1.915e13, 3.422e13 | 2.288e13, 3.206e13 | 1.429e13, 2.504e13 |
| pump_prop's steady current | | -8.1 to -9.6 nA | -144 to -165 nA | -0.7 to -1.0 nA |
| CPU of the bench | 480 s (architecture, section 7) | 396 s | 401 s | 411 s |

The machine carried other loads during these runs. The runs on commit e8d6342 took 446, 411 and
452 s, so the CPU line has little margin.

Those runs printed neither the error's spread nor the seeds' loops.

## 7. Where the error comes from

This section was run on the first pump. The worst case at tt (seed 9, N = 10) was run again by
benches/spe_sources.py, with the draws of some devices multiplied by zero, so that every other device
keeps the draw it had
(`BAUSEL_CORNER=tt python3 benches/spe_sources.py --seed 9 --n 10 --band 1 --vctl 0.34442 --kp
1.9149e13 --loads 64.2e-15 60.3e-15`, 66 s). Each row of the following table keeps the draws of
the devices named and zeroes the rest.

| Draws kept | Q_0 (aC) | Skew (ps) | Error (ps) |
|---|---|---|---|
| every device | -62.4 | +13.28 | +11.80 |
| none | -25.6 | +4.45 | +3.86 |
| pfd | -28.4 | +4.94 | +4.42 |
| biasgen | -25.9 | +4.53 | +3.93 |
| pump | -61.6 | +13.02 | +11.43 |
| pump_int's trim amplifier (MN15, MN16, MP16, MP17, MN17) | -56.1 | +9.80 | +8.66 |
| pump_int's sink and source tails and their mirrors (MN11, MN12, MP11, MP12, MP13) | -29.0 | +5.66 | +4.94 |
| band legs and the reference mirror (MN1 to MN8, MP1) | -28.0 | +5.24 | +4.64 |
| pump_int's output switches (MN13, MN14, MP14, MP15) | -25.0 | +4.34 | +3.75 |
| pump_prop and its preset, with band leg 4 (MN3x, MP3x, MN4x, MP4x) | -25.5 | +4.42 | +3.68 |

Two parts make up the error. With no mismatch the blocks leave -25.6 aC on vctl each cycle, a
systematic +4.45 ps at N = 10. Of the seed's further -37 aC, about 30 aC comes from pump_int's
trim amplifier, whose input pair (MN15 and MN16, two fins in each of two stacked devices) and load
mirror (MP16 and MP17) set where rep_int settles against vctl. The likely path is that pump_int's
source and sink are matched at rep_int's voltage and not at vctl's, but no run isolated it. The
other groups move Q_0 by 3.4 aC or less each.

prop_net_ps misses the architecture's 7 ps at every corner. At the worst seed it is mostly the
zero-charge skew itself, which widens pump_prop's pulse as much as pump_int's (13.3 of the 14.0 ps
at tt). A smaller spread therefore needs a smaller Q_0 from pump_int, in its trim amplifier first.
The architecture puts the reference spur near -35 dBc at 13 ps of net pulse.

## 8. Yield over model parts and the reference spur

### 8.1 Parts

Sixteen seeds show the bandwidth and peaking of sixteen parts, and a row missed by 0.1 % of parts
needs far more. The bench therefore draws 20,000 parts of the sampled model at each corner
(model/bausel/yieldspur.py, generator seed 1) and prints yield_loss_pct, the percent of parts whose
closed-loop bandwidth leaves 10 to 17 MHz or whose peaking exceeds 1.5 dB at N = 10 or N = 20. The
own row mismatch_yield_loss holds it to at most 0.1 % (architecture, section 5).

A part's currents at N are the currents of the same zero-skew deck run on the netlist without draws
(one run at each N, about 6 s each), scaled as follows, where g_b, g_i and g_p are standard normals.

| Current | Part's value |
|---|---|
| I_i | I_i0 (1 + s_b g_b + s_i g_i) |
| I_p | I_p0 (1 + s_b g_b + s_p g_p) |

g_b is biasgen's part, common to both pumps, and g_i and g_p are each pump's own. A part keeps its
draw at both N, because the same devices serve both. K_VCO, k_p, R and C_2's pole are the bench's
nominal values at the corner, as in each seed's loop (section 3).

The sigmas come from the seeds' records at each N. With each current's error over its mean taken in
the form above, the covariance of the I_i and I_p errors over the seeds is s_b², and each pump's own
variance is the rest of its total. A negative covariance leaves no shared part. Every sigma is then
taken at the upper end of its two-sided 90 % chi-square interval, √(15 / χ²(0.05, 15)) = 1.437 times
the sample sigma for 16 seeds (R88), which keeps the measured correlation.

Bandwidth and peaking are tabulated on 33 by 33 scale factors that span the parts' range with 0.02
beyond it on each side, and read through bicubic splines. On 400 parts with spreads of 5, 9 and 7 %
the table agrees with direct evaluation within 0.02 Hz and 1e-7 dB, and every part falls on the same
side of every row (tests/test_yieldspur.py). A part outside the table, or every part when a node of
the table has no loop, is evaluated directly, and a part without a loop (no current, or unstable)
misses every row. The parts and the spur cost 2.2 to 2.6 s of CPU a corner.

### 8.2 Reference spur

A net pulse t of pump_prop draws I_p t out of vbp once a reference cycle and kicks the output by
K = k_p I_p t cycles. The integral path takes the kick back evenly over the cycle, so on the impulse
form the output phase is a sawtooth of 2πK radians peak to peak, and each 250 MHz sideband of that
phase modulation stands K below the carrier. vbp's pole at 1 / (2π R C_2) passes the fundamental
at 1 / |1 + j f_REF / f_pole|, so that

spur = 20 log10(K) - 10 log10(1 + (f_REF / f_pole)²) dBc.

spur_dbc is the largest of it over the seeds at N = 20 (5 GHz), each seed with its own I_p and net
pulse and the corner's k_p and R. The own row mismatch_spur holds it to at most -35 dBc. The form
gives R81's case (14.9 ps at I_p k_p of 0.25 ps a ps at 5 GHz) as -34.6 dBc on the impulse form and
-45.7 dBc with R = 2000 Ω and C_2 = 1.1 pF (ss), against the -45.8 dBc of the review. It reaches -35
dBc at 27 ps with ff's pole and at 51 ps with ss's (R of 1137 and 2000 Ω, the loop bench's on commit
5cc209e in the pump notes, section 10.4), as architecture, section 5 states. The form gives the mean
of the two sidebands. On the impulse form the lower one stands at K / (1 - K), 0.16 dB above it at
14.9 ps, and with the pole the two lie within 0.01 dB of each other.

The seeds' net pulses hold the pulse that the pump leaves without mismatch, +4.4 to +5.2 ps at N =
20 and +5.8 to +9.5 ps at N = 10. prop_net_ps, the largest over both N, is at N = 10 (seed 11 at
every corner, 14.874 ps at ss, the case of R81), so it exceeds the pulse behind spur_dbc. No loop
bench run carries a seed's mismatch.

### 8.3 Results

The figures of the following table come from `signoff sim signoff/bausel.toml spe --corner C` on
commit 9e1d515, one run at a time.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| yield_loss_pct | at most 0.1 % | **0.150 %** | 0.015 % | **1.135 %** |
| spur_dbc | at most -35 dBc | -46.83 dBc | -49.87 dBc | -46.07 dBc |
| spur on the impulse form | | -38.62 dBc | -38.69 dBc | -40.42 dBc |
| worst spur's seed, net pulse at N = 20 | | 11, +8.353 ps | 11, +8.974 ps | 11, +7.582 ps |
| C_2's pole at N = 20 | | 105.5 MHz | 71.8 MHz | 153.1 MHz |
| I_i, I_p without mismatch at N = 10 | | 5.687, 30.204 µA | 5.398, 27.560 µA | 7.022, 37.722 µA |
| I_i, I_p without mismatch at N = 20 | | 7.530, 39.979 µA | 7.721, 39.526 µA | 9.179, 49.363 µA |
| correlation of I_i and I_p, N = 10 and 20 | | +0.337, +0.337 | +0.398, +0.264 | +0.374, +0.375 |
| s_b, s_i, s_p drawn at N = 10 | | 3.67, 5.97, 4.36 % | 3.05, 4.59, 2.94 % | 5.03, 7.78, 5.30 % |
| s_b, s_i, s_p drawn at N = 20 | | 3.58, 7.09, 3.19 % | 2.23, 5.03, 2.60 % | 5.04, 8.93, 4.26 % |
| nominal part at N = 10 | | 12.617 MHz, 0.688 dB | 14.362 MHz, 0.396 dB | 12.121 MHz, 1.137 dB |
| nominal part at N = 20 | | 14.524 MHz, 0.622 dB | 13.426 MHz, 0.519 dB | 13.799 MHz, 1.085 dB |
| parts below 10 MHz, above 17 MHz, over 1.5 dB at N = 10 | | 5, 0, 0 | 0, 3, 0 | 94, 0, 152 |
| parts below 10 MHz, above 17 MHz, over 1.5 dB at N = 20 | | 0, 25, 0 | 0, 0, 0 | 0, 8, 22 |
| CPU of the bench | 480 s (architecture, section 7) | 372 s | 407 s | 441 s |

bw_min_mhz, bw_max_mhz and peak_max_db of these runs equal the figures that section 6.1 gives for
commit 172675a.

yield_loss_pct misses at tt and ff, where the pump spreads are over their budgets (pump_int_sigma
and pump_prop_sigma, 5.5 and 4.0 % at tt, 7.1 and 5.1 % at ff). At ff most of the parts that miss
sit at N = 10 with I_p 6 to 29 % low, where peaking rises over 1.5 dB or bandwidth falls below 10
MHz. At tt 25 of the 30 sit at N = 20 with I_p 14 to 19 % high, up to 17.77 MHz. The same parts and
tables with each current's total set to its budget (4 % for I_i and 2.5 % for I_p, the shared part
cut in the ratio of the current furthest over its budget and each own part filling the rest) miss at
no corner, with the greatest peaking 1.416 dB at ff, N = 10. That figure was computed with
yieldspur.yield_loss from the three runs' logged currents, spreads, K_VCO, k_p and R, which
reproduce the bench's 0.150, 0.015 and 1.135 %, and is no bench run. The row therefore follows the
spread budgets, and matching biasgen and the pumps is its lever.

## 9. Failures met

| Failure | Cause | Fix |
|---|---|---|
| every seed gave the same figures | .options seed came after signoff's corner header, whose own seed option ngspice kept | the seed line comes first, and the bench fails when every seed gives the same charge at an N |
| 'Timestep too small' at the supply inductor, on the first edge and, for seed 3 at tt, at the hold release | a 20 ps step over the pfd's switching | breakpoints every 2 ps over both, and the runner's retry at half the step |
| Q_0 1.8 % low against a 1 ps run | a trapezoidal sum of the probe current, across the backward Euler steps that follow each breakpoint | charge meters on the probes |
| prop_net_ps of 23 to 36 ps at ss | pump_prop's 150 nA of leakage at 125 °C was counted as net pulse | the steady current is read before the edge and left out |
| error_ps of 20.11 ps at ss with the matched biasgen (commit fee7237) | pump_int's sink MN12 at 4 times its fins and a quarter of its diode's density, which raised I_i by 14 % and the zero-skew charge without mismatch at N = 10 from -36 to -99 aC at ss | MN12 kept at the diode's density (Bias generator notes, section 4.4) |
