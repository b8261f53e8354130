# Jitter budget

The random jitter of Bausel at 5 GHz (N = 20) is estimated at 3.74 ps rms from 10 kHz to 125 MHz at tt,
against the specification's 4 ps. ngspice has no periodic noise analysis, so every share below is an
estimate from simulated sensitivities and device noise from .noise, never the jitter of a noiseless run.
The ring, biasgen and both pumps are the model bench's own terms. The pfd, div2, divp and buffer are
measured by the jitter budget run (section 4), which reuses the model's loop and noise code. The budget
lines are those of the architecture, section 5. Every figure is at tt, except the ss and ff totals in
section 6.

## 1. Random jitter

The shares of the integrated random jitter are given in the next table. Each is the rms of that block's
output time error alone, and independent shares add in quadrature.

| Block | Share (ps rms) | Measured by | Budget line (ps) |
|---|---|---|---|
| ring | 1.688 | model bench: ISF from 20 charge kicks, .noise of the last stage at 16 bias points | ring and biasgen, 1.5 |
| biasgen | 2.730 | model bench: .noise of vbp and vbn with C_2, through the ring's df/dvbp and df/dvbn | (with the ring) |
| ring and biasgen | 3.210 | | 1.5, over |
| pump_int | 1.873 | model bench: .noise of the pump output with both switches on, gated by the reset width | pump pair, 0.8 |
| pump_prop | 0.335 | as pump_int | (with pump_int) |
| pump pair | 1.903 | | 0.8, over |
| pfd | 0.238 | jitter budget: kicks and node .noise, pump_int's charge a cycle | 0.3 |
| div2 | 0.142 | jitter budget: kicks and node .noise, d2 rising edge | div2 and divp, 0.3 |
| divp | 0.119 | jitter budget: kicks and node .noise, fb_clk rising edge | (with div2) |
| div2 and divp | 0.185 | | 0.3 |
| buffer | 0.027 | jitter budget: kicks and node .noise, clk_out rising edge | 0.3 |
| C_1 | 0 | an ideal capacitor with cap_scale has no noise source in ngspice | |
| total, in quadrature | 3.744 | | 1.8 of 4 |

The model's four parts add in quadrature to 3.731 ps, and the model bench printed rj_ps = 3.731 ps, so
they agree within 0.01 %. The model bench's rj_ps leaves out the pfd, div2, divp and buffer, because their
runs take about 24 CPU-minutes against the half minute that the model bench's budget line leaves. With
them the sum grows by 0.012 ps to 3.744 ps, still inside the 4 ps row and over the 3 ps stretch row.

The noise of C_1 itself is zero. C_1 is an ideal capacitor scaled by cap_scale (architecture, section 2),
and the capacitor model carries no noise source. The kT/C noise on vctl comes from the devices that charge
it, which are in the pump_int share.

The shares of the pfd, divider and buffer are white noise to the table's last digit (white alone gives
0.238, 0.142, 0.119 and 0.027 ps). Their per-event jitter and the nodes that make most of it follow in this
table.

| Block | Events | White jitter an event (fs rms) | Largest nodes (fs rms an event) |
|---|---|---|---|
| pfd | 250 MHz, input-referred | 549.0 | latch_dn 269.4, latch_up 268.8, delay_dn 239.0, delay_up 234.8 |
| div2 | 250 MHz, input-referred | 326.7 | amp 199.5, qb 159.1, dia 122.7, s3 107.2 |
| divp | 250 MHz, input-referred | 273.6 | sr 158.5, cr 114.6, yr 101.0, srb 97.9 |
| buffer | 5.006 GHz, at the output | 121.3 | nb 70.8, pa 54.8, na 42.1, pb 41.3 |

The pfd and divider shares are input-referred, so the loop passes them through H, which is near 1 up to
its 15.8 MHz bandwidth. The buffer's edges reach the output directly, but only the part of their white
spectrum below 125 MHz, 5 % of its power at 5 GHz, falls in the band.

## 2. Blocks over their lines

Ring and biasgen give 3.210 ps against their 1.5 ps. biasgen is the larger part, and its replica and vbp
half-buffer make 2.54 ps of its 2.74 ps, which no change of the bias amplifier can remove (Bias generator
notes, section 2). A whole-stage replica brings biasgen to 2.40 ps in that note's deck. The ring's own
1.69 ps is over the line by itself, so the line also needs a quieter ring, which at the same frequency
means more current and capacitance in every stage.

The pump pair gives 1.903 ps against 0.8 ps, and pump_int makes 1.873 ps of it. That share is white noise
(1.872 ps when only the white floor is kept). The floor is 30.75 pA/√Hz against I_i of 9.351 µA, switched on
for the pfd's 39.0 ps reset pulse each cycle, and the referred error grows as the square root of the
on-time times the floor's power, over I_i. Reaching the line needs that ratio cut about 6.6 times in power.
The levers are a larger overdrive in pump_int's current sources, since a device's white noise power per
unit current falls as its overdrive rises, and a larger I_i with C_1 scaled with it, so that ω_n stays.
With the overdrive kept, I_i and C_1 alone would have to grow 6.6 times. A shorter reset pulse helps in
proportion to its width but is held by the pfd's dead zone. The floor's split among pump_int's devices was
not run.

The total of 3.744 ps is over the 1.8 ps budget line because of these two lines. It meets the 4 ps row.

## 3. Supply ripple

The deterministic jitter for 10 mV of 10 MHz ripple on vdd is traced to each block's supply sensitivity in
the next table. Each sensitivity is quasi-static, from runs at vdd and vdd + 10 mV, and each part is the
peak-to-peak deviation it gives at the output. The parts add in magnitude, as in the model bench, because
their phases are not known.

| Block | Supply sensitivity | Path at 10 MHz | Peak-to-peak (ps) |
|---|---|---|---|
| ring | -0.725 GHz/V, vbp held to vdd and vbn to vss | \|1 - H\| = 0.756 | 34.83 |
| biasgen | -0.078 GHz/V, the model's ring-and-biasgen -0.803 GHz/V less the ring's | \|1 - H\| | 3.76 |
| pump_prop | -586 µA/V net current, both switches on (model bench) | G_p / (1 + G) | 9.36 |
| pump_int | 388 µA/V net current (model bench) | G_i / (1 + G) | 3.73 |
| div2 and divp | -116.3 ps/V delay from the ring edge to fb_clk | \|H\| = 0.890 | 2.07 |
| buffer | -37.7 ps/V delay to clk_out | direct | 0.75 |
| pfd | 7.9 ps/V in the up width less the dn width | \|H\| | 0.14 |
| total | | | 54.64 |

The model bench's dj_ps holds the ring, biasgen and both pumps, 51.65 ps. The pfd, divider and buffer add
2.96 ps. The ring alone makes 64 % of the total, because the loop leaves 0.756 of its 10 MHz modulation.
Bringing the ring's part under 3 ps needs 21 dB less supply sensitivity in the ring, for example from a
local regulator. The stretch row would still be missed, since pump_prop and pump_int each give more than
3 ps and the divider 2.07 ps.

## 4. Logic blocks

The pfd, div2, divp and buffer are switching circuits, so their noise acts only while an edge passes. For
each block, a base run finds every node's mid-swing crossings within a window before the block's event,
and each crossing's edge time (the 20 to 80 % time at the crossing's slope). Triangular charge kicks of
0.02 fC and 2 ps are placed into the node at 8 points, from two edge times before the crossing to one and a
half after it, each kick on an event of its own. The event's shift over the kick's charge is the node's
sensitivity h(t). A .noise run at each kick point holds every node of the cell at its bias of that moment,
so the current into the node's source is its short-circuit noise current, with a white floor W(t) read at
1 GHz and a flicker excess F(t, f) below it. Each event then carries a white variance of ½ ∫ h² W dt and
a flicker amplitude of ∫ h √F dt. Events at a rate f_e give a time error spectrum of the flicker part
plus 2 σ² / f_e.

The runs are set up as in this table.

| Block | Drive and load | Event |
|---|---|---|
| buffer | the divider bench's ring stand-in at 5.006 GHz (vdd to vdd/2, quarter-period edges, 100 Ω and 10 fF a side), 20 fF on clk_out | clk_out rising crossing |
| div2 | the same stand-in, divp as load | d2 rising crossing |
| divp | div2 from the stand-in, P = 5, fb_clk loaded by a copy of the pfd's fb input | fb_clk rising crossing |
| pfd | ref_clk and fb rising together through 50 Ω with 20 ps edges, 0.3 ns apart, the pump as load with vctl, vbp and vbn held at the N = 20 point | pump_int's charge in the cycle over I_i |

All of divp is simulated, but only its output register and clock path (ckb, ck, ar, xr, yr, br, sr, cr,
srb, out) are kicked, because the counter's own flip-flops settle a whole d2 period before the terminal
count's edge. P = 5 has the same output register path as P = 10 and half the run. The stand-in's events
are periodic within 0.01 fs, so the chain's kicked run is compared with them. The pump trims still drift
after hold falls, so the pfd's kicked run is compared with a base run of the same length. A kick also moves
the trims a little, and later cycles carry that, so every kicked pfd cycle follows a cycle without a kick,
whose shift is taken off. The change across each kick must stay within 5 % of the largest kicked shift.

Every event without a kick must stay within 5 % of the largest kicked shift, so that no kick reaches an
event other than its own. A kick in div2 moves clk_out by about 3 % of its own shift through the shared
ring node, so an event inside another block's kick span is left out of that check. In the tt run the
events without a kick moved by at most 0.01 fs, and the pfd's carry reached 82.5 fs before it was taken
off.

The kick is linear at this charge. With only four nodes kicked, 0.02 and 0.04 fC gave the white jitter an
event (fs rms) in the next table, which differs by at most 2.2 %.

| Node | 0.02 fC | 0.04 fC |
|---|---|---|
| pfd latch_up | 268.8 | 270.6 |
| div2 amp | 199.5 | 195.1 |
| divp sr | 158.5 | 158.5 |
| buffer pa | 54.7 | 54.5 |

The estimate rests on three simplifications. The nodes are taken as independent, although a device between two
nodes sends the same noise current into both. Between two crossings of one node, and outside the kick
points, h is taken as a straight line between the nearest kicks and as zero beyond the last ones. A kick in
div2 or the buffer would also move the ring's own phase in the loop, which the stand-in cannot show.

## 5. Runs

The figures come from the runs in this table, all at tt. The model bench ran on commit e7236e1, and the
jitter budget and the linearity runs on commit 40d53c1, which has the same cells.

| Run | Command | CPU |
|---|---|---|
| model bench | `signoff sim signoff/bausel.toml model --corner tt` | 616 s |
| jitter budget | `python3 benches/jitter_budget.py <the model bench's log>`, as `make jitter-budget MODEL_LOG=<log>` runs it | 1453 s |
| kick linearity, each charge | `python3 benches/jitter_budget.py <log> --charge 0.02 --nodes buffer:pa div2:amp divp:sr pfd:latch_up` | 213 s and 209 s |

## 6. Slow and fast corners

The model bench (`signoff sim signoff/bausel.toml model --corner ss`, then ff, 621 and 628 CPU-seconds) and
the jitter budget (BAUSEL_CORNER=ss, then ff, 1519 and 1584 CPU-seconds) were also run at ss and ff, with
the code of commit 40d53c1 and the cells of commit e7236e1. Their shares follow in this table.

| Block | Random jitter, ss (ps rms) | Random jitter, ff (ps rms) | Ripple, ss (ps p-p) | Ripple, ff (ps p-p) |
|---|---|---|---|---|
| ring | 2.087 | 1.573 | 40.89 | 50.39 |
| biasgen | 2.743 | 2.343 | 0.06 | 16.72 |
| pump_int | 1.639 | 1.918 | 3.26 | 3.43 |
| pump_prop | 0.369 | 0.248 | 12.71 | 5.82 |
| pfd | 0.340 | 0.174 | 0.15 | 0.14 |
| div2 | 0.190 | 0.103 | | |
| divp | 0.184 | 0.072 | | |
| div2 and divp | 0.264 | 0.126 | 2.80 | 1.38 |
| buffer | 0.038 | 0.020 | 1.14 | 0.47 |
| C_1 | 0 | 0 | | |
| total | 3.859 | 3.428 | 61.01 | 78.34 |

The model's parts add to 3.834 and 3.421 ps against its rj_ps of 3.835 and 3.421 ps, and its dj_ps is
56.93 and 76.38 ps. The pfd is over its 0.3 ps line at ss, with 861 fs rms an event (400 fs at ff). Its
latch and delay nodes make most of it (latch_up 423 fs, delay_up 372 fs at ss), and every device that
drives those nodes has 2 fins, so wider devices there are the lever. At ss the ring's own supply
sensitivity (-0.794 GHz/V) is nearly all of the ring-and-biasgen figure (-0.795 GHz/V), while at ff the
ring gives -0.966 of -1.287 GHz/V.
