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
