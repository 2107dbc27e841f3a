clk_chain: forwarded I clock from the pads to the far spine tap
* ----------------------------------------------------------------------------
* clk_chain.sp  shared clock path testbench, pads to far tap
* ----------------------------------------------------------------------------

.param vddtx = {vdd}
.param vddrx = {vdd}
.param dvdd  = 0
.param amp   = 0.25
.param code5 = {vddrx}

* The Newton voltage floor is raised from 1 uV to 50 uV. At every code the
* code decoder in clk_interp leaves series nodes of its kit gates between two
* off devices, held by leakage alone, and at ff their Newton steps wander by
* about 20 uV, so the operating points failed at random with the default.
.option vntol=50u

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* Vchain feeds clk_rx and the three buffers only, so idd_chain_ma is theirs.
* dvdd moves every receiver supply for the delay sensitivity runs.

Vchain vddc  0 {vddrx+dvdd}
Vlane  vddl  0 {vddrx+dvdd}
Vbias  vddb  0 {vddrx+dvdd}

Xbias  nbias vddb 0 bias

* ----------------------------------------------------------------------------
* Forwarded I clock
* ----------------------------------------------------------------------------
* The package pair delivers a near-sine, so the source is a 5 GHz sine behind
* 50 ohm a side at the transmitter's common mode. amp = 0.25 gives 450 mVppd
* across clk_rx's 82 ohm termination.

Vsrcp  srcp  0 sin({vddtx/2} {amp}  5g)
Vsrcn  srcn  0 sin({vddtx/2} {-amp} 5g)
Rsrcp  srcp  padp 50
Rsrcn  srcn  padn 50
Xpadp  padp  vddl 0 pad_esd
Xpadn  padn  vddl 0 pad_esd

* ----------------------------------------------------------------------------
* Q clock for the lane loads
* ----------------------------------------------------------------------------
* Only I is under test. Q is a sine 50 ps later at the chain's output common
* mode, so the interpolator and its input stages see both families switching.

Vqp    qsrcp 0 sin({vddrx-0.17} 0.15  5g 50p)
Vqn    qsrcn 0 sin({vddrx-0.17} -0.15 5g 50p)
Rqp    qsrcp qp 50
Rqn    qsrcn qn 50

* ----------------------------------------------------------------------------
* Receiver and chain
* ----------------------------------------------------------------------------

Xrx    padp padn rxp rxn nbias vddc 0 clk_rx
Xb1    rxp  rxn  b1p b1n nbias vddc 0 clk_buffer scale=1
Xb2    b1p  b1n  b2p b2n nbias vddc 0 clk_buffer scale=2
* the third stage drives four spine wires
Xb3    b2p  b2n  b3p b3n nbias vddc 0 clk_buffer scale=7 load=1.3

* wire loads
Cw_rxp rxp  0 {0.15f*wire_scale*cscale}
Cw_rxn rxn  0 {0.15f*wire_scale*cscale}
Cw_b1p b1p  0 {0.15f*wire_scale*cscale}
Cw_b1n b1n  0 {0.15f*wire_scale*cscale}
Cw_b2p b2p  0 {0.15f*wire_scale*cscale}
Cw_b2n b2n  0 {0.15f*wire_scale*cscale}

* ----------------------------------------------------------------------------
* Spine, side a and side b
* ----------------------------------------------------------------------------

Xsap   b3p ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 0 clk_spine
Xsan   b3n an1 an2 an3 an4 an5 an6 an7 an8 0 clk_spine
Xsbp   b3p bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 0 clk_spine
Xsbn   b3n bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 0 clk_spine

* ----------------------------------------------------------------------------
* Lane loads
* ----------------------------------------------------------------------------

Xla1   ap1 an1 qp qn nbias vddl 0 clk_interp_load
Xla2   ap2 an2 qp qn nbias vddl 0 clk_interp_load
Xla3   ap3 an3 qp qn nbias vddl 0 clk_interp_load
Xla4   ap4 an4 qp qn nbias vddl 0 clk_interp_load
Xla5   ap5 an5 qp qn nbias vddl 0 clk_interp_load
Xla6   ap6 an6 qp qn nbias vddl 0 clk_interp_load
Xla7   ap7 an7 qp qn nbias vddl 0 clk_interp_load
Xlb1   bp1 bn1 qp qn nbias vddl 0 clk_interp_load
Xlb2   bp2 bn2 qp qn nbias vddl 0 clk_interp_load
Xlb3   bp3 bn3 qp qn nbias vddl 0 clk_interp_load
Xlb4   bp4 bn4 qp qn nbias vddl 0 clk_interp_load
Xlb5   bp5 bn5 qp qn nbias vddl 0 clk_interp_load
Xlb6   bp6 bn6 qp qn nbias vddl 0 clk_interp_load
Xlb7   bp7 bn7 qp qn nbias vddl 0 clk_interp_load
Xlb8   bp8 bn8 qp qn nbias vddl 0 clk_interp_load

* ----------------------------------------------------------------------------
* Lane under test, code 32
* ----------------------------------------------------------------------------

* The codes are static, so they come from DC sources. Kit standard cells here
* cost minutes a run, because their extracted parasitics force sub-fs steps.
Vc0    c0    0 0
Vc1    c1    0 0
Vc2    c2    0 0
Vc3    c3    0 0
Vc4    c4    0 0
Vc5    c5    0 {code5}

Xpi    ap8 an8 qp qn c0 c1 c2 c3 c4 c5 pip pin nbias vddl 0 clk_interp

* clk_c2c input stand-in. The real converter triples the run time and does
* not load the spine.
Cpip   pip  0 {3f*cscale}
Cpin   pin  0 {3f*cscale}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Nominal supply
* ----------------------------------------------------------------------------
tran 0.5p 2n 0 0.5p
let vpad  = v(padp)-v(padn)
let vrx   = v(rxp)-v(rxn)
let vb1   = v(b1p)-v(b1n)
let vb2   = v(b2p)-v(b2n)
let vb3   = v(b3p)-v(b3n)
let vfar  = v(ap8)-v(an8)
let cmrx  = (v(rxp)+v(rxn))/2
let cmb3  = (v(b3p)+v(b3n))/2
let cmfar = (v(ap8)+v(an8))/2

meas tran pp_pad  pp  vpad  from=1n to=2n
meas tran pp_rx   pp  vrx   from=1n to=2n
meas tran pp_b1   pp  vb1   from=1n to=2n
meas tran pp_b2   pp  vb2   from=1n to=2n
meas tran pp_b3   pp  vb3   from=1n to=2n
meas tran pp_far  pp  vfar  from=1n to=2n
meas tran cm_pad  avg v(padp) from=1n to=2n
meas tran cm_rx   avg cmrx  from=1n to=2n
meas tran cm_b3   avg cmb3  from=1n to=2n
meas tran cm_far  avg cmfar from=1n to=2n
meas tran tail_rx avg v(xrx.tail) from=1n to=2n
meas tran nb_early avg v(nbias) from=1n to=1.2n
meas tran nb_late  avg v(nbias) from=1.8n to=2n
meas tran i_chain avg i(vchain) from=1n to=2n

meas tran t_pad       when vpad=0 rise=1 td=1n
meas tran t_pad_fall  when vpad=0 fall=1 td=t_pad
meas tran t_pad_next  when vpad=0 rise=1 td=t_pad_fall
meas tran t_rx        when vrx=0  rise=1 td=t_pad
meas tran t_rx_fall   when vrx=0  fall=1 td=t_rx
meas tran t_rx_next   when vrx=0  rise=1 td=t_rx_fall
meas tran t_far       when vfar=0 rise=1 td=t_pad
meas tran t_fall      when vfar=0 fall=1 td=t_far
meas tran t_next      when vfar=0 rise=1 td=t_fall

let swing_pad_mvppd = 1000*pp_pad
let swing_rx_mvppd  = 1000*pp_rx
let swing_b1_mvppd  = 1000*pp_b1
let swing_b2_mvppd  = 1000*pp_b2
let swing_b3_mvppd  = 1000*pp_b3
let swing_far_mvppd = 1000*pp_far
let cm_pad_v  = cm_pad
let cm_rx_v   = cm_rx
let cm_b3_v   = cm_b3
let cm_far_v  = cm_far
let tail_rx_mv = 1000*tail_rx
let nbias_drift_mv = 1000*(nb_late-nb_early)
let delay_far_ps = 1e12*(t_far-t_pad)
let dcd_far_ps = floor(1e15*((t_fall-t_far)-(t_next-t_far)/2)+0.5)/1000
let dcd_pad_ps = floor(1e15*((t_pad_fall-t_pad)-(t_pad_next-t_pad)/2)+0.5)/1000
let dcd_rx_ps  = floor(1e15*((t_rx_fall-t_rx)-(t_rx_next-t_rx)/2)+0.5)/1000
let delay_rx_ps = 1e12*(t_rx-t_pad)
let idd_chain_ma = -1000*i_chain

* The interpolator's unit sizes were fitted to the far tap's slew at tt, so
* it is taken across the middle fifth of the swing on the rising edge.
let v_slew_lo = -0.1*pp_far
let v_slew_hi = 0.1*pp_far
meas tran t_slew_lo when vfar=$&v_slew_lo rise=1 td=t_pad
meas tran t_slew_hi when vfar=$&v_slew_hi rise=1 td=t_slew_lo
let slew_far_mv_per_ps = 0.2*swing_far_mvppd/(1e12*(t_slew_hi-t_slew_lo))

print swing_pad_mvppd swing_rx_mvppd swing_b1_mvppd swing_b2_mvppd swing_b3_mvppd swing_far_mvppd
print cm_pad_v cm_rx_v cm_b3_v cm_far_v tail_rx_mv nbias_drift_mv
print delay_far_ps dcd_far_ps idd_chain_ma
print delay_rx_ps dcd_pad_ps dcd_rx_ps slew_far_mv_per_ps

* ----------------------------------------------------------------------------
* Receiver supply 10 mV high and low
* ----------------------------------------------------------------------------
alterparam dvdd = 0.01
reset
tran 0.5p 2n 0 0.5p
let vpad = v(padp)-v(padn)
let vfar = v(ap8)-v(an8)
meas tran t_pad_hi when vpad=0 rise=1 td=1n
meas tran t_far_hi when vfar=0 rise=1 td=t_pad_hi
meas tran cm_hi avg v(ap8) from=1n to=2n
let delay_hi_ps = 1e12*(t_far_hi-t_pad_hi)
let cm_far_hi_v = cm_hi
print delay_hi_ps cm_far_hi_v
set delay_hi = "$&delay_hi_ps"

alterparam dvdd = -0.01
reset
tran 0.5p 2n 0 0.5p
let vpad = v(padp)-v(padn)
let vfar = v(ap8)-v(an8)
meas tran t_pad_lo when vpad=0 rise=1 td=1n
meas tran t_far_lo when vfar=0 rise=1 td=t_pad_lo
meas tran cm_lo avg v(ap8) from=1n to=2n
let delay_lo_ps = 1e12*(t_far_lo-t_pad_lo)
let cm_far_lo_v = cm_lo
print delay_lo_ps cm_far_lo_v
let delay_sens_ps_per_mv = floor(1e4*( $delay_hi - delay_lo_ps )/20+0.5)/1e4
print delay_sens_ps_per_mv
.endc
.end
