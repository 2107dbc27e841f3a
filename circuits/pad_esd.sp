* ----------------------------------------------------------------------------
* pad_esd.sp  pad metal and ESD clamps
* ----------------------------------------------------------------------------
* Both clamps are off in normal operation. The pad metal capacitor makes up
* the rest of 150 fF at typical, measured as AC capacitance at vdd/2.

.subckt pad_esd pad vdd vss

* clamps
Mclamp_n  pad  vss  vss  vss  nmos_rvt  l=20n nfin=160  $ 160 fins: grounded-gate clamp to vss, RVT for low leakage
Mclamp_p  pad  vdd  vdd  vdd  pmos_rvt  l=20n nfin=160  $ 160 fins: gate-to-vdd clamp to vdd, matches the nmos

* pad metal
Cpad      pad  vss  {146f*cscale}        $ 146 fF: the clamps add 3.6 fF at vdd/2
Cw_pad    pad  vss  {0.15f*wire_scale*cscale}
.ends pad_esd
