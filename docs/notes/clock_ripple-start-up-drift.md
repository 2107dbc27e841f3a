# clock_ripple: start-up drift in the first judged window

## 1. Failure

The first clock ripple runs at ss opened the first judged window 1.4 ns after the start, stepped the code every window, and judged the edges against a grid of exactly 200 ps. Code 0 and code 32, the first window of each transient, read 6.07 and 4.31 ps of jitter, against 2.6 to 3.7 ps at the other codes. The same schedule without ripple (CLOCK_RIPPLE_MVPP=0) still read 1.67 ps at code 0 and 0.74 ps at code 32 after a line had been fitted through the edges, and the slicer clock moved by about 4 ps across the window, the even edges one way and the odd edges the other.

## 2. Cause

The run starts from an operating point with no differential input anywhere on the clock path, so clk_c2c's coupling capacitors start near their running charge, but not at it. The converter's duty cycle then settles over the first 2 to 3 ns, about 0.4 ps a period at 1.5 ns and under 0.1 ps a period after 2.4 ns. A window that opens at 1.4 ns sees the tail of that settling as a curve, which neither a fixed grid nor a fitted line removes. After a code step the lane clock also keeps drifting slowly, by 0.4 to 0.9 ps over a window, with the even and odd edges moving together. Against a fixed 200 ps grid this drift counts as jitter.

## 3. Fix

The first window of each transient now opens at 2.6 ns. The grid of each window is a line fitted to the edges together with a 510 MHz sinusoid, so the slow drift after a code step is taken by the line and reported on its own (drift_even_ps_codeN, drift_odd_ps_codeN), while a whole ripple period is not handed to the slope. Run again at ss without ripple, every code then reads 0.06 to 0.18 ps (worse of the two slicers, 0.18 ps at code 48), with 0.1 to 0.9 ps of drift across a window. That is the floor of the measurement with 0.5 ns of settling after a step inside a quadrant and 1.0 ns after a quadrant change. With 31.4 mVpp of ripple the same schedule reads 2.65 to 3.66 ps.
