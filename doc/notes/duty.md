# Duty cycle bench notes

## 1. Bench

The duty bench (benches/duty.py, bench `duty`) runs biasgen, the ring, div2 and the buffer at 5 GHz under
threshold mismatch and reads the duty cycle of clk_out. The deck follows pll.spice. The IP's vdd is fed
through 1 Ω and 1 nH with 1 nF of decoupling, C_1 sits between vctl and vdd and C_2 between vbp and vdd,
both scaled by cap_scale, and every bias and output net carries {cwire}. clk_out drives the
specification's 20 fF, which does not spread with cap_scale, and each div2 output carries 1 fF for divp's clock input.
band and en are driven through 1 kΩ. vctl is held on C_1 alone by its initial condition, so biasgen sets
vbp and vbn from it as in the loop. The ring starts from one travelling edge (ring_kick in blocks.py).

The pump and divp are left out. The pump loads vbp and vbn with its mirror gates and output, which is
small against C_2, and the two cells together would add 311 devices to the deck's 444.

The band and vctl for 5.0 GHz are found at the corner without mismatch. The sequencer's binary search
(search_band in the corner-fit code) reads the band frequencies at the window centre, vdd/2, each from a
0.9 ns run that is doubled once when it holds too few crossings. The lock-point trim of the block code
(lock_trim in blocks.py) then steps vctl on ln f inside the control window, from the chosen band's centre
run, with runs of the same kind, until the ring is within 0.2 % of 5.0 GHz. It fails after five runs.

Each of the seeds 1 to 16 then runs 1.75 ns at that band and vctl, with delvtrand of 15 mV / √nfin
sigma on every FinFET of the four cells (with_mismatch in mismatch.py) and the seed option in the deck.
The duty is read over the window from 0.25 ns to the end of the run, so the window spans 1.5 ns. A
mismatched ring runs up to 8 % off 5.0 GHz, and the log gives each seed's frequency.

## 2. Measurement

The duty cycle is the share of each period that clk_out spends above vdd/2, averaged over the whole
periods in the window. A period runs from one rising crossing to the next and must hold exactly one
falling crossing. Before the duty is read, the window must show a running ring, as listed below.

- At least 5 whole periods.
- Every period within 2 % of the window's mean period.
- clk_out within 10 % of vdd of both rails in every period.

The ring's own duty, from the zero crossings of outp - outn, is read in the same way and logged beside
clk_out's, so that the ring's share and the buffer's can be told apart. min_pct and max_pct are the
least and greatest clk_out duty over the 16 seeds. Any failed run or measurement fails the bench with no
figure, and two seeds that read the same duty fail it too, because the draws then did not follow the
seed.

## 3. Results

The table below gives the runs of `signoff sim signoff/bausel.toml duty --corner X --out
/work/runs-duty/X` on commit 479dc69, one corner at a time on a shared machine. clk_out is read against
half the IP's own vdd, which sits 2 to 3 mV under the source behind the package. The CPU time is
duty_cpu_s, all ngspice runs of the bench.

| Corner | Band | vctl | Trim error | IP vdd | Seed frequencies | clk_out duty | Ring duty | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.35422 V | -0.008 % | 0.6978 V | 4.6370 to 5.1812 GHz | 48.309 to 51.195 % | 49.419 to 50.470 % | 160.0 s |
| ss | 7 | 0.32774 V | -0.007 % | 0.6631 V | 4.7671 to 5.1403 GHz | 48.195 to 51.226 % | 49.566 to 50.306 % | 163.9 s |
| ff | 4 | 0.36000 V | +0.023 % | 0.7322 V | 4.6105 to 5.1915 GHz | 48.509 to 51.329 % | 49.272 to 50.513 % | 146.7 s |

These runs spread clk_out's 20 fF with cap_scale. With the load held at 20 fF, `signoff sim signoff/bausel.toml
duty --corner C` on commit 70c6a7d gave 48.195 to 51.236 % at ss and 48.537 to 51.351 % at ff. tt does not
change, since cap_scale is 1 there.

Every corner meets the specification's 47 to 53 %. The standard deviation of clk_out's duty over the
seeds is 0.81, 0.85 and 0.81 points at tt, ss and ff, and the least margin to a limit is 1.20 points
(seed 7 at ss). The CPU line of the architecture (section 7) is 4 CPU-minutes a corner. The deck took
8.3 ms a step on a nearly idle machine and 10 to 16 ms under a load average of 8 to 13, and an earlier
run at ss under that load (commit c87c8b8, vdd/2 taken from the source) came to 232.6 s.

## 4. Ring and buffer shares

Two analysis runs at tt drew mismatch on some cells alone, with `BAUSEL_CORNER=tt python3
benches/duty.py --cells buffer` and `--cells biasgen vco_cell` on commit b9cc62d. Such runs print no row
figures. They read clk_out against half the source's vdd, which puts each duty about 0.03 points under
the reading of section 3. ngspice draws in netlist order, so the second run gives biasgen and the ring
the same draws as the full run, while the buffer's draws in the first run are new ones. The results
follow in this table, beside the first tt run of the full bench, which read clk_out in the same way.

| Mismatch on | clk_out duty | Standard deviation | Ring duty | CPU |
|---|---|---|---|---|
| buffer alone (24 devices) | 48.728 to 51.293 % | 0.77 points | 50.005 to 50.009 % | 175.8 s |
| biasgen and vco_cell (178 devices) | 49.339 to 50.442 % | 0.32 points | 49.420 to 50.468 % | 171.4 s |
| all four cells (commit c87c8b8) | 48.283 to 51.169 % | 0.81 points | 49.419 to 50.470 % | 214.2 s |

Both shares stay within the architecture's duty budget (section 5), ±1.0 % for the ring and biasgen and
±1.5 % for the buffer. The buffer carries most of the spread. Which of its device pairs sets it was not
run. The seed frequencies move only with the draws of biasgen and the ring.

## 5. Step

A 2 ps largest step was taken for every run. At tt, band 6 and vctl 0.35 V without mismatch, 2.0 ns runs
of the bench's deck, read from 0.5 ns on, gave a clk_out duty of 49.951 % at a 2 ps step and 49.958 %
at 1 ps, with frequencies 0.04 % apart. The 1 ps run took 14.6 s and the 2 ps run 8.3 s.

## 6. Design failures met

1. Every seed gave the same duty (51.084 % at tt). signoff's corner header carries `.option seed=1`, and
   ngspice keeps the first seed option of a deck and warns of the second, so the bench's seed was
   ignored. The seed option now stands ahead of the header's include, and the bench fails when two
   seeds read the same duty.
2. The first tt run took 254.5 CPU-seconds under a load average of 13, over the 4 CPU-minute line,
   with a 0.5 ns start and 1.2 ns search runs. The first clk_out period after the kick already reads
   within 0.04 points of the steady duty, so the start was cut to 0.25 ns and the search runs to 0.9 ns.
