* ----------------------------------------------------------------------------
* clk_rx.sp  forwarded clock receiver, terminated CML stage
* ----------------------------------------------------------------------------
.subckt clk_rx inp inn outp outn nbias vdd vss

* termination
R1   inp   cm     {41*rscale}     $ 41 ohm a side: the pair's own 82 ohm differential
R2   inn   cm     {41*rscale}
C1   cm    vss    {500f*cscale}   $ common-mode return, 20.5 ohm x 0.5 pF is 10 ps

* gain stage
M1   outn  inp    tail  vss  nmos_slvt l=20n nfin=64   $ 64 fins: low Vgs at the 0.33 V input common mode
M2   outp  inn    tail  vss  nmos_slvt l=20n nfin=64
M3   tail  nbias  vss   vss  nmos_lvt  l=20n nfin=40   $ 40 fins: 1 mA in saturation, about 0.55 mA on its 0.1 V drop
R3   vdd   outn   {640*rscale}    $ 640 ohm x 0.55 mA: 0.35 V, common mode vdd-0.18
R4   vdd   outp   {640*rscale}

* wire loads
Cw_outp  outp  vss  {0.15f*wire_scale*cscale}
Cw_outn  outn  vss  {0.15f*wire_scale*cscale}
Cw_tail  tail  vss  {0.15f*wire_scale*cscale}
Cw_cm    cm    vss  {0.15f*wire_scale*cscale}
.ends clk_rx
