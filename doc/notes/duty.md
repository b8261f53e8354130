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
The bench `duty_hot` is the same command with `--draws 64`, which runs the seeds 1 to 64 (section 4).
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
least and greatest clk_out duty over the seeds, and spread_pct is its standard deviation over them.
Any failed run or measurement fails the bench with no figure, and two seeds that read the same duty fail
it too, because the draws then did not follow the seed.

## 3. Results

The table below gives the runs of `signoff sim signoff/bausel.toml duty --corner C` on commit 9a069b1,
which ran beside other benches under a load average of about 6 on the 8 cores. clk_out is read against
half the IP's own vdd, which sits 2 to 3 mV under the source behind the package. The CPU time is
duty_cpu_s, all ngspice runs of the bench.

| Corner | Band | vctl | Trim error | IP vdd | Seed frequencies | clk_out duty | Ring duty | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.35240 V | +0.007 % | 0.6970 V | 4.7813 to 5.1298 GHz | 48.975 to 51.188 % | 49.432 to 50.465 % | 142.9 s |
| ss | 7 | 0.32601 V | -0.014 % | 0.6624 V | 4.8583 to 5.0930 GHz | 49.088 to 51.300 % | 49.567 to 50.304 % | 166.5 s |
| ff | 5 | 0.37538 V | +0.043 % | 0.7312 V | 4.7397 to 5.1557 GHz | 49.029 to 51.390 % | 49.380 to 50.538 % | 149.5 s |

Every corner meets the specification's 47 to 53 %. The standard deviation of clk_out's duty over the
seeds is 0.625, 0.618 and 0.607 points at tt, ss and ff, and the least margin to a limit is 1.61 points
(the greatest duty at ff). Each run stays within the architecture's line of 4 CPU-minutes a corner
(section 7).

## 4. Hot crossings

The three corners run typical transistors at 25 °C, slow ones at 125 °C and fast ones at -40 °C, so no
corner runs typical or fast transistors hot, where the buffer's threshold offsets spread the duty most.
The bench `duty_hot` therefore runs 64 draws, and its rows judge the least and greatest duty at ff,
0.665 V and 125 °C (duty_low_fast_hot, duty_high_fast_hot) and at tt, 0.735 V and 125 °C
(duty_low_typical_hot, duty_high_typical_hot), each against 47 to 53 %. The extremes of 64 draws sit
about 2.4 sigma from the mean, so the rows duty_low_3sigma and duty_high_3sigma at the same two crossings
hold the mean less and plus three sigma (low_3sigma_pct, high_3sigma_pct) to the same window. `signoff sim signoff/bausel.toml duty_hot --corner C` runs both
supplies of the rows at 125 °C, so each corner also gives the crossing that has no row. The runs on
commit 9a069b1, one corner beside the other, follow in this table.

| Crossing | Row | Band | vctl | IP vdd | Seed frequencies | clk_out duty | One sigma | Ring duty | CPU |
|---|---|---|---|---|---|---|---|---|---|
| ff, 0.665 V, 125 °C | fast hot | 5 | 0.33939 V | 0.6616 V | 4.8449 to 5.1197 GHz | 48.340 to 51.518 % | 0.810 points | 48.951 to 50.830 % | 511.2 s |
| ff, 0.735 V, 125 °C | none | 4 | 0.37505 V | 0.7309 V | 4.8496 to 5.0916 GHz | 48.374 to 51.304 % | 0.777 points | 49.104 to 50.794 % | 492.5 s |
| tt, 0.665 V, 125 °C | none | 6 | 0.33727 V | 0.6621 V | 4.8442 to 5.0930 GHz | 48.592 to 51.447 % | 0.753 points | 49.198 to 50.822 % | 497.6 s |
| tt, 0.735 V, 125 °C | typical hot | 5 | 0.37779 V | 0.7316 V | 4.8572 to 5.1059 GHz | 48.498 to 51.389 % | 0.750 points | 49.055 to 50.741 % | 501.1 s |

Both rows hold with 1.34 points of margin at the fast hot crossing and 1.50 points at the typical one,
each to the least duty. The mean and three-sigma bounds are 49.985 % and 47.555 to 52.415 % at the fast
hot crossing, and 50.016 % and 47.766 to 52.266 % at the typical one. Before the resize the same seeds
read 47.519 to 51.702 % with one sigma of 1.095 points at the fast hot crossing, and 47.670 to 51.583 %
with 1.021 points at the typical one, so their least draws met 47 % while their three-sigma bounds, 46.434
and 46.666 %, did not (`signoff sim signoff/bausel.toml duty_hot` on commit 2d2c072). Seed 47 gives the least duty at three crossings and seed 40 at the other. At a
one-sigma spread of 0.81 points the least of 64 draws is expected about 1.95 points under the mean of
50.0 %, near 48.0 %. Each crossing takes under 9 CPU-minutes.

## 5. Ring and buffer shares

The shares of the spread at the fast hot crossing (ff, 0.665 V, 125 °C) were read on commit 9a069b1 in
two ways, over the seeds 1 to 64. `BAUSEL_CORNER=ff BAUSEL_AT=vdd=0.665,temp=125 python3
benches/duty.py --cells buffer` draws mismatch on the buffer alone. ngspice draws in netlist order, so
the buffer's draws in that run are new ones. It read 48.072 to 51.437 % with one sigma of 0.685 points,
and the ring's own duty stayed within 49.999 to 50.009 %. Such runs print no row figures.

The second way keeps the full run's draws and scales the sigma of every device outside one group to 1e-6
of its value, so that each device still takes its number from the sequence. The bench has no option for
this, and the decks were made from its own with the scaling applied to the mismatched netlist. The sum of
the groups' shifts from the nominal duty of 50.10 % gives every seed of the full run within 0.08 points.
The groups' spreads follow in this table.

| Mismatch on | Devices | clk_out duty | One sigma |
|---|---|---|---|
| input pairs | MNA1, MNA2, MNB1, MNB2 | 49.024 to 51.415 % | 0.521 points |
| mirrors | MPA1, MPA2, MPB1, MPB2 | 49.119 to 50.867 % | 0.400 points |
| tails | MNA3, MNB3 | 50.057 to 50.135 % | 0.018 points |
| pa and pb inverters | MP1A, MN1A, MP1B, MN1B | 49.748 to 50.661 % | 0.228 points |
| cross pair | MPXA, MNXA, MPXB, MNXB | 49.898 to 50.246 % | 0.084 points |
| the rest of the buffer | taper, driver and retimer | 49.855 to 50.356 % | 0.102 points |
| biasgen, ring and div2 | all | 49.011 to 51.036 % | 0.436 points |

The buffer's groups together spread the duty by 0.70 points one sigma, and biasgen, the ring and div2 by
0.44, against 0.81 for the full run. The first stage still carries most of the buffer's share, and no
change in the buffer removes the ring and biasgen's. Over the 64 draws the buffer alone reaches 2.03
points under the nominal duty and biasgen, the ring and div2 reach 1.09 points under it, so each is over
its line of the architecture's duty budget (section 5), ±1.5 % for the buffer and ±1.0 % for the ring
and biasgen, while their sum meets the specification's ±3 %. The seed frequencies move only with the
draws of biasgen and the ring. Each of these runs took 551 to 684 CPU-seconds, split over three or six
processes.

## 6. Step

A 2 ps largest step was taken for every run. At tt, band 6 and vctl 0.35 V without mismatch, 2.0 ns runs
of the bench's deck, read from 0.5 ns on, gave a clk_out duty of 49.951 % at a 2 ps step and 49.958 %
at 1 ps, with frequencies 0.04 % apart. The 1 ps run took 14.6 s and the 2 ps run 8.3 s.

## 7. Design failures met

1. Every seed gave the same duty (51.084 % at tt). signoff's corner header carries `.option seed=1`, and
   ngspice keeps the first seed option of a deck and warns of the second, so the bench's seed was
   ignored. The seed option now stands ahead of the header's include, and the bench fails when two
   seeds read the same duty.
2. The first tt run took 254.5 CPU-seconds under a load average of 13, over the 4 CPU-minute line,
   with a 0.5 ns start and 1.2 ns search runs. The first clk_out period after the kick already reads
   within 0.04 points of the steady duty, so the start was cut to 0.25 ns and the search runs to 0.9 ns.
