* ----------------------------------------------------------------------------
* tx_serializer.sp  8:1 retimed mux tree, d0 first
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Clock split
* ----------------------------------------------------------------------------
* ckt follows ck through two inverters. ckb is its complement, taken from the
* first inverter through a pass gate whose delay matches the second one.

.subckt tx_serializer_clock ck ckt ckb vdd vss params: pmos_fins=8 nmos_fins=6

* first inverter
Ma    ckn  ck    vdd  vdd  pmos_lvt l=20n nfin=3             $ 3 fins: small load on the bench buffer
Mb    ckn  ck    vss  vss  nmos_lvt l=20n nfin=2             $ 2 fins: pmos over nmos near 1.5 for equal edges

* true clock
Mc    ckt  ckn   vdd  vdd  pmos_lvt l=20n nfin={pmos_fins}   $ set by the clock gates it drives
Md    ckt  ckn   vss  vss  nmos_lvt l=20n nfin={nmos_fins}   $ pmos over nmos near 1.5 for equal edges

* complement
Me    ckb  vdd   ckn  vss  nmos_lvt l=20n nfin=2             $ 2 fins: pass gate matches the delay of Mc
Mf    ckb  vss   ckn  vdd  pmos_lvt l=20n nfin=2             $ 2 fins: other half of the pass gate

Cw_ckn  ckn  vss  {0.15f*wire_scale*cscale}
Cw_ckt  ckt  vss  {0.15f*wire_scale*cscale}
Cw_ckb  ckb  vss  {0.15f*wire_scale*cscale}

.ends tx_serializer_clock

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Static C2MOS latch with a clocked keeper, q follows d while ck is high.

.subckt tx_serializer_latch ck ckb d q vdd vss

* clocked input stage
Ma    pa   d     vdd  vdd  pmos_lvt l=20n nfin=2             $ 2 fins: input stack, settles in 30 ps
Mb    x    ckb   pa   vdd  pmos_lvt l=20n nfin=2             $ 2 fins: clock switch of the stack
Mc    x    ck    na   vss  nmos_lvt l=20n nfin=2             $ as Mb
Md    na   d     vss  vss  nmos_lvt l=20n nfin=2             $ as Ma

* output
Me    q    x     vdd  vdd  pmos_lvt l=20n nfin=2             $ 2 fins: drives a latch or a mux leg
Mf    q    x     vss  vss  nmos_lvt l=20n nfin=2             $ as Me

* keeper, on while ck is low
Mg    kp   q     vdd  vdd  pmos_lvt l=20n nfin=1             $ 1 fin: keeper only
Mh    x    ck    kp   vdd  pmos_lvt l=20n nfin=1             $ as Mg
Mi    x    ckb   kn   vss  nmos_lvt l=20n nfin=1             $ as Mg
Mj    kn   q     vss  vss  nmos_lvt l=20n nfin=1             $ as Mg

Cw_pa   pa   vss  {0.15f*wire_scale*cscale}
Cw_na   na   vss  {0.15f*wire_scale*cscale}
Cw_x    x    vss  {0.15f*wire_scale*cscale}
Cw_q    q    vss  {0.15f*wire_scale*cscale}
Cw_kp   kp   vss  {0.15f*wire_scale*cscale}
Cw_kn   kn   vss  {0.15f*wire_scale*cscale}

.ends tx_serializer_latch

* ----------------------------------------------------------------------------
* 2:1 mux
* ----------------------------------------------------------------------------
* The mux samples on the falling edge of ck, in the middle of the bits of the
* stage before, which switch on the common rising edges. The first bit is
* shown while ck is low. The second, held half a period longer by a latch
* open on the low clock, is shown while ck is high. y is inverted.

.subckt tx_serializer_mux first second ck ckb y vdd vss params: pass_fins=2 pmos_fins=3 nmos_fins=2

* first bit, low clock
Xa    ck   ckb   first   qa   vdd  vss  tx_serializer_latch

* second bit, high clock
Xb    ck   ckb   second  pb   vdd  vss  tx_serializer_latch
Xc    ckb  ck    pb      qb   vdd  vss  tx_serializer_latch

* mux and restore
Mm    m    ckb   qa   vss  nmos_lvt l=20n nfin={pass_fins}   $ pass gate into one inverter
Mn    m    ck    qa   vdd  pmos_lvt l=20n nfin={pass_fins}
Mo    m    ck    qb   vss  nmos_lvt l=20n nfin={pass_fins}
Mp    m    ckb   qb   vdd  pmos_lvt l=20n nfin={pass_fins}
Mq    y    m     vdd  vdd  pmos_lvt l=20n nfin={pmos_fins}   $ drives the next stage's latches
Mr    y    m     vss  vss  nmos_lvt l=20n nfin={nmos_fins}   $ pmos over nmos near 1.5

Cw_m    m    vss  {0.15f*wire_scale*cscale}
Cw_y    y    vss  {0.15f*wire_scale*cscale}

.ends tx_serializer_mux

* ----------------------------------------------------------------------------
* Serializer
* ----------------------------------------------------------------------------
* Every stage inverts, so dout takes one more inverter.

.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 clk5 clk2p5 clk1p25 dout vdd vss

* clock splits
Xc1   clk1p25  c1t  c1b  vdd  vss  tx_serializer_clock pmos_fins=8 nmos_fins=6   $ 4 muxes, 8 clock gates each
Xc2   clk2p5   c2t  c2b  vdd  vss  tx_serializer_clock pmos_fins=6 nmos_fins=4   $ 2 muxes, 8 clock gates each
Xc3   clk5     c3t  c3b  vdd  vss  tx_serializer_clock pmos_fins=4 nmos_fins=3   $ 8 clock gates of one mux

* 8:4 stage at 1.25 GHz
Xu04  d0   d4   c1t  c1b  q04  vdd  vss  tx_serializer_mux
Xu26  d2   d6   c1t  c1b  q26  vdd  vss  tx_serializer_mux
Xu15  d1   d5   c1t  c1b  q15  vdd  vss  tx_serializer_mux
Xu37  d3   d7   c1t  c1b  q37  vdd  vss  tx_serializer_mux

* 4:2 stage at 2.5 GHz
Xue   q04  q26  c2t  c2b  ev   vdd  vss  tx_serializer_mux
Xuo   q15  q37  c2t  c2b  od   vdd  vss  tx_serializer_mux

* 2:1 stage at 5 GHz
Xuf   ev   od   c3t  c3b  mo   vdd  vss  tx_serializer_mux pass_fins=3 pmos_fins=4 nmos_fins=3   $ wider: drives the 10-fin output inverter

* output inverter
Mob1  dout mo    vdd  vdd  pmos_lvt l=20n nfin=6             $ 6 fins: drives the driver's gates, 2 fF
Mob2  dout mo    vss  vss  nmos_lvt l=20n nfin=4             $ 4 fins: pmos over nmos near 1.5

Cw_dout dout vss  {0.15f*wire_scale*cscale}

.ends tx_serializer
