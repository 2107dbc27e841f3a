interp_codes: lane clock stepped through all 64 codes and the wrap
* ----------------------------------------------------------------------------
* interp_codes.sp  interpolator code sweep from the far spine tap
* ----------------------------------------------------------------------------
* Run from the bench's run folder, which holds the corner's header and cells
* and the far tap's sources.
.include header.spice
.include cells.spice
.include lane_levels.sp
.include tap_sources.sp
.include code_sources.sp

.param vddrx = {vdd}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vrx      vrx    0  {vddrx}
Xbias    nbias  vrx  0  bias

* ----------------------------------------------------------------------------
* Far spine tap
* ----------------------------------------------------------------------------
* One settled period of the far tap, repeated, behind the 150 ohm that its
* Thevenin waveform was taken with.
Rs_ip  s_ip  ip  150
Rs_in  s_in  in  150
Rs_qp  s_qp  qp  150
Rs_qn  s_qn  qn  150

* ----------------------------------------------------------------------------
* Code counter
* ----------------------------------------------------------------------------
* code_sources.sp holds the counter's sources s_c0 to s_c5 and s_mark. The
* read windows hold codes 0 to 63 and then code 0 again, reached from code 63,
* and each ends where s_mark crosses mid-rail.
Xb_c0  0 vrx s_c0 c0 BUFx2_ASAP7_75t_R
Xb_c1  0 vrx s_c1 c1 BUFx2_ASAP7_75t_R
Xb_c2  0 vrx s_c2 c2 BUFx2_ASAP7_75t_R
Xb_c3  0 vrx s_c3 c3 BUFx2_ASAP7_75t_R
Xb_c4  0 vrx s_c4 c4 BUFx2_ASAP7_75t_R
Xb_c5  0 vrx s_c5 c5 BUFx2_ASAP7_75t_R

* static inputs
Vs_low   s_low   0  0
Vs_high  s_high  0  {vddrx}
Xb_low   0 vrx s_low  low   BUFx2_ASAP7_75t_R
Xb_high  0 vrx s_high high  BUFx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Lane clock and its loads
* ----------------------------------------------------------------------------
Xrxc  ip in qp qn c0 c1 c2 c3 c4 c5 clk clkb nbias vrx vrx 0 rx_lane_clock

* slicer and divider clock pins
Vslp  vslp  0  {vddrx*0.75+0.02}
Vsln  vsln  0  {vddrx*0.75}
Xse   vslp vsln clk  low low low low low high se seb vrx 0 rx_slicer
Xso   vslp vsln clkb low low low low low high so sob vrx 0 rx_slicer
Xdv   clk high d2 d2b d4 d4b vrx 0 rx_divider
Cw_d2   d2   0  {0.15f*wire_scale*cscale}
Cw_d2b  d2b  0  {0.15f*wire_scale*cscale}
Cw_d4   d4   0  {0.15f*wire_scale*cscale}
Cw_d4b  d4b  0  {0.15f*wire_scale*cscale}
Cw_se   se   0  {0.15f*wire_scale*cscale}
Cw_so   so   0  {0.15f*wire_scale*cscale}

* The slicers' SR latches are bistable with the clock low. At ff the
* transient's operating point stopped at the bias block's beta multiplier
* unless it starts near its own state.
.nodeset v(se)=0 v(seb)=0.6 v(so)=0 v(sob)=0.6
.nodeset v(xbias.n1)=0.164 v(xbias.pg)=0.485

.control
set num_threads=1
tran 1p 19n 0 2p

* ----------------------------------------------------------------------------
* Waveforms of the read windows
* ----------------------------------------------------------------------------
* interp_steps takes each window's read edge from these, at half of v(vrx).
set wr_singlescale
set wr_vecnames
wrdata codes_wave.txt v(clk) v(s_mark) v(vrx)
echo deck_done
.endc
.end
