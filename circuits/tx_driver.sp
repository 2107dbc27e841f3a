* ----------------------------------------------------------------------------
* tx_driver.sp  SST pad driver with pre-driver and idle high-Z
* ----------------------------------------------------------------------------
.subckt tx_driver din idle pad vdd vss

* idle gating
Mip   en    idle  vdd   vdd  pmos_lvt l=20n nfin=2     $ 2 fins: drives two gate inputs only
Min   en    idle  vss   vss  nmos_lvt l=20n nfin=2     $ 2 fins: matches the pmos, static net

* ----------------------------------------------------------------------------
* Pull-up pre-driver
* ----------------------------------------------------------------------------
* NAND2 of din and en, low turns the pmos switch on
Mua   up1   din   vdd   vdd  pmos_lvt l=20n nfin=4     $ 4 fins: FO3 into the next stage
Mub   up1   en    vdd   vdd  pmos_lvt l=20n nfin=4     $ 4 fins: mirror of Mua
Muc   up1   din   upx   vss  nmos_lvt l=20n nfin=6     $ 6 fins: stack of two, din nearest the output
Mud   upx   en    vss   vss  nmos_lvt l=20n nfin=6     $ 6 fins: stack of two

Mue   up2   up1   vdd   vdd  pmos_lvt l=20n nfin=16    $ 16 fins: FO4 taper
Muf   up2   up1   vss   vss  nmos_lvt l=20n nfin=12    $ 12 fins: FO4 taper
Mug   upg   up2   vdd   vdd  pmos_lvt l=20n nfin=64    $ 64 fins: FO4 taper
Muh   upg   up2   vss   vss  nmos_lvt l=20n nfin=56    $ 56 fins: fast fall of the switch gate, 62 fF

* ----------------------------------------------------------------------------
* Pull-down pre-driver
* ----------------------------------------------------------------------------
* NOR2 of din and idle, high turns the nmos switch on
Mda   dnx   idle  vdd   vdd  pmos_lvt l=20n nfin=8     $ 8 fins: stack of two
Mdb   dn1   din   dnx   vdd  pmos_lvt l=20n nfin=8     $ 8 fins: stack of two, din nearest the output
Mdc   dn1   din   vss   vss  nmos_lvt l=20n nfin=3     $ 3 fins: balances the stacked pmos
Mdd   dn1   idle  vss   vss  nmos_lvt l=20n nfin=3     $ 3 fins: mirror of Mdc

Mde   dn2   dn1   vdd   vdd  pmos_lvt l=20n nfin=14    $ 14 fins: FO4 taper
Mdf   dn2   dn1   vss   vss  nmos_lvt l=20n nfin=10    $ 10 fins: FO4 taper
Mdg   dng   dn2   vdd   vdd  pmos_lvt l=20n nfin=56    $ 56 fins: fast rise of the switch gate, 45 fF
Mdh   dng   dn2   vss   vss  nmos_lvt l=20n nfin=40    $ 40 fins: FO4 taper

* ----------------------------------------------------------------------------
* Output legs
* ----------------------------------------------------------------------------
* Each leg is a switch of about 8 ohm and a 42 ohm resistor, so the
* resistor spread dominates and the leg stays within +25% and -20%.
Msp   upd   upg   vdd   vdd  pmos_lvt l=20n nfin=920   $ 920 fins: 8 ohm at 7.4 kohm a fin
Msn   dnd   dng   vss   vss  nmos_lvt l=20n nfin=680   $ 680 fins: 8 ohm at 5.4 kohm a fin
Rup   upd   pad   {42*rscale}
Rdn   dnd   pad   {42*rscale}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_en    en    vss  {0.15f*wire_scale*cscale}
Cw_up1   up1   vss  {0.15f*wire_scale*cscale}
Cw_upx   upx   vss  {0.15f*wire_scale*cscale}
Cw_up2   up2   vss  {0.15f*wire_scale*cscale}
Cw_upg   upg   vss  {0.15f*wire_scale*cscale}
Cw_dn1   dn1   vss  {0.15f*wire_scale*cscale}
Cw_dnx   dnx   vss  {0.15f*wire_scale*cscale}
Cw_dn2   dn2   vss  {0.15f*wire_scale*cscale}
Cw_dng   dng   vss  {0.15f*wire_scale*cscale}
Cw_upd   upd   vss  {0.15f*wire_scale*cscale}
Cw_dnd   dnd   vss  {0.15f*wire_scale*cscale}
Cw_pad   pad   vss  {0.15f*wire_scale*cscale}

.ends tx_driver
