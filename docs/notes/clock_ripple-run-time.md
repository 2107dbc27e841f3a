# clock_ripple: run time against the plan

## 1. Failure

The plan gives the clock_ripple bench 3 CPU minutes a run. With a 2 ps step ceiling the bench cost 487.8 to 514.9 CPU seconds at ss (about 8.5 CPU minutes), of which about 20 went to two operating points and the rest to two transients of 12.46 ns each.

## 2. Cause

The clock path from the clock pads to the slicer clock pins, with the other lanes' interpolator inputs and the lane's slicers, divider and demux latch as load, costs about 19 CPU seconds a simulated nanosecond at ss with a 2 ps step ceiling, where most steps sit at the ceiling. Eight codes need eight whole ripple periods of 1.96 ns each, 15.7 ns, before any settling. Each transient also needs 2.6 ns from its operating point before its first window (see the note on start-up drift), 0.5 ns after a step inside a quadrant and 1.0 ns after a quadrant change. At this cost the judged windows alone take about 5 CPU minutes.

## 3. Attempts

Each attempt below is a whole bench run at ss with wire_scale = 1. The clock chain was being resized while they ran, so runs are compared only on the same circuits (set 1 or set 2).

| Run | Circuits | Step ceiling | CPU seconds | Worst jitter | Jitter at codes 0 to 56 (ps) |
|---|---|---|---|---|---|
| A | set 1 | 2 ps | 487.8 | 3.670 ps | 3.670, 2.766, 3.490, 2.667, 3.611, 2.748, 3.482, 2.694 |
| B | set 1 | 4 ps | 304.2 | 3.744 ps | 3.744, 2.973, 3.552, 3.057, 3.743, 3.129, 3.599, 2.945 |
| C | set 1 | 1 ps | 646.8 | 3.654 ps | 3.654, 2.740, 3.496, 2.691, 3.652, 2.760, 3.489, 2.656 |
| D | set 2 | 3 ps | 346.8 | 3.805 ps | 3.801, 2.776, 3.590, 2.761, 3.805, 2.812, 3.549, 2.700 |
| E | set 2 | 2 ps | 514.9 | 3.787 ps | 3.763, 2.769, 3.589, 2.736, 3.787, 2.810, 3.615, 2.727 |

With a 1 ps ceiling every code reads within 0.04 ps of the 2 ps run, and with 3 ps within 0.07 ps of it. A 4 ps ceiling reads up to 0.39 ps (14%) more at the mid-quadrant codes, in the sampled and in the fitted figure alike, while the interpolator output does not move, so the error is in the converter's CMOS edges.

## 4. Fix and status

The bench runs with a 3 ps ceiling, which saves about 30% against 2 ps. It still costs about 6 CPU minutes a run at ss against the plan's 3, and CI runs it twice (wire_scale 1 and 2), so the budget is not met. Running the eight codes as two transients side by side halves the wall time (about 3 to 5 minutes on a loaded 8-core machine) at the cost of one more start-up, about 50 CPU seconds.
