model_clock: lane clock stepping every interpolator code, driven by the spine's own waveforms
* ----------------------------------------------------------------------------
* model_clock.sp  interpolator code phases, supply ripple, slicer delay
* ----------------------------------------------------------------------------

* models, cells and levels, then the spine sources, codes, supply, probe
* sources, stop time and nodesets
.include model_setup.inc
.include model_clock_run.inc

* ----------------------------------------------------------------------------
* Spine far tap
* ----------------------------------------------------------------------------
* One settled period of the far-tap clocks from the whole clock path run,
* held at its mean until the first edge and repeated after it, drives the
* lane through the spine's estimated source resistance. It follows the die
* supply as the whole run's taps did, once the ripple starts after the sweep.
Rs_ip  s_ip  ip  150
Rs_in  s_in  in  150
Rs_qp  s_qp  qp  150
Rs_qn  s_qn  qn  150

* ----------------------------------------------------------------------------
* Bias, codes and static levels
* ----------------------------------------------------------------------------
Vbench   vbench  0  {vddrx}
Xbias    nbias vddrx_die 0 bias
Xb_pi0   0 vbench s_pi0  pi0     BUFx2_ASAP7_75t_R
Xb_pi1   0 vbench s_pi1  pi1     BUFx2_ASAP7_75t_R
Xb_pi2   0 vbench s_pi2  pi2     BUFx2_ASAP7_75t_R
Xb_pi3   0 vbench s_pi3  pi3     BUFx2_ASAP7_75t_R
Xb_pi4   0 vbench s_pi4  pi4     BUFx2_ASAP7_75t_R
Xb_pi5   0 vbench s_pi5  pi5     BUFx2_ASAP7_75t_R
Vs_low   s_low   0  0
Vs_high  s_high  0  {vddrx}
Xb_trim0 0 vbench s_low  trim0   BUFx2_ASAP7_75t_R
Xb_trim5 0 vbench s_high trim5   BUFx2_ASAP7_75t_R
Xb_rst   0 vbench s_high rst_n   BUFx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Lane clock and its loads
* ----------------------------------------------------------------------------
* Same loads as the whole clock path run: slicers, divider and the demux's
* even retiming latch.
Xrxc    ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 clk clkb nbias vddrx_die vddrx_die 0 rx_lane_clock
Xpad    rxpad vddrx_die 0 pad_esd
Xterm   rxpad ref vddrx_die 0 rx_term
Xpre    rxpad ref prep pren nbias vddrx_die 0 rx_preamp
Xeven   prep pren clk  trim0 trim0 trim0 trim0 trim0 trim5 even evenb vddrx_die 0 rx_slicer
Xodd    prep pren clkb trim0 trim0 trim0 trim0 trim0 trim5 odd  oddb  vddrx_die 0 rx_slicer
Xdiv    clk rst_n div2 div2b div4 div4b vddrx_die 0 rx_divider
Xlat    clk even evr vddrx_die 0 rx_demux_latch
Cw_ip   ip    0 {0.15f*wire_scale*cscale}
Cw_in   in    0 {0.15f*wire_scale*cscale}
Cw_qp   qp    0 {0.15f*wire_scale*cscale}
Cw_qn   qn    0 {0.15f*wire_scale*cscale}
Cw_ref  ref   0 {0.15f*wire_scale*cscale}
Cw_prep prep  0 {0.15f*wire_scale*cscale}
Cw_pren pren  0 {0.15f*wire_scale*cscale}
Cw_even even  0 {0.15f*wire_scale*cscale}
Cw_evnb evenb 0 {0.15f*wire_scale*cscale}
Cw_odd  odd   0 {0.15f*wire_scale*cscale}
Cw_oddb oddb  0 {0.15f*wire_scale*cscale}
Cw_div2 div2  0 {0.15f*wire_scale*cscale}
Cw_div4 div4  0 {0.15f*wire_scale*cscale}
Cw_evr  evr   0 {0.15f*wire_scale*cscale}

* ----------------------------------------------------------------------------
* Slicer delay probe
* ----------------------------------------------------------------------------
* A square wave at the pad (s_pad, from the run include), its half period a
* little longer than half the clock period, walks its edges across both
* slicers' sampling instants.
Rs_pad  s_pad  rxpad  50

* At ff the run stopped just after a code change, where Newton gave NaN at
* every node and no step converged ("trouble with node ip", the deck's first
* free node): at 3.17 ns with a 2.5 ps ceiling, 3.98 ns with 3 ps and
* 11.03 ns with gear. A 2 ps ceiling runs through at every corner.
.tran 1p {t_stop} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata model_clock_wave.txt v(clk) v(clkb) v(ip) v(in) v(prep) v(pren) v(even) v(odd) v(vddrx_die)
echo deck_done
.endc
.end
