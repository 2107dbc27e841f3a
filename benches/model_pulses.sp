model_pulses: victim lone one through the real transmitter, channel and termination
* ----------------------------------------------------------------------------
* model_pulses.sp  victim pulse, zero and idle levels, supply transfer
* ----------------------------------------------------------------------------

* models, cells and levels, then the run's data words and times
.include model_setup.inc
.include model_pulses_run.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The receive supply comes through the package, and its AC source gives the
* 510 MHz transfer to (pad - ref).
Vtx      vddtx      0  {vddtx}
Vbench   vbench     0  {vddtx}
Vrx      vrx_board  0  dc {vddrx} ac 1
Xpkg     vrx_board  vddrx_die package_supply
Xdecap   vddrx_die  0 decap

* ----------------------------------------------------------------------------
* Bench transmit clocks, data words and idle through kit buffers
* ----------------------------------------------------------------------------
Vs_clk5    s_clk5    0  pulse(0 {vddtx} {t_ref0-10p} 20p 20p 80p 200p)
Vs_clk2p5  s_clk2p5  0  pulse(0 {vddtx} {t_ref0-10p} 20p 20p 180p 400p)
Vs_clk1p25 s_clk1p25 0  pulse(0 {vddtx} {t_ref0-10p} 20p 20p 380p 800p)
* clocks through two equal INVx2 each, as in the lane
Xa_clk5    0 vbench s_clk5    n_clk5     INVx2_ASAP7_75t_R
Xb_clk5    0 vbench n_clk5    tx_clk5    INVx2_ASAP7_75t_R
Xa_clk2p5  0 vbench s_clk2p5  n_clk2p5   INVx2_ASAP7_75t_R
Xb_clk2p5  0 vbench n_clk2p5  tx_clk2p5  INVx2_ASAP7_75t_R
Xa_clk1p25 0 vbench s_clk1p25 n_clk1p25  INVx2_ASAP7_75t_R
Xb_clk1p25 0 vbench n_clk1p25 tx_clk1p25 INVx2_ASAP7_75t_R
.nodeset v(n_clk5)={vddtx} v(n_clk2p5)={vddtx} v(n_clk1p25)={vddtx}
Xb_d0      0 vbench s_d0 d0 BUFx2_ASAP7_75t_R
Xb_d1      0 vbench s_d1 d1 BUFx2_ASAP7_75t_R
Xb_d2      0 vbench s_d2 d2 BUFx2_ASAP7_75t_R
Xb_d3      0 vbench s_d3 d3 BUFx2_ASAP7_75t_R
Xb_d4      0 vbench s_d4 d4 BUFx2_ASAP7_75t_R
Xb_d5      0 vbench s_d5 d5 BUFx2_ASAP7_75t_R
Xb_d6      0 vbench s_d6 d6 BUFx2_ASAP7_75t_R
Xb_d7      0 vbench s_d7 d7 BUFx2_ASAP7_75t_R
Vs_idle    s_idle    0  0
Xb_idle    0 vbench s_idle tx_idle BUFx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Transmitter, channel and the neighbours' quiet sources
* ----------------------------------------------------------------------------
Xtx      d0 d1 d2 d3 d4 d5 d6 d7 tx_clk5 tx_clk2p5 tx_clk1p25 tx_idle txpad vddtx vddtx 0 tx_lane
Vs_left  s_left   0  0
Vs_right s_right  0  0
Rs_left  s_left   txpad_l 50
Rs_right s_right  txpad_r 50
Xch      txpad_l txpad txpad_r rxpad_l rxpad rxpad_r 0 channel_data skew=35p

* ----------------------------------------------------------------------------
* Receive ends
* ----------------------------------------------------------------------------
* The victim's pad carries its termination and the preamp input, the
* neighbours' their own pads and terminations.
Xnpl     rxpad_l vddrx_die 0 pad_esd
Xntl     rxpad_l nref_l vddrx_die 0 rx_term
Xnpr     rxpad_r vddrx_die 0 pad_esd
Xntr     rxpad_r nref_r vddrx_die 0 rx_term
Xpad     rxpad vddrx_die 0 pad_esd
Xterm    rxpad ref vddrx_die 0 rx_term
Xbias    nbias vddrx_die 0 bias
Xpre     rxpad ref prep pren nbias vddrx_die 0 rx_preamp
Cl_prep  prep 0 {6f*cscale}
Cl_pren  pren 0 {6f*cscale}

.tran 1p {t_stop} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transmitter idle, from its own operating point ahead of the transient
op
let idle_level = v(vddtx)
alter vs_idle dc = idle_level
op
let idle_mv = (v(rxpad) - v(ref))*1e3
print idle_mv
alter vs_idle dc = 0

* With VDDTX at 0.735 V and VDDRX at 0.665 V neither gmin nor source stepping
* finds the transient's operating point. The pseudo-transient that follows
* them must step like the circuit's edges, not by the default 100 ns.
optran 1 1 1 10p 2n 0
run
wrdata model_pulses_wave.txt v(rxpad) v(ref)

* 510 MHz transfer from the die supply to (pad - ref)
ac lin 1 510meg 510meg
let transfer = (v(rxpad) - v(ref))/v(vddrx_die)
let supply_gain = mag(transfer)
let supply_phase_deg = cph(transfer)*180/pi
print supply_gain supply_phase_deg
echo deck_done
.endc
.end
