interp_path: shared clock path to the far spine tap, lane clock at code 0
* ----------------------------------------------------------------------------
* interp_path.sp  forwarded clock path with the lane clock at code 0
* ----------------------------------------------------------------------------
* Run from the bench's run folder, which holds the corner's header and cells.
.include header.spice
.include cells.spice
.include lane_levels.sp
.include ../channel/channel_pair.sp

.param vddtx = {vdd}
.param vddrx = {vdd}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vtx      vtx    0  {vddtx}
Vrx      vrx    0  {vddrx}
Xbias    nbias  vrx  0  bias

* ----------------------------------------------------------------------------
* Bench clocks
* ----------------------------------------------------------------------------
* The forwarded I clock crosses mid-swing at 200 ps, the bench reference
* instant, and Q follows it by 50 ps.
Vs_ckip  s_ckip  0  pulse(0 {vddtx} 190p 20p 20p 80p 200p)
Vs_ckin  s_ckin  0  pulse({vddtx} 0 190p 20p 20p 80p 200p)
Vs_ckqp  s_ckqp  0  pulse(0 {vddtx} 240p 20p 20p 80p 200p)
Vs_ckqn  s_ckqn  0  pulse({vddtx} 0 240p 20p 20p 80p 200p)
Xb_ckip  0 vtx s_ckip ckip BUFx4_ASAP7_75t_R
Xb_ckin  0 vtx s_ckin ckin BUFx4_ASAP7_75t_R
Xb_ckqp  0 vtx s_ckqp ckqp BUFx4_ASAP7_75t_R
Xb_ckqn  0 vtx s_ckqn ckqn BUFx4_ASAP7_75t_R

* static inputs
Vs_low   s_low   0  0
Xb_idle  0 vtx s_low  tx_idle BUFx2_ASAP7_75t_R
Xb_low   0 vrx s_low  low     BUFx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Forwarded clock transmitters and channels
* ----------------------------------------------------------------------------
Xtci  ckip ckin tx_idle cki_txp cki_txn vtx 0 tx_clock
Xtcq  ckqp ckqn tx_idle ckq_txp ckq_txn vtx 0 tx_clock
Xchi  cki_txp cki_txn cki_rxp cki_rxn 0 channel_pair
Xchq  ckq_txp ckq_txn ckq_rxp ckq_rxn 0 channel_pair

* ----------------------------------------------------------------------------
* Shared receive clock path
* ----------------------------------------------------------------------------
Xcpi  cki_rxp cki_rxn
+ ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ia6p ia6n ia7p ia7n ia8p ia8n
+ ib1p ib1n ib2p ib2n ib3p ib3n ib4p ib4n ib5p ib5n ib6p ib6n ib7p ib7n ib8p ib8n
+ nbias vrx vrx 0 rx_clock_phase
Xcpq  ckq_rxp ckq_rxn
+ qa1p qa1n qa2p qa2n qa3p qa3n qa4p qa4n qa5p qa5n qa6p qa6n qa7p qa7n qa8p qa8n
+ qb1p qb1n qb2p qb2n qb3p qb3n qb4p qb4n qb5p qb5n qb6p qb6n qb7p qb7n qb8p qb8n
+ nbias vrx vrx 0 rx_clock_phase
Xld   ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ia6p ia6n ia7p ia7n
+ ib1p ib1n ib2p ib2n ib3p ib3n ib4p ib4n ib5p ib5n ib6p ib6n ib7p ib7n ib8p ib8n
+ qa1p qa1n qa2p qa2n qa3p qa3n qa4p qa4n qa5p qa5n qa6p qa6n qa7p qa7n
+ qb1p qb1n qb2p qb2n qb3p qb3n qb4p qb4n qb5p qb5n qb6p qb6n qb7p qb7n qb8p qb8n
+ nbias vrx 0 spine_loads

* ----------------------------------------------------------------------------
* Lane clock at the far tap of side a
* ----------------------------------------------------------------------------
* The meters give the current that the lane draws from each spine wire, so
* the tap can be written as a source behind 150 ohm.
Vm_ip  ia8p  pi_ip  0
Vm_in  ia8n  pi_in  0
Vm_qp  qa8p  pi_qp  0
Vm_qn  qa8n  pi_qn  0
Xrxc  pi_ip pi_in pi_qp pi_qn low low low low low low clk clkb nbias vrx vrx 0 rx_lane_clock

* The sweep carries the real slicer and divider clock pins. Here the lane
* clock only loads the spine, so its outputs see their pin capacitance.
Cclk   clk   0  {6f*cscale}
Cclkb  clkb  0  {6f*cscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 1.8n 0 2p

* ----------------------------------------------------------------------------
* Far tap swing and code 0 phase
* ----------------------------------------------------------------------------
let vfar_i = v(ia8p) - v(ia8n)
let vfar_q = v(qa8p) - v(qa8n)
meas tran pp_far_i pp vfar_i from=1.2n to=1.8n
meas tran pp_far_q pp vfar_q from=1.2n to=1.8n
let swing_far_mvppd = 1000*min(pp_far_i, pp_far_q)
let swing_far_i_mvppd = 1000*pp_far_i
let swing_far_q_mvppd = 1000*pp_far_q

let vhalf = v(vrx)[0]/2
meas tran t_clk when v(clk)=$&vhalf rise=1 td=1.4n
meas tran t_tap when vfar_i=0 rise=1 td=1.4n
let phase_path_code0_ps = 1e12*(t_clk - 200p - 200p*floor((t_clk - 200p)/200p))
let tap_phase_ps = 1e12*(t_tap - 200p - 200p*floor((t_tap - 200p)/200p))
print swing_far_mvppd swing_far_i_mvppd swing_far_q_mvppd phase_path_code0_ps tap_phase_ps

* Thevenin waveforms of the far tap behind 150 ohm
let rsource = 150
let tap_ip = v(ia8p) + rsource*i(vm_ip)
let tap_in = v(ia8n) + rsource*i(vm_in)
let tap_qp = v(qa8p) + rsource*i(vm_qp)
let tap_qn = v(qa8n) + rsource*i(vm_qn)
let tap_i = tap_ip - tap_in
meas tran tap_cross when tap_i=0 rise=1 td=1.4n
print tap_cross
wrdata far_tap.txt tap_ip tap_in tap_qp tap_qn
echo deck_done
.endc
.end
