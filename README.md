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
can judge a band's reach and a railed integrator.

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

## 2. Results

Every figure below is from a schematic run on the ASAP7 models (no layout exists), from the model (the
sampled phase-domain model fitted at the corner), or from the loop bench's settling run, whose ring and
dividers are behavioural and fitted at the corner. The runs are named in the last column. All of them are
the benches of the clean-clone CI run on commit e5b98e4 (`bash .ci/run`), which ran each at tt, ss and ff:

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
- **settling** and **transistor**: the loop bench's two runs. The transistor run has every block as
  transistors at a 2 ps step, with hold_gate, the gated buffer and vctl_mon in the loop (a one-time
  comparison at 1 ps at tt moved each of its figures by less than 1 %, loop notes, section 11).
- **logic**: the sequencer's self-checking bench around the plant (53 cases), and the reset test in Icarus.
- **flow**: the sequencer through the stock OpenROAD flow on asap7, timed at the libraries' slow (0.63 V,
  100 °C) and fast (0.77 V, 0 °C) corners with a 5 % derate.

The results against the specification's rows and the project's own rows follow in this table. Rows that
miss stand in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 | at most 2.5 GHz | 0.762 GHz | 1.026 GHz | 0.496 GHz | osc (schematic) |
| range_high, highest frequency of band 7 | at least 5.0 GHz | 8.753 GHz | 6.555 GHz | 11.518 GHz | osc (schematic) |
| band_overlap | at least 10 % | 90.3 % | 76.3 % | 95.9 % | osc (schematic) |
| band_slice_gain and band_slice_swing, band 0 lost to off slices | at most 2 % | 0.08, 0.01 % | 0.15, 0.36 % | 0.32, 0.01 % | osc (schematic) |
| supply_pushing at the 5 GHz band (own row) | ±0.06 GHz/V | **-0.528 GHz/V** | **-0.609 GHz/V** | **+0.348 GHz/V** | osc (schematic), missed |
| startup, bias, vctl and trims within 1 % after en | at most 64 ns | 27.5 ns | 37.7 ns | 18.2 ns | startup (schematic) |
| startup_hold_pulses, startup_hold_cycles | 0, at least 10 | 0, 17 | 0, 17 | 0, 17 | startup (schematic) |
| startup_hold_settle, startup_leak | 64 ns, 3 nA | 17.1 ns, 0.128 nA | 28.0 ns, 0.260 nA | 10.3 ns, 0.118 nA | startup (schematic) |
| bandwidth_n10 | 10 to 17 MHz | 10.36 MHz | 10.99 MHz | 10.39 MHz | model |
| bandwidth_n20 | 10 to 17 MHz | 15.80 MHz | 13.66 MHz | 15.11 MHz | model |
| peaking_n10 | at most 1.5 dB | 0.88 dB | 0.55 dB | 1.43 dB | model |
| peaking_n20 | at most 1.5 dB | 0.71 dB | 0.57 dB | 1.18 dB | model |
| lock_time, worst over N | at most 2000 ns | 1088 ns | 1492 ns | 1076 ns | model with the sequencer's RTL |
| jitter, random, 10 kHz to 125 MHz (estimate) | at most 4 ps (tt) | 3.23 ps | 3.47 ps | 2.84 ps | model |
| jitter_stretch | stretch, 3 ps (tt) | 3.23 ps, missed | | | model |
| supply_dj_stretch, peak for 10 mV at 10 MHz | stretch, 3 ps | 24.0 ps | 25.4 ps | 37.8 ps | model |
| static_phase_error, worst over 16 seeds and N = 10, 20 | at most 15 ps | 11.80 ps | 10.53 ps | 11.15 ps | spe (schematic) |
| static_phase_3sigma, mean plus three sigma | stretch, 15 ps | not printed | not printed | not printed | spe |
| static_phase_seeds and static_phase_sigma | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV | spe |
| bandwidth_mismatch_low and _high, over the seeds at N = 10 and 20 | 10 to 17 MHz | not printed | not printed | not printed | spe, pending |
| peaking_mismatch | at most 1.5 dB | not printed | not printed | not printed | spe, pending |
| duty_low and duty_high, 16 seeds at 5 GHz | 47 to 53 % | 48.30 to 51.19 % | 48.20 to 51.26 % | 48.53 to 51.36 % | duty (schematic) |
| duty_seeds and duty_sigma | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV | duty |
| vctl_mon_low and vctl_mon_high, worst threshold error over 16 seeds (own rows) | at most 25 mV | 7.0, 12.0 mV | 13.3, 21.7 mV | 17.3, 12.7 mV | vctl_mon (schematic) |
| lock_tt and lock, settling after a 100 ps step | at most 400 ns | 144 ns | 148 ns | 156 ns | settling (behavioural ring and dividers) |
| offset, mean error of the last 20 cycles | | 9.67 ps | 20.36 ps | 4.72 ps | settling |
| lock_count | 0 | 0 | 0 | 0 | transistor (schematic) |
| lock_correction, in 5 cycles after a 30 ps move | at least 5 ps | 26.90 ps | 25.05 ps | 27.15 ps | transistor (schematic) |
| lock_drift, across the spur window | at most 2 ps | 0.02 ps | 0.48 ps | 0.36 ps | transistor (schematic) |
| reference_spur at 5 GHz | at most -35 dBc | -50.96 dBc | -58.22 dBc | -49.82 dBc | transistor (schematic) |
| power at 5 GHz | at most 20 mW (tt) | 1.674 mW | 1.386 mW | 2.257 mW | transistor (schematic) |
| model_agreement | at most 20 % | 5.1 % | 4.6 % | 2.4 % | model against settling and transistor |
| kp_agreement, correction a cycle against the model's | at most 10 % | 1.0 % | 3.5 % | 3.5 % | model against transistor |
| logic_bench, failed checks | 0 | 0 | | | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic (Icarus) |
| flow_setup, worst over the slow and fast corners | at least 0 | 0.977 ns | | | flow |
| flow_hold | at least 0 | 0.022 ns | | | flow |
| flow_route, violations after routing | 0 | 0 | | | flow |

The supply pushing misses at every corner. The ring's NMOS load capacitors sit on vss while its output
levels follow vdd, and every split between vss and vdd that nulled the pushing also raised the ring's gain
from vbp by about 27 %, which took bandwidth_n20 at tt to 21.5 MHz (cell notes, section 9). A null that holds
needs pump_prop's current retuned with the capacitors. The ripple's peak is 19.3 ps of ring and biasgen at
tt, and the pumps, whose trims still return to vss, add 0.5 and 2.5 ps (-105 and -308 µA/V with the trims
settled at the pfd idle).

The pumps spread by 11 to 20 % under mismatch, and the bandwidth at N = 10 keeps about 2 to 4 % of margin
at tt and ff, so the worst seed would miss 10 MHz. A matched pump with extra feeds in bands 0 to 3 held the
bandwidth and peaking on every seed at the three corners, and was tried twice. The first time the loop
bench's settling run at ss did not settle, which was traced to the bench's preset and mended. The second
time its pump_prop delivered only 78 to 86 % of its steady current in a short pulse, so the transistor run
corrected 9 to 21 % less a cycle than the model and kp_agreement missed at tt and ff. It is not in this
tree (pump notes, sections 10 and 11), and the rows that judge each seed's bandwidth stand in
signoff/pending. pump_prop's net pulse under mismatch is 12.7 to
14.0 ps, against the 7 ps of architecture section 5. No row judges it, and the loop bench carries no
mismatch, so the spur under mismatch was not run.

The random jitter is an estimate: ngspice has no periodic noise analysis, so the model takes device noise
from .noise at 16 bias points of the cycle and the ring's sensitivity from 20 charge kicks in one transient.
The pump noise is taken at the locked point, with hold low and the ring's gates on vbp and vbn. Its parts
follow in this table (model bench, the same CI run).

| Source | tt | ss | ff |
|---|---|---|---|
| ring | 1.69 ps | 2.09 ps | 1.57 ps |
| biasgen, vbp and vbn noise through the ring's gains | 2.73 ps | 2.74 ps | 2.34 ps |
| pump_int | 0.17 ps | 0.16 ps | 0.18 ps |
| pump_prop | 0.33 ps | 0.37 ps | 0.25 ps |
| total | 3.23 ps | 3.47 ps | 2.84 ps |

The loop as built has these parameters, printed by the model bench in the same run.

| Quantity | tt | ss | ff |
|---|---|---|---|
| band for 2.5 GHz and for 5.0 GHz | 1 and 6 | 2 and 7 | 0 and 4 |
| ω_c / 2π at N = 10 and 20 | 7.55, 11.46 MHz | 7.94, 10.11 MHz | 7.12, 10.43 MHz |
| ω_n / 2π at N = 10 and 20 | 2.91, 3.89 MHz | 2.29, 3.00 MHz | 3.77, 4.84 MHz |
| ζ at N = 10 and 20 | 1.30, 1.47 | 1.74, 1.68 | 0.95, 1.08 |
| C_2 pole at N = 10 and 20 | 59.6, 105.4 MHz | 40.1, 71.6 MHz | 87.9, 152.9 MHz |
| I_i and I_p at N = 10 | 5.51, 25.4 µA | 4.80, 22.3 µA | 7.12, 32.3 µA |
| I_i and I_p at N = 20 | 9.35, 42.3 µA | 9.01, 39.8 µA | 11.65, 52.7 µA |
| I_p R at N = 10 and 20 | 67.9, 63.9 mV | 80.4, 80.3 mV | 65.0, 61.0 mV |
| k_p from the kick at N = 10 and 20 | 1.86e13, 3.40e13 /C | 2.24e13, 3.19e13 /C | 1.38e13, 2.48e13 /C |
| C_1, C_2 | 24 pF, 1 pF | 26.4 pF, 1.1 pF | 21.6 pF, 0.9 pF |

Four studies go beyond the corners. They were made on earlier trees, named in each, and were not all run
again on the present tree.

| Study | Made by | Finding |
|---|---|---|
| Bausel wire-load study | `make wire-study`: osc, startup, spe, duty, model and loop at tt, ss and ff with every wire load at 0.15 and 0.30 fF (336.8 CPU-minutes, commit 0453f6b) | no measured row broke at 0.30 fF. At ff bands 4 and 5 tie for 5.0 GHz, and band 5 may take bandwidth_n20 past 17 MHz (pending) |
| Bausel corner crossings | osc, startup, duty, model and the block benches at slow cold, fast hot low and both passive crossings, loop and spe at the first two, and vctl_mon at all four | bandwidth_n20 at slow cold read 17.58 MHz and the loop bench's settling run there did not settle (both pending). vctl_mon holds its 25 mV at all four |
| Bausel sweeps of N and temperature | `make sweep-temp` (osc, startup, spe, duty and model at tt from -40 to 125 °C, 127.4 CPU-minutes, commits fde7198 to dbefbfc) and `make sweep-n` (the model at N = 10 to 20, and the loop bench's settling run) | every row holds over temperature except supply_pushing (every point) and bandwidth_n20 at -40 °C (17.12 MHz, pending). bandwidth_n10 reads 10.13 MHz at 85 °C. The loop bench's trim fails below N = 18 (its divider reset, pending); at N = 18 it settles in 148 ns |
| Jitter budget | the model bench's parts and `make jitter-budget` for the pfd, dividers and buffer | ring and biasgen are over their budget line of 1.5 ps; the pump pair, measured at the locked point, is inside its 0.8 ps. The ripple is 19.3 ps of the ring and biasgen's pushing at tt against 1.5 ps |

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
| en | in | bias enable |
| clk_out | out | 2.5 to 5.0 GHz into 20 fF |
| fb_clk | out | divider output to the pfd and the sequencer |
| vctl_hi, vctl_lo | out | vctl_mon: vctl above vdd - 0.20 V, or below 0.20 V, sampled at each ref_clk edge |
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
in band 0) sets cal_fail at once, and lock needs vctl_mon quiet over its last window. A failed attempt is
one that rails or loses lock within 16 windows of lock, and its record clears after 16 windows of
continuous lock. oe holds clk_out low from reset until the first lock and in every search. When ref_clk
stops, ref_lost asserts freeze within a few fb_clk cycles, locked falls and the loop holds its frequency on
C_1; when ref_clk returns the loop re-acquires from there, and runs the whole search only if that fails.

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
electrical table and this README's results table from one signoff run. `make gains-step`, `make kick-step`
and `make osc-gain` run the step comparisons of the pump currents and kicks, and the ring's gains at
5 GHz. The plots in doc/plots are drawn by `make plot-tuning`, `make
plot-lock`, `make plot-noise`, `make flow-plot` and `make plot-settling` (the last needs a full settling
run), each from the run named in doc/plots/README.md.

## 5. Run time

Each bench logs its CPU time. The table below gives the clean-clone run of .ci/run on commit e5b98e4 against
the budget lines of the architecture (section 7, 200 CPU-minutes for the whole of CI). The machine carried
no other work during that run.

| Bench | CPU-minutes a corner, measured | Budget a corner | Three corners |
|---|---|---|---|
| osc | 3.2 to 5.2 | 4 | 11.9 |
| startup | 3.3 to 3.8 | 3 | 10.4 |
| spe | 8.8 to 10.7 | 8 | 28.3 |
| duty | 3.4 to 4.1 | 4 | 11.4 |
| vctl_mon | 1.5 to 2.6 | 3 | about 6 |
| model | 13.2 to 14.5 | 10 | 41.7 |
| loop | 39.8 to 40.9 | 25 | 121.1 |
| logic and flow | 0.4 and 7.1, once | 8 in all | 7.5 |
| faults | startup at three corners, osc at three corners, model at tt, logic and flow once | 20 | 497 s of wall time, all five caught |

The benches alone come to about 238 CPU-minutes, and the whole run took 265.4 CPU-minutes and 3744 s of wall time on
8 cores, ending SIGNOFF OPEN with every failing item on the pending list. That is over the budget of 200, so a
machine with 2 cores would not finish CI within its 120 minutes; this stands in signoff/pending as
cpu_budget. The loop bench is the main excess, and the model and spe benches, the osc bench's supply step,
vctl_mon and the flow each added to it this time. The levers not yet tried are one trim in the block code
that runs until its tolerance is met (for the loop, duty and spe benches), leaner band runs in the loop
bench, and a lighter model bench.

The kick and the pump currents run at a 2 ps step (a one-time comparison at 1 ps moved k_p by at most
0.5 %, model notes). The loop bench's placement run and the settling tail's continuation add about 3
CPU-minutes to it. The model-row fault fails the jitter row, judged at tt alone, so it reruns the model
bench once.

The full settling run with every block as transistors (`make full-settling CORNER=...`, trimmed at its own
1 ps step) ran once at each corner on commit fdcb191, outside CI, from the preset band and vctl with the
first phase error near -115 ps. Its figures follow in this table.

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
| benches/ | command benches (osc, startup, spe, duty, vctl_mon, model, loop, logic, flow), block benches, the tuning bench and the jitter budget run |
| model/bausel/ | ngspice runner, measurement code, block runs, mismatch, the sampled loop model, noise, edge noise, plant, lock run and the wire-study table |
| tests/ | pytest suite, the cocotb logic bench, faults, and inputs written here in tests/cases/ |
| doc/ | design review table, design notes, each block's notes, the wire-load study, the corner crossings, the jitter budget, and the plots with their generator (doc/plots) |
| signoff/ | signoff configuration, the locked limits and the pending list |
