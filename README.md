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

RESULTS_TABLE

## 3. Running

The project needs ngspice 45, xschem, Python 3 with the packages in requirements.txt, the ASAP7 kit under
`$PDK_ROOT/asap7`, and `signoff`, the sign-off tool, on the PATH. Only a run whose last line is
`SIGNOFF PASS` is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The main job and the tests are run as follows.

    make netlist && signoff run signoff/bausel.toml     # netlists, then every bench at every corner
    make test                                          # netlists and the pytest suite

`bash .ci/run` does both on a clean clone. While designing, one bench at one corner is run with
`signoff sim signoff/bausel.toml loop --corner tt`. The 250 ns settling run with every block as transistors is
`make full-settling`.

## 4. Layout of the tree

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
