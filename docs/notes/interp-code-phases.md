# interp: code phases rounded in the deck

## 1. Failure

The interp bench took the read edge of each of its 65 windows with `meas` in the control block of the sweep deck and worked out phases, steps, reversals and the repeat error there. The edges came out rounded to 10 fs, so at tt the steps read 4.11 ps and 0.72 ps and the repeat error 0.025 ps, all on a grid of 0.005 to 0.01 ps. A `meas` that finds no crossing also keeps its former value without an error, so a lost window would have repeated the edge before it.

## 2. Cause

ngspice keeps a `meas` result at the precision it prints, seven significant digits, which for an edge near 10 ns is 0.01 ps. The control language has no way to fail a run on a missing crossing other than checking every result by hand.

## 3. Fix

The deck now writes v(clk), v(s_mark) and v(vrx) with `wrdata`, and the interp_steps tool finds each window's end and read edge, the phases and the steps in double precision. A window without a mark crossing or without a rising clock edge after it stops the bench. The tt run gives the following figures against those of the former deck.

| Figure           | Former deck | interp_steps |
|------------------|-------------|--------------|
| step_max_ps      | 4.11        | 4.1089       |
| step_min_ps      | 0.72        | 0.71828      |
| reversals        | 0           | 0            |
| wrap_repeat_ps   | 0.025       | 0.027536     |

No code's phase moved by more than 0.005 ps. The repeat error is now taken across the wrap, so a code 0 read on both sides of 0 ps no longer gives nearly a whole period.
