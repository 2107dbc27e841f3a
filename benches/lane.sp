lane: whole transistor lane, PRBS7 through the package channel
* ----------------------------------------------------------------------------
* lane.sp  whole transistor lane with neighbours and ripple
* ----------------------------------------------------------------------------
* Run from the run folder, which holds the files that the lane script
* writes (lane_corner, lane_sources, lane_codes, lane_run, lane_start).
* ngspice looks for an include in the working folder before the deck's own
* folder, so no other include of this deck may be written there.

.include lane_corner.sp
.include lane_levels.sp
.include ../channel/channel_data.sp
.include ../channel/channel_pair.sp
.include ../channel/package_supply.sp

.include lane_sources.sp
.include lane_codes.sp
.include lane_run.sp

* ----------------------------------------------------------------------------
* Lane
* ----------------------------------------------------------------------------
.lib lane_bench.sp supplies
.lib lane_bench.sp clocks
.lib lane_bench.sp codes
.lib lane_bench.sp transmitter
.lib lane_bench.sp clock_path
.lib lane_bench.sp receiver

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* The lane's own operating point does not converge at every corner, so the
* transient starts (uic) from the block operating points in lane_start.sp.
* The package inductor starts with the blocks' supply current, because from
* zero the die supply dips 30 mV and rings while the lane starts.
.include lane_start.sp
.csparam supply_current = {lane_supply_current}
* With the bench clocks from sines, most steps sit at the ceiling. A ceiling
* of 4, 5 or 10 ps stopped the ff lane with "timestep too small" at n_clk5,
* the middle node of the tx_clk5 inverter pair, and so did 10 ps with gear,
* with itl4 40 or with a wire load on the bench clock nets. Looser reltol,
* vntol, chgtol or trtol stopped the lane at tt, so the ceiling is 3 ps.
.tran 1p {lane_stop} 0 3p uic

.save v(rxpad) v(xrxd.ref) v(prep) v(pren) v(clk) v(clkb) v(rx_clk1p25)
+ v(rx0) v(rx1) v(rx2) v(rx3) v(rx4) v(rx5) v(rx6) v(rx7)
+ v(vddrx_die) v(vddtx)
+ i(vm_ser) i(vm_drv) i(vm_txc) i(vm_term) i(vm_pre) i(vm_slc) i(vm_div)
+ i(vm_dmx) i(vm_pi) i(vm_c2c) i(vm_ckrx) i(vm_ckbuf) i(vm_bias)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @l.xpkg.lpkg[ic] = supply_current
run
wrdata lane_wave.txt v(rxpad) v(xrxd.ref) v(prep) v(pren) v(clk) v(clkb) v(rx_clk1p25)
+ v(rx0) v(rx1) v(rx2) v(rx3) v(rx4) v(rx5) v(rx6) v(rx7)
+ v(vddrx_die) v(vddtx)
+ i(vm_ser) i(vm_drv) i(vm_txc) i(vm_term) i(vm_pre) i(vm_slc) i(vm_div)
+ i(vm_dmx) i(vm_pi) i(vm_c2c) i(vm_ckrx) i(vm_ckbuf) i(vm_bias)
echo deck_done
.endc
.end
