# logic: flags of a dead lane

## 1. What failed

The first train_seq stopped a lane in FAIL as soon as offset calibration ended with a trim code at a rail. A lane whose received bits are stuck at zero then ended with offset_timeout alone, because its slicers never decide a one with tx_idle set either, and the eye search that must flag it with window_timeout never ran.

## 2. Cause

Both loops see a dead lane, and the first to run stopped the sequence. The trainer of the model also ends a lane's count at the first flag it sees, so a flag raised on leaving calibration cut the lane's record short of the eye search.

## 3. Fix

A trim code at a rail that still doesn't flip its slicer no longer stops the lane. The eye search runs with that trim, and offset_timeout rises together with the lane's end in FAIL, beside window_timeout when no code is clean. A state that reaches its own cycle limit still stops the lane at once. The logic bench case dead_lane checks window_timeout, and offset_beyond_reach checks offset_timeout on a lane whose eye is open.
