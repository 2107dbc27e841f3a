# Lane: clock chain drive strength

## 1. Failure

In the first whole clock path, the far spine tap swung only 300 mVppd at tt, and with wire loads doubled 140 mVppd, at which clk_c2c skipped cycles and the slicer clock ran near 1 GHz.

## 2. Cause

The lane levels instantiated the three clk_buffer stages at their default scale of 1, while the chain was designed with scales of 1, 2 and 5 so that the third stage can drive four spine wires and sixteen interpolator inputs.

## 3. Fix

rx_clock_phase in benches/lane_levels.sp instantiates the stages with scale=1, 2 and 5, as in the clk_chain bench.
