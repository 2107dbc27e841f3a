* ----------------------------------------------------------------------------
* rx_slicer.sp  StrongARM slicer with SR latch and offset trim
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Trim cell
* ----------------------------------------------------------------------------
* A series capacitor from an integrating node to a net that a PMOS ties to
* vdd while bit is high. Switching the far end changes the load by less than
* a unit capacitor with its own 0.15 fF wire load would. The idle net floats
* between vdd and about vdd/2 with the node, and a switch to vss in its place
* was turned on when the falling node pulled that net below vss.
* A cell of weight k is k unit cells wide (k fins, k unit capacitors, k unit
* wire loads), so the parasitics keep the binary weighting.
* Each cell drives its own switch gate, because the node's edge couples into
* that gate and both sides must see the same driver.
* The idle net gets its DC level from its own pull-up, an slvt device held
* off, whose leakage of about 1 nA is ten times the switch's and holds the
* net at vdd. The kit draws every gate at 20 nm, and an on device that short
* has about 8 kohm a fin, so even a stack of forty would recharge the net
* within about 160 ps, close to a decision, and weaken the series trim.

.subckt rx_slicer_trim node bit vdd vss weight=1 unit=0.3f
Mgp    gate bit  vdd  vdd pmos_lvt l=20n nfin=1 m={weight}    $ one fin a unit
Mgn    gate bit  vss  vss nmos_lvt l=20n nfin=1 m={weight}    $ one fin a unit
Msw    far  gate vdd  vdd pmos_lvt l=20n nfin=1 m={weight}    $ one fin a unit
Mpu    far  vdd  vdd  vdd pmos_slvt l=20n nfin=1 m={weight}   $ one fin a unit: leakage only, idle net's DC path
Cs     node far  {weight*unit*cscale}
Cw_far far  vss  {weight*0.15f*wire_scale*cscale}
Cw_gt  gate vss  {weight*0.15f*wire_scale*cscale}
.ends rx_slicer_trim

* ----------------------------------------------------------------------------
* Trim bit inverter
* ----------------------------------------------------------------------------

.subckt rx_slicer_inverter in out vdd vss
Mp     out  in   vdd  vdd pmos_lvt l=20n nfin=1          $ static level, one fin
Mn     out  in   vss  vss nmos_lvt l=20n nfin=1
Cw_out out  vss  {0.15f*wire_scale*cscale}
.ends rx_slicer_inverter

.subckt rx_slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
Mtail  tail clk vss  vss nmos_lvt  l=20n nfin=16   $ 16 fins: decides the trim-loaded nodes within 70 ps at ss
Minp   xp   inp tail vss nmos_slvt l=20n nfin=16   $ 16 fins: low overdrive keeps the trim linear
Minn   xn   inn tail vss nmos_slvt l=20n nfin=16   $ 16 fins: matches Minp

* regeneration
Mnp    outn outp xp  vss nmos_lvt  l=20n nfin=3    $ 3 fins: fast regeneration, light load on xp
Mnn    outp outn xn  vss nmos_lvt  l=20n nfin=3    $ 3 fins: matches Mnp
Mpp    outn outp vdd vdd pmos_lvt  l=20n nfin=3    $ 3 fins: holds the losing output high
Mpn    outp outn vdd vdd pmos_lvt  l=20n nfin=3    $ 3 fins: matches Mpp

* precharge
Mrop   outp clk  vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: resets outputs within 30 ps
Mron   outn clk  vdd vdd pmos_lvt  l=20n nfin=2    $ 2 fins: matches Mrop
Mrxp   xp   clk  vdd vdd pmos_lvt  l=20n nfin=10   $ 10 fins: resets xp and its trim bank within 80 ps at ss
Mrxn   xn   clk  vdd vdd pmos_lvt  l=20n nfin=10   $ 10 fins: matches Mrxp

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* xp carries the code and xn its complement, plus one fixed unit on xn, so
* the two nodes always carry 64 units between them and code 32 balances
* them. Each code step moves one unit from xn to xp.

Xtp0   xp   trim0  vdd vss rx_slicer_trim weight=1
Xtp1   xp   trim1  vdd vss rx_slicer_trim weight=2
Xtp2   xp   trim2  vdd vss rx_slicer_trim weight=4
Xtp3   xp   trim3  vdd vss rx_slicer_trim weight=8
Xtp4   xp   trim4  vdd vss rx_slicer_trim weight=16
Xtp5   xp   trim5  vdd vss rx_slicer_trim weight=32
Xtpf   xp   vss    vdd vss rx_slicer_trim weight=1     $ never on: matches Xtnf

Xtn0   xn   trimb0 vdd vss rx_slicer_trim weight=1
Xtn1   xn   trimb1 vdd vss rx_slicer_trim weight=2
Xtn2   xn   trimb2 vdd vss rx_slicer_trim weight=4
Xtn3   xn   trimb3 vdd vss rx_slicer_trim weight=8
Xtn4   xn   trimb4 vdd vss rx_slicer_trim weight=16
Xtn5   xn   trimb5 vdd vss rx_slicer_trim weight=32
Xtnf   xn   vdd    vdd vss rx_slicer_trim weight=1     $ always on: centres code 32

* complement bits
Xi0    trim0 trimb0 vdd vss rx_slicer_inverter
Xi1    trim1 trimb1 vdd vss rx_slicer_inverter
Xi2    trim2 trimb2 vdd vss rx_slicer_inverter
Xi3    trim3 trimb3 vdd vss rx_slicer_inverter
Xi4    trim4 trimb4 vdd vss rx_slicer_inverter
Xi5    trim5 trimb5 vdd vss rx_slicer_inverter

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

.ends rx_slicer
