# Sequencer and logic bench notes

## 1. Design

The sequencer (rtl/sequencer.sv) follows architecture section 4. The fb_clk
count is an 8-bit Gray counter in the fb_clk domain. ref_clk samples it
through two flip-flops and converts it to binary, and a window's count is the
difference of two samples. The fb_clk domain is reset from the synchronised
reset and released by a two-flip-flop chain of its own, so every output and
register is defined from the first clk edge with rst_n low, whether or not
rst_n ever had a falling edge, and with fb_clk stopped.

vctl_hi, vctl_lo and phase_ok pass through two flip-flops each, and a counter
of the reference cycles in a row with phase_ok high stops at 16. After reset
the start window holds hold and en for 16 cycles with div_rstb low. The override band,
or band 4 for the search, is applied as the window begins. The band search
measures each trial band over 16 cycles after 4 cycles of settling. The count
reaches fb_sample two edges after the counter, so each window opens 6 cycles
after the band change, and each step takes 24 cycles. The last window
measures whichever of the chosen band and the next one up the last step did
not measure, over 32 cycles, and compares it with the last step's count
doubled. A tie keeps the chosen band, and band 7 is measured again. hold then
stays asserted for 8 more cycles on the final band, so it is released
16 + 3 × 24 + 39 + 8 = 135 cycles after the start. With BAND's override
enabled the search is skipped and hold falls 8 cycles after the start window.

The lock test keeps a running sum of (count - 32). Before lock the sum is
cleared whenever a window takes it beyond ±1, and locked is asserted after
four consecutive windows inside, the last of them with vctl_mon quiet and
with phase_ok high for the last 16 reference cycles. A fourth window that
passes the count and vctl_mon while the phase test is not met keeps the sum
running, and the phase test is tried again at each later window end for as
long as the sum stays within ±1. phase_ok takes no part after lock. After
lock the sum is never cleared, and leaving ±2, or vctl outside the window for
16 consecutive cycles, is a loss of lock. A failed attempt is a rail (16
consecutive cycles outside) before lock, or a loss within 16 windows of lock.
Band 7 railed low or band 0 railed high sets cal_fail at once, and so does a
second failed attempt at the same band and P. The record of a failed attempt
is cleared after 16 windows of continuous lock. The 2 µs timer starts at the
first release of hold after reset or a write and sets cal_fail exactly 500
cycles later unless locked is asserted by then. A lock stops it, and the next
release after a loss starts it again. On cal_fail the sequencer stops with
hold asserted.

oe is low from reset until the first lock, during every search and after
cal_fail. It rises with locked and stays high through a loss that does not
start a search.

locked therefore means that the feedback count has matched 32 a window over
four or more windows, that vctl lies inside the control window, and that the
pfd has seen at most 40 ps of phase error beyond its reset pulse in each of
the last 16 reference cycles. phase_ok is lock_det's verdict on one reference
cycle (architecture, section 3). A loop that pump_prop holds on frequency
with a standing phase error, its integrator creeping toward a rail, passes
the count and vctl_mon for microseconds but never the phase test, so it ends
in cal_fail from the 2 µs timer without locked ever rising (design review,
R79).

A two-bit Gray count on clk is sampled in the fb_clk domain through two
flip-flops. While the loop runs (hold low) two fb_clk cycles without a change
set ref_missing, which drives ref_lost and freeze at once and gates locked.
clk is the clock that has stopped, so these three outputs are combinational
from the fb_clk flag. When ref_clk returns, the clk domain sees the
synchronised flag, holds freeze itself, and hands it back through an
acknowledge, so freeze has no gap. freeze then falls on a reference edge, so
the pfd's first event is a feedback edge, and the lock windows run as after a
release. A re-acquisition that rails or runs out its 500 cycles starts the
whole search instead of setting cal_fail.

Holdover is the state between freeze and the return of ref_clk. The pfd is
held reset, vctl stays on C_1 and clk_out keeps the frequency it had when
freeze rose. Before freeze the pfd sees feedback edges alone for the 4
fb_clk cycles that the loss detector takes in the plant. Its missing-reference latch (architecture, section 4) stops
dn at the second feedback edge without a reference edge between, so vctl
moves by one fb_clk cycle of dn at most and the held frequency stays within
1.5 % of the target (design review, R80).

The signals that cross between the two clock domains are listed below. Each
enters its new domain through two flip-flops, and the constraint file must
treat every one of them as asynchronous.

| Signal | From | To | Form |
|--------|------|----|------|
| fb_gray[7:0] | fb_clk | clk | Gray count, sampled every cycle |
| ref_code[1:0] | clk | fb_clk | Gray count, sampled every cycle |
| holdover_arm | clk | fb_clk | level, arms the loss detector while hold is low |
| holdover_freeze | clk | fb_clk | level, acknowledges ref_missing |
| ref_missing | fb_clk | clk | level, also drives freeze, ref_lost and locked without a clk edge |
| phase_ok | lock_det, on a delayed ref_clk | clk | level, lock test only |
| reset_n | clk | fb_clk | asynchronous assertion, release through two fb_clk flip-flops |

## 2. Registers

The register block is read and written on clk. Its fields follow.

| Addr | Name   | Bits | Field            | Access | Reset |
|------|--------|------|------------------|--------|-------|
| 0    | CTRL   | 0    | enable           | rw     | 1     |
|      |        | 1    | relock on loss   | rw     | 1     |
|      |        | 7:4  | P (5 to 10)      | rw     | 10    |
| 1    | BAND   | 2:0  | override band    | rw     | 0     |
|      |        | 7    | override enable  | rw     | 0     |
| 2    | STATUS | 0    | locked           | r      | 0     |
|      |        | 1    | cal_done         | r      | 0     |
|      |        | 2    | cal_fail         | r      | 0     |
|      |        | 5:3  | band             | r      | 0     |
|      |        | 6    | bad write        | r/w1c  | 0     |
|      |        | 7    | ref_lost         | r/w1c  | 0     |
| 3    | COUNT  | 7:0  | last window      | r      | 0     |

A CTRL write with P outside 5 to 10 is refused whole and sets bad write. An
accepted write of CTRL or BAND, the P in use included, restarts the whole
sequence. STATUS ref_lost records that freeze was asserted since it was last
cleared, while the ref_lost port follows the loss itself.

## 3. Plant and lock time

The plant (model/bausel/plant.py) advances the ring phase between events
(reference edges, divider toggles and the pfd's reset) with the pumps
constant over each step. The proportional offset relaxes toward
k_p I_p (up - dn) with the time constant R C_2, so a kick's whole phase shift
is k_p Q. vctl is in volts and runs from 0 to vdd. The band tables span the
control window (0.25 V to vdd - 0.25 V) and the frequency is held at their
end values beyond it. vctl_mon compares vctl at each reference edge with
0.20 V and vdd - 0.20 V, both moved by the case's comparator offset. freeze
holds the pfd in reset with the centre tie off, so vctl stays where it is,
and the plant logs clk_out's mean frequency over each step with oe.

The plant's lock_det measures each pfd pulse from the rise of its first
flip-flop to the rise of the second, which starts the reset, so the measure
is the phase error itself, either sign. A reference cycle in which a pulse
ends or still runs at the cycle's end with a measure over 40 ps
(PHASE_LIMIT in plant.py) drives phase_ok low for the next clk edge. The
pfd's missing-reference latch is set by a feedback edge that finds dn still
set. It resets both flip-flops at once, keeps them reset, and holds the up
flip-flop reset through the next reference edge, which clears it. A
reference edge that freeze keeps from the pfd still clears the latch, as in
the cell. `Plant(..., ref_latch=False)` gives the pfd without the latch,
whose dn stays on until freeze, and `python3 benches/logic.py
--pfd-without-latch` runs every case on it.

lock_time(fit, n, workdir, seed) in model/bausel/lockrun.py resets the
sequencer, writes P = N/2 eight cycles later (unless N is 20, the reset
value), runs 1200 reference cycles with vctl_mon driven from the plant's
vctl, and returns the later of the rise of locked and the settling of the
phase error within ±10 ps of the mean of its last 50 edges, counted from the
release of rst_n. It raises LockRunError when locked never rises or falls
again, when cal_fail is set, when freeze rises or when oe is high in the
search or low at the end.

The band tables in tests/cases were typed from the corner fit line that the
model bench printed at tt, ss and ff on the cells of commit e01e344, and each
table names its run. The lock times below were printed by the logic bench's
lock cases (benches/logic.py, seed 1) on commit 2ed8a7b. Each is 28 ns later
than before, the 8 cycles that hold now stays on the final band less the
cycle the last window gave up. The model bench (`signoff sim
signoff/bausel.toml model`) printed the same lock times on the same commit,
so lock_time_ns reads 1088 ns at tt, 1492 ns at ss and 1076 ns at ff.

| N  | tt               | ss               | ff               |
|----|------------------|------------------|------------------|
| 10 | 1076 ns (band 1) | 1492 ns (band 2) | 1076 ns (band 0) |
| 12 | 1076 ns (band 2) | 1356 ns (band 3) | 1076 ns (band 1) |
| 14 | 1088 ns (band 3) | 1076 ns (band 4) | 1076 ns (band 2) |
| 16 | 1076 ns (band 4) | 1116 ns (band 5) | 1076 ns (band 3) |
| 18 | 1084 ns (band 5) | 1180 ns (band 6) | 1076 ns (band 3) |
| 20 | 1064 ns (band 6) | 1064 ns (band 7) | 1064 ns (band 4) |

With the phase test (logic bench on commit dfd1d29) every lock case printed
the same lock time and band. locked itself rose later at ss with N = 10
(1332 ns against 1076 ns) and N = 12 (1204 ns against 1076 ns), where the
count test passed with 87 and 57 ps of phase error left, but there the lock
time was already set by the settling of the phase error.

The model bench (`signoff sim signoff/bausel.toml model --corner C`) ran the
sequencer of dfd1d29 around the fitted plant on commit 811fbc1 and read
lock_time_ns 1176 ns at tt (N = 18, band 5), 1516 ns at ss and 1076 ns at ff,
and at -40 °C 1204, 1444 and 1076 ns. Every one lies inside the 1.75 µs
budget of architecture section 4 and the 2000 ns row. At tt and ff the lock
time at each N equals that of the clean-clone run on commit 9572975, and at
ss the worst over N does. The bench took 449, 475 and 422 CPU-seconds for
its model part at tt, tt at -40 °C and ff.

## 4. Bench cases

The bench prints one line a case and the failed checks under it. Every case
also checks that p_sel moves only under hold, that no output is unknown after
reset, that oe is low whenever hold is asserted and high whenever locked is,
and that hold falls 8 or more cycles after the last band change. Every lock
also checks that the phase error stayed within 40 ps over the 16 reference
cycles whose phase_ok the rise of locked saw (cycles E - 19 to E - 4 for a
rise seen at cycle E, through the synchroniser and the run counter). The
cases that the revised section 4 added or changed follow.

| Case | Finding | What it shows on commit 2ed8a7b |
|------|---------|---------------------------------|
| ss_scale_0p802_mon_{m25,0,p25} | R53, R60, R79 | ss tables × 0.802 (band 7 tops at 5.25 GHz), N = 20, thresholds moved -25, 0 and +25 mV: lock in band 7 at vctl 0.266 V, lock time 1856 ns; on dfd1d29 locked rises at 1704 ns, once the phase error is inside 40 ps |
| tt_top_5p25ghz_mon_{m25,0,p25} | R61, R60 | tt tables scaled to a 5.25 GHz top of band 7: lock in band 7 at 0.264 V, lock time 1728 ns; on dfd1d29 locked rises at 1576 ns |
| phase_ok_dropout_before_lock | R79 | tt, N = 20, undisturbed lock at cycle 270: phase_ok forced low for the one cycle E - 19 puts the lock off by exactly one window, the sum kept, and at E - 20 leaves it at E (7061fbf). With a run length of 15 the first check fails |
| target_0p5pct_beyond_band7_top_{tt,ss} | R79 | band 7 scaled so that 5.0 GHz lies 0.5 % beyond its table's top, N = 20: pump_prop holds the frequency with 69 ps (tt) and 78 ps (ss) of error while vctl creeps below the window (0.243 V at the end), never locked, cal_fail from the 2 µs timer 2000 ns after the release (dfd1d29) |
| target_0p5pct_beyond_band7, target_1p2pct_beyond_band7 | R53 | cal_fail 648 and 660 ns after the release, never locked |
| band_override_short_of_target | R41 | BAND = 2 at tt, N = 20: each lock held by pump_prop ends after 360 ns through vctl_mon, cal_fail at the second failed attempt |
| three_dips_record_cleared | R54 | dips after lock, 3000 cycles after the next lock and 100 cycles after the third: three losses, no cal_fail, locked at the end |
| hold_after_final_band | R55, R65 | hold falls 8 cycles after the final band of a search at N = 14, and 23 after the override band, which is applied as the start window begins |
| ref_clk_stopped_1us_ff_n10 | R57, R62 | ff, N = 10, band 0: freeze 4 fb_clk cycles after the last reference edge, locked low, div_rstb high, clk_out at most +0.67 % of the target, relock 544 ns after the return with no search |
| ref_clk_stopped_1us_{tt,ss,ff}_n10 | R80 | held clk_out from 50 ns after freeze to the return within 1.5 % of the target: -0.57, -0.36 and -0.97 % at tt, ss and ff, at most +0.12, +0.10 and +0.28 % after the return (dfd1d29) |
| ref_clk_stopped_band_falls_short | R57 | tt, N = 20: band 6 falls 1 % short of the target during the stop, so the re-acquisition rails and the search runs 768 ns after the return, then locks in band 7 |
| oe_through_two_searches | R62 | oe low through both searches and rising with each lock |
| fb_edges_on_clk_edges_fb_first, _clk_first | | COUNT 32 in every window and lock, with fb_clk's edges on clk's in both orders |
| p_written_in_search, p_in_use_written, back_to_back_writes | | each write restarts the sequence, and the last values written hold |

The reset test runs twice: with rst_n unknown for two clk edges and then
low, with fb_clk running, and with rst_n low from time zero with no edge
(tests/logic/reset_top.sv) and fb_clk stopped, read at the first clk edge, in
reset, after the release and 60 cycles into the search.

Five earlier cases tested the band 7 count floor, which section 4 removed.
They are rewritten to the new rule and keep their names. target_far_out_of_range
and target_20pct_beyond_reach now end in cal_fail when vctl rails after the
release (616 and 636 ns), not at the end of the search. The three ss cases
(band 7's top 7 %, 3 % and 0.3 % short of the target) may lock on pump_prop
first, so they check that every such lock ends in the rail and cal_fail. They
held lock for 356 ns, 1396 ns and 14.6 µs (note 11). fb_clk_stopped ends in
cal_fail from the 2 µs timer, since a count of 0 chooses band 7 and is no
longer refused at the search.

## 5. Runs on the earlier sequencer

The cases of R53, R54, R56, R57 and R61 must fail on the sequencer before
this revision (commit 0f4df03) and pass on this one. That sequencer lacks the
new ports, so it was run behind tests/cases/sequencer_old_ports.sv, which
ties freeze and ref_lost low and oe high and leaves the monitor inputs
unconnected. The command was `python3 benches/logic.py --rtl FILE`, where
FILE holds `git show 0f4df03:rtl/sequencer.sv` with the module renamed
sequencer_core, followed by the shim. Both runs used the bench of commit
2ed8a7b, and their lines for those cases are compared below.

| Finding | Case | Sequencer of 0f4df03 | Sequencer of this revision |
|---------|------|----------------------|----------------------------|
| R53 | ss_scale_0p802_mon_{m25,0,p25} | cal_fail at the end of the search, never locked | locked in band 7, lock time 1856 ns |
| R61 | tt_top_5p25ghz_mon_{m25,0,p25} | cal_fail at the end of the search, never locked | locked in band 7, lock time 1728 ns |
| R54 | three_dips_record_cleared | cal_fail at cycle 3977, at the third dip | three losses, locked at the end |
| R56 | reset with rst_n low from time zero | 10 unknown output bits (band, STATUS and COUNT in the search) | none |
| R57 | ref_clk_stopped_1us_ff_n10 | locked held high, no freeze, a search after the return, clk_out up to +92.6 % | freeze after 4 fb_clk cycles, +0.67 %, relock with no search |

The earlier sequencer failed 140 checks in all (27.8 CPU-seconds), most of
them the oe and hold-timing checks that every case now makes, and the
override, far and short cases whose rules changed. The revision fails none
(33.8 CPU-seconds, 652 checks in 52 cases). `signoff sim signoff/bausel.toml
logic` read logic_bench 0 and logic_reset 0 on the same bench. The case
ref_clk_stopped_band_falls_short was added after these runs and was run on
the revision alone (53 cases, 665 checks, no failure, 23.8 CPU-seconds).
On commit 345c550 `signoff sim signoff/bausel.toml logic` read logic_bench 0
and logic_reset 0 again, with logic_cpu_s 26.7.

### 5.1 The phase test and the missing-reference latch

The cases of R79 must fail on the sequencer of commit f5527bb, before the
phase test, and pass on this one. That sequencer lacks phase_ok, so it was
run behind tests/cases/sequencer_f5527bb_ports.sv, which leaves the input
unconnected. The command was `python3 benches/logic.py --rtl FILE`, where
FILE holds `git show f5527bb:rtl/sequencer.sv` with the module renamed
sequencer_core, followed by the shim. The bench was that of commit bc4772c.
The case of R80 must fail on the plant's pfd without its latch, so the
revision was also run with `python3 benches/logic.py --pfd-without-latch`.
The lines of those cases are compared below.

| Finding | Case | Before | This revision |
|---------|------|--------|---------------|
| R79 | target_0p5pct_beyond_band7_top_tt | f5527bb: locked at cycle 302 and held to the end with oe high, no cal_fail | never locked, cal_fail 2000 ns after the release, 69 ps of error |
| R79 | target_0p5pct_beyond_band7_top_ss | f5527bb: locked at cycle 270 and held, no cal_fail | never locked, cal_fail 2000 ns after the release, 78 ps of error |
| R79 | ss_scale_0p802_mon_{m25,0,p25} | f5527bb: locked at 1064 ns with 487.2 ps of error in the cycles before | locked at 1704 ns with the error inside 40 ps, lock time 1856 ns |
| R80 | ref_clk_stopped_1us_{tt,ss,ff}_n10 | no latch: held at -1.95, -1.64 and -4.29 % | -0.57, -0.36 and -0.97 % |

On f5527bb the bench failed 20 checks in 14 cases (25.0 CPU-seconds). Besides
the R79 cases, the phase check failed at every lock that rose with more than
40 ps of error: the tt shape at 5.25 GHz (486.8 ps), ss with N = 10 and 12
(87.3 and 56.7 ps, the first lock of ref_clk_stopped_1us_ss_n10 too),
hold_after_final_band with BAND (47.4 ps), and band 5 through BAND in
band_override and back_to_back_writes (45.4 ps).
Without the latch the revision failed the three held-frequency checks alone
(26.2 CPU-seconds). With the latch `signoff sim signoff/bausel.toml logic`
read logic_bench 0 and logic_reset 0 on the same commit (57 cases, 770
checks, logic_cpu_s 26.5). The case phase_ok_dropout_before_lock came after
these runs. On its commit, 7061fbf, the sequencer of f5527bb failed it too
(21 checks in 15 cases, 22.5 CPU-seconds), and `signoff sim
signoff/bausel.toml logic` read logic_bench 0 and logic_reset 0 (58 cases,
778 checks, logic_cpu_s 22.1).

## 6. Planted fault

The logic fault failure_record_never_clears
(tests/faults/failure_record_never_clears.patch) removes the clearing of the
failed-attempt record after 16 windows of lock. On a patched copy the bench
failed 2 checks, both in three_dips_record_cleared (cal_fail at cycle 3998,
not locked at the end), and every other case passed. The phase test moved
the patch's hunk, and on commits bc4772c and 7061fbf a patched copy failed
the same 2 checks and nothing else. It replaces
band7_compare_wraps, whose guarded rule (band 7 measured against the count
floor) is gone.

## 7. Notes from the bench

1. A target up to a few percent beyond the top of a band table is held by the
   proportional path. pump_prop's current keeps vbp off its bias for as long
   as up is on, so a loop whose integral path is railed still locks. The
   plant alone at tt, N = 20, band 7, run for 2000 cycles, held targets 0.5 %
   and 1.2 % beyond the table top with static phase offsets of 130 ps and
   310 ps. The bench therefore takes band 7's reach as its table top plus
   k_p I_p, the shift at full duty.
2. Past that reach the pfd's duty sweeps from 0 to 1 with each slipped cycle,
   so the railed loop falls short by about 4 to 5 % on average (30 or 31
   counts a window at tt), and the four-window test is never passed. A 20 %
   dip was corrected within the window (counts 30 and 33) and did not trip
   the ±2 test, so the failed-attempt cases use 50 % dips.
3. The cal_fail timer first fired 501 and then 502 cycles after release,
   because it started on the cycle after hold fell. It now starts at 1 on that
   cycle, and the bench requires exactly 500 cycles.
4. On the first band tables, at ss and N = 10 the lock time was 1904 ns, 96 ns
   inside the specification's 2 µs, because band 0 had to be pulled 57 mV from
   the window centre. The typed tables carry two points a band, so K_VCO is
   the mean slope over the window.
5. cocotb's runner hands the simulator its own sys.path and overrides
   PYTHONPATH, so lockrun places model/ on sys.path before it runs.
6. Icarus rejects a conditional operator between two enum constants assigned
   to an enum variable, so the state updates are written as if and else.
7. The far case (every table scaled by 0.45) locked on the count in band 7
   with the integral path railed and a phase error near 3.5 ns, which led to
   the band 7 count floor of 26. That floor refused targets inside band 7's
   reach (R53, R61) and is gone. The same targets now rail after the release
   and end in cal_fail within 0.7 µs.
8. A single loss of lock between about 250 and 500 cycles after the first
   release once ended in cal_fail, because the 2 µs timer ran on through the
   lock. The cases with one 50 % dip 100 and 250 cycles after lock relock
   1056 ns after the loss.
9. A first run on the revised sequencer left oe high for one cycle after each
   loss, because oe fell in the start state rather than on the edge that
   asserted hold. Every path that asserts hold now drops oe on the same edge.
10. With four quiet fb_clk cycles before freeze (7 after the last reference
    edge), the stopped-reference case at ff, N = 10, read +1.04 % on the
    return. Until freeze the pfd sees feedback edges alone and holds dn on,
    so vctl rose 30 ns at the full pump current and the ring fell 6.4 % below
    the target. The re-acquisition then overshot by 1.04 %. Two quiet cycles
    freeze 8 ns sooner, the held frequency is 4.7 % low and the overshoot
    +0.67 %. A single toggle flip-flop was not used because a toggle sampled
    at half the reference rate, as in a 50 % dip, can read the same value for
    many cycles. The two-bit count changes between any two samples 1 to 3
    reference periods apart.
11. vctl_mon's thresholds lie 50 mV outside the control window, and the plant
    holds the frequency at the table's end beyond it. A target just beyond
    band 7's reach can then be held by pump_prop at a small duty while vctl
    drifts toward 0.20 V at that duty's share of the integral current. At ss
    with band 7's top 0.3 % short this took 14.6 µs, during which locked was
    high with the static phase offset that pump_prop's duty needs, before the
    rail set cal_fail. A ring that still speeds up below 0.25 V would reach such a
    target instead, so the case stands as a property of the plant's table
    ends rather than a miss.
12. The loss detector runs on fb_clk. A first form of the failed
    re-acquisition case moved band 6 to 44 % of its table at the start of
    the stop, while the pfd still held dn on. k_p I_p then took more than
    the ring's whole frequency, fb_clk stopped in the plant, and freeze never
    rose. The case now moves the band 100 ns into the stop, after freeze. A
    ring that stops before freeze leaves vctl to the pump, as with no
    detector, and the search follows the return of ref_clk.
13. With the phase test the loops of note 11 no longer lock. On commit
    dfd1d29 the ss cases with band 7's top 7 %, 3 % and 0.3 % short of the
    target end in cal_fail 1000, 1912 and 2000 ns after the release without
    a lock, where they had held lock for 356 ns, 1396 ns and 14.6 µs, the
    last two from the 2 µs timer. The same holds for
    band_override_short_of_target: with no lock to stop it, the timer runs
    on from the first release through the second search and sets cal_fail
    at 2000 ns, 104 ns before the second attempt's rail would have (2104 ns
    on f5527bb). Its check now accepts either end.
14. Without the pfd's missing-reference latch the plant held dn on for the 4
    fb_clk cycles before freeze, and the held clk_out read -1.95, -1.64 and
    -4.29 % at tt, ss and ff, N = 10. With the latch dn stops at the second
    feedback edge, a little over one reference period after the last
    reference edge because the ring slows as dn acts, and the held frequency
    reads -0.57, -0.36 and -0.97 %.
15. The plant models the latch by its behaviour: set by a feedback edge that
    finds dn set, held until a reference edge clears it. A flip-flop whose
    data is dn alone would be cleared again by the next feedback edge,
    because dn is then held low, so dn could act again before freeze. The
    cell must keep itself set until ref clears it, which no run of the plant
    checks.
16. lock_det's threshold holds 40 ± 15 ps at every corner (architecture,
    section 3). The bench was run on copies of commit c923603 with
    PHASE_LIMIT at 25 and at 55 ps, and failed no check at either. locked
    rose at ss with N = 10 at 1460 and 1204 ns and with the ss 0.802 shape at
    1832 and 1576 ns, each still before the phase error settled within
    ±10 ps, so no lock time moved. The two R79 cases of 69 and 78 ps were
    refused at both ends.
