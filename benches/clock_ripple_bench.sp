* ----------------------------------------------------------------------------
* clock_ripple_bench.sp  bench sections of the clock ripple decks
* ----------------------------------------------------------------------------
* Each deck takes a section with .lib clock_ripple_bench.sp NAME. The run
* folder's codes file holds the interpolator code sources s_c0 to s_c5.

* ----------------------------------------------------------------------------
* Bench clocks, codes and static levels
* ----------------------------------------------------------------------------
* Both sides of each forwarded pair sit low until their first edge, so the
* operating point has no differential input anywhere on the path and the
* coupling capacitors of clk_c2c start at their running charge. I crosses
* mid-swing at 200 ps, Q 50 ps later, and each n side runs half a period
* behind its p side.
.lib sources
Vs_ckip  s_ckip  0  pulse(0 {vddtx} 190p 20p 20p 80p 200p)
Vs_ckin  s_ckin  0  pulse(0 {vddtx} 290p 20p 20p 80p 200p)
Vs_ckqp  s_ckqp  0  pulse(0 {vddtx} 240p 20p 20p 80p 200p)
Vs_ckqn  s_ckqn  0  pulse(0 {vddtx} 340p 20p 20p 80p 200p)
Xb_ckip  0 vbench s_ckip ckip BUFx4_ASAP7_75t_R
Xb_ckin  0 vbench s_ckin ckin BUFx4_ASAP7_75t_R
Xb_ckqp  0 vbench s_ckqp ckqp BUFx4_ASAP7_75t_R
Xb_ckqn  0 vbench s_ckqn ckqn BUFx4_ASAP7_75t_R

* interpolator code
Xb_pi0   0 vbench s_c0 pi0 BUFx2_ASAP7_75t_R
Xb_pi1   0 vbench s_c1 pi1 BUFx2_ASAP7_75t_R
Xb_pi2   0 vbench s_c2 pi2 BUFx2_ASAP7_75t_R
Xb_pi3   0 vbench s_c3 pi3 BUFx2_ASAP7_75t_R
Xb_pi4   0 vbench s_c4 pi4 BUFx2_ASAP7_75t_R
Xb_pi5   0 vbench s_c5 pi5 BUFx2_ASAP7_75t_R

* idle, trims at mid code, divider out of reset
Vs_low   s_low   0  0
Vs_high  s_high  0  {vddtx}
Xb_idle  0 vbench s_low  tx_idle BUFx2_ASAP7_75t_R
Xb_low   0 vbench s_low  low     BUFx2_ASAP7_75t_R
Xb_high  0 vbench s_high high    BUFx2_ASAP7_75t_R
.endl sources

* ----------------------------------------------------------------------------
* Slicer clock loads
* ----------------------------------------------------------------------------
* Every pin that the lane clock drives: both slicers, the divider and the
* demux's even retiming latch. The slicers hold a fixed 20 mV input near the
* preamp's output common mode, so each decides the same way every cycle.
.lib loads
Vslp     vslp  0  {vddrx*0.75+0.02}
Vsln     vsln  0  {vddrx*0.75}
Xse      vslp vsln clk  low low low low low high se seb vrx_slc 0 rx_slicer
Xso      vslp vsln clkb low low low low low high so sob vrx_slc 0 rx_slicer
Xdv      clk high d2 d2b d4 d4b vrx_div 0 rx_divider
Xlat     clk se evr vrx_dmx 0 rx_demux_latch
Cw_se    se    0  {0.15f*wire_scale*cscale}
Cw_seb   seb   0  {0.15f*wire_scale*cscale}
Cw_so    so    0  {0.15f*wire_scale*cscale}
Cw_sob   sob   0  {0.15f*wire_scale*cscale}
Cw_d2    d2    0  {0.15f*wire_scale*cscale}
Cw_d2b   d2b   0  {0.15f*wire_scale*cscale}
Cw_d4    d4    0  {0.15f*wire_scale*cscale}
Cw_d4b   d4b   0  {0.15f*wire_scale*cscale}
Cw_evr   evr   0  {0.15f*wire_scale*cscale}
.endl loads
