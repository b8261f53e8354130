# Bausel design notes

Each note records a failure met while the first loop was built, with its cause and its fix. The runs named
are the block benches in benches/ and the loop bench.

## 1. Operating point of the TSPC logic

The open-loop chain run stopped at its operating point with "timestep too small". The dynamic nodes of the
TSPC dividers and the phase detector have no DC path, so the operating point has no unique solution. Every
deck now carries `rshunt=1e10` (at most 70 pA a node), and the loop decks take the operating point with hold
high and div_rstb low, released at 0.10 ns and 0.20 ns, as the sequencer does after start-up.

## 2. Tight tolerances broke the operating point

With reltol=1e-4, vntol=1e-6 and abstol=1e-12 the same chain failed its operating point even with the
shunts in place. The loop decks use ngspice's default tolerances with a fixed largest step (1 ps on
transistors, 2 ps in the settling run).

## 3. Zero divider delay aborted the settling run

The behavioural divider delays its phase through a transmission line. With a delay of 0 the run aborted at
2.6 ps. The delay is now the divider delay measured in the trim run (63.7 ps at tt, modulo one output
period), which also places the behavioural fb_clk edge where the transistor divider puts it.

## 4. Repeated time points in waveform files

ngspice writes a breakpoint's time twice, which the edge measurement rightly refused as time that does not
increase. The waveform reader keeps the later row of each repeated time and fails if time runs backwards.

## 5. Settling run with 10 ps steps

A settling run with a 10 ps largest step stopped with "timestep too small" just after hold was released.
The settling run keeps a 2 ps step.

## 6. First loop was underdamped

The first settling run at tt corrected 13 % of the phase error a cycle, where the sampled design asks for
about 25 %, and overshot by 10 ps before a slow tail. The proportional pump was sized from a guessed gain.
Its feeder, mirror, copy, trim and steering devices were scaled by 1.9 from the fitted vbp gain, after
which the settling run corrected 26 % a cycle and overshot by 3.3 ps.

## 7. Block design failures

The block benches met these failures on the way.

| Block | Failure | Cause | Fix |
|---|---|---|---|
| pump | one-sided 1 ns pulses drove the offset trim to the rail | the trim amplifier had no dominant pole | the trim node carries 3 pF (int) and 2 pF (prop), scaled by cap_scale, with a 1.5 µA amplifier tail |
| pump | 3.4 % and 5.3 % up/dn mismatch at ss, window top | the trim amplifier output sat at its floor and the switches dropped 50 mV | larger trim devices and switches, longer amplifier loads |
| pfd | no operating point | TSPC nodes float at DC | benches start with hold high |
| div2, buffer | "timestep too small" at 2 to 10 ps steps | sharp converter edges | the block benches retry at half the step, and the loop runs at 1 ps |
| divp | stage-3 dip to 0.31 V when a flip-flop holds a high at ff | weak evaluate devices | two-fin evaluate devices, and only static copies are read |
| buffer | 48.2 % duty into 20 fF | slow rise of a 9/9-fin driver | an 8-fin taper and a 34P/28N driver |
| buffer | 0.9 % duty sigma under mismatch | 4-fin converters | 10-fin converters |
