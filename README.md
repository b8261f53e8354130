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
with every block as transistors (`make full-settling`). The osc and loop figures come from `make osc` and
`make loop` at each corner on this tree, before the CI run, which repeats them under `signoff run`.

RESULTS_ROWS

The rows of the specification not listed here (bandwidth, peaking, lock time, jitter, static phase error,
duty cycle under mismatch, model agreement, the sequencer's bench and flow) have not been run, because the
phase-domain model, the mismatch benches and the sequencer are not built yet. They stand in signoff/pending.

The loop as built has these parameters at the preset, printed by the loop bench.

LOOP_ROWS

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

Each bench logs its CPU time. The loop bench at one corner takes CI_LOOP_CPU CPU-minutes, against the 25 of
the plan's budget, because its chain runs and the 16-cycle transistor run dominate. The whole CI run took
CI_WALL minutes of wall time on 8 cores, with CI_CPU CPU-minutes in all, against the 200 CPU-minute budget.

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
