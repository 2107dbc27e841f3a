* ----------------------------------------------------------------------------
* bias.sp  nbias reference for the CML tails
* ----------------------------------------------------------------------------
* nbias is the gate voltage at which an nmos_lvt of N fins carries N x 25 uA.
* The current comes from a weak-inversion beta multiplier (n VT ln 8 / R),
* whose rise with temperature tracks the rise of R at the corners.
* At ss nbias sits within 60 mV of vdd, too close for a pmos mirror to feed the
* nbias diode in saturation. A replica loop drives the feed device instead,
* which may then sit deep in triode.

.subckt bias nbias vdd vss

* beta multiplier
Mcore_n1  n1    n1    vss   vss   nmos_slvt  l=20n nfin=16    $ 16 fins: 0.3 uA per fin, deep in weak inversion
Mcore_n2  pg    n1    src   vss   nmos_slvt  l=20n nfin=128   $ 8x Mcore_n1: ln 8 sets the PTAT voltage
Rptat     src   vss   {15.4k*rscale}                          $ n VT ln 8 / 15.4 kohm: 5 uA
Mcore_p1  n1    pg    vdd   vdd   pmos_slvt  l=20n nfin=2     $ 2 fins: vsg near 0.25 V leaves room for the stack
Mcore_p2  pg    pg    vdd   vdd   pmos_slvt  l=20n nfin=2

* start-up
Rstart    vdd   su    {200k*rscale}                           $ 3.5 uA pull-up, overpowered by Mstart_s
Mstart_s  su    n1    vss   vss   nmos_slvt  l=20n nfin=8     $ 8 fins: pulls su low once n1 is up
Mstart_i  pg    su    n1    vss   nmos_lvt   l=20n nfin=1     $ kicks current into n1 from the zero state

* replica loop
Mmir_p    x     pg    vdd   vdd   pmos_slvt  l=20n nfin=10    $ 5x the core: 25 uA into the replica
Mrep      x     nint  vss   vss   nmos_lvt   l=20n nfin=1     $ the 1-fin tail that the loop servos to 25 uA
Merr      w     x     vss   vss   nmos_lvt   l=20n nfin=2     $ LVT: holds x near nbias so Mrep matches Mdiode
Rerr      vdd   w     {20k*rscale}                            $ 20 kohm: stage gain near 5
Mfeed     nint  w     vdd   vdd   pmos_slvt  l=20n nfin=24    $ 24 fins: 25 uA with under 60 mV across it at ss
Mdiode    nint  nint  vss   vss   nmos_lvt   l=20n nfin=1     $ 1 fin: sets nbias and closes the loop at low impedance
Cint      nint  vss   {1p*cscale}                             $ 1 pF: dominant pole of the loop

* ripple filter
* Mfeed sits in triode, so supply ripple reaches nint almost unattenuated
* (16 mVpp for 31.5 mVpp of ripple). The RC cuts it by 24 dB at 510 MHz.
Rfilt     nint  nbias {5k*rscale}                             $ 5 ns with Cnbias
Cnbias    nbias vss   {1p*cscale}

* wire loads
Cw_n1     n1    vss  {0.15f*wire_scale*cscale}
Cw_pg     pg    vss  {0.15f*wire_scale*cscale}
Cw_src    src   vss  {0.15f*wire_scale*cscale}
Cw_su     su    vss  {0.15f*wire_scale*cscale}
Cw_x      x     vss  {0.15f*wire_scale*cscale}
Cw_w      w     vss  {0.15f*wire_scale*cscale}
Cw_nint   nint  vss  {0.15f*wire_scale*cscale}
Cw_nbias  nbias vss  {0.15f*wire_scale*cscale}
.ends bias
