pad_esd_ac: pad capacitance at the operating point
* ----------------------------------------------------------------------------
* pad_esd_ac.sp  pad capacitance from an AC run
* ----------------------------------------------------------------------------

Vdd   vdd  0  {vdd}
Vpad  pad  0  dc {vdd/2} ac 1
Xpad  pad  vdd  0  pad_esd

.control
set num_threads=1
op
let leak_na = -i(vpad)*1e9
print leak_na

ac lin 9 1e9 5e9
let cpad = imag(-i(vpad))/(2*pi*frequency)
meas ac pad_cap_1g find cpad at=1e9
meas ac pad_cap_5g find cpad at=5e9
let pad_cap_ff = pad_cap_1g*1e15
let pad_cap_5g_ff = pad_cap_5g*1e15
print pad_cap_ff pad_cap_5g_ff
.endc
.end
