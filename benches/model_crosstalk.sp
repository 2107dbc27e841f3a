model_crosstalk: neighbours' lone ones at the victim's receive pad
* ----------------------------------------------------------------------------
* model_crosstalk.sp  neighbour pulses through the coupled channel
* ----------------------------------------------------------------------------

* models, cells and levels, then the neighbours' sources and times
.include model_setup.inc
.include model_crosstalk_run.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vtx      vddtx      0  {vddtx}
Vbench   vbench     0  {vddtx}
Vrx      vrx_board  0  {vddrx}
Xpkg     vrx_board  vddrx_die package_supply
Xdecap   vddrx_die  0 decap

* ----------------------------------------------------------------------------
* Victim transmitter sending zeros, neighbours behind 50 ohm
* ----------------------------------------------------------------------------
* The victim's driver is held at zero through a kit buffer, which is the
* state that a run of zeros leaves it in.
Vs_low   s_low    0  0
Xb_din   0 vbench s_low din     BUFx2_ASAP7_75t_R
Xb_idle  0 vbench s_low tx_idle BUFx2_ASAP7_75t_R
Xdrv     din tx_idle txpad vddtx 0 tx_driver
Xtpad    txpad vddtx 0 pad_esd
Rs_left  s_left   txpad_l 50
Rs_right s_right  txpad_r 50
Xch      txpad_l txpad txpad_r rxpad_l rxpad rxpad_r 0 channel_data skew=35p

* ----------------------------------------------------------------------------
* Receive ends
* ----------------------------------------------------------------------------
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
run
wrdata model_crosstalk_wave.txt v(rxpad) v(ref)
echo deck_done
.endc
.end
