# Jitter budget notes

The failures below were met while the jitter budget run (benches/jitter_budget.py) was built, each with
its cause and fix. The trial runs kicked one node in each block at tt.

| Failure | Cause | Fix |
|---|---|---|
| every node .noise run aborted with "ac input not found" | ngspice's noise analysis needs an input source with an AC value, and every node was held by a plain DC source | the supply source carries `ac 1`, which leaves the output noise unchanged |
| a ramp crossing mid-swing on a sample point gave no crossing | the sign test took a zero as neither side | a crossing counts once, with the pair of samples that ends on it (unit test with a ramp) |
| the chain's check of unkicked events failed on clk_out (12 fs against 142 fs kicked) | a kick in div2 reaches the buffer through the shared ring node, by about 3 % of its own d2 shift | events inside another block's kick span are left out of the check |
| the pfd's cycle charge drifted by about 1.3 aC a cycle, as much as a kick moves it | the pump trims still settle after hold falls | the kicked run is compared with a base run of the same length |
| the pfd's supply sensitivity read -89 ps/V | pump_int's charge holds the pump's own net current change with vdd, which the model's pump part already carries | the pfd is judged by the up width less the dn width at its outputs, 7.9 ps/V |
| the pfd's latch_up gave 245.8 fs an event kicked early in a run and 265.5 fs kicked about 100 cycles later | each kick moves the pump trims a little, and the cycles after it carry the change (36 fs after 15 kicks of about 450 fs, in a trial run with a free cycle after each kick) | every kicked cycle follows one without a kick, whose shift is taken off, and the change across each kick must stay within 5 % of the largest shift |
| a second run of the budget at the same corner was started beside the first, and stopped | both write the same run folders, so one can overwrite the other's decks and waveforms | a second run at the same corner gets its own SIGNOFF_DIR |

## Stretch row attempts

The failures below were met while the options of the jitter budget's section 7 were built.

| Failure | Cause | Fix |
|---|---|---|
| with biasgen's replica and vbp half-buffer at twice their fins, the model bench stopped in its kick fit at N = 20 with "the up kick's vbp does not stay below the dn kick's over the tail" (tt, commit 5a4e7e6) | C_2 had been halved with R, so R C_2 fell to a quarter (0.67 ns at N = 10 against 2.67 ns), and the kick pair's vbp difference decayed to the run's numerical floor inside the 1.5 ns fit window | C_2 doubled to 2 pF, which holds R C_2 and the C_2 pole (commit 5c2a495) |
