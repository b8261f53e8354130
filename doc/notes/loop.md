# Loop bench notes

## 1. Runs of the loop bench

The loop bench (benches/loop.py) measures its own blocks at N = 20 and then runs the settling run and the
transistor run of architecture section 7. `--n N` runs it at another even N from 10 to 20, with the p code
N/2 (at N = 10 it does not run yet, section 4), and `--settling-only` stops it after the settling run. Its runs are listed in the following table in
the order the bench makes them.

| Run | Deck | Length | Step |
|---|---|---|---|
| band choice | open-loop chain at the window centre, three or four bands | 0.9 ns, 1.8 ns when short | 2 ps |
| trim, short runs | open-loop chain, frequency only, while more than 0.3 % off | 0.9 ns | 2 ps |
| trim, long runs | open-loop chain, from 0.3 % off until within 0.02 % | 6.8 ns | the transistor run's |
| loop gains | biasgen, ring and pump, operating points and 1 ns pump pulses | 3.2 ns | 2 ps |
| kick | the last trim deck with one 100 ps up pulse of the pump's own switches | 6.8 ns | the trim's |
| gate load | ring input capacitance at 100 MHz | AC | |
| settling run | pfd, pump and biasgen as transistors, fitted ring and dividers, 100 ps step | 62 cycles | 4 ps |
| settling move | the settling run continued from its final state across a 30 ps move | 8 cycles | 4 ps |
| placement | the transistor deck from the settled state, ref_clk idle, to the first fb_clk edge | about 6 ns | 2 ps |
| transistor run | every block as transistors from the settling run's final state | 12 cycles | 2 ps |

The trim is lock_trim of the block code, which the duty and spe benches share (section 11). At most six
trim runs follow the band choice, and the bench fails when they do not end within 0.02 %.

The open-loop chain, the kick and the transistor run use one netlist: the ring of ring.spice with its wire
loads, both dividers, the buffer with its 20 fF load, C_1 and C_2 to vdd, and vdd fed through 1 Ω and 1 nH
with 1 nF of decoupling. The trim runs last 6.8 ns because the divider gives its first fb_clk edge near 6 ns
after its reset.

## 2. Proportional gain

k_p is the output phase gained per coulomb drawn out of vbp by a pump_prop-shaped pulse, with C_2 in place.
The kicked run is compared edge by edge with the last trim run, which is the same deck without the pulse, so
the slow start-up drift of both runs drops out. The phase gained still rises with C_2's time constant and a
slower tail from the bias generator when the run ends, so the last three values, 0.6 ns apart, are
extrapolated to their limit as a geometric series. The charge is the integral of the pump_prop current
through a 0 V probe, less its idle value.

The static value R dF/dvbp takes R from the loop gains run (1 µA drawn out of vbp at the operating point) and
dF/dvbp from the kick's own tail, where vbp drifts back over many output cycles. The pump_prop current
needed for ω_c / 2π = 9.8 MHz is 2π · 9.8 MHz · N / k_p.

## 3. Fitted ring of the settling run

The fitted ring's frequency is f0 + kp ((vbp - vdd) - (vbp0 - vdd0)) + kn (vbn - vbn0). kp and kn solve two
conditions: the phase the kick gained for the vbp and vbn excursions it made in the transistor chain, and
the trim's K_VCO through the measured dvbp/dvctl and dvbn/dvctl. The fitted ring then answers both the
proportional kick and the slow integral path as the transistor chain does.

## 4. Design failures met

The failures below were met while the bench was rebuilt, each with its cause and fix.

1. A kick measured from one run, by straight-line fits of the output edges before and after the pulse,
   moved by 10 % with the fitting windows. vbp was still creeping by 0.02 mV during the first 10 ns, and the
   kick's tail outlasts C_2's 1.3 ns time constant. The kicked run is now compared edge by edge with an
   identical run without the pulse, and the tail is extrapolated.
2. ngspice warns of a singular matrix on its first Newton attempt, before it prints that gmin stepping
   starts, and at ss the operating point of the band choice run needed source stepping after both gmin
   steppings failed. The runner now fails on such a warning only when no stepping completes before the
   analysis prints its sim_status.
3. The end check compared the last time of a waveform with its stop time to 1e-9, tighter than the seven
   digits that wrdata prints, and failed a complete osc run at ss. It now allows 1e-6.
4. ngspice's stop and resume in batch mode did not resume the transient after wrnodev, so the settling
   run's state before the 30 ps move could not be saved in one run. The settling run ends settled, writes
   its node voltages, and a second run continues from them across the move, with the fitted ring's phase
   carried over.
5. The first transistor run from the settled state drifted by 15 ps across the spur window, away from
   lock at a steady rate. vctl started at its settled value, but the transistor run's operating point drew
   a different supply current, and the drop of vdd after the operating point took vctl with it through
   C_1. The fitted ring also acted on vbp against ground while the transistor ring acts against vdd. vdd
   is now held at its settled value for the operating point, so that C_1 and C_2 start with their settled
   charge, and the fitted ring acts on vbp - vdd. The next runs no longer ran off frequency, but they
   still drift (section 5).
6. With pump_prop at 13.3 µA (before its legs were scaled) the settling run at tt overshot a 100 ps step
   by 46 ps and had not settled within 62 cycles. ω_c / 2π was 4.4 MHz from the kick. pump_prop was then
   scaled by the kick's factor.
7. The transistor run drifted by 7.68 ps at tt, 11.75 ps at ss and 3.69 ps at ff across the spur window.
   It started at the mean of the settling run's last 20 errors, which still lay on the loop's slow mode,
   and its first reference edge was the trim run's fb_clk edge scaled by the trim's frequency error, which
   missed the locked ring's edge by about 10 ps. The start now follows section 6.
8. The model missed the settling run's first 40 cycles by 26.0 % at ss and 25.1 % at ff, while it met the
   30 ps moves of both runs within about 1 %. The settling run is released off its lock point, and the
   model had no term for the frequency error this leaves. The model now takes it (section 7).
9. The band choice at 0.9 ns found only two rising edges of band 4 at tt (4.06 GHz) after the 0.25 ns start,
   too few for a frequency. A band or short trim run that cannot be read runs again at 1.8 ns.
10. With gminsteps=0 on every chain deck, source stepping failed on one short trim run at tt and one at ff,
    and the bench stopped there. Such a deck now runs again with gmin stepping (section 11.4).
11. With the settling run at 5 ps the ff run extrapolated the settling tail to -8.52 ps (ratio 0.969 a
    cycle) against -2.26 ps (0.946) at 4 ps, and the transistor run drifted 3.21 ps, over its 2 ps. The
    settling run went back to 4 ps (section 11.2).
12. With `--n 10` at tt (local runs on commit 8d5665b) the trim ended 0.020 % off, but its long runs held no
    fb_clk edge and the bench failed before its gains. fb never crossed vdd/2 in the 6.8 ns runs, and it
    stayed within 0.3 mV of 0 V through 8.4 ns in runs lengthened for it (commit ea21513, reverted). The first
    fb_clk edge at N = 20 comes 28 output cycles after the divider's reset, and the model bench's divider
    run at P = 5 from a source does give fb_clk edges, so the chain deck at N = 10 differs in a way not
    found yet. The loop bench at N below 20 is therefore not usable yet.
    The cause was found afterwards in a copy of the N = 10 trim deck with divp's counter saved. divp loads
    P on a div2 edge while div_rstb is low, and the chain deck releases div_rstb at 0.2 ns, before the
    ring's first div2 edge (0.42 ns at N = 10). The counter then runs up from zero, and its first fb_clk
    edge comes about 16 div2 edges after the start, 12.8 ns at N = 10 but inside the run at N = 20. With
    div_rstb released at 1.0 ns, after the first div2 edge, the same deck gave its first fb_clk edge at
    5.28 ns, P + 1 div2 edges after the release, as the divider bench finds. The fix is to hold div_rstb
    low until the ring has run a few div2 cycles, as the sequencer does. The loop bench's chain and
    transistor decks now release div_rstb at 1.0 ns (DIV_RELEASE); the other benches keep the 0.2 ns
    release, because they never need a first fb_clk edge at N below 20. With it the loop bench at N = 20
    read the same figures as before at tt, ss and ff (settled 144, 148 and 156 ns, drift 0.78, 0.02 and
    0.88 ps, kp_error 1.9, 2.1 and 4.7 %, 15.5, 14.4 and 15.2 CPU-minutes; signoff sim on the commit
    that made the change). At N = 10 and tt the trim then ended 0.0003 % off, but the settling run did
    not settle within its 62 cycles: its last 20 cycles left their mean by more than 10 ps (last error
    +13.74 ps, tail ratio 0.9655 a cycle), and trim_int still moved 827 µV over them. Its transistor run
    at N = 10 gave count_error 0, a correction of 21.45 ps, a drift of 0.56 ps, a spur of -58.84 dBc,
    1.215 mW, model_error 8.3 % and kp_error 6.3 %, and the bench failed on the settling run alone
    (`BAUSEL_CORNER=tt python3 benches/loop.py --n 10`, 18.3 CPU-minutes).

## 5. Results with the 12-leg pump_prop

The bench was run under signoff at tt and ff (`signoff sim signoff/bausel.toml loop --corner tt`, and
`--corner ff`) and at ss as a local run (`BAUSEL_CORNER=ss python3 benches/loop.py`), all on the cells of
main at e8b7b12. The ss run also had the start of the settling run at the fitted lock point and the first
reference edge placed for the locked ring, which the tt run did not yet have (its trim was 0.0009 % off, so
neither moves its figures). The figures the runs printed are given in the following table.

| Figure | tt | ss | ff | ff |
|---|---|---|---|
| band, trimmed vctl | 7, 0.34879 V | 7, 0.29464 V | 6, 0.37438 V |
| trim error | +0.0009 % | -0.48 % | +0.026 % |
| I_p, I_i, R at vbp | 39.9 µA, 6.41 µA, 1338 Ω | 40.5 µA, 6.71 µA, 1775 Ω | 46.4 µA, 7.43 µA, 997 Ω |
| k_p from the kick, ratio to R dF/dvbp | 3.18e13 /C, 1.001 | 2.58e13 /C, 0.997 | 2.76e13 /C, 1.009 |
| C_2 pole | 119.0 MHz | 81.5 MHz | 177.4 MHz |
| ω_c / 2π from the kick | 10.09 MHz | 8.32 MHz | 10.19 MHz |
| I_p scale for 9.8 MHz | 0.972 | 1.178 | 0.962 |
| settled_ns, offset_ps (settling run) | 140.0 ns, 10.34 ps | 156.0 ns, 29.83 ps | 112.0 ns, -0.59 ps |
| 5-cycle correction, settling run | 23.23 ps | 19.16 ps | 24.82 ps |
| 5-cycle correction, transistor run | 22.65 ps | 17.19 ps | 24.86 ps |
| drift across the spur window | -3.00 ps | -7.73 ps | -0.15 ps |
| count_error | 0 | 0 | 0 | 0 |
| spur_dbc (detrended) | -52.15 dBc | -41.44 dBc | -49.27 dBc |
| power_mw | 1.446 mW | 1.347 mW | 1.802 mW |
| 250 MHz ripple on vdd | 5.8 µV | 5.1 µV | 7.0 µV |
| model_error_pct | 21.7 % | 23.9 % | 13.5 % |
| CPU time of the bench | 32.3 min | 33.0 min | 28.8 min |

The ff run meets every loop row. The tt and ss runs fail the bench on the drift limit of 2 ps, so signoff
reads none of their figures. In both the transistor run starts at the settling run's offset and relaxes
toward a smaller offset with the integral path's time constant. Extrapolated as a geometric series from its
first six errors, it goes at tt from +12.2 ps toward about +4 ps, and at ss from +35.7 ps toward about
+17 ps. At ff the settling offset is -0.6 ps and the transistor run starts and stays at -1.6 ps. The pfd and
pumps are transistors in both runs, so the difference lies in what drives them. The fitted divider's fb
edge takes 20 ps from 10 to 90 %, against 7.1 ps for divp in the tt trim run, and the settling run's supply
carries no ripple. A local tt run with the fitted fb edge set to the measured 7.1 ps moved the settling
offset to 12.78 ps and the drift to -4.14 ps (settled_ns 140.0, correction 22.27 ps, spur -50.63 dBc,
model_error_pct 21.8, 26.9 CPU-minutes at a lower load), so the edge rate is not the cause and that change
was not kept. The supply ripple has not been tried.

The model's share is set by the settling run's first 40 cycles in every run, while on the transistor run's
move it is 7.5 % at tt, 18.1 % at ss and 2.2 % at ff.

The machine ran at a load near 8 during these runs, and a step of the transistor run cost 16.1 ms at tt
against 11.4 ms in an earlier tt run at lower load, so the CPU times above are high by about a third.

## 6. Start of the transistor run

The settling run ends on the loop's slow mode, whose ratio a cycle is near 1 - (ω_n T)² / (ω_c T), so the
mean of its last 20 errors is not the lock point. The transistor run therefore starts at the limit of the
settling tail. The limit is found by a straight-line fit of the logarithm of the last 20 error steps
(tail_limit in measure.py), and vctl and vbp start at the limits of their own cycle means. The first fb_clk
edge of the transistor deck from that state is then found by a placement run with ref_clk idle, and the
reference edges are placed on it less the tail's limit. The trim run's edge scaled by its frequency error
missed the placed edge by 10.6 ps at ff (5.8302 against 5.8408 ns) and 9.8 ps at ss (4.4838 against
4.4936 ns).

The pump trim nodes still move at the end of the settling run (by 0.9 mV over the last 20 cycles at ss) and
are not extrapolated. They set what is left of the drift at ss.

## 7. Model against the settling run

The settling run is meant to start at its lock point with only the 100 ps step to settle, but vctl - vdd at
its first reference edge lies off its settled value. The hold pulse at the start pulls vctl toward the
window centre for 0.1 ns, vdd moves from its operating point, and the lock point itself carries the
proportional pump's net pulse at the static offset, none of which the fitted lock point can know. The loop
is then released with a frequency error that only the integral path removes, over the slow mode. At ff the
model's one-step prediction missed the run by a nearly constant -9.2 ps a cycle from the fifth cycle to the
last, which is the signature of such an error and not of a wrong gain.

The model's step response now takes the frequency error at release as its initial drift,

    d_0 = K_VCO ((vctl - vdd)_release - (vctl - vdd)_settled) / (N f_REF²)

in seconds of divider phase a cycle, where the release value is read 20 ps before the first pfd edge and
the settled value is the limit of the tail's cycle means. The measured errors are taken about the error
tail's limit. The metric of architecture section 6 is unchanged. The following table gives both forms of
the comparison from the runs of section 8. The tt run printed the last column itself, and the other
figures were recomputed from the runs' saved waveforms and logs with the bench's own functions.

| Corner | (vctl - vdd) off its settled value | d_0 | Settling share, step only | Settling share, with d_0 |
|---|---|---|---|---|
| tt | +0.377 mV | -8.76 ps | 11.2 % | 5.5 % |
| ss | +1.352 mV | -18.67 ps | 26.0 % | 4.3 % |
| ff | -0.316 mV | +9.37 ps | 25.1 % | 4.8 % |

The settling run could instead start at its own lock point, but that point is known only after the run.

## 8. Results with the start at the tail's limit

The bench was run under signoff at each corner (`signoff sim signoff/bausel.toml loop --corner ss`, and
likewise at ff and tt), two at a time, on the cells of main at 806a061. The ss and ff runs had the start of
section 6 but still printed the step-only comparison, and their section 7 figures were recomputed from their
saved waveforms. The tt run had both. The figures the runs printed are given in the following table.

| Figure | tt | ss | ff | ff |
|---|---|---|---|---|
| band, trim error | 7, -0.306 % | 7, -0.393 % | 6, -0.025 % |
| I_p, I_i, R at vbp | 48.94 µA, 6.33 µA, 1340 Ω | 49.43 µA, 6.65 µA, 1774 Ω | 57.26 µA, 7.38 µA, 995 Ω |
| k_p from the kick, C_2 pole | 3.21e13 /C, 118.8 MHz | 2.60e13 /C, 81.6 MHz | 2.79e13 /C, 177.7 MHz |
| ω_c / 2π from the kick | 12.49 MHz | 10.21 MHz | 12.72 MHz |
| settled_ns, offset_ps (settling run) | 100.0 ns, 8.39 ps | 152.0 ns, 38.40 ps | 64.0 ns, -8.45 ps |
| settling tail's limit, ratio a cycle | -1.43 ps, 0.973 | -0.58 ps, 0.985 | -5.92 ps, 0.953 |
| 5-cycle correction, settling run | 25.87 ps | 21.65 ps | 27.98 ps |
| 5-cycle correction, transistor run | 26.68 ps | 24.11 ps | 27.70 ps |
| drift across the spur window | -0.70 ps | -1.87 ps | +0.58 ps |
| count_error | 0 | 0 | 0 | 0 |
| spur_dbc (detrended) | -46.42 dBc | -59.70 dBc | -42.20 dBc |
| power_mw | 1.454 mW | 1.355 mW | 1.811 mW |
| model against the transistor run's move | 0.9 % | 0.9 % | 1.1 % |
| model against the settling run, with d_0 | 5.5 % | 4.3 % (recomputed) | 4.8 % (recomputed) |
| CPU time of the bench | 30.8 min | 34.8 min | 34.0 min |

A second ss run, with the bench as it now stands, on the cells of main after the merge of the ring's new
vco_cell (`signoff sim signoff/bausel.toml loop --corner ss`), printed the following figures: band 7, trim
error +0.142 %, I_p 40.34 µA, I_i 5.35 µA, R 2004 Ω, C_2 pole 72.2 MHz, settled_ns 96.0, offset_ps 15.89,
drift -0.93 ps, count_error 0, correction_ps 24.31, spur_dbc -49.72, power_mw 1.136, model_error_pct 5.2
(0.7 % on the move, 5.2 % on the settling run, released 0.572 mV off its settled limit, -9.40 ps a cycle),
and 33.5 CPU-minutes.

The bench now fails when the drift across the spur window exceeds 2 ps, because signoff's goals cannot
read the figure and every run above holds it.

offset_ps and settled_ns are read on the slow mode that the release error of section 7 excites, so at ss
the 38.40 ps of offset is the tail 62 cycles after the step, whose limit is -0.58 ps. A settling run
released at its own lock point would read both figures without it.

The machine ran at a load of 6 to 7, and a step of the transistor run cost 15.6 to 16.1 ms. The bench runs
over its line of 28 CPU-minutes at this load. The transistor run takes about 14 of them, the settling run
and its continuation 9 to 10, the placement run about 2 and the band choice, trim and kick runs the rest.

## 9. Results with the holdover gate, the output enable and vctl_mon

pll.spice now holds hold_gate before the pfd, the buffer with its oe retimer, and vctl_mon on vctl and
ref_clk, with the ports freeze, oe, vctl_hi and vctl_lo. In the transistor run freeze is low and oe high,
each through 1 kΩ like the other sequencer outputs, vctl_hi and vctl_lo each carry 2 fF for the
sequencer's synchroniser input, and the buffer's retimer starts enabled by its initial condition. The
settling run's behavioural parts are unchanged. `signoff sim signoff/bausel.toml loop --corner C` ran at
the three corners at once on commit 73709a1, under a load of 6 to 7, and gave the figures below.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim error | 6, -0.035 % | 7, +0.155 % | 4, -0.009 % |
| settled_ns | 144 | 148 | 156 |
| offset_ps | 9.67 | 20.36 | 4.72 |
| count_error | 0 | 0 | 0 |
| correction_ps | 26.90 | 25.05 | 27.14 |
| drift_size_ps | 0.02 | 0.47 | 0.37 |
| spur_dbc | -50.99 | -58.25 | -49.86 |
| power_mw | 1.667 | 1.379 | 2.248 |
| model_error_pct | 5.1 | 4.6 | 2.4 |
| transistor run, ms a step | 19.81 | 22.51 | 23.07 |
| CPU time of the bench | 37.9 min | 42.4 min | 42.1 min |

Every row met before is still met. The power includes the buffer's retimer and vctl_mon, and rose by
0.02 mW at every corner. The bench exits with an error only because kp_error_pct is not printed yet, which
signoff/pending lists. vctl_hi and vctl_lo stayed below 20 mV after the first ref_clk edge at tt. Before
that edge vctl_hi sat at 0.68 V, the state of vctl_mon's flip-flops in the operating point.

vctl_mon's later sizes (tails and second-stage loads doubled) came in after these runs, and the loop bench
was run again at tt on commit c0899b5, which holds them. It gave settled_ns 144, offset_ps 9.67, count_error
0, correction_ps 26.9, drift_size_ps 0.02, spur_dbc -50.96, power_mw 1.674 and model_error_pct 5.1, with
20.86 ms a step in the transistor run and 43.4 CPU-minutes in all. The ss and ff runs were not repeated with
these sizes.

## 10. Proportional correction fitted to the transistor run

model_error_pct compares whole step responses, and the settling run's fitted ring takes its gain from the
same kick as the model, so a model whose k_p is 30 % wrong still reads only 12 to 15 % (architecture,
section 6). kp_error_pct judges the proportional path alone. The per-cycle correction
a = I_p k_p / (N f_REF) of the sampled model is fitted by least squares to the transistor run's errors
after its 30 ps move, from the first error that shows the move, each less the error before it. The model's
integral gain and C_2 pole are kept in the fit, and the drift across the spur window is carried as the
drift a cycle that the loop had before the move. A grid of 300 values from 0.001 to 1.5 finds the best a
before a bounded search refines it, and a best value at either end of the grid fails the bench.
kp_error_pct is |a_model - a_fit| / a_fit.

The fit is tested on the tt loop of section 8 (ω_c / 2π 12.49 MHz, C_2 pole 118.8 MHz, a = 0.3139), on a
plain geometric decay of 0.6 a cycle (a = 0.4), on a model with k_p scaled by 0.7 and by 1.3, which must
both read 30 %, on a known drift before the move, and on short, garbled, stepless and growing records,
which must fail.

The bench was run under signoff at tt (`signoff sim signoff/bausel.toml loop --corner tt`) on commit
391ee9d, at ss (`--corner ss`) on commit 4dacd75 and at ff on commit 9b15927, which carry the same loop bench and the cells of main
at 3fcd6f9. Their figures follow in this table.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim error | 6, -0.035 % | 7, +0.155 % | 4, -0.009 % |
| I_D, I_i, I_p, R at vbp | 275.7 µA, 9.57 µA, 43.31 µA, 1492 Ω | 263.1 µA, 9.16 µA, 40.39 µA, 2002 Ω | 342.6 µA, 12.05 µA, 54.53 µA, 1138 Ω |
| k_p from the kick, ratio to R dF/dvbp, C_2 pole | 3.41e13 /C, 1.013, 106.7 MHz | 3.18e13 /C, 1.000, 72.3 MHz | 2.51e13 /C, 1.024, 155.4 MHz |
| ω_c / 2π from the kick | 11.76 MHz | 10.23 MHz | 10.88 MHz |
| settled_ns, offset_ps (settling run) | 144.0 ns, 9.52 ps | 148.0 ns, 20.18 ps | 156.0 ns, 4.66 ps |
| drift across the spur window | -0.09 ps | -0.43 ps | +0.40 ps |
| count_error | 0 | 0 | 0 |
| correction_ps (transistor run), settling run's correction | 26.88 ps, 25.90 ps | 25.06 ps, 23.55 ps | 27.14 ps, 26.39 ps |
| spur_dbc (detrended) | -50.98 dBc | -58.39 dBc | -49.98 dBc |
| power_mw | 1.650 mW | 1.364 mW | 2.227 mW |
| model against the transistor run's move, against the settling run | 1.0 %, 5.1 % | 1.2 %, 4.6 % | 1.3 %, 2.4 % |
| model_error_pct | 5.1 % | 4.6 % | 2.4 % |
| correction a cycle, transistor run and model | 0.2928, 0.2955 | 0.2661, 0.2570 | 0.2638, 0.2735 |
| kp_error_pct | 0.9 % | 3.4 % | 3.7 % |
| CPU time of the bench | 37.1 min | 45.0 min | 40.4 min |

The transistor run's errors after the move were -30.64, -22.40, -15.43, -10.26, -6.51, -3.76 and -1.78 ps
at tt, from -0.66 ps before it, and -30.46, -23.96, -17.46, -12.24, -8.32, -5.41 and -3.25 ps at ss, from
-0.44 ps. Every loop row was met at the three corners.

## 11. Run time

The clean-clone CI run on commit e5b98e4 spent 39.8, 40.4 and 40.9 CPU-minutes on this bench at tt, ss and
ff, against its line of 25 in architecture section 7. At ss the band choice took 225 s (three 3 ns runs at
1 ps), the two 6.8 ns trim runs 318 s, the kick 123 s, the settling run and its continuation 577 s at a
2 ps step, the placement 148 s and the transistor run 997 s at 1 ps. The changes below bring the bench
under its line, and section 11.5 gives the runs that show it.

### 11.1 Lock-point trim

The loop, duty and spe benches share one trim, lock_trim in the block code. It starts from runs already
made (the band choice run here, or two points on a band table's line) and steps vctl on ln f: Newton's step
with the slope of the newest pair of runs of one kind, the first step with a gain guess of 6 per volt,
bisection once a step leaves the bracket of the lock point, and every step inside the control window.
While the error is above 0.3 % the runs are short, frequency-only chain runs of 0.9 ns at 2 ps. From there
every run is the long 6.8 ns run that gives the first fb_clk edge and the divider delay, and only a long run
within 0.02 % ends the trim. Six runs at most follow the band choice, and a trim that uses them up or is held
at the window's edge fails the bench. The duty bench uses it with its own 0.9 ns runs to 0.2 % in five runs,
and the spe bench with osc bench points to 0.1 % in five.

Short runs read the ring fast against long ones, because the ring is still slowing while vdd and the bias
settle. One chain run at tt (band 6, vctl 0.35349 V, 2 ps step) read +0.86 % over 0.25 to 0.9 ns, +0.25 %
over 1 to 3 ns, -0.07 % over 2 to 6.8 ns and -0.15 % over 4 to 6.8 ns. A short run therefore only steers,
and no slope is taken across a short and a long run. In the runs of section 11.5 the first long run lay
0.93 %, 0.39 % and 1.03 % below the short runs' lock point at tt, ss and ff, and the second long run ended
the trim within 0.02 % at every corner.

K_VCO, dvbp/dvctl and dvbn/dvctl come from the last two long runs. The CI run's trims ended 0.035 % and
0.155 % off at tt and ss, short of the tolerance, which the old two-run secant accepted.

### 11.2 Settling run step

The settling run has no rule of 1 ps. It was run at tt with the bench's `--settling-only --settling-step`
at 2, 4 and 5 ps, each from the same trim (trim error +0.01705 %). The 4 ps run is the signoff run at tt on
the tree of commit 063eaa2 less its gminsteps option, and the other two were made locally on the same tree.
The figures are given in the following table.

| Largest step | settled_ns | offset_ps | settling_correction_ps | Model against the settling run | CPU, settling run and move |
|---|---|---|---|---|---|
| 2 ps | 144.00 | 9.75 | 25.88 | 4.9 % | 535 s + 44 s |
| 4 ps | 144.00 | 9.66 | 25.77 | 4.5 % | 273 s + 47 s |
| 5 ps | 144.00 | 9.84 | 25.88 | 4.3 % | 213 s + 27 s |

Against 2 ps, the 4 ps run moves settled_ns by nothing, offset_ps by -0.09 ps and the correction by
-0.11 ps (0.4 %). The model comparison is the largest gap as a share of the 100 ps step, and it moves from
4.9 to 4.5 ps, under 1 ps. The 5 ps run met the same bounds at tt, but at ff (signoff run on commit f8843dd)
its tail extrapolated to -8.52 ps against -2.26 ps at 4 ps on the same fit, the transistor run started that
far off and drifted 3.21 ps across the spur window, and the bench failed. The bench runs the settling run at
4 ps.

### 11.3 Transistor run step

Architecture section 7 allows a 2 ps step where a comparison at 1 ps shows every figure moving by less than
1 %, with the trims made at the same step (design review, R33). The bench was run locally at tt with
`--tran-step 1e-12`, which makes the long trim runs, the kick, the placement and the transistor run at
1 ps, and set beside the signoff run at 2 ps of section 11.2, both with the settling run at 4 ps and on
the same tree. The figures are given in the following table.

| Figure | 1 ps | 2 ps | Change |
|---|---|---|---|
| trim error | +0.01657 % | +0.01705 % | |
| k_p from the kick | 3.4085e13 /C | 3.3851e13 /C | -0.7 % |
| offset_ps | 9.63 | 9.66 | +0.03 ps |
| drift_ps | 0.77 | 0.73 | -0.04 ps |
| count_error | 0 | 0 | |
| correction_ps | 27.18 | 27.14 | -0.15 % |
| spur_dbc | -49.30 | -49.28 | +0.02 dB, 0.04 % |
| power_mw | 1.674 | 1.674 | 0 |
| model against the move, against the settling run | 1.8 %, 4.6 % | 1.8 %, 4.5 % | 0, -0.1 ps |
| correction a cycle, transistor run and model | 0.2890, 0.2955 | 0.2884, 0.2936 | -0.2 %, -0.6 % |
| kp_error_pct | 2.3 | 1.8 | -0.5 points |
| CPU, placement and transistor run | 83 s + 882 s | 67 s + 684 s | |

Every figure with a value of its own moves by less than 1 %. drift_ps, model_error_pct and kp_error_pct are
differences of figures that each move by less than 1 %, and they move by 0.04 ps, 0.1 and 0.5 points. The
bench runs the trims, the kick, the placement and the transistor run at 2 ps. The two runs were made at
different machine loads, so their CPU times do not compare.

Against the CI run at 1 ps the spur moved more, from -50.96 to -49.28 dBc at tt, because the trims differ
(-0.035 % there, +0.017 % here) and so does the start of the transistor run. The comparison above holds
the trim's own method fixed.

### 11.4 Operating point at ss

At ss both of ngspice's gmin steppings fail on every deck that holds the transistor ring, and source
stepping then finds the operating point. The failed steppings cost about 50 s of a full deck and 15 s of a
chain run. The placement deck at ss, run to 20 ps, took 58.5 s as it was and 7.7 s with gminsteps=0, which
sends ngspice from direct Newton straight to source stepping, and every node voltage at time zero agreed to
1e-11 V. The loop bench's chain and transistor decks therefore carry gminsteps=0. At tt and ff dynamic gmin
stepping succeeds on those decks, and source stepping took 7 s of a band run there against 13 to 16 s, but it
failed on one short trim run at each (vctl 0.35486 V at tt, 0.36019 V at ff, on commit 1f2cd5f), which
failed the bench. A deck whose source stepping fails now runs once more with gmin stepping (run_stepping in
the block code), and any other failure stands. The band frequencies read with source stepping at tt and ff
matched the earlier runs with gmin stepping to the printed 0.1 MHz.

### 11.5 Results and CPU time

The bench was run under signoff at each corner (`signoff sim signoff/bausel.toml loop --corner tt -j 1`,
and likewise ss and ff), three at a time, on commit 3627dc8. Every loop row was met at every corner. The
figures are given in the following table beside those of the CI run on commit e5b98e4.

| Figure | tt, CI | tt | ss, CI | ss | ff, CI | ff |
|---|---|---|---|---|---|---|
| band, trim error | 6, -0.035 % | 6, +0.017 % | 7, +0.155 % | 7, -0.004 % | 4, -0.009 % | 4, +0.003 % |
| trim runs, short and long | 0, 2 | 1, 2 | 0, 2 | 2, 2 | 0, 2 | 2, 2 |
| settled_ns | 144.00 | 144.00 | 148.00 | 148.00 | 156.00 | 156.00 |
| offset_ps | 9.67 | 9.66 | 20.36 | 20.63 | 4.72 | 5.18 |
| settling_correction_ps | 25.89 | 25.77 | 23.51 | 23.49 | 26.39 | 26.75 |
| drift_ps | -0.02 | 0.73 | -0.48 | -0.03 | 0.36 | 0.83 |
| count_error | 0 | 0 | 0 | 0 | 0 | 0 |
| correction_ps | 26.90 | 27.14 | 25.05 | 25.19 | 27.15 | 27.32 |
| spur_dbc | -50.96 | -49.28 | -58.22 | -56.27 | -49.82 | -49.10 |
| power_mw | 1.674 | 1.674 | 1.386 | 1.387 | 2.257 | 2.257 |
| model_error_pct | 5.1 | 4.5 | 4.6 | 4.4 | 2.4 | 3.9 |
| kp_error_pct | 1.0 | 1.8 | 3.5 | 2.1 | 3.5 | 4.4 |
| cpu_total_min | 39.8 | 17.1 | 40.4 | 14.1 | 40.9 | 16.1 |

The runs and their CPU time at ss are given in the next table.

| Run | CI on e5b98e4 | 3627dc8 |
|---|---|---|
| band choice | 3 runs, 9000 steps, 225 s | 3 runs, 1350 steps, 20 s |
| trim | 2 runs, 13600 steps, 318 s | 2 short and 2 long runs, 7700 steps, 91 s |
| loop gains | 33 s | 14 s |
| kick | 6800 steps, 123 s | 3400 steps, 44 s |
| settling run and move | 144616 steps, 577 s | 72308 steps, 221 s |
| placement | 4785 steps, 148 s | 2292 steps, 37 s |
| transistor run | 53020 steps, 997 s | 26511 steps, 419 s |
| bench | 40.4 min | 14.1 min |

CPU time follows the machine's load. The transistor run cost 18.8 ms a step at 1 ps in the CI run, 25.2 to
26.7 ms a step at 2 ps in this bench's first runs at a load of 6 to 7, and 15.8 to 19.0 ms here. Those
first runs, on the tree of commit 063eaa2 less its gminsteps option and with the settling run at 4 ps, read
the same loop figures as the table above and took 22.8, 25.8 and 24.2 CPU-minutes at tt, ss and ff. At ss
that run was over the line of 25, and it still spent about 80 s on each full deck's operating point, which
section 11.4 removes. The margin under the line is therefore small at a load like that one. The whole CI has
not been run again.

At tt the placement and transistor decks failed source stepping in this run and were run again with gmin
stepping, and their first attempts count in cpu_total_min.

### 11.6 Settling run at slow cold

The settling run at the slow cold crossing (ss with temp = -40) had failed to settle after its two-run trim
left the ring 0.88 % off (Bausel corner crossings, section 7.4). It was run again on commit 3627dc8 with
`BAUSEL_CORNER=ss BAUSEL_AT=temp=-40 python3 benches/loop.py --settling-only`. The band choice run was
22.7 % slow, and three short and two long trim runs ended 0.004 % off at vctl 0.30058 V. Source stepping
failed on five of the chain decks there, which ran again with gmin stepping, and the bench took 14.7
CPU-minutes to the end of the settling run.

The settling run still did not settle. It was released 1.665 mV off its settled vctl - vdd, a drift of
-48.33 ps a cycle, against -48.2 ps with the 0.88 % trim, and its error peaked at +131.6 ps and stood at
+25.69 ps at cycle 63. The release offset therefore comes from the settling run's start (section 7), not
from the trim, and the better trim does not mend this crossing. The model against the run's first 40
cycles read 4.8 %, and settling_correction_ps 23.92.

## 12. Settling run's preset against vdd

The settling run's operating point is taken with hold high, so the pump's centre generator draws its
current, and the deck's fixed supply load is the trim run's whole supply current, which already holds
biasgen's and the pump's. vdd at the operating point therefore sits below the trim run's vdd, by 1.5 mV at
ss with the matched pump, while vctl and vbp were preset at absolute values fitted against the trim run's
vdd. The ring's speed follows vdd - vctl, so the loop was released off frequency by that difference, which
section 7 carries into the model as d_0. With the matched pump the difference at ss was 1.16 mV over the
first cycle, the error rose to +69 ps after the step, and the tail did not decay within the run (pump notes,
section 10).

The preset now holds vdd at the trim run's level (the fit's vdd0) together with vctl and vbp. After the
operating point vdd settles through the package to its own level, and C_1 and C_2, both returned to vdd,
carry vctl and vbp with it, so vdd - vctl starts at the fitted lock point. The continuation across the move
already preset vdd in this way. The fixed load still repeats biasgen's and the pump's current, so vdd in
the settling run sits about 0.9 mV below the transistor run's at ss. The transistor run starts from the
settling run's state with vdd preset as well, and C_1 and C_2 again carry the difference.

The bench with this preset was run at each corner on commit 5cc209e (`signoff sim signoff/bausel.toml loop
--corner C`, two at a time), with the matched pump. The figures of its settling run follow in this table.
The transistor run's figures are in the pump notes, section 10.4.

| Figure | tt | ss | ff |
|---|---|---|---|
| vctl - vdd at release, off its settled value | -0.94 mV | -0.29 mV | -0.88 mV |
| release drift | +22.82 ps a cycle | +4.76 ps a cycle | +23.58 ps a cycle |
| settled_ns | 152 | 84 | 140 |
| offset_ps | -17.54 | -9.63 | -7.20 |
| settling tail's limit, ratio a cycle | -0.11 ps, 0.973 | -6.98 ps, 0.939 | -3.15 ps, 0.931 |
| model against the settling run's first 40 cycles | 10.2 % | 4.5 % | 7.9 % |

On commit 7020f52, before this change, the same bench at ss was released with vctl - vdd 1.16 mV above its
settled value over the first cycle, and it stopped in its tail. What remains at tt and ff comes mostly from the hold
switch's release, which moves vctl within 0.1 ns of hold falling and which the preset does not see.

## 13. Transistor run's lead and a flat tail

With the matched pump and the release preset of the pump notes, section 12.3, the settling run at tt
settles in 44 ns, but its last cycles still creep by 0.1 to 0.2 ps a cycle while trim_int and trim_prop
move (-7.90 ps at cycle 40, -5.28 ps at cycle 63). The geometric fit of the last 20 cycles then reads a
ratio of 0.994 a cycle and puts the limit at +12.02 ps. The transistor run starts there, but the transistor
loop's own offset lies near +1 ps, so its error fell from +11.93 ps with about 0.78 a cycle. With 2 cycles
ahead of the spur window it drifted -4.83 ps across the window (commit 1f846cf), over the 2 ps of
lock_drift.

The start's error is the bench's, not the loop's. The settling run holds the ring and dividers as fitted
blocks, so its offset differs from the transistor loop's by a few ps at every corner, and a tail that still
carries the trims' slow move cannot be extrapolated to better than that. The transistor run therefore gets
6 cycles ahead of the spur window in place of the 2 of architecture, section 7, so that a 10 ps start
error has decayed below 2.5 ps before the window opens. The window, its 4 cycles, the drift limit and the
move after it are unchanged, and the run spans 16 reference cycles in place of 12.

At the slow cold crossing the settling run ended at +1.40 ps, flat within 0.8 ps over its last 20 cycles,
but the steps of that record grow as the trims bend it, so the fit read a ratio of 1.107 and the bench
stopped before its transistor run (pump notes, section 12.4). The N sweep's settling runs at N = 12 and 14
stopped in the same way (ratio 1.012 and 1.014), creeping by 0.05 to 0.09 ps a cycle. A tail that does not
decay but whose steps are all at most 0.1 ps a cycle now starts the transistor run from its last value, and
vctl and vbp do the same with steps of at most 1 µV a cycle. 0.1 ps a cycle is 0.4 ps over the spur
window, a fifth of the drift row. A decaying tail is fitted as before, and a tail that moves faster still
fails. The drift row judges the start either way. A first form of the rule bounded the span of the last
20 cycles (1 ps, commit c7a191f), which the creep at N = 14 (1.4 ps) exceeded.

The bench with both changes was run at each corner on commit cb88911, which differs from the present
bench only in the creeping-tail rule and the --band option, paths that none of the three runs took (`signoff sim signoff/bausel.toml loop
--corner C`, three at a time beside other work). Its figures follow in this table.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| hold's release on vctl - vdd, taken back by the preset | | -0.637 mV | -0.359 mV | -0.194 mV |
| settled_ns | at most 400 | 44 | 28 | 120 |
| settling tail's last error, limit, ratio a cycle | | -5.28, +12.02 ps, 0.994 | -1.91, -1.77 ps, 0 | -3.29, -0.71 ps, 0.958 |
| transistor run's error at its start and at the window | | +11.93, +2.80 ps | -1.79, -3.03 ps | -0.77, -1.70 ps |
| drift_size_ps | at most 2 | 1.73 | 0.01 | 0.03 |
| count_error | 0 | 0 | 0 | 0 |
| correction_ps | at least 5 | 24.54 | 24.02 | 25.15 |
| spur_dbc | at most -35 | -60.35 | -52.80 | -49.78 |
| power_mw | at most 20 (tt) | 1.829 | 1.532 | 2.459 |
| model_error_pct | at most 20 | 15.1 | 6.7 | 3.3 |
| kp_error_pct | at most 10 | 4.8 | 3.8 | 8.7 |
| CPU of the bench | 25 minutes | 22.0 min | 19.3 min | 20.7 min |

lock_drift keeps 0.27 ps of margin at tt and kp_agreement 1.3 points at ff. The bench's CPU time grew by
about 6 minutes a corner over the first pump's (the release run and 4 more transistor cycles).

## 14. Repaired measurements not yet in the tree

The repairs of design review R74 to R76 and R87 were built and run, but they are not in this tree,
because their transistor run could not be started at tt and ff on the merged blocks.

The repaired bench fits the settling tail's limit with the sampled model's slow-pole ratio held and at
most 2 ps of projection, judges settled_ns on the residual against the sampled model (failing on a
trend over 0.1 ps a cycle or a mean over 2 ps), takes the model's I_p as the charge of a 100 ps pulse
per ps (0.936, 0.958 and 0.931 of the steady current at tt, ss and ff), fits the transistor run's
start as a geometric term, and takes no part of hold's release back. Its tests passed (synthetic
tails at 0.994 and 0.999 a cycle within 0.75 ps of the truth, the 1 ps a cycle ramp failing, a perfect
record with the tt start reading 0.3 % and k_p 30 % off reading 30.2 and 29.6 %).

Two failures were met on the merged blocks (pfd latch, lock_det, the repaired pump, the matched
biasgen with C_2 at 2 pF, the buffer's en). These are listed in the following table.

| Failure | Cause | State |
|---|---|---|
| at ss the residual's last 20 cycles sat -2.40 ps off the limit | the pump's trims settle in about 400 ns at ss, longer than the 62-cycle run, and the model has no term for them | a 100-cycle settling run read +0.020 ps a cycle and -0.92 ps, settled_ns 56 ns, every loop row met at ss (318.8 s of settling CPU against 194.6 s) |
| at tt and ff the transistor run's operating point failed ("trouble with node supply_l") | the run started from every node of the settling run's last state, and some of the pfd's inner nodes were caught past the rails (and_mid at -42.7 mV, delay_dn at 702.9 mV on a 696.4 mV supply). Holding fewer nodes, or clamping them to the rails, did not place the run at tt and ff | not solved |

The bench of this tree therefore keeps the measurements of sections 8, 12 and 13, and design review
R74 to R76 and R87 stay open.

The bench of this tree met a failure of its own on the merged blocks. At tt the transistor run's
placement lost its operating point ("trouble with node supply_l") in the clean-clone CI run on commit
816fdc5, while ss and ff placed. Runs of copies at tt showed that the run placed with the output
retimer's latches left out of the .ic line, or with lock_det left out of the deck, and failed with the
earlier buffer and the .ic line kept. The cause was the forced latch states of the retimer, which the
buffer's new reset from en drives as well. The fix leaves the retimer to en and oe. The loop bench at tt
then met every row (settled 92 ns, drift 0.84 ps, spur -52.70 dBc, power 2.624 mW, kp 4.7 %), and the
clean-clone CI run on commit c173433 met them at tt, ss and ff. Why the forced states fail only with
lock_det in the deck was not traced.
