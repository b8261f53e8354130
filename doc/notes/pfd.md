# Phase detector notes

## 1. Holdover gate

The pfd is held in reset by its hold input, which MN43 and MP41 of the reset gate take (architecture,
section 3). In pll.spice that input comes from hold_gate, a NOR of hold and freeze followed by an inverter,
so that either one resets both flip-flops. The pump's own hold input stays on the sequencer's hold alone,
because under freeze the centre tie must stay off and vctl must hold on C_1 (architecture, section 4). The
cell's devices are listed in the following table.

| Device | Fins | Function |
|---|---|---|
| MP1, MP2 | 2, 2 | NOR pull-up stack |
| MN1, MN2 | 2, 2 | NOR pull-downs |
| MP3, MN3 | 2, 2 | inverter, drives the two 2-fin gates of the pfd's hold input |

hold and freeze change at most once a reference cycle, so the gate is sized for its load and not for
speed. The cell adds 6 devices to the loop.

## 2. Freeze test

The pfd bench (`BAUSEL_CORNER=C python3 benches/pfd.py --freeze-only`) runs hold_gate, the pfd, the pump
pair and biasgen at band 4 with C_1 (24 pF times cap_scale) on vctl. freeze is high through 100 Ω and
hold is low, as the sequencer drives them after a reference loss. ref_clk leads fb by 200 ps for
4 cycles and then stops, while fb runs on for 10 cycles of 4 ns. vctl starts 80 mV below the window
centre, so a centre tie left on would pull it to the centre within the run. A second deck holds vctl at
0.25 V, vdd/2 and vdd - 0.25 V with freeze high and the clocks still, with biasgen and the pump connected
as in pll.spice and a 10 TΩ shunt on every node, as in the start-up bench's leakage deck. The leakage is
the largest current into the held node, and the droop is that current over C_1.

The results on commit d303660, run one corner after another, are given in this table.

| Corner | up and dn pulses | Highest up or dn | vctl move over the 41 ns run | Leakage | Droop on C_1 | CPU |
|---|---|---|---|---|---|---|
| tt | 0 | 0.006 mV | -0.008 µV | 0.128 nA | 0.0053 mV/µs | 32.1 s |
| ss | 0 | 0.066 mV | +0.92 µV | 0.260 nA | 0.0098 mV/µs | 24.0 s |
| ff | 0 | 0.004 mV | -0.026 µV | 0.118 nA | 0.0055 mV/µs | 26.3 s |

With K_VCO near 6 per volt of f_out (leaf cell notes, section 7), the worst droop moves clk_out by
about 0.006 % a microsecond of holdover.

A copy of the freeze deck with the pump's hold source raised to vdd, which leaves the centre tie on, was run
by hand at tt. vctl moved by +80.0 mV over the same run, to the window centre, so the test tells a tied
vctl from a held one.
