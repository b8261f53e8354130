# Phase-domain model and model bench

## 1. Loop model

The model samples the phase error e once a reference cycle T. The pulse of
width e kicks vbp with the charge I_p e, which advances the output by
k_p I_p e cycles, where k_p is measured by the kick (output cycles per
coulomb drawn out of vbp, open loop, with C_2 in place). C_2 at vbp spreads
that advance over the following cycles with a = exp(-T / (R C_2)), so a share
(1 - a) of what is still pending lands in each cycle. The integral path moves
the frequency from the same cycle on. The open-loop gain is

    G(z) = k_p' (1 - a) z / ((z - 1)(z - a)) + k_i z / (z - 1)^2

with k_p' = ω_c T, k_i = (ω_n T)^2 and

    ω_c   = I_p k_p / N
    ω_n^2 = I_i |K_VCO| / (N C_1)
    pole  = 1 / (2π R C_2)

C_2's pole acts on the proportional path alone, because the integral path
reaches the ring through vbn as well as vbp. With ω_c / 2π = 9.8 MHz and the
pole at 1350 Ω and 1 pF the model gives 12.36 and 13.19 MHz and 0.44 and
0.80 dB at N = 10 and 20, against the architecture's 12.3 and 13.2 MHz and
0.44 and 0.80 dB (tests/test_phase.py). Carrying the pole on both paths
gives 12.29 and 13.05 MHz instead.

The bandwidth is the first -3 dB crossing of H = G / (1 + G) on the unit
circle, and the peaking is its largest level, both up to half the
reference.

## 2. Corner fit

The model bench measures the blocks at its corner and prints the fit as one
JSON line after "corner fit:", from which band tables are typed. Its fields
follow.

| Field | Source |
|---|---|
| bands | biasgen, ring, div2, buffer and 20 fF at 0.25 V, the window centre and vdd - 0.25 V for each band, one short run a point at a 4 ps step |
| operating_points | the band the sequencer's search picks at the window centre for 2.5 and 5.0 GHz, and the vctl of the band table for the target, moved by one Newton step on the measured K_VCO |
| k_vco_hz_per_v | runs at vctl ± 5 mV about the table's vctl, 1 ps step |
| i_int_a, i_prop_a, r_vbp_ohm | loop_gains at the N = 20 operating point, pump pulses at a 2 ps step |
| i_int_by_n_a, i_prop_by_n_a, r_vbp_by_n_ohm | loop_gains at each operating point, which the model uses for its own N |
| k_p_cycles_per_c | an up and a dn kick of the open-loop chain without divp at each operating point, kicked at 3 ns, run to 7 ns at a 4 ps step at N = 10 and to 6 ns at 2 ps at N = 20, with the tail fitted by kick_limit (section 7) |
| c_1_f, c_2_f | 24 pF and 1 pF times cap_scale |
| reset_width_s | up and dn pulse widths of the pfd loaded by the pump, ref and fb rising together twice, 1 ns apart |
| divider_delay_s | div2 and divp at P = 5 from a 50 Ω differential source with 50 ps edges, input rising crossing to fb_clk |

## 3. Random jitter estimate

ngspice has no periodic noise analysis, so rj_ps is an estimate from
simulated sensitivities and device noise, never the jitter of a noiseless
run. The ring runs from held vbp and vbn while 20 kicks of 1 fC, each a 10 ps
triangle into outp, are spread over one cycle in one transient. Straight
lines through the edges before each kick and after two settling cycles give
the delay it left, and the sensitivity h(x) is the phase advance per
coulomb at the kick's place x in the cycle. The short-circuit noise current
into outp comes from .noise of the last stage, with its inputs and outputs
held at 16 bias points over the cycle of the same run (no KLU). The white
floor W(x) is read at 1 GHz and the flicker excess F(x, f) below it. The
ring's phase noise is

    S_φ(f) = 8 (mean(h^2 W) + mean(h √F)^2) / (2π f)^2

for its eight outputs, which share one sensitivity shifted in time.

The bias generator's vbp and vbn noise, from .noise with C_2 in place, is
turned into frequency noise through the ring's df/dvbp and df/dvbn from
the same kick run. Both are high-passed by 1 - H. The pump noise is
referred to a phase error through the reference period and the pump's own
current, gated by the pfd's reset width d as d W + d^2 F, and passed by its
own path, G_path / (1 + G). The sum is integrated from 10 kHz to 125 MHz at
N = 20. The divider, pfd and buffer are not in the estimate.

The pump noise is taken at the locked loop's operating point. hold is a
static low level, because .noise takes its operating point at time zero of
every source. biasgen drives vbp (with C_2) and vbn, and both carry the
gates of four vco_cell stages whose inputs and outputs are held at the
kick run's mean output levels, so the stages load the bias lines without
oscillating. An operating point with the pfd idle (up and dn low) settles
both trim amplifiers against their replicas, and the noise decks hold the
two trim nodes at those values while up and dn are on, since the replicas
are then off and the amplifiers would rail. The trim amplifiers' own noise
is thereby left out. Their loops settle within the 16-cycle start window,
so that noise lies far below the reference, where a duty of 1 % passes only
d^2 of it. Each pump's output noise is measured
as the short-circuit current into its held output, and the white floor at
1 GHz is split by device group from each device's part of the noise run.

## 4. Supply ripple

dj_ps is the peak output deviation for 10 mV of 10 MHz ripple, half its
peak-to-peak, taken quasi-statically because 10 MHz is far below the ring
and C_2's pole. The parts are added in magnitude, because their phases are
not known. Each part is printed in ps against its line of the budget in the
next table (architecture, section 5).

| Line | Parts | Path at 10 MHz | Budget (ps peak) |
|---|---|---|---|
| ring and biasgen | frequency change per volt, two runs from an operating point at vdd and 10 mV above, with vctl held from vdd (C_1) and C_2 to vdd | \|1 - H\| | 1.5 |
| pumps | pump_int and pump_prop net current change per volt while up and dn are on | G_path / (1 + G) | 1.0 |
| delays | pfd (up width less dn width), divider (input crossing to fb_clk) and buffer (input crossing to clk_out) delay change per volt | \|H\| for the pfd and divider, direct for the buffer | 0.5 |

The pump decks start from an operating point with the pfd idle, so both
trims settle at the locked operating point, and their nodes are checked to
lie more than 50 mV inside the rails. vdd then steps by 10 mV, and up and
dn switch on 0.3 ns later. A second run without the step is subtracted, so
the trims' slow drift while the switches are on drops out. The trims are
far slower than 10 MHz and hold their charge across the step. The pfd,
divider and buffer delays are read in runs at vdd and 10 mV above, with the
inputs swinging to the supply.

## 5. Figures

The figures below come from `signoff sim signoff/bausel.toml model` at each
corner on the tree at commit fb4e850, with pump_prop at 12 legs. rj_ps is
an estimate (section 3), and dj_ps is peak to peak.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_n10_mhz | 9.41 | 9.91 | 9.01 | 10 to 17 |
| bw_n20_mhz | 12.90 | 10.47 | 12.69 | 10 to 17 |
| peak_n10_db | 0.67 | 0.41 | 1.17 | at most 1.5 |
| peak_n20_db | 0.62 | 0.52 | 0.98 | at most 1.5 |
| lock_time_ns | 1308 | 1904 | 1016 | at most 2000 |
| rj_ps | 5.39 | 6.04 | 4.70 | at most 4 at tt (stretch 3) |
| dj_ps | 50.9 | 46.8 | 72.2 | stretch at most 3 |
| CPU of the bench | 977 s | 1056 s | 844 s | 600 s (budget line) |

The operating points and loop values of the same runs are given in the next
table.

| Value | tt N = 10 | tt N = 20 | ss N = 10 | ss N = 20 | ff N = 10 | ff N = 20 |
|---|---|---|---|---|---|---|
| band | 2 | 7 | 3 | 7 | 1 | 5 |
| K_VCO / f (1/V) | -6.16 | -5.84 | -4.62 | -3.40 | -7.35 | -6.65 |
| I_p (µA) | 21.9 | 38.9 | 19.4 | 40.1 | 27.5 | 47.6 |
| R (Ω) | 2390 | 1350 | 3252 | 1777 | 1777 | 1034 |
| k_p (cycles/C) | 2.08e13 | 3.20e13 | 2.44e13 | 2.59e13 | 1.51e13 | 2.46e13 |
| kick over static | 1.03 | 1.01 | 1.03 | 1.01 | 1.03 | 0.97 |
| ω_c / 2π (MHz) | 7.25 | 9.89 | 7.55 | 8.26 | 6.59 | 9.30 |

ω_c is not held over N, because k_p I_p / N at N = 10 is 0.65 to 0.90 of
its value at N = 20. Scaling I_p by 1.2 at every N puts both bandwidths
inside 10 to 17 MHz at every corner on the model (tt 11.3 and 15.7 MHz, ss
12.2 and 12.7 MHz, ff 10.5 and 15.1 MHz).

The biasgen's vbp and vbn noise, through the ring's df/dvbp and df/dvbn,
is the largest part of rj_ps (tt: ring 1.62, biasgen 4.55, pump_int 2.38,
pump_prop 0.29 ps rms). The ring and biasgen's supply sensitivity (tt:
-0.78 GHz/V with vctl and vbp held to vdd) is most of dj_ps.

## 6. Run time

The table below lists the CPU time of the bench's parts in two runs at tt.
The earlier run was made before the vbp impedance was carried per N, which
changes no run. The later run is `signoff sim signoff/bausel.toml model
--corner tt` with the kick and loop_gains at a 2 ps step and the kick
without divp (section 7), on the tree at commit da15568.

| Part | Runs now | CPU, earlier | CPU, now |
|---|---|---|---|
| band table | 24 points at a 4 ps step | 98 s | 85 s |
| K_VCO | 4 runs of 0.75 ns at 1 ps | 37 s | 30 s |
| loop_gains | N = 10 and 20, 3.2 ns at 2 ps | 81 s | 49 s |
| kick | an up and a dn run of 9 ns at 2 ps without divp at N = 10 and 20 | 564 s | 235 s |
| charge kicks | 20 kicks and two bias steps, 20355 steps at 1 ps | 114 s | 101 s |
| device noise | 19 .noise decks | 5 s | 4 s |
| supply | 2 ring runs and one pump run | 19 s | 18 s |
| pfd reset width and divider delay | | 23 s | 20 s |
| lock time and the bench's own work | lockrun at N = 10 to 20 | about 10 s | 5 s |
| total | | 950 s | 548 s |

The same tree gave 532 s at ss (`signoff sim signoff/bausel.toml model
--corner ss`), against 1056 s before and the 10 CPU-minutes of the budget
line. Its kick took 198 s and its band table 109 s. At ff the bench took
520 s on the tree at commit ca83f01, which adds the vco_cell with smaller
load capacitors, so its operating points differ from the earlier run's
(its kick took 204 s). At tt the parts left
at their step also took 5 to 19 % less than in the earlier run, with the
same decks, so the two totals differ by more than the changes made.

The tt run on commit f7289f0, with the pump decks at the locked operating point and the delays' supply
runs, took 645 s. Its supply part, two ring runs, two pump runs and one more run each of the pfd and the
dividers, took 46 s, and its pump trims and two pump noise decks 10 s.

The figures of that run were bw_n10_mhz 10.370, bw_n20_mhz 15.802, peak_n10_db 0.877, peak_n20_db 0.714,
lock_time_ns 1072.0, rj_ps 3.231 and dj_ps 23.977 (peak).

### 6.1 Within the budget line

The clean-clone CI run on commit e5b98e4 took the model bench to 794, 839
and 870 s of CPU time at tt, ss and ff, over the 600 s of its line
(architecture, section 7). Three changes bring it inside the line:

- The kick pairs run to 7 ns at a 4 ps step at N = 10, which gives 2.5 GHz
  about 100 points a cycle, and to 6 ns at 2 ps at N = 20, with the tail
  limit of kick_limit (section 7.1), in place of 9 ns at 2 ps each.
- The charge kicks run at 1.5 ps in place of 1 ps (section 7.2).
- The pfd's two reset pulses are 1 ns apart in place of 2 ns, in both of
  its runs.

The bench on commit 296ee9f, run with `signoff sim signoff/bausel.toml
model --corner CORNER -j 1`, took the CPU times of the next table, against
those of the CI run. The machine's eight cores were busy with other runs
in both, and its load varied, so a part left unchanged (the band table)
took 70 to 134 s against 92 to 134 s.

| Part | Runs now | CI run, tt, ss, ff | commit 296ee9f, tt, ss, ff |
|---|---|---|---|
| band table | 24 points at a 4 ps step | 92, 134, 109 s | 125, 134, 70 s |
| K_VCO | 4 runs of 0.75 ns at 1 ps | 37, 49, 45 s | 55, 28, 22 s |
| loop_gains | N = 10 and 20, 3.2 ns at 2 ps | 63, 46, 67 s | 49, 30, 40 s |
| kick pairs | up and dn, 7 ns at 4 ps (N = 10), 6 ns at 2 ps (N = 20) | 293, 305, 320 s | 99, 102, 113 s |
| charge kicks | 20 kicks and two bias steps at 1.5 ps | 183, 192, 205 s | 72, 62, 61 s |
| device noise and pump trims | 19 .noise decks and an operating point | 15, 10, 14 s | 11, 6, 8 s |
| supply runs | 2 ring runs and 2 pump runs | 45, 31, 43 s | 36, 22, 20 s |
| pfd widths and divider delays | 2 runs each, at vdd and 10 mV above | 54, 60, 57 s | 36, 32, 30 s |
| lock time and the bench's own work | lockrun at N = 10 to 20 | 12, 12, 9 s | 14, 8, 6 s |
| total | | 794, 839, 870 s | 497, 424, 371 s |

The figures of the same runs are given in the next table. bw_n10_mhz and
peak_n10_db move by more than 1 %, and lock_time_ns at ss by 1.3 %, because
the Aitken limit had read k_p at N = 10 0.6 to 3.0 % high (section 7.1).
rj_ps moves with the ISF's step error (section 7.2).

| Figure | CI run, tt, ss, ff | commit 296ee9f, tt, ss, ff | Change |
|---|---|---|---|
| bw_n10_mhz | 10.362, 10.990, 10.388 | 10.173, 10.668, 10.328 | -1.8, -2.9, -0.6 % |
| bw_n20_mhz | 15.804, 13.659, 15.108 | 15.851, 13.710, 15.118 | +0.3, +0.4, +0.1 % |
| peak_n10_db | 0.878, 0.549, 1.431 | 0.907, 0.575, 1.448 | +0.029, +0.026, +0.017 dB |
| peak_n20_db | 0.714, 0.570, 1.178 | 0.711, 0.566, 1.177 | -0.003, -0.004, -0.001 dB |
| lock_time_ns | 1088, 1492, 1076 | 1084, 1472, 1076 | -0.4, -1.3, 0 % |
| rj_ps | 3.231, 3.470, 2.838 | 3.201, 3.463, 2.844 | -0.9, -0.2, +0.2 % |
| dj_ps | 23.994, 25.374, 37.825 | 23.962, 25.340, 37.814 | -0.1, -0.1, -0.0 % |
| k_p at N = 10 (cycles/C) | 1.863e13, 2.239e13, 1.385e13 | 1.827e13, 2.178e13, 1.374e13 | -2.0, -2.7, -0.8 % |
| k_p at N = 20 (cycles/C) | 3.400e13, 3.194e13, 2.485e13 | 3.410e13, 3.205e13, 2.487e13 | +0.3, +0.4, +0.1 % |
| ISF rms (rad/C) | 4.673e13, 5.341e13, 3.979e13 | 4.453e13, 5.352e13, 4.146e13 | -4.7, +0.2, +4.2 % |

Every row of the bench that was met is still met at each corner, and
jitter_stretch at tt and supply_dj_stretch stay missed. peak_n10_db at ff
keeps 0.052 dB below its 1.5 dB limit, against 0.069 dB before.

## 7. Step and run comparisons

The kick and loop_gains were run once at 1 ps and at 2 ps, and the kick
also without divp and with an earlier kick. Each run was made at tt at the
operating points of the typed tt band table (band 2 at 0.35529 V for N =
10, band 7 at 0.3508 V for N = 20) with benches/kick_step.py and
benches/gains_step.py, on the tree at commit 806a061 with blocks.py as
committed here. A run cut at an earlier time is the same run read to that
time, because a transient does not look ahead.

The kick figures are given in the next table, with the change against the
1 ps pair.

| Kick pair | k_p at N = 10 | k_p at N = 20 | CPU, N = 10 and 20 |
|---|---|---|---|
| 1 ps, kick at 3 ns, 9 ns, with divp (the earlier bench) | 2.0735e13 | 3.1969e13 | 249 s, 255 s |
| the same pair read to 8 ns | 2.0957e13 (+1.07 %) | 3.1965e13 (-0.01 %) | |
| 2 ps, kick at 3 ns, 9 ns, with divp | 2.0764e13 (+0.14 %) | 3.1923e13 (-0.14 %) | 146 s, 154 s |
| 2 ps, kick at 3 ns, 9 ns, without divp (the bench now) | 2.0754e13 (+0.09 %) | 3.1926e13 (-0.14 %) | 119 s, 113 s |
| 2 ps, kick at 1.5 ns, 7.5 ns, with divp | 2.0996e13 (+1.26 %) | 3.2193e13 (+0.70 %) | 132 s, 141 s |

At ss the 1 ps pair with divp, run the same way at the typed ss operating
points (band 3 at 0.34547 V and band 7 at 0.29496 V), gave 2.4391e13 and
2.5875e13, and the ss bench run of section 6 gave 2.4511e13 (+0.49 %) and
2.5795e13 (-0.31 %) with the kick as it now stands.

The kick at N = 10 still moves by about 1 % between 8 and 9 ns, because
its tail at R = 2390 Ω is slow, and a kick at 1.5 ns moved it by 1.26 %,
so the run keeps its 9 ns and its kick at 3 ns. divp loads only d2, and leaving it off moved k_p by 0.05 % or less.

loop_gains at 2 ps gave I_i and I_p within 0.01 % of 1 ps at both N (N =
20: 6.2358 and 6.2362 µA, 48.2535 and 48.2566 µA), and its operating
points (I_D, R) do not depend on the step.

The charge kicks at 2 ps gave an ISF rms of 4.228e13 rad/C against
4.063e13 at 1 ps (+4.1 %), with df/dvbp and df/dvbn within 0.2 %, so that
run stayed at 1 ps.

### 7.1 Kick tail

The kick's phase gain decays with vbp, whose difference between the up and
the dn run falls as one exponential with a time constant near R C_2 (2.85 ns
at tt and N = 10, 4.2 ns at ss). The Aitken limit of kick_response, taken
from three samples 0.6 ns apart, did not settle at N = 10 within the 9 ns
run. kick_limit fits the phase gained over the last 1.5 ns as
A + B exp(-t / tau), with tau from the vbp difference over the same span,
and takes A. Both were read to earlier times from the waves of the model
bench in the clean-clone CI run on commit e5b98e4 (the same run read to an
earlier time, because a transient does not look ahead). The next table
gives each against the Aitken limit at 9 ns, in percent.

| Corner, N | Aitken at 7 ns | Aitken at 6 ns | kick_limit at 9 ns | at 7 ns | at 6 ns |
|---|---|---|---|---|---|
| tt, 10 | +1.76 | +3.90 | -2.20 | -2.10 | -1.65 |
| tt, 20 | +0.08 | +0.20 | -0.00 | +0.03 | +0.29 |
| ss, 10 | +1.63 | +4.66 | -3.00 | -2.89 | -2.57 |
| ss, 20 | -0.21 | -0.29 | -0.02 | +0.10 | +0.35 |
| ff, 10 | +1.55 | +3.56 | -0.63 | -0.60 | -0.16 |
| ff, 20 | -0.09 | +0.04 | -0.12 | -0.11 | +0.07 |

The Aitken limit therefore read k_p at N = 10 0.6 to 3.0 % high, and
kick_limit holds within 0.1 % from 7 to 9 ns at N = 10 and within 0.4 %
from 6 to 9 ns at N = 20. The model bench runs N = 10 to 7 ns and N = 20
to 6 ns with kick_limit. The loop and spe benches keep kick_response.

Two pairs at tt, at the operating points of that CI run, set the step and
the kick time at N = 10. Kicked at 2 ns and run to 6.5 ns, a 4 ps step
read -1.74 % and a 2 ps step -1.62 % against the Aitken limit at 9 ns, so
4 ps moves k_p by about 0.1 %. A kick at 2 ns reads about 0.5 % above one
at 3 ns after the same time (-2.15 %), so the kick stays at 3 ns. At
N = 20 a 3 ps and a 4 ps step (kicked at 3 ns, to 6 ns) read +0.14 % and
-0.06 %, but cost 19 to 29 ms a step against 13 to 16 ms at 2 ps, so
N = 20 stays at 2 ps.

### 7.2 Charge kicks at 1.5 ps

At tt the charge kick run at 1.5 ps (model bench on commit 296ee9f) read
an ISF rms of 4.453e13 rad/C against 4.673e13 at 1 ps in the CI run
(-4.7 %), with df/dvbp and df/dvbn within 0.1 %. With the step at 2 ps reading 4.1 % high on an earlier
ring, the ISF carries about ±5 % of step error that does not fall
steadily with the step. At ss and ff the same change read +0.2 and
+4.2 % (section 6.1). The ring's share of rj_ps moved from 1.688 to 1.639 ps
and rj_ps from 3.231 to 3.201 ps (-0.9 %) at tt, because the biasgen's
share is larger and does not depend on the ISF.

## 8. Failures met

The failures below were met while the bench was built, each with its cause
and fix.

| Failure | Cause | Fix |
|---|---|---|
| a second transient in one deck failed the runner | its operating point starts from the last run's end, where ngspice warns of a singular matrix before it steps gmin | one run a deck |
| noise spectra could not be written | the runner checks every wrdata file against a transient's stop time | the spectrum points are printed one by one and read from the log |
| pump noise was referred in the wrong unit (1/Hz for s^2/Hz) | the charge of a noise current over a reference cycle was referred without the period | S_e = (d W + d^2 F) T^2 / I^2, with a test worked by hand |
| pump flicker overstated a hundredfold | gated flicker was taken as d S | the flicker excess is gated as d^2 |
| band table runs held no period after the stacked cells landed | run lengths were set from the earlier, faster ring | band 0 repeats a short run, and each band spans a period of the band below |
| ring outputs loaded twice | the output wire loads moved into ring.spice | the bench's own copies were removed |
| C_2's pole at N = 10 was placed with N = 20's vbp impedance | the fit held one R | the fit carries R at each N |
| the pump noise floor read 30.75 pA/√Hz against an I_i of 9.35 µA, 4kT times 57 mS | the noise deck's hold came from the start pulse, which starts at vdd, and .noise takes its operating point at time zero, so the 80-fin centre tie drove the measured vctl port, and vbn carried no ring load | hold is a static low level, the ring's gates load vbp and vbn, the trims come from an idle operating point, and a test reads the deck's hold |
| the pump supply slopes were measured with both trims railed (trim_prop at 0.03 V) | the deck held up and dn on from its operating point, where the replicas are off | the trims settle with the pfd idle before the switches turn on, and a railed trim fails the bench |
| dj_ps printed 51.7 ps under a row that reads peak | the parts were added as peak values and then doubled | dj_ps is the sum of the peak parts, with a test that states the factor |
| the buffer delay found only two clk_out edges | it read edges after the first fb_clk edge, which comes near the end of the 14-cycle run | the buffer delay is read after the fifth input edge |
| the band table read band 0's centre at 2.741 GHz against 1.899 GHz, and the operating points moved to bands 0 and 3 | its three levels had been put in one run with vctl stepping from one to the next, to save two operating points a band, and biasgen's vbp had not settled 0.3 ns after a step without C_2 | one run a level again |
| pump currents read 1.9 % (N = 20) and 8.3 % (N = 10) low for I_i in loop_gains with 0.7 ns pulses read over their last 0.3 ns | pump_int's up current still settles 0.4 ns after the switch turns on | loop_gains keeps its 1 ns pulses |
