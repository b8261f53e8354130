# Leaf cell notes

## 1. Junction terms

The ASAP7 model cards leave the junction section empty, so a device carries only its overlap capacitance
unless the instance gives its junction area and perimeter. The nfet and pfet symbols print ASEJ, ADEJ, PSEJ
and PDEJ on every device as expressions of nfin, and BSIM-CMG prices them with its default junction
parameters (CJS 5e-4 F/m², CJSWS 5e-10 F/m, PBS 1 V, MJS 0.5). Every schematic that uses the two symbols
gets them, and a bench that writes a device line of its own takes the same text from the symbols through
`junction_terms` in benches/junction.py.

Each source and drain is taken as one contacted diffusion between the device's gate and its neighbouring
gate, one fin pitch wide for each fin. The geometry comes from the kit's design rule manual (ASAP7 PDK
design rule manual, release 1p7, docs/asap7_drm.pdf under the kit) and its extracted cell netlists, as
listed in this table.

| Quantity | Value | Source |
|---|---|---|
| fin pitch | 27 nm | FIN.S.1, exact vertical fin pitch; the kit's cell netlists give W = 27 nm a fin |
| gate length | 20 nm | GATE.W.1, exact horizontal gate width |
| contacted gate pitch | 54 nm | GATE.S.1, exact horizontal gate pitch; GATE.S.3 places a neighbouring gate within one pitch |
| least diffusion past a gate | 25 nm | GATE.ACTIVE.EX.2 |
| junction length | 34 nm | gate pitch less gate length |

The 25 nm extension is too short for a source-drain contact (LISD.W.1, 24 nm, plus the 5 nm of
SDT.GATE.S.2), so a contacted diffusion fills the gap to the next gate. The symbols therefore give, for
nfin fins:

    ASEJ = ADEJ = nfin × 27 nm × 34 nm
    PSEJ = PDEJ = nfin × 27 nm + 2 × 34 nm

The perimeter leaves out the gate edge, which BSIM-CMG prices separately through CJSWGS (zero by
default). The sidewall term dominates, about 13.5 aF a fin at zero bias against 0.5 aF from the area.
Note that the internal node of a series stack is one shared diffusion in a layout but is counted on both
devices here, and a wide device drawn as several fingers would share its inner diffusions. Both make the
figures slightly pessimistic.

## 2. Capacitance added

The junction bench (`BAUSEL_CORNER=tt python3 benches/junction.py`) runs an AC analysis at 1 GHz on single
off devices with the drain at vdd/2, with and without the junction terms. Its figures at tt follow. The ss
and ff runs agree within 2 %, and pmos_lvt gives the same figures as nmos_lvt at this bias.

| Device | nfin | Without junctions | With junctions | Added | Added a fin |
|---|---|---|---|---|---|
| nmos_lvt | 2 | 0.0226 fF | 0.0786 fF | 0.0560 fF | 0.0280 fF |
| nmos_lvt | 12 | 0.135 fF | 0.318 fF | 0.182 fF | 0.0152 fF |
| nmos_lvt | 48 | 0.541 fF | 1.178 fF | 0.637 fF | 0.0133 fF |

The junctions add 2.2 to 3.5 times the overlap capacitance of the drain. The oscillator bench at tt
(`BAUSEL_CORNER=tt python3 benches/osc.py`, cells otherwise unchanged) moved from 1.265 to 9.373 GHz
without them to 1.158 to 8.935 GHz with them, about 5 % slower, because the MOS load capacitors and the
next stage's gates carry most of each ring node's charge.

## 3. Series stacks

Every device of vco_cell and biasgen that was drawn longer than 20 nm is now a series stack of 20 nm devices
with the same fin count, two for 40 nm and five for 100 nm (the reference device MRN of biasgen). The stack
devices carry the name of the old device with the suffix _1 at the drain end, and the internal nodes are
named after the device (for example ldp_b_1). Stack nodes are shared diffusion with no routing, so they
carry junction terms but no wire load.

## 4. Band slices

An off band slice must join neither ring output to the other. Each of the 1x, 2x and 4x slices of vco_cell
therefore has its load switch split into one switch a side (MSPP and MSPN, feeding topp and topn) and its
tail switch split in the same way (MSNP and MSNN, from csp and csn to the slice's tail). With the slice off,
each input device and each pair of loads sits on its own floating node, so no path runs between outp and
outn. A switch of each side carries the whole slice current when the stage is fully steered, so each side
is as wide as the shared switch was, 16 fins a unit for the load switch and 20 fins a unit for the tail
switch. This keeps the biasgen replica (one side at half size, 8 and 10 fins a unit) matched to the ring
without any change to biasgen. Switches of half that width cost 12 % of the top frequency of band 7.

The oscillator bench compares vco_cell at band 0 with a copy of its netlist from which every element that
the band controls reach has been removed. Both are biased by biasgen at the middle of the window, and the
input common level is the cell's own balanced output level. The DC gain is the slope of the differential
output against inp at that level, and the swing is half the change of the differential output while inp
moves by vdd less that level either side of it. The figures follow, from the oscillator bench at each
corner. The first line is the stacked cell before the split, with the shared switches of the first
loop, run at tt with the same bench code.

| Cell | Corner | Gain, off slices in place | Gain, no slices | Swing, off slices in place | Swing, no slices |
|---|---|---|---|---|---|
| shared switches | tt | 4.151 | 6.361 | 0.228 V | 0.337 V |
| split switches | tt | 6.355 | 6.361 | 0.337 V | 0.337 V |
| split switches | ss | 3.648 | 3.654 | 0.294 V | 0.295 V |
| split switches | ff | 9.663 | 9.694 | 0.362 V | 0.362 V |

The slices bench prints the shares of the copy's gain and swing that the cell falls short of
(gain_loss_pct and swing_loss_pct), and both must stay at or below 2 %. They were 0.08 %, 0.15 % and 0.32 %
of gain at tt, ss and ff (then printed by the oscillator bench, which ran the same DC sweeps). The fault band_slice_loads_joined labels the outn loads of the 4x slice onto the
outp side's switch node, and the same comparison on a copy with that patch, run by hand, gave gain losses
of 23.4 %, 31.9 % and 12.4 %.

The two DC sweeps left the oscillator bench for a bench of their own (slices), because the fault reran the
whole oscillator bench at three corners, about 7 CPU-minutes, for a figure that takes 3 CPU-seconds a
corner. The slices bench at tt on the tree that split them read the same 0.08 % and 0.01 %.

## 5. Ring sizing after the junction terms and stacks

The stacks slowed the ring, already carrying its junction terms, from 1.16 to 8.94 GHz to 0.65 to
5.22 GHz at tt, which would have left range_high short at ss. Runs at tt with the MOS load capacitors
scaled showed that they carried about three quarters of each output node's charge, so they were resized
rather than the stage. Each capacitor is a pair of 20 nm devices in
series, then 96 fins each for the NMOS capacitor and 192 for the PMOS one (section 10 gives the present
sizes). A single device with its drain and
source on one rail leaves BSIM-CMG's internal drain node singular at the operating point, and the pair
avoids it.

The oscillator bench gave these figures (`signoff sim signoff/bausel.toml osc --corner C`, two runs at a
time). CPU time is the bench's own osc_cpu_s.

| Corner | range_low | range_high | band_overlap | K_VCO / f_out | Highest power | CPU time |
|---|---|---|---|---|---|---|
| tt | 0.669 GHz | 7.688 GHz | 90.4 % | 5.65 to 6.00 per V | 2.23 mW | 97 s |
| ss | 0.905 GHz | 5.739 GHz | 76.4 % | 4.17 to 4.49 per V | 1.38 mW | 110 s |
| ff | 0.434 GHz | 10.097 GHz | 96.0 % | 6.39 to 6.68 per V | 3.77 mW | 157 s |

Every band spans 2.1:1 (ss) to 8.5:1 (ff) over the window, and vbp stays at or above 0.250 V.

With every wire load doubled (`--at cwire=0.3e-15`) the same bench at ss gave range_high 5.701 GHz,
range_low 0.896 GHz and band_overlap 76.3 %.

## 6. Oscillator bench runs

Each run of the oscillator bench is planned for the frequency expected at its point. The largest step is
a 64th of the expected period, kept within 2 to 5 ps, and the run lasts 0.3 ns plus four periods. The
outer bands are run first, one at a time, each planned from the runs before it: band 0's fast end from a
fixed 2.5 GHz, band 7's fast end at 2.7 times band 0's, band 0's slow end from a span of 8.5, and band 7's
slow end from band 0's measured span. The three corners span 2.2 to 8.3 with band 7 at 2.79 to 2.91 times
band 0, so each guess errs towards a longer run. The other bands follow from a straight line between
them. A run that shows fewer than three rising edges after
0.3 ns, or whose step was more than 1.5 times too coarse for the period it showed, is repeated once at the
plan for that period. At tt the planned runs moved the band ends by at most 0.2 % against runs at a 2 ps
step. A 10 ps step lost its time step at ff, so the largest step is 5 ps.

The clean-clone CI run on commit e5b98e4 took the oscillator bench to 192, 210 and 314 s of CPU time at
tt, ss and ff, over its 240 s line (architecture, section 7) at ff. There the outer bands' guesses cost
three extra runs and the supply runs took different steps (section 8, notes 12 and 13). The bench on
commit 02fc929, run with `signoff sim signoff/bausel.toml osc --corner CORNER -j 1`, took the CPU times
of the next table. The other cores were busy in both runs and the load varied, which moves a step's cost
by up to 1.5 times.

| Part | CI run, tt, ss, ff | commit 02fc929, tt, ss, ff |
|---|---|---|
| band ends, 16 runs and their repeats | 108, 130, 176 s | 71, 73, 136 s |
| band centres for the search | 16, 25, 22 s | 12, 12, 14 s |
| supply runs | 62, 53, 77 s | 37, 37, 41 s |
| vco_cell DC transfer | 6, 3, 6 s | 3, 3, 3 s |
| lost runs and the bench's own work | 0, 0, 34 s | 0, 0, 0 s |
| total (osc_cpu_s) | 192, 210, 314 s | 123, 125, 193 s |

The band figures of the same runs are those of the CI run, except fmax_ghz at tt and ss (8.7562 and
6.5523 GHz against 8.7531 and 6.5549 GHz, 0.04 %), whose band 7 run is now planned for a nearer
frequency. push_ghz_per_v read -0.530, -0.649 and -0.872 GHz/V against -0.528, -0.609 and +0.348 GHz/V.
The supply runs were repeated at a 2 ps step at the same bands and vctl (tt band 6 at 0.3560 V, ss band 7
at 0.3289 V, ff band 4 at 0.3614 V), which read -0.547, -0.636 and -0.874 GHz/V. The 4 ps step is
therefore within 0.017 GHz/V of 2 ps at each corner, and the 5 ps step at ss was 0.027 GHz/V off.

The supply runs were not shortened, because the figure still moves with its window. Read over earlier
windows of the CI run's waves (tt and ss, whose two runs shared the 5 ps step), it gave the figures of
the next table, in GHz/V.

| Window | 7 to 9 ns | 6 to 8 ns | 5 to 7 ns | 4 to 6 ns | 3 to 5 ns |
|---|---|---|---|---|---|
| tt | -0.528 | -0.586 | -0.616 | -0.683 | -0.688 |
| ss | -0.609 | -0.656 | -0.727 | -0.770 | -0.757 |

## 7. Band plan

The sequencer's search picks the band whose window-centre frequency is nearest the target. With the
capacitors of section 5 the centres at tt ran from 1.66 GHz (band 0) to 5.01 GHz (band 7), so 5.0 GHz fell
in the top band at tt and ss and a loop that railed short after lock had no band above it. The centres step
by a nearly fixed frequency, so the whole plan was raised by cutting the MOS load capacitors rather than by
changing the slices. The capacitors now have 78 fins a device (NMOS) and 156 (PMOS), 81 % of their former
gate area in the same 1:2 ratio. The stage, its slices and the biasgen replica are unchanged, so the
replica still matches a ring stage and the off-slice losses are as before.

The oscillator bench gave these figures (`signoff sim signoff/bausel.toml osc --corner C`, two corners at a
time). CPU time is the bench's own osc_cpu_s.

| Corner | range_low | range_high | band_overlap | K_VCO / f_out | Gain and swing lost | Highest power | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 0.761 GHz | 8.749 GHz | 90.3 % | 5.67 to 6.02 per V | 0.08 %, 0.01 % | 2.23 mW | 91 s |
| ss | 1.025 GHz | 6.544 GHz | 76.3 % | 4.20 to 4.53 per V | 0.15 %, 0.36 % | 1.38 mW | 100 s |
| ff | 0.494 GHz | 11.517 GHz | 95.9 % | 6.40 to 6.69 per V | 0.32 %, 0.01 % | 3.77 mW | 142 s |

The same runs gave each band's frequency at the two window ends, in GHz, as follows.

| Band | tt, 0.45 V | tt, 0.25 V | ss, 0.415 V | ss, 0.25 V | ff, 0.485 V | ff, 0.25 V |
|---|---|---|---|---|---|---|
| 0 | 0.761 | 3.059 | 1.025 | 2.246 | 0.494 | 4.127 |
| 1 | 0.984 | 3.830 | 1.314 | 2.825 | 0.643 | 5.140 |
| 2 | 1.218 | 4.631 | 1.615 | 3.421 | 0.801 | 6.186 |
| 3 | 1.466 | 5.463 | 1.929 | 4.040 | 0.972 | 7.272 |
| 4 | 1.710 | 6.301 | 2.244 | 4.668 | 1.139 | 8.356 |
| 5 | 1.955 | 7.138 | 2.561 | 5.299 | 1.310 | 9.438 |
| 6 | 2.191 | 7.965 | 2.875 | 5.932 | 1.474 | 10.502 |
| 7 | 2.414 | 8.749 | 3.174 | 6.544 | 1.630 | 11.517 |

The band centre bench (`BAUSEL_CORNER=C python3 benches/osc_centre.py`) runs each band at the middle of
the window and picks, as the search does, the band whose centre is nearest a target, the lower one on a
tie. It gave these centres in GHz, with the earlier centres at tt from the model bench's fit for
comparison.

| Band | tt, before | tt | ss | ff |
|---|---|---|---|---|
| 0 | 1.66 | 1.897 | 1.638 | 2.223 |
| 1 | 2.11 | 2.415 | 2.083 | 2.834 |
| 2 | 2.58 | 2.957 | 2.544 | 3.474 |
| 3 | 3.08 | 3.523 | 3.022 | 4.153 |
| 4 | 3.56 | 4.084 | 3.501 | 4.815 |
| 5 | 4.06 | 4.637 | 3.984 | 5.466 |
| 6 | 4.55 | 5.174 | 4.464 | 6.090 |
| 7 | 5.01 | 5.674 | 4.924 | 6.672 |
| band for 2.5 GHz | 2 | 1 | 2 | 0 |
| band for 5.0 GHz | 7 | 6 | 7 | 4 |
| CPU time | | 49 s | 49 s | 57 s |

At tt, 5.0 GHz now lies in band 6 with band 7 above it. At ss it still falls in band 7, because the
corner spread of about 13 % is larger than the step between band centres.

The gain bench at tt (`BAUSEL_CORNER=tt python3 benches/osc_gain.py`, 254 s of CPU time) found 5.0 GHz in
band 6 at vctl 0.356 V, close to the window centre. It gave the figures in the following table.

| Quantity | Value at tt, band 6, 5.0 GHz |
|---|---|
| K_VCO | -30.6 GHz/V (-6.11 per V of f_out) |
| frequency against current into vbp | -33.2 GHz/mA |
| vbp impedance | 1521 Ω |
| ring and biasgen power | 0.765 mW and 0.167 mW |

## 8. Failures met

Each note gives a failure met while these changes were made, with its cause and its fix.

1. The stacks slowed the ring by 42 to 44 %. Two 20 nm devices in series carry less current than the
   40 nm device they replace, and five 20 nm gates hold more charge than one 100 nm gate. The MOS load
   capacitors were cut to about half their gate area to bring the top of band 7 back to 7.7 GHz at tt.
2. Splitting the band switches per side at half their width cost 12 % of the top frequency. A side's switch
   carries the whole slice current when the stage is steered, so each side now has the full width, which
   also matches the biasgen replica.
3. A MOS capacitor drawn as one device with drain, source and body on a rail gave "singular matrix" at its
   internal drain node in the operating point, which the runner then refused. Each capacitor is a series
   pair.
4. At ff the operating point of some oscillator runs needed source stepping after a failed gmin stepping,
   which the runner then refused. A nodeset of vbp at vctl removed the failed stepping in every run at
   ff.
5. The runner checked that a waveform reaches the stop time printed in the deck without allowing for
   the seven digits that wrdata prints, so a stop time with more digits failed. Stop times are rounded
   (osc) or printed to seven digits (div, buffer).
6. A 10 ps largest step lost its time step in the slow runs at ff. The largest step is 5 ps.
7. The first split of the load capacitors that nulled the pushing at tt (22 NMOS fins on vss and 298 lvt
   PMOS fins on vdd) read +0.100, 0.000 and -0.043 GHz/V at tt, ss and ff. The NMOS capacitors' share of
   the pushing is about 1.5 times larger at ff than at tt and half as large at ss, so no size of them alone
   nulls every corner. Part of the PMOS capacitance moved to slvt devices, whose pushing at ss differs
   from lvt's (section 9).
8. The oscillator bench first took the 5 GHz band from the mean of each band's two ends. At tt that
   chose band 7 (5.24 GHz against 4.75 GHz for band 6) while band 6 runs at 4.96 GHz at the window
   centre, and band 7 pushed by +0.259 GHz/V. The bench now runs the centres that the search compares
   and picks the band as the search does.
9. A supply step compared with the same run's frequency before the step read the start-up drift, about
   5.5 MHz over the first 7 ns at tt, as much as the step itself moves the ring. The step run is compared
   with a still run over the same window.
10. The two supply runs took the oscillator bench at ff to 247 s of CPU time, over its 240 s line. Both
    runs use the 5 ps largest step, whose period error is the same in both and cancels in the difference.
11. The load capacitors that nulled the pushing (attempt 3 of section 9) raised the ring's df/dvbp at
    band 6 from -21.6 to -27.5 GHz/V, because a PMOS capacitor on vdd grows as the swing grows while an
    NMOS capacitor on vss shrinks. k_p rose by 26 to 35 % and bandwidth_n20 at tt reached 21.5 MHz, so
    the capacitors went back to the sizes of section 7.
12. At ff the step run lost its 5 ps step and was repeated at 2.5 ps while the still run kept 5 ps, so
    the two runs' period errors no longer cancelled. push_ghz_per_v read +0.348 at ff in the clean-clone
    CI run on commit e5b98e4, against -0.880 on commit 3c3a522 with both runs at 5 ps. Both runs now take
    a 4 ps step, which held at all three corners, and a run that loses its step is matched by the other
    at the finer step. The bench then read -0.872 GHz/V at ff.
13. The guesses of a span of 4 and of 7 GHz for band 7's fast end cost three extra runs at ff (27 s of
    CPU time), because ff's bands span 7.0 to 8.3 and band 7 reaches 11.5 GHz. The outer bands are now
    planned from the runs before them (section 6).
14. Slice capacitors whose return was left floating while the slice was off (attempts B to C3 of
    section 10), and PMOS capacitors returned through the slice's own load switch, still loaded the
    outputs of an off slice. Their residual moved the pushing of the bands below by up to -0.09 GHz/V
    (C2 against C1 at tt), and a larger return switch changed nothing. Each slice's returns are now
    driven to the other rail while the slice is off.
15. A slice capacitor drawn as one device with drain and source on its driven return gave "singular
    matrix" at the device's internal nodes in the operating point of band 5 at vctl 0.485 V at ff. The
    two capacitors of a slice and type are drawn as one series pair with one gate on each output, so
    no device has its drain and source on one node.
16. An 8 ps largest step for the 2.5 GHz supply runs lost its step at tt, and the repeats at 4 ps cost
    more than the step saved. Both points take the 4 ps step.

## 9. Supply pushing

### 9.1 Measurement

The oscillator bench steps the supply source by 10 mV at 1 ns with a 50 ps edge. The IP's vdd is fed
through 1 Ω and 1 nH with 1 nF of decoupling scaled by cap_scale, as in pll.spice, and biasgen, the ring,
div2 and the buffer all run from it. vctl is held from vdd through 1 kΩ with C_1 to vdd, and C_2 ties vbp
to vdd. The band and enable pins keep the sequencer's quiet level, as in the loop decks. A still run
without the step shares the deck, and push_ghz_per_v is the difference of the two runs' frequencies over
7 to 9 ns divided by the 10 mV step. The supply node settles within that window with its 2 ns decay.

The band is the one the search picks for 5.0 GHz from the window-centre frequencies, which the bench runs
only for the bands that the search compares. vctl is interpolated linearly in frequency through that
band's two window ends and its centre. The figure is judged by the own row supply_pushing at ±0.06 GHz/V,
the ring and biasgen's 1.5 ps of the ripple budget (architecture, section 5).

Note that the logic level of the band pins matters. At tt two operating-point runs of the ring of
section 7 gave -0.62 GHz/V with quiet band pins and -0.28 GHz/V with the pins following vdd.

### 9.2 Attempts

The attempts were sized with the bench's two supply runs on copies of the cell netlist whose capacitor
fins were edited, at fixed points near 5 GHz (tt band 6 at 0.3527 V, ss band 7 at 0.303 V, ff band 4 at
0.375 V) and a 3.1 ps step. df/dvbp is from the ring alone at tt, band 6, with vbn at 0.3373 V and vbp
at 0.3501 V and 5 mV above, on an ideal 0.7 V supply. Fins are given for each device of a series pair,
on each output. The results are listed in this table, in GHz/V.

| Design | NMOS on vss | lvt PMOS on vdd | slvt PMOS on vdd | tt | ss | ff | df/dvbp |
|---|---|---|---|---|---|---|---|
| ring of section 7 | 78 | 156 | | -0.555 | -0.563 | | -21.6 |
| 1, lvt split nulled at tt | 22 | 298 | | +0.100 | +0.000 | -0.043 | -28.8 |
| 2, slvt PMOS | 11 | | 265 | +0.044 | +0.117 | -0.048 | -27.2 |
| 3, both PMOS flavours | 17 | 144 | 136 | +0.056 | +0.054 | -0.059 | -27.5 |
| 4, a quarter of the way to 3 | 63 | 153 | 34 | -0.397 | | | -23.0 |
| 5, rvt PMOS | 39 | 321 rvt | | -0.063 | -0.267 | -0.401 | -23.9 |

The runs of designs 1 and 2 and four more splits were fitted at each corner with a period and a supply
slope linear in the fins of each kind, and the fit predicted design 3 within 0.004 GHz/V before it was
run. At these fixed points it puts the least worst corner near ±0.055 GHz/V for any split that keeps
the band plan, because the gap between tt and ff does not close. Design 4 was run at 0.3502 V with the
5 ps step, where the ring of section 7 reads -0.562 GHz/V. Design 5 replaces the PMOS capacitors by rvt
devices, whose capacitance changes less with the swing, and was run with the 5 ps step at the 5 GHz
points of the ring of section 7 (tt 0.3502 V, ss 0.3289 V, ff 0.3614 V). It holds df/dvbp within 11 % and
the band plan within 1 % at tt, but its larger NMOS share spreads the pushing from -0.06 to -0.40 GHz/V
over the corners.

Design 3 was committed and run through the benches. The oscillator bench at its own 5 GHz points gave
the figures in the next table, at commit 7ce7cd4.

| Corner | Band | vctl | f | push_ghz_per_v | range_low | range_high | band_overlap | CPU time |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.3502 V | 5.001 GHz | +0.066 | 0.768 GHz | 7.985 GHz | 88.0 % | 181 s |
| ss | 7 | 0.2976 V | 5.033 GHz | +0.117 | 0.946 GHz | 5.750 GHz | 73.7 % | 198 s |
| ff | 4 | 0.3673 V | 5.009 GHz | -0.083 | 0.556 GHz | 10.838 GHz | 94.4 % | 247 s |

The pushing also depends on the band and on vctl. At tt band 7 at 0.3589 V pushed by +0.259 GHz/V (the
bench run at commit 767793c), and at ss the step of vctl from 0.303 V to 0.2976 V moved it from +0.054 to
+0.117 GHz/V. The null is therefore held at one point of each corner only.

The model bench at tt on the same cells (commit 891f909, 625 s of CPU time) missed bandwidth_n20, as
listed in this table with the figures of the ring of section 7 from the README.

| Figure | Ring of section 7 | Design 3 | Limit |
|---|---|---|---|
| bw_n10_mhz | 10.37 | 15.52 | 10 to 17 |
| bw_n20_mhz | 15.80 | 21.52 | 10 to 17 |
| peak_n10_db, peak_n20_db | 0.88, 0.71 | 0.41, 0.41 | at most 1.5 |
| lock_time_ns | 1072 | 1656 | at most 2000 |
| rj_ps | 3.73 | 3.28 | at most 4 |
| dj_ps | 51.7 | 22.5 | stretch, 3 |
| K_VCO at N = 20 | -30.7 GHz/V | -26.3 GHz/V | |
| k_p at N = 10 and 20 | 1.86e13, 3.40e13 /C | 2.52e13, 4.29e13 /C | |

The model bench's own supply figure for ring and biasgen read -0.269 GHz/V on design 3, against +0.066
from the oscillator bench. Its two runs are read 0.3 to 0.75 ns after their operating points on an ideal
supply, where the start-up drift of section 8, note 9 is still large, so the two benches do not agree on
this figure.

### 9.3 Outcome

ω_c follows k_p I_p / N, and design 3 would need I_p at 0.87 of its present value at N = 10 and 0.65 at
N = 20 to bring ω_c back to 9.8 MHz. One pump_prop scale cannot do both, so the null waits for a
pump_prop current chosen by N. Design 4 keeps df/dvbp within 6.4 % of the ring of section 7 and takes
only 0.16 GHz/V off the pushing. Scaled by its df/dvbp, bandwidth_n20 at tt would reach about 16.8 MHz
(an estimate, not run), so it was not taken further. The ring keeps the capacitors of section 7, and
supply_pushing stays pending with the figures of the following table, from the oscillator bench at
commit 3c3a522.

| Corner | Band | vctl | f | push_ghz_per_v | range_low | range_high | band_overlap | CPU time |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.3560 V | 4.987 GHz | -0.528 | 0.762 GHz | 8.753 GHz | 90.3 % | 194 s |
| ss | 7 | 0.3289 V | 4.997 GHz | -0.609 | 1.026 GHz | 6.555 GHz | 76.3 % | 190 s |
| ff | 4 | 0.3614 V | 5.021 GHz | -0.880 | 0.496 GHz | 11.519 GHz | 95.9 % | 318 s |

The range and overlap figures are those of section 7 within 0.01 GHz. The CPU times were taken with the
machine's other cores busy, which raised the cost of a step 1.5 to 2 times over section 7's runs. The two
supply runs and the centre runs took 69 to 96 s of them, and at ff the bench ran over its 240 s line.
On the same ring the model bench's supply figure for ring and biasgen was -0.803 GHz/V at tt (jitter
budget, section 3), against -0.528 GHz/V here.

With both supply runs at one 4 ps step (commit 02fc929, section 6) the same ring reads the figures of the
next table, and supply_pushing stays pending with them.

| Corner | Band | vctl | f | push_ghz_per_v | range_low | range_high | band_overlap | CPU time |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.3560 V | 4.993 GHz | -0.530 | 0.762 GHz | 8.756 GHz | 90.3 % | 123 s |
| ss | 7 | 0.3289 V | 5.002 GHz | -0.649 | 1.026 GHz | 6.552 GHz | 76.3 % | 125 s |
| ff | 4 | 0.3614 V | 5.028 GHz | -0.872 | 0.496 GHz | 11.518 GHz | 95.9 % | 193 s |

## 10. Load capacitance switched with the bands

### 10.1 Design

The 5 GHz point falls in a different band at each corner (band 4 at ff, band 6 at tt and band 7 at ss),
and no one split of the load capacitance between vss and vdd nulled the pushing at all three (section
9). Each band slice therefore carries its own NMOS capacitors on vss and slvt PMOS capacitors on vdd,
which are in only while the slice is on. The always-in capacitors keep the series pairs of section 5.
The NMOS capacitors of the ring of section 7 were cut from 78 to 11 fins and part of the PMOS
capacitance moved to slvt devices, whose pushing differs from lvt's at ss and ff.

A slice's two NMOS capacitors (one gate on each output) form one series pair between the slice's return
scn_k and a middle node, and its two PMOS capacitors form another on scp_k. While the slice is on, MSRN
holds scn_k at vss and MSRP holds scp_k at vdd. Both returns carry only the pair's common current,
because the differential currents of the two outputs cancel there. While the slice is off, MSRNH pulls
scn_k to vdd and MSRPL pulls scp_k to vss, so both capacitors are out of inversion and leave only their
overlap capacitance on the outputs. The band slices of section 4 are unchanged, and the slices bench's
copy without the slices drops the new devices too, because the band ports reach them.

The fins are given in the following table, for each device.

| Capacitor | Always in | 1x slice | 2x slice | 4x slice |
|---|---|---|---|---|
| NMOS lvt on vss | 11, pair on each output | 7 | 18 | 4 |
| PMOS lvt on vdd | 72, pair on each output | | | |
| PMOS slvt on vdd | 148, pair on each output | 8 | 16 | 32 |
| return switch to vss (MSRN) | | 3 | 9 | 2 |
| return switch to vdd (MSRP) | | 4 | 8 | 16 |
| off holders (MSRNH, MSRPL) | | 2 | 2 | 2 |

The ff band 4 holds the always-in capacitors and the 4x slice's, so those set the pushing at ff. The 2x
slice's NMOS share then nulls tt's band 6 and the 1x slice's nulls ss's band 7. Each slice's return
switch is sized at half its capacitor's fins. The cell has 102 devices against 74, and the ring 408
against 296.

### 10.2 Attempts

The attempts were sized with the oscillator bench's own functions (all eight band centres, the search's
pick, the picked band's window ends, push_vctl and the two supply runs at 4 ps) on copies of the cell
netlist of commit f5527bb with the capacitors edited. Fins are for each device, on each output. An
always-in capacitor is a series pair, and in attempts B to C3 the switched capacitors hung on returns
left floating while the slice was off. The results are listed in this table, in GHz/V at each corner's
own 5 GHz point.

| Design | Always in: NMOS, lvt, slvt | Slices (NMOS, PMOS) | tt | ss | ff |
|---|---|---|---|---|---|
| 3 of section 9, this tree | 17, 144, 136 | none | +0.069 | +0.118 | -0.038 |
| B, floating NMOS returns, pairs | 17, 126, 117 | 1x (12, 0), 2x (3, 0) | +0.064 | -0.107 | -0.041 |
| C1, floating, PMOS on the load switch node | 15, 86, 117 | 2x (22, 0), 4x (0, 80 lvt) | -0.035 | -0.165 | -0.010 |
| C2, as C1 with every slice carrying both | 11, 82, 117 | 1x (4, 52), 2x (28, 8), 4x (8, 88) | -0.122 | -0.134 | -0.072 |
| C3, C2 with return switches 4 times wider | 11, 82, 117 | as C2 | -0.118 | -0.134 | |
| D1, driven returns | 14, 130, 124 | 1x (7, 0), 2x (14, 0) | +0.057 | -0.040 | +0.026 |
| D2, every always-in PMOS slvt | 15, 0, 240 | as D1 | -0.041 | +0.023 | -0.113 |
| D3, driven returns, slvt slice PMOS | 11, 72, 148 | 1x (7, 8), 2x (18, 16), 4x (4, 32) | +0.004 | -0.004 | +0.019 |

The floating returns of B to C3 failed for the reason of section 8, note 14. D1 and D2 bracket the null
at every corner, and D3 sits between them with the NMOS moved from the always-in pair and the 4x slice
to the 2x slice, which cuts ff's share without moving tt's or ss's. D3 was drawn with one device for
each output's capacitor and then, after section 8, note 15, with the two outputs' capacitors as one
series pair, which is the committed cell. On the first form the oscillator bench read +0.003 and
-0.004 GHz/V at tt and ss (uncommitted cell, bench of commit 02de8bd) and lost its operating point at
ff.

### 10.3 Results

The oscillator bench on commit 02de8bd (`BAUSEL_JOBS=1 signoff sim signoff/bausel.toml osc --corner C
-j 1`, two corners at a time) gave the figures of the next table. The machine's other cores were busy
throughout.

| Corner | Band | vctl | f | push_ghz_per_v | range_low | range_high | band_overlap | CPU time |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.3513 V | 4.998 GHz | +0.0110 | 0.806 GHz | 8.055 GHz | 89.3 % | 210 s |
| ss | 7 | 0.3031 V | 5.024 GHz | -0.0033 | 1.010 GHz | 5.889 GHz | 76.0 % | 229 s |
| ff | 4 | 0.3728 V | 5.003 GHz | +0.0171 | 0.583 GHz | 10.838 GHz | 95.0 % | 237 s |

The 5 GHz point's vctl keeps 53 mV from the window's fast end at ss, 101 mV at tt and 123 mV at ff. The
pushing at the 2.5 GHz point (push_low_ghz_per_v), from the same runs, is listed in this table.

| Corner | Band | vctl | f | push_low_ghz_per_v |
|---|---|---|---|---|
| tt | 1 | 0.3414 V | 2.509 GHz | +0.0121 |
| ss | 2 | 0.3209 V | 2.505 GHz | -0.0409 |
| ff | 0 | 0.3579 V | 2.522 GHz | +0.0769 |

At ff the 2.5 GHz point falls in band 0, which holds only the always-in capacitors, so its NMOS share
is the smallest of any band and the pushing is the largest. It has no row.

The CPU time of the bench divides as in this table, in seconds.

| Part | tt | ss | ff |
|---|---|---|---|
| band ends, 16 runs | 102 | 108 | 114 |
| band centres for the search | 23 | 29 | 26 |
| supply runs at 5 GHz | 45 | 47 | 55 |
| supply runs at 2.5 GHz | 40 | 45 | 42 |
| total (osc_cpu_s) | 210 | 229 | 237 |

The supply runs were not shortened, because the figure still moves with its window. Read over earlier
windows of the same runs, they gave the figures of the next table, in GHz/V.

| Point | 7 to 9 ns | 6 to 8 ns | 5 to 7 ns | 4 to 6 ns | 3 to 5 ns |
|---|---|---|---|---|---|
| tt, 5 GHz | +0.011 | +0.005 | -0.017 | -0.053 | -0.087 |
| tt, 2.5 GHz | +0.012 | +0.006 | -0.010 | -0.013 | +0.011 |
| ss, 5 GHz | -0.003 | -0.007 | -0.021 | -0.042 | -0.056 |
| ss, 2.5 GHz | -0.041 | -0.053 | -0.064 | -0.065 | -0.035 |
| ff, 5 GHz | +0.017 | +0.018 | +0.004 | -0.026 | -0.059 |
| ff, 2.5 GHz | +0.077 | +0.067 | +0.061 | +0.055 | +0.090 |

### 10.4 Oscillator gains

The loop bandwidth follows df/dvbp and K_VCO, so both were measured at the 5.0 and 2.5 GHz points of
each corner on the cells before (commit f5527bb, capacitors of section 7) and after (commit 4490345).
vctl was found within 0.3 % of the target in the band the bench picks. K_VCO is the secant of biasgen
and ring over 5 mV of vctl. df/dvbp is from the ring alone with vbp and vbn held by ideal sources at
the levels of that run and vbp raised by 5 mV. Both use the oscillator bench's runs (measure_point) with
its loads, on an ideal supply. The figures follow, in GHz/V.

| Corner | Point | Band | vctl before, after | K_VCO before | K_VCO after | Ratio | df/dvbp before | df/dvbp after | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.0 GHz | 6 | 0.3559, 0.3514 V | -30.59 | -27.15 | 0.888 | -21.20 | -26.13 | 1.232 |
| tt | 2.5 GHz | 1 | 0.3444, 0.3421 V | -15.00 | -13.67 | 0.911 | -6.21 | -8.20 | 1.321 |
| ss | 5.0 GHz | 7 | 0.3291, 0.3047 V | -20.86 | -17.41 | 0.835 | -15.15 | -15.50 | 1.023 |
| ss | 2.5 GHz | 2 | 0.3366, 0.3214 V | -11.23 | -9.98 | 0.889 | -5.56 | -6.12 | 1.101 |
| ff | 5.0 GHz | 4 | 0.3622, 0.3728 V | -34.17 | -32.90 | 0.963 | -20.31 | -30.95 | 1.523 |
| ff | 2.5 GHz | 0 | 0.3515, 0.3590 V | -17.24 | -16.33 | 0.948 | not measured | not measured | |

At ff band 0 the ring-alone run lost its operating point (singular matrix in the buffer and the ring's
capacitors, then "timestep too small") with ideal bias sources and again with 10 Ω and 100 Ω in series,
on both cells, so df/dvbp there was not measured. The PMOS capacitors on vdd grow with the swing, which
raises df/dvbp most where the split holds the most PMOS relative to NMOS (ff's band 4). K_VCO falls at
every point, because the slice capacitors slow the upper bands and the 5 GHz point moves towards the
window's fast end.

### 10.5 Outcome

The switched split met supply_pushing at tt, ss and ff (section 10.3), the band-slice rows held (slices
bench at tt on commit 02de8bd: gain_loss_pct 0.15, swing_loss_pct 0.01), and the fault
band_slice_loads_joined still applied and, run by hand on a copy of commit 02de8bd with the patch, gave
gain_loss_pct 23.43 at tt. It was not kept in the ring, which still carries the capacitors of section 7,
because the pumps cannot be rescaled to hold the bandwidth rows with it.

ω_c follows I_p k_p / N, and k_p follows df/dvbp. Section 10.4 puts the rise of df/dvbp at the 5 GHz
point at 1.23 at tt (band 6), 1.02 at ss (band 7) and 1.52 at ff (band 4). One pump_prop scale for the
N = 20 bands would have to be about 0.78 at tt, 0.98 at ss and 0.66 at ff. The N = 20 bandwidths of the
matched pump with biasgen matched (model bench on commit 8c979eb: 14.68, 13.17 and 13.88 MHz at tt, ss
and ff) then become about 10.5 MHz at ss and 17.2 MHz at ff for the tt scale, an estimate from the
ratios, not a run. The seeds' spread (bw_min_mhz 13.0 at ss, bw_max_mhz 14.4 at ff on the same commit)
would take both mismatch rows past their limits. The spread over the corners comes from the split
itself, since the band that holds 5 GHz at ff carries the 4x slice's PMOS-heavy share alone. The lever
is a pump_prop feed that follows the band slices with the same shares as the ring's capacitors, so that
I_p falls where df/dvbp rises. It was not built.

The cell of this section is in the tree's history at commit 4490345. The model bench on it, with the
pumps unchanged, is given below.

The model bench at tt on commit 73d8b90 (`BAUSEL_JOBS=2 signoff sim signoff/bausel.toml model --corner tt
-j 1`), with the pumps unchanged and the earlier biasgen, gave the figures of the next table.

| Figure | Value | Limit |
|---|---|---|
| bw_n10_mhz | 15.92 | 10 to 17 |
| bw_n20_mhz | 18.97 | 10 to 17, missed |
| bandwidth_n20 at tt, -40 °C | 20.33 MHz | 10 to 17, missed |
| peak_n10_db, peak_n20_db | 0.42, 0.40 | at most 1.5 |
| lock_time_ns | 1424 | at most 2000 |
| rj_ps | 3.03 | at most 4 |
| dj_ps | 8.30 | stretch, 3 |
| ripple part, ring and biasgen | 6.39 ps | 1.5 ps |
| ripple part, pumps | 0.12 ps | 1.0 ps |
| ripple part, delays | 1.79 ps | 0.5 ps |

Its own supply figure for ring and biasgen read -0.308 GHz/V, against +0.011 GHz/V from the oscillator
bench, for the reason given at the end of section 9.2 (its runs are read within 0.75 ns of their
operating points on an ideal supply). Its kick run gave df/dvbp -26.20 GHz/V at N = 20 (band 6), in line
with section 10.4.

