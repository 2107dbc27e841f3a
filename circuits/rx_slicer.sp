* ----------------------------------------------------------------------------
* rx_slicer.sp  StrongARM slicer with SR latch and offset trim
* ----------------------------------------------------------------------------

.subckt rx_slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
Mtail  tail clk vss  vss nmos_lvt  l=20n nfin=6    $ 6 fins: tail current for 1 mV in 100 ps at ss
Minp   xp   inp tail vss nmos_slvt l=20n nfin=4    $ 4 fins: gm against input capacitance
Minn   xn   inn tail vss nmos_slvt l=20n nfin=4    $ 4 fins: matches Minp

* regeneration
Mnp    outn outp xp  vss nmos_lvt  l=20n nfin=3    $ 3 fins: fast regeneration, light load on xp
Mnn    outp outn xn  vss nmos_lvt  l=20n nfin=3    $ 3 fins: matches Mnp
Mpp    outn outp vdd vdd pmos_lvt  l=20n nfin=3    $ 3 fins: pulls winner high against SR load
Mpn    outp outn vdd vdd pmos_lvt  l=20n nfin=3    $ 3 fins: matches Mpp

* precharge
Mrop   outp clk  vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: resets outputs within 30 ps
Mron   outn clk  vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: matches Mrop
Mrxp   xp   clk  vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: resets xp and its trim load
Mrxn   xn   clk  vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: matches Mrxp

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* MOS capacitors hang on the integrating nodes with source and drain tied to a
* trim bit. A low bit inverts the channel while xp or xn sits near vdd, a high
* bit leaves it depleted. xn carries 63-code units and xp a fixed 31, so at code
* 32 both nodes see the same devices in the same states, and each code step
* moves one unit of excess to xp, which raises the threshold (inp-inn).

* switched units on xn
Mvn0   trim0 xn trim0 vss nmos_lvt l=20n nfin=1    $ 1 fin: one unit, sets the step
Mvn1   trim1 xn trim1 vss nmos_lvt l=20n nfin=2    $ 2 fins: binary weight
Mvn2   trim2 xn trim2 vss nmos_lvt l=20n nfin=4    $ 4 fins: binary weight
Mvn3   trim3 xn trim3 vss nmos_lvt l=20n nfin=8    $ 8 fins: binary weight
Mvn4   trim4 xn trim4 vss nmos_lvt l=20n nfin=16   $ 16 fins: binary weight
Mvn5   trim5 xn trim5 vss nmos_lvt l=20n nfin=32   $ 32 fins: binary weight

* fixed copy on xp, held at code 32
Mvp0   vss   xp vss   vss nmos_lvt l=20n nfin=1    $ copy of Mvn0, on
Mvp1   vss   xp vss   vss nmos_lvt l=20n nfin=2    $ copy of Mvn1, on
Mvp2   vss   xp vss   vss nmos_lvt l=20n nfin=4    $ copy of Mvn2, on
Mvp3   vss   xp vss   vss nmos_lvt l=20n nfin=8    $ copy of Mvn3, on
Mvp4   vss   xp vss   vss nmos_lvt l=20n nfin=16   $ copy of Mvn4, on
Mvp5   vdd   xp vdd   vss nmos_lvt l=20n nfin=32   $ copy of Mvn5, off

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* NAND pair, so a low-going StrongARM output sets its side and the precharge
* (both high) holds the last decision.

Mqp1   q    outn vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: drives the demux latch
Mqp2   q    qb   vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: holds q
Mqn1   q    outn qs  vss nmos_lvt  l=20n nfin=2    $ 2 fins: stack of two
Mqn2   qs   qb   vss vss nmos_lvt  l=20n nfin=2    $ 2 fins: stack of two
Mbp1   qb   outp vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: matches Mqp1
Mbp2   qb   q    vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: matches Mqp2
Mbn1   qb   outp bs  vss nmos_lvt  l=20n nfin=2    $ 2 fins: matches Mqn1
Mbn2   bs   q    vss vss nmos_lvt  l=20n nfin=2    $ 2 fins: matches Mqn2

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
Cw_bs   bs   vss {0.15f*wire_scale*cscale}

.ends rx_slicer
