* ----------------------------------------------------------------------------
* rx_slicer.sp  StrongARM slicer with SR latch and offset trim
* ----------------------------------------------------------------------------

.subckt rx_slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
Mtail  tail clk vss  vss nmos_lvt  l=20n nfin=8    $ 8 fins: tail current for 1 mV in 100 ps at ss
Minp   xp   inp tail vss nmos_slvt l=20n nfin=6    $ 6 fins: discharges the trim bank in 40 ps
Minn   xn   inn tail vss nmos_slvt l=20n nfin=6    $ 6 fins: matches Minp

* regeneration
Mnp    outn outp xp  vss nmos_lvt  l=20n nfin=3    $ 3 fins: fast regeneration, light load on xp
Mnn    outp outn xn  vss nmos_lvt  l=20n nfin=3    $ 3 fins: matches Mnp
Mpp    outn outp vdd vdd pmos_lvt  l=20n nfin=3    $ 3 fins: holds the losing output high
Mpn    outp outn vdd vdd pmos_lvt  l=20n nfin=3    $ 3 fins: matches Mpp

* precharge
Mrop   outp clk  vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: resets outputs within 30 ps
Mron   outn clk  vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: matches Mrop
Mrxp   xp   clk  vdd vdd pmos_lvt  l=20n nfin=6    $ 6 fins: resets xp and its trim bank within 60 ps
Mrxn   xn   clk  vdd vdd pmos_lvt  l=20n nfin=6    $ 6 fins: matches Mrxp

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* Binary-weighted capacitors hang on the integrating nodes behind PMOS
* switches that conduct while their trim bit is low. xn carries 63-code units
* and xp a fixed 31, so at code 32 both nodes see the same devices in the same
* states, and each code above 32 moves one unit of excess load to xp, which
* raises the threshold (inp-inn) by one step.
* A bit of weight k is k unit cells wide: its switches have k fins and its
* net carries k unit wire loads, so the parasitics keep the binary weighting.
* An idle capacitor is parked at vss, because a floating node stops the
* operating point from converging.

.param ctrim = 0.02f

* switched bank on xn
Msn0   xn   trim0 cn0 vdd pmos_lvt l=20n nfin=1    $ 1 fin: one unit cell
Msn1   xn   trim1 cn1 vdd pmos_lvt l=20n nfin=2    $ 2 fins: binary weight
Msn2   xn   trim2 cn2 vdd pmos_lvt l=20n nfin=4    $ 4 fins: binary weight
Msn3   xn   trim3 cn3 vdd pmos_lvt l=20n nfin=8    $ 8 fins: binary weight
Msn4   xn   trim4 cn4 vdd pmos_lvt l=20n nfin=16   $ 16 fins: binary weight
Msn5   xn   trim5 cn5 vdd pmos_lvt l=20n nfin=32   $ 32 fins: binary weight
Mkn0   cn0  trim0 vss vss nmos_lvt l=20n nfin=1    $ 1 fin: parks an idle unit
Mkn1   cn1  trim1 vss vss nmos_lvt l=20n nfin=2    $ 2 fins: parks an idle unit
Mkn2   cn2  trim2 vss vss nmos_lvt l=20n nfin=4    $ 4 fins: parks an idle unit
Mkn3   cn3  trim3 vss vss nmos_lvt l=20n nfin=8    $ 8 fins: parks an idle unit
Mkn4   cn4  trim4 vss vss nmos_lvt l=20n nfin=16   $ 16 fins: parks an idle unit
Mkn5   cn5  trim5 vss vss nmos_lvt l=20n nfin=32   $ 32 fins: parks an idle unit
Cn0    cn0  vss {1*ctrim*cscale}
Cn1    cn1  vss {2*ctrim*cscale}
Cn2    cn2  vss {4*ctrim*cscale}
Cn3    cn3  vss {8*ctrim*cscale}
Cn4    cn4  vss {16*ctrim*cscale}
Cn5    cn5  vss {32*ctrim*cscale}

* fixed bank on xp, held at code 32
Msp0   xp   vss   cp0 vdd pmos_lvt l=20n nfin=1    $ copy of Msn0, on
Msp1   xp   vss   cp1 vdd pmos_lvt l=20n nfin=2    $ copy of Msn1, on
Msp2   xp   vss   cp2 vdd pmos_lvt l=20n nfin=4    $ copy of Msn2, on
Msp3   xp   vss   cp3 vdd pmos_lvt l=20n nfin=8    $ copy of Msn3, on
Msp4   xp   vss   cp4 vdd pmos_lvt l=20n nfin=16   $ copy of Msn4, on
Msp5   xp   vdd   cp5 vdd pmos_lvt l=20n nfin=32   $ copy of Msn5, off
Mkp0   cp0  vss   vss vss nmos_lvt l=20n nfin=1    $ copy of Mkn0, off
Mkp1   cp1  vss   vss vss nmos_lvt l=20n nfin=2    $ copy of Mkn1, off
Mkp2   cp2  vss   vss vss nmos_lvt l=20n nfin=4    $ copy of Mkn2, off
Mkp3   cp3  vss   vss vss nmos_lvt l=20n nfin=8    $ copy of Mkn3, off
Mkp4   cp4  vss   vss vss nmos_lvt l=20n nfin=16   $ copy of Mkn4, off
Mkp5   cp5  vdd   vss vss nmos_lvt l=20n nfin=32   $ copy of Mkn5, on
Cp0    cp0  vss {1*ctrim*cscale}
Cp1    cp1  vss {2*ctrim*cscale}
Cp2    cp2  vss {4*ctrim*cscale}
Cp3    cp3  vss {8*ctrim*cscale}
Cp4    cp4  vss {16*ctrim*cscale}
Cp5    cp5  vss {32*ctrim*cscale}

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* Inverters sit between the StrongARM and the NOR latch. A latch gate loads
* outp and outn differently in each stored state, which gave the slicer
* hysteresis, while the inverters are reset with the StrongARM every cycle.

Mspp   sp   outn vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: sets the NOR within 5 ps
Mspn   sp   outn vss vss nmos_lvt  l=20n nfin=1    $ 1 fin: light load on outn
Msnp   sn   outp vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: matches Mspp
Msnn   sn   outp vss vss nmos_lvt  l=20n nfin=1    $ 1 fin: matches Mspn

Mqp1   qs   sn   vdd vdd pmos_lvt  l=20n nfin=3    $ 3 fins: series pull-up drives the demux
Mqp2   q    qb   qs  vdd pmos_lvt  l=20n nfin=3    $ 3 fins: series pull-up drives the demux
Mqn1   q    sn   vss vss nmos_lvt  l=20n nfin=2    $ 2 fins: resets q
Mqn2   q    qb   vss vss nmos_lvt  l=20n nfin=2    $ 2 fins: holds q low
Mbp1   bs   sp   vdd vdd pmos_lvt  l=20n nfin=3    $ 3 fins: matches Mqp1
Mbp2   qb   q    bs  vdd pmos_lvt  l=20n nfin=3    $ 3 fins: matches Mqp2
Mbn1   qb   sp   vss vss nmos_lvt  l=20n nfin=2    $ 2 fins: matches Mqn1
Mbn2   qb   q    vss vss nmos_lvt  l=20n nfin=2    $ 2 fins: matches Mqn2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_tail tail vss {0.15f*wire_scale*cscale}
Cw_xp   xp   vss {0.15f*wire_scale*cscale}
Cw_xn   xn   vss {0.15f*wire_scale*cscale}
Cw_outp outp vss {0.15f*wire_scale*cscale}
Cw_outn outn vss {0.15f*wire_scale*cscale}
Cw_q    q    vss {0.15f*wire_scale*cscale}
Cw_qb   qb   vss {0.15f*wire_scale*cscale}
Cw_qs   qs   vss {0.15f*wire_scale*cscale}
Cw_sp   sp   vss {0.15f*wire_scale*cscale}
Cw_sn   sn   vss {0.15f*wire_scale*cscale}
Cw_bs   bs   vss {0.15f*wire_scale*cscale}
Cw_cn0  cn0  vss {1*0.15f*wire_scale*cscale}
Cw_cn1  cn1  vss {2*0.15f*wire_scale*cscale}
Cw_cn2  cn2  vss {4*0.15f*wire_scale*cscale}
Cw_cn3  cn3  vss {8*0.15f*wire_scale*cscale}
Cw_cn4  cn4  vss {16*0.15f*wire_scale*cscale}
Cw_cn5  cn5  vss {32*0.15f*wire_scale*cscale}
Cw_cp0  cp0  vss {1*0.15f*wire_scale*cscale}
Cw_cp1  cp1  vss {2*0.15f*wire_scale*cscale}
Cw_cp2  cp2  vss {4*0.15f*wire_scale*cscale}
Cw_cp3  cp3  vss {8*0.15f*wire_scale*cscale}
Cw_cp4  cp4  vss {16*0.15f*wire_scale*cscale}
Cw_cp5  cp5  vss {32*0.15f*wire_scale*cscale}

.ends rx_slicer
