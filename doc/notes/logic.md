# Sequencer and logic bench notes

## 1. Design

The sequencer (rtl/sequencer.sv) follows architecture section 4. The fb_clk
count is an 8-bit Gray counter in the fb_clk domain, with its own reset
synchroniser, so a stopped divider leaves it at zero. ref_clk samples it through
two flip-flops and converts it to binary, and a window's count is the
difference of two samples. The register map is the comment table at the top
of the register section of the RTL.

The band search measures the trial band over 16 cycles after 4 cycles of
settling. The count reaches fb_sample two edges after the counter, so each
window opens 6 cycles after the band change, and each step takes 24 cycles.
The last window measures whichever of the chosen band and the next one up the
last step did not measure, over 32 cycles, and compares it with the last
step's count doubled. A tie keeps the chosen band. Band 7 has no band above
it, so its last window measures band 7 again, and a count under 26 of 32 sets
cal_fail there with hold still asserted (design note 21). Hold is released
16 + 3 × 24 + 40 = 128 cycles after the start.

The lock test keeps a running sum of (count - 32). Before lock the sum is
cleared whenever a window takes it beyond ±1, and locked is asserted after four
consecutive windows inside. After lock the sum is never cleared, and leaving
±2 is a loss of lock. A loss within 16 windows of lock is a failed attempt, and
a second failed attempt at the same band and P sets cal_fail. The 2 µs timer
starts at the first release of hold after reset or a write and sets cal_fail
exactly 500 cycles later unless locked is asserted by then. A lock stops it,
and the next release after a loss starts it again, so a loop that never
locks cannot extend it by searching again. On cal_fail the
sequencer stops with hold asserted, so vctl rests at the window centre until
the next write or reset.

## 2. Plant and lock time

The plant (model/bausel/plant.py) advances the ring phase between events
(reference edges, divider toggles and the pfd's reset) with the pumps
constant over each step. The proportional offset relaxes toward
k_p I_p (up - dn) with the time constant R C_2, so a kick's whole phase shift
is k_p Q. vctl is held constant within a step of at most 125 ps while a pump
is on. Beyond the band table's end points the frequency is held at the end
value, so a loop railed at the window edge gains nothing more from vctl.

lock_time(fit, n, workdir, seed) in model/bausel/lockrun.py resets the
sequencer, writes P = N/2 eight cycles later (unless N is 20, the reset
value), runs 1200 reference cycles and returns the later of the rise of locked
and the settling of the phase error within ±10 ps of the mean of its last 50
edges, counted from the release of rst_n. The seed sets the ring's start
phase, which the divider's reset in the start window makes of little account
(seeds 1 to 4 at ss and N = 10 all gave 1904 ns). Each call takes about 0.5
CPU-seconds after the build. It raises LockRunError when locked never rises or
falls again, when cal_fail is set, or when the phase error still leaves ±10 ps
within the last 100 edges.

The band tables in tests/cases were typed from the corner fit line that the
model bench printed at tt, ss and ff on the cells of commit e01e344, and each
table names its run. The lock times below were printed by the logic bench's
lock cases (`make logic`), seed 1.

| N | tt | ss | ff |
|---|---|---|---|
| 10 | 1048 ns (band 1) | 1484 ns (band 2) | 1048 ns (band 0) |
| 12 | 1048 ns (band 2) | 1340 ns (band 3) | 1048 ns (band 1) |
| 14 | 1068 ns (band 3) | 1048 ns (band 4) | 1048 ns (band 2) |
| 16 | 1048 ns (band 4) | 1080 ns (band 5) | 1048 ns (band 3) |
| 18 | 1072 ns (band 5) | 1140 ns (band 6) | 1048 ns (band 3) |
| 20 | 1036 ns (band 6) | 1036 ns (band 7) | 1036 ns (band 4) |

## 3. Notes from the bench

1. A target up to a few percent beyond the top of a band table is held by the
   proportional path. pump_prop's current keeps vbp off its bias for as long
   as up is on, so a loop whose integral path is railed still locks. The
   first bench run showed both cases locked in band 7, and the plant alone at
   tt, N = 20, band 7, run for 2000 cycles, held them with static phase
   offsets of 130 ps (0.5 %) and 310 ps (1.2 %). The bench therefore
   takes band 7's reach as its table top plus k_p I_p, the shift at full duty.
2. Past that reach the pfd's duty sweeps from 0 to 1 with each slipped cycle,
   so the railed loop falls short by about 4 to 5 % on average (30 or 31 counts
   a window at tt). The four-window test is never passed, and cal_fail came
   from the 2 µs timer rather than from a second failed attempt. Such targets
   now leave a band 7 count under 26 of 32, so cal_fail comes at the end of
   the search, and the 2 µs timer is exercised by the case with fb_clk at
   twice its rate. The failed
   attempt rule is exercised by a case in which every lock is followed by a
   50 % frequency dip over one window. A 20 % dip was corrected within the
   window (counts 30 and 33) and did not trip the ±2 test.
3. The cal_fail timer first fired 501 and then 502 cycles after release,
   because it started on the cycle after hold fell. It now starts at 1 on that
   cycle, and the bench requires exactly 500 cycles.
4. On the first band tables, at ss and N = 10 the lock time was 1904 ns, 96 ns
   inside the specification's 2 µs. locked rose at 1144 ns, but the phase error settled
   within ±10 ps only later, because band 0 had to be pulled 57 mV from the
   window centre. The typed tables carry two points a band, so K_VCO is the
   mean slope over the window.
5. cocotb's runner hands the simulator its own sys.path and overrides
   PYTHONPATH, so lockrun places model/ on sys.path before it runs.
6. Icarus rejects a conditional operator between two enum constants assigned
   to an enum variable, so the state updates are written as if and else.
7. The far case (every table scaled by 0.45) locked on the count in band 7
   with the integral path railed and a phase error near 3.5 ns, because
   pump_prop's reach at full duty (1.44 GHz at tt) carried the plant to
   5.0 GHz. A floor of 12 on band 7's 16-cycle count of the search caught it,
   but a review of that floor on the ss table showed targets up to 9.5 %
   beyond band 7's top reading 12 and locking with up to 1.1 ns of phase
   error (a scale of 0.710 locked with 1114 ps). Band 7's last window now
   measures it again over 32 cycles against a floor of 26, and the bench
   carries three ss cases (scales 0.710, 0.742 and 0.762, read 22 to 24).
8. The same review found that a single loss of lock between about 250 and
   500 cycles after the first release ended in cal_fail, because the 2 µs
   timer ran on through the lock. Two cases with one 50 % dip 100 and 250
   cycles after lock now relock in 1028 ns, and failed on the earlier RTL.
