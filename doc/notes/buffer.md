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

## 2. Converter, duty cycle and ring load

The differential-to-CMOS converter has two halves, each an NMOS input pair on a triode tail with a PMOS
mirror load. na follows inn and nb follows inp. Two restoring inverters make pa and pb from them, and a
weaker cross-coupled pair between pa and pb averages the edges of the two halves. pa then drives the gated
taper and the 20 fF driver, and pb drives the taper's twin, which clocks the retimer. The devices up to
the driver are listed in the following table.

| Device | Fins | Function |
|---|---|---|
| MNA1, MNA2, MNB1, MNB2 | 20 each | input pairs, two gates on each ring output |
| MPA1, MPA2, MPB1, MPB2 | 20 each | mirror loads, diode and output |
| MNA3, MNB3 | 16, 16 | tails in triode, gate at vdd |
| MP1A, MN1A, MP1B, MN1B | 8 each | restoring inverters, na to pa and nb to pb |
| MPXA, MNXA, MPXB, MNXB | 6 each | cross-coupled pair between pa and pb |
| MP2A, MN2A | 8, 10 | taper of side A, NAND with enable (section 1) |
| MP2B, MN2B | 8, 10 | taper's twin on side B |
| MP3A, MN3A | 34, 28 | driver for 20 fF |

The first stage, the inverters and the cross pair are sized for the duty cycle's spread under mismatch
at the hot crossings, where their threshold offsets set most of it (section 5, item 5). They have twice
the fins of the earlier converter with every ratio kept, so the node time constants and the nominal duty
moved little. Each ring output carries 40 fins of input gate.

The buffer bench (`BAUSEL_CORNER=C python3 benches/buffer.py`) drives the buffer from the ring stand-in at
5 GHz with oe high. Its figures on commit 9a069b1 follow in this table. The bench's CPU time was 5.4,
6.3 and 5.4 s at tt, ss and ff.

| Corner | Window low end | Window centre | Window high end | Buffer power at the centre |
|---|---|---|---|---|
| tt | 50.27 % | 50.21 % | 50.16 % | 454.1 µW |
| ss | 50.31 % | 50.25 % | 50.21 % | 324.5 µW |
| ff | 50.23 % | 50.16 % | 50.10 % | 655.4 µW |

The power stays within the buffer's 0.8 mW line of the budget (architecture, section 5). The duty cycle
under mismatch, at the three corners and at the hot crossings, is given in the duty cycle bench notes
(sections 3 and 4).

The oscillator bench loads the ring with div2 and the enabled buffer. Its figures from `signoff sim
signoff/bausel.toml osc --corner C` on commit 9a069b1 follow, with the supply pushing at the 5 GHz band
and vctl, which is a pending row. The runs took their CPU time under a load average of about 6 on the 8
cores, and stay within the line of 4 CPU-minutes a corner (architecture, section 7).

| Corner | range_low | range_high | band_overlap | push_ghz_per_v | osc_cpu_s |
|---|---|---|---|---|---|
| tt | 0.7611 GHz | 8.7046 GHz | 90.24 % | -0.5557 GHz/V | 184.5 s |
| ss | 1.0236 GHz | 6.5363 GHz | 76.41 % | -0.6642 GHz/V | 178.8 s |
| ff | 0.4963 GHz | 11.4334 GHz | 95.88 % | -0.8675 GHz/V | 239.2 s |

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

The results follow in this table, at tt from commit 9a069b1, and at ss and ff from commit d303660, before
the reset and the converter's present sizes. The first and last pulse figures are the worst over the
toggling runs of a corner (35 at tt, 38 at ss, 36 at ff), and the start and stop figures are the longest
delay from the oe edge to the first rising and the last falling edge of out. The CPU time at tt includes
the start-state runs of section 3.1.

| Corner | First pulse | Last pulse | Narrowest pulse | Start | Stop | Highest while disabled | 10 GHz pulses | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.00 % | 0.01 % | -0.00 % | 1.65 periods | 1.14 periods | 0.9 mV | 0 | 166.9 s |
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
must end within a period. The figures follow, at tt from the run of section 3 on commit 9a069b1 and at
ss and ff from commit 0270698, with the toggling runs' figures of the same runs beside them.

| Corner | Pulses before oe | Narrowest pulse | Start high | First pulse | Last pulse | Start | Stop | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 50.1 % | 0.26 periods | 0.00 % | 0.01 % | 1.65 periods | 1.14 periods | 166.9 s |
| ss | 0 | 49.9 % | 0.33 periods | 0.00 % | -0.01 % | 1.68 periods | 1.16 periods | 168.6 s |
| ff | 0 | 50.0 % | 0.23 periods | 0.00 % | -0.01 % | 1.64 periods | 1.12 periods | 156.3 s |

The reset's drains load first and disable, and at ss and ff the start and stop moved by at most 0.01 of
a period against commit d303660, with every other figure of the bench unchanged. The bench runs outside
signoff/bausel.toml.

## 4. Other benches that carry the buffer

The model and spe benches run the buffer with oe and en high as a load of the ring in their open-loop
chains. With the converter's present sizes the model bench was run at tt and ss and the spe bench at ff
(`signoff sim signoff/bausel.toml BENCH --corner C`, commit 9a069b1). The model bench at tt was also run
on a copy of commit 159eddf, which has the smaller converter. Each model run covers the corner and the
same process at -40 °C, and the figures follow in this table.

| Figure | tt, commit 159eddf | tt | ss |
|---|---|---|---|
| bandwidth_n10, bandwidth_n20 | 11.734, 14.696 MHz | 11.743, 14.666 MHz | 12.805, 13.155 MHz |
| peaking_n10, peaking_n20 | 0.738, 0.646 dB | 0.743, 0.653 dB | 0.480, 0.518 dB |
| lock_time | 1164 ns | 1156 ns | 1376 ns |
| jitter (estimate) | 2.548 ps | 2.535 ps | 2.776 ps |
| jitter_biasgen | 1.879 ps | 1.857 ps | 1.897 ps |
| supply_dj_stretch | 18.596 ps | 19.351 ps | 22.916 ps |
| buffer delay against supply | -54.54 ps/V | -50.18 ps/V | -68.88 ps/V |
| bandwidth_n20 at -40 °C | 15.524 MHz | 16.457 MHz | 15.941 MHz |
| model bench CPU, corner and -40 °C | 359.4, 392.4 s | 375.0, 405.4 s | 391.7, 401.3 s |

The ring's heavier last stage raises its supply pushing in the model from -0.683 to -0.715 GHz/V at tt,
which accounts for the rise of supply_dj_stretch (a stretch row that is missed either way), while the
buffer's own delay part falls from 0.545 to 0.502 ps. At tt and -40 °C the 5 GHz point at N = 20 moved
from band 6 to band 7, because band 6 now runs 1.1 % slower (4.746 against 4.801 GHz at vctl 0.35 V).
K_VCO there rose from 7.70 to 8.36 per volt, and with it the bandwidth at N = 20. That crossing has no
row, and the slow cold row at ss reads 15.941 MHz against its 17 MHz limit.

The spe bench's figures at ff follow in this table, beside those of the same bench on a copy of commit
159eddf.

| Figure | ff, commit 159eddf | ff |
|---|---|---|
| static_phase_error, static_phase_3sigma | 8.625, 12.64 ps | 8.375, 12.331 ps |
| pump_int_sigma, pump_prop_sigma | 4.008, 2.767 % | 3.991, 2.753 % |
| bandwidth_mismatch_low, bandwidth_mismatch_high | 11.359, 14.501 MHz | 11.405, 14.492 MHz |
| peaking_mismatch | 1.293 dB | 1.304 dB |
| mismatch_yield_loss | 0.05 % | 0.065 % |
| mismatch_spur | -44.17 dBc | -44.34 dBc |
| spe bench CPU | 412.8 s | 463.6 s |

The buffer is a load of the ring in the bench's lock-point search, and the seeds' decks hold the pfd,
pump and biasgen alone, so their draws did not change. The figures moved only with the locked vctl,
which the heavier ring output shifts. pump_int_sigma reads 0.009 points under its 4 % limit at ff, which
is that shift and not a change in the pump's matching.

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
5. The duty_hot bench (64 draws) read 47.519 to 51.702 % at ff, 0.665 V and 125 °C, and 47.670 to
   51.583 % at tt, 0.735 V and 125 °C, on commit 159eddf, one sigma 1.095 and 1.021 points. Both rows
   held, but at that spread the least of 64 draws is expected near 47.1 %, so they held by the draw and
   not by margin, and the mean less three sigma read 46.434 and 46.666 % against 47 % (rows
   duty_low_3sigma, `signoff sim signoff/bausel.toml duty_hot` on commit 2d2c072). The cause was the buffer's offset at 125 °C, which spread the duty by 1.00 points one
   sigma on its own (64 draws with mismatch on the buffer alone at the fast hot crossing) against 0.44
   points from biasgen, the ring and div2. The three corners (tt at 25 °C, ss at 125 °C, ff at -40 °C)
   never ran typical or fast transistors hot, and at those corners the 16-draw duty bench read 48.22
   to 51.36 % (CI run on commit c173433).
   Runs at the fast hot crossing with the full run's draws and the mismatch of one device group at a
   time gave one sigma of 0.745 points for the input pairs, 0.574 for the mirrors, 0.365 for the pa/pb
   inverters, 0.142 for the cross pair, 0.113 for the devices from qa and qb on, and 0.028 for the tails.
   Every other device kept its draw at 1e-6 of its sigma, so that the draws stayed those of the full run,
   which the bench itself has no option for. The sum of the groups' shifts from the nominal 49.85 %
   matched every draw of the full run within 0.13 points, and so predicted each sizing below from the
   shares scaled as 1/√fins.
   - Twice the fins in the first stage and in the inverters and cross pair, predicted least 48.12 %.
     Built (section 2), it read 48.340 to 51.518 % (one sigma 0.810 points) at the fast hot crossing and
     48.498 to 51.389 % (0.750 points) at the typical one (duty_hot bench on commit 9a069b1). The reading
     is 0.22 points over the prediction, because the nominal duty rose by 0.25 points to 50.10 %.
     The 20 more fins on each ring output raised the supply pushing, a pending row, from -0.532, -0.653
     and -0.820 GHz/V (osc bench on commit d933287) to -0.5557, -0.6642 and -0.8675 GHz/V at tt, ss and
     ff, within a tenth of each figure.
   - Three times the fins in the first stage, with the inverters and cross pair at twice, predicted
     48.40 %. A 64-draw study at the fast hot crossing read 48.629 to 51.316 % (one sigma 0.716 points),
     but the osc bench on the same netlist at ff read -0.9214 GHz/V, 12 % past the earlier pushing, so
     it was left out. That osc run was made outside signoff, where the built sizing reads the signoff
     run's -0.8675 GHz/V.
   - Four times in both, predicted 48.54 %, not built, since it loads the ring more again.
