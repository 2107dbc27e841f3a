* ----------------------------------------------------------------------------
* clk_buffer.sp  inductorless CML clock buffer stage
* ----------------------------------------------------------------------------
.subckt clk_buffer inp inn outp outn nbias vdd vss params: scale=1 load=1

* pair and tail
M1   outn  inp    tail  vss  nmos_slvt l=20n nfin={40*scale}   $ 40 fins a unit: low Vgs keeps 0.19 V on the tail at ss
M2   outp  inn    tail  vss  nmos_slvt l=20n nfin={40*scale}
M3   tail  nbias  vss   vss  nmos_lvt  l=20n nfin={32*scale}   $ 32 fins a unit: 0.65 mA on a 0.2 V tail drop

* loads
* load above 1 raises the swing of the stage and lowers its common mode.
R1   vdd   outn   {510*rscale*load/scale}   $ 510 ohm x 0.67 mA: 0.34 V, common mode vdd-0.17
R2   vdd   outp   {510*rscale*load/scale}

* wire loads
Cw_outp  outp  vss  {0.15f*wire_scale*cscale}
Cw_outn  outn  vss  {0.15f*wire_scale*cscale}
Cw_tail  tail  vss  {0.15f*wire_scale*cscale}
.ends clk_buffer
