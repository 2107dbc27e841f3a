tx_driver output resistance and idle leakage
* ----------------------------------------------------------------------------
* tx_driver_rout.sp  driver output resistance and idle leakage
* ----------------------------------------------------------------------------
* Each pad is held by an ideal source 5 mV either side of the level that a
* 50 ohm driver gives into the 50 ohm Thevenin termination at vdd/2.

.param vddtx = {vdd}
.param vhi   = {0.75*vddtx}
.param vlo   = {0.25*vddtx}
.param dv    = 5m

Vdd   vdd  0  {vddtx}

* ----------------------------------------------------------------------------
* Static inputs through 100 ohm
* ----------------------------------------------------------------------------
Vdhi   sdhi   0  {vddtx}
Rdhi   sdhi   dhi  100
Vdlo   sdlo   0  0
Rdlo   sdlo   dlo  100
Vidh   sidh   0  {vddtx}
Ridh   sidh   idh  100
Vidl   sidl   0  0
Ridl   sidl   idl  100

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* pull-up either side of the high level
Xup1   dhi  idl  pu1  vdd  0  tx_driver
Xup2   dhi  idl  pu2  vdd  0  tx_driver
Vpu1   pu1  0  {vhi-dv}
Vpu2   pu2  0  {vhi+dv}

* pull-down either side of the low level
Xdn1   dlo  idl  pd1  vdd  0  tx_driver
Xdn2   dlo  idl  pd2  vdd  0  tx_driver
Vpd1   pd1  0  {vlo-dv}
Vpd2   pd2  0  {vlo+dv}

* idle with the pad at either rail, both data levels
Xil1   dhi  idh  pl1  vdd  0  tx_driver
Xil2   dlo  idh  pl2  vdd  0  tx_driver
Xil3   dhi  idh  pl3  vdd  0  tx_driver
Xil4   dlo  idh  pl4  vdd  0  tx_driver
Vpl1   pl1  0  {vddtx}
Vpl2   pl2  0  {vddtx}
Vpl3   pl3  0  0
Vpl4   pl4  0  0

.control
set num_threads=1
op

* source currents are positive into the + node, so out of the driver
let rout_up_ohm = 2*5m/(i(vpu1)-i(vpu2))
let rout_dn_ohm = 2*5m/(i(vpd1)-i(vpd2))

* worse leg, judged against +25% and -20% of 50 ohm
let dev_up = (rout_up_ohm-50)/12.5
if rout_up_ohm < 50
  let dev_up = (50-rout_up_ohm)/10
end
let dev_dn = (rout_dn_ohm-50)/12.5
if rout_dn_ohm < 50
  let dev_dn = (50-rout_dn_ohm)/10
end
let rout_ohm = rout_up_ohm
if dev_dn > dev_up
  let rout_ohm = rout_dn_ohm
end

let leak = vector(4)
let leak[0] = abs(i(vpl1))
let leak[1] = abs(i(vpl2))
let leak[2] = abs(i(vpl3))
let leak[3] = abs(i(vpl4))
let idle_leak_ua = 1e6*vecmax(leak)

print rout_up_ohm rout_dn_ohm rout_ohm idle_leak_ua
.endc
.end
