# vctl window monitor notes

## 1. Design

vctl_mon compares vctl with two references that it makes from its own supply and reports, once every
ref_clk cycle, whether vctl lies below 0.20 V (lo) or above vdd - 0.20 V (hi). Both thresholds sit 50 mV
outside the control window of 0.25 V to vdd - 0.25 V (architecture, section 5), so that a loop locked
inside the window never trips them and a railed integrator always does (design review, R60). The ports
are listed below in subcircuit order.

| Port | Dir | Function |
|---|---|---|
| vctl | in | the loop's control voltage on C_1, which sees only the gates of two input devices |
| clk | in | ref_clk. Both outputs change only just after its rising edge |
| hi | out | high while vctl sampled at the last rising edge was above vdd - 0.20 V |
| lo | out | high while vctl sampled at the last rising edge was below 0.20 V, where the ring runs at its fastest |
| vdd, vss | | supply |

The references come from a string of five resistors between vdd and vss (40.5, 20, 20, 20 and 40 kΩ).
The kit has no resistor, so ideal resistors stand in for the poly resistor that a product process would
give, and they carry no mismatch in the bench. The taps give ref_hi and ref_lo near 5/7 and 2/7 of vdd,
and the two middle taps (vbp and vbn) bias the comparators' tails and second-stage loads. A ratio
follows the supply, so at 0.665 V and 0.735 V each reference lies 10 mV from its target, and this share
of every threshold error is fixed by the specification's supply range. The top resistor is 1.25 % long,
which lowers both references by 1.8 and 0.7 mV to centre the comparators' own offsets.

Each comparator is a continuous two-stage amplifier followed by an inverter and a TSPC flip-flop. The
hi comparator has an NMOS input pair with a PMOS mirror load and a PMOS common-source second stage, and
the lo comparator is its complement with a PMOS input pair, since vctl near 0.20 V lies below an NMOS
threshold. The second stage is half the size of the mirror diode and its load is a quarter of the tail,
so it carries its share of the tail current when the inputs balance and its output then sits in the
middle of its swing. No clocked node faces vctl or a reference, so the flip-flops' switching reaches
vctl only through two amplifier stages. Each flip-flop samples its inverter's output at the rising edge
of a buffered ref_clk, and the lo output takes one more inverter so that lo is high below the threshold.
The outputs are full CMOS levels that change 30 to 40 ps after a rising edge at the clk pin and hold
until the next, which the sequencer's synchroniser samples.

## 2. Sizes

The sizes below are those of the runs in section 4. Every device is a 20 nm lvt FinFET, and a stack is
a series of 20 nm devices with the same fin count.

| Devices | Function | Fins | Reason |
|---|---|---|---|
| MNH1, MNH2, MPL1, MPL2 | input pairs | 128 | the pair's share of the offset is 15 mV × √(2/128) = 1.9 mV sigma |
| MPH3, MPH4, MNL3, MNL4 | mirror loads, 2-stacks | 64 | the load's share of the offset, equal to the pair's in weak inversion |
| MPH5, MNL5 | second stages, 2-stacks | 32 | half the mirror diode, which halves its gate load on the first stage |
| MNHT, MPLT | tails, 4-stacks | 16 | about 9 µA at tt from the divider taps, so that the comparators keep up with the ramp at ss and -40 °C |
| MNH6, MPL6 | second-stage loads, 4-stacks | 4 | a quarter of the tail, to match the second stage |
| MPH7, MNH7, MPL7, MNL7 | inverters | 2 | restore full swing ahead of the flip-flops |
| MPHF, MNHF, MPLF, MNLF | TSPC flip-flops and output inverters | 2 | minimum logic, each output drives one flip-flop input |
| MPC1, MNC1, MPC2, MNC2 | clock buffer | 2, 4 | a small load on ref_clk, and 16 fins of flip-flop clock |

## 3. Bench

The vctl_mon bench (benches/vctl_mon.py, run by `signoff sim signoff/bausel.toml vctl_mon --corner C`)
drives the cell as pll.spice does. The IP's vdd comes through 1 Ω and 1 nH with 1 nF of decoupling,
ref_clk is a 250 MHz source with 20 ps edges behind 50 Ω, vctl is driven through 100 Ω onto C_1 (24 pF
to vdd, scaled by cap_scale), and each output carries 1 fF for the synchroniser's input and {cwire}.

Each of the seeds 1 to 16 runs one ramp with delvtrand of 15 mV / √nfin sigma on every FinFET of the
cell (with_mismatch in mismatch.py), as the bench's log states. The ramp holds 30 mV below 0.20 V for
two cycles, rises 5 mV a cycle to 30 mV above it, moves in two cycles to 30 mV below vdd - 0.20 V, holds
there two cycles and rises again at 5 mV a cycle to 30 mV above vdd - 0.20 V. At each rising clk edge
at the cell's pin, vctl is read, and the outputs are read 0.5 ns later and again just before the next
edge. Each output must sit within 10 % of vdd of a rail at both readings and may cross vdd/2 only within
0.5 ns of a rising edge.

The flip-flops' dynamic nodes start at vdd, the state of a low clk with vctl below both thresholds,
because they float at DC. Every clk edge is followed by breakpoints every 10 ps for 80 ps, and a run
that still loses its time step is repeated with breakpoints every 10 ps from 1 ns before the loss to
0.5 ns after it, three times at most (section 6). The ramp runs take a current tolerance (abstol) of
100 pA, under 1e-4 of any branch current in the cell, and a ramp run that takes over 120 s fails.

A threshold is the middle of the two vctl samples between which its flag changes. The flag must change
exactly once along its half of the ramp, with vctl rising across the change by at most 6 mV, and lo must
never be set above the window centre nor hi below it. The error is the threshold less 0.20 V (lo) or
less the IP's vdd at that sample minus 0.20 V (hi), and its bound is the error's magnitude plus half the
vctl step across the change (2.5 mV). low_mv and high_mv are the largest bounds over the seeds, and the
log gives every seed's signed error. Any failed run, missing seed or unread output fails the bench with
no figure.

The ramp's 5 mV a cycle is more than five times the slew that the integrating pump's largest current in the
corner crossings document (5.78 µA at ss) gives vctl on C_1, so the comparators' delay adds a few
millivolts to each threshold on a rising ramp, most at ss and -40 °C. The nominal cell at ss read
+1.85 mV (hi) and +0.84 mV (lo) beyond the divider's own error with a 1 mV ramp, against +3.1 and +1.6 mV
with a 2.5 mV ramp, on the cells before the top resistor was lengthened.

Kickback, leakage and power come from three runs without mismatch, 4 cycles each, with vctl held at
0.20 V, vdd/2 and vdd - 0.20 V through 100 Ω and no C_1. Kickback is the peak-to-peak charge that the
vctl pin exchanges with its source over the last three cycles, after the mean current is taken out. The
leakage is that mean current less the current of the 10 GΩ shunts on the two nodes between source and
pin. Power is the supply's mean over the same cycles. Each figure is the largest of the three runs.

## 4. Results

The table below gives the runs of `BAUSEL_JOBS=1 signoff sim signoff/bausel.toml vctl_mon --corner C
-j 1` on commit 0a9c37d, two at a time on a shared machine. The CPU time is vctl_mon_cpu_s, every ngspice
run of the bench, repeated runs included. Both threshold rows are met at every corner, and every run
stays inside the bench's 3 CPU-minutes (architecture, section 7).

| Corner | low_mv | high_mv | Lo errors over the seeds | Hi errors over the seeds | Repeated runs | CPU |
|---|---|---|---|---|---|---|
| tt | 7.00 | 12.00 | -0.50 to +4.50 mV | -0.51 to +9.50 mV | 4, in 3 seeds | 118.0 s |
| ss | 13.29 | 21.70 | -10.80 to -5.80 mV | +9.19 to +19.19 mV | 0 | 104.3 s |
| ff | 17.30 | 12.70 | +9.80 to +14.80 mV | -10.20 to -5.20 mV | 10, in 9 seeds | 145.3 s |

At ss the supply of 0.665 V puts ref_lo 10 mV low and ref_hi 10 mV high, and at ff the 0.735 V supply
does the reverse, which sets the sign of every seed's error there. The least margin is 3.3 mV, at the
hi threshold at ss. The crossings are in the corner crossings document, section 4.6.

The three corners ran again on commit 9258fd6, which only clears the ramp log before each attempt, and
gave the same figures. Their CPU times were 137.1 s (tt), 120.1 s (ss) and 163.2 s (ff), so the bench's
CPU time moves by about 15 % with the load on the machine, and ff keeps 17 s of its 3 CPU-minutes.

## 5. Kickback, leakage and power

The figures below come from the same runs.

| Corner | Kickback | Step on C_1 | Leakage into vctl | Power |
|---|---|---|---|---|
| tt | 0.022 aC | 0.9 nV | 0.0091 nA | 18.61 µW |
| ss (125 °C) | 0.014 aC | 0.6 nV | 0.0131 nA | 18.00 µW |
| ff | 0.034 aC | 1.4 nV | 0.0050 nA | 22.84 µW |

The leakage is gate current of the two input devices and flows out of the pin at the lo end. It is under
0.5 % of the 3 nA that architecture, section 5, allows everything on vctl at 125 °C. The kickback is at
the resolution of the run and moves vctl by nanovolts. Most of the power is the two comparators' tail
and second-stage currents, and 3.5 µW is the divider's.

## 6. Design failures

- Clocked comparators on the references. The first cell had StrongARM comparators with vctl and a
  divider tap on the two input gates. vctl sits on 24 pF and the tap on a few femtofarads, so the input
  pair's kickback moved only the tap. With a 16-fin pair and 128 fins of MOS capacitor on the tap, the
  lo threshold read +14.6 mV at tt without mismatch. A 64-fin pair moved both thresholds by over 100 mV
  with small tap capacitors, and with 2048 fins on the taps the runs lost their time step during
  regeneration. The fix is the continuous two-stage comparator of section 1, so that no clocked node
  faces vctl or a reference.
- Small second-stage loads. With one-fin 2-stacks as the second-stage loads, the hi threshold of one
  seed read 8.4 mV high with both 32- and 64-fin input pairs, so the input pair was not its cause. The
  tails and loads became 4-stacks of more fins, and all devices were then doubled, which brought the
  spread of the hi errors at ss to 8 mV over the 16 seeds.
- Delay against the ramp. A rising ramp reads both thresholds high by the comparators' delay. The
  second stages were halved to cut the first stage's load, and the divider's top resistor centres the
  static offsets that remain (section 3). With 8-fin tails the comparators still lagged a ramp of
  4 mV a cycle by 6 mV at ss and -40 °C, where the divider taps give the tails half their ss current.
  The cell without mismatch read +16.3 mV at the hi threshold there against +10.8 mV with a 1 mV ramp,
  and seed 7 read +24.3 mV (a bound of 26.3 mV), too near the end of the bench's 27 mV window for
  the lagging comparator to set hi before the ramp ended, so the bench stopped. The tails and
  second-stage loads were doubled, which brought the cell without mismatch to +12.3 mV there, and the
  window was widened so that a near miss still gives a figure.
- Lost time steps. ASAP7 through OSDI lost the time step (ngspice's "Timestep too small", even at
  1e-23 s) at steps of 30 ps and more, at the flip-flops' switching after clk edges and where a
  comparator's output crossed the next gate's threshold. In the failing state a TSPC stage node and the
  node below it sat at 0 V on either side of an NMOS whose gate was falling. The bench guards every clk
  edge with breakpoints every 10 ps for 80 ps, and repeats a run that still loses its step with
  breakpoints every 10 ps from 1 ns before the loss to 0.5 ns after it, which passed every case seen.
  A static master-slave flip-flop was tried in place of the TSPC and lost its step at the same
  crossings, and its operating point failed at one ff seed, so the TSPC was kept.
- Flip-flop start state. Seed 5 at ss stepped at the first clk edge for a minute, lost its step, and
  its repeat ran for over 4 minutes at the same edge, from the levels at which the operating point left
  the flip-flops' floating nodes. Started at vdd by an initial condition, the same run passed in
  seconds. The bench now fails any ramp run that takes over 120 s.
- Crawling steps. Seed 9 at tt then took 87 s to advance 20 ps while vctl crossed the lo threshold,
  though no node moved by 1 mV. With a current tolerance of 100 pA in place of 1 pA the run lost its
  step there at once instead, which the repeat with local breakpoints handles. With the 5 mV ramp of
  the runs in section 4 that seed ran through without a loss.

## 7. Not run

The cell was not run inside pll.spice, and no fault is planted on it. The threshold rows hold the bench's
own 16 seeds. The references' ratio error of a real resistor is not modelled.
