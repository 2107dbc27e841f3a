# model: half-step delay of the preamp taps

## 1. Failure

Sixteen lanes trained on the committed tt inputs sampled 0.9 to 4.1 ps later than the centre of the model's own statistical eye, every lane on the same side. The same lanes trained on a 2.5 ps grid in place of the 5 ps one scattered within 2.5 ps of the centre on both sides.

## 2. Cause

The preamp's taps were the differences of its step response between grid points. That treats the input as held constant from one grid point to the next, which delays the output by half a grid step: 2.5 ps on the 5 ps training grid against 1 ps on the 2 ps grid of the statistical eye.

## 3. Fix

The input is taken as linear between grid points, and each tap is the second difference of the ramp response (the step response integrated) divided by the step. A step of the input between two grid points then reaches the output at its own time. On the same inputs the worst centring became 2.5 ps with errors on both sides, and the margin rose from 0.789 to 0.824 UI. The unit test preamp_limits_before_it_filters checks the output 20 ps after a step to within 0.5 mV.
