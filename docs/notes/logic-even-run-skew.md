# Logic bench: skew of the even-run case

## 1. Failure

After the tt model inputs were regenerated on the clock chain with the stronger third stage, the logic bench's case even_run_unequal_edges failed with "the logic's longest run has odd length 29". The case had picked the skew whose reference sweep gave an even clean run with the most unequal edge counts.

## 2. Cause

The reference sweep runs with both trims at mid code, and the logic sweeps at the trims that its own offset calibration found. At the skews tried (0 to 3.75 ps in 0.25 ps steps) only two gave an even reference run, and in the logic's own sweep both runs came out one code shorter. The case's setting, not the eye search, had failed.

## 3. Fix

The case now collects every skew from 0 to 11.75 ps whose reference run is even, orders them by edge contrast, and trains them in turn until the logic's own sweep shows an even run with unequal edge counts. That lane is then judged as before, and the note names the skew and how many were tried. On the regenerated tt inputs the first of eleven candidates (7.25 ps) gave a run of 28 codes with edge errors 3 and 21, and the logic chose code 37 as expected. On the former tt inputs the first of 40 candidates passed as well. The whole logic bench takes about 10 CPU seconds.
