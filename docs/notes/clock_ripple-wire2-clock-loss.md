# clock_ripple: slicer clock lost at ss with doubled wire loads

## 1. Failure

The clock ripple bench at ss with wire_scale = 2 stops with "even at code 0, 3 rising edges: grid: fewer than six edges in the window". Every judged window of both transients holds three or four rising edges of clk and of clkb instead of nine or ten, so the slicer clock is no longer a 5 GHz clock and no jitter can be read. The transients themselves finish without an ngspice error.

## 2. Cause

The table gives the differential swing of each stage over the judged part of the run (from 2.6 ns) at ss. Set 1 is the chain and spine as first built, set 2 the resized chain and spine.

| Node | wire_scale 1, set 1 | wire_scale 2, set 1 | wire_scale 2, set 2 |
|---|---|---|---|
| far spine tap, I and Q | 506 mVppd | 263 mVppd | 310 mVppd |
| interpolator output (pip - pin) | 291 to 323 mVppd | 156 mVppd | 184 mVppd |
| rising edges of clk in a 1.96 ns window | 9 to 10 | 2 to 3 | 3 to 4 |

With set 2 the far tap meets its 300 mVppd budget, but the interpolator output still falls to 184 mVppd, and clk_c2c passes only about one edge in three. The interp bench's doubled-wire run at ss fails in the same place (67.31 ps step with set 1).

## 3. Status

Not fixed. The clock ripple bench judges the circuits and does not change them, and the measurement fails on purpose when an edge is missing, so the row ripple_jitter_wire2 reads as not measured. The interpolator output must come back near the 291 mVppd that works with normal wire loads, or clk_c2c must resolve about 180 mVppd, before the bench is run again at ss with wire_scale = 2.
