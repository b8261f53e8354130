.. ============================================================================
.. design_review.rst     review findings and the runs that cover them
.. ============================================================================

=========================
Bausel design review
=========================

1. Findings on the plan
=======================

The plan was reviewed before any circuit work by reviewers who had no part in
it. Each finding below is a case that failed on the plan, with the fix now in
the architecture and the test or run that covers it. The last column says
whether that test or run exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R0
     - Scaling the pump ratio with N doubles the bandwidth from N = 10 to 20
     - high
     - x_p and x_i stay constant over N
     - model rows bandwidth and peaking at N = 10 and 20
     - no
   * - R1
     - With only vctl preset, the proportional path holds a wrong band in phase during the search
     - high
     - hold also keeps the pfd in reset
     - pfd bench with hold high (hold_pulses), run by the test suite at tt; logic-bench case with the
       proportional path
     - pfd: yes; logic: no
   * - R2
     - One pump ratio gives 100 MHz of bandwidth and 14 dB of peaking
     - high
     - separate ratios for pump_int and pump_prop, both mirrored from the replica
     - loop bench log prints the gains and currents used
     - yes
   * - R3
     - The loop table disagreed with itself
     - medium
     - one set of numbers, set on the sampled model
     - loopdesign tests against the table; model bandwidth rows
     - tests: yes; rows: no
   * - R4
     - Lock-time margin was 40 ns at ss, N = 10
     - medium
     - 120-cycle search, closer bands, 1.5 µs budget
     - lock_time row
     - no
   * - R5
     - The count handshake hangs when fb_clk stops
     - high
     - free-running Gray counter sampled in the ref_clk domain
     - logic-bench cases with fb_clk stopped and doubled
     - no
   * - R6
     - A window relative to vdd broke the 0.15 V tail floor at 0.665 V
     - medium
     - window 0.25 V to vdd - 0.25 V
     - osc bench at every corner, pump currents at both window ends
     - yes
   * - R7
     - cal_fail judged at the window centre, and the compare wrapped past band 7
     - medium
     - cal_fail after 2 µs without lock, no compare at band 7
     - logic-bench cases at both range ends and out of range
     - no
   * - R8
     - A change of P had no defined path
     - high
     - P or BAND writes rerun hold and search, divp loads P at terminal count, bad P refused
     - divider bench loading each P from reset; logic-bench cases
     - divider: yes; logic: no
   * - R9
     - Range had no margin and the band arithmetic was wrong
     - high
     - 1.9 to 7.0 GHz at tt with overlapping bands
     - range and overlap rows at every corner; wire-load study
     - rows: yes; study: no
   * - R10
     - The proportional pump's mismatch makes a spur
     - high
     - replica-feedback cancellation on both pumps, 30 ps reset pulse
     - spe bench (prop_net_ps); reference_spur row
     - spur: yes; spe: no
   * - R11
     - A 3 µA integrating pump left leakage and noise out
     - medium
     - C_1 = 24 pF, I_i of 10 to 20 µA, a leakage line in the budget
     - spe bench at ss with the hold switch in place
     - no
   * - R12
     - settled_ns counted a static offset as unsettled
     - medium
     - settling judged about the mean of the last 20 cycles (offset_ps)
     - loop bench; measurement tests
     - yes
   * - R13
     - The loop run's step could not resolve the spur, and a full run takes 55 minutes
     - high
     - two-run form, 1 ps step on transistors, full settling run as a make target
     - loop bench at every corner with time per step in its log
     - yes: make full-settling at tt, ss and ff on commit fdcb191 settled in 56, 60 and 28 ns, and at tt
       on commit fde7198 in 52 ns. The transistor run now takes a 2 ps step, which a one-time
       comparison at 1 ps at tt showed to move each figure by less than 1 % (loop notes, section 11)
   * - R14
     - A count within ±1 showed lock on a loop railed 2 % short
     - medium
     - locked needs the four-window running sum within ±1
     - logic-bench case railed 2 % short
     - no
   * - R15
     - Continuous equations understate the sampled loop's bandwidth
     - high
     - targets set on a sampled model
     - loopdesign tests; bandwidth rows; model agreement row
     - tests: yes; rows: no
   * - R16
     - Loop gain and band plan disagreed by 3.2 times
     - high
     - x_p, y and x_i set from the measured gains of the band
     - osc bench prints K_VCO / f_out per band; loop bench prints I_p R and lowest vbp
     - yes
   * - R17
     - The transistor run did not start in lock
     - high
     - open-loop trim to 0.02 %, spur and power before the move
     - loop bench prints the trimmed frequency error
     - yes: drift across the spur window 0.09, 0.43 and 0.40 ps at tt, ss and ff (loop bench, commit fdcb191).
       The lock-point trim of the block code, at the transistor run's 2 ps step, ends within 0.02 % at
       every corner (+0.017, -0.004 and +0.003 %, loop bench on commit 3627dc8)
   * - R18
     - A reference move swept an output edge across and miscounted
     - high
     - count from the interpolated output phase
     - measurement tests with an edge across the reference edge; lock_count row
     - yes
   * - R19
     - CI could not finish on 2 cores
     - high
     - open-loop spe per seed, a 200 CPU-minute budget with a line per bench
     - each bench logs its CPU time; the README records the whole
     - yes
   * - R20
     - Peaking failed inside the plan's own spread
     - medium
     - ω_c / 2π = 10.2 MHz with 15 % less integral gain
     - bandwidth, peaking and lock_time rows
     - no

2. Cases from a second review
=============================

A second reading of the plan and the specification raised the cases below.
Nothing had been simulated for them. Each entry says what was found when the
shortest run was made, or why none could be made yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Id
     - Case
     - Finding and fix
     - Covered by
   * - S1
     - Tail-only band legs are cancelled by the bias amplifier, so every band coincides
     - held for the plan. Each band leg is a matched slice of load, input pair and tail in the ring stage,
       the replica and the half-buffer, and the pump has band ports with matching mirror legs. The osc
       bench shows eight distinct bands at every corner, and the loop bench measures the same ratios
       x_i = 0.021 and x_p = 0.056 of a stage's tail current at tt, ss and ff
     - osc bench; loop bench log
   * - S2
     - The proportional path was modelled with the vctl gain, but its pulse moves vbp alone
     - held for the plan. The vbp gain is measured apart from the vctl gain (current injected at vbp, and
       separate vbp and vbn gains in the loop bench's fit). The transistor loop answers a proportional pulse
       about 1.7 times more strongly than the static vbp gain predicts, so the settling run's fitted ring is
       still too slow in its proportional path (see the design notes). The model that must use the
       measured gain is not built yet
     - osc_gain bench; loop bench fit lines; pending (model, model_agreement)
   * - S3
     - Loss of lock misses a loop railed up to 6 % off frequency
     - not built yet. The sequencer's pending entry carries the rule: after lock the count error keeps
       accumulating and loss of lock is declared when the sum leaves ±2
     - pending (sequencer)
   * - S4
     - Bias start-up and the hold switch are never simulated
     - partly covered. The pump bench brings 24 pF × cap_scale to 1 % of the centre in 34.5, 56.2 and
       20.9 ns at tt, ss and ff, inside the 64 ns of the search's hold, and the test suite runs that
       bench at tt and holds it to 64 ns. The bias starts in 5.6, 7.9 and 4.5 ns after en rises (osc_gain). A bench of
       biasgen, ring, hold switch and C_1 together, from en low with vctl at each rail, is not built yet
     - pump bench, run by the test suite at tt; pending (startup_bench)
   * - S5
     - The lock row cannot fail because the run is shorter than the limit
     - fixed. The settling measurement raises unless all of the last 20 cycles lie within ±10 ps of their
       mean with a count of N, so a run that has not settled prints no settled_ns and fails the row
     - measurement tests; loop bench

3. Findings on the first loop
=============================

The first closed loop on transistors was reviewed as built, with its
netlists, benches, measurement code and the logs of a clean-clone CI run.
R35 to R39 come from a further reading of the revised plan. The last column
says whether the covering test or run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R21
     - The trim decks built the ring without the output wire loads of the loop, so the loop ran 0.12 % slow
       and held about +20 ps
     - high
     - the ring's output wire loads live in ring.spice, and trim, kick and transistor run share one deck
     - loop bench prints the drift of the phase error across the spur window (loop.drift_ps, goal at most
       2 ps)
     - yes: the loop bench fails above 2 ps, because signoff's goals cannot read the figure; 0.09, 0.43
       and 0.40 ps at tt, ss and ff (commit fdcb191)
   * - R22
     - The transistor run started from an operating point with hold high, not in lock
     - high
     - the transistor run starts from every pfd, pump and biasgen node of the settled settling run
     - drift figure of R21
     - yes: the run starts at the settling tail's fitted limit, with its first reference edge placed by a
       short run, and the drift stays under 2 ps at every corner
   * - R23
     - The runner accepted an aborted simulation
     - high
     - the runner fails on abort messages, unresolved stepping failures, a non-zero sim_status and a short
       waveform, and removes old waveform files first
     - tests/test_runner.py with a stub ngspice for each case
     - yes
   * - R24
     - C_1 to vss turned supply ripple into control error
     - high
     - C_1 between vctl and vdd
     - model bench dj_ps from supply sensitivities; loop bench prints the 250 MHz ripple on vdd
     - yes
   * - R25
     - The proportional gain was taken from a static injection
     - high
     - k_p from a pump_prop-shaped kick with C_2 in place at N = 10 and 20, I_p resized from it (12 legs)
     - model and loop bench kick lines; settling and transistor 5-cycle corrections printed side by side
     - yes
   * - R26
     - An off band slice joined the ring's outputs (band 0 gain 6.1 to 3.7)
     - high
     - the load and tail switches of every slice are split per side
     - osc bench figures osc.gain_loss_pct and osc.swing_loss_pct (goals at most 2 %), fault
       band_slice_loads_joined
     - yes
   * - R27
     - The pump trims took 1 to 2 µs to settle from a rail
     - high
     - each trim is preset under hold from a replica of its own balance
     - startup row at every corner, fault trim_preset_open
     - yes
   * - R28
     - The pfd and pump benches ran at 2.6 times the loop's pump current
     - medium
     - both benches take vbn from biasgen at the loop's band and vctl
     - benches/pfd.py and benches/pump.py outside signoff
     - yes
   * - R29
     - No junction capacitance, and gate lengths the kit cannot draw
     - high
     - ASEJ, ADEJ, PSEJ and PDEJ per fin in the symbols, every device a 20 nm gate or a stack of them
     - benches/junction.py and its test; osc, startup, model and loop benches measured again
     - yes
   * - R30
     - The supply was ideal
     - medium
     - the loop decks feed vdd through 1 Ω and 1 nH, pll.spice holds 1 nF of decoupling
     - loop bench prints the 250 MHz ripple on vdd
     - yes
   * - R31
     - The spur window sat on a moving loop
     - high
     - the linear phase trend is removed before the transform, and the drift is judged
     - measurement test that a pure frequency offset reads no spur; loop.drift_ps goal
     - yes
   * - R32
     - A test judged what signoff judges
     - medium
     - the hold, hold-settling and leakage checks are startup bench figures with goals, and the test went
     - startup bench goals at every corner
     - yes
   * - R33
     - The pending list and this table overstated the full settling run
     - medium
     - the full settling run stays pending at each corner until it has run there, trimmed at its own step;
       R13 and R17 read partial
     - signoff/pending
     - yes
   * - R34
     - Schematic writers in the product
     - medium
     - the writers and the behavioural loop script left the tree
     - none needed
     - yes
   * - R35
     - 2 pF at vbp pushed the bandwidth past 17 MHz
     - high
     - C_2 of 1 pF, its pole carried by the model and printed
     - bandwidth and peaking rows at every corner
     - yes
   * - R36
     - C_2 to vss undid R24 for vbp
     - high
     - C_2 between vbp and vdd
     - model bench dj_ps
     - yes
   * - R37
     - A loop railed just short cycled between lock and search
     - medium
     - a second failed attempt at the same band and P sets cal_fail, and the 2 µs timer is not restarted
     - logic bench cases at 0.5 % and 1.2 % beyond band 7 and a repeated loss after lock
     - yes
   * - R38
     - The start-up row could not fail a slow trim
     - high
     - final values from an operating point, and a run still moving by 0.1 % over its last 10 ns reads
       unsettled
     - measurement test with a 1 µs exponential; startup row
     - yes
   * - R39
     - The CPU budget was over before the work started
     - high
     - levers chosen and each bench's CPU time logged
     - README run-time table
     - partial: the model bench (10.7 to 10.9 CPU-minutes a corner) and the loop bench (36.5 to 38.9 at
       a load near 7) run over their lines; the model-row fault now reruns the model bench at tt alone

4. Changes after the first loop
===============================

The sequencer's rule of architecture section 4 gained a check of band 7's
reach after the first loop. That change was reviewed on its own, by working
cases through the band tables, the loop plant and the RTL in the logic
bench, without ngspice runs. R40 is the case that led to the change, and
R41 to R44 are the review's findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R40
     - A target far beyond band 7 (tables scaled by 0.45) locked on the count at tt, with the integral
       path railed and pump_prop holding a 3.5 ns phase error. A first floor of 12 on the search's
       16-cycle count let targets up to 9.5 % beyond band 7's top through at ss (scale 0.710 locked
       with a 1.1 ns phase error)
     - high
     - band 7's last window measured band 7 again over 32 cycles, and a count under 26 set cal_fail
       with hold asserted. This floor refused reachable targets (R53, R61) and was replaced by
       vctl_mon's judgement of reach after release
     - logic bench cases far out of range, 0.5 %, 1.2 % and 20 % beyond band 7's reach at tt, and
       the ss scales, all now ending in cal_fail through vctl_mon; its fault band7_compare_wraps went
       with the floor
     - yes
   * - R41
     - A band written through BAND, or a band that drifts after lock, is still held on frequency by
       pump_prop with the integral path railed (band 2 at tt and N = 20 locked with a 1.0 ns phase
       error in the plant), and the count test passes it
     - medium
     - vctl_mon on vctl at 0.20 V and vdd - 0.20 V, synchronised to ref_clk: lock needs it quiet over
       the last lock window, and vctl outside for 16 consecutive cycles is a loss of lock. The
       thresholds sit 50 mV outside the control window, so a loop can hold a short lock on pump_prop
       while vctl drifts out (about 360 ns a lock in the BAND case) before the second failed attempt
       sets cal_fail
     - logic bench cases band_override_short_of_target and railed_1pct_short_after_lock
     - partial
   * - R42
     - One loss of lock 250 to 500 cycles after the first release ended in cal_fail, because the 2 µs
       timer ran on through the lock
     - medium
     - a lock stops the timer, and the next release after a loss starts it again
     - logic bench cases with one 50 % dip 100 and 250 cycles after lock
     - yes
   * - R43
     - The floor's stated basis, that no band rises more than a third above its centre at ss, is
       false for bands 0 to 3 (1.34 to 1.38)
     - low
     - the basis is stated for band 7 alone (1.328 at ss)
     - RTL comment and design note 21
     - yes
   * - R44
     - Each search window opened 2 cycles after a band change, not 4, because the count reaches
       fb_sample two edges late
     - low
     - every window opens 6 cycles after the change, and the search takes 128 cycles
     - logic bench lock cases (hold released 128 cycles after the start)
     - yes

5. Review of the corners, the sequencer and the mismatch benches
================================================================

The third review read and ran the tree at commit 0f4df03: a clean-clone CI
run, the netlists, the sequencer against architecture section 4 with an
Icarus plant of its own, and the model's loop and noise code against a
separate calculation. R60 to R65 come from a further reading of the revised
plan. The rows below give each finding with the test or run that covers it
in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R45
     - Band 6 at 5.004 GHz, vdd stepped by 10 mV: -0.74 GHz/V of pushing, because the ring's NMOS
       load capacitors sit on vss while the output levels follow vdd
     - high
     - the osc bench steps the supply by 10 mV behind 1 Ω and 1 nH at the 5 GHz band and vctl.
       Splits of the load capacitors between vss and vdd reached +0.066, +0.117 and -0.083 GHz/V
       but raised k_p by 26 to 35 % and took bandwidth_n20 at tt to 21.5 MHz, so the ring keeps its
       capacitors on vss (cell notes, section 9). A null that holds needs the pump_prop current
       retuned with it
     - osc bench row supply_pushing: -0.528, -0.609 and -0.880 GHz/V at tt, ss and ff, pending
     - partial
   * - R46
     - The pump trims were stored on vss below PMOS sources on vdd, and the model's pump supply deck
       held up and dn on, so both trims railed
     - medium
     - the model's pump supply slopes are taken with the trims settled at the pfd idle, with a test
       that the deck's trims are not railed (-105 and -308 µA/V at tt). Trim capacitors on vdd brought
       them to 2.3 and 12.9 µA/V in the matched pump, now in this tree (pump notes, section 12)
     - model bench and its tests
     - yes
   * - R47
     - I_i spread 16 to 20 % and I_p 11 % (one sigma, 16 seeds) from 1- to 4-fin reference legs, so
       a third of parts would miss the bandwidth rows
     - high
     - reference legs and mirrors widened (mirrors in weak inversion, so fins rather than stacks),
       cascodes on vbn for the wide sinks; the spe bench prints each seed's bandwidth and peaking
       through the model. The spread fell to 3.8 to 7.1 % (I_i) and 2.9 to 5.1 % (I_p); biasgen
       alone spreads both by 3.4 %, so the 2.5 % line is out of reach from inside the pump
     - spe bench rows bandwidth_mismatch_low, bandwidth_mismatch_high and peaking_mismatch, met at
       tt, ss and ff with the matched pump (worst seed 11.40 MHz and 1.33 dB at ff); own rows
       pump_int_sigma and pump_prop_sigma, pending (pump notes, section 12)
     - partial
   * - R48
     - At N = 10 the mean plus three sigma of the static phase error was 18.0 to 18.4 ps
     - medium
     - pump_int's trim pair and load widened from 2 to 16 fins; error_3sigma_ps printed
     - spe bench: 12.61, 15.44 and 11.73 ps at tt, ss and ff with the matched pump, so the stretch row
       misses at ss by 0.44 ps (pending)
     - partial
   * - R49
     - The pump noise was taken with hold asserted, so the centre generator drove vctl and vbn was
       unloaded (a floor of 4kT times 57 mS)
     - high
     - .noise at hold low with the ring's gates on vbp and vbn and the trims at the pfd idle, the
       floor split by device group, and a test that the deck's hold is low
     - model bench and jitter budget
     - yes
   * - R50
     - model_agreement read 14.5 % and 11.5 % for a model whose k_p was 0.7 and 1.3 of the true one
     - medium
     - kp_error_pct fits the correction a cycle a = I_p k_p / (N f_REF) to the transistor run's
       cycles after its move
     - locked row kp_agreement; tests with a known decay and with k_p 30 % off
     - yes
   * - R51
     - dj_ps printed the peak-to-peak under a row that reads peak
     - low
     - dj_ps is half the peak-to-peak, and its test states the factor
     - model tests
     - yes
   * - R52
     - The lock-time test accepted 500 to 2000 ns and the ring noise shaping test ±50 %
     - low
     - both hold known answers within 10 %
     - lock-run and noise tests
     - yes
   * - R53
     - ss band shape scaled by 0.802 at N = 20 read 25 in the last window and set cal_fail, though
       BAND = 7 locks
     - high
     - no count floor; reach is judged after release by vctl_mon
     - logic bench cases at ss scale 0.802 and the tt shape at a 5.25 GHz top, each at comparator
       offsets of -25, 0 and +25 mV (lock); 0.5 % and 1.2 % beyond reach (cal_fail). They fail on
       commit 0f4df03
     - yes
   * - R54
     - Three single-window dips at tt, N = 20, far apart, set cal_fail
     - medium
     - the failure record clears after 16 windows of continuous lock
     - logic bench case three_dips_record_cleared (fails on 0f4df03); logic fault
       failure_record_never_clears
     - yes
   * - R55
     - The final band landed one cycle before hold fell, and the override band with hold's fall
     - medium
     - hold stays 8 cycles after the final band; the override band is applied as the start window
       begins
     - logic bench case hold_after_final_band and a check in every case
     - yes
   * - R56
     - With rst_n low from time zero and no edge, band, STATUS and COUNT stayed unknown
     - low
     - the fb_clk counter is reset from the synchronised reset
     - Icarus reset test from rst_n low at time zero and from unknown (10 unknown bits on 0f4df03)
     - yes
   * - R57
     - A stopped ref_clk left locked high while vctl railed
     - medium
     - ref_lost from a reference code sampled on fb_clk asserts freeze (holdover), drops locked and
       keeps div_rstb high; re-acquisition from the held frequency, and the whole search only if that
       fails
     - logic bench cases ref_clk_stopped_1us_ff_n10 and ref_clk_stopped_band_falls_short (the first
       fails on 0f4df03)
     - yes
   * - R58
     - fb_clk's flip-flops would be unconstrained or timed against clk
     - medium
     - fb_clk is a clock of its own (2100 ps); each direction between clk and fb_clk has a
       datapath-only maximum delay of one fb_clk period, vctl_hi and vctl_lo one clk period, and
       rst_n is a false path
     - flow bench rows flow_setup, flow_hold and flow_route; the layout fault fb_clk_period_in_ns
     - yes
   * - R59
     - The drift, start-up hold, leakage and band-slice bounds stood as 'tool:' rows that signoff can
       judge
     - medium
     - lock_drift is a locked row; the other bounds are own rows, and band_slice_loads_joined fails
       its row
     - rows lock_drift, startup_hold_pulses, startup_hold_cycles, startup_hold_settle,
       startup_leak, band_slice_gain, band_slice_swing
     - yes
   * - R60
     - vctl_mon at the window ends tripped every cycle on a reachable band 7 target at ss
     - high
     - thresholds at 0.20 V and vdd - 0.20 V from a divider the cell holds, outside the window by
       more than their error
     - vctl_mon bench rows vctl_mon_low and vctl_mon_high (16 seeds): at most 22.3 mV at tt, ss, ff
       and the four crossings; logic bench cases with the thresholds offset by ±25 mV
     - yes
   * - R61
     - A count floor of 24 at band 7 refused the tt shape scaled to a 5.25 GHz top
     - high
     - no count floor at band 7
     - logic bench cases tt_top_5p25ghz_mon_* (lock; fail on 0f4df03)
     - yes
   * - R62
     - The search ran clk_out at up to 1.9 times its target, and a lost reference moved clk_out
     - medium
     - oe holds clk_out low from reset to the first lock and in every search, retimed so that pulses
       start and stop whole; freeze holds the pfd in reset with the pump's centre tie off
     - logic bench oe checks and the stopped-reference case (clk_out within 0.67 % of its target);
       the oe and pfd freeze runs at tt, ss and ff (cell notes)
     - yes
   * - R63
     - The supply pushing budget did not close, and the pumps' µA/V had no conversion to ps
     - medium
     - budget of 1.5 ps for ring and biasgen (0.06 GHz/V), 1 ps for the pumps and 0.5 ps for the
       delays, each printed in ps by the model bench
     - model bench ripple parts; supply_dj_stretch printed at tt, ss and ff; row supply_pushing
     - partial
   * - R64
     - A 4 % pump spread takes the worst of 16 seeds below 10 MHz
     - medium
     - I_p sigma at most 2.5 % and I_i at most 4 %; pump_int and pump_prop fed by band so that the
       smallest bandwidth margin grew from 3.7 to 13.3 %
     - spe bench rows bandwidth_mismatch_low and _high, met at tt, ss and ff; the cold bandwidth cases
       at tt and ss with -40 °C read 15.60 and 16.07 MHz at N = 20 (model bench); the sigma lines
       are pending
     - partial
   * - R65
     - hold for 4 cycles after the final band was shorter than the bias settling at ss
     - low
     - 8 cycles; the leakage line is 3 ps; vctl_mon's CPU line 3 CPU-minutes a corner
     - logic bench case hold_after_final_band; vctl_mon bench CPU log
     - yes

6. Departures from the plan found while building
================================================

The rows below were found while building, after the third review. R66 and
R67 come from reading the RTL and the logic bench's records against
architecture section 4, and R68 to R73 from bench runs. Each is listed with
the case that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R66
     - With ref_clk stopped, the pfd holds dn on, so 32 fb_clk cycles of wait would let pump_int
       move vctl by about 40 mV before freeze, over a gigahertz at 30 GHz/V
     - medium
     - ref_lost sets freeze after 2 fb_clk cycles without a change of the two-bit reference code,
       not 32 (logic notes, note 10)
     - logic bench case of the reference stopped for 1 µs at ff, N = 10: freeze after 4 fb_clk
       cycles, clk_out within 0.67 % of its target after the return
     - yes
   * - R67
     - A target 0.3 % beyond band 7's reach at ss is held by pump_prop at a small duty while vctl
       drifts to the rail, so locked stays high for 14.6 µs before cal_fail
     - low
     - none in the logic: the plant holds its frequency at the table's end, and a ring that still
       speeds up below 0.25 V reaches such a target. The datasheet states the behaviour in its
       section on lock and calibration timing
     - logic bench cases of band 7 at ss 7 % and 0.3 % short of the target (locked 356 ns and
       14.6 µs, then cal_fail)
     - partial
   * - R68
     - At N = 10 to 16 the loop bench's trim runs show no fb_clk edge, because the chain deck releases
       div_rstb at 0.2 ns, before the ring's first div2 edge, so divp never loads P and counts up from
       zero
     - medium
     - the loop bench's chain and transistor decks hold div_rstb low until 1.0 ns, over the ring's
       first div2 edges, as the sequencer holds it (loop notes, section 4)
     - loop bench at N = 20 at tt, ss and ff (figures unchanged) and at N = 10 at tt (trimmed to
       0.0003 %; its settling run did not settle within 62 cycles)
     - partial
   * - R69
     - The model bench's k_p at N = 10 came from an Aitken limit of the kick's phase that had not
       settled, 0.6 to 3.0 % high even at 9 ns
     - low
     - k_p from a kick pair with the tail fitted as one exponential of the vbp difference
       (kick_limit), which moves by at most 0.4 % between 6 and 9 ns
     - model bench and the tests of kick_limit (model notes, section 6.1)
     - yes
   * - R70
     - The osc bench's supply pushing at ff read +0.348 GHz/V because its step run lost its 5 ps step
       and was redone at 2.5 ps while the still run kept 5 ps
     - medium
     - both supply runs share one 4 ps step, and a run that loses it repeats both at the finer step;
       the pushing reads -0.530, -0.649 and -0.872 GHz/V at tt, ss and ff
     - osc bench and tests/test_osc_push.py (cell notes, section 8)
     - yes
   * - R71
     - The loop bench's settling run is released with vdd - vctl about 0.9 mV off its settled value at
       tt and ff, part of it from the hold switch's release, so its tail decays on the slow mode; at the
       slow cold crossing it does not settle
     - medium
     - the settling run presets vdd with vctl and vbp, and a 0.6 ns run of its own start measures
       hold's release on vctl - vdd (-0.64, -0.36 and -0.19 mV at tt, ss and ff), which the preset
       takes back (pump notes, section 12.3)
     - loop bench at tt, ss and ff (settled in 44, 28 and 120 ns); the slow cold crossing and N = 10
       in the pending rows crossing_lock_slow_cold and sweep_settling_n10
     - partial
   * - R72
     - With the matched pump the transistor run at tt started 11 ps from the transistor loop's own
       offset, because the settling run's tail still carried the trims' slow move and its fit read a
       ratio of 0.994, and the run drifted 4.83 ps across its spur window; at the slow cold crossing
       a flat tail that bends with the trims stopped the bench in its fit
     - medium
     - 6 cycles ahead of the spur window in place of the 2 of architecture section 7, with the window,
       its 4 cycles and the drift limit unchanged; a tail that does not decay but creeps by at most
       0.1 ps a cycle starts the transistor run from its last value (loop bench notes, section 13)
     - row lock_drift at tt, ss and ff (1.73, 0.01 and 0.03 ps); the N sweep and the slow cold loop
       bench; tests of tail_limit with a growing tail slower and faster than the creep bound
     - yes
   * - R73
     - The jitter_stretch row (3 ps at tt) misses by 0.27 ps, biasgen's share being the largest
     - low
     - biasgen's replica at four times and its vbp half-buffer at twice their fins, the amplifier's
       mirrors at four times, pump_prop's legs doubled and C_2 at 2 pF, on the matched pump
       (bias generator notes, section 4). biasgen's share has its own row, jitter_biasgen, which
       the fault bias_reference_one_fin now fails
     - model bench rows jitter_stretch and jitter_biasgen at tt (rj_ps 2.548 ps, biasgen's share
       1.879 ps, model bench on commit 8c979eb); the fault bias_reference_one_fin
     - yes

7. Findings on the finished specification
=========================================

The finished specification was reviewed on the tree of commit f5527bb after
a clean-clone run. The analog netlists were read with short runs of their
own at ss and ff, the loop bench's measurements were checked against the
sampled model, 2000 model parts were drawn at the measured pump spreads,
and the sequencer was run in a plant that the project's own bench does not
share. R84 to R90 were found in the same review of the revised architecture,
R89 and R90 in its spread-spectrum mode.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R74
     - At tt the settling tail's free geometric fit read a ratio of 0.994 a cycle and put the limit
       at +12.02 ps against a last error of -5.28 ps, so the transistor run's start decayed across
       the spur window (lock_drift 1.73 ps) and model_agreement compared about the wrong limit
     - high
     - the limit is fitted with the sampled model's slow-pole ratio held, at most 2 ps beyond the
       last value, and the transistor run starts from the settling run's last state (loop bench
       notes, sections 14 and 15)
     - tests of synthetic tails at 0.994 and 0.999 a cycle; loop bench rows lock_drift and
       model_agreement at tt, ss and ff
     - no, built but not in the tree (loop bench notes, section 14)
   * - R75
     - The model's record plus a ramp of 1 ps a cycle read settled at 172 ns, because the ±10 ps
       band was centred on the run's own final mean
     - medium
     - settled_ns is judged on the residual against the sampled model's response and fails when its
       last 20 cycles trend over 0.1 ps a cycle or sit over 2 ps from the limit; settled_2ps_ns is
       printed beside it
     - tests of the ramp case and of a clean decay with a known time; loop bench rows lock and
       lock_tt
     - no, built but not in the tree (loop bench notes, section 14)
   * - R76
     - kp_agreement read 8.7 % at ff, partly because the model's I_p was the steady current of a long
       pulse and the fit took the start's decay as a constant drift
     - medium
     - the model's I_p is the charge a 100 ps pulse delivers per ps, and the fit takes the start as a
       geometric term
     - tests of a perfect record with the tt start (0.3 %) and of k_p 30 % off (30.2 and 29.6 %);
       loop bench row kp_agreement
     - no, built but not in the tree (loop bench notes, section 14)
   * - R77
     - holdb, from a 2-fin inverter on about 326 fins of gate, rose 30 to 145 ps after hold and the
       centre generator turned off before the tie opened, so vctl moved 0.49 mV and vbp 2.27 mV at
       release, and the settling run took the vctl part back
     - medium
     - holdb's driver at 24 and 12 fins, and a delayed hold_late turns the centre generator off after
       the tie has opened; the settling run takes nothing back (pump notes, sections 13 and 14)
     - startup bench rows startup_release_vctl and startup_release_vbp (0.031, 0.025 and 0.041 mV;
       0.333, 0.382 and 0.425 mV at tt, ss and ff, commit 3b8725a)
     - yes
   * - R78
     - At ss, band 0 and vctl = vdd - 0.20 V the trim amplifier's tail carried 74 nA, and pump_int's
       up and dn differed by 1.49 %
     - medium
     - both trim amplifiers' tails mirror a fixed reference that follows neither band nor vctl, with
       rvt loads and pump_prop's amplifier as a 4-stack
     - pump bench row pump_mismatch (0.212, 0.297 and 0.432 % at tt, ss and ff, commit 60276d2)
     - yes
   * - R79
     - A 5.0 GHz target 0.5 % beyond band 7's reach raised locked at 1.2 µs with 80 to 305 ps of
       error and held it for 7.7 µs; the ss 0.802 shape locked with 380 ps of error
     - medium
     - lock_det gives phase_ok, low for a reference cycle with over 40 ps of error beyond the pfd's
       reset, and the sequencer needs phase_ok high for the last 16 cycles before locked
     - lock_det bench rows (threshold 36.25 to 51.25 ps over the corners and seeds); logic bench
       cases of both plants, which fail on the sequencer of commit f5527bb; loop bench row
       loop_phase_ok
     - yes
   * - R80
     - With the reference stopped the pfd held dn on for the 5 fb_clk cycles before freeze, and the
       held frequency landed 1.6 to 4.2 % low
     - medium-low
     - the pfd holds itself reset when an fb edge finds dn still set, through the next ref edge
     - pfd bench (one dn pulse, then none, at tt, ss and ff, outside CI); logic cases of the
       reference stopped for 1 µs (-0.57, -0.36 and -0.97 %, against -1.95, -1.64 and -4.29 %
       without the latch)
     - yes
   * - R81
     - 2000 model parts at the measured spreads missed peaking_n10 or bandwidth_n10 on 0.55 to
       0.60 % at ff, and no figure covered the spur under mismatch
     - medium
     - the spe bench prints yield_loss_pct over 20,000 model parts and the worst seed's spur_dbc
       through C_2's pole, each with its own row; biasgen matched (bias generator notes, section 4)
     - spe bench rows mismatch_yield_loss and mismatch_spur. The loop bench run with the worst
       seed's mismatch was not made
     - partial
   * - R82
     - The oe retimer has no reset, so either latch can power up in either state
     - low
     - the retimer is reset from en through a new buffer port, and the oe bench starts from both
       states of each latch
     - oe bench at tt, ss and ff outside CI (no pulse before oe, narrowest pulse 49.9 % of the
       period, commit 0270698)
     - yes
   * - R83
     - A load-capacitor split that nulled the pushing raised df/dvbp by 27 % and took bandwidth_n20
       to 21.5 MHz, so it was dropped
     - medium
     - the split switched with the band slices met supply_pushing but raised df/dvbp by 1.23, 1.02
       and 1.52 at tt, ss and ff, which no one pump_prop scale absorbs; a pump_prop feed that
       follows the slices is the lever, not built (cell notes, section 10)
     - pending row supply_pushing; osc bench prints push_low_ghz_per_v
     - no
   * - R84
     - A lag followed by a lead puts two fb edges between ref edges in normal lock, so a latch armed
       by two fb edges alone would drop a pulse
     - medium
     - the latch is armed only by an fb edge that finds dn still set
     - pfd bench case of a 10 ps lag then a 10 ps lead (two normal pulses at tt, ss and ff)
     - yes
   * - R85
     - lock_det's threshold must lie above the 15 ps of static phase error and below the 80 ps of a
       loop held short of its target, at every corner and under mismatch
     - medium
     - the threshold is an RC delay of the lone pulse against itself, 40 ± 15 ps
     - lock_det bench rows lock_det_threshold_min and lock_det_threshold_max over 16 seeds
     - yes
   * - R86
     - One fixed split cannot null the pushing at every corner's 5 GHz point, since the pushing
       moves with band and vctl
     - medium
     - the split is switched with the band bits (cell notes, section 10), not kept for R83's reason
     - pending row supply_pushing
     - no
   * - R87
     - The loop's own slow pole leaves 2 to 3 ps, trending 0.07 to 0.11 ps a cycle, at the end of
       a 62-cycle run, so a guard on the raw record fails a correct loop
     - medium
     - the guard is judged on the residual against the sampled model
     - tests of the guard; loop bench rows lock and lock_tt
     - no, built but not in the tree (loop bench notes, section 14)
   * - R88
     - 16 seeds do not pin a sigma down, so parts drawn at the measured sigma understate the loss
     - medium
     - the parts are drawn from the upper 90 % bound of each sigma (1.437 times the measured)
     - spe bench row mismatch_yield_loss and its tests
     - yes
   * - R89
     - The spread-spectrum mode's 4 ps row at tt needs the integer-mode jitter near 3 ps, since the
       modulator adds 2.0 ps on the sampled model
     - medium
     - the integer-mode jitter now reads 2.548 ps at tt (model bench on commit 8c979eb); the mode
       itself is not built
     - none yet
     - no
   * - R90
     - fb's falling edge cannot capture phase_sel's request, since divp's output is high for only
       0.39 ns at P = 10, and a count of clk_out a reference cycle cannot show a lost step
     - medium
     - phase_sel captures on fb's rising edge, and the spread's transistor run counts its edges;
       the mode is not built
     - none yet
     - no

8. Later findings
=================

These were found on released trees, each with the runs named in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R91
     - No corner ran typical or fast transistors at 125 °C, where the buffer's offsets spread the duty
       1.10 points one sigma and its three-sigma bound read 46.43 %
     - medium
     - converter first stage, pa/pb inverters and cross pair at twice their fins
     - duty_hot rows at both hot crossings, 64 draws
     - yes
   * - R92
     - The datasheet's prose gave loop, jitter, power, spur and settling figures of the run before
       biasgen was matched beside the table's later ones
     - low
     - the prose gives the table's run, and each earlier figure is marked as before the match
     - the datasheet, sections 1.3 to 7
     - yes
