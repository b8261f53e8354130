# Sequencer flow notes

## 1. Flow

The sequencer (rtl/sequencer.sv) is placed and routed on asap7 by the stock
OpenROAD flow scripts installed on the machine ($FLOW_HOME). flow/run.sh calls
the flow's own Makefile with flow/config.mk as its design configuration and
runs it to the end (`make finish`) in an empty work folder, so no step is
taken from an older run. Nothing of the flow is copied into the project.

Yosys reads the SystemVerilog through its built-in read_slang and maps at the
slow corner (CORNER = WC), because the platform's default is the fast one.
From the floorplan on, the flow loads the slow and fast NLDM libraries as two
corners (CORNERS = slow fast), so placement, clock tree and routing repair see
both, and repairs hold with a margin of 20 ps. The core is filled to 55 %, and
every cell is padded by one site on each side to ease pin access on M1. The
libraries' corners are listed below.

| Corner | Libraries | Supply | Temperature |
|---|---|---|---|
| slow | $(WC_NLDM_LIB_FILES), SS | 0.63 V | 100 °C |
| fast | $(BC_NLDM_LIB_FILES), FF | 0.77 V | 0 °C |

Both supplies lie outside the 0.665 to 0.735 V of the specification, but the
platform's libraries are characterised at 0, 25 and 100 °C only, so the
temperature ends of the specification (-40 and 125 °C) are not covered by the
flow.

After the final extraction, flow/corners.tcl (the flow's POST_FINAL_REPORT_TCL
hook) writes the worst setup and hold slack of each corner, the cell count
without fill, decap and tap cells, and the design area into 6_corners.rpt. The
flow bench (benches/flow.py, bench `flow`) runs the script and reads that
report, the flow's own 6_finish.rpt, whose worst setup slack must equal the
worst of the two corners, the router's DRC report and the router log's last
violation count, which must agree. A missing report or an unparsed line fails
the bench. The bench prints the worst of the two corners as
flow.setup_slack_ns and flow.hold_slack_ns, and flow.route_violations, with
its own wall and CPU time.

`make flow` runs the bench into build/flow, and `make flow-plot` draws that
run's GDS into doc/plots/flow_sequencer.png with flow/plot.py, which uses
KLayout's Python module ($PYTHON_EXE).

## 2. Constraints

flow/sequencer.sdc is written in ps and fF, the units of the asap7 libraries.
Its constraints are listed below.

| Constraint | Value | Reason |
|---|---|---|
| clk period | 4000 ps | the 250 MHz reference |
| fb_clk period | 2100 ps | the fastest feedback clock: a band runs up to 1.9 times its target during the search, so fb_clk reaches about 475 MHz |
| derate | late 1.05, early 0.95 | 5 % on cells and nets at both corners |
| addr, wdata, we | 800 ps max, 0 ps min, driven by BUFx2 | register bus on clk, 20 % of the period outside |
| every output | 800 ps max, 0 ps min, 5 fF | 20 % of the period outside, the analog control inputs and their wiring |
| fb_clk to clk, clk to fb_clk | 2100 ps datapath-only maximum, no hold check | every crossing ends in a synchroniser or a status line |
| vctl_hi, vctl_lo, phase_ok | 4000 ps datapath-only maximum, no hold check | clocked comparators that can resolve late, and lock_det's output on a delayed ref_clk, each taken through two flip-flops |
| rst_n | false path | asserted at any time, released through a synchroniser in each domain |

The clocks are not declared as a clock group, because a group would also
remove the bounds on the crossings. From fb_clk into clk the crossings are the
Gray count (gray_meta), ref_missing (missing_chain), and freeze, ref_lost and
locked, which leave the fb_clk domain without a clk edge because ref_clk is
the clock that has stopped. From clk into fb_clk they are the two-bit
reference code (ref_meta), holdover_arm (arm_meta), holdover_freeze (ack_meta)
and the synchronised reset into fb_clk's own reset synchroniser.

The asap7 library has a single flip-flop with an asynchronous reset
(DFFASRHQNx1), in x1 drive only, so every register of the sequencer maps to
it, and the flow buffers its heavier fanouts. Its unused set input takes a tie
cell for each register.

## 3. Results

The runs below are the flow bench, run with `signoff sim signoff/bausel.toml
flow`. The first ran on the sequencer before its vctl_mon, freeze, oe and
ref_lost ports were added, with the Gray bus as the only crossing. The others
ran on the sequencer with those ports, whose RTL is that of commit 2ed8a7b.
The third adds one site of padding beside every cell. Cells leave out fill,
decap and tap cells, and area leaves out fill and decap cells.

| Commit | Setup slow | Setup fast | Hold slow | Hold fast | Route violations | Cells | Area | Wall | CPU |
|---|---|---|---|---|---|---|---|---|---|
| d0705b7 | 1.576 ns | 1.856 ns | 0.061 ns | 0.026 ns | 0 | 1218 | 151.8 µm² | 319 s | 419 s |
| 16e9e9d | 0.986 ns | 1.155 ns | 0.053 ns | 0.022 ns | 0 | 1437 | 180.1 µm² | 468 s | 457 s |
| 3f29c53 | 0.977 ns | 1.152 ns | 0.050 ns | 0.022 ns | 0 | 1436 | 179.8 µm² | 477 s | 413 s |
| 811fbc1 | 0.988 ns | 1.156 ns | 0.052 ns | 0.023 ns | 0 | 1486 | 188.2 µm² | 328 s | 321 s |

The run on commit 811fbc1 adds phase_ok, its two synchroniser flip-flops and
the 5-bit counter of the phase test, constrained as vctl_hi and vctl_lo are.

The first run used two cores, the others one. The worst setup path of the
second sequencer runs from the ref_missing register through locked into
rdata[0], bounded by the crossing's 2100 ps less the 800 ps output budget. The
worst hold slack is the fast corner's, 2 ps above the repair margin. The 1436
cells include 178 registers, 180 tie cells and 131 buffers added by timing
repair.

The flow's CPU time varies with the load on the machine, and the router takes
most of it. Without padding, four runs of the second sequencer on one or two
cores took 419 to 485 s, with 250 to 310 s in the detailed router and 50 to 60
s in global routing, which has a pin access of its own. Two cores cost about
15 % more CPU time than one, so run.sh uses one. With padding, a run of the
same configuration outside the bench took 367 s, 186 s of it in the detailed
router, and the bench run above, under heavier load, 413 s. With the logic
bench's 27 s (sequencer and logic bench notes) the two stay under the 8
CPU-minutes that architecture section 7 allows them together.

## 4. Layout fault

The fault fb_clk_period_in_ns (tests/faults/fb_clk_period_in_ns.patch) types
fb_clk's period in ns (2.1) into the ps constraint file, so spec:flow_setup
must fail. The flow bench was run on a copy of each commit below with the
patch applied. Hold and routing still passed in every run.

| Commit | Setup slow | Setup fast | Hold fast | Route violations | Wall | CPU |
|---|---|---|---|---|---|---|
| d0705b7 | -0.517 ns | -0.233 ns | 0.027 ns | 0 | 301 s | 391 s |
| 16e9e9d | -1.098 ns | -0.936 ns | 0.022 ns | 0 | 459 s | 447 s |
| 3f29c53 | -1.106 ns | -0.940 ns | 0.023 ns | 0 | 495 s | 431 s |

## 5. Not run

LVS is not run, because the flow's `make lvs` fails as installed. Neither is
the flow's KLayout DRC. The timing check of signoff does not apply to this
configuration, so the slack figures are the flow's own, after its extraction
with the platform's single set of RC rules. OpenSTA's check_setup lists
vctl_hi, vctl_lo, phase_ok and rst_n as the 4 inputs without an input delay,
since they are bounded by their exceptions alone.

doc/plots/flow_sequencer.png shows the metals M1 to M7 of the run on commit
3f29c53. It is generated by flow/plot.py (`make flow-plot`) with KLayout from
that run's 6_final.gds, and is not a sign-off view.

## 6. Failures met

- A datapath-only bound that named the Gray registers as its start left one
  bit out, because synthesis merges the top Gray bit with the top bit of the
  binary count. The bound now runs from the clock fb_clk, so every bit is
  covered whatever the register is called.
- The router's DRC report was first read in an older layout (indented by
  spaces, with spaces inside the brackets), so a report with violations would
  have failed the bench as unparsed instead of giving a count. A report from a
  router stopped after two iterations (20 violations) showed tabs and no inner
  spaces. The reader now takes both, and that report is a test case.
