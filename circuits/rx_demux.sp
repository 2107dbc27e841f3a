* ----------------------------------------------------------------------------
* rx_demux.sp  1:8 receive demux, even and odd 1:4 halves
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Demux latch
* ----------------------------------------------------------------------------
* Transmission-gate latch with a clocked keeper, q follows d while ck is low.

.subckt rx_demux_latch ck d q vdd vss

* local clock phases
Mc1    ckn  ck   vdd  vdd pmos_lvt l=20n nfin=2    $ 2 fins: drives three gates, 10 ps edge
Mc2    ckn  ck   vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: half of Mc1 for equal edges
Mc3    ckp  ckn  vdd  vdd pmos_lvt l=20n nfin=2    $ as Mc1
Mc4    ckp  ckn  vss  vss nmos_lvt l=20n nfin=1    $ as Mc2

* pass gate and keeper
Mm1    d    ckn  m    vss nmos_lvt l=20n nfin=1    $ 1 fin: one gate of load on m
Mm2    d    ckp  m    vdd pmos_lvt l=20n nfin=1    $ 1 fin: pairs Mm1
Mm3    mb   m    vdd  vdd pmos_lvt l=20n nfin=2    $ 2 fins: drives output and keeper
Mm4    mb   m    vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: half of Mm3
Mm5    km1  mb   vdd  vdd pmos_lvt l=20n nfin=1    $ 1 fin: keeper, weaker than the gate path
Mm6    m    ckn  km1  vdd pmos_lvt l=20n nfin=1    $ 1 fin: keeper on while ck is high
Mm7    m    ckp  km0  vss nmos_lvt l=20n nfin=1    $ 1 fin: keeper on while ck is high
Mm8    km0  mb   vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: keeper

* output
Mo1    q    mb   vdd  vdd pmos_lvt l=20n nfin=2    $ 2 fins: drives four flop inputs
Mo2    q    mb   vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: half of Mo1

Cw_ckn ckn vss {0.15f*wire_scale*cscale}
Cw_ckp ckp vss {0.15f*wire_scale*cscale}
Cw_m   m   vss {0.15f*wire_scale*cscale}
Cw_mb  mb  vss {0.15f*wire_scale*cscale}
Cw_km1 km1 vss {0.15f*wire_scale*cscale}
Cw_km0 km0 vss {0.15f*wire_scale*cscale}
Cw_q   q   vss {0.15f*wire_scale*cscale}

.ends rx_demux_latch

* ----------------------------------------------------------------------------
* Demux
* ----------------------------------------------------------------------------

.subckt rx_demux even odd clk clkb div2 div2b div4 div4b d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* even retiming
* The even slicer changes about 25 ps after clk rises, just as the latch
* closes, so the data is delayed by two inverters to widen the hold margin.
* The latch closes on clk itself rather than clkb, the net that clocks the
* even slicer, so clkb is unused here. Both halves then change after the
* falling edge of clk.
Mv1    evn  even vdd  vdd pmos_lvt l=20n nfin=1    $ 1 fin: slow on purpose, hold delay
Mv2    evn  even vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: as Mv1
Mv3    evd  evn  vdd  vdd pmos_lvt l=20n nfin=1    $ 1 fin: as Mv1
Mv4    evd  evn  vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: as Mv1
Xel    clk evd evr vdd vss rx_demux_latch

* first 1:2 stage on div2
* The div2b sample is retimed on div2, so both outputs of a half change after
* the rising edge of div2, half a div2 cycle away from every div4 edge.
Xe1a   div2  evr e1l vdd vss rx_flop
Xe1b   div2b evr e1b vdd vss rx_flop
Xe1c   div2  e1b e1e vdd vss rx_flop
Xo1a   div2  odd o1l vdd vss rx_flop
Xo1b   div2b odd o1b vdd vss rx_flop
Xo1c   div2  o1b o1e vdd vss rx_flop

* second 1:2 stage on div4
* Each first-stage output is taken on both edges of div4, and the rising-edge
* sample is retimed on div4b, so all eight bits change after the falling edge
* of div4 and hold through its rising edge.
Xe2ea  div4  e1e e2ea vdd vss rx_flop
Xe2ec  div4b e2ea d0i vdd vss rx_flop
Xe2eb  div4b e1e d4i vdd vss rx_flop
Xe2la  div4  e1l e2la vdd vss rx_flop
Xe2lc  div4b e2la d2i vdd vss rx_flop
Xe2lb  div4b e1l d6i vdd vss rx_flop
Xo2ea  div4  o1e o2ea vdd vss rx_flop
Xo2ec  div4b o2ea d1i vdd vss rx_flop
Xo2eb  div4b o1e d5i vdd vss rx_flop
Xo2la  div4  o1l o2la vdd vss rx_flop
Xo2lc  div4b o2la d3i vdd vss rx_flop
Xo2lb  div4b o1l d7i vdd vss rx_flop

* output buffers
* d0 is the earliest bit. Rising-edge samples of div4 are older than
* falling-edge ones, and the div2b sample of each half is the older of a pair.
Mb0a   d0n  d0i  vdd  vdd pmos_lvt l=20n nfin=1    $ 1 fin: light load on the flop
Mb0b   d0n  d0i  vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: as Mb0a
Mb0c   d0   d0n  vdd  vdd pmos_lvt l=20n nfin=4    $ 4 fins: route and flop input in the logic
Mb0d   d0   d0n  vss  vss nmos_lvt l=20n nfin=2    $ 2 fins: half of Mb0c
Mb1a   d1n  d1i  vdd  vdd pmos_lvt l=20n nfin=1    $ as Mb0a
Mb1b   d1n  d1i  vss  vss nmos_lvt l=20n nfin=1    $ as Mb0b
Mb1c   d1   d1n  vdd  vdd pmos_lvt l=20n nfin=4    $ as Mb0c
Mb1d   d1   d1n  vss  vss nmos_lvt l=20n nfin=2    $ as Mb0d
Mb2a   d2n  d2i  vdd  vdd pmos_lvt l=20n nfin=1    $ as Mb0a
Mb2b   d2n  d2i  vss  vss nmos_lvt l=20n nfin=1    $ as Mb0b
Mb2c   d2   d2n  vdd  vdd pmos_lvt l=20n nfin=4    $ as Mb0c
Mb2d   d2   d2n  vss  vss nmos_lvt l=20n nfin=2    $ as Mb0d
Mb3a   d3n  d3i  vdd  vdd pmos_lvt l=20n nfin=1    $ as Mb0a
Mb3b   d3n  d3i  vss  vss nmos_lvt l=20n nfin=1    $ as Mb0b
Mb3c   d3   d3n  vdd  vdd pmos_lvt l=20n nfin=4    $ as Mb0c
Mb3d   d3   d3n  vss  vss nmos_lvt l=20n nfin=2    $ as Mb0d
Mb4a   d4n  d4i  vdd  vdd pmos_lvt l=20n nfin=1    $ as Mb0a
Mb4b   d4n  d4i  vss  vss nmos_lvt l=20n nfin=1    $ as Mb0b
Mb4c   d4   d4n  vdd  vdd pmos_lvt l=20n nfin=4    $ as Mb0c
Mb4d   d4   d4n  vss  vss nmos_lvt l=20n nfin=2    $ as Mb0d
Mb5a   d5n  d5i  vdd  vdd pmos_lvt l=20n nfin=1    $ as Mb0a
Mb5b   d5n  d5i  vss  vss nmos_lvt l=20n nfin=1    $ as Mb0b
Mb5c   d5   d5n  vdd  vdd pmos_lvt l=20n nfin=4    $ as Mb0c
Mb5d   d5   d5n  vss  vss nmos_lvt l=20n nfin=2    $ as Mb0d
Mb6a   d6n  d6i  vdd  vdd pmos_lvt l=20n nfin=1    $ as Mb0a
Mb6b   d6n  d6i  vss  vss nmos_lvt l=20n nfin=1    $ as Mb0b
Mb6c   d6   d6n  vdd  vdd pmos_lvt l=20n nfin=4    $ as Mb0c
Mb6d   d6   d6n  vss  vss nmos_lvt l=20n nfin=2    $ as Mb0d
Mb7a   d7n  d7i  vdd  vdd pmos_lvt l=20n nfin=1    $ as Mb0a
Mb7b   d7n  d7i  vss  vss nmos_lvt l=20n nfin=1    $ as Mb0b
Mb7c   d7   d7n  vdd  vdd pmos_lvt l=20n nfin=4    $ as Mb0c
Mb7d   d7   d7n  vss  vss nmos_lvt l=20n nfin=2    $ as Mb0d

* wire loads
Cw_evn  evn  vss {0.15f*wire_scale*cscale}
Cw_evd  evd  vss {0.15f*wire_scale*cscale}
Cw_evr  evr  vss {0.15f*wire_scale*cscale}
Cw_e1l  e1l  vss {0.15f*wire_scale*cscale}
Cw_e1b  e1b  vss {0.15f*wire_scale*cscale}
Cw_e1e  e1e  vss {0.15f*wire_scale*cscale}
Cw_o1l  o1l  vss {0.15f*wire_scale*cscale}
Cw_o1b  o1b  vss {0.15f*wire_scale*cscale}
Cw_o1e  o1e  vss {0.15f*wire_scale*cscale}
Cw_e2ea e2ea vss {0.15f*wire_scale*cscale}
Cw_e2la e2la vss {0.15f*wire_scale*cscale}
Cw_o2ea o2ea vss {0.15f*wire_scale*cscale}
Cw_o2la o2la vss {0.15f*wire_scale*cscale}
Cw_d0i  d0i  vss {0.15f*wire_scale*cscale}
Cw_d1i  d1i  vss {0.15f*wire_scale*cscale}
Cw_d2i  d2i  vss {0.15f*wire_scale*cscale}
Cw_d3i  d3i  vss {0.15f*wire_scale*cscale}
Cw_d4i  d4i  vss {0.15f*wire_scale*cscale}
Cw_d5i  d5i  vss {0.15f*wire_scale*cscale}
Cw_d6i  d6i  vss {0.15f*wire_scale*cscale}
Cw_d7i  d7i  vss {0.15f*wire_scale*cscale}
Cw_d0n  d0n  vss {0.15f*wire_scale*cscale}
Cw_d1n  d1n  vss {0.15f*wire_scale*cscale}
Cw_d2n  d2n  vss {0.15f*wire_scale*cscale}
Cw_d3n  d3n  vss {0.15f*wire_scale*cscale}
Cw_d4n  d4n  vss {0.15f*wire_scale*cscale}
Cw_d5n  d5n  vss {0.15f*wire_scale*cscale}
Cw_d6n  d6n  vss {0.15f*wire_scale*cscale}
Cw_d7n  d7n  vss {0.15f*wire_scale*cscale}
Cw_d0   d0   vss {0.15f*wire_scale*cscale}
Cw_d1   d1   vss {0.15f*wire_scale*cscale}
Cw_d2   d2   vss {0.15f*wire_scale*cscale}
Cw_d3   d3   vss {0.15f*wire_scale*cscale}
Cw_d4   d4   vss {0.15f*wire_scale*cscale}
Cw_d5   d5   vss {0.15f*wire_scale*cscale}
Cw_d6   d6   vss {0.15f*wire_scale*cscale}
Cw_d7   d7   vss {0.15f*wire_scale*cscale}

.ends rx_demux
