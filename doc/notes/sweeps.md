# Sweep notes

## 1. Bandwidth at N = 20 in the cold

At the tt process and 0.7 V, bandwidth_n20 reads 17.12 MHz at -40 °C against at most 17 MHz (model bench,
temperature sweep run temp_part1 on commit fde7198). At 0 °C it reads 16.25 MHz and at 25 °C 15.80 MHz.
Every term of the loop moves the same way in the cold, as the table below shows (model bench at N = 20,
same runs).

| Quantity at N = 20 | -40 °C | 0 °C | 25 °C |
|---|---|---|---|
| k_p from the kick | 3.64e13 /C | 3.49e13 /C | 3.40e13 /C |
| R at vbp | 1297 Ω | 1430 Ω | 1510 Ω |
| C_2 pole | 122.7 MHz | 111.3 MHz | 105.4 MHz |
| ω_c / 2π | 12.19 MHz | 11.70 MHz | 11.46 MHz |
| ω_n / 2π | 4.34 MHz | 4.05 MHz | 3.89 MHz |

The pump currents hardly move (I_p 42.1 to 42.3 µA), so the rise comes from the ring's steeper response to
vbp near threshold and from the higher C_2 pole, which passes more of the kick. This is the same mechanism
as the slow cold corner crossing, and the same lever applies (pump_prop's current set by band and P so that
k_p I_p / N stays inside the window). No mend was made here.

## 2. Loop model between N = 10 and 20

The model bench measures the blocks at N = 10 and 20 only, and LoopModel.from_fit refuses any other N,
because the fit holds per-N values only at those two. The sweep of N therefore carries the pump currents, R,
k_p and K_VCO linearly in N between the two measured points and calls LoopModel.from_fit on the result. The
bands in between (2 to 5 at tt) are not measured, so the figures at N = 12 to 18 are estimates.

## 3. Loop bench trim below N = 18

The loop bench's --n runs failed at N = 10, 12, 14 and 16 in the trim, before the settling run, with "trim:
no feedback edge after the ring started" (sweep of N, runs loop_n10 to loop_n16). The trim runs last
6.8 ns (CHAIN_STOP), and the divider's first fb edge after its reset comes later than that when the ring is
slower. In both trim runs at N = 12, fb stayed low for the whole run while the ring ran near 3 GHz. At
N = 18 the edge falls inside the run and the bench went on. A copy of the bench outside the tree, with the
trim runs lengthened to 6.8 ns × 20/N, passed the trim at N = 12 (diagnostic run, not part of the sweep).
The first fb edge was late because the chain deck released div_rstb at 0.2 ns, before the ring's first div2
edge, so divp never loaded P and counted up from zero (loop notes, section 4). The loop bench now holds the
reset over those edges; at N = 10 and tt its trim then landed, and its settling run did not settle within
62 cycles. The sweep has not been run again since.
