# Pump and start-up notes

## 1. Pump pair

Both pumps are mirrored from pref, the pump's copy of the ring stage's tail current at the selected band.
The band legs are 4-stacks with eight times the fins of the first 2-stack legs, so pref carries four times
its first current, and the diode MP1 (256 fins) runs at a quarter of its first density. pump_int sinks I_i from
vctl through MN12 (304 fins) against the diode MN11 (1536 fins), fed from pref by MP11 and, in bands 0 to
3, by MP25 as well. It sources I_i through a fixed share from pref (MP12) and a trim share whose gate
(trim_int) the trim amplifier sets so that the replica node rep_int sits at vctl. pump_prop is built of
five repeated legs, each a 96-fin sink from the diode nref_prop, a 12-fin fixed source from pref and a
3-fin trim source, and its feed is MP31 with MP45 in bands 0 to 3. I_p scales with the leg count and with
the feed, because the diode and the preset replica work per leg. Each sink reaches its output switches
through a cascode on vbn (MN9 and MN30). The up and dn switches of pump_prop keep the
16 fins of the 5-leg pump. Section 7 gives the reasons for the sizes, section 8 the band feeds and section 9 the results.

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

pump_int's replica sink MN18 hangs on its own diode MN27, fed from pref by copies of MP11 and MP25 (MP27
and MP28, with the band switch MP29), at sixteen times the density of nref_int. Section 9 gives the reason.
MN18 is 312 fins against the 3.167 times MN27's 96 fins that the ratio gives, because MN18 sees no cascode
while the pump's sink does. With it the source current 2 ns after hold falls is within 1.2 %, 4.8 % and
0.8 % of the sink current at tt, ss and ff (blocks.loop_gains at the N = 10 operating point of each corner).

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

## 7. Matching under mismatch

Architecture section 5 allows I_p a spread of 2.5 % and I_i 4 % (one sigma over the seeds). The first pump
spread by 11 to 20 %. A DC study (scratch operating points of biasgen and the pump at the locked vctl, pumps
idle, delvtrand of 15 mV / √nfin on every FinFET, mismatch kept on one device group at a time, 32 seeds)
found the shares at tt, N = 10 (band 1) that the next table lists.

| Group | First size | I_i spread | I_p spread |
|---|---|---|---|
| base leg MN1 | 4 fins, 2 x 20 nm | 6.3 % | 6.3 % |
| 1x leg MN2 | 1 fin, 2 x 20 nm | 2.9 % | 2.9 % |
| reference diode MP1 | 16 fins | 3.3 % (16 seeds) | 3.3 % (16 seeds) |
| pump_int feed MP11 | 4 fins | 7.3 % | |
| pump_int diode MN11 | 12 fins | 8.5 % | |
| pump_int sink MN12 | 19 fins | 5.9 % | |
| pump_prop feed MP31 | 10 fins | | 4.7 % |
| pump_prop diode MN31 | 10 fins | | 9.0 % |
| pump_prop leg sinks MN32 | 15 legs of 2 fins | | 5.2 % |
| biasgen (every device) | | 2.4 % (16 seeds) | 2.4 % (16 seeds) |

The mirrors run in weak inversion (g_m / I near 28 /V at tt and 38 /V at -40 °C), so their spread falls
as one over the root of the fin count at any current, and wider devices cost neither current nor run
time. With MN11 and MN12 widened together and the rest nominal, MN12's own share fell from 5.9 % to 3.55 %
at four times the fins and 2.63 % at eight times, while a 4-stack at twice the fins (the same area) gave
4.07 %. The mirrors were therefore widened, not lengthened. The band legs share vbn with the ring's tail
in moderate inversion, where a longer stack does help. Their share went from 7.0 % to 3.5 % at four times
the fins, 3.3 % as 4-stacks at twice the fins and 1.6 % as 4-stacks at eight times the fins, which is
built (pref at four times its first current).

The sizes that were built follow in this table. Each current mirror's fins are scaled with its feed, so
the pump currents in bands 0 to 3 stay near their first values (section 8). pump_prop's 15 legs became
five legs of three first legs each, which gives the same currents and the same spread with 60 fewer
devices, because the zero-skew runs of the spe bench had grown to 9.3 CPU-minutes a corner.

| Device | First | Built | Current |
|---|---|---|---|
| MN1 to MN4 (legs) | 4, 1, 2, 4 fins, 2 x 20 nm | 32, 8, 16, 32 fins, 4 x 20 nm | 4 x |
| MN5 to MN8 (band switches) | 8, 2, 4, 8 fins | 32, 8, 16, 32 fins | 4 x |
| MP1 (reference diode) | 16 fins | 256 fins | 4 x |
| MP11 + MP25 (pump_int feed) | 4 fins | 100 + 25 fins | about 8 x |
| MN11 (pump_int diode) | 12 fins | 1536 fins | about 8 x |
| MN12 (pump_int sink) | 19 fins | 304 fins | I_i |
| MN9 (pump_int sink cascode, gate vbn) | | 64 fins | I_i |
| MP12 (pump_int fixed source) | 3 fins | 10 fins | about half the sink |
| MN15, MN16, MP16, MP17 (pump_int trim amplifier) | 2 fins | 16 fins | tail unchanged |
| MN17, MN37 (trim amplifier tails) | 1 fin | 16 fins | near 0.4 µA |
| MP31 + MP45 (pump_prop feed) | 10 fins | 272 + 68 fins | about 8.5 x |
| MN31 (pump_prop diode) | 10 fins | 1200 fins | about 8.5 x |
| MN32 (leg sinks) | 15 legs of 2 fins | 5 legs of 96 fins | I_p / 5 each |
| MP32 (leg fixed sources) | 15 legs of 1 fin | 5 legs of 12 fins | about half a leg |
| MP33 (leg trim sources) | 15 legs of 1 fin | 5 legs of 3 fins | the rest |
| MN30 (pump_prop sink cascode, gate vbn) | | 256 fins | I_p |
| MP18, MN18, MP38, MN38 (preset replicas) | 48, 304, 48, 96 fins | 160, 312, 192, 1536 fins | as the pump |

On the cells of commit 9c771be (before pump_prop went to five legs) the same study gave I_i a spread of
5.55 % and I_p 5.37 % over 64 seeds at tt, N = 10, of which biasgen alone takes 3.39 % (32 seeds), the
legs 1.74 %, MP1 1.59 %, pump_int's own mirrors 2.07 % and pump_prop's 2.35 %. biasgen's share by itself is more than the 2.5 % that I_p may spread, so
the I_p budget cannot be met inside the pump. Note that 16 seeds do not pin a sigma down: the same
netlist gave 3.80 % or 6.21 % for I_i over seeds 1 to 16 depending only on the order in which the
instances draw.

## 8. Band feeds

ω_c follows k_p I_p / N, and k_p in the N = 10 band is about 0.55 of its value in the N = 20 band, so a
pump current that tracks the ring's tail leaves the N = 10 bandwidth near 10.4 MHz and the N = 20
bandwidth near 15.8 MHz at tt (design notes, notes 18 and 24). Both pumps therefore take an extra feed
in bands 0 to 3 (MP25 for pump_int and MP45 for pump_prop), switched by band2 through a PMOS on the
drain side (MP26 and MP46), so that the switch's drop leaves the mirror's gate drive alone. The feeds
are 1.25 times as large in bands 0 to 3 as in bands 4 to 7. Against the first pump, I_p is about 1.17
times as large in the N = 10 bands and 0.95 in the N = 20 bands. I_i is cut to about 0.84 in the N = 20
bands as well, so that ζ, which goes as I_p / √I_i, holds at N = 20, where the peaking at ff is highest.
Note that N = 12 to 16 lie in bands 2 to 4 at tt, so the step between the two feeds falls inside the
range of N.

## 9. Results of the matched pump

The model bench's rows on the matched pump follow in this table (`signoff sim signoff/bausel.toml model
--corner C` on commit af85380, whose cells are those of commit 885a724 and of the final tree).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bw_n10_mhz | 10 to 17 | 11.903 | 13.537 | 11.637 |
| bw_n20_mhz | 10 to 17 | 14.739 | 13.514 | 13.863 |
| peak_n10_db | at most 1.5 | 0.716 | 0.437 | 1.145 |
| peak_n20_db | at most 1.5 | 0.641 | 0.490 | 1.073 |
| lock_time_ns, worst over N | at most 2000 | 1164 | 1536 | 1048 |
| rj_ps (estimate) | at most 4 at tt | 3.918 | 3.884 | 3.642 |
| rj part of pump_int (ps) | | 2.129 | 1.777 | 2.198 |
| dj_ps | stretch at most 3 | 41.243 | 42.072 | 69.032 |
| I_i at N = 10 and 20 (µA) | | 5.637, 7.540 | 5.248, 7.615 | 7.086, 9.316 |
| I_p at N = 10 and 20 (µA) | | 29.740, 40.448 | 26.663, 39.628 | 37.562, 50.097 |
| I_p R at N = 10 and 20 (mV) | | 80.0, 61.1 | 96.2, 80.0 | 75.6, 57.9 |
| CPU of the bench | 600 s (budget line) | 680 s | 811 s | 702 s |

Against the first pump (section 6.5) the N = 10 bandwidth gains 12 to 23 % and the N = 20 bandwidth
loses 1 to 8 %, so the smallest margin of a bandwidth or peaking row to its limit grows from 3.7 % (tt,
bw_n10) to 13.3 % (tt, bw_n20). The peaking at ff falls from 1.43 to 1.15 dB at N = 10. The lock time at ss
rose from 1380 to 1536 ns, set by N = 10 in band 2. pump_int's share of the jitter estimate at tt rose
from 1.87 to 2.13 ps, because I_i at N = 20 is 0.81 of its first value, and rj_ps keeps 2 % of margin.
I_p R at ss, N = 10 is 96 mV, near the 0.1 V that architecture section 2 allows the proportional step at
15 % above nominal ω_c, so vbp's floor at the window's low end has less margin than before.

At the slow cold crossing (`signoff sim signoff/bausel.toml model --corner ss --at temp=-40` on commit
af85380) the model bench printed 13.88 MHz at N = 10 and 15.97 MHz at N = 20, with 0.58 and 0.54 dB of
peaking, where the first pump read 12.31 and 17.58 MHz (Bausel corner crossings, section 7.1). k_p at
N = 20 there is 4.19e13 cycles/C, as before, and the band feeds take the N = 20 bandwidth back inside
the window. The run then failed in its lock-time step with cal_fail at N = 20, because band 7
reaches only 3.90 GHz at the window centre there, so signoff counts none of its rows as measured. That
failure lies in the ring's band plan at slow cold and does not involve the pump.

The start-up bench gave the rows in the next table (`signoff sim signoff/bausel.toml startup --corner C`
on commit af85380).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| settled_ns | at most 64 | 28.70 | 38.80 | 19.03 |
| slowest signal | | trim_int, upper rail | trim_int, upper rail | trim_int, upper rail |
| hold_settle_ns | at most 64 | 17.14 | 27.98 | 10.30 |
| hold_pulses over 17 cycles | 0 | 0 | 0 | 0 |
| leak_na | at most 3 | 0.128 | 0.320 | 0.118 |
| CPU of the bench | 3 minutes | 177 s | 151 s | 180 s |

## 10. Loop settling at ss

### 10.1 Failure

In the clean-clone CI run on commit c4fd85f the loop bench's settling run at ss failed with this pump: the
tail did not decay (ratio 1.0054 a step) and vctl still moved by 7 µV a cycle at the end. The same bench at
ss on commit 7020f52 (`signoff sim signoff/bausel.toml loop --corner ss`, 19.4 CPU-minutes) failed in the
same way. Its settling run corrected the 100 ps step within three cycles, but the phase error then rose to
+69.2 ps at cycle 11 and fell back only to +19.9 ps by cycle 62, while vctl fell by 0.87 mV. The cycle
means of that run follow in this table.

| Cycle | Phase error | vctl | vdd | trim_int | trim_prop |
|---|---|---|---|---|---|
| 0 | -89.77 ps | 0.327524 V | 0.661909 V | 0.435528 V | 0.359990 V |
| 12 | +68.77 ps | 0.327273 V | 0.661876 V | 0.432426 V | 0.364741 V |
| 30 | +40.37 ps | 0.326984 V | 0.661874 V | 0.433288 V | 0.365338 V |
| 60 | +20.93 ps | 0.326674 V | 0.661873 V | 0.432328 V | 0.363553 V |

### 10.2 Cause

The settling run started off its lock frequency. The bench presets vctl and vbp at the fitted lock point,
which the trim run fixes against its own vdd of 0.662769 V, but the settling run's operating point put vdd
at 0.661257 V. That point is taken with hold high, so the centre generator draws its current, and the deck's
fixed supply load (the trim run's whole supply current, biasgen and pump included) is drawn on top of the
transistor biasgen's and pump's own. vdd - vctl therefore sat 1.5 mV below its lock value at the operating
point and 1.16 mV below it over the first cycle, which at a K_VCO of -20.5 GHz/V is 0.48 % of frequency, or
about 19 ps of divider phase a cycle. The proportional path held that as the 60 to 70 ps error, and the integral path removed it only over the loop's slow mode. The
loop settled to vdd - vctl of 0.335543 V against the fit's 0.335548 V, so the fit itself was right.

The trims were ruled out by two runs of the same deck (scratch decks, not kept). With trim_int and
trim_prop preset at their values at the end of the failed run, the error still rose to +60.8 ps. With C12
at a quarter of its value, which settles pump_int's trim loop in about 130 ns instead of 400 ns after hold
falls (idle run of biasgen and the pump at ss), the error rose to +68.7 ps and ended at +19.1 ps, as
before. The trim loop of pump_int is underdamped all the same. After hold falls, trim_int moves from its
preset by about 2.7 mV and swings through a ring of about 200 ns period that decays to 0.1 mV in 400 ns at
ss, with the pumps idle. In the loop it moves the static offset by about 12 ps over the settling run.

### 10.3 Fix

The settling run presets vdd at the trim run's level together with vctl and vbp (loop notes, section 12).
C_1 and C_2 then carry vdd - vctl and vdd - vbp at their fitted values while vdd settles after the
operating point. The same deck with vdd preset (scratch run at ss) rose to no hump. Its error went from
-108.1 ps through -20.7 ps at cycle 12 and ended at -8.4 ps, and vctl moved by 0.26 mV over the run. The
pump is unchanged.

### 10.4 Loop bench with the matched pump

The loop bench with the preset of section 10.3 was run at each corner on commit 5cc209e (`signoff sim
signoff/bausel.toml loop --corner C`, two at a time). Its figures follow in this table.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| band, trim error | | 6, -0.036 % | 7, +0.151 % | 4, -0.008 % |
| I_i, I_p, R at vbp | | 7.74 µA, 41.50 µA, 1491 Ω | 7.75 µA, 40.35 µA, 2000 Ω | 9.68 µA, 52.03 µA, 1137 Ω |
| vctl - vdd at release, off its settled value | | -0.94 mV | -0.29 mV | -0.88 mV |
| settled_ns | at most 400 | 152 | 84 | 140 |
| offset_ps | | -17.54 | -9.63 | -7.20 |
| count_error | 0 | 0 | 0 | 0 |
| correction_ps | at least 5 | 24.32 | 23.91 | 25.04 |
| drift_size_ps | at most 2 | 1.39 | 0.82 | 0.38 |
| spur_dbc | at most -35 | -53.18 | -47.68 | -47.64 |
| power_mw | at most 20 (tt) | 1.829 | 1.532 | 2.458 |
| model_error_pct | at most 20 | 10.2 | 4.5 | 7.9 |
| kp_error_pct | at most 10 | **20.8** | 8.5 | **13.2** |
| CPU time of the bench | 25 minutes | 25.9 min | 27.2 min | 28.6 min |

The settling run now settles at every corner. At tt and ff vctl - vdd is still released 0.94 and 0.88 mV
below its settled value. At tt about 0.6 mV of that comes from the hold switch's release, which moves vctl
within 0.1 ns of hold falling, and the rest from the fitted lock point, which cannot know the pumps' static
offsets. The tt error therefore ran on to -125.5 ps at the first edge and decayed from about -60 ps with a
ratio of 0.973 a cycle.

The model, start-up and spe benches were run on the same commit at each corner. The spe figures are in
the spe notes, section 6.1, and the others follow in this table (`signoff sim signoff/bausel.toml model
--corner C`, and likewise startup).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bw_n10_mhz | 10 to 17 | 11.913 | 13.535 | 11.639 |
| bw_n20_mhz | 10 to 17 | 14.750 | 13.492 | 13.863 |
| peak_n10_db | at most 1.5 | 0.714 | 0.437 | 1.145 |
| peak_n20_db | at most 1.5 | 0.640 | 0.491 | 1.073 |
| lock_time_ns | at most 2000 | 1176 | 1540 | 1076 |
| rj_ps (estimate) | at most 4 at tt | 3.292 | 3.459 | 2.908 |
| dj_ps | stretch at most 3 | 21.444 | 22.798 | 35.309 |
| CPU of the model bench | 10 minutes | 14.1 min | 12.0 min | 11.3 min |
| startup settled_ns | at most 64 | 28.70 | 38.80 | 19.03 |
| startup hold_settle_ns, hold_pulses | 64 ns, 0 | 17.14, 0 | 27.98, 0 | 10.30, 0 |
| startup leak_na | at most 3 | 0.128 | 0.320 | 0.118 |
| CPU of the start-up bench (ngspice) | 3 minutes | 106 s | 100 s | 121 s |

### 10.5 Proportional correction of the matched pump

kp_agreement, met with the first pump (1.0, 3.5 and 3.5 % in the clean-clone CI run on commit e5b98e4),
misses at tt and ff with the matched pump. The transistor run's correction a cycle fits to 0.2340, 0.2363
and 0.2298 at tt, ss and ff, against the model's I_p k_p / (N f_REF) of 0.2826, 0.2564 and 0.2601. The kick
shows most of the gap. Its 100 ps pulse of the pump's own switches drew 3.257, 3.488 and 4.042 fC out of vbp,
78.5, 86.4 and 77.7 % of I_p times the pulse width, where the first pump drew 4.418, 4.188 and 5.472 fC,
102, 104 and 100 % (same CI run). At tt the pulse current of the matched pump is flat near 39.8 µA
from about 25 ps after the drive's edge to its fall, about 80 ps in all. The first pump's current rose
about 10 ps earlier in the same drive and ran near 44 µA for about 90 ps. The correction a cycle computed
from the kick's charge in place of I_p (0.222, 0.222 and 0.202) lies 5 to 12 % below the transistor run's
fit, against 0 to 4 % above it for the first pump. The model's I_p is the steady current of a 1 ns pulse,
so for this pump the model and the spe bench's seed loops put the correction a cycle at N = 20 9 to 21 %
above what the transistor loop shows, and ω_c with it. Why the first pump drew more charge than its steady current in the
same kick has not been traced, and no mend was attempted.

## 11. Design failures met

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
- With the widened pump, the model bench's pulses measured I_i at N = 10 as 4.155 µA against 5.89 µA
  from an operating point. The sink current fell to 2.67 µA while up was asserted. The cause was the
  release of hold at 0.1 ns, 0.8 ns before the measured pulse. The preset sink MN18, then 4864 fins on
  nref_int, swung its drain when MN19 opened and kicked nref_int down by 23 mV through its overlap
  capacitance, and the diode, slowed by nearly 7 pF of gate on nref_int, had not recovered 3 ns later.
  MN18 now hangs on its own diode MN27 at sixteen times the density, and the sink current in the same
  run reads 5.85 µA.
- The first spe run of the widened pump (tt, on commit fc39f67) gave error_ps 13.27 ps, error_3sigma_ps
  21.31 ps and prop_net_ps 21.84 ps, against error_ps 11.80 ps and prop_net_ps 13.97 ps for the first
  pump (spe notes, section 6). Q_0 now spread from -80 to +117 aC. The sink drains, 304 fins for pump_int and 480 for pump_prop, sat on the
  switched tail nodes, so any offset between the replica node and the output was delivered as charge
  at every edge. Cascodes on vbn (MN9 and MN30) now hold the wide drains, and the switched nodes see only
  the cascodes' drains.
- The loop bench's settling run at ss did not settle with the matched pump (tail ratio 1.0054 a step). The
  run was started 1.2 mV off the lock value of vdd - vctl, because its preset fixed vctl and vbp against
  the trim run's vdd while its operating point put vdd 1.5 mV lower. The preset now holds vdd at the trim
  run's level as well (section 10).
- kp_agreement misses at tt and ff with the matched pump (20.8 and 13.2 % against at most 10 %). pump_prop
  delivers 78 to 86 % of its steady current times the width in a 100 ps kick, and the model takes the
  steady current. The cause was the 256-fin cascode's drain on sink_prop, which swung with rep_prop - vbp at
  every edge. MN30 is now 32 slvt fins (section 12).
- A park switch from rep_prop to vbp under hold drew the pump's preset mismatch into vbp, moved the loop
  bench's fitted lock point by 0.64 mV at ss and broke lock_drift there (2.26 ps). It was taken out
  (section 12.2).
- The trim amplifiers' tails were mirrored from nref_int, so they followed the band and vctl. At ss, band 0,
  vctl = vdd - 0.20 V the tail of pump_int's amplifier carried 74 nA, rep_int settled 28.5 mV below vctl
  and the pump bench read 1.54 % between up and dn. Both tails now mirror a fixed reference (section 13).
- With the fixed tails the amplifiers still left rep_int up to 10 mV below vctl at ss, because the lvt load
  diode MP16 ran at about 2 U_T at 0.2 uA and so mirrored low. The loads are now rvt.
- pump_prop still read 0.54 % at ss, band 7, vctl = 0.20 V, where the sink cascode is in triode and the pump's
  output conductance is about 110 uS, against a 4.5 mV offset of an amplifier with a gain near 35. The
  proportional amplifier is now a 4-stack.
- Separate up and dn runs read dn 0.3 to 0.6 % high at ff with no amplifier offset at all, because a one-sided
  pulse leaves rep_int on one current (about 150 mV/ns) and the amplifier moves the trim within the pulse. The
  pump bench takes the net from a run with up and dn on together.
- At ss the parked centre draws about 0.15 uA out of vbp through MN55 (MN52 off at a gate drive of zero),
  which the first pump bench read as a 5.5 % error of pump_prop. The bench takes each pin's idle current off
  its pulse and prints the idle currents apart. The footer MN52F brought it to 0.10 uA.
- A sized hold driver alone left vbp moving by 0.72 mV at release (tt), because the falling gate of MN51
  pulled the centre down by 126 mV and MN55 refilled it from vbp. The lower half now turns off first, the
  dummy MN51D takes back MN51's charge, and MN55 is a 2-stack (section 14).
- The footer moved the hold centre 7 mV above vdd/2, which MN52 at 100 fins takes back.
- The release run without a start kick for the ring is not at rest: with hold held high, vbp moved by +0.40 to
  -0.36 mV over 12 ns at ff. The release figures are taken against a base run with hold kept high.

## 12. Proportional pulse charge of the matched pump

The matched pump of sections 7 to 10 returned on commit 7f50662, with the settling run's preset of vdd on
commit be535c4. This section gives the cause of its short pulse charge (section 10.5), the mend, and the
figures of the mended pump.

### 12.1 Cause

pump_prop steers its sink and its source between vbp and the replica node rep_prop. While rep_prop sits
away from vbp, the switched nodes sink_prop and source_prop must move by the difference at every edge of
up or dn, and the charge for that move comes from the pump's own currents instead of from vbp. The 256-fin
cascode MN30 put 288 fins of drain on sink_prop, against 62 on each switched node of the first pump, so
the same difference cost more than four times the charge.

rep_prop sits away from vbp in two cases. In the benches' 100 ps kick, 3 ns after hold falls, the trim loop
has not yet pulled rep_prop in. The operating point under hold leaves it where the preset source and the
cascoded sink balance, 0.499 V against 0.354 V at vbp at tt. The up edge then pulled sink_prop down by
110 mV, vbp supplied nothing for about 20 ps, and the current settled about 1 % low while rep_prop rose. In
lock rep_prop starts near vbp, but every net pulse leaves the other half's unbalanced current on rep_prop,
and the edges of the following cycles hand a share of that charge back to vbp, against the correction.

Both effects were measured with two scratch decks at tt (not kept). The kick deck holds biasgen, the ring,
div2, the pump, C_1 and C_2 behind the package, and drives a 100 ps up pulse through 500 Ω at 3 ns
against a run without it. The lock deck holds the pfd, the pump, biasgen, C_1, C_2 and the ring's gate
loads, starts from the loop bench's settled state at tt on commit 5cc209e, and moves fb_clk by ±20 ps in
the second of six reference cycles. Their figures follow in this table. A share is taken against the
matched pump's current in a 1 ns pulse of the same kick deck, 39.88 µA (39.87 µA with both changes of
section 12.2).

| Figure | First pump | Matched pump | MN30 at 32 slvt fins | MN57 alone | Both |
|---|---|---|---|---|---|
| rep_prop - vbp before the kick | -27.6 mV | +145.3 mV | +150.4 mV | +39.1 mV | +41.8 mV |
| kick charge out of vbp | 4.409 fC | 3.251 fC, 81.5 % | 3.867 fC, 97.0 % | 3.755 fC, 94.2 % | 3.951 fC, 99.1 % |
| charge a ps of fb_clk offset in lock | 45.0 µA | 40.6 µA | 41.0 µA | not run | not run |
| share of it handed back over the next four cycles | 0.7 % | 5.2 % | 1.7 % | not run | not run |

In the lock deck the matched pump's charge was linear in the offset from -20 to +20 ps (39.7 to 41.6 µA a
ps in 10 ps steps), so the pulse edges themselves lose little in lock. Switch sizes, threshold flavours
and the overlap of up and upb were left as they were, since the two effects above account for the
shortfall.

### 12.2 Fix

MN30 went from 256 lvt fins to 32 slvt fins. The slvt flavour keeps its gate-source drop near that of the
wide lvt device, so sink_prop_low sits at 0.129 V against 0.135 V and the 96-fin leg sinks stay in
saturation, while sink_prop carries 64 fins of drain in place of 288. The legs, the trims and the matching
are unchanged.

A park switch was tried with it (MN57, 8 fins, rep_prop to vbp while hold is high, commit afa9612). It took
the kick to 99 % of I_p at tt, but under hold it drew the mismatch of the preset source and the sink into
vbp, about 4 mV at tt, which the trim runs of the loop bench saw after hold fell. The fitted lock point at
ss moved by 0.64 mV, the settling run was released 0.90 mV off its settled vctl - vdd, its tail still
stood at -21 ps after 62 cycles, and the transistor run drifted 2.26 ps across its spur window. MN57 was
taken out again (commit 172675a).

### 12.3 Release of hold in the settling run

With the cascode alone the loop bench at tt was released 0.95 mV off its settled vctl - vdd. Of that,
0.64 mV is the kick that hold's release gives vctl through the hold switches, which the preset of
section 10.3 does not see. The tail's limit was extrapolated 23 ps beyond its last error, and the
transistor run drifted -3.27 ps across its spur window. The loop bench now makes a 0.6 ns run of the
settling run's own start first, reads vctl - vdd after hold's release, and moves the preset of vctl and
vbp by the difference from the fitted lock point (commit 1f846cf). The kick read -0.637, -0.359 and
-0.194 mV at tt, ss and ff.

### 12.4 Results

The loop bench was run at each corner on each of the three commits (`signoff sim signoff/bausel.toml loop
--corner C`, up to five runs at a time on a shared machine). The tt and ss runs of commit 172675a were made
from a copy of its tree, whose pump.sch and benches equal the commit's. Their figures follow in this table.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| kick charge against I_p times 100 ps, afa9612 | | 95.5 % | 97.5 % | 94.3 % |
| kick charge against I_p times 100 ps, 172675a and 1f846cf | | 93.6 % | 95.8 % | 93.1 % |
| kp_error_pct, afa9612 | at most 10 | 14.1 | 7.1 | 12.8 |
| kp_error_pct, 172675a | at most 10 | 2.8 | 4.1 | 8.8 |
| kp_error_pct, 1f846cf | at most 10 | 1.0 | 3.3 | 7.3 |
| drift_size_ps, afa9612 | at most 2 | 1.33 | **2.26** | 1.41 |
| drift_size_ps, 172675a | at most 2 | **3.27** | 0.58 | 0.42 |
| drift_size_ps, 1f846cf | at most 2 | **4.83** | 0.27 | 0.44 |
| vctl - vdd at release, off its settled value, 1f846cf | | -0.34 mV | -0.02 mV | -0.70 mV |
| settled_ns, 1f846cf | at most 400 | 44 | 28 | 120 |
| count_error, 1f846cf | 0 | 0 | 0 | 0 |
| correction_ps, 1f846cf | at least 5 | 23.51 | 23.90 | 25.05 |
| spur_dbc, 1f846cf | at most -35 | -65.63 | -52.96 | -50.15 |
| power_mw, 1f846cf | at most 20 (tt) | 1.829 | 1.532 | 2.459 |
| model_error_pct, 1f846cf | at most 20 | 15.1 | 6.7 | 3.7 |
| CPU of the bench, 1f846cf | 28 minutes | 21.5 min | 18.7 min | 19.4 min |

kp_agreement holds at every corner once MN30 is small, and lock_drift fails at tt on both later commits.
At tt on commit 1f846cf the settling run's error fell by only 0.3 to 0.5 ps a cycle over its last 20
cycles (-7.32 ps at cycle 44, -5.28 ps at cycle 63), the tail's fit read a ratio of 0.994 a cycle and put
its limit at +12.02 ps, and the transistor run, started there, fell from +11.93 to +3.51 ps over its first
five cycles. The tail at tt is slower than the loop's slow pole (about 0.97 a cycle from the model's
ω_n and ζ), and trim_int still
moved 116 µV over the last 20 cycles, so the extrapolation reads more than the loop's own settling. On
commit 172675a the same run at tt was released 0.95 mV off, read a ratio of 0.982 and a limit of +9.59 ps,
and drifted -3.27 ps. The first pump met lock_drift at tt without the preset of vdd (0.73 ps in the clean-clone
CI run on commit 166a39d), so the settling run's start at tt, with the preset that the matched pump needs
at ss, is open. The same bench with six cycles ahead of the spur window in place of two (a copy of the tree
of commit 1f846cf with TRAN_SETTLE at 6) started from
the same +11.93 ps, drifted -1.73 ps across its window, read 4.8 % for kp_error_pct and took 17.3
CPU-minutes at tt. The bench now runs with that lead, and lock_drift holds at every corner with it
(loop bench notes, section 13). The kp figures of the transistor runs also depend on
that start: the fit takes the drift before the move as constant, and refitting the runs of commit afa9612
with no drift gave 0.2629, 0.2641 and 0.2483 against the model's 0.2804, 0.2515 and 0.2597.

The model, spe and start-up benches were run at each corner on commit 172675a, whose pump and benches
other than the loop bench equal those of 1f846cf. Their figures follow in this table.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth_n10 | 10 to 17 MHz | 11.821 | 12.982 | 11.630 |
| bandwidth_n20 | 10 to 17 MHz | 14.742 | 13.330 | 13.926 |
| peaking_n10 | at most 1.5 dB | 0.723 | 0.465 | 1.147 |
| peaking_n20 | at most 1.5 dB | 0.640 | 0.500 | 1.064 |
| lock_time | at most 2000 ns | 1176 | 1516 | 1076 |
| jitter (estimate) | at most 4 ps at tt | 3.266 | 3.476 | 2.908 |
| supply_dj_stretch | at most 3 ps (stretch) | 21.448 | 22.916 | 35.215 |
| static_phase_error | at most 15 ps | 7.938 | 10.438 | 7.771 |
| static_phase_3sigma | at most 15 ps (stretch) | 12.606 | **15.441** | 11.727 |
| bandwidth_mismatch_low | at least 10 MHz | 12.107 | 12.850 | 11.403 |
| bandwidth_mismatch_high | at most 17 MHz | 15.820 | 15.233 | 15.236 |
| peaking_mismatch | at most 1.5 dB | 0.776 | 0.549 | 1.326 |
| pump_int_sigma, pump_prop_sigma | 4 %, 2.5 % | 5.528, 3.962 | 3.834, 2.945 | 7.135, 5.085 |
| prop_net_ps | below 7 ps (architecture, section 5) | 11.237 | 14.874 | 9.751 |
| startup | at most 64 ns | 28.70 | 38.80 | 19.03 |
| startup_hold_settle, startup_hold_pulses | 64 ns, 0 | 17.14, 0 | 27.98, 0 | 10.30, 0 |
| startup_leak | at most 3 nA | 0.128 | 0.320 | 0.118 |
| CPU of the model bench | 10 minutes | 406 s | 471 s | 474 s |
| CPU of the spe bench | 8 minutes | 348 s | 387 s | 442 s |
| CPU of the start-up bench (ngspice) | 3 minutes | 158 s | 162 s | 175 s |

The spreads of I_i and I_p equal those of commit 5cc209e within 0.02 points, so the cascode does not
move the matching. With MN57 in (commit afa9612) the spe bench read 4.22 % for I_p at tt, because ngspice draws
the thresholds in device order, so one more device changed every later device's draw. static_phase_3sigma at ss reads 15.44 ps against its 15 ps stretch.

The crossings were run with the model bench on commit 1f846cf (`signoff sim signoff/bausel.toml model
--corner ss --at temp=-40`, and `--corner tt --at temp=-40`). At slow cold bandwidth_n20 reads 16.068 MHz
and bandwidth_n10 13.697 MHz, with 0.537 and 0.590 dB of peaking and a lock time of 1444 ns (616 s of
CPU). At tt and -40 °C bandwidth_n20 reads 15.597 MHz and bandwidth_n10 11.815 MHz, with 0.705 and
0.905 dB (565 s of CPU).

The loop bench at slow cold (`signoff sim signoff/bausel.toml loop --corner ss --at temp=-40` on commit
1f846cf) trimmed to 0.004 %, and hold's release there moved vctl - vdd by +0.52 mV, which the preset took
back. The settling run rose only to +7.63 ps after the step, stayed within 10 ps of zero from cycle 6 and
ended at +1.40 ps at cycle 63, where the first pump had ended at +25.69 ps. Its last 20 cycles wobble by a
few tenths of a ps with the trims, the tail's fit read a ratio of 1.1067 a cycle, and the bench failed
there, before the transistor run (9.2 CPU-minutes).

## 13. Trim amplifier bias

### 13.1 Design

The tails of both trim amplifiers (MN17 and MN37) mirror trim_bias, a reference that follows neither the band
nor vctl. MP17RA to MP17RD, a 4-stack of 1-fin sram PMOS with their gates at vss, feed the diode MN17R (a 2-stack
of 160 fins), and each 16-fin tail carries a tenth of the reference. The pump has no en pin, so the reference
runs whenever the supply is up, also with en low. The loads MP16, MP17, MP36 and MP37 are rvt, so that the
load diode keeps more than 3 U_T across it at 0.5 uA. The proportional amplifier (MN35, MN36, MP36, MP37) is a
4-stack, which about halves its offset at the window's low end.

The tail currents and the replica offsets follow in this table, from scratch operating points of biasgen and
the pump at bands 0 and 7, vctl at 0.20 V, the centre and vdd - 0.20 V (not kept). The offsets of the built
pump are those of the same scratch operating points on the built cells.

| Figure | Before | After |
|---|---|---|
| trim amplifier tail, least and most over the points and corners | 14 nA to 2.10 uA | 0.34 to 1.04 uA |
| tail at ss, band 0, vctl = vdd - 0.20 V (pump_int) | 74 nA | 0.42 uA |
| rep_int - vctl at the same point | -28.5 mV | +0.12 mV |
| trim reference current, tt / ss / ff (4-stack alone, drain at 0.25 V) | | 5.9 / 3.6 / about 9 uA |

### 13.2 Pump bench

benches/pump.py is the signoff bench pump. It runs biasgen and the pump at bands 0 and 7, with vctl held on
C_1 (24 pF to vdd) at 0.20 V, vdd/2 and vdd - 0.20 V. biasgen takes the same vctl, so vbn and vbp follow it,
and vbp carries 24 pF to vdd so that a pulse of pump_prop moves it by under 2 mV. Each point has three runs of
1.3 ns from the idle operating point, with up, dn or both pulsed for 1 ns through 100 ohm with 20 ps edges.
A switched current is the pin's mean current from 0.3 ns after the edge to the end of the pulse, less its mean
before the pulse. mismatch_pct is the worst over both pumps and the six points of the net current with up
and dn on together, as a share of the mean of the up and dn currents. The run with both on is the figure's
numerator because a one-sided pulse leaves the replica node on one current, and the trim amplifier then moves
the trim within the pulse (section 11). The bench also prints each pin's idle current (idle_int_na,
idle_prop_na) and, for each point, the replica offsets and the drops across the sink cascodes.

At tt a 2 ps largest step gave 0.2115 % against 0.2122 % at the bench's 5 ps, in 54 against 32 CPU-seconds
(local runs on commit acbcecb).

### 13.3 Results

The attempts follow in this table (`BAUSEL_CORNER=C python3 benches/pump.py` for the first three columns, on
scratch netlists of the pump built from the tree of commit f5527bb; the last column is `signoff sim
signoff/bausel.toml pump --corner C`).

| mismatch_pct | tt | ss | ff |
|---|---|---|---|
| pump of commit f5527bb | 0.629 (int, band 0, high) | **1.540** (int, band 0, high) | 0.491 (prop, band 7, low) |
| fixed reference and rvt loads | 0.324 (prop, band 7, low) | **0.542** (prop, band 7, low) | 0.378 (int, band 0, high) |
| and the proportional amplifier as a 4-stack | 0.212 | 0.297 | 0.433 |
| built, commit 60276d2 | 0.212 (prop, band 0, high) | 0.297 (int, band 7, low) | 0.432 (prop, band 0, high) |

The reference alone (lvt loads) was run only with the bench's first form, in which separate up and dn runs
gave the numerator. It read 0.286 % at tt and 0.534 % at ss. Both amplifiers as 4-stacks read 0.212, 0.240
and 0.433 % and were not built, since the eight further devices gained only at ss.

The built pump's runs took 35, 24 and 27 CPU-seconds in ngspice at tt, ss and ff, against the bench's
1 CPU-minute a corner. Their other figures follow in this table.

| Figure | tt | ss | ff |
|---|---|---|---|
| int_mismatch_pct | 0.149 | 0.297 | 0.384 |
| prop_mismatch_pct | 0.212 | 0.240 | 0.432 |
| rep_int - vctl, idle, over the six points | -2.87 to +1.92 mV | -5.00 to +0.12 mV | -2.32 to +2.83 mV |
| rep_prop - vbp, idle, over the six points | -1.50 to +4.11 mV | -2.01 to +4.45 mV | -1.45 to +5.19 mV |
| drop across MN9 (pump_int cascode) at vctl = 0.20 V | 6.2, 11.9 mV | 7.0, 12.9 mV | 4.7, 9.0 mV |
| drop across MN30 (pump_prop cascode) at vctl = 0.20 V | 27.2, 45.4 mV | 29.6, 47.7 mV | 26.6, 45.4 mV |
| idle_int_na | 0.14 | 2.92 | 0.24 |
| idle_prop_na | 6.8 | 113.6 | 1.1 |

The cascode drops are at band 0 and band 7. Both sink cascodes stay in triode at vctl = 0.20 V, as the
design review found, because their gate is vbn and vbn is highest at that end of the window. The sink
mirrors beneath them keep their own drop, so the pumps' currents hold, but their output conductance there is
high (about 110 uS for pump_prop at ss, band 7). The row is met at 0.20 V only because the replica offsets
are small. A lower cascode bias for that end of the window was not tried. The idle current of vbp at ss is
the parked centre's leakage of section 14, which biasgen's half-buffer supplies.

### 13.4 Static phase error and spreads

The spe bench at tt (`signoff sim signoff/bausel.toml spe --corner tt`) was run on commit 60276d2 and, for
comparison, on two copies of that tree with the pump of commit f5527bb, one as it was and one with 21 inert
devices (every terminal on vss) added at the end of the pump. ngspice draws the thresholds in device order,
so the 21 new devices of the built pump change every later device's draw, and the copy with inert devices
shares the built pump's draws. The figures follow in this table.

| Figure | pump of f5527bb | the same with 21 inert devices | built pump |
|---|---|---|---|
| error_ps | 7.938 | 8.026 | 6.783 |
| error_3sigma_ps | 12.606 | 12.364 | 11.363 |
| prop_net_ps | 11.237 | 11.581 | 10.534 |
| int_sigma_pct | 5.528 | 5.796 | 5.797 |
| prop_sigma_pct | 3.962 | 5.749 | 5.755 |
| bw_min_mhz, bw_max_mhz | 12.107, 15.820 | 11.894, 16.595 | 11.744, 16.473 |
| peak_max_db | 0.776 | 0.767 | 0.784 |

Against the same draws the built pump lowers the static phase error by 1.2 ps and its three-sigma figure by
1.0 ps. The spreads of I_i and I_p are those of the draws alone, and prop_sigma_pct rises from 3.96 to 5.75 %
with the new order of the draws. 16 seeds do not pin the spread down (section 7), and both spread rows were
missed before. The spe bench was not run at ss or ff.

## 14. Release of hold

### 14.1 Design

When hold falls the centre tie (MN56, MP56) must open before the centre generator (MN51, MN52) turns off,
and the generator must turn off without moving the centre, because MN55 parks the centre at vbp once holdb
is high. The signals follow in this table, in the order in which they switch at release.

| Signal | Driver | Load | Switches |
|---|---|---|---|
| hold | pin, through the sequencer's 1 kohm | MN19, MN39, MN56, MP50 and MN50 | MN56 (tie), the preset sinks |
| holdb | MP50 24 fins, MN50 12 fins | 378 fins (MP56, the preset switches and feeds, MN54, MN55, MP50L, MN50L) | MP56 (tie), the trim presets, MN54, MN55 |
| hold_late | MP50L 12 fins, MN50L 24 fins | 256 fins | MN51, MN53, the footer MN52F |
| hold_lateb | MP50D 8 fins, MN50D 4 fins | the dummy MN51D | MN51D |

MN54 (16 fins, on holdb) pulls the lower half's gate down while MN53 still links it to the centre, so the
lower half turns off a little before the upper half. MN51's falling gate then drives charge into the centre,
which the dummy MN51D (24 fins, source and drain on the centre) takes back one stage later. MN55 is a 2-stack,
so that what is left is refilled from vbp slowly enough for biasgen's half-buffer to supply it. The footer
MN52F (160 fins) stacks the off lower half and cuts its leakage, which MN55 draws out of vbp, from 0.15 to
about 0.11 uA at ss. MN52 has 100 fins against MN51's 80 to make up for the footer, so the centre sits within
1.1 mV of vdd/2 at tt, ss and ff (scratch operating points, not kept). In the release runs of the built cells
holdb crosses vdd/2 10 to 15 ps after hold and rises in 13 to 22 ps (10 to 90 %), where the 2-fin inverter
took 30 to 145 ps. MN53 now takes its gate from hold_late, not hold.

### 14.2 Attempts

The release run of the start-up bench (start-up bench notes, section 3) was run on scratch netlists of the
pump at each step. The first rows read the move against the run's own level at release, the last rows
against the base run. Figures are in mV.

| Cells | release_vctl_mv | release_vbp_mv |
|---|---|---|
| commit f5527bb, tt | **0.553** | **1.760** |
| holdb driver 24/12 fins, generator on hold_late, MN54 8 fins on holdb, tt | 0.031 | **0.725** |
| the same with MN54 at 16 fins and hold_late's inverter 12/24 fins, tt | 0.031 | 0.419 |
| MN54 on a third stage after hold_late, tt | 0.031 | **1.475** |
| MN55 as a 2-stack, tt / ss / ff | 0.031 / 0.025 / 0.041 | 0.257 / **0.527** / **0.812** |
| with the dummy at 40, 60 and 24 fins, tt | 0.031 | 0.419, **0.594**, 0.255 |
| dummy 24 fins and footer 160 fins, tt / ss / ff | 0.031 / 0.025 / 0.041 | 0.238 / 0.254 / 0.361 |
| and MN52 at 100 fins, against the base run, tt / ss / ff | 0.031 / 0.025 / 0.041 | 0.333 / 0.382 / 0.425 |

A later MN54 made the move worse, because the lower half then stayed on after the upper half and pulled the
centre down by 268 mV. MN52 at 88 and 92 fins were run too, but against the run's own level, which at ff
includes the deck's own drift (section 11).

### 14.3 Results

The start-up bench on commit 3b8725a (`signoff sim signoff/bausel.toml startup --corner C`, whose cells and
start-up bench equal those of commit 60276d2) gave the figures in the next table.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| release_vctl_mv | at most 0.1 | 0.0313 | 0.0249 | 0.0411 |
| release_vbp_mv | at most 0.5 | 0.333 | 0.382 | 0.425 |
| settled_ns | at most 64 | 28.73 | 39.10 | 19.01 |
| hold_settle_ns | at most 64 | 17.73 | 28.88 | 10.75 |
| hold_pulses | 0 | 0 | 0 | 0 |
| leak_na | at most 3 | 0.128 | 0.347 | 0.118 |
| CPU of the bench (ngspice) | 3 minutes | 135 s | 167 s | 142 s |

The centre still dips by 45 to 75 mV at release, and vbp's move is its refill through MN55 and, at ss, the
step of the parked centre's leakage. ff keeps 15 % of margin. The loop bench's settling run takes the release
kick back (release_shift in benches/loop.py), so lock and lock_tt were not rerun here with the new release.

### 14.4 Other benches on the built pump

The loop bench at tt (`signoff sim signoff/bausel.toml loop --corner tt` on a copy of commit 4848f26, whose
cells differ from the final ones only in device names) met every row: settled_ns 92 ns, drift_size_ps 0.04,
correction_ps 25.19, spur_dbc -54.8, power_mw 1.834, model_error_pct 6 and kp_error_pct 7.6, in 17
CPU-minutes. The kick that its settling run takes back at hold's release read -0.146 mV there, against
-0.637 mV at tt on commit 1f846cf (section 12.3). The model bench at ff (commit bfc387d) read 11.476 and
13.877 MHz, 1.174 and 1.074 dB, a lock time of 1076 ns, rj_ps 2.914 and dj_ps 35.3 (the stretch row stays
missed, as before). The loop bench at ss and ff and the model bench at tt and ss were not run on these cells.
