# Output buffer notes

## 1. Output enable

The buffer's ports are `inp inn oe en out vdd vss`. oe low holds out low, and oe is sampled on the output
clock so that out starts and stops only with whole pulses (architecture, section 3). en is the sequencer's
bias enable, low through reset, and holds the retimer disabled while it is low (section 1.1).

The taper on side A is a NAND of pa and enable. While enable is low, MP2E holds qa high and the driver
holds out low. The taper's NMOS is a stack of MN2A (10 fins, pa, on top) over MN2E (24 fins, enable), and
the twin on side B went from 8 to 10 NMOS fins with it, so that pa and pb still carry equal loads.

enable comes from a static master-slave flip-flop clocked from qb, the output of the taper's twin, which
follows pa and drives nothing else. The master is open while the output is high and shuts as the output
falls, so oe is sampled on every falling edge of out. The slave is open while the output is low, so
enable can change only while pa is low, when the NAND holds qa high whatever enable does. Both latches
have clocked keepers, so a sample taken while oe is moving regenerates to a rail within the low half
period. Three clock phases are used: qb, retime (qb inverted) and late (retime inverted). The slave's
pass gate shuts on qb and retime and the master's opens on retime and late, so at the rising output edge
the slave is shut by the time the master opens, and a change of oe would still need the master's inverter
delay to reach it. The retimer's devices are listed in the following table.

| Device | Fins | Function |
|---|---|---|
| MN2A, MN2E | 10, 24 | taper NMOS stack, pa on top and enable at the foot |
| MP2E | 2 | holds qa high while disabled |
| MPR1, MNR1 | 2, 2 | retime from qb |
| MPR2, MNR2 | 2, 2 | late from retime |
| MNT1, MPT1 | 2, 2 | master pass gate, oe to first |
| MPM1, MNM1 | 2, 2 | master inverter, first to second |
| MPK1, MPK2, MNK2, MNK1 | 2 each | master keeper, open while the output is low |
| MNT2, MPT2 | 2, 2 | slave pass gate, second to disable |
| MPE1, MNE1 | 6, 4 | enable inverter, drives the 26 fins of MN2E and MP2E |
| MPK3, MPK4, MNK4, MNK3 | 2 each | slave keeper, open while the output is high |

The buffer has 50 devices, 26 more than without the enable. A bench that runs the buffer with oe high
ties en high and sets the retimer's enabled state by an initial condition (buffer_state in blocks.py),
because one of the two latches is shut in any operating point and a shut latch can hold either value.

### 1.1 Retimer reset

Either latch of the retimer can power up in either state (design review, R82). The bench of commit
fede296 ran the buffer without a reset from each of the four start states, at 5.0 and 2.5 GHz, with oe low
for 5 periods. With the master's first node high, that is with the master holding an oe of 1, clk_out gave
one whole pulse before oe rose at both frequencies at tt, because the slave passed the master's 1 in the
first low half period and the master took oe's 0 only in the following high one. The retimer is therefore
reset while en is low, which the sequencer keeps low from reset until the start window begins. Its
devices follow in this table.

| Device | Fins | Function |
|---|---|---|
| MPZ1, MNZ1 | 2, 2 | enb from en |
| MNZ2 | 4 | pulls first low while en is low, against the 2-fin keeper stack |
| MPZ2 | 4 | pulls disable high while en is low, against the 2-fin keeper stack |

Both pulls agree with what the pass gates carry while oe is low, so the reset fights only the keepers
and only once. A start state with the slave enabled and the ring's input high puts out high at time
zero. The reset takes enable low within 20 ps at tt, but MP2E, sized to hold qa rather than move it,
raises qa slowly, so out falls with pa at 5 GHz (0.27 of a period) and by MP2E at 2.5 GHz (0.16 of a
period). No rising edge follows before oe.

The port change needs every instance of the buffer to name en after oe. spice/pll.spice takes its own
en (`xbuf outp outn oe en clk_out vdd vss buffer`), and every bench deck that runs the buffer enabled
ties it to its supply (`xbuf outp outn oe vdd clk_out vdd 0 buffer`, with vddl in the oscillator bench).

## 2. Duty cycle and ring load after the gate

The buffer bench (`BAUSEL_CORNER=C python3 benches/buffer.py`) drives the buffer from the ring stand-in at
5 GHz with oe high. The duty cycle at the middle of the window was 50.01 % at tt before the gate. With
MN2A and MN2E of 8 and 16 fins it fell to 48.99 %, and the sizes of section 1 brought it back, as listed
in this table.

| Corner | Window low end | Window centre | Window high end | Buffer power at the centre |
|---|---|---|---|---|
| tt | 50.11 % | 50.00 % | 49.91 % | 268.0 µW |
| ss | 50.03 % | 49.93 % | 49.84 % | 198.6 µW |
| ff | 50.13 % | 50.02 % | 49.92 % | 374.9 µW |

The duty bench (`signoff sim signoff/bausel.toml duty --corner C`) was run again with the gated buffer,
one corner after another with one other run beside it, on commit 8a2cabd at tt and ss and on d303660 at
ff (the two differ only in the pfd bench). Its figures follow, beside those of the same bench on commit
70c6a7d from the duty bench notes.

| Corner | clk_out duty, 70c6a7d | clk_out duty, gated buffer | duty_cpu_s |
|---|---|---|---|
| tt | 48.309 to 51.195 % | 48.302 to 51.186 % | 207.7 s |
| ss | 48.195 to 51.236 % | 48.197 to 51.259 % | 212.9 s |
| ff | 48.537 to 51.351 % | 48.526 to 51.356 % | 174.9 s |

Every corner stays within the specification's 47 to 53 %, and the least margin is 1.20 points (ss). The
22 new devices draw their own thresholds, so the other devices' draws move with them, and the spread
moved by at most 0.03 points.

The oscillator bench loads the ring with div2 and the enabled buffer. It was run again on commit d303660
(`signoff sim signoff/bausel.toml osc --corner C`, two corners at a time), and its figures follow. They
are those of the README's results on commit 0453f6b to the last digit given there, because the buffer's
input stage, the ring's only load from the buffer, did not change.

| Corner | range_low | range_high | band_overlap | osc_cpu_s |
|---|---|---|---|---|
| tt | 0.7623 GHz | 8.7531 GHz | 90.26 % | 147.9 s |
| ss | 1.0259 GHz | 6.5549 GHz | 76.29 % | 152.0 s |
| ff | 0.4958 GHz | 11.5184 GHz | 95.90 % | 200.3 s |

The CPU times were taken under a load average of 6 to 7.5 on the 8 cores, and stay within the line of
4 CPU-minutes a corner (architecture, section 7).

## 3. Output enable bench

The output enable bench (`BAUSEL_CORNER=C python3 benches/oe.py`) drives the buffer from the ring stand-in
with its 20 fF load at 5.0 and 2.5 GHz. oe comes through 1 kΩ with 20 ps edges, rises after 5 periods
and falls 8 periods later. Each frequency is run with oe at 8 phases of the output period, and then the
phase at which the start moves by a whole period, and the phase at which the stop does, are each found by
bisection to within 0.5 ps of the retimer's sampling edge. Every run must hold at least 3 pulses and start
and end low. The first and last pulse widths are compared with the median width of the pulses between
them, and each must be within 5 % of it. clk_out must stay below 10 % of vdd while disabled, away from
each pulse by a quarter period. A last run holds oe low at 10 GHz, the highest rate that the search's
bands reach, and must show no pulse. A run that fails to read fails the bench, and a pulse outside these
bounds makes it exit with an error.

The results on commit d303660 follow in this table. The first and last pulse figures are the worst over
the toggling runs of a corner (38 at tt and ss, 36 at ff), and the start and stop figures are the longest
delay from the oe edge to the first rising and the last falling edge of out.

| Corner | First pulse | Last pulse | Narrowest pulse | Start | Stop | Highest while disabled | 10 GHz pulses | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.00 % | -0.01 % | -0.01 % | 1.65 periods | 1.13 periods | 0.7 mV | 0 | 143.3 s |
| ss | 0.00 % | -0.01 % | -0.01 % | 1.68 periods | 1.15 periods | 0.6 mV | 0 | 126.5 s |
| ff | 0.00 % | -0.01 % | -0.01 % | 1.64 periods | 1.12 periods | 0.8 mV | 0 | 111.5 s |

The bench is not part of signoff/bausel.toml. A sample that lands exactly on the sampling edge leaves the
master balanced, and no run of finite length can show how long it stays so. The bisection places oe within
0.5 ps of that edge, and every such run met the 5 % bound. A run by hand on the same deck at tt and
2.5 GHz, with oe falling at 0.6606 of a period (inside the stop's last 1 ps bracket), held the master's
node first near 0.25 V for about 40 ps after the output fell. It then regenerated, and enable had fallen
to 0.04 V 62 ps after the edge, within the 100 ps low half period at 5 GHz but with no large margin.

### 3.1 Start states

The bench also starts the retimer from each of its four latch states, set by initial condition on the
master's first node and the slave's disable node, at both frequencies and with the stand-in's inp rising
or falling first, 16 runs a corner. en is low for 2 periods while the stand-in already runs, which is
harder on the reset than the stopped ring it meets in the loop, and oe rises 3 periods after en and falls
8 periods later. clk_out must show no rising edge before oe rises, and no pulse may be narrower than 40 %
of the period. A start high from the initial state, with the slave enabled and inp high, is no pulse but
must end within a period. The figures of commit 0270698 follow, with the toggling runs' figures of the
same runs beside them.

| Corner | Pulses before oe | Narrowest pulse | Start high | First pulse | Last pulse | Start | Stop | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 50.0 % | 0.27 periods | 0.00 % | -0.01 % | 1.66 periods | 1.14 periods | 160.0 s |
| ss | 0 | 49.9 % | 0.33 periods | 0.00 % | -0.01 % | 1.68 periods | 1.16 periods | 168.6 s |
| ff | 0 | 50.0 % | 0.23 periods | 0.00 % | -0.01 % | 1.64 periods | 1.12 periods | 156.3 s |

The reset's drains load first and disable, and the start and stop moved by at most 0.01 of a period
against commit d303660. Every other figure of the bench is unchanged: narrowest toggling pulse -0.01 %,
highest level while disabled 0.7, 0.6 and 0.8 mV, and no pulse with oe low at 10 GHz. The bench still
runs outside signoff/bausel.toml. The other benches that carry the buffer were not run with the reset,
because their decks do not yet name en.

## 4. Other benches that carry the buffer

The model and spe benches run the buffer with oe high as a load of the ring in their open-loop chains.
Both were run again with `signoff sim signoff/bausel.toml BENCH --corner C`, the model bench on commit
d303660 at tt and 1e9f38b at ss and ff, and the spe bench on commit 394f3c6. Their figures follow, and
each equals the README's figure on commit 0453f6b to the digits given there, except bandwidth_n10, which
the README gives as 10.37, 10.98 and 10.40 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth_n10, bandwidth_n20 | 10.362, 15.804 MHz | 10.990, 13.659 MHz | 10.388, 15.108 MHz |
| peaking_n10, peaking_n20 | 0.878, 0.714 dB | 0.549, 0.570 dB | 1.431, 1.178 dB |
| lock_time | 1072 ns | 1484 ns | 1048 ns |
| jitter (estimate) | 3.731 ps | 3.835 ps | 3.421 ps |
| model bench CPU | 664.1 s | 784.7 s | 825.3 s |
| static_phase_error | 11.802 ps | 10.531 ps | 11.152 ps |
| pump_prop net pulse | 13.966 ps | 13.728 ps | 12.729 ps |
| spe bench CPU | 594.8 s | 608.5 s | 679.8 s |

The spe bench still prints no error_3sigma_ps, bw_min_mhz, bw_max_mhz or peak_max_db, which
signoff/pending lists.

## 5. Design failures met

1. The stacked taper of 8 fins over 16 fins lowered the duty cycle at tt from 50.01 % to 48.99 %, because
   qa fell more slowly and so out rose later. The stack is now 10 fins over 24 fins, with the twin at
   10 fins.
2. The first retimer was a true single-phase flip-flop of 9 devices. When oe fell within a picosecond of
   the sampling edge at 2.5 GHz, the first stage kept 0.25 V, the precharged second stage then discharged
   over the whole low half period, and the output stage held enable between 0.16 and 0.38 V into the next
   high phase, which cut that pulse by 63.8 % at tt. Its dynamic nodes cannot regenerate, so it was replaced
   by the static master-slave flip-flop of section 1.
3. Any flip-flop leaves one latch undefined in the operating point, and the duty bench reads clk_out from
   its second period on. Every bench that runs the buffer with oe high therefore sets the enabled state by
   an initial condition.
4. Without a reset, a master that powered up holding an oe of 1 let one whole pulse through before oe rose
   (oe bench of commit fede296 at tt, 5.0 and 2.5 GHz). The retimer is now reset from en (section 1.1),
   and no start state gives a pulse before oe at tt, ss or ff.
