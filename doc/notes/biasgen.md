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
