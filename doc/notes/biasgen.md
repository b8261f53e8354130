# Bias generator notes

## 1. Design

biasgen sets vbn so that its replica, a half ring stage with the same band legs and its bias loads gated by
vctl, pulls its output rep down to vctl. The amplifier is a symmetric OTA with a PMOS input pair (slvt, so
that it accepts the whole control window at 0.665 V). Its vctl branch is turned through an NMOS and a PMOS
mirror to source current into vbn, and its rep branch sinks through one NMOS mirror, both at twice the
branch current. CC at vbn is the dominant pole. vbn drives the tails of the replica, the ring, the vbp
half-buffer and both pumps. The half-buffer, a quarter ring stage with diode-connected loads, sets vbp with
the output resistance R = y/g_m that the proportional path needs.

The amplifier carries the currents in this table at tt with band 7 and vctl 0.351 V (operating point of
biasgen with four ring stages as load, outside the benches).

| Branch | Devices | Current | Note |
|---|---|---|---|
| reference | MRP, MRN | 78 µA | MRN is a 5-high stack gated by en |
| input tail | MAT | 71 µA | 1:1 with MRP |
| each input device | MA1, MA2 | 36 µA | 192 fins in a 2-high stack, weak inversion |
| turned branch | MAM3, MAP1 | 36 µA | |
| output source and sink | MA4, MA3 | 71 µA | twice MAP1 and MAM2 |
| dominant pole | CC | 3.2 pF | scaled with the amplifier's g_m |

The supply current of biasgen at band 4 is 432 µA at tt and 323 µA at ss (startup bench, final values),
against 208 µA and 164 µA before the amplifier was scaled.

## 2. Noise

The random jitter estimate takes biasgen's vbp and vbn noise from .noise with C_2 in place and turns it
into frequency noise through the ring's df/dvbp and df/dvbn, high-passed by 1 - H (Phase-domain model and model bench, section 3).
At tt the share was 4.10 ps of a 4.86 ps total. The frequency noise was about 350 Hz/√Hz from 1 to
30 MHz and 260 Hz/√Hz at 100 MHz, and the loop passes it from about ω_n up to 125 MHz, so most of the
share lies between 3 and 50 MHz. Channel thermal noise gave 4.04 ps of it and flicker noise 0.71 ps (the
same deck with each device's source columns, read outside the script below).

The amplifier ran from a 9.7 µA reference, so each input device carried 4.5 µA at a g_m of 154 µS, and
the amplifier made 3.35 ps of the share, most of it the thermal noise of the input pair and the mirrors. The fix runs the reference, tail, mirrors and output devices at eight
times their former fins and current, and the input pair at four times its fins, so that it stays in weak
inversion. CC grows eight times with the g_m, which keeps the response of vbn to a 5 mV step of vctl at
1.26 ns to 90 % (1.22 ns before) at tt, band 7, with four ring stages as load. The integral path therefore
sees the same biasgen as before at tt, about a hundred times faster than ω_n.

`BAUSEL_CORNER=tt python3 benches/biasgen_noise.py LOG` reruns the noise deck of the model bench's
operating point at N = 20, with the gains and the fit read from that bench's log, and prints the share of
each device group. Its figures before and after the change follow in this table. The log before is the
model bench at tt of the clean-clone CI run on commit 80f5df4, and the log after is
`signoff sim signoff/bausel.toml model --corner tt` on commit caf5dae.

| Group | Before | After |
|---|---|---|
| amplifier NMOS mirrors | 2.10 ps | 0.85 ps |
| amplifier input pair | 2.06 ps | 0.80 ps |
| amplifier output | 1.20 ps | 0.48 ps |
| amplifier PMOS mirror | 1.06 ps | 0.42 ps |
| amplifier tail and reference | 0.04 ps | 0.02 ps |
| vbp half-buffer | 1.70 ps | 1.70 ps |
| replica | 1.63 ps | 1.63 ps |
| biasgen total | 4.10 ps | 2.70 ps |

The replica and the half-buffer now make 2.35 ps of the 2.70 ps, and nothing in the amplifier can remove
it. The replica's tail and load noise reaches vbn through the amplifier's loop as if it were a change of
vctl, and the half-buffer's tail noise flows straight into vbp through R. A pole in the amplifier's
response would cut little, because the share is spread over the loop's own band (a single pole at 20 MHz
would keep 78 % of its rms and would sit near ω_n). Reducing them needs a larger replica (for example a whole
ring stage, which halves its relative noise power) or a different y, and both change legs that must stay
matched to vco_cell and the proportional path.

## 3. Figures

The model bench at tt (`signoff sim signoff/bausel.toml model --corner tt`, 914 CPU-seconds) gave the
figures in this table on commit caf5dae, against the clean-clone CI run on commit 80f5df4.

| Figure | Before | After | Limit |
|---|---|---|---|
| rj_ps | 4.86 | 3.76 | at most 4 at tt (stretch 3) |
| biasgen share | 4.10 ps | 2.70 ps | |
| ring share | 1.47 ps | 1.47 ps | |
| pump_int share | 2.13 ps | 2.14 ps | |
| pump_prop share | 0.32 ps | 0.32 ps | |
| bw_n10_mhz | 11.72 | 11.71 | 10 to 17 |
| bw_n20_mhz | 16.24 | 16.24 | 10 to 17 |
| peak_n10_db | 0.46 | 0.46 | at most 1.5 |
| peak_n20_db | 0.43 | 0.43 | at most 1.5 |
| lock_time_ns | 1576 | 1572 | at most 2000 |
| dj_ps | 45.0 | 48.2 | stretch at most 3 |
| k_p at N = 20 | 3.196e13 /C | 3.204e13 /C | |
| R at N = 20 | 1350 Ω | 1351 Ω | |
| C_2 pole at N = 20 | 117.9 MHz | 117.8 MHz | |

The supply sensitivity of ring and biasgen rose from -0.78 to -0.85 GHz/V, which moves dj_ps from 45.0 to
48.2 ps. The startup bench (`signoff sim signoff/bausel.toml startup`) gave 31.3 ns at tt (31.2 ns before)
and 41.8 ns at ss (41.6 ns before), within the 64 ns of the row, and its slowest node is still trim_int
from the high rail. vbn settles in 15.3 ns at tt and 25.6 ns at ss from either rail, as before.

A DC sweep of biasgen with four ring stages as load, outside the benches, held rep within 2.4 mV of vctl
over the control window at band 0 and band 7 at tt, ss and ff (3.3 mV before).
