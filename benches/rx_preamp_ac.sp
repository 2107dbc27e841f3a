rx_preamp_ac: preamp gain, bandwidth, input capacitance, headroom and power
* ----------------------------------------------------------------------------
* rx_preamp_ac.sp  preamp small-signal and bias figures
* ----------------------------------------------------------------------------
* The preamp drives both real slicers at mid trim with their clocks held at
* a DC level. A StrongARM's input capacitance depends on its phase, so the
* bench holds three copies: both slicers in reset (clock low), both latched
* (clock high), and the lane's own state, one of each. The judged figures are
* the worst of the three.
*
* With balanced inputs a latched slicer also has a metastable operating
* point, and the operating point search lands on it, because no nodeset can
* reach a node inside a cell. The reset phase is therefore read from an AC
* run, and the latched and lane phases from a 10 mV input step once the
* slicers have latched in a transient. The step run of the reset phase checks
* the step readings against the AC run.

.param vddrx = {vdd}

* ----------------------------------------------------------------------------
* Preamp with its termination, bias and slicers
* ----------------------------------------------------------------------------
* The pad is forced by an ideal source, so the input capacitance is read as
* the current through vsense into the preamp input alone.

.subckt preamp_load pad outp outn s_even s_odd vdd_amp vdd
Xterm    pad   ref  vdd  0  rx_term
Vsense   pad   inp  0
Xbias    nbias vdd  0  bias
Xamp     inp   ref  outp outn nbias vdd_amp 0 rx_preamp

* static clocks and mid trim, each through 100 ohm of bench source impedance
Vs_low   s_low  0 0
Vs_high  s_high 0 {vddrx}
Rb_ckev  s_even  clk_even 100
Rb_ckod  s_odd   clk_odd  100
Rb_trim0 s_low   trim0    100
Rb_trim5 s_high  trim5    100

Xeven    outp outn clk_even trim0 trim0 trim0 trim0 trim0 trim5 even evenb vdd 0 rx_slicer
Xodd     outp outn clk_odd  trim0 trim0 trim0 trim0 trim0 trim5 odd  oddb  vdd 0 rx_slicer

Cw_ref   ref  0 {0.15f*wire_scale*cscale}
Cw_outp  outp 0 {0.15f*wire_scale*cscale}
Cw_outn  outn 0 {0.15f*wire_scale*cscale}
.ends preamp_load

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* In the transient the pad jumps 10 mV high at the start, so that every
* latch decides the same way when the clocks rise at 20 ps. The pad returns
* to balance at 110 ps and steps by 10 mV at 200 ps. The operating point and
* the AC run see the DC values, balanced inputs and every clock low.

Vdd      vdd      0  {vddrx}
Vamp_rst vamp_rst 0  {vddrx}
Vamp_lat vamp_lat 0  {vddrx}
Vamp_ln  vamp_ln  0  {vddrx}
Vclk_lo  clk_lo   0  0
Vclk_hi  clk_hi   0  dc 0 pwl(0 0 20p 0 30p {vddrx})
Vcm      pcm      0  {vddrx/2}

Vin_rst  pad_rst  pcm  dc 0 ac 1 pwl(0 10m 100p 10m 110p 0 200p 0 200.5p 10m)
Vin_lat  pad_lat  pcm  dc 0 ac 1 pwl(0 10m 100p 10m 110p 0 200p 0 200.5p 10m)
Vin_ln   pad_ln   pcm  dc 0 ac 1 pwl(0 10m 100p 10m 110p 0 200p 0 200.5p 10m)

* ----------------------------------------------------------------------------
* Three clock phases
* ----------------------------------------------------------------------------

Xreset   pad_rst outp_rst outn_rst clk_lo clk_lo vamp_rst vdd preamp_load
Xlatch   pad_lat outp_lat outn_lat clk_hi clk_hi vamp_lat vdd preamp_load
Xlane    pad_ln  outp_ln  outn_ln  clk_hi clk_lo vamp_ln  vdd preamp_load

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point, every slicer in reset
* ----------------------------------------------------------------------------
* The slicers load the preamp with gates only, so the clock phase leaves its
* bias where the reset phase puts it.
op
let power_mw = -i(vamp_rst)*vdd*1e3
let tail_headroom_mv = (v(xreset.xamp.tail) - @n.xreset.xamp.nmtail[vdssat])*1e3
let tail_current_ua = @n.xreset.xamp.nmtail[ids]*1e6
let tail_v = v(xreset.xamp.tail)
let out_cm_v = (v(outp_rst) + v(outn_rst))/2
let nbias_v = v(xreset.nbias)
let ref_v = v(xreset.ref)
print power_mw tail_headroom_mv tail_current_ua out_cm_v nbias_v ref_v

* ----------------------------------------------------------------------------
* Large-signal swing at the DC pad levels
* ----------------------------------------------------------------------------
dc vin_rst -0.175 0.175 0.0875
let outdiff = v(outp_rst) - v(outn_rst)
meas dc out_lo find outdiff at=-0.175
meas dc out_hi find outdiff at=0.175
let swing_mvppd = (out_hi - out_lo)*1e3
print swing_mvppd

* ----------------------------------------------------------------------------
* Reset phase, AC
* ----------------------------------------------------------------------------
ac dec 40 1e7 1e12
let h_rst = mag(v(outp_rst) - v(outn_rst))
let c_rst = imag(i(v.xreset.vsense))/(2*pi*frequency)
meas ac gain_reset find h_rst at=1e8
let edge_rst = gain_reset/sqrt(2)
meas ac bw_reset when h_rst=edge_rst fall=1
meas ac cin_reset find c_rst at=1e9
let bandwidth_reset_ghz = bw_reset*1e-9
let input_cap_reset_ff = cin_reset*1e15
print bandwidth_reset_ghz input_cap_reset_ff

* ----------------------------------------------------------------------------
* Every phase, 10 mV input step
* ----------------------------------------------------------------------------
* The rise time gives the bandwidth as 0.35/t(10-90), exact for one pole.
* The input capacitance is the charge into the preamp input over 100 ps,
* less the standing gate leakage, divided by the step.
tran 0.5p 320p

* each latched slicer must have settled, each reset one precharged
let split_latch_even_mv = abs(v(xlatch.xeven.outp) - v(xlatch.xeven.outn))*1e3
let split_latch_odd_mv  = abs(v(xlatch.xodd.outp)  - v(xlatch.xodd.outn))*1e3
let split_lane_even_mv  = abs(v(xlane.xeven.outp)  - v(xlane.xeven.outn))*1e3
let low_lane_odd_mv     = vdd*1e3 - 1e3*(v(xlane.xodd.outp) + v(xlane.xodd.outn))/2
let low_reset_mv        = vdd*1e3 - 1e3*(v(xreset.xeven.outp) + v(xreset.xeven.outn))/2
meas tran latch_even_mv find split_latch_even_mv at=199p
meas tran latch_odd_mv  find split_latch_odd_mv  at=199p
meas tran lane_even_mv  find split_lane_even_mv  at=199p
meas tran lane_odd_mv   find low_lane_odd_mv     at=199p
meas tran reset_mv      find low_reset_mv        at=199p
let settled = (latch_even_mv gt 0.8*vdd*1e3) and (latch_odd_mv gt 0.8*vdd*1e3) and (lane_even_mv gt 0.8*vdd*1e3)
let precharged = (lane_odd_mv lt 0.05*vdd*1e3) and (reset_mv lt 0.05*vdd*1e3)
if settled = 0
  echo error: a latched slicer has not settled before the step
  quit 1
end
if precharged = 0
  echo error: a slicer in reset is not precharged
  quit 1
end

* tail node in the latched phase against the operating point
meas tran tail_latch_v find v(xlatch.xamp.tail) at=199p
let tail_shift_mv = (tail_latch_v - op1.tail_v)*1e3
print tail_shift_mv

let d_rst = v(outp_rst) - v(outn_rst)
let d_lat = v(outp_lat) - v(outn_lat)
let d_ln  = v(outp_ln)  - v(outn_ln)
meas tran d0_rst find d_rst at=199p
meas tran d0_lat find d_lat at=199p
meas tran d0_ln  find d_ln  at=199p
meas tran d1_rst find d_rst at=320p
meas tran d1_lat find d_lat at=320p
meas tran d1_ln  find d_ln  at=320p
let gain_reset_step = (d1_rst - d0_rst)/10m
let gain_latch      = (d1_lat - d0_lat)/10m
let gain_lane       = (d1_ln  - d0_ln)/10m
print gain_reset_step gain_latch gain_lane

let lo_rst = d0_rst + 0.1*(d1_rst - d0_rst)
let hi_rst = d0_rst + 0.9*(d1_rst - d0_rst)
let lo_lat = d0_lat + 0.1*(d1_lat - d0_lat)
let hi_lat = d0_lat + 0.9*(d1_lat - d0_lat)
let lo_ln  = d0_ln  + 0.1*(d1_ln  - d0_ln)
let hi_ln  = d0_ln  + 0.9*(d1_ln  - d0_ln)
meas tran t10_rst when d_rst=lo_rst cross=1 from=199p
meas tran t90_rst when d_rst=hi_rst cross=1 from=199p
meas tran t10_lat when d_lat=lo_lat cross=1 from=199p
meas tran t90_lat when d_lat=hi_lat cross=1 from=199p
meas tran t10_ln  when d_ln=lo_ln   cross=1 from=199p
meas tran t90_ln  when d_ln=hi_ln   cross=1 from=199p
let bandwidth_reset_step_ghz = 0.35/(t90_rst - t10_rst)*1e-9
let bandwidth_latch_ghz      = 0.35/(t90_lat - t10_lat)*1e-9
let bandwidth_lane_ghz       = 0.35/(t90_ln  - t10_ln)*1e-9
print bandwidth_reset_step_ghz bandwidth_latch_ghz bandwidth_lane_ghz

meas tran q_rst integ i(v.xreset.vsense) from=199p to=299p
meas tran q_lat integ i(v.xlatch.vsense) from=199p to=299p
meas tran q_ln  integ i(v.xlane.vsense)  from=199p to=299p
meas tran i0_rst find i(v.xreset.vsense) at=199p
meas tran i0_lat find i(v.xlatch.vsense) at=199p
meas tran i0_ln  find i(v.xlane.vsense)  at=199p
let input_cap_reset_step_ff = (q_rst - i0_rst*100p)/10m*1e15
let input_cap_latch_ff      = (q_lat - i0_lat*100p)/10m*1e15
let input_cap_lane_ff       = (q_ln  - i0_ln*100p)/10m*1e15
print input_cap_reset_step_ff input_cap_latch_ff input_cap_lane_ff

* ----------------------------------------------------------------------------
* Worst of the three phases
* ----------------------------------------------------------------------------
let gain = ac1.gain_reset
if gain_latch < gain
  let gain = gain_latch
end
if gain_lane < gain
  let gain = gain_lane
end
let bandwidth_ghz = ac1.bandwidth_reset_ghz
if bandwidth_latch_ghz < bandwidth_ghz
  let bandwidth_ghz = bandwidth_latch_ghz
end
if bandwidth_lane_ghz < bandwidth_ghz
  let bandwidth_ghz = bandwidth_lane_ghz
end
let input_cap_ff = ac1.input_cap_reset_ff
if input_cap_latch_ff > input_cap_ff
  let input_cap_ff = input_cap_latch_ff
end
if input_cap_lane_ff > input_cap_ff
  let input_cap_ff = input_cap_lane_ff
end
print gain bandwidth_ghz input_cap_ff
.endc
.end
