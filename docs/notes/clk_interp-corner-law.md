# clk_interp: one set of unit sizes for tt, ss and ff

## 1. Failure

With the crossed-pair stage and the unit sizes fitted at tt (2 2 2 2 2 3 3 3 3 3 3 3 3 3 2 1 fins), the interp bench gave a largest step of 4.31 ps at tt, 6.71 ps at ss and 8.04 ps at ff against the 4.5 ps limit. Section 4 of the note on crossed pairs found that no single set of sizes for that stage holds all three corners.

## 2. Cause

Three effects set the law, and each changes with corner.
- At ss the pairs hardly switch. The far tap swings 535 mVppd, the pair source nodes move by only 22 mVpp and the tails sit at a drain voltage of 0.15 V with nbias at 0.63 V, so they run in triode. A pair's output then grows more slowly than its tail current, which makes the first and last units of a quadrant move the phase most. At ff the pairs switch hard and the steps peak in the middle of the quadrant.
- clk_c2c's delay follows the shape and amplitude of the interpolator's output. A static run of each weight fraction showed the converter alone moving the phase by about 7 ps at tt and 10 ps at ss across a quadrant, in opposite directions.
- The bench reads each code one period after it is set. Its largest errors sit at fixed codes whatever the sizes: at ss codes 2, 12 and 14 of each quadrant read 3 to 4 ps late, both with the first stage and with every stage tried here.

With whole fins of about 21 uA in 40 fins, one fin moves the phase by about 1.25 ps, which leaves little room to trade steps between corners.

## 3. Fix

The tails now run at half the current a fin that nbias sets. A local mirror copies four nbias fins (100 uA) into an eight-fin diode, and that node feeds the rails through the 200 ohm and 2 pF filter. The units carry 80 fins in all, so a fin is 1.25% of the weight, and the tails saturate at a lower drain voltage. The lower bias level (about 0.39 V at ss) is passed by SLVT devices in the rail switches and by SLVT pmos devices in the unit switches, because with LVT switches the active rail at ss still sat 22 mV below nbf 200 ps after a quadrant change. The mirror carries four nbias fins, because with one fin the bias node fell by about 1.3 mV at every quadrant change and did not recover within the sweep, and the code 0 read at the end of the sweep moved by up to 0.45 ps.

The unit sizes were then fitted to the bench itself. For each corner the phase of each code was taken as the static law of the stage (a deck that runs 21 weight fractions side by side into clk_c2c for 4.6 ns) plus a per-code offset, the bench's phase minus that law at the sizes of the last run. Sizes were chosen to minimise the largest step over the three corners, with tt weighted 1.6 times so that its margin is kept. The spine load clk_interp_load carries the same mirror and the code 8 split of the new sizes.

## 4. Attempts

The table gives the largest step of the interp bench (signoff sim, normal wires) for each attempt. Attempts A1 to A4 and B1 to B2 ran on the whole bench. The L rows ran on the static law deck, and their figures are its predictions for the best sizes it found. Blank cells were not run.

| No. | Change | tt (ps) | ss (ps) | ff (ps) | Reversals |
|---|---|---|---|---|---|
| 0 | first stage, sizes of section 1 | 4.31 | 6.71 | 8.04 | 0 |
| L1 | law deck, pairs of 12 fins | | | | clock lost at ss |
| L2 | law deck, pairs of 48 fins, refit for tt and ss | 5.11 | 4.07 | | |
| L3 | law deck, pairs of 36 fins, refit for three corners | 6.44 | 5.57 | 5.55 | |
| A1 | half-density tails, 80 fins, LVT switches, sizes 4 4 4 5 4 3 4 6 8 8 7 6 5 4 4 4 from the law deck (which predicted 4.19, 4.48 and 4.58 ps) | 6.71 | 8.16 | | 8 at ss |
| A2 | as A1, SLVT pmos in the unit switches, SLVT rail switches | 5.60 | 6.39 | 6.21 | 4 at ss |
| A3 | first stage, sizes 1 2 2 2 2 2 2 3 4 4 4 3 3 2 2 2 from the law deck | 4.82 | | | |
| A4 | first stage, sizes 2 1 2 2 1 1 2 2 3 4 4 4 4 3 3 2 fitted to the bench | 4.17 | 7.22 | | 0 |
| B1 | as A2, bias mirror at four nbias fins, sizes 6 2 4 3 2 3 3 3 5 8 10 5 9 6 5 6 fitted to A2's bench runs | 4.65 | 6.27 | | 0 |
| B2 | as B1, sizes refitted to B1's bench runs | 4.11 | 5.59 | 7.22 | 0 |
| B3 | as B2, sizes 5 2 4 4 3 4 4 4 6 7 8 4 8 6 7 4 refitted to B2's bench runs | 3.96 | 6.18 | 6.54 | 0 |

A1 and A2 also read code 0 apart at the two ends of the sweep, by 3.9 ps (A1 at ss) and up to 0.45 ps (A2), against the 0.2 ps of interp_settling. The larger mirror of B1 removed this (0.019 ps at tt, 0.008 ps at ss). The fit's predictions missed the bench by 0.1 to 0.5 ps at tt and by up to 1.6 ps at ss and ff.

## 5. Results

The built design is B2, sizes 5 1 4 4 2 4 4 5 7 7 8 4 8 6 7 4 fins. The table gives its interp bench with normal wires.

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest step | 4.11 ps | 5.59 ps | 7.22 ps |
| Smallest step | 0.72 ps | 1.46 ps | 0.43 ps |
| Steps that are not positive | 0 | 0 | 0 |
| Code 0 read before code 1 and after code 63 | 0.025 ps | 0.005 ps | 0.010 ps |
| Far-tap swing, worse of I and Q | 718.8 mVppd | 570.6 mVppd | 803.4 mVppd |
| Bench CPU time | 5.3 min | 5.5 min | 5.9 min |

At ff the largest steps sit on units 5 to 8 (4.2 to 7.2 ps), and at ss on codes 2, 12 and 14 of each quadrant. A deck that holds the code with ideal sources and drives the interpolator and clk_c2c from the bench's far-tap sources gave, at tt over the second nanosecond, 0.62 mW at code 0 and 0.71 mW at code 8 (0.52 and 0.63 mW before) and an output swing of 489 and 531 mVppd (445 and 494 mVppd before).

The far-tap swing rose with the new spine load, from 655 to 719 mVppd at tt and from 535 to 571 mVppd at ss, with the same chain.

The step limit is still missed at ss and ff. At ss the three late codes of each quadrant set the largest step, and they are read one period after a change of two or three code bits, so the repair there lies in how the bench reads those codes or in a converter whose threshold does not follow its input's shape, not in the unit sizes. At ff the per-code offsets of the fit came from attempt A2, whose sizes differ most from B2's, and the bench ran 1.2 ps over the fit's 6.0 ps. B3, refitted to B2's own runs, moved the largest step to 3.96, 6.18 and 6.54 ps but is not the built design. A further refit to B3's runs predicts no better than about 5.4 ps at ss and ff, because the late codes at ss and the steps over units 5 to 8 at ff pull the sizes in opposite directions.

With wire loads doubled the interp bench gives 4.91 ps at tt (5.80 ps before) with no reversal. At ss the far tap swings 327 mVppd (305 before) and the same deck gives 194 to 212 mVppd at the interpolator's output, but the interp bench still reads 56.7 ps of largest step and 40 reversals, so clk_c2c still misses edges there.
