* ----------------------------------------------------------------------------
* rx_term.sp  data termination and receiver reference
* ----------------------------------------------------------------------------
* The reference comes from its own divider of vdd, not from the pad. A long
* run of equal bits (a 4 KB page of zeros is 2048 bits, 205 ns) would drag a
* pad-derived reference across most of the eye, and such data is allowed.
* With the two chiplets' supplies at opposite ends of the 5% band the data's
* mean, (vddtx+vddrx)/4, differs from ref by up to 17.5 mV. That offset is
* charged to the eye budget.

.subckt rx_term pad ref vdd vss

* termination
Rterm_up  vdd  pad  {100*rscale}       $ 100 ohm to vdd
Rterm_dn  pad  vss  {100*rscale}       $ 100 ohm to vss, 50 ohm Thevenin at vdd/2

* reference divider
* The 5 ns time constant takes ref to within 0.1 mV in 45 ns after power-up
* and cuts the 510 MHz supply ripple on ref by 24 dB.
Rref_up   vdd  ref  {10k*rscale}       $ 10 kohm: 35 uA standing current
Rref_dn   ref  vss  {10k*rscale}
Cref      ref  vss  {1p*cscale}        $ 1 pF into 5 kohm: 5 ns
Cw_ref    ref  vss  {0.15f*wire_scale*cscale}
.ends rx_term
