supply_ring: 510 MHz ripple transfer and start-up ring of the receiver supply
* ----------------------------------------------------------------------------
* supply_ring.sp  package supply ripple and ring decay
* ----------------------------------------------------------------------------

* board supply with 510 MHz ripple, 63 mVpp
Vboard   board  0  dc {vdd} sin({vdd} 31.5m 510meg 0 0 0)

* package, decap and receiver load
Xpkg     board  die  package_supply
Xdecap   die    0    decap
Iload    die    0    dc 15m ac 1

.include $ROOT/channel/package_supply.sp

.control
set num_threads=1

* 100 points a ripple period, so windows hold whole periods
let period = 1/510e6
let step = period/100
tran 19.6078p 90n 0 19.6078p
linearize v(die)
let vd = v(die)
let npts = length(vd)

* 510 MHz component over 20 periods from 30 ns
let i0 = 1530
let iw = i0 + 1999
let tw = time[i0,iw]
let vw = vd[i0,iw]
let ca = 2*mean(vw*cos(2*pi*510e6*tw))
let sa = 2*mean(vw*sin(2*pi*510e6*tw))
let ripple_mvpp = 2*sqrt(ca*ca + sa*sa)*1e3
let source_mvpp = 63
let ripple_transfer = ripple_mvpp/source_mvpp
let source_for_31p5_mvpp = 31.5/ripple_transfer
let raw_pp_mvpp = (vecmax(vw) - vecmin(vw))*1e3
let vstart = vd[0,509]
let raw_pp_first_10ns_mvpp = (vecmax(vstart) - vecmin(vstart))*1e3

* ring: difference from the same phase 30 periods later
let nshift = 3000
let nring = npts - nshift - 1
let ring = vd[0,nring-1] - vd[nshift,nshift+nring-1]
let over = abs(ring) gt (0.1*ripple_mvpp*1e-3/2)
let index = vector(nring)
let ring_settle_ns = vecmax(over*index)*step*1e9
let ring_first_peak_mv = vecmax(abs(ring))*1e3

print ripple_mvpp ripple_transfer source_for_31p5_mvpp raw_pp_mvpp raw_pp_first_10ns_mvpp ring_settle_ns ring_first_peak_mv

* die impedance, board side at AC ground
ac dec 200 1e7 1e10
let zdie = mag(v(die))
meas ac z_peak_ohm max zdie
meas ac z_510_ohm find zdie at=510e6
print z_peak_ohm z_510_ohm
.endc
.end
