rx_preamp_ac: preamp gain, bandwidth, input capacitance, headroom and power
* ----------------------------------------------------------------------------
* rx_preamp_ac.sp  preamp small-signal and bias figures
* ----------------------------------------------------------------------------

* supplies
Vdd_amp   vdd_amp  0  {vdd}
Vdd_aux   vdd      0  {vdd}

* pad, termination and reference
Vcm       pcm   0    {vdd/2}
Vin       pad   pcm  dc 0 ac 1
Xterm     pad   ref  vdd  0  rx_term
Vsense    pad   inp  0

* bias and preamp
Xbias     nbias vdd  0  bias
Xamp      inp   ref  outp  outn  nbias  vdd_amp  0  rx_preamp

* two slicer inputs on each output
Cslicer_p outp  0  {6f*cscale}
Cslicer_n outn  0  {6f*cscale}

.control
set num_threads=1

* operating point
op
let power_mw = -i(vdd_amp)*vdd*1e3
let tail_headroom_mv = (v(xamp.tail) - @n.xamp.nmtail[vdssat])*1e3
let tail_current_ua = @n.xamp.nmtail[ids]*1e6
let out_cm_v = (v(outp) + v(outn))/2
let nbias_v = v(nbias)
let ref_v = v(ref)
print power_mw tail_headroom_mv tail_current_ua out_cm_v nbias_v ref_v

* large-signal swing at the DC pad levels
dc vin -0.175 0.175 0.0875
let outdiff = v(outp) - v(outn)
meas dc out_lo find outdiff at=-0.175
meas dc out_hi find outdiff at=0.175
let swing_mvppd = (out_hi - out_lo)*1e3
print swing_mvppd

* gain, bandwidth and input capacitance
ac dec 40 1e7 1e11
let hdiff = mag(v(outp) - v(outn))
let cin = imag(i(vsense))/(2*pi*frequency)
meas ac gain find hdiff at=1e8
let gain_3db = gain/sqrt(2)
meas ac bw when hdiff=gain_3db fall=1
meas ac cin_1g find cin at=1e9
let bandwidth_ghz = bw*1e-9
let input_cap_ff = cin_1g*1e15
print gain bandwidth_ghz input_cap_ff
.endc
.end
