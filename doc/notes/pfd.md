# Phase detector notes

## 1. Holdover gate

The pfd is held in reset by its hold input, which MN43 and MP41 of the reset gate take (architecture,
section 3). In pll.spice that input comes from hold_gate, a NOR of hold and freeze followed by an inverter,
so that either one resets both flip-flops. The pump's own hold input stays on the sequencer's hold alone,
because under freeze the centre tie must stay off and vctl must hold on C_1 (architecture, section 4). The
cell's devices are listed in the following table.

| Device | Fins | Function |
|---|---|---|
| MP1, MP2 | 2, 2 | NOR pull-up stack |
| MN1, MN2 | 2, 2 | NOR pull-downs |
| MP3, MN3 | 2, 2 | inverter, drives the two 2-fin gates of the pfd's hold input |

hold and freeze change at most once a reference cycle, so the gate is sized for its load and not for
speed. The cell adds 6 devices to the loop.

## 2. Freeze test

The pfd bench (`BAUSEL_CORNER=C python3 benches/pfd.py --freeze-only`) runs hold_gate, the pfd, the pump
pair and biasgen at band 4 with C_1 (24 pF times cap_scale) on vctl. freeze is high through 100 Ω and
hold is low, as the sequencer drives them after a reference loss. ref_clk leads fb by 200 ps for
4 cycles and then stops, while fb runs on for 10 cycles of 4 ns. vctl starts 80 mV below the window
centre, so a centre tie left on would pull it to the centre within the run. A second deck holds vctl at
0.25 V, vdd/2 and vdd - 0.25 V with freeze high and the clocks still, with biasgen and the pump connected
as in pll.spice and a 10 TΩ shunt on every node, as in the start-up bench's leakage deck. The leakage is
the largest current into the held node, and the droop is that current over C_1.

The results on commit d303660, run one corner after another, are given in this table.

| Corner | up and dn pulses | Highest up or dn | vctl move over the 41 ns run | Leakage | Droop on C_1 | CPU |
|---|---|---|---|---|---|---|
| tt | 0 | 0.006 mV | -0.008 µV | 0.128 nA | 0.0053 mV/µs | 32.1 s |
| ss | 0 | 0.066 mV | +0.92 µV | 0.260 nA | 0.0098 mV/µs | 24.0 s |
| ff | 0 | 0.004 mV | -0.026 µV | 0.118 nA | 0.0055 mV/µs | 26.3 s |

With K_VCO near 6 per volt of f_out (leaf cell notes, section 7), the worst droop moves clk_out by
about 0.006 % a microsecond of holdover.

A copy of the freeze deck with the pump's hold source raised to vdd, which leaves the centre tie on, was run
by hand at tt. vctl moved by +80.0 mV over the same run, to the window centre, so the test tells a tied
vctl from a held one.

## 3. Reference-loss latch

A reference that stops leaves the pfd with only fb edges, so dn would stay on until the sequencer's
freeze arrives about 5 fb_clk cycles later and pull vctl by 3.5 to 6.5 mV (design review, R80). The pfd
therefore holds itself reset when an fb edge finds dn still set, which only happens when no ref edge came
since the last fb edge. Two fb edges between ref edges alone do not arm it, since a lag followed by a
lead gives that order in normal lock with dn already reset by then (design review, R84; architecture,
section 4).

The latch is drawn in the TSPC style of the two flip-flops. seen_dn is precharged while fb is low and
dn is set, and cleared while dn is low, so at the next rising edge of fb armb falls only if dn was set
before that edge. dn rising from the same edge cannot arm it, because by then fb is high and seen_dn can
no longer charge. armb sets a NAND latch (held). held pulls rstb low through MN45 and breaks its pull-up
through MP45, so both flip-flops stay reset. ref_low is precharged while held is set and ref is low, and
the next rising edge of ref then pulls clrb low and clears the latch. rst falls about 40 ps after that
edge, while ref is already high, so the ref flip-flop's precharge node stays low and the edge that clears
the latch gives no up pulse. The loop then restarts from the following edges. The devices follow in this
table.

| Device | Fins | Function |
|---|---|---|
| MP51, MP52, MN51 | 2 | seen_dn, precharged while fb is low and dn is set |
| MP53, MN52, MN53 | 2 | armb, falls at fb's rising edge when seen_dn is high |
| MP54, MP55, MN54 | 2 | ref_low, precharged while held and ref is low |
| MP56, MN55, MN56 | 2 | clrb, falls at ref's rising edge when ref_low is high |
| MP57 to MN60 | 2 | NAND latch, held and heldb |
| MN45 | 2 | held pulls rstb low |
| MP45 | 4 | breaks rstb's pull-up while held, wide since it is the third device in series |

The latch adds 22 devices and one dynamic load of two 2-fin gates on dnb. A reference that stops after a
rising edge leaves ref_low floating low and the latch set, and one that stops high leaves the latch set
with ref_low uncharged, so the pfd stays reset either way until ref toggles again.

## 4. Latch tests

The pfd bench (`BAUSEL_CORNER=C python3 benches/pfd.py --latch-only`, or without the option for every
test) drives the pfd from sources with 20 ps edges through 100 Ω, with the pump pair and biasgen at band 4
as its load. Its latch tests follow.

- lag and lead: fb 10 ps after ref in one cycle and 10 ps ahead of it in the next, twice. lag_net_ps and
  lead_net_ps are the worst up less dn width of each kind, and lag_lead_pulses the fewest pulses in one of
  those cycles.
- reference stop: ref and fb aligned for three cycles, then ref stops low while fb runs six cycles more.
  stop_dn_pulses and stop_dn_ps are the count and longest width of the dn pulses after the last aligned
  cycle, and stop_up_pulses the count of up pulses there.
- off frequency: fb 30 % fast from an fb edge 200 ps ahead of the first ref edge, and 30 % slow from an
  fb edge 200 ps after it, both from hold's release. fb_fast_first_ns and fb_slow_first_ns are the net
  pulse of the first cycle, and fb_fast_net_ns and fb_slow_net_ns the net pulse over eight ref cycles.
- reset width: reset_ps is the mean of up and dn at zero skew, and deadzone_gain the net pulse's slope
  over ±5 ps.

The results follow in this table. The new pfd ran on commit bf96b3d, at tt with every test
(`BAUSEL_CORNER=tt python3 benches/pfd.py`) and at ss and ff with `--latch-only`, one corner after another.
The pfd of commit f5527bb ran at tt with the same bench.

| Figure | f5527bb, tt | tt | ss | ff |
|---|---|---|---|---|
| stop_dn_pulses | 1 | 1 | 1 | 1 |
| stop_dn_ps | still high at the end (6 fb cycles) | 4028 | 4039 | 4021 |
| stop_up_pulses | 0 | 0 | 0 | 0 |
| lag_net_ps, lead_net_ps | +13.75, -6.85 | +13.72, -6.79 | +14.28, -6.44 | +12.94, -7.49 |
| lag_lead_pulses | 2 | 2 | 2 | 2 |
| fb_fast_first_ns, fb_fast_net_ns | -0.197, -18.22 | -0.197, -16.96 | -0.197, -14.68 | -0.198, -16.94 |
| fb_slow_first_ns, fb_slow_net_ns | +0.204, +20.14 | +0.204, +20.14 | +0.205, +20.14 | +0.204, +20.14 |
| reset_ps | 39.12 | 40.07 | 55.24 | 30.11 |
| deadzone_gain | 1.022 | 1.018 | 1.041 | 0.997 |
| net_ps_0 | +3.41 | +3.41 | +3.92 | +2.62 |
| p_pfd_uw | 1.61 | 1.69 | 1.94 | 1.96 |
| CPU of the latch tests | 156 s | 171 s | 171 s | 173 s |

The case of design review R80 fails on the pfd of commit f5527bb, whose dn stays on from the first fb edge
after the stop to the end of the run, and passes on the new pfd, whose dn is on for one reference cycle
plus the latch's 21 to 39 ps and then stays off. At about 4 to 8 µA of I_i, one cycle moves vctl on
C_1 by 0.7 to 1.3 mV, against 3.5 to 6.5 mV for the 5 cycles before freeze (design review, R80). A lag then
a lead gives two pulses whose nets match those of the old pfd within 0.1 ps at tt, the off-frequency runs
pump in the right direction from their first cycle, and the reset pulse is within 1 ps of the old one at
tt. The fast run's net dn over eight cycles is 1.26 ns less than on the old pfd at tt, since a dn that
meets a second fb edge now ends there in place of at the next ref edge.

At tt the full bench also gave hold_pulses = 0 over 10 cycles, freeze_pulses = 0, freeze_move_mv =
-0.000008 and freeze_leak_na = 0.128, as in section 2. The bench's latch tests are not in CI, since
they take near 3 CPU-minutes a corner.

The loop's rows with the new pfd and lock_det in place at tt are given in the lock detector notes,
section 4. The spe bench at tt, run on the pfd of commit f5527bb and on the new one with the rest of the
tree alike, gave the figures in this table (`signoff sim signoff/bausel.toml spe --corner tt` on commit
bf96b3d for the new pfd, `BAUSEL_CORNER=tt python3 benches/spe.py` for the old one).

| Figure | f5527bb | new pfd |
|---|---|---|
| error_ps | 7.938 | 9.601 |
| error_3sigma_ps | 12.61 | 14.77 |
| prop_net_ps | 11.24 | 14.88 |
| int_sigma_pct, prop_sigma_pct | 5.53, 3.96 | 4.88, 4.82 |
| bw_min_mhz, bw_max_mhz, peak_max_db | 12.11, 15.82, 0.776 | 11.88, 15.83, 0.755 |
| CPU | 310 s | 339 s |

Every row that the spe bench met before is still met, and pump_int_sigma and pump_prop_sigma stay on the
pending list. The pump currents' spread, which the pfd cannot move, changed as much as the static error,
because the mismatch draws follow the netlist's device order and the pfd's 22 new devices come first, so
each seed now draws other shifts for the pump and biasgen. At zero skew without mismatch both pfds give
the same net pulse (net_ps_0 = +3.41 ps at tt with the pump pair as load), so the latch's load on dnb does
not move the pfd's balance. The change of the spe figures has not been split further between the draws
and the pfd.

## 5. Design failures

The latch itself met its tests on its first run at tt. Two faults of the bench were met on the way.
The first reference-stop test counted pulses from the last aligned ref edge plus 20 ps, which took in
that cycle's own reset pulses and read two dn pulses on either pfd. The count now starts a quarter cycle
after that edge. The first off-frequency test summed whole pulses, so a slow fb whose up pulse was still
high at the end read an infinite net pulse. Pulses are now cut at the end of their window.
