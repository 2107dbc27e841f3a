return_loss: data-pad return loss of the transmit and receive pads, 10 MHz to 5 GHz
* ----------------------------------------------------------------------------
* return_loss.sp  data-pad return loss against 50 ohm
* ----------------------------------------------------------------------------
* Each pad faces its own port, an AC source of 1 V behind the 50 ohm of the
* channel's trace, so S11 = 2 v(pad)/v(port) - 1. The port's DC level is the
* far end's Thevenin level, vddrx/2, which puts every pad at its operating
* point in the lane. The port resistors are the reference impedance and do
* not follow rscale.

.param vddtx = {vdd}
.param vddrx = {vdd}
.param rport = 50

* ----------------------------------------------------------------------------
* Supplies and static levels
* ----------------------------------------------------------------------------

Vtx      vdd_tx  0  {vddtx}
Vrx      vdd_rx  0  {vddrx}
Vs_low   s_low   0  0
Vs_high  s_high  0  {vddtx}
Vs_rxlow s_rxlow 0  0
Vs_rxhi  s_rxhi  0  {vddrx}
* Each static input is driven from these levels through 100 ohm of bench
* source impedance, as a logic output would hold it.

* ----------------------------------------------------------------------------
* Transmit pad, data high
* ----------------------------------------------------------------------------

Rb_dhi   s_high  din_hi   100
Rb_ihi   s_low   idle_hi  100
Xdrv_hi  din_hi idle_hi pad_tx_high vdd_tx 0 tx_driver
Xesd_hi  pad_tx_high vdd_tx 0 pad_esd
Vp_hi    port_tx_high 0  dc {vddrx/2} ac 1
Rp_hi    port_tx_high pad_tx_high {rport}

* ----------------------------------------------------------------------------
* Transmit pad, data low
* ----------------------------------------------------------------------------

Rb_dlo   s_low   din_lo   100
Rb_ilo   s_low   idle_lo  100
Xdrv_lo  din_lo idle_lo pad_tx_low vdd_tx 0 tx_driver
Xesd_lo  pad_tx_low vdd_tx 0 pad_esd
Vp_lo    port_tx_low 0  dc {vddrx/2} ac 1
Rp_lo    port_tx_low pad_tx_low {rport}

* ----------------------------------------------------------------------------
* Receive pad
* ----------------------------------------------------------------------------
* The pad net carries what the receive lane hangs on it: pad_esd, rx_term and
* the preamp input, with both slicers loading the preamp at mid trim. Both
* slicer clocks are held low. The slicers reach the pad only through the
* preamp's input capacitance, which their clock phase moves by less than
* 0.2 fF.

Xesd_rx  pad_rx vdd_rx 0 pad_esd
Xterm    pad_rx ref vdd_rx 0 rx_term
Xbias    nbias vdd_rx 0 bias
Xpre     pad_rx ref prep pren nbias vdd_rx 0 rx_preamp
Rb_clk   s_rxlow clk      100
Rb_trim0 s_rxlow trim0    100
Rb_trim5 s_rxhi  trim5    100
Xeven    prep pren clk trim0 trim0 trim0 trim0 trim0 trim5 even evenb vdd_rx 0 rx_slicer
Xodd     prep pren clk trim0 trim0 trim0 trim0 trim0 trim5 odd  oddb  vdd_rx 0 rx_slicer
Cw_ref   ref  0 {0.15f*wire_scale*cscale}
Cw_prep  prep 0 {0.15f*wire_scale*cscale}
Cw_pren  pren 0 {0.15f*wire_scale*cscale}
Vp_rx    port_rx 0  dc {vddrx/2} ac 1
Rp_rx    port_rx pad_rx {rport}

.control
set num_threads=1

* operating point
op
let pad_tx_high_v = v(pad_tx_high)
let pad_tx_low_v  = v(pad_tx_low)
let pad_rx_v      = v(pad_rx)
let ref_v         = v(ref)
print pad_tx_high_v pad_tx_low_v pad_rx_v ref_v

* reflection at each pad
ac lin 500 1e7 5e9
let gamma_tx_high = 2*v(pad_tx_high)/v(port_tx_high) - 1
let gamma_tx_low  = 2*v(pad_tx_low)/v(port_tx_low) - 1
let gamma_rx      = 2*v(pad_rx)/v(port_rx) - 1
let db_tx_high = db(gamma_tx_high)
let db_tx_low  = db(gamma_tx_low)
let db_rx      = db(gamma_rx)
meas ac s11_tx_high_db max db_tx_high from=1e7 to=5e9
meas ac s11_tx_low_db  max db_tx_low  from=1e7 to=5e9
meas ac s11_rx_db      max db_rx      from=1e7 to=5e9
meas ac f_tx_high      max_at db_tx_high from=1e7 to=5e9
meas ac f_tx_low       max_at db_tx_low  from=1e7 to=5e9
meas ac f_rx           max_at db_rx      from=1e7 to=5e9
let worst_tx_high_ghz = f_tx_high*1e-9
let worst_tx_low_ghz  = f_tx_low*1e-9
let worst_rx_ghz      = f_rx*1e-9

* worse of the three cases
let s11_db = s11_tx_high_db
let worst_ghz = worst_tx_high_ghz
if s11_tx_low_db > s11_db
  let s11_db = s11_tx_low_db
  let worst_ghz = worst_tx_low_ghz
end
if s11_rx_db > s11_db
  let s11_db = s11_rx_db
  let worst_ghz = worst_rx_ghz
end
print worst_tx_high_ghz worst_tx_low_ghz worst_rx_ghz
print s11_db worst_ghz
.endc
.end
