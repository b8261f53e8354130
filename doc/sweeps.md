# Bausel sweeps of N and temperature

The corner runs of signoff judge Bausel at tt, ss and ff, and at N = 10 and 20. The two sweeps below
fill in the range between, so that an integrator can see every figure over the whole range of N and
temperature, failures included. Both are make targets outside CI, because together they take several
CPU-hours. Every figure here names its run (bench, temperature or N, commit), and a point whose bench
failed or printed no figure is listed as a failure with its log, never dropped.

## 1. Running the sweeps

The targets below run the benches, keep every run's log under build/sweep, and write the generated
parts of this document. SWEEP_JOBS sets how many simulations run at once (default 1).

| Target | Runs |
|---|---|
| `make sweep-temp` | `signoff sim signoff/bausel.toml osc startup spe duty model --corner tt --at temp=-40,0,25,85,125 -j $(SWEEP_JOBS)` |
| `make sweep-n` | the model bench at tt under signoff, the loop bench's settling run alone (`--n N --settling-only`) at N = 12, 14, 16 and 18, and the whole loop bench (`--n N`) at N = 10 and 20 |
| `make sweep-temp-table`, `make sweep-n-table` | the collector alone, on runs already made (TEMP_RUNS may name several run folders) |

Each run's log begins with the commit and the start time and ends with the exit status and the end time.
The collector (model/bausel/sweeps.py) reads those logs, the runs' spec/values.csv and the benches' own
command logs, and judges each figure against its row in signoff/bausel.limits.toml or
signoff/bausel.toml. It exits with status 1 when any point failed or printed no figure.

## 2. Temperature sweep

The osc, startup, spe, duty and model benches run at the tt process and 0.7 V at -40, 0, 25, 85 and
125 °C, with each bench's own mismatch seeds where it has them. The tt corner itself is at 25 °C, so that
column repeats the tt corner of signoff.

<!-- temperature sweep begin -->
<!-- temperature sweep end -->

## 3. Sweep of N

The model bench measures the blocks at N = 10 and 20 only. The loop model at N = 12 to 18 is
LoopModel.from_fit on that run's fit with the per-N values (pump currents, R at vbp, k_p and K_VCO)
interpolated linearly in N between N = 10 and 20, because the fit holds no other N. Those rows are
estimates for the bands between and not measurements of them. The lock time at every N is the model
bench's own run of the sequencer's RTL around the fitted plant, band search included.

<!-- N sweep begin -->
<!-- N sweep end -->
