# Bias generator notes

## 1. Design

biasgen sets vbn so that its replica, two ring stages' worth of the same band legs with its bias loads gated
by vctl, pulls its output rep down to vctl. The amplifier is a symmetric OTA with a PMOS input pair (slvt, so
that it accepts the whole control window at 0.665 V). Its vctl branch is turned through an NMOS and a PMOS
mirror to source current into vbn, and its rep branch sinks through one NMOS mirror, both at twice the
branch current. CC at vbn is the dominant pole. vbn drives the tails of the replica, the ring, the vbp
half-buffer and both pumps. The half-buffer, half a ring stage with diode-connected loads, sets vbp with
the output resistance R = y/g_m that the proportional path needs. The replica, the half-buffer and the
amplifier's mirrors are sized for the pumps' spread under mismatch and for the jitter (section 4).

The amplifier carries the currents in this table at tt with band 6 and vctl 0.356 V (operating point of
biasgen with four ring stages as load, outside the benches).

| Branch | Devices | Current | Note |
|---|---|---|---|
| reference | MRP, MRN | 156 µA | MRN is a 5-high stack gated by en |
| input tail | MAT | 141 µA | 1:1 with MRP |
| each input device | MA1, MA2 | 71 µA | 384 fins in a 2-high stack, weak inversion, g_m 2.2 mS |
| turned branch | MAM3, MAP1 | 71 µA | |
| output source and sink | MA4, MA3 | 142 µA | twice MAP1 and MAM2 |
| dominant pole | CC | 6.4 pF | scaled with the amplifier's g_m |

The supply current of biasgen at band 4 is 504 µA at ss (startup bench, final value), against 164 µA
before the amplifier was scaled.

## 2. Noise

The random jitter estimate takes biasgen's vbp and vbn noise from .noise with C_2 in place and turns it
into frequency noise through the ring's df/dvbp and df/dvbn, high-passed by 1 - H (Phase-domain model and
model bench, section 3). The frequency noise was about 350 Hz/√Hz from 1 to 30 MHz and 260 Hz/√Hz at
100 MHz, and the loop passes it from about ω_n up to 125 MHz, so most of the share lies between 3 and
50 MHz. Channel thermal noise gave 4.04 ps of the 4.10 ps share on the earlier ring and flicker noise
0.71 ps (the same deck with each device's source columns, read outside the script below).

The amplifier ran from a 9.7 µA reference, so each input device carried 4.5 µA at a g_m of 154 µS, and
the amplifier made most of the share, chiefly through the thermal noise of the input pair and the mirrors.
The fix runs the reference, tail, mirrors and output devices at sixteen times their former fins and
current, and the input pair at eight times its fins, so that it stays in weak inversion. CC grows sixteen
times with the g_m, which keeps the response of vbn to a 5 mV step of vctl at 1.23 ns to 90 % (1.22 ns
with the first amplifier and the earlier ring) at tt, band 7, with four ring stages as load, and at 2.5 ns at ss. The integral path therefore sees
the same biasgen as before, about a hundred times faster than ω_n at tt. A DC sweep of the same deck held
rep within 2.4 mV of vctl over the control window at band 0 and band 7 at tt, ss and ff (3.3 mV
with the first amplifier and the earlier ring).

`BAUSEL_CORNER=tt python3 benches/biasgen_noise.py LOG` reruns the noise deck of the model bench's
operating point at N = 20, with the gains and the fit read from that bench's log, and prints the share of
each device group. Its figures before and after the change follow in this table, both on the present ring
(band 6 at 5.0 GHz).

| Group | Before | After |
|---|---|---|
| amplifier NMOS mirrors | 2.27 ps | 0.64 ps |
| amplifier input pair | 2.22 ps | 0.61 ps |
| amplifier output | 1.29 ps | 0.37 ps |
| amplifier PMOS mirror | 1.14 ps | 0.32 ps |
| replica | 1.85 ps | 1.85 ps |
| vbp half-buffer | 1.75 ps | 1.75 ps |
| biasgen total | 4.41 ps | 2.74 ps |

The replica and the half-buffer now make 2.54 ps of the 2.74 ps, and nothing in the amplifier can remove
it. The replica's tail and load noise reaches vbn through the amplifier's loop as if it were a change of vctl,
and the half-buffer's tail noise flows straight into vbp through R. A pole in the amplifier's response
would cut little, because the share is spread over the loop's own band (a single pole at 20 MHz would keep
78 % of its rms and would sit near ω_n). A whole-stage replica, two copies of the present legs in
parallel, halves the replica's relative noise power. In the deck of biasgen with four ring stages as load it
brings the share from 2.73 to 2.40 ps for another half stage of current (135 µA at band 6), but it doubles
legs that must stay matched to vco_cell, so it is left to the ring's band plan.

## 3. Figures

The model bench at tt (`signoff sim signoff/bausel.toml model --corner tt`) gave the figures in this table.
Before is the present ring with the first amplifier, run on a copy of commit 292bc6d that carries the
biasgen of commit 806a061. The middle column has the amplifier at eight times the first current on commit
292bc6d, and after is the amplifier as it stands, on commit 7f60cc3.

| Figure | Before | 8 times | After | Limit |
|---|---|---|---|---|
| rj_ps | 5.33 | 4.18 | 4.05 | at most 4 at tt (stretch 3) |
| biasgen share | 4.41 ps | 2.92 ps | 2.74 ps | |
| ring share | 1.69 ps | 1.69 ps | 1.69 ps | |
| pump_int share | 2.43 ps | 2.44 ps | 2.44 ps | |
| pump_prop share | 0.34 ps | 0.34 ps | 0.34 ps | |
| bw_n10_mhz | 9.76 | 9.76 | 9.74 | 10 to 17 |
| bw_n20_mhz | 15.08 | 15.07 | 15.08 | 10 to 17 |
| peak_n10_db | 0.57 | 0.57 | 0.57 | at most 1.5 |
| peak_n20_db | 0.45 | 0.45 | 0.45 | at most 1.5 |
| lock_time_ns | 1436 | 1452 | 1452 | at most 2000 |
| dj_ps | 44.4 | 48.2 | 48.7 | stretch at most 3 |
| k_p at N = 20 | 3.395e13 /C | 3.401e13 /C | 3.404e13 /C | |
| C_2 pole at N = 20 | 105.5 MHz | 105.4 MHz | 105.4 MHz | |
| CPU of the bench | 860 s | 802 s | 849 s | |

The bandwidth at N = 10 is below 10 MHz with either amplifier, because the present ring's k_p I_p at
N = 10 is lower than the earlier ring's, so that row is the proportional path's and not biasgen's. On the
earlier ring (band 7 at 5.0 GHz) the amplifier at eight times its current took rj_ps from 4.86 to 3.76 ps
and the biasgen share from 4.10 to 2.70 ps, with the bandwidth, peaking, lock time and k_p unchanged
(commit caf5dae).

The startup bench (`signoff sim signoff/bausel.toml startup`) gave 31.2 ns at tt and 41.7 ns at ss with
the amplifier as it stands (31.2 and 41.6 ns before), within the 64 ns of the row. Its slowest node is
still trim_int from the high rail, and vbn settles in 25.5 ns at ss from either rail, as before. The
leakage into vctl rose from 0.073 to 0.128 nA at tt and fell from 0.332 to 0.274 nA at ss.

rj_ps at tt is therefore 4.05 ps on the present ring, over the 4 ps row by 0.05 ps. The same bench on
commit 23c16fb, whose kick pair runs at a 2 ps step, gave 4.05 ps again (biasgen 2.74 ps, bw_n10_mhz 9.72,
bw_n20_mhz 15.07, lock_time_ns 1452) in 622 CPU-seconds. Of the parts outside
biasgen, pump_int (2.44 ps) is the largest, and the whole-stage replica of section 2 would give about
3.8 ps by the same sum.

## 4. Matching for the pump spread, and the jitter stretch

### 4.1 Design

Architecture section 5 holds I_p to a spread of 2.5 % and I_i to 4 % (one sigma over the spe bench's 16
seeds, worst over N) at every corner. biasgen moves both pump currents together through vbn, and the pump
notes (section 7) put its own share at 3.4 % at tt. A study of operating points of biasgen and the pump at
the spe bench's locked vctl, pumps idle, with delvtrand of 15 mV / √nfin on one device group at a time and
32 seeds (a scratch deck outside the benches), gave the shares in the next table at ff, N = 10 (band 0),
where the spread is largest because the mirrors run in weak inversion at -40 °C.

| Group | I_p spread, as built before | I_i spread, as built before |
|---|---|---|
| replica tails (MRT) | 3.30 % | 3.30 % |
| replica loads (MRLD, MRLB) | 2.45 % | 2.45 % |
| replica inputs and switches | 0.01 % | 0.01 % |
| amplifier NMOS mirrors (MAM1 to MAM3, MA3) | 0.90 % | 0.90 % |
| amplifier PMOS mirrors (MAP1, MA4) | 0.51 % | 0.51 % |
| amplifier input pair (MA1, MA2) | 0.39 % | 0.39 % |
| amplifier reference (MRP, MRN, MAT) | 0.02 % | 0.02 % |
| vbp half-buffer | 0.01 % | 0.00 % |
| pump band legs and switches (MN1 to MN8) | 2.06 % | 2.07 % |
| pump reference diode (MP1) | 2.28 % | 2.29 % |
| pump_prop feeds (MP31, MP45) | 2.00 % | |
| pump_prop diode (MN31) | 1.47 % | |
| pump_prop leg sinks (MN32) | 2.18 % | |
| pump_int feeds (MP11, MP25) | | 3.31 % |
| pump_int diode (MN11) | | 1.39 % |
| pump_int sink (MN12) | | 3.17 % |
| every device | 6.26 % | 5.63 % |

The replica's tail and loads set vbn for the pumps, and the half-buffer does not reach either current.
Every group works as a mirror in weak or moderate inversion, so its spread falls as one over the root of its fins
at a fixed density. The design scales the groups as follows, each at its former current density.

| Part | Devices | Fins against before | Current |
|---|---|---|---|
| replica | loads, inputs, tails and switches of every band leg | 4 x | two ring stages instead of half of one |
| vbp half-buffer | every leg | 2 x | half a ring stage, so R = y/g_m halves |
| amplifier | MAM1 to MAM3, MAP1, MA3, MA4 | 4 x | unchanged |
| amplifier | MA1, MA2 | 2 x | unchanged |
| pump band legs, switches, MP1 | MN1 to MN8, MP1 | 4 x | 4 x in the pumps' reference branch |
| pump_int feeds and diode | MP11, MP25, MP26, MN11 | 4 x | 4 x in the feed, I_i unchanged |
| pump_prop feeds and diode | MP31, MP45, MP46, MN31 | 3 x | 3 x in the feed |
| pump_prop legs | MN32, MP32, MP33 of each of the 5 legs, cascode MN30 | 2 x | I_p 2 x in every band |

I_p doubles with the legs, so I_p R holds at every N and corner, and C_2 is 2 pF so that its pole at
1 / (2π R C_2) stays where it was. The factor on pump_prop's legs is 2 in every band and the factor on
pump_int's current is 1. A later rescaling of I_p by band (for the ring's pushing null) is a change of the
legs' fin counts from 192, 24 and 6 for sink, fixed source and trim source, or of the leg count. pump_int's
sink MN12 keeps its 304 fins at the diode's density (section 4.4).

The operating point of the study draws 2.09 mA from the supply for biasgen and the pump at ff, N = 10,
against 1.16 mA before, most of it in the replica's two ring stages and in the feeds. The supply current of
section 1 was not measured again.

### 4.2 Attempts

Three attempts were made before the design of section 4.1 was settled. The first and third were judged by
the operating-point study of section 4.1 alone (ff, N = 10, 32 seeds, every device drawn), the second by
the spe and model benches.

| Attempt | Change against the design before | I_i spread | I_p spread | biasgen's part |
|---|---|---|---|---|
| before | | 5.63 % | 6.26 % | 4.03 % |
| 1 | replica and half-buffer 2 x, pump_prop feeds, diode and legs 2 x (the earlier jitter attempt) | 4.93 % | 5.07 % | 2.96 % |
| 2 | section 4.1, with pump_int's sink MN12 at 4 x and its diode MN11 at 16 x | 2.82 % | 3.44 % | 2.08 % |
| 3 | attempt 2 with the replica at 8 x | 2.50 % | 3.11 % | 1.57 % |

The first attempt, the form that the jitter budget's second attempt ran on the earlier pump, leaves every
spread above its line. The second was built (commit 9588517, and c6affc9 and fee7237 with the same cells)
and run on the spe bench at every corner (ff on 9588517, whose seed loops still took C_2 as 1 pF). It met both spread rows
at tt (2.746 and 2.257 %) and ss (1.816 and 1.705 %), and I_i at ff (3.534 %), but I_p read 2.830 % at ff,
and static_phase_error read 20.11 ps at ss (section 4.4). The third takes a further 0.4 mA at ff, band 0,
and brings I_p only from 3.44 to 3.11 % in the study, because the pump's own mirrors then make most of the
rest, so it was not built. The model bench on the second attempt's cells read rj_ps 2.546, 2.855 and
2.267 ps at tt, ss and ff (commits ffe2201, fee7237 and c6affc9), with every bandwidth, peaking and lock-time
row met.

### 4.3 Figures

The design of section 4.1 was run on commit 8c979eb with `signoff sim signoff/bausel.toml spe --corner C`
and `signoff sim signoff/bausel.toml model --corner C`, two runs at a time. The spe bench's figures follow
in this table, beside those of the matched pump before this change (spe bench on commits 885a724 and
172675a, from the spe notes, section 6.1, and the pending list).

| Figure | Limit | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|---|
| int_sigma_pct | at most 4 % | 5.53 % | 3.845 % | 3.83 % | 2.752 % | 7.14 % | 4.923 % |
| prop_sigma_pct | at most 2.5 % | 3.96 % | 2.257 % | 2.95 % | 1.705 % | 5.09 % | 2.830 % |
| error_ps | at most 15 ps | 7.92 ps | 7.649 ps | 10.44 ps | 10.181 ps | 7.75 ps | 7.514 ps |
| error_3sigma_ps | at most 15 ps (stretch) | 12.61 ps | 12.303 ps | 15.44 ps | 15.118 ps | 11.73 ps | 11.436 ps |
| prop_net_ps | | 14.45 ps | 12.490 ps | 17.84 ps | 16.141 ps | 12.60 ps | 10.888 ps |
| bw_min_mhz | at least 10 MHz | 12.12 | 12.125 | 13.08 | 12.996 | 11.33 | 11.531 |
| bw_max_mhz | at most 17 MHz | 15.89 | 15.084 | 15.38 | 14.626 | 15.19 | 14.356 |
| peak_max_db | at most 1.5 dB | 0.774 | 0.762 | 0.537 | 0.550 | 1.334 | 1.321 |
| CPU of the bench | 480 s | | 315 s | | 310 s | | 385 s |

I_i misses at ff at N = 20 (4.92 %, 4.32 % at N = 10) and I_p misses at ff at N = 10 (2.83 %, 2.65 % at
N = 20). Both rows are met at tt and ss. pump_int's sink MN12, kept at its former fins for section 4.4,
is the largest single part of I_i at ff (3.17 % in the study).

The model bench's figures follow in the next table. Before is the model bench at tt on commit 172675a
(pending list), the other corners were not recorded on that commit. Each model run of signoff sim also ran
the corner at -40 °C, and the slow cold crossing is the ss run's.

| Figure | Limit | tt before | tt | ss | ff | ss at -40 °C |
|---|---|---|---|---|---|---|
| bw_n10_mhz | 10 to 17 MHz | | 11.797 | 12.873 | 11.546 | 13.664 |
| bw_n20_mhz | 10 to 17 MHz | | 14.679 | 13.167 | 13.882 | 16.016 |
| peak_n10_db | at most 1.5 dB | | 0.729 | 0.470 | 1.147 | 0.588 |
| peak_n20_db | at most 1.5 dB | | 0.644 | 0.511 | 1.069 | 0.541 |
| lock_time_ns | at most 2000 ns | | 1168 | 1600 | 1076 | 1444 |
| rj_ps | at most 4 ps, stretch 3 ps at tt | 3.266 | 2.548 | 2.858 | 2.270 | 2.388 |
| ring share | | | 1.709 ps | 2.106 ps | 1.636 ps | |
| biasgen share (rj_biasgen_ps) | at most 2.4 ps at tt | | 1.879 ps | 1.919 ps | 1.563 ps | 1.948 ps |
| pump_int share | | | 0.141 ps | 0.136 ps | 0.145 ps | |
| pump_prop share | | | 0.153 ps | 0.169 ps | 0.115 ps | |
| dj_ps | at most 3 ps (stretch) | | 18.588 | 22.303 | 29.243 | 7.098 |
| I_p at N = 10 and 20 | | | 59.9, 80.6 µA | 53.3, 77.7 µA | 75.5, 100.1 µA | |
| R at N = 10 and 20 | | | 1338, 756 Ω | 1806, 1011 Ω | 1009, 579 Ω | |
| C_2 pole at N = 10 and 20 | | | 59.5, 105.3 MHz | 40.1, 71.5 MHz | 87.7, 152.7 MHz | |
| CPU of the bench, corner and -40 °C | 600 s each | | 349, 384 s | 382, 377 s | 387, 382 s | |

rj_ps meets the stretch row at tt with 0.45 ps of margin, and the bandwidth, peaking, lock-time and static
phase error rows of the model and spe benches hold at every corner run. dj_ps stays far over its stretch row, since the ring's pushing is not nulled
(architecture, section 5).

### 4.4 Design failure: pump_int's sink at a quarter density

The second attempt widened pump_int's sink MN12 to 1216 fins and its diode MN11 to 24576, so that I_i
held while MN12 ran at a quarter of its former density. static_phase_error then read 20.11 ps at ss
(seed 9, N = 10), against 10.44 ps before. A zero-skew run of the spe deck at ss, N = 10, without
mismatch, with one part reverted at a time (scratch runs outside the bench), put it on MN12's density
alone, as this table shows.

| pump_int mirrors | I_i | Q_0 | skew |
|---|---|---|---|
| as before | 5.381 µA | -36.4 aC | +6.77 ps |
| feeds and MN11 4 x, MN12 unchanged | 5.378 µA | -36.4 aC | +6.78 ps |
| feeds 4 x, MN11 8 x, MN12 2 x (half density) | 5.655 µA | -57.7 aC | +10.20 ps |
| feeds 4 x, MN11 16 x, MN12 4 x (quarter density) | 6.145 µA | -99.0 aC | +16.13 ps |

biasgen's change, pump_prop's change and C_2 at 2 pF moved the skew by less than 0.3 ps in the same runs.
MN12 was therefore kept at 304 fins, at its diode's density.

### 4.5 Jitter row and planted fault

The jitter row (4 ps at tt) no longer catches a weak bias amplifier, since rj_ps stays below it with the
amplifier's reference at one fin. The model bench therefore prints biasgen's share as rj_biasgen_ps, and
the row jitter_biasgen holds it to 2.4 ps at tt, what the 3 ps stretch leaves once the ring's 1.71 ps and
the pumps' 0.14 and 0.15 ps are taken out in quadrature. The fault bias_reference_one_fin is aimed at that
row. On a copy of commit 8c979eb with the patch applied, the model bench at tt read rj_biasgen_ps 3.435 ps
and rj_ps 3.840 ps, so the fault fails the new row and would pass the old one. The unplanted bench on commit
8c979eb read 1.879 ps (section 4.3).

The startup bench at ss on commit 8c979eb read settled_ns 37.40 ns (41.7 ns before, section 3), hold_settle_ns
28.00 ns and leak_na 0.310 nA, so the fourfold pump_int diode and feeds leave the start inside its window. With the
fault trim_preset_open applied to a copy of the same commit, the bench at ss read 70 ns, so that fault
still fails its row. The oscillator bench at tt on commit 47ab3c9, whose cells are those of 8c979eb, read
fmin_ghz 0.7709, fmax_ghz 8.7847, overlap_pct 90.17, push_ghz_per_v -0.5323 (pending) and power_max_mw
3.419 for the ring and biasgen at the band ends (2.582 mW before, jitter budget, section 8.1), within the
4.0 mW line of architecture section 5, in 119 CPU-seconds. The duty bench at tt on commit 709e29e read min_pct 48.324 and
max_pct 51.186 (48.3 and 51.19 before), and the slices bench gain_loss_pct 0.08 and swing_loss_pct 0.01.
The startup bench on commit 5893fa3 (the same cells) read settled_ns 27.54 and 18.29 ns and leak_na
0.224 and 0.148 nA at tt and ff. The loop bench and the oscillator and duty benches at ss and ff were not
run on these cells.
