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

## 6. The fitted ring under-represents the proportional path

The first settling run at tt removed 13 % of the phase error a cycle, where the sampled design asks for
about 25 %, and overshot by 10 ps before a slow tail. Scaling pump_prop by 1.9 brought the settling run to
26 % a cycle. Two short transistor runs with a 30 ps reference move, one with each pump, then removed about
24 % a cycle with the original pump and about 34 % with the scaled one, so the transistor loop already had
the planned proportional gain and the scaled pump was reverted. The static gain measured by injecting
current into vbp (45.6 GHz/mA at tt) and the pulse current of pump_prop at the preset (15.6 µA) give a
crossover of only 5.7 MHz, while 24 % a cycle corresponds to about 9.5 MHz. The transistor ring therefore
answers a proportional pulse about 1.7 times more strongly than its static gain says, and the behavioural
ring, fitted to static vbp and vbn gains, follows the static gain. Until the fit includes that dynamic
response, the settling run's loop is more damped and slower than the transistor loop, and the model
agreement row stays open.

## 7. Runs of several corners shared one header

Loop benches run at tt, ss and ff at once gave frequencies that jumped by 20 % between nearby values of
vctl, and a band 2 that ran faster than band 4. Each local run wrote its corner's header into the same
folder, so a deck could read another corner's models and supply. Local runs now keep one folder a corner.
Under signoff every run has its own header, so signoff runs were not affected. While this was traced, the
start state of the ring in the loop decks was changed from a kick on the last stage to the state of a
single travelling edge in every stage (each stage follows its input and the crossed return inverts), so
that no run can start with two edges in the ring.

## 8. Static offset and reference spur on transistors

The 16-cycle transistor runs lock with a count of exactly 20 and correct the 30 ps move by 15.4 to 15.9 ps
in five cycles, but the phase error settles toward a static offset of about +20 ps at tt (+25 ps at ss,
+15 ps at ff), with fb_clk late. The settling run, whose pfd, pump and biasgen are the same transistors
but whose fb_clk is behavioural, settles to -2.4 ps at tt. At that offset pump_prop's up and dn pulses
differ by about 20 ps each cycle, and vbp dips by 8 mV after every reference edge. The reference spur
comes out at -34.96 dBc at tt and -33.6 dBc at ss (limit -35 dBc), and -37.7 dBc at ff, which fits the
plan's estimate of -33.8 dBc for a 12 ps net proportional pulse. This is the first recorded attempt at
the spur row. The offset has to be traced (divider output against the pfd's fb input, charge injection of
the pump's steering switches, the trim amplifiers' start) before the pump or pfd is changed.

## 9. Spur window ran into the reference move

The first loop bench runs failed their spur measurement because the window ended on the reference edge
that carries the 30 ps move, so it held 160.15 carrier periods. The window now spans exactly eight
reference periods from the source's own edge, and the bench's test moves its reference edges as the
transistor run does.

## 10. Goals on benches that no row uses

The first clean-clone CI run failed its goals, because signoff runs no bench that no specification row
uses, so the pfd and pump benches never ran and their figures were missing. The three checks (no pulse
under hold, hold settling within 64 ns, vctl leakage under 3 nA) now run as tests in the suite, which runs
both benches at tt, and the benches left the configuration.

## 11. Full settling run cut by the runner's time-out

The first 250 ns run with every block as transistors was stopped by the runner's one-hour limit. The
transistor runs now allow four hours, and the make target can start from a given preset and step.

## 12. Block design failures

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
| buffer | 1.10 points duty sigma at ff, 0.665 V, 125 °C, least of 64 draws 47.52 % | the converter's threshold offsets at 125 °C, where the three corners never ran typical or fast transistors | first stage, pa/pb inverters and cross pair at twice their fins, 48.34 % (buffer notes, section 5) |
| duty | every seed gave the same duty, 51.084 % at tt | signoff's corner header carries its own seed option, and ngspice keeps the first in a deck | the seed line goes ahead of the header's include, and two seeds with the same duty fail the bench |
| duty | the first tt run took 254 CPU-seconds, over its line | a 0.5 ns ring start and long band runs | a 0.25 ns start and 0.9 ns band runs |
| duty | no operating point for seed 2 at tt with 0.30 fF wires, at any step | 10 GΩ shunts too weak for that draw, as in the osc bench at ff | 1 GΩ shunts on every node; the tt figures at 0.15 fF did not move (48.309 and 51.195 %) |
| pump | no operating point in the pump bench at the slow cold crossing | the deck had no shunts, unlike the other block benches | 1 TΩ on every node |
| jitter budget | the pfd's share read 0.219 ps, then 0.238 ps | each kick moved the pump trims, and later cycles carried it | every kicked cycle follows one without a kick, whose shift is taken off (jitter budget notes) |
| jitter budget | the pfd's supply sensitivity read -89 ps/V | pump_int's charge held the pump's own supply change, already in the model | the pfd is judged by the up width less the dn width, 7.9 ps/V |
| osc, duty, buffer | clk_out's 20 fF spread with cap_scale (22 fF at ss, 18 fF at ff) | the specification's load was taken for a design capacitor | the load is fixed at 20 fF in every deck |
| spe | every seed gave the same charge | the corner header's own seed option, kept first by ngspice | the seed line ahead of the header, and equal charges over the seeds fail the bench |
| spe | "Timestep too small" at the supply inductor | a 20 ps step over the first edge and the pfd's hold release | breakpoints every 2 ps over those spans |
| spe | Q_0 read 1.8 % low against a 1 ps run | a trapezoidal sum of the probe current across ngspice's backward-Euler steps after each breakpoint | charge meters, a current-controlled source into 1 pF |
| spe | prop_net_ps read 23 to 36 ps at ss | pump_prop's 150 nA leakage at 125 °C counted as net pulse | the steady current is read before the edge and left out |

## 13. Failures met while the review's repairs went in

The repairs of the first loop's review (junction areas, 20 nm stacks, split band slices, trim presets, the
runner's failure rules, C_1 and C_2 to vdd, the kick) met the failures below. Each block's own notes in
doc/notes/ give the figures.

| Block | Failure | Cause | Fix |
|---|---|---|---|
| ring | the stacks slowed the ring by 42 to 44 % | two 20 nm gates in series carry less than one 40 nm gate, and five hold more charge than one 100 nm gate | MOS load capacitors cut to about half their gate area, band 7 back to 7.7 GHz at tt |
| ring | split band switches at half width cost 12 % of the top frequency | one side carries the whole slice current when the stage is steered | each side at full width, which also keeps the biasgen replica matched |
| ring | singular matrix in the operating point at a MOS capacitor | one device with drain, source and body on a rail leaves an internal node undefined | each load capacitor is a series pair |
| ring | failed gmin stepping at ff | vbp started far from its solution | a nodeset of vbp at vctl |
| runner | a complete waveform read as short | the end check allowed less than the seven digits that wrdata prints | the check allows 1e-6 of the stop time |
| runner | a routine singular-matrix warning failed operating points | ngspice warns before it steps gmin or the sources | a warning fails the run only when no stepping completes before the analysis reports its status |
| pump | the start-up run lost its time step at a 10 ps step | div2 and the buffer on the ring need steps of 2 ps | the start-up bench judges bias nodes only and leaves them off the ring |
| pump | a trim preset through a transmission gate leaked 0.34 µA at ss | the floating replica node left its PMOS at zero gate drive | the replica is parked at vss after hold and the switch is a PMOS alone |
| pump | both trims unsettled after 70 ns with an 8 times replica | its pull down from the upper rail is its sink current | a 24 times replica and a 32-fin preset switch |
| pump | vctl at ss still moving after 70 ns | the centre generator and hold switch were too weak at 0.665 V | both doubled to 80 fins a side |
| pump | 0.15 µA of centre-generator leakage into rep_int at ss | the idle centre node was parked at rep_int | it is parked at vbp |
| loop | a kick measured by line fits moved by 10 % with the windows | vbp still crept and the kick's tail outlasts C_2's time constant | the kicked run is compared edge by edge with an identical run without the pulse, and the tail is extrapolated |
| loop | the transistor run drifted off lock at a steady rate | the operating point drew another supply current, and vdd's drop moved vctl through C_1 | vdd is held at its settled value for the operating point, and the fitted ring acts on vbp - vdd |
| loop | the settling run overshot 100 ps by 46 ps | ω_c / 2π was 4.4 MHz by the kick with five pump_prop legs | pump_prop scaled by the kick's factor |
| model | the bandwidth at N = 10 fell to 9.0 to 9.9 MHz with 12 legs | k_p I_p / N at N = 10 is 0.65 to 0.90 of its value at N = 20, so ω_c is not held over N | pump_prop at 15 legs, a factor of 1.25 |
| model | a second transient in one deck failed the runner | its operating point starts from the first run's end | one run a deck |
| model | pump noise referred in the wrong unit, and its flicker overstated a hundredfold | the reference period was left out, and gated flicker was taken as d S | S_e = (d W + d^2 F) T^2 / I^2 with a test worked by hand |
| logic | targets just past band 7 locked with a static offset | pump_prop holds vbp off its bias while up is on | the bench takes band 7's reach as its table top plus k_p I_p |
| logic | a target far beyond band 7 locked on the count with a 3.5 ns phase error | pump_prop alone held the railed loop on frequency | band 7's last window measures band 7 again, and a count under 26 of 32 sets cal_fail |
| logic | a single loss of lock 1 to 2 µs after release ended in cal_fail | the 2 µs timer ran on through the lock | a lock stops the timer, and the next release after a loss starts it again |
| logic | the search's windows opened 2 cycles after a band change, not 4 | the count reaches fb_sample two edges late | each window opens two cycles later, so the search takes 128 cycles |
| logic | the cal_fail timer fired at 501 and 502 cycles | it started on the cycle after hold fell | it starts at 1 on that cycle |
| logic | Icarus refused a conditional between two enum constants | a limit of that simulator | the state updates are written as if and else |

## 14. Drift of the transistor run

The transistor run started from the settling run's final state drifted by 7.68 ps at tt, 11.75 ps at ss and
3.69 ps at ff across its spur window, against the 2 ps that the bench's goal allows (loop bench runs of
section 2 of the README). Two causes were found at tt. The settling run's 100 ps step leaves a tail with
the integral path's time constant (about 0.97 a cycle) that still falls by 0.2 to 0.3 ps a cycle at 248 ns,
so the 20-cycle mean that places the transistor run's reference is several ps from the lock point. The
transistor run's first reference edge is also placed by scaling the trim run's first fb edge by the trim's
frequency error, which a trim short of its 0.02 % (-0.31 % at tt) misplaces by about 10 ps.

A scratch copy that starts from the tail's fitted limit of the phase error, vctl and vbp, and finds the
first fb edge with a short placement run of the same deck (about 1.4 CPU-minutes), drifted by -0.70 ps at
tt with a spur of -46.4 dBc and a correction of 26.7 ps. It has not run at ss and ff, so it is not yet in
the bench. Checks of the other suspects, at tt: both pump trims still move by a few µV a cycle at the end of
the settling run, which the fixed start shows to be harmless, and the behavioural fb edge accounts for
about 2 ps of the difference between the two loops' offsets.

## 15. Goals on bench figures

The first clean-clone CI run of these changes stopped its goals check with an error on every goal: signoff's
goals read only the figures of the specification's rows (spec.ROW), not the other figures a bench prints,
so startup.hold_pulses, startup.hold_cycles, startup.hold_settle_ns, startup.leak_na, osc.gain_loss_pct,
osc.swing_loss_pct and loop.drift_size_ps could not be judged there. The goals stay in the configuration
with 'tool:' rows in the pending list. The start-up and oscillator benches now hold their own bounds and
fail when a figure is over it (checked at tt, where both benches passed). The drift stays printed only,
because it is unmet at every corner and a failing loop bench would hide every loop row.

## 16. 5.0 GHz in the top band

After the junction terms and the 20 nm stacks, the window-centre frequency of band 7 was 5.01 GHz at tt and
4.34 GHz at ss (model bench fits of the clean-clone CI run on commit 80f5df4), so the search put 5.0 GHz in
band 7 at tt and ss. A loop that later rails short has no band above it, and the logic bench's railed case
failed on it. The MOS load capacitors of vco_cell were cut from 96 to 78 fins (NMOS) and from 192 to 156
fins (PMOS), which raises every band by about 14 %. 5.0 GHz now falls in band 6 at tt, band 7 at ss and
band 4 at ff (cell notes, section 7). At ss it stays in band 7, because the spread from tt to ss (about
13 %) is wider than the step between band centres.

## 17. Bias generator noise

The random jitter estimate was 4.86 ps at tt, of which biasgen gave 4.10 ps, almost all of it channel
thermal noise of the amplifier, which ran from a 9.7 µA reference. Most of the integral lies between 3 and
50 MHz, inside the loop's own band, so a filter pole on vbn could not remove it. The amplifier now runs at
sixteen times its current with eight times the input fins, and its compensation capacitor is scaled so
that vbn answers a vctl step as fast as before. biasgen's share fell to 2.73 ps and rj_ps to 3.73 ps at
tt (model bench, biasgen notes). What is left of biasgen's share is the replica's and the half-buffer's own
noise, which the amplifier cannot reach.

## 18. Lock time at ss and the N = 10 bandwidth

lock_time was 2496 ns at ss, N = 10. The search left band 3 5.8 % fast, and the overdamped integral path
(ζ 2.5) closed it with a 415 ns tail. pump_int's sink was raised from 11/12 to 19/12 of its feed. The
ring's re-centring then lowered k_p in the N = 10 band to 0.55 of its N = 20 value at tt, which took
bw_n10 below 10 MHz at tt and ff with 14 pump_prop legs, so pump_prop stays at 15 legs. The model bench
gives lock_time 1040, 1380 and 1016 ns and bw_n10 10.37, 10.98 and 10.40 MHz at tt, ss and ff (pump notes).
The bandwidth at N = 10 keeps only about 4 % of margin, because ω_c follows k_p I_p / N, which is not held
over N by a pump current that tracks the ring's tail.

## 19. Model against the settling run

model_error_pct was 26.0 % at ss and 25.1 % at ff. The settling run is not released at its own lock point:
at its first reference edge vctl - vdd is 0.3 to 1.35 mV off its final value, because of the short hold
pulse at the start, the supply's own settling and the proportional pump's net pulse at the static offset.
The loop then starts with a frequency error that only the integral path removes, which the model did not
know. The model now takes the measured starting frequency error as a term of its recurrence, and the
errors are taken about the tail's fitted limit. The metric is unchanged (loop notes).

## 20. Leakage operating point with a floating net

With the trim preset drained into an unconnected net (the start-up fault), the leakage operating point
at ff found no solution, so the bench exited and the fault was not caught there. Every node of the leakage
deck now has a 10 TΩ shunt, which moves the clean figures by less than 1 pA (start-up notes).

## 21. Target far out of range reached by the proportional path

The logic bench's far case scales every band table by 0.45. On the re-centred ring band 7 then tops out at
3.92 GHz at tt, and pump_prop held on for good adds k_p I_p, 1.44 GHz, so the plant reached 5.0 GHz with
the integral path railed and a phase error near 3.5 ns, and the sequencer locked on the count. k_p I_p
equals N ω_c, which the bandwidth rows hold near 1.2 to 1.5 GHz at N = 20, so the count alone cannot tell
such a lock from a good one.

The search now judges band 7's own reach. Band 7 has no band above it, so its last window measures band 7
again over 32 cycles, and a count under 26 sets cal_fail with hold still asserted. Band 7 rises at most
1.33 times above its window centre at ss (1.328 in the band tables, against 1.533 at tt and 1.712 at ff),
so a target beyond the integral path's reach counts under 24.1 there, which reads 25 at most. A first
floor of 12 on the 16-cycle count of the search let such targets through at ss. The count reads its true
value rounded up or down, so a target 7 % beyond band 7's top read 12 and locked with a phase error of
1.1 ns. With the 32-cycle floor the cases 0.3 %, 3 % and 7 % beyond band 7's top at ss, and the far case
and the cases 0.5 %, 1.2 % and 20 % beyond band 7's reach at tt, end in cal_fail at the end of the search
(`make logic`, sequencer notes). The price is that at ss a band 7 whose top lies less than 4 to 8 % above
the target is refused, since vctl would lock that close to the window's end.

The floor guards only the search. A band written through BAND, or a loop whose band drifts after lock, can
still be held on frequency by pump_prop with the integral path railed, and the count test passes it. A
comparator on vctl at the window's ends would catch both, and is not built (design review, section 4).

The floor has since been removed. Architecture section 4 now judges band 7's reach by vctl after the
release through vctl_mon, whose thresholds at 0.20 V and vdd - 0.20 V also end a lock held by pump_prop
with the integral path railed. The floor refused targets inside band 7's reach (the ss table scaled by
0.802 and the tt table scaled to a 5.25 GHz top both lock at N = 20 on the new rule). The sequencer notes
give the cases and both runs.

## 22. Fault reruns over the fault line

The model-row fault halved pump_prop's reference and failed bw_n20. A fault reruns its row's bench at each of
the row's corners, so it cost about 41 CPU-minutes against the 20 of the fault line. It is replaced by a
slip in the bias amplifier's reference stack, which fails the jitter row, judged at tt alone (4.56 ps
against 3.73 ps clean, model bench at tt on commit fdcb191 with the patch applied).

## 23. Static phase error and pump_prop's net pulse under mismatch

The spe bench meets the 15 ps row at every corner, 11.8, 10.5 and 11.1 ps at tt, ss and ff, with the worst
seed at N = 10, where I_i is about half its N = 20 value. pump_prop's net pulse reads 12.7 to 14.0 ps,
against the 7 ps that architecture section 5 allows, where the reference spur would reach about -35 dBc.
No locked row judges that budget, and the loop bench carries no mismatch, so the spur under mismatch has
not been run. Most of the worst seed's charge comes from pump_int's trim amplifier (MN15 and MN16, two fins
each), and the lever is a larger input pair there (spe notes, section 7). With every wire load doubled the
ss figure rises to 14.25 ps, 5 % inside the row (wire-load study, section 4).

## 24. Bandwidth across bands, N and the crossings

ω_c follows k_p I_p / N, and k_p depends on the band and on how near threshold the ring's loads run. The
N = 10 bandwidth keeps 2 to 4 % above 10 MHz at tt and ff, and doubled wires take the tt margin to 1.1 %.
At the slow cold crossing k_p at N = 20 is 1.3 times its ss value and bandwidth_n20 reads 17.58 MHz,
over its 17 MHz (corner crossings, section 7.1). With doubled wires at ff, bands 4 and 5 tie for 5.0 GHz,
and in band 5 the loop bench's model gives 17.36 MHz. A single change of I_p cannot serve both ends. The
lever is a pump current chosen by band, so that k_p I_p / N stays near the middle of the window. It is
built as extra feeds of both pumps in bands 0 to 3, switched by band2 (pump notes, section 8), and the
model bench then gives 11.6 to 13.5 MHz at N = 10 and 13.5 to 14.7 MHz at N = 20 over tt, ss and ff
(pump notes, section 9).

## 25. Pump bench at slow cold

The pump bench found no operating point at the slow cold crossing, where ngspice's gmin and source
stepping failed at biasgen's replica node. A shunt on every node, as the oscillator, start-up and divider
benches carry, lets it solve with biasgen at its expected bias, and the start-up run from en low reaches
the same state, so the failure was the deck's, not the circuit's. The bench's shunt is 1 TΩ, which moved
the tt figures by at most 2 pA of vctl leakage (0.090 against 0.088 nA, int_net_ps -2.005 against -2.004)
and solves at slow cold (int_net_ps -7.00 ps at band 4 and 0.354 V, leak 0.044 nA), from
`BAUSEL_CORNER=tt python3 benches/pump.py` with and without it and `BAUSEL_CORNER=ss BAUSEL_AT=temp=-40`.

## 26. Supply pushing against the proportional gain

The ring pushed by about -0.56 GHz/V at 5 GHz, because its NMOS load capacitors on vss grow with the
output levels that follow vdd. Splits of the load capacitance between vss and vdd brought the pushing to
+0.066, +0.117 and -0.083 GHz/V at tt, ss and ff, close to the 0.06 GHz/V of the ripple budget but not
inside it, since the pushing also moves with the band and with vctl. The same split raised the ring's
df/dvbp by 27 %, because a PMOS capacitor on vdd grows with the swing where an NMOS capacitor on vss
shrinks, and bandwidth_n20 at tt rose to 21.5 MHz. The ring keeps its band plan's capacitors. A null
that holds needs pump_prop's current cut by 0.87 at N = 10 and 0.65 at N = 20 together with it (cell
notes, section 9).

## 27. Short pulse charge of the matched pump

The matched pump's pump_prop delivered 78 to 86 % of its steady current times the pulse width in the
model bench's 100 ps kick, and the transistor loop corrected 8 to 21 % less a cycle than the model, so
kp_agreement missed at tt and ff. The 256-fin cascode under the switches put 288 fins of drain on the
switched node, which swings by the difference between rep_prop and vbp at every edge, and that charge came
out of the pulse. The cascode is now 32 slvt fins, the kick delivers 93 to 96 %, and kp_agreement reads
4.8, 3.8 and 8.7 % (pump notes, section 12).

## 28. Transistor run started off the transistor loop's offset

With the matched pump the settling run's tail at tt still crept with the trims, its geometric fit put the
limit 17 ps beyond the last error, and the transistor run started 11 ps from its own offset and drifted
4.83 ps across the spur window. The transistor run now gets 6 cycles before the window, and a tail that
creeps by at most 0.1 ps a cycle, which the fit cannot extrapolate, starts it from its last value. The
same rule let the slow cold crossing and N = 12 and 14 of the N sweep run through (loop bench notes,
section 13).

## 29. C_2 halved with R in the jitter attempt

The first build of the second jitter attempt halved C_2 with biasgen's R, which cut R C_2 to a quarter, and
the model bench's kick fit at N = 20 stopped because the kick pair's difference decayed to the run's floor.
R falling by two needs C_2 doubled to hold the pole. The attempt was rebuilt with 2 pF (jitter notes).
