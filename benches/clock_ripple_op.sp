clock_ripple_op: operating point of the clock path for the ripple run
* ----------------------------------------------------------------------------
* clock_ripple_op.sp  clock path operating point and package values
* ----------------------------------------------------------------------------
* Run from a run folder that holds the corner and codes files written by the
* clock ripple script. The ripple source sits at its mean here.

.include clock_ripple_corner.sp
.include lane_levels.sp
.include ../channel/channel_pair.sp
.include ../channel/package_supply.sp
.include clock_ripple_codes.sp

.param ripple_amplitude = 0

.lib lane_bench.sp supplies
.lib lane_bench.sp clock_path
.lib clock_ripple_bench.sp sources
.lib clock_ripple_bench.sp loads

* The slicers' SR latches are bistable with the clock low.
.nodeset v(se)=0 v(seb)=0.6 v(so)=0 v(sob)=0.6

.control
set num_threads=1
op
wrnodev clock_ripple_op.txt
let supply_current = -i(vrx)
let package_r = @r.xpkg.rpkg[resistance]
let package_l = @l.xpkg.lpkg[inductance]
let decap_r = @r.xdecap.rdamp[resistance]
let decap_c = @c.xdecap.cdecap[capacitance]
echo "supply_current = $&supply_current"
echo "package_r = $&package_r"
echo "package_l = $&package_l"
echo "decap_r = $&decap_r"
echo "decap_c = $&decap_c"
echo deck_done
.endc
.end
