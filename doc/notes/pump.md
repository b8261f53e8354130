# Pump and start-up notes

## 1. Pump pair

Both pumps are mirrored from pref, the pump's copy of the ring stage's tail current at the selected band.
pump_int sinks I_i from vctl through an 11/12 mirror of its feed, and sources it through a fixed share from
pref and a trim share whose gate (trim_int) the trim amplifier sets so that the replica node rep_int sits
at vctl. pump_prop is built of repeated legs, each a 2-fin sink from the 10-fin diode nref_prop, a 1-fin
fixed source from pref and a 1-fin trim source. The fixed source carries half of a leg's sink current, so
the trim gate sits near pref at every corner. I_p scales with the leg count and nothing else needs to
change, because the feed, the diode and the preset replica work per leg. The up and dn switches of
pump_prop (16 fins) are sized for up to sixteen legs.

Every device longer than 20 nm is a series stack of 20 nm gates, and the stack's middle node is named
after the device (mn12_mid). Middle nodes carry no wire load, since a stack shares its diffusion.

The pump figures at the loop's bias follow in this table. They are from benches/pump.py and benches/pfd.py
at tt, with vbn from biasgen at band 4 and vctl 0.354 V.

| Figure | 5 legs | 12 legs |
|---|---|---|
| I_i, mean of up and dn | 4.56 µA | see section 4 |
| I_p, mean of up and dn | 12.1 µA | see section 4 |
| pump_int up/dn mismatch, worst window end | 0.11 % | |
| pump_prop up/dn mismatch, worst window end | 0.35 % | |
| pfd reset pulse | 31.5 ps | |
| pfd and pump net pulse at zero skew, int / prop | -3.4 ps / -5.7 ps | |

## 2. Trim preset under hold

The trim amplifiers run on about 0.4 µA and drive 3 pF (trim_int) and 2 pF (trim_prop), so from a rail they
slew at about 0.15 mV/ns and take 1.5 to 1.9 µs to settle. While hold is high, each trim node is therefore
connected to a replica of its own balance. The replica is a fixed share from pref, a trim share wired as a
diode and a sink, all scaled up from the pump (24 times for pump_int, 24 legs for pump_prop), so its diode
voltage is the trim gate voltage at which source and sink currents are equal. The scale sets both the pull
down from the upper rail (k times the sink current) and the small-signal pull, k times the trim device's
g_m. The diode is a little wider than k times the trim device (26 times, 25 legs) to make up for its lower
drain voltage, which leaves the preset within 1 mV of the trim loop's own value at tt, ss and ff.

When hold falls, the replica's sink and its diode and fixed share are switched off and the replica node is
parked at vss. The preset switch is a PMOS alone, so that with the replica parked it sits with its gate
0.28 V beyond its source and leaks about 1.6 nA at ss. A transmission gate was tried first: its PMOS had
zero gate drive once the replica node floated to vdd, leaked 0.34 µA at ss and pulled the trim amplifier
out of its range.

After release the trim loop moves each trim by at most 1.5 mV and settles within about 150 ns, without
ringing, on a run of biasgen and the pump with the pumps idle, C_1 to vdd and 1 pF at vbp.

## 3. Start-up bench

benches/startup.py runs biasgen, the ring, the pfd and the pump with C_1 (24 pF times cap_scale, vctl to
vdd). en rises at 1 ns through 1 kΩ with a 20 ps edge, hold is high throughout, and ref and fb run at
250 MHz with fb 200 ps late, so that any pfd pulse under hold would show. vctl and both trim nodes start at
0 V in one run and at vdd in the other. The final values come from an operating point of the same circuit
with en high.

The judged signals are vctl, trim_int, trim_prop and the supply currents of biasgen and of the pump.
settled_ns is the latest time, over both runs, at which any of them enters 1 % of its final value and
stays there, counted from en rising. A run in which any judged signal still drifts by more than 0.1 % over
its last 10 ns (the slope of a least-squares line, so that ring ripple does not count) fails the bench.
hold_settle_ns is the settling of vctl alone, counted from the start of the run, when hold is already high.
hold_pulses counts up and dn pulses crossing vdd/2 over both runs (17 reference cycles each). leak_na is
the largest current into vctl with hold low, en high and both pumps idle, at 0.25 V, vdd/2 and vdd - 0.25 V.

div2 and the buffer are not connected to the ring in this bench. At any largest step above 2 ps their
converters stop the run with 'Timestep too small' (the same fault that run_retrying works round in the
block benches), and the bench judges bias nodes only. With them at a 2 ps step, the first start had run
for 3.5 CPU-minutes without finishing, against 3 CPU-minutes a corner in the budget.

## 4. Results

The figures of the start-up bench follow in this table, from `signoff sim signoff/bausel.toml startup`.

| Figure | tt | ss | ff |
|---|---|---|---|
| settled_ns | | | |
| hold_settle_ns | | | |
| hold_pulses | | | |
| leak_na | | | |
| CPU time | | | |

## 5. Design failures met

- The start-up deck stopped at 50 ps with 'Timestep too small' at a 10 ps largest step, blamed on node
  en. The cause was div2 and the buffer on the ring, which fail the same way at any step above 2 ps. They
  were taken out of the bench.
- A trim preset through a transmission gate leaked 0.34 µA into each trim node at ss once hold fell,
  because the replica node floated to vdd and left the PMOS half at zero gate drive. The replica is now
  switched off and parked at vss after hold, and the switch is a PMOS alone.
- A preset replica at 8 times the pump with an 8-fin switch left both trims unsettled after 70 ns. From
  the upper rail it slewed at about 3 mV/ns, because its pull down is its sink current, and near its end
  it settled with a time constant near 10 ns. The scale went to 24 and the preset switch to 32 fins.
