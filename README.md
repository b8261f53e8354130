# Bausel

Bausel is a self-biased ring PLL IP that multiplies a 250 MHz reference by N = 10 to 20 (in steps of 2) to
clock accelerator cores at 2.5 to 5.0 GHz. It is designed at transistor level on the ASAP7 predictive FinFET
models at 0.7 V ±5 %, -40 to 125 °C. The loop uses Maneatis self-biasing. Both charge pumps are mirrored
from the oscillator's tail, the integrating pump charges C_1, and the proportional pump injects into the bias
generator's half-buffer output in place of a filter resistor. The ring covers the range in eight bands,
each a matched slice of load, input pair and tail.

## 1. Block diagram

```
            +-------+ up/dn  +-----------+ vctl   +-----------+ vbp,vbn  +-----------------+
ref_clk --->|  pfd  |------->| pump_int  |---+--->|  biasgen  |--------->| ring (4 x       |--+-- outp/outn
        +-->| TSPC  |--+     +-----------+   |    | replica + |<--+      |  vco_cell)      |  |
        |   +---+---+  |     +-----------+  C_1   | amplifier |   |      +-----------------+  |
        |       |hold  +---->| pump_prop |--------+-- vbp ------+   |  band<2:0>                |
        |       |            +-----------+  (proportional path)     |                         |
        |   +--------+   +---------+   +---------+                                            |
        +---| fb_clk |<--|  divp   |<--|  div2   |<-------------------------------------------+
            +--------+   | /5../10 |   |  TSPC   |                                            |
                         +---------+   +---------+                          +--------+        |
                        p_sel<3:0>, div_rstb                                | buffer |<-------+
                                                                 clk_out <--| diff to|
                                                                 (20 fF)    |  CMOS  |
                                                                            +--------+
```

## 2. Results

Every figure below is from a schematic run on the ASAP7 models (no layout exists), unless it is marked as
behavioural. The runs are named in the last column: **osc** is the oscillator bench (biasgen and ring with the
real div2 and buffer as loads), **settling** is the loop bench's settling run (pfd, pump and biasgen as
transistors, ring and dividers behavioural and fitted at that corner), **transistor** is the loop bench's
16-cycle run with every block as transistors at a 1 ps step, and **full settling** is the 250 ns settling run
with every block as transistors (`make full-settling`). The figures were read from the logs of
`signoff run signoff/bausel.toml` in a clean-clone run of .ci/run on this tree, and they agree with the
local runs of benches/osc.py and benches/loop.py at each corner.

The results against the specification's rows follow in this table.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 | at most 2.5 GHz | 1.266 GHz | 2.158 GHz | 0.634 GHz | osc |
| range_high, highest frequency of band 7 | at least 5.0 GHz | 9.373 GHz | 7.283 GHz | 11.723 GHz | osc |
| band_overlap, least overlap of adjacent bands | at least 10 % | 94.7 % | 88.9 % | 97.9 % | osc |
| lock_tt and lock, settling after a 100 ps step | at most 400 ns | 132.0 ns | 60.0 ns | 140.0 ns | settling (behavioural ring and dividers) |
| offset_ps, mean error of the last 20 cycles | | -2.40 ps | +1.79 ps | -7.08 ps | settling (behavioural ring and dividers) |
| lock_count, cycles per reference cycle minus N | 0 | 0 | 0 | 0 | transistor |
| lock_correction, error removed in 5 cycles after a 30 ps move | at least 5 ps | 15.9 ps | 15.9 ps | 15.4 ps | transistor |
| reference_spur at 5 GHz | at most -35 dBc | **-34.96 dBc, unmet** | **-33.6 dBc, unmet** | -37.7 dBc | transistor |
| power at 5 GHz | at most 20 mW (tt) | 1.35 mW | 1.10 mW | 1.86 mW | transistor |

The transistor runs start from a trim to within 0.011 % (tt), 0.005 % (ss) and 0.003 % (ff) of 5 GHz. They
settle toward a static offset of about +20 ps at tt, and the proportional pulse that this offset leaves in
every cycle sets the spur (see doc/design_notes.md, note 8). The full settling run at tt is reported below
with its run time.

The full settling run at tt (`make full-settling STEP=2e-12 PRESET="4 0.35359"`, every block as
transistors, 250 ns from the same preset with the reference delayed by 100 ps, largest step 2 ps) settled
in 160 ns to an offset of +5.0 ps, with a count of exactly 20 in each of the last 20 cycles. Its first
error was -87.2 ps, and it took 42.6 CPU-minutes. The same run at a 1 ps step had not finished when the
session ended, so the 2 ps figure has not been compared with it.

The rows of the specification not listed here (bandwidth, peaking, lock time, jitter, static phase error,
duty cycle under mismatch, model agreement, the sequencer's bench and flow) have not been run, because the
phase-domain model, the mismatch benches and the sequencer are not built yet. They stand in signoff/pending.

The loop as built has these parameters at the preset, printed by the loop bench.

| Quantity | tt | ss | ff |
|---|---|---|---|
| preset band for 5 GHz | 4 | 5 | 3 |
| preset vctl | 0.3536 V | 0.3344 V | 0.3688 V |
| K_VCO at the preset (vctl) | -29.6 GHz/V | -19.3 GHz/V | -38.0 GHz/V |
| I_D, one ring stage's tail | 279.6 µA | 250.4 µA | 361.0 µA |
| I_i, integrating pump (x_i) | 5.95 µA (0.0213) | 5.41 µA (0.0216) | 7.69 µA (0.0213) |
| I_p, proportional pump (x_p) | 15.6 µA (0.0558) | 14.0 µA (0.0559) | 20.3 µA (0.0562) |
| R at vbp (g_m of a stage for y = 4) | 1356 Ω (2.95 mS) | 1926 Ω (2.08 mS) | 921 Ω (4.34 mS) |
| I_p R | 21.2 mV | 27.0 mV | 18.7 mV |
| lowest vbp in the settling run | 0.349 V | 0.330 V | 0.363 V |
| C_1 | 24 pF | 26.4 pF | 21.6 pF |

The pump ratios x_i and x_p hold within 1.5 % over the corners, because both pumps are mirrored from the
ring's own tail slices. The control window is 0.25 V to vdd - 0.25 V at every corner.

The block benches outside signoff gave the following at tt (benches/pfd.py, benches/pump.py,
benches/div.py, benches/buffer.py, benches/osc_gain.py).

| Figure | Value | Bench |
|---|---|---|
| pfd reset pulse | 31.6 ps | pfd |
| up or dn pulses with hold high, 10 reference cycles | 0 | pfd |
| pump up/dn mismatch at both window ends, int / prop (vbn 0.42 V) | 0.30 / 0.44 % | pump |
| hold settling of 24 pF to 1 % of the centre, from either rail | 34.5 ns | pump |
| vctl leakage with hold off | 0.05 nA | pump |
| divp divides by 5 to 10 from reset | all | div |
| div2 highest input frequency (sweep top) | at least 10 GHz | div |
| buffer duty cycle at 5 GHz into 20 fF, no mismatch | 50.04 % | buffer |
| ring and biasgen start-up after en rises | 5.6 ns | osc_gain |
| proportional-path gain for current into vbp | -45.6 GHz/mA | osc_gain |

## 3. Running

The project needs ngspice 45, xschem, Python 3 with the packages in requirements.txt, the ASAP7 kit under
`$PDK_ROOT/asap7`, and `signoff`, the sign-off tool, on the PATH. Only a run whose last line is
`SIGNOFF PASS` is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The packages are installed once, and then the main job and the tests are run as follows.

    python3 -m pip install -r requirements.txt         # set-up
    make netlist && signoff run signoff/bausel.toml     # netlists, then every bench at every corner
    make test                                          # netlists and the pytest suite

`bash .ci/run` does both on a clean clone. While designing, one bench at one corner is run with
`signoff sim signoff/bausel.toml loop --corner tt`. The 250 ns settling run with every block as transistors is
`make full-settling`.

## 4. Run time

Each bench logs its CPU time. The loop bench at one corner takes about 40 CPU-minutes, against the 25 of the
plan's budget: six open-loop chain runs take 9, the settling run 7.5 and the 16-cycle transistor run 22,
at 13 to 19 ms a step. The oscillator bench takes 2.3 CPU-minutes at tt and ss and 6 at ff, where runs
that lose their step are repeated at half the step. The whole CI run took 43.8 minutes of wall time on
8 cores, with 140.5 CPU-minutes in all, inside the 200 CPU-minute budget, so a machine with 2 cores
needs about 70 minutes.

## 5. Layout of the tree

The tree is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics (pfd, pump, biasgen, vco_cell, div2, divp, buffer) |
| symbols/ | the project's ASAP7 FinFET and capacitor symbols |
| spice/ | ring.spice and pll.spice above the cells, and the behavioural blocks |
| benches/ | command benches (osc, loop) and block benches |
| model/bausel/ | ngspice runner, measurement code and the sampled loop design |
| tests/ | pytest suite, with inputs written here in tests/cases/ |
| doc/ | design review table and design notes |
| signoff/ | signoff configuration, the locked limits and the pending list |
