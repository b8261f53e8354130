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
| i_int_a, i_prop_a, r_vbp_ohm | loop_gains at the N = 20 operating point |
| i_int_by_n_a, i_prop_by_n_a | loop_gains at each operating point, which the model uses for its own N |
| k_p_cycles_per_c | the kick of the block runs at each operating point |
| c_1_f, c_2_f | 24 pF and 1 pF times cap_scale |
| reset_width_s | up and dn pulse widths of the pfd loaded by the pump, ref and fb rising together |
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
the same kick run. Both are high-passed by 1 - H. The pump noise, from
.noise with both switches on, is referred to a phase error through the
reference period and the pump's own current, gated by the pfd's reset
width d as d W + d^2 F, and passed by its own path, G_path / (1 + G). The
sum is integrated from 10 kHz to 125 MHz at N = 20. The divider, pfd and
buffer are not in the estimate.

## 4. Supply ripple

dj_ps is the peak-to-peak output deviation for 10 mV of 10 MHz ripple,
taken quasi-statically because 10 MHz is far below the ring and C_2's pole.
The ring and biasgen run twice from an operating point, at vdd and 10 mV
above, with vctl held from vdd (C_1) and C_2 to vdd. The pumps, both
switches on, see a 10 mV step inside one run, because their trims would
settle again in a second operating point and are far slower than 10 MHz.
The parts are added in magnitude.

## 5. Run time

The table below lists the CPU time of the bench's parts in one run at tt
without the kick of the block runs (k_p from a stand-in), which is the
bench's own share.

| Part | Runs | CPU |
|---|---|---|
| band table | 24 points at a 4 ps step | 98 s |
| K_VCO | 4 runs of 0.75 ns at 1 ps | 33 s |
| loop_gains | N = 10 and 20 | 85 s |
| charge kicks | 20 kicks and two bias steps, 16 ns at 1 ps | 119 s |
| device noise | 19 .noise decks | 5 s |
| supply | 2 ring runs and one pump run | 22 s |
| pfd reset width and divider delay | | 23 s |
| lock time | lockrun at N = 10 to 20 | about 12 s |
| total | | 398 s |

The kick at N = 10 and 20 comes on top of this, so the bench meets the
10 CPU-minutes of its budget line only if both kicks together take less
than about 200 s.
