# clk_interp: phase step linearity of the weighted tails

## 1. Failure

The first cut sized the sixteen tail units from the sine interpolation law, W(k) = sin(a)/(sin(a) + cos(a)) with a = k*pi/32, in 40 fins of nmos_lvt (4 fins at the ends of a quadrant down to 2 fins in the middle). benches/clk_interp.sp at tt gave steps from 0.95 ps to 11.0 ps. The largest steps sat at the ends of every quadrant and the smallest in the middle, the opposite of the sine law.

## 2. Cause

A pair that carries a small weight moves the output phase about twice as far per fin as the sine law predicts, for two reasons:
- The tails sit on the pair source nodes with no cascode. The heavily loaded pair pulls its source node down to about 0.15 V, where an nbias tail carries about 17 uA a fin, while the lightly loaded pair leaves its source near 0.3 V, where the tail carries about 23 uA a fin.
- The lightly loaded pair runs in weak inversion and switches fully on the 400 mVppd input, while the heavily loaded pair only partly switches, so the small weight contributes more fundamental per unit of current.

## 3. Fix

The unit sizes were fitted to the simulated phase instead of the sine law: 1 to 2 fins at the ends of a quadrant and 4 fins in the middle. The fit was done in one pass from the per-step phase averaged over the four quadrants of the previous run. The table below gives the largest step at tt from benches/clk_interp.sp for each set of unit sizes (weight steps 0 to 15).

| Unit sizes (fins) | Largest step (ps) | Smallest step (ps) |
|---|---|---|
| 4 3 3 2 2 2 2 2 2 2 2 2 2 3 3 4 | 11.0 | 0.95 |
| 1 1 1 1 2 3 5 6 6 5 3 2 1 1 1 1 | 5.95 | -0.42 |
| 1 1 2 2 2 3 4 4 4 3 2 2 2 2 2 1 | 5.24 | -0.41 |

With the fitted sizes every step inside a quadrant lay between 1.9 and 4.5 ps at tt. The remaining outliers sat at the quadrant boundaries (codes 15 to 16, 31 to 33, 39 to 40 and the wrap). They came from the inverted phases landing late (-I arrived 104.9 ps after I and -Q 103.2 ps after Q) and from a slow memory of about 2.7 ps in the bench (code 0 differed by that much between its first window and the wrap).

## 4. Later change

The pass gates that inverted the phases were replaced by crossed pairs, and the unit sizes were fitted again on the new stage (clk_interp: crossed pairs in place of polarity pass gates). The per-fin behaviour described in section 2 still holds, and the sizes in the table above apply only to the first stage.
