# Clock mismatch: run time over three corners

## 1. Failure

make clock-mismatch costs about 9 CPU minutes a seed at tt: 1 in the interp bench's path deck, 5 in its code sweep and 3.5 in the duty-cycle run. Eight seeds and the nominal run at three corners come to about 240 CPU minutes, which did not fit the time left for the runs on three processes.

## 2. Cause

The code sweep, which gives the steps and reversals with mismatch, is two thirds of a seed, and the script ran two seeds at a time whatever the machine had free.

## 3. Fix

Two settings of the script now shorten a run without changing the duty-cycle figures.

| Setting | Default | Effect |
|---|---|---|
| CLOCK_MISMATCH_PARTS | 2 | seeds run side by side, one ngspice process each |
| CLOCK_MISMATCH_STEPS | 1 | 0 runs the path deck and the duty-cycle run only, about 4.4 CPU minutes a seed at ss, and prints no step figures |

A corner run with CLOCK_MISMATCH_STEPS=0 has "-" in the step_max_ps and reversals columns of benches/clock_mismatch.txt, and the table refuses a corner whose seeds mix the two modes. The model reads only the duty_error_ps column, so its input is the same either way. The duty-cycle run's codes and hold times are unchanged. Fewer codes were considered and not used, because on the earlier tt runs codes 0, 16, 32 and 48 alone would have lowered the worst seed's figure from 3.18 to 3.05 ps.
