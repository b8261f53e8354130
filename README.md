# Bausel

Bausel is a self-biased ring PLL IP that multiplies a 250 MHz reference by N = 10 to 20 (in steps of 2) to
clock accelerator cores at 2.5 to 5.0 GHz. It is designed at transistor level on the ASAP7 predictive FinFET
models at 0.7 V ±5 %, -40 to 125 °C. The loop uses Maneatis self-biasing. Both charge pumps are mirrored
from the oscillator's tail, the integrating pump charges C_1, and the proportional pump injects into the bias
generator's half-buffer output in place of a filter resistor. The ring covers the range in eight bands, each
a matched slice of load, input pair and tail, and a SystemVerilog sequencer at the reference clock starts the
loop, searches the band, and watches lock.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure with how it was made (model,
schematic, behavioural, logic or flow) and the run that made it, and lists what is not met or not run.

## 1. Block diagram

C_1 and C_2 are tied to vdd, because the ring's speed follows vdd - vctl and vdd - vbp. The IP is fed through
the package (1 Ω and 1 nH in the loop benches) and carries its own 1 nF of decoupling. vctl_mon samples vctl
at each reference edge against 0.20 V and vdd - 0.20 V, just outside the control window, so the sequencer
can judge a band's reach and a railed integrator. lock_det watches the pfd's up and dn and drives phase_ok
low for any reference cycle with more than about 40 ps of phase error beyond the pfd's reset pulse, so
that locked means phase lock and not only the right frequency.

```
                   up/dn  +-----------+ vctl            +-----------+ vbn     +-----------------+
ref_clk --->+-------+---->| pump_int  |-------+-------->|  biasgen  |-------->| ring (4 x       |--+-- outp/outn
            |  pfd  |     +-----------+       |         | replica + | vbp     |  vco_cell)      |  |
       +--->| TSPC  |     +-----------+      C_1        | amplifier |--+----->|                 |  |
       |    +-------+---->| pump_prop |--+    |         +-----------+  |      +-----------------+  |
       |        ^         +-----------+  |   vdd                       |          ^ band<2:0>     |
       |        | hold_gate (hold or     +-----------------------------+ (proportional path)      |
       |        | freeze)                                              C_2 to vdd                 |
       |   +---------+   +---------+                                                              |
       +---|  divp   |<--|  div2   |<-------------------------------------------------------------+
   fb_clk  | /5../10 |   |  TSPC   |                                      +--------+              |
           +---------+   +---------+                         clk_out <----| buffer |<-------------+
        p_sel<3:0>, div_rstb                                 (20 fF)      | oe     |
                                                                          +--------+
   sequencer (SystemVerilog, ref_clk domain): band<2:0>, p_sel<3:0>, hold, freeze, oe, div_rstb, en, registers
        ^ vctl_hi, vctl_lo, phase_ok
   vctl_mon (vctl against 0.20 V and vdd - 0.20 V, sampled at ref_clk)
   lock_det (up or dn beyond the reset pulse by more than 40 ps, sampled by a delayed ref_clk)
```

## 2. Results

Every figure below is from a schematic run on the ASAP7 models (no layout exists), from the model (the
sampled phase-domain model fitted at the corner), or from the loop bench's settling run, whose ring and
dividers are behavioural and fitted at the corner. The runs are named in the last column. All of them are
the benches of the clean-clone CI run on commit 5e5e040 (`bash .ci/run`), which ran each at tt, ss and ff:

- **osc**: the oscillator bench, biasgen and ring with the real div2 and buffer (oe high) as loads, and a
  10 mV supply step behind 1 Ω and 1 nH at the 5 GHz band.
- **startup**: the start-up bench, biasgen, ring, pfd and pump with their trims, hold switch and C_1 from en
  low.
- **spe**: pfd, pump pair and biasgen at the locked band and vctl, open loop at zero skew, over 16 fixed
  mismatch seeds (delvtrand of 15 mV / √nfin sigma) at N = 10 and 20, with k_p from a kick.
- **duty**: biasgen, ring, div2 and buffer at 5 GHz into 20 fF over 16 fixed mismatch seeds.
- **vctl_mon**: the window monitor alone, one vctl ramp through both thresholds for each of 16 fixed seeds.
- **model**: the model bench, with the lock time from the sequencer's RTL around the fitted plant.
- **slices**: vco_cell at band 0 against a copy without its band slices, by DC sweeps.
- **pump**: both pumps' up and dn currents at 0.20 V, the window centre and vdd - 0.20 V in bands 0 and 7,
  with biasgen following vctl.
- **lock_det**: pfd and lock_det with ref and fb skewed through the threshold in both signs, over 16 fixed
  mismatch seeds.
- **settling** and **transistor**: the loop bench's two runs. The transistor run has every block as
  transistors at a 2 ps step, with hold_gate, the gated buffer and vctl_mon in the loop (a one-time
  comparison at 1 ps at tt moved each of its figures by less than 1 %, loop notes, section 11).
- **logic**: the sequencer's self-checking bench around the plant (53 cases), and the reset test in Icarus.
- **flow**: the sequencer through the stock OpenROAD flow on asap7, timed at the libraries' slow (0.63 V,
  100 °C) and fast (0.77 V, 0 °C) corners with a 5 % derate.

The results of the clean-clone CI run on commit 5e5e040 against the specification's rows and the project's
own rows follow in this table, generated by model/bausel/datasheet.py (make datasheet) as in the
datasheet.

| Row | Parameter | Limit | tt | ss | ff | Status | Made by |
|---|---|---|---|---|---|---|---|
| range_low | Lowest output frequency of band 0 over the control window | at most 2.5 GHz | 0.7611 | 1.024 | 0.4963 | met | schematic (osc bench) |
| range_high | Highest output frequency of band 7 over the control window | at least 5 GHz | 8.705 | 6.536 | 11.43 | met | schematic (osc bench) |
| band_overlap | Least overlap of adjacent bands, as a share of the lower band's span | at least 10 % | 90.24 | 76.41 | 95.88 | met | schematic (osc bench) |
| bandwidth_n10 | Closed-loop -3 dB bandwidth at N = 10 | 10 to 17 MHz | 11.74 | 12.8 | 11.51 | met | model (model bench) |
| bandwidth_n20 | Closed-loop -3 dB bandwidth at N = 20 | 10 to 17 MHz | 14.67 | 13.15 | 13.86 | met | model (model bench) |
| peaking_n10 | Closed-loop peaking at N = 10 | at most 1.5 dB | 0.743 | 0.48 | 1.165 | met | model (model bench) |
| peaking_n20 | Closed-loop peaking at N = 20 | at most 1.5 dB | 0.653 | 0.518 | 1.083 | met | model (model bench) |
| lock_time | Lock time from reset, band search included, worst over N | at most 2000 ns | 1156 | 1376 | 1076 | met | model (model bench, sequencer RTL around the fitted plant) |
| jitter | Integrated random jitter, 10 kHz to 125 MHz, at 5 GHz | at most 4 ps at tt | 2.535 | 2.776 † | 2.253 † | met | model, estimate (model bench, .noise and impulse sensitivity) |
| jitter_stretch | Integrated random jitter, stretch | at most 3 ps at tt (stretch) | 2.535 | 2.776 † | 2.253 † | stretch, met | model, estimate (model bench, .noise and impulse sensitivity) |
| supply_dj_stretch | Peak deterministic jitter at 5 GHz for 10 mV of 10 MHz supply ripple | at most 3 ps (stretch) | 19.35 | 22.92 | 30.18 | stretch, missed | model (model bench) |
| static_phase_error | Worst static phase error over the seeds, no trim | at most 15 ps | 8.345 | 6.994 | 8.375 | met | schematic (spe bench) |
| static_phase_seeds | Mismatch seeds in the static phase error run | at least 16 | 16 | 16 | 16 | met | schematic (spe bench) |
| static_phase_sigma | Threshold sigma of a one-fin device in the static phase error run | at least 15 mV | 15 | 15 | 15 | met | schematic (spe bench) |
| static_phase_3sigma | Mean plus three sigma of the static phase error over the seeds, no trim | at most 15 ps (stretch) | 13.11 | 12.27 | 12.33 | stretch, met | schematic (spe bench) |
| bandwidth_mismatch_low | Least closed-loop bandwidth at N = 10 and 20 over the seeds' pump currents (model) | at least 10 MHz | 11.81 | 12.85 | 11.4 | met | model (spe bench, each seed's pump currents) |
| bandwidth_mismatch_high | Greatest closed-loop bandwidth at N = 10 and 20 over the seeds' pump currents (model) | at most 17 MHz | 15.22 | 14.48 | 14.49 | met | model (spe bench, each seed's pump currents) |
| peaking_mismatch | Greatest closed-loop peaking at N = 10 and 20 over the seeds' pump currents (model) | at most 1.5 dB | 0.772 | 0.552 | 1.304 | met | model (spe bench, each seed's pump currents) |
| duty_low | Least duty cycle at the buffer output at 5 GHz over the seeds | at least 47 % | 48.98 | 49.09 | 49.03 | met | schematic (duty bench) |
| duty_high | Greatest duty cycle at the buffer output at 5 GHz over the seeds | at most 53 % | 51.19 | 51.3 | 51.39 | met | schematic (duty bench) |
| duty_seeds | Mismatch seeds in the duty cycle run | at least 16 | 16 | 16 | 16 | met | schematic (duty bench) |
| duty_sigma | Threshold sigma of a one-fin device in the duty cycle run | at least 15 mV | 15 | 15 | 15 | met | schematic (duty bench) |
| startup | Bias currents, vctl and both pump trims within 1% of final after en rises, from either rail | at most 64 ns | 27.58 | 37.71 | 18.27 | met | schematic (startup bench) |
| lock_tt | Settling from preset codes with a 100 ps phase step, typical corner | at most 400 ns at tt | 64 | 40 † | 120 † | met | behavioural (loop bench, settling run) |
| lock | Settling from preset codes with a 100 ps phase step | at most 400 ns | 64 | 40 | 120 | met | behavioural (loop bench, settling run) |
| lock_count | Output cycles per reference cycle minus N, worst over the transistor run | at most 0 | 0 | 0 | 0 | met | schematic (loop bench, transistor run) |
| lock_correction | Phase error removed in the 5 cycles after the transistor run moves ref_clk by 30 ps | at least 5 ps | 25.19 | 24.17 | 26.71 | met | schematic (loop bench, transistor run) |
| lock_drift | Drift of the phase error across the transistor run's spur window | at most 2 ps | 0.57 | 0.16 | 0.48 | met | schematic (loop bench, transistor run) |
| reference_spur | Reference spur at 5 GHz, in lock | at most -35 dBc | -55.31 | -52.86 | -45.8 | met | schematic (loop bench, transistor run) |
| power | Supply power at 5 GHz, in lock | at most 20 mW at tt | 2.858 | 2.423 † | 3.666 † | met | schematic (loop bench, transistor run) |
| model_agreement | Largest gap between model and transistors after the phase step | at most 20 % | 4.3 | 2.6 | 3.2 | met | model against behavioural and schematic (loop bench, settling and transistor runs) |
| kp_agreement | Gap between the proportional correction a cycle fitted to the transistor run and the model's | at most 10 % | 6 | 3.2 | 8.8 | met | model against schematic (loop bench, transistor run) |
| logic_bench | Failed checks of the self-checking sequencer bench | at most 0 | 0 | — | — | met | logic (logic bench) |
| logic_reset | Outputs unknown after reset in Icarus | at most 0 | 0 | — | — | met | logic (logic bench) |
| flow_setup | Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.9875 | — | — | met | flow (flow bench) |
| flow_hold | Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.0232 | — | — | met | flow (flow bench) |
| flow_route | Violations left by the router | at most 0 | 0 | — | — | met | flow (flow bench) |
| startup_hold_pulses | Pump pulses while hold is asserted | at most 0 | 0 | 0 | 0 | met | schematic (startup bench) |
| startup_hold_cycles | Reference cycles run under hold | at least 10 | 17 | 17 | 17 | met | schematic (startup bench) |
| startup_hold_settle | vctl within 1% of the window centre under hold | at most 64 ns | 17.74 | 28.89 | 10.76 | met | schematic (startup bench) |
| startup_leak | vctl leakage with hold off | at most 3 nA | 0.2243 | 0.3361 | 0.1485 | met | schematic (startup bench) |
| startup_release_vctl | Largest move of vctl at hold's release | at most 0.1 mV | 0.03127 | 0.02491 | 0.04105 | met | schematic (startup bench) |
| startup_release_vbp | Largest move of vbp at hold's release | at most 0.5 mV | 0.2654 | 0.2856 | 0.3446 | met | schematic (startup bench) |
| pump_mismatch | Worst up and dn current error of either pump over the window ends, centre and bands 0 and 7 | at most 0.5 % | 0.3203 | 0.4725 | 0.3876 | met | schematic (pump bench) |
| band_slice_gain | Band 0 DC gain lost to the off band slices | at most 2 % | 0.08 | 0.15 | 0.31 | met | schematic (slices bench) |
| band_slice_swing | Band 0 swing lost to the off band slices | at most 2 % | 0.01 | 0.36 | 0.01 | met | schematic (slices bench) |
| supply_pushing | Output frequency change per volt of supply step at 5 GHz | -0.06 to 0.06 GHz/V | -0.5557 | -0.6642 | -0.8675 | missed, pending | schematic (osc bench) |
| jitter_biasgen | biasgen's share of the integrated random jitter at 5 GHz | at most 2.4 ps at tt | 1.857 | 1.897 † | 1.54 † | met | model, estimate (model bench, .noise and impulse sensitivity) |
| duty_low_fast_hot | Least duty cycle at 5 GHz over the draws, fast transistors, 0.665 V, 125 °C | at least 47 % at ff with vdd = 0.665, temp = 125 | — | — | 48.34 | met | schematic (duty bench, 64 draws at the hot crossing) |
| duty_high_fast_hot | Greatest duty cycle at 5 GHz over the draws, fast transistors, 0.665 V, 125 °C | at most 53 % at ff with vdd = 0.665, temp = 125 | — | — | 51.52 | met | schematic (duty bench, 64 draws at the hot crossing) |
| duty_low_typical_hot | Least duty cycle at 5 GHz over the draws, typical transistors, 0.735 V, 125 °C | at least 47 % at tt with vdd = 0.735, temp = 125 | 48.5 | — | — | met | schematic (duty bench, 64 draws at the hot crossing) |
| duty_high_typical_hot | Greatest duty cycle at 5 GHz over the draws, typical transistors, 0.735 V, 125 °C | at most 53 % at tt with vdd = 0.735, temp = 125 | 51.39 | — | — | met | schematic (duty bench, 64 draws at the hot crossing) |
| duty_low_3sigma_fast_hot | Mean less three sigma of the duty cycle at 5 GHz, fast transistors, 0.665 V, 125 °C | at least 47 % at ff with vdd = 0.665, temp = 125 | — | — | 47.55 | met | schematic (duty bench, 64 draws at the hot crossing) |
| duty_high_3sigma_fast_hot | Mean plus three sigma of the duty cycle at 5 GHz, fast transistors, 0.665 V, 125 °C | at most 53 % at ff with vdd = 0.665, temp = 125 | — | — | 52.42 | met | schematic (duty bench, 64 draws at the hot crossing) |
| duty_low_3sigma_typical_hot | Mean less three sigma of the duty cycle at 5 GHz, typical transistors, 0.735 V, 125 °C | at least 47 % at tt with vdd = 0.735, temp = 125 | 47.77 | — | — | met | schematic (duty bench, 64 draws at the hot crossing) |
| duty_high_3sigma_typical_hot | Mean plus three sigma of the duty cycle at 5 GHz, typical transistors, 0.735 V, 125 °C | at most 53 % at tt with vdd = 0.735, temp = 125 | 52.27 | — | — | met | schematic (duty bench, 64 draws at the hot crossing) |
| duty_hot_draws_fast | Mismatch draws in the duty cycle run, fast transistors, 0.665 V, 125 °C | at least 64 at ff with vdd = 0.665, temp = 125 | — | — | 64 | met | schematic (duty bench, 64 draws at the hot crossing) |
| duty_hot_draws_typical | Mismatch draws in the duty cycle run, typical transistors, 0.735 V, 125 °C | at least 64 at tt with vdd = 0.735, temp = 125 | 64 | — | — | met | schematic (duty bench, 64 draws at the hot crossing) |
| mismatch_yield_loss | Share of model parts that miss a bandwidth or peaking row under mismatch | at most 0.1 % | 0 | 0 | 0.065 | met | model (spe bench, 20,000 model parts at the seeds' spread) |
| mismatch_spur | Worst seed's reference spur at 5 GHz from its net proportional pulse (model) | at most -35 dBc | -45.34 | -50.63 | -44.34 | met | model (spe bench, worst seed's net pulse through C_2's pole) |
| vctl_mon_low | Worst lo threshold error from 0.20 V over the seeds | at most 25 mV | 7 | 13.29 | 17.3 | met | schematic (vctl_mon bench) |
| vctl_mon_high | Worst hi threshold error from vdd - 0.20 V over the seeds | at most 25 mV | 12 | 21.7 | 12.7 | met | schematic (vctl_mon bench) |
| vctl_mon_seeds | Mismatch seeds in the vctl_mon run | at least 16 | 16 | 16 | 16 | met | schematic (vctl_mon bench) |
| vctl_mon_sigma | Threshold sigma of a one-fin device in the vctl_mon run | at least 15 mV | 15 | 15 | 15 | met | schematic (vctl_mon bench) |
| pump_int_sigma | I_i spread under mismatch, one sigma over the seeds | at most 4 % | 3.012 | 2.275 | 3.991 | met | schematic (spe bench) |
| pump_prop_sigma | I_p spread under mismatch, one sigma over the seeds | at most 2.5 % | 2.428 | 1.93 | 2.753 | missed, pending | schematic (spe bench) |
| bandwidth_n20_slow_cold | Closed-loop bandwidth at N = 20, slow transistors at -40 °C | 10 to 17 MHz at ss with temp = -40 | — | 15.94 | — | met | model (model bench) |
| lock_det_threshold_min | Smallest phase_ok threshold over the seeds and both signs | at least 25 ps | 36.25 | 43.75 | 36.25 | met | schematic (lock_det bench) |
| lock_det_threshold_max | Largest phase_ok threshold over the seeds and both signs | at most 55 ps | 43.75 | 51.25 | 43.75 | met | schematic (lock_det bench) |
| lock_det_seeds | Mismatch seeds in the lock_det run | at least 16 | 16 | 16 | 16 | met | schematic (lock_det bench) |
| lock_det_sigma | Threshold sigma of a one-fin device in the lock_det run | at least 15 mV | 15 | 15 | 15 | met | schematic (lock_det bench) |
| loop_phase_ok | Reference cycles with phase_ok low in the transistor run's locked window | at most 0 | 0 | 0 | 0 | met | schematic (loop bench, transistor run) |

Every figure in this table is from the clean-clone CI run on commit 5e5e040. A figure marked † was printed
by its bench at a corner where the row is not judged. A row whose limit names a temperature or another
value beside its corner is judged at that crossing alone, and its figure stands in its corner's column.
The flow and logic benches run once, on no corner of the transistor models, so their figures stand in the
tt column.

Rows that miss stand in signoff/pending with their reasons.

clk_out's duty is also judged over 64 mismatch draws at the hot crossings that the three corners leave out,
fast transistors at 0.665 V and typical ones at 0.735 V, both at 125 °C. The buffer's converter, its pa/pb
inverters and cross pair are at twice their earlier fins for this, and the duty there reads 48.34 to
51.52 % and 48.50 to 51.39 %, with its mean less and plus three sigma inside 47.55 to 52.42 % (buffer
notes, section 5).

The supply pushing misses at every corner (-0.556, -0.664 and -0.868 GHz/V at tt, ss and ff), because the
ring's NMOS load capacitors sit on vss while its output levels follow vdd. A split of the load capacitance
switched with the band slices nulled it (+0.011, -0.003 and +0.017 GHz/V, osc bench on commit 02de8bd) but
raised the ring's gain from vbp by 1.23, 1.02 and 1.52 at the 5 GHz points of tt, ss and ff, which no one
pump_prop scale absorbs, so the ring keeps its capacitors (cell notes, section 10). The ripple's peak is
therefore 17.5 ps of ring and biasgen at tt, with 0.13 ps from the pumps and 1.7 ps from the delays
(model bench, same CI run).

biasgen is matched for the pump spreads and widened for noise. Its replica is at four times and its vbp
half-buffer at twice their fins, pump_prop's legs are doubled to hold I_p R, and C_2 is 2 pF to hold its
pole. The random jitter then meets the 3 ps stretch row at tt, and biasgen's own share has a row of its
own. I_i spreads within its 4 % at every corner (3.99 % at ff), and I_p within its 2.5 % at tt and ss but by
2.75 % at ff, where every mirror runs in weak inversion (pending). 20,000 model parts drawn at the upper bound of the seeds' spreads
all meet the bandwidth and peaking rows at tt and ss, and 0.065 % miss at ff against 0.1 %. The worst seed's
reference spur through C_2's pole is -44.3 dBc at ff.

The pump's trim amplifiers run from a fixed reference, so up and dn agree within 0.5 % over the whole window
in bands 0 and 7, and hold's release moves vctl by at most 0.041 mV and vbp by at most 0.425 mV (pump and
startup benches, same CI run). lock_det's threshold lies within 36.25 to 51.25 ps over 16 seeds, and the
transistor run shows phase_ok high in lock at every corner.

The loop bench's settling run presets vdd with vctl and vbp, and takes back the kick that hold's release
gives vctl - vdd, measured by a 0.6 ns run of its own start (now -0.15 mV at tt). Its transistor run gets 6
cycles before the spur window, in place of the 2 of architecture section 7 (loop notes, section 13). The
repaired measurements of design review R74 to R76 were built but are not in this tree, because their
transistor run did not start at tt and ff on these blocks (loop notes, section 14).

The random jitter is an estimate: ngspice has no periodic noise analysis, so the model takes device noise
from .noise at 16 bias points of the cycle and the ring's sensitivity from 20 charge kicks in one transient.
The pump noise is taken at the locked point, with hold low and the ring's gates on vbp and vbn. Its parts
follow in this table (model bench, the same CI run).

| Source | tt | ss | ff |
|---|---|---|---|
| ring | 1.71 ps | 2.01 ps | 1.63 ps |
| biasgen, vbp and vbn noise through the ring's gains | 1.86 ps | 1.90 ps | 1.54 ps |
| pump_int | 0.14 ps | 0.14 ps | 0.15 ps |
| pump_prop | 0.15 ps | 0.17 ps | 0.12 ps |
| total | 2.54 ps | 2.78 ps | 2.25 ps |

The loop has these parameters, printed by the model bench of the same CI run at the operating points that
the sequencer's search picks.

| Quantity | tt | ss | ff |
|---|---|---|---|
| band for 2.5 GHz and for 5.0 GHz | 1 and 6 | 2 and 7 | 0 and 4 |
| K_VCO at N = 10 and 20 | -14.51, -30.37 GHz/V | -11.17, -20.68 GHz/V | -16.69, -33.83 GHz/V |
| ω_c / 2π at N = 10 and 20 | 8.56, 10.89 MHz | 9.08, 9.88 MHz | 8.13, 9.85 MHz |
| ω_n / 2π at N = 10 and 20 | 2.97, 3.52 MHz | 2.41, 2.78 MHz | 3.75, 4.35 MHz |
| ζ at N = 10 and 20 | 1.44, 1.55 | 1.89, 1.78 | 1.08, 1.13 |
| C_2 pole at N = 10 and 20 | 60.0, 106.2 MHz | 40.4, 72.2 MHz | 88.3, 154.0 MHz |
| I_i and I_p at N = 10 | 5.77, 61.0 µA | 5.41, 54.3 µA | 7.20, 76.7 µA |
| I_i and I_p at N = 20 | 7.71, 82.3 µA | 7.81, 79.3 µA | 9.52, 102.4 µA |
| R at vbp at N = 10 and 20 | 1326, 750 Ω | 1789, 1002 Ω | 1001, 574 Ω |
| I_p R at N = 10 and 20 | 80.9, 61.7 mV | 97.1, 79.5 mV | 76.8, 58.7 mV |
| k_p from the kick at N = 10 and 20 | 8.81e12, 1.66e13 /C | 1.05e13, 1.57e13 /C | 6.66e12, 1.21e13 /C |
| C_1, C_2 | 24 pF, 2 pF | 26.4 pF, 2.2 pF | 21.6 pF, 1.8 pF |

Four studies go beyond the corners. They were made on earlier trees, named in each, and were run again on
the present pump only where the table says so.

| Study | Made by | Finding |
|---|---|---|
| Bausel wire-load study | `make wire-study`: osc, startup, spe, duty, model and loop at tt, ss and ff with every wire load at 0.15 and 0.30 fF (336.8 CPU-minutes, commit 0453f6b) | no measured row broke at 0.30 fF. At ff bands 4 and 5 tie for 5.0 GHz; with the matched pump the loop bench at ff and 0.30 fF met every row in band 4, and its model read 15.90 MHz in band 5 (commit 1a79a67) |
| Bausel corner crossings | osc, startup, duty, model and the block benches at slow cold, fast hot low and both passive crossings, loop and spe at the first two, and vctl_mon at all four | with the earlier pump bandwidth_n20 at slow cold read 17.58 MHz and the loop bench's settling run there did not settle. With the matched pump the model bench reads 16.07 MHz there and 15.60 MHz at tt and -40 °C, and the loop bench at slow cold meets every row it prints (commit c7a191f). vctl_mon holds its 25 mV at all four |
| Bausel sweeps of N and temperature | `make sweep-temp` (osc, startup, spe, duty and model at tt from -40 to 125 °C, 127.4 CPU-minutes, commits fde7198 to dbefbfc, earlier pump) and `make sweep-n` (the model at N = 10 to 20, the loop bench's settling run at N = 12 to 18 and the whole loop bench at N = 10 and 20, matched pump, commits 9572975 and 470a536) | over temperature every row held except supply_pushing (every point) and bandwidth_n20 at -40 °C (17.12 MHz with the earlier pump; 15.60 MHz with the matched pump, model bench on commit 1f846cf). Over N every point met its rows, the settling run settling in 36 to 44 ns; kp_agreement at N = 10 reads 9.4 % |
| Jitter budget | the model bench's parts and `make jitter-budget` for the pfd, dividers and buffer | ring and biasgen are over their budget line of 1.5 ps; the pump pair, measured at the locked point, is inside its 0.8 ps (earlier pump, commit 40d53c1). The ripple is 17.5 ps of the ring and biasgen's pushing at tt against 1.5 ps, and the stretch row of random jitter is met at 2.54 ps (CI run on commit 5e5e040) (jitter budget, sections 10 and 11) |

## 3. Ports and registers

The pll subcircuit (spice/pll.spice) has the ports below, in its port order after ref_clk.

| Port | Dir | Function |
|---|---|---|
| ref_clk | in | 250 MHz reference |
| band0 to band2 | in | ring band, from the sequencer |
| p0 to p3 | in | divp ratio P = 5 to 10, so N = 2P |
| hold | in | resets the pfd and ties vctl to the window centre (search and start) |
| freeze | in | resets the pfd with the centre tie off, so vctl holds on C_1 (holdover) |
| oe | in | output enable, retimed on the output clock so that clk_out starts and stops on whole pulses |
| div_rstb | in | divider reset, active low |
| en | in | bias enable; also resets the output retimer, so clk_out stays low from power-up until oe rises |
| clk_out | out | 2.5 to 5.0 GHz into 20 fF |
| fb_clk | out | divider output to the pfd and the sequencer |
| vctl_hi, vctl_lo | out | vctl_mon: vctl above vdd - 0.20 V, or below 0.20 V, sampled at each ref_clk edge |
| phase_ok | out | lock_det: low for a reference cycle in which up or dn stays high more than 40 ± 15 ps beyond the pfd's reset pulse |
| vdd, vss | supply | 0.7 V ±5 % |

The sequencer (rtl/sequencer.sv) runs on ref_clk and counts fb_clk in its own domain through a Gray
counter. Its registers follow in this table. A CTRL write with P outside 5 to 10 is refused whole and sets
bad write, and an accepted write of CTRL or BAND restarts the hold-and-search sequence.

| Addr | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | rw | 1 |
| 0 | CTRL | 1 | relock on loss | rw | 1 |
| 0 | CTRL | 7:4 | P (5 to 10) | rw | 10 |
| 1 | BAND | 2:0 | override band | rw | 0 |
| 1 | BAND | 7 | override enable | rw | 0 |
| 2 | STATUS | 0 | locked | r | 0 |
| 2 | STATUS | 1 | cal_done | r | 0 |
| 2 | STATUS | 2 | cal_fail | r | 0 |
| 2 | STATUS | 5:3 | band | r | 0 |
| 2 | STATUS | 6 | bad write | r/w1c | 0 |
| 2 | STATUS | 7 | ref_lost, since last cleared | r/w1c | 0 |
| 3 | COUNT | 7:0 | last window's feedback count | r | 0 |

Band 7's reach is judged after the release: vctl_mon's lo output for 16 consecutive cycles in band 7 (or hi
in band 0) sets cal_fail at once. locked needs the count windows, vctl_mon quiet over the last window, and
phase_ok high for the last 16 reference cycles, so a loop held on frequency by pump_prop with tens of
picoseconds of error (a target just beyond band 7's reach, for example) is not reported as locked. A failed attempt is
one that rails or loses lock within 16 windows of lock, and its record clears after 16 windows of
continuous lock. oe holds clk_out low from reset until the first lock and in every search. When ref_clk
stops, the pfd holds itself reset from the first fb edge that finds dn still set, ref_lost asserts freeze
within a few fb_clk cycles, locked falls and the loop holds its frequency on C_1 (within 1.5 % of the
target; logic bench plants at tt, ss and ff read -0.57, -0.36 and -0.97 % after 1 µs at N = 10); when ref_clk returns the loop re-acquires from there, and runs the whole search only if that fails.

## 4. Running

The project needs ngspice 45, xschem, Icarus Verilog, Yosys, OpenROAD with its flow scripts at `$FLOW_HOME`,
KLayout, Python 3 with the packages in requirements.txt (cocotb among them), the ASAP7 kit under
`$PDK_ROOT/asap7`, and `signoff`, the sign-off tool, on the PATH. Only a run whose last line is
`SIGNOFF PASS` is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The packages are installed once, and then the main job and the tests are run as follows.

    python3 -m pip install -r requirements.txt         # set-up
    make netlist && signoff run signoff/bausel.toml     # netlists, then every bench at every corner
    make test                                          # netlists and the pytest suite

`bash .ci/run` does both on a clean clone and installs any missing tool from Debian's packages. While
designing, one bench at one corner is run with `signoff sim signoff/bausel.toml loop --corner tt`. The logic
bench alone is `make logic`, the sequencer's flow `make flow`, and the 250 ns settling run with every block
as transistors `make full-settling`. `make sweep-temp` and `make sweep-n` run the sweeps and write
doc/sweeps.md, and `make datasheet RUN=build/signoff/bausel RUN_NAME="..."` regenerates the datasheet's
electrical table and this README's results table from one signoff run. `python3 benches/loop.py --band B` runs the loop bench in a given band, as in a near tie of the
search. `make gains-step`, `make kick-step`
and `make osc-gain` run the step comparisons of the pump currents and kicks, and the ring's gains at
5 GHz. The plots in doc/plots are drawn by `make plot-tuning`, `make
plot-lock`, `make plot-noise`, `make flow-plot` and `make plot-settling` (the last needs a full settling
run), each from the run named in doc/plots/README.md.

## 5. Run time

Each bench logs its CPU time. The table below gives the clean-clone run of .ci/run on commit 5e5e040 against
the budget lines of the architecture (section 7, 200 CPU-minutes for the whole of CI). signoff ran at most
four benches at once, and the machine carried no other simulation.

| Bench | CPU-minutes a corner | Budget a corner | All corners |
|---|---|---|---|
| osc | 2.9 to 3.9 | 4 | 9.7 |
| startup | 1.9 to 2.2 (ngspice) | 3 | 6.2 |
| spe | 6.1 to 7.2 | 8 | 19.4 |
| duty | 2.2 to 2.5 | 4 | 6.9 |
| duty_hot | 8.1 and 7.8 at the fast and typical hot crossings, 64 draws each | | 15.8 |
| vctl_mon | 1.2 to 1.7 | 3 | 4.2 |
| slices | 0.06 | | 0.2 |
| pump | 0.4 to 0.6 (ngspice) | 1 | 1.4 |
| lock_det | 1.7 to 3.1 | 2 | 6.6 |
| model | 5.9 to 6.3, and 6.4 at slow cold | 10 | 24.8 with slow cold |
| loop | 15.8 to 19.7 | 25 | 52.3 |
| logic and flow | 0.3 and 4.7, once | 8 in all | 5.1 |
| faults | startup at three corners, slices at three corners, model at tt, logic and flow once | 20 | 16.8 |

The whole run, with the build, the tests and the faults, took 170.5 CPU-minutes and 2813 s of wall time on
8 cores, and ended SIGNOFF OPEN with 67 of 69 spec items passed, every failing item on the pending list,
and five faults caught. That is inside the budget of 200. Shared over 2 cores it is about 85 minutes of
CPU a core, inside the 120 minutes of CI; no run on a 2-core machine was made. The clean-clone run on
commit 3396769, the same tree with eight benches at once, read the same figures but took 203.2
CPU-minutes, because each ngspice step costs about a quarter more with every core busy (a duty_hot seed
took 8.5 CPU-seconds there and 6.7 s alone). The lock_det bench at ff runs at a 5 ps step, since a 10 ps
step loses its time step near the reference edges there, and takes 3.1 CPU-minutes against its 2-minute
line (lock_det notes). The longest chain is the loop bench, about 20 CPU-minutes a corner.

An earlier clean-clone run on commit 0870074, with the slow cold crossing added as rows of the model and
loop benches, took 204.0 CPU-minutes, over the 200. The loop rows at slow cold (23.9 CPU-minutes) were
therefore taken out again, and the model row at slow cold stays. Commits after 5e5e040 change only the
documents and plots.

The loop bench's band choice runs at a coarse step, its trim (one lock-point trim in the block code,
shared with the duty and spe benches) steps on ln f with short runs while far off, and its trims, kick,
placement and transistor run take a 2 ps step. A one-time comparison at 1 ps at tt moved every figure of
the transistor run by less than 1 % (loop notes, section 11). The settling run takes a 4 ps largest step;
at 5 ps the ff transistor run drifted 3.21 ps. The model bench's kicks run as pairs with their tails fitted
(kick_limit), and its charge kicks at 1.5 ps (model notes, section 6.1). The model-row fault fails the
jitter row, judged at tt alone, so it reruns the model bench once.

The full settling run with every block as transistors (`make full-settling CORNER=...`, trimmed at its own
1 ps step) ran once at each corner on commit fdcb191, outside CI, from the preset band and vctl with the
first phase error near -115 ps, and again at tt on commit fde7198 (52 ns, -0.99 ps, 81.4 CPU-minutes,
plotted in doc/plots/settling_transistor.png). The figures of the run on fdcb191 follow in this table.

| Figure | tt | ss | ff |
|---|---|---|---|
| settled within ±10 ps of the final mean | 56 ns | 60 ns | 28 ns |
| offset, mean error of the last 20 cycles | -1.37 ps | -2.99 ps | +1.36 ps |
| CPU time | 77.9 min | 79.3 min | 79.5 min |

## 6. Layout of the tree

The tree is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics (pfd, hold_gate, pump, biasgen, vco_cell, div2, divp, buffer, vctl_mon) |
| symbols/ | the project's ASAP7 FinFET symbols, with junction area and perimeter per fin, the capacitor and the resistor that stands in for the kit's missing one |
| spice/ | ring.spice and pll.spice above the cells, and the behavioural ring and dividers of the settling run |
| rtl/ | the sequencer |
| flow/ | the sequencer's inputs to the stock OpenROAD flow (configuration, constraints, run script, corner report hook, plot script) |
| benches/ | command benches (osc, slices, startup, spe, duty, vctl_mon, model, loop, logic, flow), block benches, the tuning bench and the jitter budget run |
| model/bausel/ | ngspice runner, measurement code, block runs, mismatch, the sampled loop model, noise, edge noise, plant, lock run, the wire-study table, the sweep tables and the datasheet's generated tables |
| tests/ | pytest suite, the cocotb logic bench, faults, and inputs written here in tests/cases/ |
| doc/ | datasheet, design review table, design notes, each block's notes, the wire-load study, the corner crossings, the sweeps, the jitter budget, and the plots with their generator (doc/plots) |
| signoff/ | signoff configuration, the locked limits and the pending list |
