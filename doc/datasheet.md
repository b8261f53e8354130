# Bausel ring PLL datasheet

Bausel is a self-biased ring PLL that multiplies a 250 MHz reference by N = 10 to 20, in steps of 2, to
clock accelerator cores at 2.5 to 5.0 GHz in 500 MHz steps. It is a pre-layout design on the ASAP7
predictive FinFET models at 0.7 V ±5 % and -40 to 125 °C. Both charge pumps are mirrored from the
oscillator's tail (Maneatis self-biasing). The integrating pump charges C_1, and the proportional pump
injects into the bias generator's half-buffer output in place of a filter resistor. A four-stage
differential ring covers the range in eight switched bands, and a SystemVerilog sequencer on the reference
clock starts the loop, searches the band, detects lock and its loss, and holds the frequency when the
reference stops.

## 1. Description

### 1.1 Block diagram

The loop is drawn below. C_1 (24 pF) and C_2 (2 pF) are returned to vdd, because the ring's speed follows
vdd - vctl and vdd - vbp. The IP holds 1 nF of its own decoupling. vctl_mon samples vctl at each reference
edge against 0.20 V and vdd - 0.20 V, just outside the control window of 0.25 V to vdd - 0.25 V, so that
the sequencer can judge a band's reach and a railed integrator.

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
        ^ vctl_hi, vctl_lo
   vctl_mon (vctl against 0.20 V and vdd - 0.20 V, sampled at ref_clk)
```

### 1.2 Blocks

The analog blocks are xschem schematics, with ring.spice and pll.spice as SPICE above them. They are
listed in this table.

| Block | Function |
|---|---|
| pfd | TSPC phase-frequency detector with a delayed reset against the dead zone (39.0 ps pulses at tt) |
| hold_gate | resets the pfd while hold or freeze is asserted |
| pump | pump_int into vctl and pump_prop into vbp, each with replica-feedback offset trim, both mirrored from the bias generator with band legs |
| biasgen | replica symmetric load with band legs, amplifier over the whole control window, half-buffer replica driving vbp, start-up |
| vco_cell, ring | four symmetric-load stages with a base slice and 1x, 2x and 4x band slices, and a MOS load capacitor at each output |
| div2, divp | differential-to-CMOS stage with a TSPC divide-by-2, then a synchronous divide by P = 5 to 10 that loads a new P only at its terminal count |
| buffer | differential-to-CMOS converter and driver for 20 fF, with oe retimed on the output clock |
| vctl_mon | two clocked comparators on vctl |
| sequencer | start-up, binary band search, lock and loss-of-lock detection, holdover and the register block |

### 1.3 How each figure is made

The electrical table of section 4 is generated from the clean-clone CI run on commit 5e5e040, and the figures of
sections 4 to 8 that name no other run come from the same run. A figure from an earlier tree names its
run.

No layout exists, because ASAP7 analog blocks are never drawn, so no figure in this datasheet is from an
extracted netlist. The Bausel wire-load study takes the place of a layout. Every figure carries one of the
labels below and names its run.

| Label | Made by |
|---|---|
| schematic | ngspice on the transistor schematics, with junction areas per fin and 0.15 fF of wire load on every local net |
| model | the sampled phase-domain model, fitted to block runs of the same schematics at the same corner |
| model, estimate | random jitter from .noise and the impulse sensitivity through the model, since ngspice has no periodic noise analysis and its devices are silent in transient |
| behavioural | the loop bench's settling run, with pfd, pumps and biasgen as transistors and the ring and dividers behavioural, fitted at the corner |
| logic | the sequencer's RTL in Icarus, around a plant typed from the model bench's band tables |
| flow | the sequencer through the stock OpenROAD flow on the asap7 standard cells |
| model against behavioural and schematic | the model's response to the same phase steps as the loop bench's settling and transistor runs, compared cycle by cycle |
| model against schematic | the model's correction a cycle against the one fitted to the transistor run |

## 2. Pins and registers

### 2.1 Analog macro pins

The pll subcircuit has the ports below, in its port order. Every control input is a CMOS level driven by
the sequencer.

| Pin | Dir | Function |
|---|---|---|
| ref_clk | in | 250 MHz reference, also the clock of vctl_mon and of the sequencer |
| band0, band1, band2 | in | ring band, band2 the most significant |
| p0, p1, p2, p3 | in | divp ratio P = 5 to 10, so that N = 2P |
| hold | in | resets the pfd and ties vctl to the window centre (start and search) |
| freeze | in | resets the pfd with the centre tie off, so that vctl holds on C_1 (holdover) |
| oe | in | output enable, retimed on the output clock so that clk_out starts and stops with whole pulses |
| div_rstb | in | divider reset, active low |
| en | in | bias enable, which also resets the output retimer so that clk_out stays low from power-up until oe rises |
| clk_out | out | 2.5 to 5.0 GHz into 20 fF |
| fb_clk | out | divider output, to the pfd and the sequencer |
| vctl_hi | out | vctl above vdd - 0.20 V at the last ref_clk edge |
| vctl_lo | out | vctl below 0.20 V at the last ref_clk edge, where the ring runs fastest |
| phase_ok | out | low for a reference cycle in which up or dn stays high more than 40 ± 15 ps beyond the pfd's reset pulse (lock_det) |
| vdd, vss | supply | 0.7 V ±5 % |

### 2.2 Sequencer ports

The sequencer runs on ref_clk and counts fb_clk in its own domain through an 8-bit Gray counter. Its ports
follow in this table.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | ref_clk |
| rst_n | in | 1 | asynchronous reset with synchronised release |
| fb_clk | in | 1 | divider output |
| vctl_hi, vctl_lo | in | 1, 1 | vctl_mon outputs, synchronised to clk |
| band, p_sel | out | 3, 4 | to band0 to band2 and p0 to p3 |
| hold, freeze, oe, div_rstb, en | out | 1 each | to the pins of the same names |
| addr, wdata, we, rdata | in, in, in, out | 2, 8, 1, 8 | register block, read and written on clk |
| locked, cal_fail, ref_lost | out | 1, 1, 1 | status |

### 2.3 Registers

The register fields follow in this table.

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
| 2 | STATUS | 7 | ref_lost since last cleared | r/w1c | 0 |
| 3 | COUNT | 7:0 | last window's feedback count | r | 0 |

A CTRL write with P outside 5 to 10 is refused whole and sets bad write. An accepted write of CTRL or
BAND, the P in use included, restarts the whole hold-and-search sequence. The ref_lost port follows the
loss itself, while STATUS bit 7 records that it happened.

## 3. Operating conditions

The IP is specified over the conditions in this table.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 0.665 | 0.700 | 0.735 | V |
| temperature | -40 | | 125 | °C |
| reference frequency | | 250 | | MHz |
| multiplication N | 10 | | 20 | steps of 2 |
| output frequency | 2.5 | | 5.0 | GHz, steps of 500 MHz |
| clk_out load | | 20 | | fF |
| control window of vctl | 0.25 | | vdd - 0.25 | V |

Every figure in section 4 is given at the three corners of the following table. cap_scale spreads every
capacitor that is not a transistor (C_1, C_2 and the decoupling), and cwire is the load on every local
net.

| Corner | Process | vdd | Temperature | cap_scale | cwire |
|---|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | 1.0 | 0.15 fF |
| ss | slow | 0.665 V | 125 °C | 1.1 | 0.15 fF |
| ff | fast | 0.735 V | -40 °C | 0.9 | 0.15 fF |

The specification's ranges also allow the slow cold, fast hot low and both passive crossings, which no
corner visits. Each block's shortest bench was run once at each of them on earlier trees (Bausel corner
crossings). Two findings there are unmet and listed in section 9.

## 4. Electrical characteristics

<!-- electrical table begin -->
The part between these markers is generated by model/bausel/datasheet.py (make datasheet) from the
clean-clone CI run on commit 5e5e040, the configuration signoff/bausel.toml with its locked limits, and
signoff/pending. It is not edited by hand.

The electrical characteristics against the specification's rows and the project's own rows follow in this
table.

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
<!-- electrical table end -->

### 4.1 Oscillator bands

The ring's frequency at both ends of the control window in each band follows in this table (osc bench,
schematic, CI run on commit 5e5e040). The search picks the band, and vctl tunes within it.

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 0.761 to 3.042 GHz | 1.024 to 2.247 GHz | 0.496 to 4.106 GHz |
| 1 | 0.984 to 3.807 GHz | 1.312 to 2.824 GHz | 0.645 to 5.100 GHz |
| 2 | 1.217 to 4.602 GHz | 1.612 to 3.420 GHz | 0.804 to 6.137 GHz |
| 3 | 1.465 to 5.428 GHz | 1.926 to 4.037 GHz | 0.976 to 7.211 GHz |
| 4 | 1.709 to 6.260 GHz | 2.240 to 4.662 GHz | 1.144 to 8.288 GHz |
| 5 | 1.955 to 7.094 GHz | 2.557 to 5.293 GHz | 1.316 to 9.363 GHz |
| 6 | 2.192 to 7.918 GHz | 2.871 to 5.925 GHz | 1.480 to 10.421 GHz |
| 7 | 2.416 to 8.705 GHz | 3.170 to 6.536 GHz | 1.636 to 11.433 GHz |

![Tuning curves at tt, ss and ff](plots/tuning.png)

The tuning plot above was drawn by `make plot-tuning` from the tuning bench at tt (commit 1b2b496), ss
(54d917f) and ff (80cf9c8), which runs the oscillator bench's deck at five points of the window. Those runs
predate the buffer's resize, and their band ends lie within 0.8 % of the table.

### 4.2 Loop parameters

The loop as built has the parameters in this table, printed by the model bench of the CI run on commit 5e5e040 at
the operating points that the sequencer's search picks.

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

## 5. Lock and calibration timing

### 5.1 Sequence from reset

After rst_n is released the sequencer raises en, holds div_rstb low and asserts hold for a start window of
16 reference cycles (64 ns), in which the bias, vctl and the pump trims settle. The start-up bench
(schematic, CI run on commit 5e5e040) measured the slowest of these within 1 % of final at 27.58, 37.71 and
18.27 ns at tt, ss and ff, from either rail. The binary search then tries bands from the top bit down in windows of 16
cycles, each opened 6 cycles after the band change, and a last 32-cycle window compares the chosen band
with the next one up. hold stays asserted for 8 more cycles on the final band and falls 135 cycles (540
ns) after the start window began. p_sel changes only while hold is asserted.

locked is asserted when the running sum of (count - 32) over four consecutive 32-cycle windows stays
within ±1, vctl_mon is quiet over the last of them, and phase_ok has been high for the last 16 reference
cycles. locked therefore means phase lock. A loop on frequency with more than about 40 ps of error, such
as one held by pump_prop just short of its target, is not reported as locked, and its lock windows run
on until the phase test passes. lock_det's threshold lies between 36.25 and 51.25 ps over 16 mismatch
seeds at tt, ss and ff (schematic, lock_det bench of the CI run on commit 5e5e040). oe rises with locked, so clk_out is held low from
reset until the first lock and during every search, when the ring may run well above the target.

The lock time from reset, band search included, is the later of the rise of locked and the last excursion
of the phase error beyond ±10 ps about its final mean. It follows in this table for every N (model with
the sequencer's RTL, model bench of the CI run on commit 5e5e040).

| N | tt | ss | ff |
|---|---|---|---|
| 10 | 1108 ns (band 1) | 1376 ns (band 2) | 1076 ns (band 0) |
| 12 | 1076 ns (band 2) | 1196 ns (band 3) | 1076 ns (band 1) |
| 14 | 1100 ns (band 3) | 1220 ns (band 4) | 1076 ns (band 2) |
| 16 | 1144 ns (band 4) | 1128 ns (band 5) | 1076 ns (band 3) |
| 18 | 1132 ns (band 5) | 1076 ns (band 6) | 1076 ns (band 4) |
| 20 | 1156 ns (band 6) | 1164 ns (band 7) | 1064 ns (band 4) |

![Lock from reset at N = 20 and 10](plots/lock_model.png)

The lock plot above was drawn by `make plot-lock` from the model bench at tt of the CI run on commit 5e5e040, whose
lock times were 1156 ns at N = 20 and 1108 ns at N = 10.

### 5.2 Settling from the preset

The loop bench's settling run starts at N = 20 from the preset band with vctl and vbp at their locked
values and ref_clk delayed by 100 ps. It settled within ±10 ps of its final mean in 64, 40 and 120 ns at
tt, ss and ff (behavioural, CI run on commit 5e5e040). Its preset takes back the kick that hold's release
gives vctl - vdd. The same start with every block as transistors (`make full-settling`, 1 ps step, first phase error
near -115 ps) ran once at each corner outside CI on commit fdcb191 and settled in 56, 60 and 28 ns, with a
final mean error of -1.37, -2.99 and +1.36 ps. It ran again at tt on commit fde7198, with the reference loss, oe and vctl_mon
circuits in the netlist, and settled in 52 ns with a final mean error of -0.99 ps (81.4 CPU-minutes); the
plot below is drawn from that run.

![Settling from the preset on transistors at tt](plots/settling_transistor.png)

The loop bench's transistor run corrects a 30 ps move of ref_clk by 25.19, 24.17 and 26.71 ps in 5 cycles
(schematic, CI run on commit 5e5e040).

### 5.3 Calibration failure and loss of lock

cal_fail is set when no lock is reached within 500 reference cycles (2 µs) of the release of hold. A vctl
that stays outside the window for 16 consecutive cycles before lock is a failed attempt at that band. Band
7 railed low or band 0 railed high sets cal_fail at once, and so does a second failed attempt at the same
band and P. On cal_fail the sequencer stops with hold asserted and oe low. The logic bench (logic, same CI
run) gave the times in this table.

| Case | Outcome |
|---|---|
| target far out of range | cal_fail 616 ns after the release |
| target 0.5 % beyond band 7 | cal_fail 648 ns after the release |
| target 20 % beyond reach | cal_fail 636 ns after the release |
| band 7 at ss 7 % short of the target | see the logic bench's log; never locked with the phase test |
| band 7 top 0.5 % short of a 5.0 GHz target at tt and at ss | never locked, cal_fail 2000 ns after the release, with 69 and 78 ps of phase error |
| slow-silicon band 7 (the ss 0.802 shape) | locked at 1704 ns, once its phase error was inside the threshold, lock time 1856 ns |
| loop dipped 100 reference cycles after lock | loss of lock, locked again 1056 ns later |
| reference stopped for 1 µs at ff, N = 10 | freeze after 4 fb_clk cycles, clk_out at most +0.67 % of the target after the return, locked again 544 ns after the return |
| reference stopped for 1 µs at N = 10, tt, ss and ff plants | held clk_out -0.57, -0.36 and -0.97 % from the target, against at most 1.5 % (-1.95, -1.64 and -4.29 % without the pfd's latch) |

A target just beyond band 7's reach can be held on frequency by pump_prop for a while, with the integrator
near its rail and the static phase offset that pump_prop's duty needs. The phase test keeps locked low
meanwhile, so clk_out stays gated off, and such an attempt ends in cal_fail. The logic figures of this
table are from the logic bench on commit 7061fbf of the sequencer's own runs. After lock the sum keeps accumulating,
and loss of lock is set when it leaves ±2 or when vctl stays outside the window for 16 consecutive cycles.
A loss restarts the search when CTRL allows. The record of a failed attempt is cleared after 16 windows of
continuous lock.

## 6. Jitter and phase noise

### 6.1 Random jitter

Random jitter is an estimate. ngspice has no periodic noise analysis, so the model bench takes device
noise from .noise at 16 bias points of the cycle and the ring's impulse sensitivity from 20 charge kicks
in one transient, and passes each source through the fitted loop. The pump noise is taken at the locked
point with hold low. The integrated jitter from 10 kHz to 125 MHz at 5 GHz (N = 20) follows by source in
this table (model, estimate, model bench of the CI run on commit 5e5e040). The row is judged at tt alone.

| Source | tt | ss | ff |
|---|---|---|---|
| ring | 1.714 ps | 2.014 ps | 1.634 ps |
| biasgen, vbp and vbn noise through the ring's gains | 1.857 ps | 1.897 ps | 1.540 ps |
| pump_int | 0.142 ps | 0.136 ps | 0.146 ps |
| pump_prop | 0.153 ps | 0.169 ps | 0.115 ps |
| total, in quadrature | 2.535 ps | 2.776 ps | 2.253 ps |

The pfd, div2, divp and buffer are left out of the model bench's figure. The jitter budget run on commit
40d53c1, before the matched pump, gave them 0.238, 0.142, 0.119 and 0.027 ps at tt (Jitter budget, section
1), and it was not run again on this tree. C_1 is an ideal capacitor and contributes no noise. At the fast hot low
crossing an earlier model bench read 4.01 ps, with pump_int's noise still taken under hold (Bausel corner
crossings, section 5). The row is not judged there, and the crossing was not run again.

### 6.2 Phase noise

The output phase noise at 5 GHz follows in this table. Each figure is the power sum of the four sources'
L(f) that the model bench printed at that offset (model, estimate, CI run on commit 5e5e040).

| Offset | tt | ss | ff |
|---|---|---|---|
| 100 kHz | -110.7 dBc/Hz | -108.4 dBc/Hz | -113.4 dBc/Hz |
| 1 MHz | -100.3 dBc/Hz | -97.7 dBc/Hz | -103.7 dBc/Hz |
| 10 MHz | -99.2 dBc/Hz | -98.4 dBc/Hz | -99.9 dBc/Hz |

![Phase noise by source at tt](plots/noise_model.png)

The noise plot above was drawn by `make plot-noise` from the model bench at tt of the CI run on commit 5e5e040, with
pump_int's noise taken at the locked point.

### 6.3 Spur, static phase error and supply ripple

The reference spur at 5 GHz is -55.31, -52.86 and -45.80 dBc at tt, ss and ff (schematic, loop bench
transistor run, CI run on commit 5e5e040). The transistor run carries no mismatch. The worst seed's net
pulse of pump_prop, passed through the model with C_2's pole, gives -45.34, -50.63 and -44.34 dBc (model,
spe bench of the same run, row mismatch_spur).

The static phase error without trim, worst over 16 mismatch seeds at N = 10 and 20, is 8.345, 6.994 and
8.375 ps at tt, ss and ff (schematic, spe bench, CI run on commit 5e5e040).

For 10 mV of 10 MHz ripple at the supply source the model bench gives the peak output time deviations in
this table (model, model bench of the CI run on commit 5e5e040). They add in magnitude, because their phases are not known.

| Part | tt | ss | ff |
|---|---|---|---|
| ring and biasgen | 17.54 ps | 20.49 ps | 28.93 ps |
| pump_int and pump_prop | 0.13 ps | 0.16 ps | 0.12 ps |
| pfd, divider and buffer delays | 1.68 ps | 2.26 ps | 1.13 ps |
| total, dj_ps | 19.35 ps | 22.92 ps | 30.18 ps |

This misses the 3 ps stretch row by a factor of 6 to 10, and section 7 gives the cause.

## 7. Supply and decoupling

The supply power at 5 GHz in lock, with every block as transistors and clk_out into 20 fF, is 2.858 mW at
tt (schematic, loop bench transistor run, CI run on commit 5e5e040). The same run gave 2.423 mW at ss and
3.666 mW at ff, where the row is not judged.

pll.spice holds 1 nF of decoupling between vdd and vss, spread by cap_scale. The loop benches feed vdd
through 1 Ω and 1 nH, a first value for the grid and package, which resonates with the decoupling at 159
MHz, below the reference, with Q near 1. The 250 MHz ripple on vdd in the transistor run was 5.6, 4.4 and
7.0 µV at tt, ss and ff (CI run on commit 9572975, before biasgen was matched). An integrator whose supply path differs from 1 Ω and 1 nH must
check the resonance against the reference and the loop bandwidth.

The ring and biasgen push the output by -0.556, -0.664 and -0.868 GHz/V at tt, ss and ff (schematic, osc
bench, CI run on commit 5e5e040, a 10 mV step behind 1 Ω and 1 nH at the 5 GHz band), against ±0.06 GHz/V
in the project's own row. The ring's NMOS load capacitors are returned to vss while its output levels follow vdd,
which causes this. The model bench's ripple figure of section 6.3 takes its own quasi-static slope of ring
and biasgen with vctl and vbp held to vdd (-0.715 GHz/V at tt), which is larger than the osc bench's
step gives. Ripple near the loop bandwidth reaches the output through |1 - H| (0.772 at 10 MHz at tt), and
each mV of 10 MHz ripple gives about 1.9 ps peak at tt (the dj figure of section 6.3 over its 10 mV). The supply must be kept quiet around the loop bandwidth. C_1 and C_2 are returned to
vdd so that vctl and vbp follow the supply.

## 8. Integration notes

### 8.1 Reference input

ref_clk must be a 250 MHz CMOS clock swinging from vss to vdd. The benches drive it through 50 Ω with 20
ps edges. ref_clk clocks the pfd, vctl_mon and the sequencer, so it must be running before rst_n is
released. When the reference stops, the first fb edge that finds dn still set holds the pfd reset, so vctl
moves by at most one cycle of dn. freeze and ref_lost follow within a few fb_clk cycles (4 in the logic
bench's case of section 5.3). vctl then holds on C_1, locked falls and clk_out keeps its frequency within
1.5 % of the target (section 5.3). When
ref_clk returns the loop re-acquires from there and runs the whole search only if that fails.

### 8.2 Output and load

clk_out drives 20 fF. Its duty cycle over 16 mismatch seeds is 48.98 to 51.39 % at the three corners
(schematic, duty bench, CI run on commit 5e5e040). Over 64 seeds it is 48.34 to 51.52 % with fast transistors at 0.665 V and
125 °C, and 48.50 to 51.39 % with typical ones at 0.735 V and 125 °C, where the mean less and plus three
sigma span 47.55 to 52.42 % and 47.77 to 52.27 % (duty_hot bench, same run). clk_out stays low from reset until the first lock, during every
search and after cal_fail, and oe is retimed so that it starts and stops only with whole pulses. The
retimer is reset by en, so no pulse passes before oe rises from any power-up state of its latches (oe
bench at tt, ss and ff outside CI, commit 0270698). Loss of
lock alone does not stop clk_out. A larger load must be buffered outside the IP, since no other load was
simulated.

### 8.3 Start-up

Hold rst_n low until the supply and ref_clk are stable. Every sequencer output is defined from the first
clk edge with rst_n low. After release the sequence of section 5.1 runs on its own, and STATUS locked is
set within 1.5 µs at the three corners and every N (section 5.1). A system that must not see clk_out
before lock can rely on oe, and one that polls can read STATUS.

### 8.4 Register use

The reset value of P is 10, so N = 20 (5.0 GHz) runs without a write. Another frequency is set by writing
CTRL with enable set and P = N/2 in bits 7:4, which restarts the search. Writing P outside 5 to 10 is
refused and sets STATUS bad write, which is cleared by writing 1 to it. BAND with bit 7 set skips the
search and uses its band, which is meant for test. On cal_fail the sequencer stops with hold asserted, and
a new write of CTRL or BAND starts it again. COUNT reads the last window's feedback count, 32 at lock.

### 8.5 Wire loads

Every local net carries 0.15 fF in the figures above. With every wire load doubled to 0.30 fF on an
earlier tree (Bausel wire-load study, section 4) no row broke, but three margins shrank by more than half:
static_phase_error at ss (29.8 % to 5.0 %), bandwidth_n10 at tt (3.7 % to 1.1 %) and peaking_n10 at ff
(4.7 % to 1.4 %). A drawn layout with more than 0.30 fF a net could take bandwidth_n10 or
static_phase_error over its limit, so a layout must be re-simulated against these rows.

## 9. Not met and not run

Every row of the pending list, and every row or item that was not run, is listed here with its reason.

### 9.1 Pending items

The items of the pending list follow in this table, each with its best figure.

| Item | Best figure | Reason |
|---|---|---|
| supply_pushing | -0.556, -0.664 and -0.868 GHz/V at tt, ss and ff against ±0.06 GHz/V (CI run on commit 5e5e040) | the ring's load capacitors sit on vss. A split switched with the band slices met the row (+0.011, -0.003 and +0.017 GHz/V) but raised df/dvbp by 1.23, 1.02 and 1.52 at the 5 GHz point of tt, ss and ff, which no one pump_prop scale absorbs, so it was not kept (cell notes, section 10). Four attempts are recorded |
| pump_prop_sigma | I_p spread 2.428, 1.930 and 2.753 % at tt, ss and ff against 2.5 % (CI run on commit 5e5e040) | ff misses. At -40 °C every mirror of the chain runs in weak inversion. biasgen was matched (bias generator notes, section 4) and three attempts are recorded. The rest needs about four times the fins again in each stage of the chain, or longer stacks in the pump's mirrors. Every seed meets the bandwidth and peaking rows, and the yield row holds |

The stretch row supply_dj_stretch is missed at every corner (section 6.3) and gates nothing.

### 9.2 Not run

The following were not run, or were run only on earlier trees.

| Item | Reason |
|---|---|
| extracted layout | ASAP7 analog blocks are never drawn, so every figure is schematic, model, behavioural, logic or flow. The wire-load study stands in |
| wire-load study and corner crossings on this tree | both were made on earlier trees (the study on the cells of commit e7236e1, the crossings on those of 28a2d5b and vctl_mon on 0a9c37d). With the matched pump only the model bench at slow cold and at tt with -40 °C, the loop bench at slow cold, and the loop bench at ff with doubled wires in bands 4 and 5 were run again |
| spe bench at the crossings | the bench was not built when the crossings were run |
| loop bench at the two passive crossings | 31 to 32 CPU-minutes a run, so the loop rows were checked at slow cold and fast hot low alone |
| full transistor settling run in CI | it takes about 80 CPU-minutes a corner. It ran once at each corner outside CI on commit fdcb191, and again at tt on commit fde7198, both with the earlier pump (section 5.2) |
| random jitter of pfd, div2, divp and buffer on this tree | the jitter budget run (about 24 CPU-minutes) was last made on commit 40d53c1, before the matched pump |
| temperature sweep with the matched pump | the sweep (127 CPU-minutes) was run on the earlier pump; with the matched pump bandwidth_n20 at tt and -40 °C reads 15.60 MHz (model bench on commit 1f846cf, Bausel sweeps of N and temperature, section 2.1) |
| vctl_mon in the closed loop under mismatch | the cell's rows hold its own bench's 16 seeds, and the loop bench runs it without mismatch |
| LVS and KLayout DRC of the routed sequencer | the flow's `make lvs` fails as installed. The slack figures are the flow's own after its extraction |
| logic rows with doubled wires | cwire is a parameter of the analog decks alone |
| loop bench with the worst seed's mismatch | the spe bench's spur_dbc through the model stands in (-45.20, -50.42 and -44.17 dBc at tt, ss and ff, spe bench on commit d933287); the transistor loop run with that seed was not made |
| repaired settling, tail and kp measurements of the loop bench | built, but their transistor run did not start at tt and ff on the merged blocks, so the loop rows keep the earlier measurements (loop bench notes, section 14) |
| pfd bench and oe bench in CI | the pfd's reference-loss latch (one dn pulse, then none, at tt, ss and ff) and the output retimer's reset (no pulse before oe from any latch state) were run outside CI, about 3 CPU-minutes a corner each |
| the spread-spectrum mode | not built (architecture, section 9) |
