* ----------------------------------------------------------------------------
* clk_c2c.sp  CML to CMOS clock converter, complementary outputs
* ----------------------------------------------------------------------------

.subckt clk_c2c inp inn clk clkb nbias vdd vss

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The CML clock is AC-coupled onto inverters that bias themselves at their own
* trip point, so the input common mode and its drift over corners do not move
* the duty cycle.
Ccp   inp   xp    {20f*cscale}    $ 20x the inverter gate, little loss of swing
Ccn   inn   xn    {20f*cscale}
Rfp   yp    xp    {100k*rscale}   $ high-pass corner near 0.1 GHz, far below the clock
Rfn   yn    xn    {100k*rscale}

* ----------------------------------------------------------------------------
* Self-biased first stage
* ----------------------------------------------------------------------------
M1p   yp    xp    vdd   vdd   pmos_slvt l=20n nfin=2   $ gain about 5 at the trip point, 40 uA standing current
M1n   yp    xp    vss   vss   nmos_slvt l=20n nfin=2
M2p   yn    xn    vdd   vdd   pmos_slvt l=20n nfin=2
M2n   yn    xn    vss   vss   nmos_slvt l=20n nfin=2

* cross-coupled pair pulls both sides to the differential crossing
M3p   yn    yp    vdd   vdd   pmos_slvt l=20n nfin=1   $ weak against the first stage, aligns edges only
M3n   yn    yp    vss   vss   nmos_slvt l=20n nfin=1
M4p   yp    yn    vdd   vdd   pmos_slvt l=20n nfin=1
M4n   yp    yn    vss   vss   nmos_slvt l=20n nfin=1

* ----------------------------------------------------------------------------
* Restoring stages
* ----------------------------------------------------------------------------
M5p   zp    yp    vdd   vdd   pmos_slvt l=20n nfin=2   $ squares the edges, equal fins for equal rise and fall
M5n   zp    yp    vss   vss   nmos_slvt l=20n nfin=2
M6p   zn    yn    vdd   vdd   pmos_slvt l=20n nfin=2
M6n   zn    yn    vss   vss   nmos_slvt l=20n nfin=2

M7p   zn    zp    vdd   vdd   pmos_slvt l=20n nfin=1   $ second crossing lock, weak
M7n   zn    zp    vss   vss   nmos_slvt l=20n nfin=1
M8p   zp    zn    vdd   vdd   pmos_slvt l=20n nfin=1
M8n   zp    zn    vss   vss   nmos_slvt l=20n nfin=1

M9p   wp    zp    vdd   vdd   pmos_slvt l=20n nfin=2   $ fan-out of 2 into the drivers
M9n   wp    zp    vss   vss   nmos_slvt l=20n nfin=2
M10p  wn    zn    vdd   vdd   pmos_slvt l=20n nfin=2
M10n  wn    zn    vss   vss   nmos_slvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
M11p  clk   wp    vdd   vdd   pmos_slvt l=20n nfin=4   $ 6 fF of slicer, divider and demux clock pins and wire
M11n  clk   wp    vss   vss   nmos_slvt l=20n nfin=4
M12p  clkb  wn    vdd   vdd   pmos_slvt l=20n nfin=4
M12n  clkb  wn    vss   vss   nmos_slvt l=20n nfin=4

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_xp    xp    vss  {0.15f*wire_scale*cscale}
Cw_xn    xn    vss  {0.15f*wire_scale*cscale}
Cw_yp    yp    vss  {0.15f*wire_scale*cscale}
Cw_yn    yn    vss  {0.15f*wire_scale*cscale}
Cw_zp    zp    vss  {0.15f*wire_scale*cscale}
Cw_zn    zn    vss  {0.15f*wire_scale*cscale}
Cw_wp    wp    vss  {0.15f*wire_scale*cscale}
Cw_wn    wn    vss  {0.15f*wire_scale*cscale}
Cw_clk   clk   vss  {0.15f*wire_scale*cscale}
Cw_clkb  clkb  vss  {0.15f*wire_scale*cscale}

.ends clk_c2c
