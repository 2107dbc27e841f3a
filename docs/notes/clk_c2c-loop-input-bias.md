# clk_c2c: input bias and the interpolator steps

## 1. Failure

A duty-cycle loop that trims the first-stage outputs yp and yn settled within 2.6 ns only after the input bias resistors Rfp and Rfn were lowered from 100 to 30 kohm. With that converter the interp bench at tt gave a largest step of 5.61 ps, three reversals and code 0 at 13.7 ps, against 4.31 ps, none and 26.5 ps with the converter as it is.

## 2. Cause

clk_interp's unit sizes were fitted to the phase at clk, with clk_c2c's input stage as its load and its delay as part of every code. The table below separates the changes. Each row is the interp bench's code sweep at tt (benches/interp_codes.sp on the tt far tap, one ngspice run by hand, about 5.5 CPU minutes).

| Converter | Largest step (ps) | Least step (ps) | Reversals | Code 0 (ps) |
|---|---|---|---|---|
| as it is, 100 kohm | 4.31 | 2.01 | 0 | 26.5 |
| 30 kohm input bias only | 4.99 | 1.19 | 0 | 18.5 |
| second cross-coupled pair removed only | 4.05 | 2.19 | 0 | 24.4 |
| 30 kohm, no second pair, loop on yp and yn | 5.61 | -0.18 | 3 | 13.7 |
| 100 kohm, loop on wp and wn | 3.92 | 2.11 | 0 | 25.4 |

The lower bias resistance alone moves the steps, so the converter's delay changes from code to code with it. The mechanism was not traced further. The likely path is the larger share of yp that reaches xp through the resistor at 5 GHz, which depends on the interpolator output's swing and so on the code. Removing the second cross-coupled pair alone leaves the steps within their spread.

## 3. Fix

The input stage keeps its 100 kohm bias, and a loop must trim after it (wp and wn) or the interpolator must be fitted again with the new converter. A loop on yp and yn with the 100 kohm bias did not converge at its operating point (clk_c2c: loop operating point).
