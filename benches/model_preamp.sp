model_preamp: preamp DC transfer and small-signal step, both slicers as load
* ----------------------------------------------------------------------------
* model_preamp.sp  preamp transfer from (pad - ref) to its outputs
* ----------------------------------------------------------------------------

* models, cells and levels
.include model_setup.inc

* ----------------------------------------------------------------------------
* Supplies, pad and reference
* ----------------------------------------------------------------------------
* The pad is forced, since the pulse runs already carry its own loading. The
* step lasts 2 ps and is taken from its middle, at 100 ps.
Vrx      vddrx_die 0  {vddrx}
Vbench   vbench    0  {vddrx}
Vcm      pcm       0  {vddrx/2}
Vin      rxpad     pcm  dc 0 pwl(0 -5m 99p -5m 101p 5m)
Xpad     rxpad vddrx_die 0 pad_esd
Xterm    rxpad ref vddrx_die 0 rx_term

* ----------------------------------------------------------------------------
* Preamp and slicers
* ----------------------------------------------------------------------------
* The slicers' clock is held low, so they stay in reset and their inputs do
* not kick back into the step.
Xbias    nbias vddrx_die 0 bias
Xpre     rxpad ref prep pren nbias vddrx_die 0 rx_preamp
Vs_low   s_low  0  0
Vs_high  s_high 0  {vddrx}
Xb_clk   0 vbench s_low  clk   BUFx2_ASAP7_75t_R
Xb_trim0 0 vbench s_low  trim0 BUFx2_ASAP7_75t_R
Xb_trim5 0 vbench s_high trim5 BUFx2_ASAP7_75t_R
Xeven    prep pren clk trim0 trim0 trim0 trim0 trim0 trim5 even evenb vddrx_die 0 rx_slicer
Xodd     prep pren clk trim0 trim0 trim0 trim0 trim0 trim5 odd  oddb  vddrx_die 0 rx_slicer
Cw_ref   ref  0 {0.15f*wire_scale*cscale}
Cw_prep  prep 0 {0.15f*wire_scale*cscale}
Cw_pren  pren 0 {0.15f*wire_scale*cscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin -0.31 0.31 0.002
wrdata model_preamp_dc.txt v(rxpad) v(ref) v(prep) v(pren)
tran 0.5p 600p 0 1p
wrdata model_preamp_step.txt v(prep) v(pren)
echo deck_done
.endc
.end
