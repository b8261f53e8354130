# Pump and start-up notes

## 1. Pump pair

Both pumps are mirrored from pref, the pump's copy of the ring stage's tail current at the selected band.
pump_int sinks I_i from vctl through a 19/12 mirror of its feed (the sink MN12 against the diode MN11), and
sources it through a fixed share from pref at about half the sink and a trim share whose gate (trim_int) the
trim amplifier sets so that the replica node rep_int sits at vctl. The sink's fin count is the integral
gain's designed ratio (section 6). pump_prop is built of 15 repeated legs, each a 2-fin sink from the 10-fin
diode nref_prop, a 1-fin fixed source from pref and a 1-fin trim source. The fixed source carries half of a
leg's sink current, so the trim gate sits near pref at every corner. I_p scales with the leg count and
nothing else needs to change, because the feed, the diode and the preset replica work per leg. The up and
dn switches of pump_prop keep the 16 fins of the 5-leg pump.

Every device longer than 20 nm is a series stack of 20 nm gates, and the stack's middle node is named
after the device (mn12_mid). Middle nodes carry no wire load, since a stack shares its diffusion.

The pump figures at the loop's bias follow in this table. They are from benches/pump.py and benches/pfd.py
at tt, with vbn from biasgen at band 4 and vctl 0.354 V. The 5-leg column was run before the junction terms
and the stacks of biasgen and vco_cell. The 12-leg column was run before pump_prop went to 15 legs (pfd
bench before the last change to the hold switch, which it does not see). Section 6.5 gives the pump as it
stands.

| Figure | 5 legs | 12 legs |
|---|---|---|
| I_i, mean of up and dn | 4.56 µA | 4.64 µA |
| I_p, mean of up and dn | 12.1 µA | 29.3 µA |
| pump_int up/dn mismatch, worst window end | 0.11 % | 0.14 % |
| pump_prop up/dn mismatch, worst window end | 0.35 % | 0.31 % |
| net pulse at zero skew with the pfd driving, int / prop | -3.4 ps / -5.7 ps | -8.0 ps / +0.3 ps |
| pump power at zero skew | 37.3 µW | 49.8 µW |
| hold settling of C_1 from either rail (pump bench) | 34.5 ns | 17.4 ns |
| vctl leakage with hold low, worst of three points | 0.048 nA | 0.088 nA |
| pfd reset pulse | 31.5 ps | 39.0 ps |
| up and dn pulses under hold, 10 cycles | 0 | 0 |

The net pulse of the 5-leg column was taken 8 to 16 ns after hold fell, which with the trim preset is
inside the trims' settling after release. The pump in the net charge run therefore now starts from its own
operating point with hold low, and only the pfd is released from hold. The -8.0 ps of pump_int is larger
than the 5 ps that the static error budget gives the pump pair. Its cause has not been traced.

## 2. Trim preset under hold

The trim amplifiers run on about 0.4 µA and drive 3 pF (trim_int) and 2 pF (trim_prop), so from a rail they
slew at about 0.15 mV/ns and take 1.5 to 1.9 µs to settle. While hold is high, each trim node is therefore
connected to a replica of its own balance. The replica is a fixed share from pref, a trim share wired as a
diode and a sink, all scaled up from the pump (16 times for pump_int, 48 legs for pump_prop), so its diode
voltage is the trim gate voltage at which source and sink currents are equal. The scale sets both the pull
down from the upper rail (k times the sink current) and the small-signal pull, k times the trim device's
g_m. The diode is a little wider than k times the trim device (18 times, 50 legs) to make up for its lower
drain voltage. With the 11/12 pump_int and a 24 times replica (diode 27 times) this left the preset within
1.2 mV of the trim loop's own value at tt, ss and ff (operating points at vctl = vdd/2, band 4).

When hold falls, the replica's sink and its diode and fixed share are switched off and the replica node is
parked at vss. The preset switch is a PMOS alone, so that with the replica parked it sits with its gate
0.28 V beyond its source and leaks at most 1.4 nA at ss. A transmission gate was tried first. Its PMOS had
zero gate drive once the replica node floated to vdd, leaked 0.34 µA at ss and pulled the trim amplifier
out of its range.

After release the trim loop settles without ringing, on a run of biasgen and the pump with the pumps idle,
C_1 to vdd and 1 pF at vbp. At tt each trim moves by at most 1.5 mV and settles within about 150 ns. At ss
the opening preset switches kick trim_int by 2.1 mV and trim_prop by 3.4 mV, and the loop brings both back
within 1 mV of their final values in about 200 ns.

## 3. Hold switch and centre generator

Under hold, vctl is tied through MN56 and MP56 to the centre node, which MN51 and MN52 hold at vdd/2. At ss
the generator's output resistance with 40 fins a side was 439 Ω, which with 26.4 pF gave an 11.6 ns time
constant and left vctl still moving at the end of a 70 ns start. With 80 fins a side it is 219 Ω. The
generator draws 0.48 mA at tt and 0.35 mA at ss while hold is high, and nothing after.

After hold, MN55 parks the centre node at vbp, which biasgen's half-buffer holds within a few tenths of a
millivolt of vctl, so that the 80-fin hold switch sits at almost zero drain voltage. The centre node was
parked at rep_int before. At ss the lower half (MN52, gate at vss) leaks 0.15 µA, and through rep_int the
trim loop turned that into a steady 0.15 µA error of pump_int at vctl. Against an I_i of about 4.5 µA the
loop would cancel it with a net pulse of roughly 130 ps a cycle (an estimate from the current ratio, not a
loop run). In vbp it shifts the half-buffer's output by about 0.2 mV.

## 4. Start-up bench

benches/startup.py runs biasgen, the ring, the pfd and the pump with C_1 (24 pF times cap_scale, vctl to
vdd). en rises at 1 ns through 1 kΩ with a 20 ps edge, hold is high throughout, and ref and fb run at
250 MHz with fb 200 ps late, so that any pfd pulse under hold would show. vctl and both trim nodes start at
0 V in one run and at vdd in the other. The final values come from an operating point of the same circuit
with en high.

The judged signals are vctl, trim_int, trim_prop and the supply currents of biasgen and of the pump.
settled_ns is the latest time, over both runs, at which any of them enters 1 % of its final value and
stays there, counted from en rising. A judged signal that ends outside its band, or still drifts by more
than 0.1 % over its last 10 ns (the slope of a least-squares line, so that ring ripple does not count),
has not settled within the run, and settled_ns is then printed as the run's span of 70 ns, a lower bound
that fails the 64 ns row. A missing or garbled waveform fails the bench.

The starts run at a 20 ps largest step. At tt a 10 ps step gave settled_ns of 45.156 ns in 245 CPU-seconds
and 20 ps gave 45.154 ns in 149 CPU-seconds, and no printed settling time moved by more than 0.25 ns.
hold_settle_ns is the settling of vctl alone, counted from the start of the run, when hold is already high.
hold_pulses counts up and dn pulses crossing vdd/2 over both runs (17 reference cycles each). leak_na is
the largest current into vctl with hold low, en high and both pumps idle, at 0.25 V, vdd/2 and vdd - 0.25 V.

div2 and the buffer are not connected to the ring in this bench. At any largest step above 2 ps their
converters stop the run with 'Timestep too small' (the same fault that run_retrying works round in the
block benches), and the bench judges bias nodes only. With them at a 2 ps step, the first start had run
for 3.5 CPU-minutes without finishing, against 3 CPU-minutes a corner in the budget.

## 5. Results

The figures of the start-up bench follow in this table, from `signoff sim signoff/bausel.toml startup
--corner tt` (then ss and ff) on the merged leaf cells. CPU time is the bench's own ngspice time, an
operating point, two 71 ns starts and the leakage points.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| settled_ns | at most 64 | 31.2 | 41.6 | 20.6 |
| slowest signal | | trim_int, upper rail | trim_int, upper rail | trim_int, upper rail |
| hold_settle_ns | at most 64 | 17.1 | 28.0 | 10.3 |
| hold_pulses over 17 cycles | 0 | 0 | 0 | 0 |
| leak_na | at most 3 | 0.073 | 0.332 | 0.155 |
| CPU time | 3 minutes | 139 s | 133 s | 149 s |

With the trim preset switch of pump_int drained into an unconnected net (tests/faults/trim_preset_open.patch),
the same run at tt ends with trim_int 64 % from its final value from either rail and still moving by 2.1 %
over the last 10 ns, and settled_ns reads 70 ns, which misses the row.

Before the preset, with the trim amplifiers alone, trim_int and trim_prop started from the low rail
reached 0.148 V and 0.175 V of their 0.4255 V and 0.3798 V after 70 ns at tt (the first start-up run,
without the ring).

## 6. Integral pump ratio

### 6.1 Cause

The model bench's lock time at ss was 2496 ns at N = 10, with pump_int at 11/12 of its feed and pump_prop
at 15 legs (clean-clone CI run of commit 80f5df4). The search leaves band 3 5.8 % fast, the proportional
path holds that as about 0.5 ns of phase error, and vctl closes it on a tail whose time constant is near
ω_c / ω_n², about 415 ns at ζ = 2.5. More integral current shortens the tail. The peaking at ff, N = 10,
where ζ is lowest, and the bandwidth at tt, N = 20, bound how far the two pumps can be moved.

### 6.2 Scaling study

Both pumps are mirrored from the selected band's tail, so a change of one mirror ratio scales that pump's
current by the same factor at every corner and N. model/bausel/pumpscale.py scales I_i and I_p in each
corner fit, leaves k_p, K_VCO and R as measured, runs the sampled model at N = 10 and 20 and lockrun at
N = 10 to 20, and prints the smallest margin of any bandwidth or peaking row to its limit, as a share of
that limit. Its command line is

    PYTHONPATH=model python3 -m bausel.pumpscale TT_LOG SS_LOG FF_LOG --int 1.636 --prop 0.933 --lock

with the model bench logs (or fit files) of the three corners.

The study on the fits of the CI run above gave the figures in the next table. Scales are against the
11/12 sink and 15 legs, and lock times are the worst over N.

| pump_int sink | pump_prop legs | lock time tt / ss / ff | smallest margin |
|---|---|---|---|
| 11/12 | 15 | 1576 / 2496 / 1132 ns | 4.4 % (tt, bw_n20) |
| 17/12 | 14 | 1164 / 1720 / 1016 ns | 7.9 % (tt, bw_n20) |
| 18/12 | 14 | 1128 / 1652 / 1016 ns | 7.3 % (tt, bw_n20) |
| 1.6 times 11/12 | 15 | 1180 / 1748 / 1016 ns | 0.6 % (tt, bw_n20) |

The 18/12 sink with 14 legs was built first (commit 3396724). On the pump bench at tt it gave I_i of
7.58 µA against 4.63 µA (1.635 times) and I_p of 34.15 µA against 36.57 µA.

### 6.3 After the ring's re-centring

The smaller load capacitors of vco_cell moved 5.0 GHz into band 6 and 2.5 GHz into band 1 at tt. The model
bench on the 18/12, 14-leg pump then gave the rows in the next table (`signoff sim signoff/bausel.toml
model` at each corner on commit 44ad689, which merged the ring's change). The ff run's last rows were not
kept, so its lock time is lockrun's on the fit that the run printed.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_n10_mhz | 9.66 | 10.21 | 9.83 | 10 to 17 |
| bw_n20_mhz | 14.70 | 12.73 | 14.14 | 10 to 17 |
| peak_n10_db | 0.95 | 0.59 | 1.52 | at most 1.5 |
| peak_n20_db | 0.76 | 0.60 | 1.25 | at most 1.5 |
| lock_time_ns | 1016 | 1384 | 1016 | at most 2000 |

ω_c at N = 10 fell to 0.66 of its value at N = 20 at tt (0.78 at ss, 0.69 at ff), because k_p at band 1
is 0.55 of its value at band 6. The bandwidths at N = 10 and 20 therefore span most of the 10 to 17 MHz
window at tt, and scaling the pumps can only centre them. The study on these three fits gave the next
table (legs and sinks as built, lock time worst over N and corners).

| pump_int sink | pump_prop legs | smallest margin | lock time at ss |
|---|---|---|---|
| 18/12 | 14 | -3.4 % (tt, bw_n10) | 1384 ns |
| 18/12 | 15 | 2.9 % (tt, bw_n10) | 1436 ns |
| 19/12 | 15 | 3.6 % (tt, bw_n10) | 1384 ns |
| 13/12 | 16 | 3.1 % (ff, bw_n10) | 1860 ns |

The 19/12 sink with 15 legs is built. A margin above about 4 % at every corner needs ω_c to be held over
N, which the pump ratios cannot do while both pumps follow the band's tail.

### 6.4 Circuit

The sink MN12 has 19 fins against the 12-fin diode MN11, so the diode's current density, and with it the
tails of both trim amplifiers, is unchanged. The fixed source MP12 has 3 fins (0.47 of the sink) and the
trim source MP13 8 fins, which carry the rest at about the current a fin of the 11/12 pump's 4-fin trim
source, so trim_int sits within 1.6 mV of its earlier voltage. The trim preset replica is 16 times the new
pump (MP18 48 fins, MN18 304, and the diode MP19 144, which is 18 times MP13), so its current stays within
15 % of the 24 times replica of the 11/12 pump. Operating points of biasgen and the pump with hold high
and low, at bands 0, 4 and 7, both window ends and the centre, put the preset within 4.8 mV of the trim
loop's own trim_int at tt, ss and ff, against 6.5 mV with the 11/12 pump (a scratch deck built from the
pump bench's biasgen section, not kept in the tree). At ff the upper window end was taken at 0.484 V,
because ngspice found no operating point with hold high at band 0 and 0.485 V, while 0.484 V and band 1
at 0.485 V solved.

### 6.5 Results

Every run in this section was made on the cells of commit bd2dc18. The pump bench at tt
(`BAUSEL_CORNER=tt python3 benches/pump.py`, 88 CPU-seconds) gave the figures below for the built pump.

| Figure | 11/12, 15 legs | 19/12, 15 legs |
|---|---|---|
| I_i, mean of up and dn | 4.63 µA | 8.00 µA |
| I_p, mean of up and dn | 36.57 µA | 36.57 µA |
| pump_int up/dn mismatch, worst window end | 0.14 % | 0.14 % |
| pump_prop up/dn mismatch, worst window end | 0.30 % | 0.30 % |
| net pulse at zero skew with the pfd driving, int / prop | -7.96 ps / +1.42 ps | -2.01 ps / +1.43 ps |
| pump power at zero skew | 54.9 µW | 57.3 µW |
| hold settling of C_1 from either rail | 17.35 ns | 17.35 ns |
| vctl leakage with hold low | 0.088 nA | 0.088 nA |

The 11/12 column was run on commit 806a061. The net pulse of pump_int is now inside the 5 ps that the
static error budget gives the pump pair, because the same charge offset is divided by a larger current.

The start-up bench at ss (`BAUSEL_CORNER=ss python3 benches/startup.py`, 140 CPU-seconds in ngspice, on
the merged ring) gave settled_ns of 37.6 ns against 41.6 ns before, with i_pump from the upper rail the
slowest signal, hold_settle_ns 28.0 ns, no pulse under hold and leak_na 0.318 nA.

The model bench at each corner on the built pump gave the rows in the next table (`signoff sim
signoff/bausel.toml model --corner CORNER`, two at once).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_n10_mhz | 10.31 | 10.98 | 10.42 | 10 to 17 |
| bw_n20_mhz | 15.81 | 13.67 | 15.09 | 10 to 17 |
| peak_n10_db | 0.89 | 0.55 | 1.43 | at most 1.5 |
| peak_n20_db | 0.71 | 0.57 | 1.18 | at most 1.5 |
| lock_time_ns, worst over N | 1016 | 1392 | 1016 | at most 2000 |
| rj_ps (estimate) | 5.09 | 5.79 | 4.35 | at most 4 at tt |
| rj parts: ring, biasgen, pump_int, pump_prop (ps) | 1.69, 4.41, 1.86, 0.34 | 2.01, 5.17, 1.63, 0.37 | 1.58, 3.56, 1.91, 0.25 | |
| dj_ps | 47.3 | 52.7 | 72.9 | stretch at most 3 |
| pump_int part of dj_ps | 3.70 | 3.23 | 3.41 | |
| CPU of the bench | 883 s | 951 s | 1009 s | 600 s (budget line) |

The smallest margin is at tt, N = 10 (3.1 %), and the peaking at ff, N = 10, is 4.8 % under its limit.
The lock time at ss is set by N = 10 in band 2. pump_int's supply sensitivity doubled with its current
(387 µA/V at tt against 186 µA/V in the CI run of section 6.1), which adds about 2 ps to dj_ps, whose ring and biasgen part is 34 to
64 ps.

After biasgen's amplifier went to sixteen times its current and the model bench took a 2 ps kick step,
the same pump gave the rows in the next table (`signoff sim signoff/bausel.toml model --corner CORNER`,
three at once, on commit e01e344, which merged those changes).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_n10_mhz | 10.37 | 10.98 | 10.40 | 10 to 17 |
| bw_n20_mhz | 15.80 | 13.66 | 15.11 | 10 to 17 |
| peak_n10_db | 0.88 | 0.55 | 1.43 | at most 1.5 |
| peak_n20_db | 0.71 | 0.57 | 1.18 | at most 1.5 |
| lock_time_ns, worst over N | 1040 | 1380 | 1016 | at most 2000 |
| rj_ps (estimate) | 3.73 | 3.84 | 3.42 | at most 4 at tt |
| rj parts: ring, biasgen, pump_int, pump_prop (ps) | 1.69, 2.73, 1.87, 0.34 | 2.09, 2.74, 1.64, 0.37 | 1.57, 2.34, 1.92, 0.25 | |
| dj_ps | 51.7 | 56.9 | 76.4 | stretch at most 3 |
| pump_int part of dj_ps | 3.73 | 3.26 | 3.43 | |
| CPU of the bench | 641 s | 651 s | 648 s | 600 s (budget line) |

On the same commit the pump bench at tt gave the figures of the table above within 0.01 µA and 0.01 ps,
and the start-up bench at ss gave settled_ns of 37.7 ns (i_pump from the upper rail the slowest signal,
190 CPU-seconds in ngspice) and leak_na 0.260 nA.

## 7. Design failures met

- The start-up deck stopped at 50 ps with 'Timestep too small' at a 10 ps largest step, blamed on node
  en. The cause was div2 and the buffer on the ring, which fail the same way at any step above 2 ps. They
  were taken out of the bench.
- A trim preset through a transmission gate leaked 0.34 µA into each trim node at ss once hold fell,
  because the replica node floated to vdd and left the PMOS half at zero gate drive. The replica is now
  switched off and parked at vss after hold, and the switch is a PMOS alone.
- A preset replica at 8 times the pump with an 8-fin switch left both trims unsettled after 70 ns. From
  the upper rail it slewed at about 3 mV/ns, because its pull down is its sink current, and near its end
  it settled with a time constant near 10 ns. The scale went to 24 and the preset switch to 32 fins.
- vctl at ss settled to 1 % only at 55 ns and still moved by 0.3 % over the last 10 ns, with every bias
  current behind it. The centre generator and the hold switch went from 40 to 80 fins a side.
- The centre generator's leakage reached rep_int through MN55 and offset pump_int by 0.15 µA at ss, which
  neither the start-up nor the pump bench's leakage figure can see, since both measure vctl. MN55 now parks
  the centre at vbp.
- With pump_int at 18/12 and pump_prop at 14 legs, the model rows after the ring's re-centring fell to
  9.66 MHz (tt) and 9.83 MHz (ff) at N = 10, and the peaking at ff, N = 10, rose to 1.52 dB. k_p in the
  N = 10 band fell to 0.55 of its value in the N = 20 band at tt, so ω_c at N = 10 is only 0.66 to 0.78 of
  its value at N = 20. pump_prop went back to 15 legs and the sink to 19/12, which centres the rows but
  leaves about 4 % of margin.

## 10. Matched, band-fed pump (not kept)

A matched pump was built and run at commit 2dcaf9d. Its reference legs and mirrors were widened (the
mirrors run in weak inversion, so fins gave more than stacks), the wide sinks were cascoded on vbn, the trim
capacitors returned to vdd, pump_int's trim pair grew from 2 to 16 fins, and both pumps took an extra feed in
bands 0 to 3. The spe bench on commit 885a724 read the figures in the table below.

| Figure | tt | ss | ff |
|---|---|---|---|
| error_ps, worst seed | 7.91 ps | 10.44 ps | 7.76 ps |
| mean plus three sigma | 12.34 ps | 15.20 ps | 11.48 ps |
| I_i and I_p sigma | 5.53, 3.95 % | 3.83, 2.94 % | 7.14, 5.07 % |
| bandwidth over the seeds, N = 10 and 20 | 12.15 to 15.89 MHz | 13.08 to 15.38 MHz | 11.31 to 15.17 MHz |
| peaking, worst seed | 0.77 dB | 0.54 dB | 1.33 dB |

biasgen alone spreads both currents by about 3.4 % (tt, N = 10, 32 seeds), so the 2.5 % line for I_p
cannot be met from inside the pump. The model rows held at tt, ss and ff with it (bandwidth 11.91 to
14.75 MHz at tt, clean-clone CI run on commit c4fd85f), and the trims' supply slopes fell to 2.3 and
12.9 µA/V at tt. In the same CI run the loop bench's settling run at ss did not settle: its tail did not
decay (ratio 1.0054 a step) and vctl still moved by 7 µV a cycle at its end. The loop bench had not been run
on this pump before, so the pump was taken out of the tree and the earlier pump stands. Its cause (a trim
still slewing at ss, or the slower integral pole at ζ 1.83) was traced later to the bench (section 11).

## 11. Matched pump, second attempt (not kept)

The matched pump of section 10 was restored on a branch (commits 7020f52 to 1219d4c) together with its spe
bench part. The loop bench's failure at ss came from the bench, not the pump: the settling run preset vctl
and vbp in absolute volts against the trim run's vdd, while its operating point, taken with hold high,
left vdd 1.5 mV lower, so vdd - vctl started 1.16 mV off its lock value (about 19 ps of divider phase a
cycle at ss). On that branch the settling run presets vdd with vctl and vbp. The same preset with the
earlier pump (this tree, loop bench at tt, ss and ff and ss at -40 °C) settled at ss in 68 ns and at ff in
120 ns, but at tt it was released 0.93 mV off its settled vctl - vdd, its tail was still at -9.8 ps at cycle
60, and the transistor run then drifted 2.38 ps across its spur window, over the 2 ps of lock_drift. At
slow cold it still failed (error +37.7 ps at cycle 12 and +8.9 ps at cycle 60). The preset was therefore
not kept, and the release offset that it leaves at tt and ff, about 0.6 mV of it from the hold switch's
release, is open.

With that preset the matched pump's loop settled at every corner (152, 84 and 140 ns at tt, ss and ff, loop
bench on commit 5cc209e), and the spe bench met bandwidth_mismatch_low and _high and peaking_mismatch at
every corner (11.31 to 15.89 MHz, at most 1.33 dB). It broke kp_agreement, which the earlier pump meets:
the transistor run's correction a cycle read 20.8, 8.5 and 13.2 % below the model's I_p k_p / (N f_REF)
against at most 10 %. In the bench's 100 ps kick the matched pump_prop delivered only 78.5, 86.4 and 77.7 %
of its steady current times the pulse width, against 100 to 104 % for the earlier pump, because its pulse
current turns on about 10 ps later and settles lower. The model and the seed loops take the steady current,
so for this pump they overstate ω_c at N = 20 by 9 to 21 %, and the bandwidth margins above are optimistic
by as much. The pump was therefore not kept. A third attempt must speed up pump_prop's switching edge, or
take the pulse charge in place of the steady current in the model, before the seed rows can count.
