clock_ripple: forwarded clock path to the slicer clock with 510 MHz receiver supply ripple
* ----------------------------------------------------------------------------
* clock_ripple.sp  slicer clock edges under receiver supply ripple
* ----------------------------------------------------------------------------
* Run from a run folder that holds the corner, codes, run and start files
* written by the clock ripple script.

.include clock_ripple_corner.sp
.include lane_levels.sp
.include ../channel/channel_pair.sp
.include ../channel/package_supply.sp
.include clock_ripple_codes.sp
.include clock_ripple_run.sp

.lib lane_bench.sp supplies
.lib lane_bench.sp clock_path
.lib clock_ripple_bench.sp sources
.lib clock_ripple_bench.sp loads

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* The run starts (uic) from the operating point with the package inductor
* current and the die and decap nodes set to their 510 MHz steady state, so
* the package does not ring when the ripple source starts.
.include clock_ripple_start.sp
.csparam inductor_current = {inductor_current}
.tran 1p {ripple_stop} 0 {ripple_step_max} uic

.save v(clk) v(clkb) v(vddrx_die) v(ia8p) v(ia8n) v(qa8p) v(qa8n) v(xrxc.pip) v(xrxc.pin)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @l.xpkg.lpkg[ic] = inductor_current
run
wrdata clock_ripple_wave.txt v(clk) v(clkb) v(vddrx_die) v(ia8p) v(ia8n) v(qa8p) v(qa8n) v(xrxc.pip) v(xrxc.pin)
echo deck_done
.endc
.end
