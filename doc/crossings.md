# Bausel corner crossings

The three corners pair the slow process with a hot die, the low supply and large passives, and the fast
process with a cold die, the high supply and small passives. The specification's ranges also allow the
crossings below, which no corner visits. Each block's shortest bench was run once at each crossing, outside
CI, on the cells of commit 28a2d5b. The trees at the runs were 28a2d5b, 70d7f0f, a26911d, a49a0bd and
adb7806, which carry the same cells and block benches. They add the crossing setting of the local corner and
its test, and the last two also bring in the duty bench.

At the crossings every block kept working, and the oscillator, start-up, divider, buffer and duty figures
met their rows and bounds. The model bench missed one row: the closed-loop bandwidth at N = 20 at slow cold
is 17.58 MHz against at most 17 MHz (section 7.1). The loop bench, run at slow cold and fast hot low, failed
its slow cold settling run, which started 1.2 % off frequency because its trim fell short there. Every other
loop figure met its row at both crossings (sections 6 and 7.4). The pump bench found no operating point at
slow cold until a shunt was added (section 7.2), and two of its figures read over their budget lines, one at
a bias the loop does not use and one that is a steady leak rather than a pulse (sections 4.2 and 7.3).
The vctl window monitor, run later on its own commit, met both of its threshold rows at all four crossings
(section 4.6).

## 1. Crossings

The crossings are set as in the following table. cwire is 0.15 fF throughout.

| Crossing | Process | vdd | Temperature | cap_scale | Set as |
|---|---|---|---|---|---|
| slow cold | SS | 0.665 V | -40 °C | 1.1 | ss with temp = -40 |
| fast hot low | FF | 0.665 V | 125 °C | 0.9 | ff with vdd = 0.665 and temp = 125 |
| ss passives low | SS | 0.665 V | 125 °C | 0.9 | ss with cap_scale = 0.9 |
| ff passives high | FF | 0.735 V | -40 °C | 1.1 | ff with cap_scale = 1.1 |

## 2. Runs made and not made

The signoff benches osc, startup, duty, model and loop ran through `signoff sim` with `--at`, which accepts
temp, vdd and cap_scale and writes them into the corner's header and environment. The headers of all 39 runs
(37 at the crossings and two pump runs at ss and ff) were checked against their process, temperature, vdd
and cap_scale, and the C_1 and C_2 that the model bench prints show cap_scale reaching its environment. The
block benches pfd, pump, div and buffer ran with BAUSEL_CORNER set to the base corner and BAUSEL_AT to the
crossing's values (for example `temp=-40`), which the local corner applies and names in the header's title
line. Each block bench ran whole, which is its shortest form, since none takes more than 3 CPU-minutes.

The pfd and pump benches bias biasgen at their default point (band 4, vctl 0.354 V), which is the 5.0 GHz
operating point at tt and not that of the crossing. At slow cold the pump bench ran again at the model
bench's operating points for N = 10 and 20.

The osc, buffer and duty decks of these runs spread clk_out's 20 fF with cap_scale, so the passive
crossings loaded it with 18 and 22 fF. Since commit 70c6a7d the load is the specification's 20 fF in
every deck, and the crossings were not run again with it. At ss and ff the change moved range_high by
under 0.01 % and the duty extremes by at most 0.03 points.

The vctl_mon bench ran later, on commit 0a9c37d, through `signoff sim` with `--at` in the same way, one
crossing at a time. The headers of its four runs were checked against their process, temperature, vdd and
cap_scale.

These were not run at the crossings:

- the spe bench, which is not built yet, so the static phase error rows are not checked there,
- the loop bench at both passive crossings (31 to 32 CPU-minutes a run), so the lock, spur, power and
  model agreement rows are checked at slow cold and fast hot low alone,
- the full transistor settling run (about 80 CPU-minutes a corner),
- the logic bench and the sequencer flow, on which no corner bears.

## 3. Oscillator and start-up

The oscillator and start-up figures follow in this table. The tt, ss and ff columns are the README's runs on
the same cells (commit fdcb191). The limits below the four rows are the architecture's (sections 5 and 6)
and the benches' own bounds.

| Figure | Limit | slow cold | fast hot low | ss passives low | ff passives high | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| range_low, osc.fmin_ghz | at most 2.5 GHz | 0.380 | 1.368 | 1.026 | 0.496 | 0.762 | 1.026 | 0.496 |
| range_high, osc.fmax_ghz | at least 5.0 GHz | 6.895 | 8.561 | 6.555 | 11.519 | 8.753 | 6.555 | 11.519 |
| band_overlap, osc.overlap_pct | at least 10 % | 94.11 | 76.70 | 76.29 | 95.90 | 90.3 | 76.3 | 95.9 |
| startup, startup.settled_ns | at most 64 ns | 50.39 | 18.42 | 30.79 | 22.27 | 27.5 | 37.7 | 18.2 |
| slowest start-up signal | | trim_int, upper rail | i_pump, upper rail | i_pump, upper rail | trim_int, upper rail | | | |
| least K_VCO / f_out over the bands | at least 3 /V | 8.37 | 4.15 | 4.20 | 6.39 | | | |
| narrowest band span over the window | at least 1.6 | 5.45 | 2.04 | 2.06 | 7.03 | | | |
| lowest vbp | at least 0.15 V | 0.250 | 0.249 | 0.250 | 0.250 | | | |
| gain and swing lost to off band slices | at most 2 % | 0.17, 0.01 | 0.21, 0.30 | 0.15, 0.36 | 0.32, 0.01 | | | |
| hold pulses, hold settling, vctl leakage | 0, 64 ns, 3 nA | 0, 25.5 ns, 0.072 nA | 0, 14.1 ns, 0.583 nA | 0, 22.9 ns, 0.260 nA | 0, 12.6 ns, 0.118 nA | | | |

The start-up at slow cold is the slowest of all seven. trim_int from the upper rail settles at 50.4 ns and
still moves by 0.089 % over the run's last 10 ns, against the bench's 0.1 % bound. The trim amplifiers'
tails are mirrored from the pump's feed, and at slow cold the pump runs at about 0.6 of its ss current at
the same band and vctl (I_i of 3.44 µA against 5.78 µA, section 4.2), so the trims slew more slowly.

## 4. Block benches

### 4.1 pfd

The pfd bench drives the pfd through 100 Ω with 20 ps edges and loads it with the pump pair. Its figures
follow. The pfd's share of the static error is 4 ps (architecture, section 5).

| Figure | Bound | slow cold | fast hot low | ss passives low | ff passives high |
|---|---|---|---|---|---|
| reset pulse (reset_ps) | about 30 ps, the design value | 45.97 | 38.37 | 53.68 | 29.39 |
| net pulse at zero skew (net_ps_0) | at most 4 ps | 1.69 | 2.98 | 3.35 | 1.74 |
| gain through ±5 ps of skew (deadzone_gain) | near 1 | 1.029 | 1.043 | 1.036 | 1.050 |
| up and dn pulses under hold, 10 cycles | 0 | 0 | 0 | 0 | 0 |
| pfd power | | 1.27 µW | 2.25 µW | 1.83 µW | 1.87 µW |

### 4.2 Pump pair

The pump bench's figures follow, at band 4 and vctl 0.354 V unless the column says otherwise. The ss and ff
columns were run here on the same cells for comparison. The pump pair's share of the static error is 5 ps,
vctl leakage is budgeted at 3 nA, and the proportional pump's net pulse must stay below 7 ps (architecture,
section 5).

| Figure | Bound | slow cold | slow cold, N = 10 point | slow cold, N = 20 point | fast hot low | ss passives low | ff passives high | ss | ff |
|---|---|---|---|---|---|---|---|---|---|
| band, vctl | | 4, 0.354 V | 3, 0.329 V | 7, 0.303 V | 4, 0.354 V | 4, 0.354 V | 4, 0.354 V | 4, 0.354 V | 4, 0.354 V |
| I_i, up | | 3.44 µA | 4.23 µA | 8.49 µA | 9.58 µA | 5.78 µA | 12.90 µA | 5.78 µA | 12.90 µA |
| I_p, up | | 15.89 µA | 19.50 µA | 39.01 µA | 43.70 µA | 26.53 µA | 58.85 µA | 26.54 µA | 58.82 µA |
| pump_int up/dn mismatch, worst window end | | 0.08 % | 0.08 % | 0.08 % | 0.29 % | 0.21 % | 0.12 % | 0.21 % | 0.13 % |
| pump_prop up/dn mismatch, worst window end | | 0.11 % | 0.11 % | 0.15 % | 1.62 % | 1.15 % | 0.23 % | 1.15 % | 0.24 % |
| pump_int net pulse at zero skew (int_net_ps) | at most 5 ps | -7.19 | -4.58 | 1.10 | -2.34 | -2.54 | -1.36 | -2.58 | -1.35 |
| pump_prop net pulse at zero skew (prop_net_ps) | below 7 ps | 1.47 | 2.43 | 4.33 | -31.48 | -20.76 | 1.99 | -20.75 | 2.00 |
| hold settling of C_1 | at most 64 ns | 26.2 ns | 26.2 ns | 26.2 ns | 14.3 ns | 23.1 ns | 12.8 ns | 28.2 ns | 10.5 ns |
| vctl leakage with hold low | at most 3 nA | 0.249 | 0.249 | 0.249 | 0.541 | 0.280 | 0.164 | 0.280 | 0.164 |
| pump power at zero skew | | 23.6 µW | | | 65.4 µW | 39.7 µW | 97.2 µW | | |

The three slow cold columns come from a copy of the pump bench with one change, a 10 GΩ shunt on every node
(ngspice's rshunt), because the bench as it stands finds no operating point there (section 7.2). The shunt
draws at most 66 pA a node.

The -7.19 ps at band 4 and 0.354 V is over the pump pair's 5 ps. At slow cold the loop locks N = 10 in band
3 at 0.329 V and N = 20 in band 7 at 0.303 V (model bench), not at the bench's default point, and there the
pump gives -4.58 and +1.10 ps. N = 10 keeps 8 % of the share. At band 4 and 0.354 V the net charge of
pump_int is -0.015 to -0.025 fC a cycle at every crossing, and the low tail current of the slow cold die
turns it into more picoseconds.

The prop_net_ps of the hot columns (fast hot low, ss passives low and ss) is not a net pulse (section 7.3).

### 4.3 Dividers

The div bench drives div2 and divp from a ring stand-in through 100 Ω and loads fb_clk with a copy of the
pfd's input. Its figures follow.

| Figure | Bound | slow cold | fast hot low | ss passives low | ff passives high |
|---|---|---|---|---|---|
| divp divides by P = 5 to 10 from reset (div_p5_ok to div_p10_ok) | 1 | 1 for every P | 1 for every P | 1 for every P | 1 for every P |
| div2 divides at 1.9 GHz (div2_low_ok) | 1 | 1 | 1 | 1 | 1 |
| highest div2 input in the sweep (div2_fmax_ghz) | above range_high | 10.0 GHz, the sweep's top | 10.0 GHz, the sweep's top | 10.0 GHz, the sweep's top | 10.0 GHz, the sweep's top |
| delay from ring edge to fb_clk, mean over P | | 88.73 ps | 73.76 ps | 101.61 ps | 58.58 ps |
| spread of that delay over P | | 0.28 ps | 0.29 ps | 0.37 ps | 0.20 ps |
| divider power at P = 10 | | 26.1 µW | 37.3 µW | 27.5 µW | 48.8 µW |

At ff passives high range_high is 11.52 GHz, above the div2 sweep's 10 GHz top. The divider only needs to
follow the ring at the search's window centre and at the 2.5 to 5.0 GHz targets, and band 7's centre at ff
is 6.67 GHz.

### 4.4 Output buffer

The buffer bench drives the buffer at 5 GHz from a ring stand-in whose low level sits at each end and the
middle of the control window, into 20 fF scaled by cap_scale. Its figures follow. The buffer's duty share is
±1.5 % (architecture, section 5).

| Figure | Bound | slow cold | fast hot low | ss passives low | ff passives high |
|---|---|---|---|---|---|
| duty, window low end | 48.5 to 51.5 % | 50.27 % | 50.03 % | 50.04 % | 50.16 % |
| duty, window middle | 48.5 to 51.5 % | 50.16 % | 49.95 % | 49.94 % | 50.05 % |
| duty, window high end | 48.5 to 51.5 % | 50.04 % | 49.87 % | 49.86 % | 49.96 % |
| buffer power, window middle | | 193.3 µW | 265.9 µW | 189.4 µW | 373.4 µW |

These runs carry no mismatch, so they check the buffer's systematic duty only.

### 4.5 Duty cycle under mismatch

The duty bench runs biasgen, the ring, div2 and the buffer at 5 GHz over 16 fixed seeds, at the band and
vctl that it finds at the crossing without mismatch. It ran on commit a49a0bd, which carries the same cells.
Its figures follow.

| Figure | Limit | slow cold | fast hot low | ss passives low | ff passives high |
|---|---|---|---|---|---|
| duty_low, duty.min_pct | at least 47 % | 48.908 | 47.981 | 48.193 | 48.561 |
| duty_high, duty.max_pct | at most 53 % | 51.378 | 51.588 | 51.244 | 51.376 |
| duty_seeds and duty_sigma | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV |
| band, vctl | | 7, 0.29995 V | 5, 0.34126 V | 7, 0.32777 V | 4, 0.35998 V |
| frequency error of the trim | within 0.2 % | +1.025 % | -0.024 % | -0.006 % | +0.023 % |
| ring duty over the seeds | | 49.56 to 50.31 % | 49.36 to 50.52 % | 49.57 to 50.30 % | 49.27 to 50.51 % |

The least margin is at fast hot low, 0.98 points above 47 %, against 1.20 points at the three corners. At
slow cold the bench's two secant steps left vctl 1.0 % fast (5.05 GHz). The search's first run at the window
centre was 22.8 % slow, and ln f is strongly curved in vctl there (band 7 runs 6.875, 3.903 and 1.261 GHz at
0.25, 0.333 and 0.415 V on the model bench). The bench does not fail on this, and its figures were read at
5.05 GHz.

### 4.6 vctl window monitor

The vctl_mon bench runs one vctl ramp through both thresholds of the cell for each of 16 fixed seeds
(vctl_mon notes, section 3). Each threshold figure is the worst bound over the seeds on the threshold's
error from 0.20 V or vdd - 0.20 V. The figures follow, with the three corners of the same commit beside
them.

| Figure | Limit | slow cold | fast hot low | ss passives low | ff passives high | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| vctl_mon_low, vctl_mon.low_mv | at most 25 mV | 8.30 | 12.70 | 12.70 | 16.70 | 7.00 | 13.29 | 17.30 |
| vctl_mon_high, vctl_mon.high_mv | at most 25 mV | 21.68 | 17.32 | 22.30 | 13.31 | 12.00 | 21.70 | 12.70 |
| vctl_mon_seeds and vctl_mon_sigma | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV | 16, 15 mV |
| leakage into vctl | | 0.0046 nA | 0.0151 nA | 0.0131 nA | 0.0050 nA | 0.0091 nA | 0.0131 nA | 0.0050 nA |
| power | | 7.35 µW | 28.86 µW | 18.00 µW | 22.84 µW | 18.61 µW | 18.00 µW | 22.84 µW |
| runs repeated after a lost time step | | 8 | 0 | 0 | 11 | 4 | 0 | 10 |

Every crossing meets both rows. At 0.665 V the divider puts ref_hi 10 mV above vdd - 0.20 V, so the hi
threshold carries the least margin there, 2.7 mV at ss passives low against 3.3 mV at ss and slow cold.
At slow cold the tails run at about 30 % of their ss current, and the comparators' delay against the ramp
adds to the hi error, but the worst seed reads the same bound as at ss. Fast hot low draws the most power,
28.9 µW.

## 5. Model bench

The model bench measures its own band table, operating points, pump currents and kicks at the crossing and
fits the sampled loop model to them. Its rows follow. The tt, ss and ff columns are the README's model runs
(commit e01e344).

| Row | Limit | slow cold | fast hot low | ss passives low | ff passives high | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| bandwidth_n10, model.bw_n10_mhz | 10 to 17 MHz | 12.31 | 10.89 | 10.84 | 10.21 | 10.37 | 10.98 | 10.40 |
| bandwidth_n20, model.bw_n20_mhz | 10 to 17 MHz | 17.58, missed | 13.15 | 13.57 | 14.76 | 15.80 | 13.66 | 15.11 |
| peaking_n10, model.peak_n10_db | at most 1.5 dB | 0.70 | 0.85 | 0.64 | 1.22 | 0.88 | 0.55 | 1.43 |
| peaking_n20, model.peak_n20_db | at most 1.5 dB | 0.59 | 0.93 | 0.68 | 1.00 | 0.71 | 0.57 | 1.18 |
| lock_time, model.lock_time_ns | at most 2000 ns | 1124 | 1420 | 1216 | 1016 | 1040 | 1380 | 1016 |
| random jitter estimate, model.rj_ps (judged at tt alone) | | 3.43 | 4.01 | 3.92 | 3.31 | 3.73 | 3.84 | 3.42 |
| supply_dj_stretch, model.dj_ps | stretch, 3 ps | 26.6 | 100.5 | 58.8 | 72.1 | 51.7 | 56.9 | 76.4 |

At the other three crossings every row met. The random jitter estimate of 4.01 ps at fast hot low is over 4
ps, but the specification states that row at the typical corner, so it is not judged there. Its parts are
the ring 2.29 ps, biasgen 2.57 ps, pump_int 2.04 ps and pump_prop 0.30 ps. signoff sim judges the jitter row
at any corner that `--corner` names, so the fast hot low run ended with exit 1 on it.

The loop values behind these rows follow in the next table.

| Value at N = 10 and 20 | slow cold | fast hot low | ss passives low | ff passives high |
|---|---|---|---|---|
| band | 3, 7 | 1, 5 | 2, 7 | 0, 4 |
| K_VCO / f_out | 9.25, 7.35 /V | 4.99, 4.44 /V | 4.54, 4.16 /V | 6.74, 6.80 /V |
| I_p | 18.87, 37.86 µA | 28.00, 49.76 µA | 22.24, 39.67 µA | 32.40, 52.89 µA |
| R at vbp | 2550, 1461 Ω | 2751, 1557 Ω | 3607, 2019 Ω | 2012, 1156 Ω |
| k_p from the kick | 2.96e13, 4.19e13 /C | 1.79e13, 2.41e13 /C | 2.25e13, 3.19e13 /C | 1.39e13, 2.48e13 /C |
| ω_c / 2π | 8.90, 12.64 MHz | 7.96, 9.56 MHz | 7.95, 10.06 MHz | 7.16, 10.45 MHz |
| ω_n / 2π | 2.97, 3.83 MHz | 3.00, 3.84 MHz | 2.53, 3.31 MHz | 3.41, 4.38 MHz |
| ζ | 1.50, 1.65 | 1.32, 1.24 | 1.57, 1.52 | 1.05, 1.19 |
| C_2 pole | 56.7, 99.1 MHz | 64.3, 113.6 MHz | 49.0, 87.6 MHz | 71.9, 125.1 MHz |

## 6. Loop bench at slow cold and fast hot low

The loop bench ran at slow cold, where the model's bandwidth is highest, and at fast hot low, where the
pump's vbp pin leaks most (section 7.3). Its figures follow. At slow cold the bench failed as a whole,
because its settling run did not settle, so signoff recorded every loop row there as not measured. The
transistor run had already printed its figures.

| Figure | Limit | slow cold | fast hot low | Run |
|---|---|---|---|---|
| lock, settling after a 100 ps step | at most 400 ns | not settled within the 250 ns run (25.5 ps at its last cycle, the last 20 cycles' mean 34.5 ps) | 28.0 ns | settling |
| offset, mean error of the last 20 cycles | | | 1.03 ps | settling |
| lock_count | 0 | 0 | 0 | transistor |
| lock_correction, in 5 cycles after the 30 ps move | at least 5 ps | 27.95 ps | 25.11 ps | transistor |
| drift across the spur window | at most 2 ps | 0.31 ps | 0.17 ps | transistor |
| reference_spur at 5 GHz | at most -35 dBc | -53.72 dBc | -53.59 dBc | transistor |
| power at 5 GHz (judged at tt alone) | at most 20 mW | 1.325 mW | 1.776 mW | transistor |
| model_agreement | at most 20 % | 4.3 % | 4.0 % | model against settling and transistor |
| trim error before the settling run | within 0.02 % | 0.88 % after 2 trim runs | 0.047 % after 2 trim runs | trim |
| ω_c / 2π from the kick, ζ, bandwidth on the loop's fit | | 13.02 MHz, 1.68, 18.18 MHz | 9.78 MHz, 1.27, 13.42 MHz | kick and model |
| lowest vbp in the settling run | at least 0.15 V | 0.297 V | 0.339 V | settling |

The transistor runs count right, correct in the right direction and keep the spur about 18.6 dB under its
limit at both crossings, although ω_c at slow cold is 33 % over its target. At fast hot low the trim also
stopped short of 0.02 %, and the settling run, started from the fitted lock point, still settled in 28 ns.

## 7. Findings

### 7.1 Bandwidth at N = 20 at slow cold

At slow cold the model bench gives 17.58 MHz at N = 20, over the 17 MHz limit, with 0.59 dB of peaking. ω_c
/ 2π is 12.64 MHz, 29 % over the 9.8 MHz target and 26 % over the 10.06 MHz of ss passives low, whose ring
and pump are those of ss, while I_p is about the same (37.86 against 39.67 µA). The excess is in k_p,
4.19e13 against 3.19e13 cycles/C, and k_p follows R dF/dvbp. R is lower at slow cold (1461 against 2019 Ω),
so dF/dvbp is 1.8 times larger (28.7 against 15.8 GHz/V). The symmetric loads are slvt PMOS stacks whose
gates sit at vbp. At -40 °C and 0.665 V their thresholds are higher and their overdrive smaller, so the
stage runs nearer threshold and its frequency moves more steeply with vdd - vbp. The oscillator bench shows
the same, with K_VCO / f_out of 8.4 to 8.8 /V at slow cold against 4.2 to 4.5 /V at ss passives low, and
vco_cell's DC gain at band 0 of 12.45 against 3.65 at ss (leaf cell notes).

The same run gives 12.31 MHz at N = 10, so both bandwidths are high at slow cold, while at tt, ff and ff
passives high the N = 10 bandwidth stands only 2 to 4 % above its 10 MHz floor. A cut of I_p in every band
would therefore fail N = 10 there.

### 7.2 Pump bench without an operating point at slow cold

The pump bench stopped on its first deck at slow cold. ngspice's gmin and source stepping both failed and
the transient's operating point gave up at xbias.rep, biasgen's replica node. The same deck solved at ss,
and with a 10 GΩ shunt on every node it solved at slow cold with biasgen where it belongs (rep 0.3544 V at
vctl 0.354 V, vbn 0.323 V). The start-up and oscillator benches, which carry shunts of their own, found
biasgen's operating point at slow cold and ran from it, so the failure is the pump bench deck's convergence
and not the circuit's.

The pump bench now carries a 1 TΩ shunt on every node. At slow cold it then solves, with int_net_ps of
-7.00 ps at band 4 and 0.354 V and a vctl leakage of 0.044 nA, and at tt its figures moved by at most 2 pA
(design notes, section 25). The figures of section 4.2 come from the 10 GΩ copy and were not run again.

### 7.3 Idle current of the pump's vbp pin at hot corners

At 125 °C the pump bench's prop_net_ps reads -20.8 ps at ss and -31.5 ps at fast hot low, while it reads
+1.5 to +4.3 ps cold. An operating point of the bench's net charge deck with hold low and the pumps idle,
with a 0 V probe in series with each device on the pump's vbp pin, gave the currents below.

| Corner | Current out of vbp into the pump | Through MN55 | Through the pump_prop switches |
|---|---|---|---|
| fast hot low | 354.8 nA | 354.8 nA | under 0.1 nA |
| ss | 153.8 nA | 153.8 nA | under 0.1 nA |
| tt | 8.5 nA | 8.5 nA | under 0.01 nA |
| ff | 0.56 nA | 0.55 nA | under 0.01 nA |

With hold low, MN55 parks the centre node at vbp, and the centre generator's lower device MN52 (80 fins,
gate at vss, about 0.33 V across it) leaks to vss. Probes at fast hot low put 337.9 nA of the 354.8 nA in
MN52, and under 0.1 nA in MN51 and in the hold switch. The leak is a steady current, and a transient of the
same deck at fast hot low put 103 % of the measured charge in the quiet time between pulses. The pulses
alone give +0.047 fC a cycle, about +1.1 ps of pump_prop's current. prop_net_ps of the pump bench at hot
corners, and the pump_prop mismatch of its both-on run (1.15 % at ss, 1.62 % at fast hot low), are therefore
largely the leak and not the pulses.

A steady current into vbp moves vbp by 0.4 to 0.7 mV through an R of 1 to 2 kΩ, and the integral path takes
that up. It has no 250 MHz part and puts no charge into vctl, so it should add neither a reference spur nor
a static phase error. The loop bench at fast hot low, where the leak is largest, gave an offset of 1.03 ps
and a spur of -53.59 dBc (section 6).

### 7.4 Settling run at slow cold

The loop bench trims vctl with at most two open-loop runs before its settling run. At slow cold the band
choice run at the window centre was 22.8 % slow, and two secant steps on ln f left the ring 0.88 % fast,
the same curvature that left the duty bench's trim 1.0 % fast (section 4.5). The bench then started the
settling run at its fitted lock point, which released the loop 1.66 mV off its settled vctl, a drift of
-48.2 ps a cycle. The proportional path holds that drift with a phase error of up to +134 ps, and the
integral path removes it through the loop's slow real pole. With ζ = 1.68 that pole sits near ω_n (ζ -
√(ζ² - 1)), about 1.3 MHz, a time constant of about 125 ns, so the error was still 25.5 ps at the end of
the 250 ns run.

The sampled model on the loop bench's own fit, given the same first error and release drift, reproduces the
run (a peak of 129.3 ps against 134.1 ps, and 25.2 ps against 25.5 ps at cycle 63) and settles within ±10 ps
after 92 cycles (368 ns). Without the release drift the same model settles a 100 ps step within 5 cycles.
The miss is therefore the bench's start at this crossing, whose trim cannot reach 0.02 % in two runs, on a
loop whose high ζ makes a frequency error slow to leave. These model figures are arithmetic on the run's fit
and were not simulated on transistors.

### 7.5 Slow cold with the matched pump

The matched pump of the pump notes, section 12, went in after the runs above, and three cases were run
again with it. The model bench at slow cold reads bandwidth_n20 16.07 MHz and bandwidth_n10 13.70 MHz,
and at tt with -40 °C 15.60 and 11.82 MHz (commit 1f846cf, pump notes, section 12.4), so section 7.1's miss
is gone. The pump's band feeds raise I_p where k_p is small and lower it where k_p is large.

The loop bench at slow cold (`signoff sim signoff/bausel.toml loop --corner ss --at temp=-40` on commit
c7a191f, 23.3 CPU-minutes beside other work, and again with the same figures on commit 470a536) trimmed
to 0.004 % in band 7. The settling run's preset took
back hold's release (+0.52 mV on vctl - vdd) and left the loop 0.06 mV off its settled value. It settled
in 24 ns, ended flat at +1.40 ps, and its transistor run, started from that last value under the
creeping-tail rule of the loop bench notes, section 13, met every row of the bench. Its figures follow in this
table.

| Figure | Limit | Slow cold |
|---|---|---|
| settled_ns | at most 400 | 24 |
| count_error | 0 | 0 |
| correction_ps | at least 5 | 26.30 |
| drift_size_ps | at most 2 | 0.18 |
| spur_dbc | at most -35 | -53.29 |
| power_mw | at most 20 (tt) | 1.470 |
| model_error_pct | at most 20 | 8.0 |
| kp_error_pct | at most 10 | 5.7 |

bandwidth_n20 at slow cold is a row of the CI configuration (bandwidth_n20_slow_cold). The loop bench there
was a row in the clean-clone run on commit 0870074, where it met settling and drift, but that run took
204 CPU-minutes against the 200 of architecture section 7, so the loop rows at slow cold were taken out
again and the case is recorded here. It is recorded here and in the run record below.

## 8. Run record

Every run is listed in the next table with its command, the tree it ran on and its CPU time. The CPU time is
the bench's own ngspice time (its cpu lines, osc_cpu_s, div_cpu_s or buffer_cpu_s), and in parentheses the
whole process's user and system time where it differs by more than 5 %. The outputs are kept outside the
tree.

| Bench | Crossing | Command | Tree | CPU |
|---|---|---|---|---|
| osc | slow cold | `signoff sim signoff/bausel.toml osc --corner ss --at temp=-40` | 28a2d5b | 132 s |
| osc | fast hot low | `signoff sim signoff/bausel.toml osc --corner ff --at vdd=0.665 --at temp=125` | 70d7f0f | 89 s |
| osc | ss passives low | `signoff sim signoff/bausel.toml osc --corner ss --at cap_scale=0.9` | a26911d | 116 s |
| osc | ff passives high | `signoff sim signoff/bausel.toml osc --corner ff --at cap_scale=1.1` | a26911d | 172 s (205 s) |
| startup | slow cold | `signoff sim signoff/bausel.toml startup --corner ss --at temp=-40` | 70d7f0f | 125 s |
| startup | fast hot low | `signoff sim signoff/bausel.toml startup --corner ff --at vdd=0.665 --at temp=125` | a26911d | 186 s (222 s) |
| startup | ss passives low | `signoff sim signoff/bausel.toml startup --corner ss --at cap_scale=0.9` | a26911d | 129 s (145 s) |
| startup | ff passives high | `signoff sim signoff/bausel.toml startup --corner ff --at cap_scale=1.1` | a26911d | 154 s |
| pfd | slow cold | `BAUSEL_CORNER=ss BAUSEL_AT=temp=-40 python3 benches/pfd.py` | 70d7f0f | 102 s |
| pfd | fast hot low | `BAUSEL_CORNER=ff BAUSEL_AT=vdd=0.665,temp=125 python3 benches/pfd.py` | a26911d | 108 s |
| pfd | ss passives low | `BAUSEL_CORNER=ss BAUSEL_AT=cap_scale=0.9 python3 benches/pfd.py` | a26911d | 96 s |
| pfd | ff passives high | `BAUSEL_CORNER=ff BAUSEL_AT=cap_scale=1.1 python3 benches/pfd.py` | a26911d | 106 s |
| pump | slow cold | `BAUSEL_CORNER=ss BAUSEL_AT=temp=-40 python3 benches/pump.py`, stopped at its first operating point | 70d7f0f | 0 s (6 s) |
| pump | slow cold | the same with a 10 GΩ shunt on every node, in a copy of the bench kept outside the tree | a26911d | 130 s |
| pump | slow cold | the same copy with `--band 3 --vctl 0.3290` | a26911d | 87 s |
| pump | slow cold | the same copy with `--band 7 --vctl 0.3028` | a26911d | 83 s |
| pump | fast hot low | `BAUSEL_CORNER=ff BAUSEL_AT=vdd=0.665,temp=125 python3 benches/pump.py` | a26911d | 123 s |
| pump | ss passives low | `BAUSEL_CORNER=ss BAUSEL_AT=cap_scale=0.9 python3 benches/pump.py` | a26911d | 83 s |
| pump | ff passives high | `BAUSEL_CORNER=ff BAUSEL_AT=cap_scale=1.1 python3 benches/pump.py` | a26911d | 95 s |
| pump | ss, ff | `BAUSEL_CORNER=ss python3 benches/pump.py`, then ff | a26911d | 100 s, 102 s |
| div | slow cold | `BAUSEL_CORNER=ss BAUSEL_AT=temp=-40 python3 benches/div.py` | a26911d | 133 s |
| div | fast hot low | `BAUSEL_CORNER=ff BAUSEL_AT=vdd=0.665,temp=125 python3 benches/div.py` | a26911d | 153 s |
| div | ss passives low | `BAUSEL_CORNER=ss BAUSEL_AT=cap_scale=0.9 python3 benches/div.py` | a26911d | 169 s |
| div | ff passives high | `BAUSEL_CORNER=ff BAUSEL_AT=cap_scale=1.1 python3 benches/div.py` | a26911d | 105 s |
| buffer | each crossing | `BAUSEL_CORNER=... BAUSEL_AT=... python3 benches/buffer.py` | 70d7f0f, a26911d | 3 to 4 s each |
| duty | slow cold | `signoff sim signoff/bausel.toml duty --corner ss --at temp=-40` | a49a0bd | 186 s |
| duty | fast hot low | `signoff sim signoff/bausel.toml duty --corner ff --at vdd=0.665 --at temp=125` | a49a0bd | 174 s |
| duty | ss passives low | `signoff sim signoff/bausel.toml duty --corner ss --at cap_scale=0.9` | a49a0bd | 168 s |
| duty | ff passives high | `signoff sim signoff/bausel.toml duty --corner ff --at cap_scale=1.1` | a49a0bd | 156 s |
| loop | slow cold | `signoff sim signoff/bausel.toml loop --corner ss --at temp=-40` | a49a0bd | 1858 s, of which 785 s in the transistor run and 427 s in the settling run |
| loop | fast hot low | `signoff sim signoff/bausel.toml loop --corner ff --at vdd=0.665 --at temp=125` | adb7806 | 1899 s, of which 899 s in the transistor run and 386 s in the settling run |
| vctl_mon | slow cold | `signoff sim signoff/bausel.toml vctl_mon --corner ss --at temp=-40` | 0a9c37d | 129.8 s |
| vctl_mon | fast hot low | `signoff sim signoff/bausel.toml vctl_mon --corner ff --at vdd=0.665 --at temp=125` | 0a9c37d | 105.1 s |
| vctl_mon | ss passives low | `signoff sim signoff/bausel.toml vctl_mon --corner ss --at cap_scale=0.9` | 0a9c37d | 111.8 s |
| vctl_mon | ff passives high | `signoff sim signoff/bausel.toml vctl_mon --corner ff --at cap_scale=1.1` | 0a9c37d | 155.1 s |
| model | slow cold | `signoff sim signoff/bausel.toml model --corner ss --at temp=-40` | a26911d | 522 s |
| model | fast hot low | `signoff sim signoff/bausel.toml model --corner ff --at vdd=0.665 --at temp=125` | a26911d | 542 s |
| model | ss passives low | `signoff sim signoff/bausel.toml model --corner ss --at cap_scale=0.9` | a26911d | 553 s |
| model | ff passives high | `signoff sim signoff/bausel.toml model --corner ff --at cap_scale=1.1` | a26911d | 510 s |
| model, matched pump | slow cold | `signoff sim signoff/bausel.toml model --corner ss --at temp=-40` | 1f846cf | 616 s |
| model, matched pump | tt at -40 °C | `signoff sim signoff/bausel.toml model --corner tt --at temp=-40` | 1f846cf | 565 s |
| loop, matched pump | slow cold | `signoff sim signoff/bausel.toml loop --corner ss --at temp=-40` | 1f846cf | 552 s, stopped in the tail fit |
| loop, matched pump | slow cold | `signoff sim signoff/bausel.toml loop --corner ss --at temp=-40` | c7a191f | 1398 s |
| loop, matched pump | slow cold | `signoff sim signoff/bausel.toml loop --corner ss --at temp=-40` | 470a536 | 1110 s |

The analysis runs of sections 7.2 and 7.3 (operating points of the pump bench's decks with probes added, and
one transient of its net charge deck at fast hot low and at tt) were scratch decks outside the tree, about 3
CPU-minutes in all. The runs above took about 158 CPU-minutes, 35 of them in the model bench and 63 in the
loop bench. The four vctl_mon runs, made later, took 8.4 CPU-minutes more. The five runs with the matched pump (section 7.5) took
about 71 CPU-minutes.
