* ----------------------------------------------------------------------------
* rx_flop.sp  transmission-gate flip-flop of the divider and demux
* ----------------------------------------------------------------------------
* Master and slave with clocked keepers. q takes d on the rising edge of ck.
* The divider's counter bits carry the heavier load (next-state gates and an
* output driver of up to nine fins), with a whole 200 ps cycle to settle. The
* demux flops drive one to three flop inputs.

.subckt rx_flop ck d q vdd vss

* local clock phases
Mc1    ckn  ck   vdd  vdd pmos_lvt l=20n nfin=2    $ 2 fins: drives four gates, 10 ps edge
Mc2    ckn  ck   vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: half of Mc1 for equal edges
Mc3    ckp  ckn  vdd  vdd pmos_lvt l=20n nfin=2    $ as Mc1
Mc4    ckp  ckn  vss  vss nmos_lvt l=20n nfin=1    $ as Mc2

* master, open while ck is low
Mm1    d    ckn  m    vss nmos_lvt l=20n nfin=1    $ 1 fin: one gate of load on m
Mm2    d    ckp  m    vdd pmos_lvt l=20n nfin=1    $ 1 fin: pairs Mm1
Mm3    mb   m    vdd  vdd pmos_lvt l=20n nfin=2    $ 2 fins: drives slave gate and keeper
Mm4    mb   m    vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: half of Mm3
Mm5    km1  mb   vdd  vdd pmos_lvt l=20n nfin=1    $ 1 fin: keeper, weaker than the gate path
Mm6    m    ckn  km1  vdd pmos_lvt l=20n nfin=1    $ 1 fin: keeper on while ck is high
Mm7    m    ckp  km0  vss nmos_lvt l=20n nfin=1    $ 1 fin: keeper on while ck is high
Mm8    km0  mb   vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: keeper

* slave, open while ck is high
Ms1    mb   ckp  s    vss nmos_lvt l=20n nfin=1    $ 1 fin: one gate of load on s
Ms2    mb   ckn  s    vdd pmos_lvt l=20n nfin=1    $ 1 fin: pairs Ms1
Ms3    q    s    vdd  vdd pmos_lvt l=20n nfin=2    $ 2 fins: counter logic or three flop inputs
Ms4    q    s    vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: half of Ms3
Ms5    ks1  q    vdd  vdd pmos_lvt l=20n nfin=1    $ 1 fin: keeper
Ms6    s    ckp  ks1  vdd pmos_lvt l=20n nfin=1    $ 1 fin: keeper on while ck is low
Ms7    s    ckn  ks0  vss nmos_lvt l=20n nfin=1    $ 1 fin: keeper on while ck is low
Ms8    ks0  q    vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: keeper

* wire loads
Cw_ckn ckn vss {0.15f*wire_scale*cscale}
Cw_ckp ckp vss {0.15f*wire_scale*cscale}
Cw_m   m   vss {0.15f*wire_scale*cscale}
Cw_mb  mb  vss {0.15f*wire_scale*cscale}
Cw_km1 km1 vss {0.15f*wire_scale*cscale}
Cw_km0 km0 vss {0.15f*wire_scale*cscale}
Cw_s   s   vss {0.15f*wire_scale*cscale}
Cw_q   q   vss {0.15f*wire_scale*cscale}
Cw_ks1 ks1 vss {0.15f*wire_scale*cscale}
Cw_ks0 ks0 vss {0.15f*wire_scale*cscale}

.ends rx_flop
