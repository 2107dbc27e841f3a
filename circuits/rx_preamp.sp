* ----------------------------------------------------------------------------
* rx_preamp.sp  CML preamplifier, pad against reference
* ----------------------------------------------------------------------------
* The input common mode is only vdd/2 (0.33 V at ss), so the tail is a wide
* device in moderate inversion with its own gate voltage, mirrored from nbias.
* The input pair runs in weak inversion for the same reason.

.subckt rx_preamp inp inn outp outn nbias vdd vss

* tail bias mirror
Mref_n   pmir   nbias  vss   vss   nmos_lvt   l=20n nfin=1     $ 1 fin at nbias: 25 uA reference
Mref_p   pmir   pmir   vdd   vdd   pmos_slvt  l=20n nfin=8     $ 8 fins: low vsg keeps Mref_n saturated
Mcopy_p  tgate  pmir   vdd   vdd   pmos_slvt  l=20n nfin=8     $ 1:1 copy, 25 uA
Mtail_d  tgate  tgate  vss   vss   nmos_lvt   l=20n nfin=42    $ 42 fins: 0.6 uA per fin, low saturation voltage
Mtail    tail   tgate  vss   vss   nmos_lvt   l=20n nfin=168   $ 4x the diode: 100 uA tail

* input pair
Min_p    outn   inp    tail  vss   nmos_slvt  l=20n nfin=64    $ 64 fins: weak inversion keeps vgs near 0.18 V at ss
Min_n    outp   inn    tail  vss   nmos_slvt  l=20n nfin=64

* loads
Rload_p  vdd    outp   {2.4k*rscale}                           $ 50 uA x 2.4 kohm: output common mode near 0.58 V
Rload_n  vdd    outn   {2.4k*rscale}
Rshunt   outp   outn   {4.8k*rscale}                           $ sets the differential gain without moving the common mode

* wire loads
Cw_pmir  pmir   vss  {0.15f*wire_scale*cscale}
Cw_tgate tgate  vss  {0.15f*wire_scale*cscale}
Cw_tail  tail   vss  {0.15f*wire_scale*cscale}
Cw_outp  outp   vss  {0.15f*wire_scale*cscale}
Cw_outn  outn   vss  {0.15f*wire_scale*cscale}
.ends rx_preamp
