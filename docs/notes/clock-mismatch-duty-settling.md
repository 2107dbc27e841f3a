# Clock mismatch: duty cycle after a code change

## 1. Failure

The first duty-cycle run of the clock_mismatch bench held each of the codes 0, 8, ..., 56 for 600 ps and read the slicer clocks' high time on the last period of each hold. Without mismatch at tt it gave 3.19 ps of high-time error on clk at code 8, above the 3 ps budget, while the same code held for 7 ns settles at 1.11 ps.

## 2. Cause

clk_c2c couples the interpolator output onto inverters that bias themselves through 100 kohm from their own outputs. After a code change the interpolator output moves, and the charge on the 20 fF coupling capacitors settles with a time constant of about 0.7 ns. The table below gives the high-time error of clk without mismatch at tt, with code 0 held from the operating point for 1.2 ns and code 8 after it. Each read is the last period of a 600 ps window.

| Read ends after the change (ns) | 0.6 | 1.2 | 1.8 | 2.4 | 3.0 | 3.6 | 4.2 | 6.6 |
|---|---|---|---|---|---|---|---|---|
| clk high-time error (ps) | -3.19 | -1.98 | -1.48 | -1.27 | -1.18 | -1.14 | -1.13 | -1.11 |

Each change is about 0.42 of the one before, so a hold of 600 ps reads the transient and not the lane's steady duty cycle. In operation the code changes only during the eye search, so the steady value is the one that the model needs.

## 3. Fix

Each code is held for 1.8 ns and read on three periods 600 ps apart, the last ending 60 ps before the next change. Where the two differences between the reads have the same sign and the second is smaller, the bench takes the limit of the geometric decay by Aitken's extrapolation, otherwise the last read. On the reads at 0.6, 1.2 and 1.8 ns above this gives -1.13 ps against -1.11 ps settled. Holding each code for 4 ns without extrapolation would have cost about as much as the code sweep again.

## 4. First code after the operating point

In the runs of this round the first code (0) was held from the operating point. Its settling is far larger than after a code change and does not decay geometrically: at ss, seed 1, its three reads gave -20.2, -8.6 and -2.5 ps on clk, and the extrapolation gave +4.1 ps where the other codes of the seed lie between -0.5 and 0 ps. The bench now holds code 56 from the operating point for 1.8 ns without reading it, so every code that is read follows an ordinary code change. Section 5 gives the first run with that change.

## 5. Settling at ss

The first run with code 56 held from the operating point was made at ss (eight seeds and the nominal run). The converter settles more slowly there than at tt. The table below gives the three reads of the nominal run at two codes, with the figure that the bench takes from them.

| Code | Slicer clock | Reads at 0.24, 0.84 and 1.44 ns after the change (ps) | Figure taken (ps) |
|---|---|---|---|
| 0 | clk | -5.83, -2.84, -1.81 | -1.28 |
| 24 | clk | -2.00, -1.87, -1.76 | -1.38 |

At code 24 the change between reads shrinks only to 0.79 of the one before, so the extrapolation adds 0.38 ps to the last read, and the ss figures carry an uncertainty of a few tenths of a picosecond. A hold long enough to read the settled value at ss directly would cost about twice the duty-cycle run.
