lane_clock_op: operating point of the lane's clock path
* ----------------------------------------------------------------------------
* lane_clock_op.sp  clock path operating point for the lane's start
* ----------------------------------------------------------------------------
* Forwarded clock drivers and channels, the shared clock path with the
* other lanes' loads, and the lane clock. Run from the lane's run folder.

.include lane_corner.sp
.include lane_levels.sp
.include ../channel/channel_pair.sp
.include ../channel/package_supply.sp

.include lane_codes.sp
.param ripple_amplitude = 0

.lib lane_bench.sp supplies
.lib lane_bench.sp clocks
.lib lane_bench.sp codes
.lib lane_bench.sp clock_path

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
wrnodev lane_clock_op.txt
let supply_current = -i(vrx)
echo "supply_current = $&supply_current"
echo deck_done
.endc
.end
