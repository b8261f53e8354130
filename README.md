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
the package (1 Ω and 1 nH in the loop benches) and carries its own 1 nF of decoupling.

```
            +-------+ up/dn  +-----------+ vctl   +-----------+ vbp,vbn  +-----------------+
ref_clk --->|  pfd  |------->| pump_int  |---+--->|  biasgen  |--------->| ring (4 x       |--+-- outp/outn
        +-->| TSPC  |--+     +-----------+   |    | replica + |<--+      |  vco_cell)      |  |
        |   +---+---+  |     +-----------+  C_1   | amplifier |   |      +-----------------+  |
        |       |hold  +---->| pump_prop |---|----+-- vbp ------+--C_2      ^ band<2:0>      |
        |       |            +-----------+  vdd   (proportional path)  vdd                    |
        |   +--------+   +---------+   +---------+                                            |
        +---| fb_clk |<--|  divp   |<--|  div2   |<-------------------------------------------+
            +--------+   | /5../10 |   |  TSPC   |                                            |
                         +---------+   +---------+                          +--------+        |
                        p_sel<3:0>, div_rstb                                | buffer |<-------+
   sequencer (SystemVerilog, ref_clk):                           clk_out <--| diff to|
   band, p_sel, hold, div_rstb, en, registers                    (20 fF)    |  CMOS  |
                                                                            +--------+
```

## 2. Results

Every figure below is from a schematic run on the ASAP7 models (no layout exists), from the model (the
sampled phase-domain model fitted at the corner), or from the loop bench's settling run, whose ring and
dividers are behavioural and fitted at the corner. The runs are named in the last column:

- **osc**: the oscillator bench, biasgen and ring with the real div2 and buffer as loads, `signoff sim
  signoff/bausel.toml osc` at each corner on the cells of commit b3212df.
- **startup**: the start-up bench, biasgen, ring, pfd and pump with their trims, hold switch and C_1 from en
  low, `signoff sim ... startup` on commit 277d33a (pump_prop then at 12 legs).
- **model**: the model bench, `signoff sim ... model` on commit 509bce3. Its lock time was taken again with
  `lockrun.lock_time` on the same fits after the plant took the pump currents at each N (commit 32636c5).
- **settling** and **transistor**: the loop bench's two runs, `signoff sim ... loop` on commit 620a16a (tt
  and ff) and 4dee799 (ss). The transistor run has every block as transistors at a 1 ps step.
- **logic**: `python3 benches/logic.py` on commit 4dee799.

The results against the specification's rows follow in this table. Rows that miss stand in signoff/pending
with their reasons.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 | at most 2.5 GHz | 0.669 GHz | 0.905 GHz | 0.434 GHz | osc (schematic) |
| range_high, highest frequency of band 7 | at least 5.0 GHz | 7.688 GHz | 5.739 GHz | 10.097 GHz | osc (schematic) |
| band_overlap | at least 10 % | 90.4 % | 76.4 % | 96.0 % | osc (schematic) |
| startup, bias, vctl and trims within 1 % after en | at most 64 ns | 31.2 ns | 41.6 ns | 20.6 ns | startup (schematic) |
| bandwidth_n10 | 10 to 17 MHz | 11.72 MHz | 12.60 MHz | 10.82 MHz | model |
| bandwidth_n20 | 10 to 17 MHz | 16.24 MHz | 13.06 MHz | 15.59 MHz | model |
| peaking_n10 | at most 1.5 dB | 0.46 dB | 0.28 dB | 0.83 dB | model |
| peaking_n20 | at most 1.5 dB | 0.43 dB | 0.36 dB | 0.69 dB | model |
| lock_time, worst over N | at most 2000 ns | 1576 ns | **2496 ns, unmet** | 1132 ns | model with the sequencer's RTL |
| jitter, random, 10 kHz to 125 MHz (estimate) | at most 4 ps (tt) | **4.86 ps, unmet** | 5.45 ps | 4.24 ps | model |
| supply_dj_stretch, 10 mV at 10 MHz | stretch, 3 ps | 45.0 ps | 42.3 ps | 63.9 ps | model |
| lock_tt and lock, settling after a 100 ps step | at most 400 ns | 100 ns | 152 ns | 64 ns | settling (behavioural ring and dividers) |
| offset, mean error of the last 20 cycles | | 8.39 ps | 38.40 ps | -8.45 ps | settling |
| lock_count | 0 | 0 | 0 | 0 | transistor (schematic) |
| lock_correction, in 5 cycles after a 30 ps move | at least 5 ps | 24.65 ps | 19.23 ps | 27.06 ps | transistor (schematic) |
| drift across the spur window (bench figure, not judged by signoff) | at most 2 ps | **7.68 ps, unmet** | **11.75 ps, unmet** | **3.69 ps, unmet** | transistor (schematic) |
| reference_spur at 5 GHz | at most -35 dBc | -50.27 dBc | -36.80 dBc | -42.28 dBc | transistor (schematic) |
| power at 5 GHz | at most 20 mW (tt) | 1.45 mW | 1.35 mW | 1.81 mW | transistor (schematic) |
| model_agreement | at most 20 % | 11.3 % | **26.0 %, unmet** | **25.1 %, unmet** | model against settling and transistor |
| logic_bench, failed checks | 0 | **4, unmet** | | | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic (Icarus) |

signoff's goals read only the figures of the specification's rows, so the goals on bench figures (the drift, the start-up bench's hold checks, the band 0 gain and swing lost to off band slices) stand in signoff/pending as tool rows; the start-up and oscillator benches hold their own bounds.

The static phase error and duty cycle rows under mismatch, the sequencer's flow rows, the wire-load study,
the crossings, the jitter budget, the datasheet and the sweeps are not built yet and stand in
signoff/pending. The full settling run with every block as transistors (`make full-settling`) has not been
run on the present cells at any corner.

The random jitter is an estimate: ngspice has no periodic noise analysis, so the model takes device noise
from .noise at 16 bias points of the cycle and the ring's sensitivity from 20 charge kicks in one transient.
Its parts at tt follow in this table (model bench, commit 509bce3).

| Source | Share at tt |
|---|---|
| biasgen, vbp and vbn noise through the ring's gains | 4.10 ps |
| pump_int | 2.13 ps |
| ring | 1.47 ps |
| pump_prop | 0.32 ps |
| total | 4.86 ps |

The loop as built has these parameters, printed by the model bench (N = 10 and 20) and the loop bench.

| Quantity | tt | ss | ff |
|---|---|---|---|
| band for 2.5 GHz and for 5.0 GHz | 2 and 7 | 3 and 7 | 1 and 5 |
| ω_c / 2π at N = 10 and 20 | 9.00, 12.27 MHz | 9.33, 10.15 MHz | 8.17, 11.55 MHz |
| ω_n / 2π at N = 10 and 20 | 2.38, 3.10 MHz | 1.85, 2.33 MHz | 3.08, 3.87 MHz |
| ζ at N = 10 and 20 | 1.89, 1.98 | 2.52, 2.18 | 1.33, 1.49 |
| C_2 pole at N = 10 and 20 | 66.6, 117.9 MHz | 44.5, 81.4 MHz | 99.5, 171.1 MHz |
| k_p from the kick at N = 20, against R dF/dvbp | 3.21e13 /C, 1.008 | 2.60e13 /C, 0.999 | 2.79e13 /C, 1.020 |
| lowest vbp in the settling run | 0.348 V | 0.291 V | 0.374 V |
| C_1, C_2 | 24 pF, 1 pF | 26.4 pF, 1.1 pF | 21.6 pF, 0.9 pF |

pump_prop is built of 15 repeated legs (36.6 µA at tt, band 4, in the pump bench), sized from the kick's
proportional gain. At tt and ss 5.0 GHz falls in band 7, the top band, because the junction areas and the
20 nm stacks slowed the ring by more than the load capacitors gave back. That leaves no band above the
target for a relock (a listed miss of the logic bench) and is the next change to the ring.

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

Each bench logs its CPU time. The table below compares the runs named in section 2 with the budget lines of
the architecture (section 7, 200 CPU-minutes for the whole of CI).

| Bench | CPU-minutes a corner, measured | Budget a corner | Three corners |
|---|---|---|---|
| osc | 1.6 to 2.6 | 4 | 6.1 |
| startup | 2.2 to 2.5 | 3 | 7.0 |
| model | 13.2 to 14.3 | 10 | 41.0 |
| loop | 28.0 to 32.6 | 28 | 88.9 |
| logic | 0.2, once | | 0.2 |
| faults | startup and osc at three corners, model at three corners, logic once | 20 | about 56 |

The model bench and the model-row fault are over their lines. The kick at N = 10 and 20 takes about
560 CPU-seconds of the model bench, and the fault reruns the whole bench at each corner. The clean-clone run of .ci/run on commit 80f5df4 took 4027 s of wall time on 8 cores and 223.5 CPU-minutes, over the 200 of the budget, so a machine with 2 cores would need about 112 minutes. Its signoff spec check took 2116 s and its faults 1881 s, most of them the model-row fault. That run ended SIGNOFF FAIL, because signoff's goals and the faults that need them could not be judged (design note 15); the pending list now carries them, and its figures are the ones in section 2.

## 5. Layout of the tree

The tree is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics (pfd, pump, biasgen, vco_cell, div2, divp, buffer) |
| symbols/ | the project's ASAP7 FinFET symbols, with junction area and perimeter per fin, and the capacitor |
| spice/ | ring.spice and pll.spice above the cells, and the behavioural ring and dividers of the settling run |
| rtl/ | the sequencer |
| benches/ | command benches (osc, startup, model, loop, logic) and block benches |
| model/bausel/ | ngspice runner, measurement code, block runs, the sampled loop model, noise, plant and lock run |
| tests/ | pytest suite, the cocotb logic bench, faults, and inputs written here in tests/cases/ |
| doc/ | design review table, design notes and each block's notes |
| signoff/ | signoff configuration, the locked limits and the pending list |
