lane_data_op: operating point of the lane's data path
* ----------------------------------------------------------------------------
* lane_data_op.sp  data path operating point for the lane's start
* ----------------------------------------------------------------------------
* Transmitter, channel and receiver data path, with bench clocks at the
* slicers. Run from the lane's run folder.

.include lane_corner.sp
.include lane_levels.sp
.include ../channel/channel_data.sp
.include ../channel/package_supply.sp

.include lane_sources.sp
.include lane_codes.sp
.param ripple_amplitude = 0

.lib lane_bench.sp supplies
.lib lane_bench.sp clocks
.lib lane_bench.sp codes
.lib lane_bench.sp transmitter
.lib lane_bench.sp receiver

* bench clocks at the slicers and the bias block
* Both slicers are held in precharge. A StrongARM that evaluates at DC is a
* latch resting near its metastable balance, and with one slicer evaluating
* Newton failed at ss.
Vs_bench_clk  s_bench_clk  0 0
Vs_bench_clkb s_bench_clkb 0 0
Xb_bench_clk  0 vbench s_bench_clk  clk  BUFx4_ASAP7_75t_R
Xb_bench_clkb 0 vbench s_bench_clkb clkb BUFx4_ASAP7_75t_R
Xbias nbias vrx_bias 0 bias

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The SR latches behind the slicers are bistable while their clock is low,
* so a nodeset starts them in one state. At ff Newton ended on NaN from zero
* unless the bias block's beta multiplier also starts near its own state.
* The serializer, divider and demux hold further bistable states, and which
* gmin stepping factor reaches the solution changes with corner and codes, so
* lane.sh tries a short list of factors (lane_op_options.sp).
.nodeset v(xrxd.even)=0 v(xrxd.evenb)={vddrx} v(xrxd.odd)=0 v(xrxd.oddb)={vddrx}
.nodeset v(xbias.n1)=0.164 v(xbias.pg)=0.485
.include lane_op_options.sp

.control
set num_threads=1
* ngspice falls back to a transient operating point after source stepping.
* With its default steps it stopped at the package node, and with 2 ps steps
* over 4 ns the package supply had not settled. It is cut to two steps, and
* lane.sh counts an attempt that reached it as failed.
optran 1 1 1 1p 2p 0
op
wrnodev lane_data_op.txt
let supply_current = -i(vrx)
echo "supply_current = $&supply_current"
echo deck_done
.endc
.end
