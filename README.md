# Bausel

Bausel is a self-biased ring PLL IP that multiplies a 250 MHz reference by N = 10 to 20 (in steps of 2) to
clock accelerator cores at 2.5 to 5.0 GHz. It is designed at transistor level on the ASAP7 predictive FinFET
models at 0.7 V ±5 %, -40 to 125 °C. The loop uses Maneatis self-biasing. Both charge pumps are mirrored
from the oscillator's tail, the integrating pump charges C_1, and the proportional pump injects into the bias
generator's half-buffer output in place of a filter resistor. The ring covers the range in eight bands, each
a matched slice of load, input pair and tail, and a SystemVerilog sequencer at the reference clock starts the
loop, searches the band, and watches lock.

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
the benches of the clean-clone CI run on commit 0453f6b (`bash .ci/run`), which ran each at tt, ss and ff:

- **osc**: the oscillator bench, biasgen and ring with the real div2 and buffer as loads.
- **startup**: the start-up bench, biasgen, ring, pfd and pump with their trims, hold switch and C_1 from en
  low.
- **spe**: pfd, pump pair and biasgen at the locked band and vctl, open loop at zero skew, over 16 fixed
  mismatch seeds (delvtrand of 15 mV / √nfin sigma) at N = 10 and 20, with k_p from a kick.
- **duty**: biasgen, ring, div2 and buffer at 5 GHz into 20 fF over 16 fixed mismatch seeds.
- **model**: the model bench, with the lock time from the sequencer's RTL around the fitted plant.
- **settling** and **transistor**: the loop bench's two runs. The transistor run has every block as
  transistors at a 1 ps step.
- **logic**: the sequencer's self-checking bench around the plant, with the band tables typed from the
  model runs, and the reset test in Icarus.

The results against the specification's rows follow in this table. Rows that miss stand in signoff/pending
with their reasons.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 | at most 2.5 GHz | 0.762 GHz | 1.026 GHz | 0.496 GHz | osc (schematic) |
| range_high, highest frequency of band 7 | at least 5.0 GHz | 8.753 GHz | 6.555 GHz | 11.519 GHz | osc (schematic) |
| band_overlap | at least 10 % | 90.3 % | 76.3 % | 95.9 % | osc (schematic) |
| startup, bias, vctl and trims within 1 % after en | at most 64 ns | 27.5 ns | 37.7 ns | 18.2 ns | startup (schematic) |
| bandwidth_n10 | 10 to 17 MHz | 10.37 MHz | 10.98 MHz | 10.40 MHz | model |
| bandwidth_n20 | 10 to 17 MHz | 15.80 MHz | 13.66 MHz | 15.11 MHz | model |
| peaking_n10 | at most 1.5 dB | 0.88 dB | 0.55 dB | 1.43 dB | model |
| peaking_n20 | at most 1.5 dB | 0.71 dB | 0.57 dB | 1.18 dB | model |
| lock_time, worst over N | at most 2000 ns | 1072 ns | 1484 ns | 1048 ns | model with the sequencer's RTL |
| jitter, random, 10 kHz to 125 MHz (estimate) | at most 4 ps (tt) | 3.73 ps | 3.84 ps | 3.42 ps | model |
| jitter_stretch | stretch, 3 ps (tt) | 3.73 ps, missed | | | model |
| supply_dj_stretch, 10 mV at 10 MHz | stretch, 3 ps | 51.7 ps | 56.9 ps | 76.4 ps | model |
| lock_tt and lock, settling after a 100 ps step | at most 400 ns | 144 ns | 148 ns | 156 ns | settling (behavioural ring and dividers) |
| offset, mean error of the last 20 cycles | | 9.52 ps | 20.18 ps | 4.66 ps | settling |
| lock_count | 0 | 0 | 0 | 0 | transistor (schematic) |
| lock_correction, in 5 cycles after a 30 ps move | at least 5 ps | 26.88 ps | 25.06 ps | 27.14 ps | transistor (schematic) |
| drift across the spur window (the bench fails above 2 ps) | at most 2 ps | 0.09 ps | 0.43 ps | 0.40 ps | transistor (schematic) |
| reference_spur at 5 GHz | at most -35 dBc | -50.98 dBc | -58.39 dBc | -49.98 dBc | transistor (schematic) |
| power at 5 GHz | at most 20 mW (tt) | 1.65 mW | 1.36 mW | 2.23 mW | transistor (schematic) |
| model_agreement | at most 20 % | 5.1 % | 4.6 % | 2.4 % | model against settling and transistor |
| logic_bench, failed checks | 0 | 0 | | | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic (Icarus) |
| static_phase_error, worst over 16 seeds and N = 10, 20 | at most 15 ps | 11.80 ps | 10.53 ps | 11.15 ps | spe (schematic) |
| static_phase_seeds and static_phase_sigma | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV | spe |
| duty_low and duty_high, 16 seeds at 5 GHz | 47 to 53 % | 48.31 to 51.20 % | 48.20 to 51.24 % | 48.54 to 51.35 % | duty (schematic) |
| duty_seeds and duty_sigma | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV | duty |
| pump_prop net pulse under mismatch (architecture section 5, no row) | below 7 ps | **13.97 ps** | **13.73 ps** | **12.73 ps** | spe (schematic) |

A search that ends in band 7 with a count under 26 of 32 in its last window sets cal_fail, so a target
beyond band 7's reach fails at the search instead of locking on pump_prop alone. Design note 21 gives
what the floor refuses at ss, and the band override and drift after lock, which it does not guard.

pump_prop's net pulse under mismatch is about twice the 7 ps that the architecture allows it (section 5),
where the reference spur would near -35 dBc. No row judges it, and the loop bench carries no mismatch, so
the spur under mismatch was not run (design note 23).

signoff's goals read only the figures of the specification's rows, so the goals on bench figures (the
drift, the start-up bench's hold checks, the band 0 gain and swing lost to off band slices) stand in
signoff/pending as tool rows, and the start-up, oscillator and loop benches hold their own bounds.

Three studies go beyond the corners. They are listed in the next table, each with its make target or
bench and what it found.

| Study | Made by | Finding |
|---|---|---|
| Bausel wire-load study | `make wire-study`: osc, startup, spe, duty, model and loop at tt, ss and ff with every wire load at 0.15 and 0.30 fF (336.8 CPU-minutes) | no measured row breaks at 0.30 fF. bandwidth_n10 at tt keeps 1.1 %, peaking_n10 at ff 1.4 % and static_phase_error at ss 5.0 %. At ff bands 4 and 5 tie for 5.0 GHz, and band 5 may take bandwidth_n20 past 17 MHz |
| Bausel corner crossings | osc, startup, duty, model and the block benches at slow cold, fast hot low and both passive crossings, and loop and spe at the first two | bandwidth_n20 at slow cold is 17.58 MHz, over 17 MHz, and the loop bench's settling run there did not settle, because its trim stopped 0.88 % off. Every other row run there holds, and the random jitter estimate, a row stated at tt, reads 4.01 ps at fast hot low |
| Jitter budget | the model bench's parts and `make jitter-budget` for the pfd, dividers and buffer at tt | 3.74 ps in all. Ring and biasgen (3.21 ps) and the pump pair (1.90 ps) are over their budget lines of 1.5 and 0.8 ps |

The two bandwidth cases and the slow cold settling run stand in signoff/pending with their causes (design
note 24). The sequencer's flow rows, the datasheet and the sweeps are not built yet and stand there too.

The random jitter is an estimate: ngspice has no periodic noise analysis, so the model takes device noise
from .noise at 16 bias points of the cycle and the ring's sensitivity from 20 charge kicks in one transient.
Its parts follow in this table (model bench, commit e01e344).

| Source | tt | ss | ff |
|---|---|---|---|
| ring | 1.69 ps | 2.09 ps | 1.57 ps |
| biasgen, vbp and vbn noise through the ring's gains | 2.73 ps | 2.74 ps | 2.34 ps |
| pump_int | 1.87 ps | 1.64 ps | 1.92 ps |
| pump_prop | 0.34 ps | 0.37 ps | 0.25 ps |
| total | 3.73 ps | 3.84 ps | 3.42 ps |

The loop as built has these parameters, printed by the model bench (N = 10 and 20) and the loop bench.

| Quantity | tt | ss | ff |
|---|---|---|---|
| band for 2.5 GHz and for 5.0 GHz | 1 and 6 | 2 and 7 | 0 and 4 |
| ω_c / 2π at N = 10 and 20 | 7.55, 11.45 MHz | 7.94, 10.11 MHz | 7.13, 10.43 MHz |
| ω_n / 2π at N = 10 and 20 | 2.91, 3.89 MHz | 2.29, 3.00 MHz | 3.77, 4.84 MHz |
| ζ at N = 10 and 20 | 1.30, 1.47 | 1.73, 1.68 | 0.95, 1.08 |
| C_2 pole at N = 10 and 20 | 59.6, 105.4 MHz | 40.1, 71.6 MHz | 87.9, 152.9 MHz |
| I_i and I_p at N = 20 | 9.35, 42.3 µA | 9.01, 39.8 µA | 11.65, 52.7 µA |
| k_p from the kick at N = 20 (loop bench), against R dF/dvbp | 3.41e13 /C, 1.013 | 3.18e13 /C, 1.000 | 2.51e13 /C, 1.024 |
| lowest vbp in the settling run | 0.351 V | 0.325 V | 0.354 V |
| C_1, C_2 | 24 pF, 1 pF | 26.4 pF, 1.1 pF | 21.6 pF, 0.9 pF |

pump_int sinks 19/12 of its feed and pump_prop is built of 15 repeated legs. The bandwidth at N = 10 keeps
about 4 % of margin, because ω_c follows k_p I_p / N and k_p in the N = 10 band is about 0.55 of its value
in the N = 20 band (design note 18). At ss 5.0 GHz still falls in band 7, the top band, because the spread
from tt to ss is wider than the step between band centres.

## 3. Running

The project needs ngspice 45, xschem, Icarus Verilog, Yosys, Python 3 with the packages in requirements.txt
(cocotb among them), the ASAP7 kit under `$PDK_ROOT/asap7`, and `signoff`, the sign-off tool, on the PATH.
Only a run whose last line is `SIGNOFF PASS` is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending.

The packages are installed once, and then the main job and the tests are run as follows.

    python3 -m pip install -r requirements.txt         # set-up
    make netlist && signoff run signoff/bausel.toml     # netlists, then every bench at every corner
    make test                                          # netlists and the pytest suite

`bash .ci/run` does both on a clean clone and installs any missing tool from Debian's packages. While
designing, one bench at one corner is run with `signoff sim signoff/bausel.toml loop --corner tt`. The logic
bench alone is `make logic`, and the 250 ns settling run with every block as transistors is
`make full-settling`.

## 4. Run time

Each bench logs its CPU time. The table below gives the clean-clone run of .ci/run on commit 0453f6b, on an
otherwise idle machine, against the budget lines of the architecture (section 7, 200 CPU-minutes for the
whole of CI).

| Bench | CPU-minutes a corner, measured | Budget a corner | Three corners |
|---|---|---|---|
| osc | 1.9 to 2.6 | 4 | 6.4 |
| startup | 2.4 to 2.8 | 3 | 7.6 |
| spe | 7.7 to 8.2 | 8 | 23.8 |
| duty | 2.7 to 3.3 | 4 | 9.1 |
| model | 10.0 to 10.7 | 10 | 31.3 |
| loop | 36.4 to 39.6 | 28 | 113.7 |
| logic | 0.2, once | | 0.2 |
| faults | startup at three corners, model at tt, logic once | 20 | 9.8 minutes of wall time |

That run took 3481 s of wall time on 8 cores and 210.5 CPU-minutes, over the budget of 200, so a
machine with 2 cores would need about 105 minutes. Its spec check took 2878 s and its faults 587 s.
It ended SIGNOFF OPEN, with every failing item on the pending list and three of the four faults caught;
band_slice_loads_joined is a tool row, since signoff cannot judge a fault on a goal. The loop bench is
the main excess, 36.4 to 39.6 CPU-minutes a corner against its line of 28, and spe (at ss and ff) and model
run a little over theirs. An earlier clean-clone run on commit d875ae7, beside other work, took 215.9
CPU-minutes.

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

## 5. Layout of the tree

The tree is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics (pfd, pump, biasgen, vco_cell, div2, divp, buffer) |
| symbols/ | the project's ASAP7 FinFET symbols, with junction area and perimeter per fin, and the capacitor |
| spice/ | ring.spice and pll.spice above the cells, and the behavioural ring and dividers of the settling run |
| rtl/ | the sequencer |
| benches/ | command benches (osc, startup, spe, duty, model, loop, logic), block benches and the jitter budget run |
| model/bausel/ | ngspice runner, measurement code, block runs, mismatch, the sampled loop model, noise, edge noise, plant, lock run and the wire-study table |
| tests/ | pytest suite, the cocotb logic bench, faults, and inputs written here in tests/cases/ |
| doc/ | design review table, design notes, each block's notes, the wire-load study, the corner crossings and the jitter budget |
| signoff/ | signoff configuration, the locked limits and the pending list |
