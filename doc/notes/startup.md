# Start-up bench notes

## 1. Leakage operating point

The leakage deck holds vctl at the window ends and centre with hold low
and both pumps idle, and takes an operating point at each. Every node
carries a 10 TΩ shunt (ngspice's rshunt option), so that a net which
nothing drives has the DC path that junction and channel leakage give it
on silicon. Without it a floating net leaves the operating point with no
solution and the bench stops before it prints any figure. The final
operating point and the two starts already carry a 10 GΩ shunt.

The values were chosen from runs of the leakage deck alone at band 4, on
the clean tree and on a copy with the trim_preset_open fault applied. The
leak at the three window points moved by less than 1 pA at every corner,
which is the current tolerance of the solution (ngspice's abstol).

The table below gives leak_na from those runs.

| Shunt | tt | ss | ff | ff with the fault |
|---|---|---|---|---|
| none | 0.07346 nA | 0.33205 nA | 0.15484 nA | no DC solution |
| 10 TΩ | 0.07321 nA | 0.33242 nA | 0.15547 nA | 0.15547 nA |
| 1 TΩ | 0.07526 nA | 0.33447 nA | 0.15734 nA | 0.15712 nA |

1 TΩ moved leak_na by up to 2.5 %, so 10 TΩ was taken. At 30 TΩ the ff
deck with the fault again found no solution (gmin and source stepping
failed at -40 °C), so the margin is a factor of 3.

## 2. trim_preset_open at ff

`signoff sim signoff/bausel.toml startup --corner ff` was run on a copy of
the tree with tests/faults/trim_preset_open.patch applied and on the clean
tree, both with the 10 TΩ shunt. Their figures follow.

| Figure | Clean | With the fault |
|---|---|---|
| settled_ns | 20.598 (met, at most 64) | 70, the run's span, because trim_int still moved by 1.7 % over the last 10 ns (missed) |
| hold_settle_ns | 10.298 | 10.284 |
| hold_pulses | 0 | 0 |
| leak_na | 0.15547 | 0.15546 |
| CPU in ngspice | 152.4 s | 144.3 s |

The start decks are unchanged, and the clean settled_ns is the 20.6 ns
that the README gives for ff.

## 3. Release of hold

The release run starts from the operating point of the start-up circuit with en and hold high, with C_2
(1 pF times cap_scale) on vbp to vdd as in the loop and ref and fb held low, so that both pumps stay idle.
vctl therefore sits at the hold centre, where it sits at every release, and the band is 4, as in the design
review's case (R77). hold falls at 0.3 ns through the sequencer's 1 kohm with a 20 ps edge, and the run goes
on for 2 ns at a 2 ps largest step. A base run from the same operating point keeps hold high.
release_vctl_mv and release_vbp_mv are the largest difference of vctl and vbp between the two runs from the
release to the end.

The base run is needed because the ring has no start kick and leaves its balanced operating point by itself.
With hold kept high, vbp moved by +0.40 to -0.36 mV over 12 ns at ff (a local run on commit 18769e7). On the
same cells a 10 ns run against the base run read 0.413 mV at ff, as the 2 ns run did, and vbp ended within
0.03 mV of the base run, so the 2 ns window holds the largest move.

The figures per corner are in the pump notes, section 14.3. The fault trim_preset_open still applies to
cells/pump.sch and fails the startup row: `signoff sim signoff/bausel.toml startup` on a copy of the tree
with the patch applied read settled_ns of 70 ns at tt (commit 18769e7) and at ss (commit 3b8725a), against
at most 64 ns. It was not run at ff.
