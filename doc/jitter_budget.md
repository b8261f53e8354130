# Jitter budget

The random jitter of Bausel at 5 GHz (N = 20) is estimated at 3.25 ps rms from 10 kHz to 125 MHz at tt,
against the specification's 4 ps. ngspice has no periodic noise analysis, so every share below is an
estimate from simulated sensitivities and device noise from .noise, never the jitter of a noiseless run.
The ring, biasgen and both pumps are the model bench's own terms. The pfd, div2, divp and buffer are
measured by the jitter budget run (section 4), which reuses the model's loop and noise code. The budget
lines are those of the architecture, section 5. Every figure is at tt, except those of section 6.

The model bench's figures come from its run at tt on commit f7289f0, in which the pump noise is taken at
the locked operating point (Phase-domain model and model bench, section 3). The pfd, div2, divp and buffer
figures and the ring-and-biasgen split of the supply sensitivity are still those of the older jitter budget
run (section 5), because the jitter budget was not run again.

## 1. Random jitter

The shares of the integrated random jitter are given in the next table. Each is the rms of that block's
output time error alone, and independent shares add in quadrature.

| Block | Share (ps rms) | Measured by | Budget line (ps) |
|---|---|---|---|
| ring | 1.688 | model bench: ISF from 20 charge kicks, .noise of the last stage at 16 bias points | ring and biasgen, 1.5 |
| biasgen | 2.730 | model bench: .noise of vbp and vbn with C_2, through the ring's df/dvbp and df/dvbn | (with the ring) |
| ring and biasgen | 3.210 | | 1.5, over |
| pump_int | 0.167 | model bench: .noise of the pump output at the locked operating point with both switches on, gated by the reset width | pump pair, 0.8 |
| pump_prop | 0.334 | as pump_int | (with pump_int) |
| pump pair | 0.373 | | 0.8 |
| pfd | 0.238 | jitter budget (older run): kicks and node .noise, pump_int's charge a cycle | 0.3 |
| div2 | 0.142 | jitter budget (older run): kicks and node .noise, d2 rising edge | div2 and divp, 0.3 |
| divp | 0.119 | jitter budget (older run): kicks and node .noise, fb_clk rising edge | (with div2) |
| div2 and divp | 0.185 | | 0.3 |
| buffer | 0.027 | jitter budget (older run): kicks and node .noise, clk_out rising edge | 0.3 |
| C_1 | 0 | an ideal capacitor with cap_scale has no noise source in ngspice | |
| total, in quadrature | 3.245 | | 1.8 of 4 |

The model's four parts add in quadrature to 3.231 ps, which is the model bench's rj_ps. The model bench's
rj_ps leaves out the pfd, div2, divp and buffer, because their runs take about 24 CPU-minutes against the
half minute that the model bench's budget line leaves. With them the sum grows by 0.014 ps to 3.245 ps,
inside the 4 ps row and over the 3 ps stretch row.

The pump shares were measured with hold asserted until this run. The noise deck then took its operating
point with the 80-fin centre tie driving the measured vctl port and vbn unloaded, and read a floor of
30.75 pA/√Hz, which gave pump_int 1.873 ps and the total 3.744 ps. The deck now holds hold low, loads vbp
and vbn with the ring's gates, and holds the trims at their values with the pfd idle. pump_int's floor fell
to 2.73 pA/√Hz and pump_prop's stayed at 7.89 pA/√Hz (0.335 ps before, 0.334 ps now).

The noise of C_1 itself is zero. C_1 is an ideal capacitor scaled by cap_scale (architecture, section 2),
and the capacitor model carries no noise source. The kT/C noise on vctl comes from the devices that charge
it, which are in the pump_int share.

The shares of the pfd, divider and buffer are white noise to the table's last digit (white alone gives
0.238, 0.142, 0.119 and 0.027 ps). Their per-event jitter and the nodes that make most of it follow in this
table.

| Block | Events | White jitter an event (fs rms) | Largest nodes (fs rms an event) |
|---|---|---|---|
| pfd | 250 MHz, input-referred | 549.0 | latch_dn 269.4, latch_up 268.8, delay_dn 239.0, delay_up 234.8 |
| div2 | 250 MHz, input-referred | 326.7 | amp 199.5, qb 159.1, dia 122.7, s3 107.2 |
| divp | 250 MHz, input-referred | 273.6 | sr 158.5, cr 114.6, yr 101.0, srb 97.9 |
| buffer | 5.006 GHz, at the output | 121.3 | nb 70.8, pa 54.8, na 42.1, pb 41.3 |

The pfd and divider shares are input-referred, so the loop passes them through H, which is near 1 up to
its 15.8 MHz bandwidth. The buffer's edges reach the output directly, but only the part of their white
spectrum below 125 MHz, 5 % of its power at 5 GHz, falls in the band.

## 2. Blocks over their lines

Ring and biasgen give 3.210 ps against their 1.5 ps. biasgen is the larger part, and its replica and vbp
half-buffer make 2.54 ps of its 2.74 ps, which no change of the bias amplifier can remove (Bias generator
notes, section 2). A whole-stage replica brings biasgen to 2.40 ps in that note's deck. The ring's own
1.69 ps is over the line by itself, so the line also needs a quieter ring, which at the same frequency
means more current and capacitance in every stage. Section 7 works these levers against the stretch row.

The pump pair gives 0.373 ps against its 0.8 ps line. Both shares are white noise (0.166 ps of pump_int's
0.167 ps and all of pump_prop's 0.334 ps are kept when only the white floor is kept). Each floor is split by
device group in the next table, from each device's part of the noise run. A group's share is that of its
floor alone, and the groups add in power.

| Group | pump_int floor (pA/√Hz) | pump_int share (ps) | pump_prop floor (pA/√Hz) | pump_prop share (ps) |
|---|---|---|---|---|
| own reference (MN11, MP11 and MN31, MP31) | 1.75 | 0.106 | 6.38 | 0.271 |
| sink mirror (MN12 and MN32) | 1.56 | 0.095 | 2.96 | 0.126 |
| source mirror and trimmed source (MP12, MP13 and MP32, MP33) | 1.28 | 0.078 | 2.55 | 0.108 |
| bias reference (MN1 to MN8, MP1) | 0.52 | 0.031 | 2.36 | 0.100 |
| hold and centre (MN50 to MN56, MP50, MP56) | 0.04 | 0.003 | 0.66 | 0.028 |
| preset, switches and trim amplifiers | 0.21 | 0.013 | 0.27 | 0.011 |
| whole floor | 2.73 | 0.166 | 7.89 | 0.334 |

The floors are set against I_i of 9.351 µA and I_p of 42.34 µA, switched on for the pfd's 39.0 ps reset
pulse each cycle. pump_prop's own reference is its largest group, because the reference's noise reaches
the output through the 1:3 mirror from the 10-fin MN31 to the fifteen 2-fin MN32 legs, while pump_int's
reference feeds a 12:19 mirror. A larger share of pump_prop's current in its reference leg, or
degeneration of its reference and mirror pair, is therefore the lever, should the pair need margin. A
device's white noise power per unit current falls as its overdrive rises. A shorter reset pulse helps
in proportion to its width but is held by the pfd's dead zone. The trim amplifiers' own noise is left out
of the floors (Phase-domain model and model bench, section 3).

The total of 3.245 ps is over the 1.8 ps budget line because of the ring and biasgen line alone. It meets
the 4 ps row.

## 3. Supply ripple

The deterministic jitter for 10 mV of 10 MHz ripple on vdd is traced to each block's supply sensitivity in
the next table. Each sensitivity is quasi-static, from runs at vdd and vdd + 10 mV, and each part is the
peak deviation it gives at the output. The parts add in magnitude, as in the model bench, because their
phases are not known. Every part is the model bench's own, except the split of ring and biasgen.

| Block | Supply sensitivity | Path at 10 MHz | Peak (ps) | Budget line (ps peak) |
|---|---|---|---|---|
| ring and biasgen | -0.803 GHz/V, vctl and vbp held to vdd | \|1 - H\| = 0.756 | 19.28 | 1.5 |
| of it the ring (older run) | -0.725 GHz/V, vbp held to vdd and vbn to vss | \|1 - H\| | 17.42 | |
| of it biasgen (older run) | -0.078 GHz/V, the rest | \|1 - H\| | 1.88 | |
| pump_int | -104.5 µA/V net current, trims settled with the pfd idle | G_i / (1 + G) | 0.50 | pumps, 1.0 |
| pump_prop | -307.7 µA/V net current, trims settled with the pfd idle | G_p / (1 + G) | 2.46 | (with pump_int) |
| pumps | | | 2.96 | 1.0 |
| pfd | 1.61 ps/V in the up width less the dn width | \|H\| = 0.890 | 0.01 | delays, 0.5 |
| divider | -135.1 ps/V from the input's rising crossing to fb_clk | \|H\| | 1.20 | (with the pfd) |
| buffer | -52.1 ps/V from the input's rising crossing to clk_out | direct | 0.52 | (with the pfd) |
| delays | | | 1.74 | 0.5 |
| total, dj_ps | | | 23.98 | 3 (stretch) |

The model bench now prints each of these parts against its line, and dj_ps is the peak, half the
peak-to-peak that earlier runs printed (51.65 ps at tt, 25.83 ps peak). Every line is over its budget. The
ring part needs the load capacitors returned to vdd and a null of the remaining pushing (architecture,
section 5). The pumps' slopes of -104.5 and -307.7 µA/V are those of trim capacitors returned to vss below
PMOS sources on vdd, and the 30 µA/V a pump that the architecture budgets would give 0.14 and 0.24 ps, so
the pump line closes once the trims are stored against vdd. The divider's 1.20 ps alone is over the delay
line. Its -135 ps/V (87.2 ps of delay at 0.700 V) is a CMOS chain's own supply sensitivity, so the line needs
a divider and buffer whose delays are set by currents that follow vdd less, or fewer gates between the ring
and fb_clk. The earlier pump part with both switches on from the operating point (388 and -586 µA/V) was
measured with both trims railed.

## 4. Logic blocks

The pfd, div2, divp and buffer are switching circuits, so their noise acts only while an edge passes. For
each block, a base run finds every node's mid-swing crossings within a window before the block's event,
and each crossing's edge time (the 20 to 80 % time at the crossing's slope). Triangular charge kicks of
0.02 fC and 2 ps are placed into the node at 8 points, from two edge times before the crossing to one and a
half after it, each kick on an event of its own. The event's shift over the kick's charge is the node's
sensitivity h(t). A .noise run at each kick point holds every node of the cell at its bias of that moment,
so the current into the node's source is its short-circuit noise current, with a white floor W(t) read at
1 GHz and a flicker excess F(t, f) below it. Each event then carries a white variance of ½ ∫ h² W dt and
a flicker amplitude of ∫ h √F dt. Events at a rate f_e give a time error spectrum of the flicker part
plus 2 σ² / f_e.

The runs are set up as in this table.

| Block | Drive and load | Event |
|---|---|---|
| buffer | the divider bench's ring stand-in at 5.006 GHz (vdd to vdd/2, quarter-period edges, 100 Ω and 10 fF a side), 20 fF on clk_out | clk_out rising crossing |
| div2 | the same stand-in, divp as load | d2 rising crossing |
| divp | div2 from the stand-in, P = 5, fb_clk loaded by a copy of the pfd's fb input | fb_clk rising crossing |
| pfd | ref_clk and fb rising together through 50 Ω with 20 ps edges, 0.3 ns apart, the pump as load with vctl, vbp and vbn held at the N = 20 point | pump_int's charge in the cycle over I_i |

All of divp is simulated, but only its output register and clock path (ckb, ck, ar, xr, yr, br, sr, cr,
srb, out) are kicked, because the counter's own flip-flops settle a whole d2 period before the terminal
count's edge. P = 5 has the same output register path as P = 10 and half the run. The stand-in's events
are periodic within 0.01 fs, so the chain's kicked run is compared with them. The pump trims still drift
after hold falls, so the pfd's kicked run is compared with a base run of the same length. A kick also moves
the trims a little, and later cycles carry that, so every kicked pfd cycle follows a cycle without a kick,
whose shift is taken off. The change across each kick must stay within 5 % of the largest kicked shift.

Every event without a kick must stay within 5 % of the largest kicked shift, so that no kick reaches an
event other than its own. A kick in div2 moves clk_out by about 3 % of its own shift through the shared
ring node, so an event inside another block's kick span is left out of that check. In the tt run the
events without a kick moved by at most 0.01 fs, and the pfd's carry reached 82.5 fs before it was taken
off.

The kick is linear at this charge. With only four nodes kicked, 0.02 and 0.04 fC gave the white jitter an
event (fs rms) in the next table, which differs by at most 2.2 %.

| Node | 0.02 fC | 0.04 fC |
|---|---|---|
| pfd latch_up | 268.8 | 270.6 |
| div2 amp | 199.5 | 195.1 |
| divp sr | 158.5 | 158.5 |
| buffer pa | 54.7 | 54.5 |

The estimate rests on three simplifications. The nodes are taken as independent, although a device between two
nodes sends the same noise current into both. Between two crossings of one node, and outside the kick
points, h is taken as a straight line between the nearest kicks and as zero beyond the last ones. A kick in
div2 or the buffer would also move the ring's own phase in the loop, which the stand-in cannot show.

## 5. Runs

The figures come from the runs in this table, all at tt. The model bench ran on commit f7289f0, whose cells
are those of commit 3fcd6f9. The jitter budget and the linearity runs ran on commit 40d53c1, with the cells
of the model bench's earlier run on commit e7236e1, and were not run again.

| Run | Command | CPU |
|---|---|---|
| model bench | `signoff sim signoff/bausel.toml model --corner tt` | 645 s |
| jitter budget (older run) | `python3 benches/jitter_budget.py <the model bench's log>`, as `make jitter-budget MODEL_LOG=<log>` runs it | 1453 s |
| kick linearity, each charge (older run) | `python3 benches/jitter_budget.py <log> --charge 0.02 --nodes buffer:pa div2:amp divp:sr pfd:latch_up` | 213 s and 209 s |

The ring and biasgen shares and the ring-and-biasgen supply sensitivity of the new model run agree with
those of the run on commit e7236e1 to the last printed digit, and pump_prop's share moved from 0.335 to
0.334 ps, so the blocks that both runs measured behave alike.

## 6. Slow and fast corners

The model bench was also run at ss and ff (`signoff sim signoff/bausel.toml model --corner ss`, then ff,
689 and 806 CPU-seconds) on commit f7289f0. The jitter budget was run at ss and ff on commit 40d53c1 with
the cells of commit e7236e1 (BAUSEL_CORNER=ss, then ff, 1519 and 1584 CPU-seconds) and not again, so its
pfd, div2, divp and buffer shares below are the older ones. The random jitter shares follow in this table.

| Block | ss (ps rms) | ff (ps rms) |
|---|---|---|
| ring | 2.087 | 1.573 |
| biasgen | 2.743 | 2.343 |
| pump_int | 0.156 | 0.176 |
| pump_prop | 0.368 | 0.248 |
| model bench's rj_ps | 3.470 | 2.838 |
| pfd (older run) | 0.340 | 0.174 |
| div2 and divp (older run) | 0.264 | 0.126 |
| buffer (older run) | 0.038 | 0.020 |
| C_1 | 0 | 0 |
| total, in quadrature | 3.497 | 2.846 |

pump_int's floor is 2.56 pA/√Hz at ss and 3.18 pA/√Hz at ff, and pump_prop's 7.55 and 8.77 pA/√Hz, with the
same order of groups as at tt (own reference, sink, source, bias reference). The pfd is over its 0.3 ps line
at ss, with 861 fs rms an event (400 fs at ff). Its latch and delay nodes make most of it (latch_up 423 fs,
delay_up 372 fs at ss), and every device that drives those nodes has 2 fins, so wider devices there are the
lever.

The model bench's ripple lines at each corner follow in the next table, each the peak for 10 mV of 10 MHz.

| Line | tt (ps) | ss (ps) | ff (ps) | Budget (ps) |
|---|---|---|---|---|
| ring and biasgen | 19.28 (-0.803 GHz/V) | 20.48 (-0.795 GHz/V) | 33.57 (-1.287 GHz/V) | 1.5 |
| pump_int | 0.50 (-104.5 µA/V) | 0.31 (-71.4 µA/V) | 0.79 (-160.8 µA/V) | |
| pump_prop | 2.46 (-307.7 µA/V) | 2.23 (-202.3 µA/V) | 2.26 (-467.1 µA/V) | |
| pumps | 2.96 | 2.54 | 3.05 | 1.0 |
| pfd | 0.01 (1.61 ps/V) | 0.00 (-0.16 ps/V) | 0.03 (3.30 ps/V) | |
| divider | 1.20 (-135.1 ps/V) | 1.60 (-191.9 ps/V) | 0.82 (-90.2 ps/V) | |
| buffer | 0.52 (-52.1 ps/V) | 0.72 (-72.4 ps/V) | 0.35 (-35.5 ps/V) | |
| delays | 1.74 | 2.32 | 1.20 | 0.5 |
| dj_ps | 23.98 | 25.34 | 37.82 | 3 (stretch) |

The older jitter budget runs found the ring's own supply sensitivity at -0.794 of the -0.795 GHz/V at ss
and -0.966 of -1.287 GHz/V at ff, so the ring is the lever of the first line at every corner.

## 7. Stretch row, first attempt

The jitter_stretch row asks for rj_ps of at most 3 ps at tt, and the model bench gives 3.231 ps. This
attempt is an analysis on the model's shares, and no cell was changed for it. Its figures take the ring,
pump_int and pump_prop shares of the model run of section 5, and biasgen's split from the Bias generator
notes, section 2 (replica 1.85 ps, vbp half-buffer 1.75 ps, amplifier 1.02 ps in quadrature, 2.74 ps in
all).

A device's thermal and flicker noise power grows with its width at a fixed current density, so a block
scaled by m in fins and current at the same voltages makes its current noise √m times larger and its
node impedances m times smaller. The replica's noise is referred to vctl in proportion to its current, and
the half-buffer's tail noise reaches vbp through R = y/g_m, so both shares fall as 1/√m, while the
amplifier's share stays. R falls by m as well, so I_p must grow by m and C_2 by m to hold ω_c and the
C_2 pole, and with them the bandwidth and peaking rows. pump_prop's share then falls as 1/√m too. The ring
scaled by m at the same frequency, with its load capacitors, replica and half-buffer, gives the ring's
share over √m.

The options worked in the next table cost the supply current shown, at I_D of 269 µA at band 6, against
the 18.4 mW that the power row leaves above the loop bench's 1.650 mW at tt (Loop bench notes, section 9).

| Option | Ring (ps) | biasgen (ps) | pump_prop (ps) | rj_ps | Added current |
|---|---|---|---|---|---|
| as run | 1.688 | 2.730 | 0.334 | 3.231 | |
| replica and half-buffer twice, I_p twice, C_2 twice | 1.688 | 2.065 | 0.236 | 2.683 | 245 µA (0.17 mW) |
| ring, replica and half-buffer 1.5 times, I_p 1.5 times, C_2 1.5 times | 1.378 | 2.312 | 0.273 | 2.710 | 660 µA (0.46 mW) |
| both: ring 1.5 times, replica and half-buffer 3 times, I_p 3 times, C_2 3 times | 1.378 | 1.784 | 0.193 | 2.269 | 1.03 mA (0.72 mW) |

The first option is the cheapest that meets the row, with 0.32 ps of margin. Its replica of a whole stage
must stay matched to vco_cell's band legs, and the half-buffer's y must hold at every band, so the option
belongs to the ring's band plan and to biasgen together, and C_2 at 2 pF moves the C_2 pole with the
corner's R as before (architecture, section 2). None of the options was built or simulated in this attempt, and the row
stays missed with its best figure of 3.231 ps (model bench, tt, commit f7289f0).

## 8. Stretch row, second attempt

The first option of section 7 was built on commits 5a4e7e6 and 5c2a495. Every leg and switch of biasgen's
replica and vbp half-buffer carries twice its fins, so the replica is now one whole side of a vco_cell
stage and the half-buffer half of one, both at their former current density. pump_prop's feed (MP31), its
sink diode (MN31) and the three devices of each of its 15 legs also carry twice their fins, which doubles
I_p at the same densities, so the trim and its preset keep their operating points. The four switches of
pump_prop were kept at 16 fins, and pump_int and the bias amplifier were not changed. C_2 is 2 pF in the
model bench, the block code, the oscillator bench and pll.spice.

The first build halved C_2 to 0.5 pF, as section 7 then had it. R C_2 fell to a quarter (0.67 ns at N = 10
against 2.67 ns), and the model bench stopped in its kick fit at N = 20 after 277 CPU-seconds, because
the vbp difference of the kick pair had decayed to the run's numerical floor inside the 1.5 ns fit window.
R falls by two, so C_2 must double to hold the pole at 1 / (2π R C_2), and section 7 now says so.

### 8.1 Figures at tt

The model bench and the oscillator bench were run at tt on commit 5c2a495. The next table sets their
figures beside those of the design without the change, from the model bench at tt on commit 55d2c7c and
the oscillator bench of the clean-clone CI run on commit 166a39d, whose cells and bench code are those of
the parent of this attempt.

| Figure | Before | Attempt 2 | Limit |
|---|---|---|---|
| rj_ps | 3.201 | 2.677 | at most 3 (stretch), 4 |
| ring share | 1.639 ps | 1.677 ps | |
| biasgen share | 2.724 ps | 2.066 ps | |
| pump_int share | 0.166 ps | 0.168 ps | |
| pump_prop share | 0.335 ps | 0.248 ps | |
| bw_n10_mhz | 10.173 | 10.086 | 10 to 17 |
| bw_n20_mhz | 15.851 | 15.638 | 10 to 17 |
| peak_n10_db | 0.907 | 0.923 | at most 1.5 |
| peak_n20_db | 0.711 | 0.724 | at most 1.5 |
| lock_time_ns | 1084 | 1092 | at most 2000 |
| dj_ps | 23.962 | 21.424 | at most 3 (stretch) |
| I_p at N = 10 and 20 | 25.44, 42.34 µA | 51.01, 84.04 µA | |
| R at N = 10 and 20 | 2671, 1510 Ω | 1338, 756 Ω | |
| k_p at N = 10 and 20 | 1.827e13, 3.410e13 /C | 9.020e12, 1.696e13 /C | |
| ω_c / 2π at N = 10 and 20 | 7.40, 11.49 MHz | 7.32, 11.34 MHz | |
| C_2 pole at N = 20 | 105.4 MHz | 105.3 MHz | |
| ring and biasgen supply sensitivity | -0.802 GHz/V | -0.693 GHz/V | |
| fmin_ghz, fmax_ghz (osc) | 0.7623, 8.756 | 0.7626, 8.7567 | at most 2.5, at least 5 |
| overlap_pct (osc) | 90.26 | 90.26 | at least 10 |
| push_ghz_per_v (osc) | -0.53 | -0.5437 | -0.06 to 0.06 |
| CPU of the model bench | 609.7 s | 559.4 s | 600 s (architecture, section 7) |

biasgen's share fell from 2.724 to 2.066 ps, as section 7 worked it (2.065 ps), and pump_prop's from 0.335
to 0.248 ps, a little less than 1/√2 because the pump's shared bias reference was not scaled. rj_ps is 2.677
ps, which meets the stretch row with 0.32 ps of margin. The ring was not changed, and its share rose by 2 %
with the ISF of its kick run (4.530e13 against 4.453e13 rad/C, at a bias point 1.6 MHz apart). k_p fell
a little more than R rose, so ω_c is 1.1 and 1.3 % lower at N = 10 and 20, and bw_n10_mhz kept 0.9 % of
margin against 10 MHz. The C_2 on vdd at twice its value carries vbp
with the supply a little better, so the ring and biasgen part of the supply ripple fell from 19.24 to
16.75 ps (dj_ps 21.42 ps). The oscillator's band ends moved by less than 0.05 %, and the ring and
biasgen draw at most 2.928 mW at the band ends against 2.582 mW (oscillator bench, CI run on commit
e5b98e4, the same cells), 0.35 mW more. The oscillator bench took 227.5 CPU-seconds against its line of
240.

### 8.2 Slow and fast corners and the loop

The model bench was also run at ss and ff on commit 5c2a495 (632.5 and 615.4 CPU-seconds), and the loop
bench at tt from a clone of commit 1f6cfef, which adds only a test to 5c2a495 (24.2 CPU-minutes against its
line of 25). The next table sets their rows beside the clean-clone CI run on commit 166a39d. The loop bench
has since held div_rstb over the ring's first div2 edges, so its before column was made by slightly
different block runs.

| Figure | ss before | ss attempt 2 | ff before | ff attempt 2 | Limit |
|---|---|---|---|---|---|
| rj_ps | 3.463 | 2.955 | 2.844 | 2.384 | |
| ring, biasgen share | | 2.018, 2.135 ps | | 1.590, 1.758 ps | |
| bw_n10_mhz | 10.67 | 10.553 | 10.33 | 10.215 | 10 to 17 |
| bw_n20_mhz | 13.71 | 13.378 | 15.12 | 14.956 | 10 to 17 |
| peak_n10_db | 0.575 | 0.580 | 1.448 | 1.457 | at most 1.5 |
| peak_n20_db | 0.566 | 0.587 | 1.177 | 1.194 | at most 1.5 |
| lock_time_ns | 1472 | 1484 | 1076 | 1076 | at most 2000 |
| dj_ps | 25.34 | 23.50 | 37.81 | 32.96 | at most 3 (stretch) |

| Loop bench at tt | Before | Attempt 2 | Limit |
|---|---|---|---|
| settled_ns | 144 | 152 | at most 400 |
| count_error | 0 | 0 | at most 0 |
| correction_ps | 27.14 | 26.61 | at least 5 |
| drift_size_ps | 0.73 | 1.19 | at most 2 |
| spur_dbc | -49.28 | -52.52 | at most -35 |
| power_mw | 1.674 | 1.858 | at most 20 |
| model_error_pct | 4.5 | 6.0 | at most 20 |
| kp_error_pct | 1.8 | 2.0 | at most 10 |

Every row that these benches judge holds at every corner run. The loop draws 0.18 mW more at tt, as
section 7 worked it (0.17 mW). The margins that narrowed are those of bw_n10_mhz (0.9 % at tt, 2.2 % at
ff) and peak_n10_db at ff (0.04 dB), both from the 1 to 2 % fall of ω_c, which as much more I_p would
return.
The startup, duty, spe and slices benches were not run on this attempt, nor the oscillator bench at ss
and ff, so their rows are not known with these cells.

## 9. Stretch row, third attempt

After the second attempt biasgen's 2.066 ps at tt splits into its replica (1.307 ps), vbp half-buffer
(1.237 ps) and amplifier (1.020 ps in quadrature), so the ring's 1.677 ps is the largest single part
(`BAUSEL_CORNER=tt python3 benches/biasgen_noise.py` on the second attempt's tt log). The third attempt
therefore scales the ring. Every load, input, tail, switch and load
capacitor of vco_cell carries 1.5 times its fins, on top of the second attempt (commit b15f231), and the
band complements keep their 2 fins. The ring then runs at nearly the same frequency for the same vctl, vbp and
vbn, with 1.5 times the current and capacitance in every stage. biasgen and the pumps set their currents
from vbn and their own reference legs, so I_p, I_i, R and the loop stay as they were, and biasgen's
replica is now two thirds of a ring stage at the same density.

### 9.1 Figures

The model bench ran at tt and ss on commit b15f231 (ss with an uncommitted document edit beside it) and
at ff on commit 10ec9a5, and the oscillator, startup, duty and spe benches at tt on commit 8d0d4c4. The
commits after b15f231 add documents only. The figures follow in the next table, beside those of the
second attempt.

| Figure | tt, attempt 2 | tt, attempt 3 | ss, attempt 3 | ff, attempt 3 | Limit |
|---|---|---|---|---|---|
| rj_ps | 2.677 | 2.519 | 2.757 | 2.200 | at most 3 at tt (stretch) |
| ring share | 1.677 ps | 1.376 ps | 1.687 ps | 1.271 ps | |
| biasgen share | 2.066 ps | 2.088 ps | 2.158 ps | 1.777 ps | |
| pump_int share | 0.168 ps | 0.168 ps | 0.158 ps | 0.178 ps | |
| pump_prop share | 0.248 ps | 0.252 ps | 0.279 ps | 0.186 ps | |
| bw_n10_mhz | 10.086 | 10.241 | 10.808 | 10.361 | 10 to 17 |
| bw_n20_mhz | 15.638 | 15.763 | 13.528 | 15.084 | 10 to 17 |
| peak_n10_db | 0.923 | 0.893 | 0.556 | 1.427 | at most 1.5 |
| peak_n20_db | 0.724 | 0.711 | 0.573 | 1.170 | at most 1.5 |
| lock_time_ns | 1092 | 1116 | 1532 | 1076 | at most 2000 |
| dj_ps | 21.424 | 22.774 | 24.676 | 34.559 | at most 3 (stretch) |
| I_D at N = 20 | 269.2 µA | 396.6 µA | 380.3 µA | 487.5 µA | |
| k_p at N = 10 and 20 | 9.020e12, 1.696e13 /C | 9.340e12, 1.739e13 /C | 1.120e13, 1.642e13 /C | 7.039e12, 1.272e13 /C | |
| ring and biasgen supply sensitivity | -0.693 GHz/V | -0.751 GHz/V | | | |
| CPU of the model bench | 559.4 s | 505.5 s | 576.1 s | 445.2 s | 600 s |

The ring's share fell by 0.821 at tt, 0.836 at ss and 0.799 at ff, near the 1/√1.5 = 0.816 of section 7,
and rj_ps is 2.519 ps at tt, 0.48 ps inside the stretch row. The fixed loads of the ring's outputs (div2,
the buffer and the wires) are now a smaller part of each node, so the ring runs about 1 % faster at the
same vctl. Its df/dvbp rose by 1.4 %, k_p by 2.5 to 3.5 % and ω_c by 0.8 to 1.8 %, which undid the
second attempt's fall of bw_n10_mhz and peak_n10_db. The ring's own supply pushing grew, and the ring and biasgen part of
the ripple rose from 16.75 to 18.07 ps. biasgen_noise.py on the tt log split biasgen's 2.088 ps into its
replica (1.321 ps), half-buffer (1.253 ps) and amplifier (1.022 ps), so a further step needs all three of
them, or the ring again.

The other benches at tt gave the figures in this table.

| Row | Before | Attempt 3 | Limit |
|---|---|---|---|
| range_low (osc.fmin_ghz) | 0.7623 | 0.7736 | at most 2.5 |
| range_high (osc.fmax_ghz) | 8.756 | 8.850 | at least 5 |
| band_overlap (osc.overlap_pct) | 90.26 | 90.28 | at least 10 |
| supply_pushing (osc.push_ghz_per_v) | -0.53 | -0.5454 | -0.06 to 0.06 (pending) |
| ring and biasgen power at the band ends, most (osc.power_max_mw) | 2.582 mW | 3.859 mW | |
| startup | 27.51 ns | 27.565 ns | at most 64 |
| startup_hold_settle | 17.13 ns | 17.13 ns | at most 64 |
| startup_leak | 0.1277 nA | 0.1509 nA | at most 3 |
| duty_low, duty_high | 48.3, 51.19 % | 48.40, 51.12 % | at least 47, at most 53 |
| static_phase_error | 11.79 ps | 12.016 ps | at most 15 |

The before column is the clean-clone CI run on commit 166a39d, except the oscillator's power, which is
its run on commit e5b98e4 with the same cells. The oscillator bench took 148.8 CPU-seconds, startup 136.8,
duty 170.4 and spe 484.7, against lines of 240, 180, 240 and 480, so the spe bench ran 4.7 s over its
line on a machine carrying other runs (531.1 s in its run on commit e5b98e4). spe's proportional net pulse
width rose from 13.97 ps (commit e5b98e4) to 16.10 ps.

### 9.2 Loop bench, other corners and planted faults

The loop bench ran at tt, ss and ff on commit a149a83 (tt on 10ec9a5), whose cells are those of b15f231,
and the oscillator bench at ss and ff and the slices bench at every corner on the same commit. Their rows
follow in the next two tables, beside the clean-clone CI run on commit 166a39d.

| Loop bench | tt before | tt | ss before | ss | ff before | ff | Limit |
|---|---|---|---|---|---|---|---|
| settled_ns | 144 | 148 | 148 | 152 | 156 | 164 | at most 400 |
| count_error | 0 | 0 | 0 | 0 | 0 | 0 | at most 0 |
| correction_ps | 27.14 | 26.68 | 25.19 | 25.16 | 27.32 | 27.00 | at least 5 |
| drift_size_ps | 0.73 | 1.10 | 0.03 | 0.03 | 0.83 | 0.24 | at most 2 |
| spur_dbc | -49.28 | -52.13 | -56.27 | -57.82 | -49.10 | -49.26 | at most -35 |
| power_mw | 1.674 | 2.211 | 1.387 | 1.872 | 2.257 | 2.954 | at most 20 at tt |
| model_error_pct | 4.5 | 5.8 | 4.4 | 2.5 | 3.9 | 2.8 | at most 20 |
| kp_error_pct | 1.8 | 1.6 | 2.1 | 3.6 | 4.4 | 4.3 | at most 10 |
| CPU-minutes | | 19.0 | | 17.4 | | 18.0 | 25 |

| Row | ss before | ss | ff before | ff | Limit |
|---|---|---|---|---|---|
| range_low (GHz) | 1.026 | 1.041 | 0.4958 | 0.5029 | at most 2.5 |
| range_high (GHz) | 6.552 | 6.623 | 11.52 | 11.63 | at least 5 |
| band_overlap (%) | 76.29 | 76.35 | 95.9 | 95.9 | at least 10 |
| supply_pushing (GHz/V) | -0.6493 | -0.6447 | -0.8721 | -0.8355 | -0.06 to 0.06 (pending) |
| band_slice_gain (%) | 0.15 | 0.15 | 0.32 | 0.06 | at most 2 |
| band_slice_swing (%) | 0.36 | 0.36 | 0.01 | 0.00 | at most 2 |

At tt the slices bench gave 0.06 and 0.01 % (0.08 and 0.01 % before). The oscillator bench took 138.2 and
158.4 CPU-seconds at ss and ff. Three of the planted faults touch the changed cells, and each was applied
to a clone of commit a149a83 and its row run at tt. band_slice_loads_joined, whose context lines now carry
the ring's new fins, took band_slice_gain to 23.39 %, and trim_preset_open took startup to 70 ns, so both
are still caught at tt.

bias_reference_one_fin is no longer caught by its row. With the third attempt's cells it gave rj_ps
3.420 ps at tt (biasgen 3.104 ps), and with the second attempt's cells (a clone of commit 1f6cfef) 3.807
ps (biasgen 3.400 ps), both inside the 4 ps jitter row that the fault is meant to fail, though both miss
the 3 ps stretch row. Either set of cells therefore needs that fault aimed at a row it still fails before
it can stand.

### 9.3 Result

Both attempts meet the stretch row at tt, the second with 0.32 ps of margin for 0.18 mW and the third
with 0.48 ps for 0.54 mW in the loop at tt. No row that was met before was missed in the runs above. They
left out the spe bench at ss and ff, the startup and duty benches at ss and ff, the vctl_mon bench, the
jitter budget run of section 4, the wire-load study and the sweeps, and the second attempt alone was run
with the model, oscillator and loop benches only. The supply_pushing row and the dj stretch row are
missed as before.

Neither attempt's cells are in this tree. They were built on the earlier pump while the matched pump of
the pump notes, section 12, replaced it, and they were not carried onto the matched pump or run with it.
That step, together with a new row for the fault bias_reference_one_fin, is still open, so the stretch
row stands in pending with the figure of the design as built.

## 10. Stretch row on the matched pump

The second attempt of section 8 was carried onto the matched pump together with the matching of biasgen
(bias generator notes, section 4). biasgen's replica is at four times and its vbp half-buffer at twice
their fins, the amplifier's mirrors at four times, pump_prop's legs are doubled to hold I_p R, and C_2 is
2 pF to hold its pole. The ring keeps its fins. The model bench of the clean-clone CI run on commit 816fdc5
gave the shares in this table, in ps rms.

| Source | tt | ss | ff | Budget line |
|---|---|---|---|---|
| ring | 1.708 | 2.105 | 1.636 | ring and biasgen, 1.5 |
| biasgen | 1.879 | 1.917 | 1.562 | (with the ring) |
| pump_int | 0.142 | 0.137 | 0.147 | pump pair, 0.8 |
| pump_prop | 0.154 | 0.171 | 0.116 | (with pump_int) |
| total, rj_ps | 2.548 | 2.855 | 2.270 | 4 at tt, stretch 3 at tt |

The stretch row jitter_stretch is met at tt (2.548 ps) and its pending row is gone. The four shares add in
quadrature to 2.548, 2.855 and 2.270 ps, the model's totals. biasgen's share has its own row,
jitter_biasgen, at most 2.4 ps at tt. The line leaves 0.5 ps over the repaired design's 1.879 ps, and with
the ring's 1.708 ps it still keeps the total inside the stretch row's 3 ps. The fault
bias_reference_one_fin, the amplifier's reference stack at one fin, reads 3.435 ps there on a copy of
commit 8c979eb and so fails this row, while its total of 3.840 ps would pass the 4 ps jitter row.

The ring and biasgen together (2.54 ps at tt) are still over their line of 1.5 ps. The ring's part is now
the larger at ss. The next lever is the ring at 1.5 times its fins, which took 0.16 ps off the total at tt
in the third attempt of section 9 on the earlier pump, for about 1.2 mW more at 5 GHz.

## 11. Supply ripple on the matched pump

The ripple's parts from the same run follow in this table, in ps peak for 10 mV of 10 MHz at the supply
source.

| Part | tt | ss | ff | Budget line |
|---|---|---|---|---|
| ring and biasgen | 16.744 | 19.819 | 27.969 | 1.5 |
| pumps | 0.134 | 0.163 | 0.117 | 1.0 |
| delays (pfd, divider, buffer) | 1.718 | 2.326 | 1.161 | 0.5 |
| total, dj_ps | 18.596 | 22.307 | 29.247 | stretch 3 |

supply_dj_stretch is missed at every corner. The ring's pushing (-0.532, -0.653 and
-0.820 GHz/V at tt, ss and ff, osc bench on commit d933287) makes nearly all of it. A load
split switched with the band slices nulled the pushing (cell notes, section 10) and took the ring's part
to 6.39 ps at tt, but it raised df/dvbp unevenly over the corners and was not kept. A pump_prop feed that
follows the band slices is the lever for that part. With it nulled, the delays would be left over their
0.5 ps line, the divider taking 1.16 ps at tt. The lever there is div2 and divp on a supply filtered from
vdd, or a divider whose delay is referred to the ring's own swing.
