# clk_interp: crossed pairs in place of polarity pass gates

## 1. Failure

The first cut swapped the polarity of each phase family with pass gates between the spine and the pairs' gates. Each pass gate added a series resistance of about 1.3 kohm into the 1.3 fF gate of its pair, and the inverted phases arrived late (-I 104.9 ps after I and -Q 103.2 ps after Q). The steps at the quadrant boundaries reached 5.24 ps at tt and the code reversed at the wrap from code 63 to 0.

## 2. Fix

Each phase now drives two differential pairs whose drains are crossed, one for +I and one for -I (and likewise for Q). The spine reaches every gate directly. Every weight unit carries four tails of its own fin count, one under each pair, and two static transmission gates at each tail's gate select one of four quadrant rails with the unit's thermometer bit. Rail r carries the filtered bias only in quadrant r and is held at ground otherwise, so exactly one tail of each unit conducts and no switch sits in the signal path. The unit is written once as the subcircuit clk_interp_unit and instantiated with its fin count. The spine load clk_interp_load carries the same four pairs with the tails of code 8.

Three details of the new stage were found in the code-stepping transient:
- A pair with no tail current leaves its source node floating, and the input swing pumps it up over hundreds of ps. Each pair therefore carries a 1-fin keep-alive tail at every code. The I+ and I- bleeds cancel at the crossed drains, as do the Q bleeds.
- At a quadrant change every tail gate is charged from the filtered bias node. The node's capacitor was raised from 100 fF to 2 pF (with 200 ohm in place of 2 kohm), which holds the droop near 2 mV.
- The rail switches see little overdrive at the bias level, so they were widened to 2 fins (nmos) and 4 fins (pmos), and the tail-gate pmos switches to 2 fins.

The sizes of the sixteen units were refitted for equal steps from the phase against the moved weight fraction of the bench run. The refit moved weight from the middle of each quadrant to its ends and raised the total from 37 to 40 fins.

## 3. Attempts

The table below lists each design attempt toward the step limit, with the interp bench at tt. Attempts A to E still used windows of one clock period at every code, so their quadrant-boundary steps mix two codes.

| Attempt | Change | Largest step (ps) | Reversals |
|---|---|---|---|
| A | crossed pairs, first-cut unit sizes 1 1 2 2 2 3 4 4 4 3 2 2 2 2 2 1 | 27.6 | 5 |
| B | as A, windows of two periods at every code | 5.37 | 2 |
| C | wider rail and tail-gate switches, sweep started at a zero crossing of I | 7.40 | 5 |
| D | filtered bias 500 ohm and 400 fF | 7.87 | 4 |
| E | keep-alive tails | 7.93 | 4 |
| F | as E, quadrant-boundary windows of four periods | 4.55 | 0 |
| G | filtered bias 200 ohm and 2 pF, sweep settled on codes 48 to 63 first | 4.61 | 0 |
| H | unit sizes refitted to 2 2 2 2 2 3 3 3 3 3 3 3 3 3 2 1 | 4.06 | 0 |

## 4. Corners

With the sizes of attempt H the interp bench gave the figures below. The step limit is met at tt only.

| Corner | Largest step (ps) | Smallest step (ps) | Reversals | Code 0 read twice (ps) | Far-tap swing (mVppd) |
|---|---|---|---|---|---|
| tt | 4.06 | 2.39 | 0 | 0.10 | 576 |
| ss | 7.90 | 1.07 | 0 | 0.04 | 496 |
| ff | 6.70 | 1.60 | 0 | 0.12 | 625 |
| tt, wire loads doubled | 7.90 | 1.02 | 0 | 0.00 | 344 |

At ss, and at tt with doubled wire loads, the large steps fall on codes where several code bits change at once (codes 2, 12 and 14 of each quadrant read late), and they repeat in every quadrant within 0.2 ps. A run of the same bench with two periods at every code (30 ns of transient) separates the two effects. At tt it gave a largest step of 3.75 ps, so the tt design meets the 4.0 ps plan once every code has settled. At ss it still gave 6.78 ps, with a smooth S-shaped law: the first unit of each quadrant moves the phase by 6.7 ps, the middle units by 1.4 to 1.7 ps and the last unit by 0.7 ps. At ff the steps rise smoothly to 6.6 ps over units 4 to 6. The sizes were fitted to the tt waveform, and the shape of the law follows the spine's edges and the pairs' overdrive, which move in opposite directions at ss and ff. One set of unit sizes cannot hold 4.5 ps at all three corners with this stage, so the step limit stays open at ss and ff.

## 5. Settling of the code sweep

The phase at clk settles slowly after a code change because clk_c2c's inputs are AC-coupled onto self-biased inverters. Held at code 0 from its operating point, the clk edge moved from 31.6 ps to 22.9 ps with a time constant of about 0.6 ns, following the coupling node (0.310 V to 0.335 V). Any change of the interpolator's output waveform, and most of all a decoder glitch when several code bits change at once (codes 4, 8 and 12 of each quadrant), moves that node again.

The bench therefore settles the lane clock on codes 48 to 63 before it reads codes 0 to 63 and code 0 again, so both reads of code 0 follow the same codes, and it holds the first code of each quadrant for two periods. With one period at every other code, the phase at a code read after a multi-bit change differs by up to 1.6 ps from a run with two periods at every code. With the sizes of attempt H the largest step read 4.06 ps at tt and 7.90 ps at ss, against 3.75 ps and 6.78 ps with two periods at every code. Two periods at every code would double the transient, which already costs about 5.5 CPU minutes a corner.

## 6. Later change

The tails were later halved in current a fin and the units refitted against the interp bench at all three corners (clk_interp: one set of unit sizes for tt, ss and ff). The sizes and figures above apply to the stage of this note only.
