# Lock detector notes

## 1. Design

lock_det watches the pfd's up and dn and reports once a reference cycle, on phase_ok, whether the phase
error of that cycle was small. Only the part of a pulse that the other output does not overlap counts, so
the pfd's own reset pulse (about 40 ps at tt) drops out and the threshold is on the error itself. phase_ok
is low for a cycle in which one output stays high alone for longer than 40 ps, which lies above the 15 ps
of static phase error that the specification allows and below the 80 ps of a loop held short of its
target (architecture, section 3; design review, R79). The ports are listed below in subcircuit order.

| Port | Dir | Function |
|---|---|---|
| up | in | the pfd's up output, which also drives the pumps |
| dn | in | the pfd's dn output |
| ref | in | ref_clk |
| phase_ok | out | low for the cycle after a reference cycle with more than the threshold of error, changing about 0.25 ns after ref rises |
| vdd, vss | | supply |

The cell works in four parts.

- A NAND of up and dn and an OR-AND-invert gate give one_b, low while exactly one of up and dn is high.
  Its low pulse is the phase error plus about 10 ps of gate delay.
- one_b passes through an inverter, a 33 kΩ resistor into the gate capacitance of a series pair of NMOS
  and a series pair of PMOS devices (4 fins of each kind), and a second inverter. A NOR of one_b and the
  delayed one_b sets the error latch (a NOR latch) when the pulse outlasts the delay. The resistor sets
  most of the delay, so the threshold moves less with the corner than a chain of gates would make it.
- ref passes through an inverter, a 300 kΩ resistor into the same kind of gate capacitance, and three
  inverters, which give dref about 200 ps after ref. Four stacked inverters after dref give clr. The
  error latch is held clear while clr is high, which is half a cycle starting about 270 ps after ref, so
  it gathers the errors of the window from 1.7 ns before a ref edge to the next dref.
- A TSPC flip-flop samples the error latch at each rising edge of dref and gives its complement, and two
  inverters drive phase_ok. The clear starts about 70 ps after the sample, so the flip-flop's hold time
  is never at risk.

The kit has no resistor, so ideal resistors stand in for the poly resistor that a product process would
give, as in vctl_mon. They carry no mismatch and no process spread in the benches, so a real resistor's
spread of its sheet resistance adds directly to the threshold's resistive part (about 20 ps of the 40).

## 2. Sizes

Every device is a 20 nm lvt FinFET. The sizes follow in this table.

| Devices | Fins | Reason |
|---|---|---|
| MP1, MP2, MN1, MN2 (NAND), MP3 to MP5, MN3 to MN5 (OAI) | 1 | the only load on up and dn, two fins of gate each beside the pumps' 0.7 to 1.0 fF |
| MPT1, MNT1 | 1 | drive the threshold resistor |
| MC1N_1, MC1N_2, MC1P_1, MC1P_2 | 2 each | gate capacitance of the threshold RC, a pair in series for each kind, since a device with drain and source on one rail left the operating point singular |
| MPT2, MNT2 | 1 | restore the edge after the RC |
| MP6, MP7 | 2 | NOR set, two fins so that a set just past the threshold rises fully |
| MN6, MN7 | 1 | NOR set |
| MP8, MP9, MN10 | 2 | error latch devices that must flip on a short set |
| MN8, MN9, MP10, MP11, MN11 | 1 | the rest of the error latch |
| MPR1, MNR1, MCR1N_1 to MCR1P_2 | 1, 2 each | ref delay RC |
| MPR2 to MNR4 | 1 | restore the edge and give dref |
| MPR5A to MNR8B | 1 | clr, four inverters each with two devices in series |
| MP12 to MN16 | 1 | TSPC flip-flop |
| MP16, MN17 | 1 | static output stage |
| MP17, MN18 | 2 | drive the sequencer's synchroniser and its wire |

The cell has 71 devices, two ideal resistors and a {cwire} capacitor on every local net.

## 3. Threshold bench

The lock_det bench (`signoff sim signoff/bausel.toml lock_det --corner C`, or
`BAUSEL_CORNER=C python3 benches/lock_det.py` outside signoff) runs the pfd and lock_det with the
pumps' input loads. ref, fb and hold come from PWL sources with 20 ps edges through 100 Ω. The pump pair
is first run once with biasgen at band 4 and vctl 0.354 V, each input swung through 100 Ω, and the charge
that each pin draws over its swing stands in as a capacitor on up, upb, dn and dnb. The seed runs then
carry 147 transistors, which keeps a run near 9 s of CPU.

Each run releases hold at 0.5 ns and gives one cycle at zero skew, then five cycles with fb after ref by
25, 32.5, 40, 47.5 and 55 ps and five with fb ahead of ref by the same steps. phase_ok is read at 90 % of
each cycle. For each sign it must read high at the smallest skew, low at the largest and change once,
and the threshold is the middle of the bracket where it changes, so each figure lies within 3.75 ps of
the true threshold. The two ends of the skews are the rows' limits, so a threshold below 25 ps or above
55 ps fails the run. The run takes 16 fixed seeds of delvtrand with 15 mV / sqrt(nfin) sigma on every
device of the pfd and lock_det, as the other mismatch benches do. threshold_min_ps and threshold_max_ps
are the smallest and largest over the seeds and both signs, and power_uw is lock_det's largest supply
power over the seeds.

Each run starts with every node at 0 V (uic) and hold high, in place of an operating point, because the
operating point of some seeds failed gmin and source stepping alike. hold keeps the pfd reset through
the first 0.5 ns, and the warm cycle clears lock_det's latches before the first reading. The largest step
is 10 ps. A run that loses its time step is repeated at half the step, and the next seed starts at the
step that the last one needed. ASAP7 through OSDI lost the step near ref edges at 20 ps and at 40 ps in
decks with the new pfd, the pfd of commit f5527bb and lock_det alone, with 100 Ω or 1 kΩ behind the
clocks, with 5 fF on the clock pins, and with gear integration, a smaller xmu or a looser reltol, always
blaming the ref pin. At ff it loses the step at 10 ps too, 25 ps after fb's edge in the second cycle,
so the ff runs go at 5 ps. Breakpoints every 5 or 10 ps after each edge with a 40 to 50 ps step passed
at tt and ss but cost more CPU than the plain 10 ps step.

## 4. Results

The lock_det bench's results follow in this table. Each threshold figure is the middle of a 7.5 ps
bracket, and the counts give how many of the 16 seeds fell in each bracket for fb lagging and leading.
Every corner is from `signoff sim signoff/bausel.toml lock_det --corner C` on commit bf96b3d. A run at ss
on commit 72fa13d, whose bench started from an operating point, read the same two figures with 123 s of
CPU.

| Corner | threshold_min_ps | threshold_max_ps | Lagging seeds at 36.25 / 43.75 / 51.25 ps | Leading seeds at 36.25 / 43.75 / 51.25 ps | lock_det power | Step | CPU |
|---|---|---|---|---|---|---|---|
| tt | 36.25 | 43.75 | 6 / 10 / 0 | 8 / 8 / 0 | 1.76 µW | 10 ps | 110 s |
| ss | 43.75 | 51.25 | 0 / 2 / 14 | 0 / 5 / 11 | 1.80 µW | 10 ps | 101 s |
| ff | 36.25 | 43.75 | 15 / 1 / 0 | 16 / 0 / 0 | 1.99 µW | 5 ps | 221 s |

Every row of the bench is met at the three corners. The smallest threshold lies between 32.5 and 40 ps
at tt and ff, so at least 7.5 ps above its limit. The largest at ss lies between 47.5 and 55 ps, so the
margin to its limit is not resolved by the bench's steps, and the ss seeds are the first to watch when
the cell changes. The spread over the corners (about 7 ps between ff and ss) is larger than that over the
seeds at one corner (one bracket). The ff run loses its time step at 10 ps and runs at 5 ps, so it takes 3.7
CPU-minutes against the 2 of the bench's line (architecture, section 7), while tt and ss fit at 1.8 and
1.7 CPU-minutes.

Without mismatch, and with 6 ps steps between 20 and 62 ps, the cell read 41 ps at tt, 47 ps at ss, and
41 ps lagging and 35 ps leading at ff (lock_det bench with `--nominal`, outside signoff, on the cell of
commit 40232c3, whose gate capacitors were single devices).

In the loop, the loop bench's transistor run at tt reads phase_ok_low_cycles = 0 over the eight cycles
from its third reference cycle to the 30 ps move, with every other row of the loop bench met
(`signoff sim signoff/bausel.toml loop --corner tt` on commit 433bc17, 19.5 CPU-minutes). The loop
bench was not run at ss or ff with lock_det in place.

## 5. Design failures

The first threshold delay was a chain of four inverters with two devices in series on each side. It
delayed one_b by 60 ps, and the threshold read between 50 and 56 ps at tt. Three and then two such
stages with plain inverters brought tt to 39 ps, but the same chain read 53 ps at ss and 29 ps at ff,
since a gate's delay moves by about 30 % either way over the corners. The resistor of the present design
leaves 41, 47 and 35 to 41 ps at tt, ss and ff without mismatch (lock_det bench runs with 6 ps steps, on
the cell of commit 40232c3).

The first error latch had one-fin devices throughout. A set pulse needed about 15 ps to flip it, so a
pulse 9 ps past the delay was lost while one 11 ps past it was caught on the other sign, and the
threshold depended on the runt. Two fins on the set gate's pull-up and on the latch devices that must
flip made the catch sharper.

The first delayed ref was eight stacked inverters with a 4-fin NMOS gate load on each, 157 ps after ref.
With the resistive threshold a 56 ps lag set the error latch only 14 ps before dref at tt. The 300 kΩ RC
moved dref to about 200 ps with ten devices in place of forty.

A gate capacitor made of one device with drain and source on a rail, as first drawn, gave singular
matrix warnings at its internal drain node, and four copies of the pair in one deck at ff failed gmin
and source stepping. Each capacitor is now a series pair, as in vco_cell. With the pairs, seed 1 at tt
and seed 4 at ff still failed the operating point, with or without guesses for the latch nodes
(.nodeset), so the bench starts its runs from 0 V.

Four mismatched copies of pfd and lock_det in one deck, to share the start-up of a run between four
samples, cost 41 to 52 s of CPU a run at ss against about 9 s for a run of one copy, because the copies'
edges drift apart and each takes its own short steps. The bench runs one pair a deck.
