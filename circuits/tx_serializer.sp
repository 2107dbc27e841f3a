* ----------------------------------------------------------------------------
* tx_serializer.sp  8:1 retimed mux tree, d0 first
* ----------------------------------------------------------------------------
.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 clk5 clk2p5 clk1p25 dout vdd vss

* Every stage samples its inputs on the falling edge of its own clock, the
* middle of the eye of the stage before, because all bench clocks rise
* together and the previous stage switches on those rising edges.
* The first bit goes out while the clock is high and the second, held by a
* latch open on the high clock, while it is low.

* ----------------------------------------------------------------------------
* 8:4 stage at 1.25 GHz
* ----------------------------------------------------------------------------
* clock split
Mc1a   c1n   clk1p25 vdd   vdd  pmos_lvt l=20n nfin=3
Mc1b   c1n   clk1p25 vss   vss  nmos_lvt l=20n nfin=2
Mc1c   c1t   c1n     vdd   vdd  pmos_lvt l=20n nfin=8
Mc1d   c1t   c1n     vss   vss  nmos_lvt l=20n nfin=6
Mc1e   c1b   vdd     c1n   vss  nmos_lvt l=20n nfin=2
Mc1f   c1b   vss     c1n   vdd  pmos_lvt l=20n nfin=2

* d0 first, d4 second
Xu04fa  vss vdd c1t d0   u04fa  DFFLQNx1_ASAP7_75t_R
Xu04fb  vss vdd c1t d4   u04fb  DFFLQNx1_ASAP7_75t_R
Xu04lb  vss vdd c1t u04fb u04lb  DHLx1_ASAP7_75t_R
Mu04a  u04m c1t u04fa vss nmos_lvt l=20n nfin=2
Mu04b  u04m c1b u04fa vdd pmos_lvt l=20n nfin=2
Mu04c  u04m c1b u04lb vss nmos_lvt l=20n nfin=2
Mu04d  u04m c1t u04lb vdd pmos_lvt l=20n nfin=2
Mu04e  q04 u04m vdd vdd pmos_lvt l=20n nfin=3
Mu04f  q04 u04m vss vss nmos_lvt l=20n nfin=2

* d2 first, d6 second
Xu26fa  vss vdd c1t d2   u26fa  DFFLQNx1_ASAP7_75t_R
Xu26fb  vss vdd c1t d6   u26fb  DFFLQNx1_ASAP7_75t_R
Xu26lb  vss vdd c1t u26fb u26lb  DHLx1_ASAP7_75t_R
Mu26a  u26m c1t u26fa vss nmos_lvt l=20n nfin=2
Mu26b  u26m c1b u26fa vdd pmos_lvt l=20n nfin=2
Mu26c  u26m c1b u26lb vss nmos_lvt l=20n nfin=2
Mu26d  u26m c1t u26lb vdd pmos_lvt l=20n nfin=2
Mu26e  q26 u26m vdd vdd pmos_lvt l=20n nfin=3
Mu26f  q26 u26m vss vss nmos_lvt l=20n nfin=2

* d1 first, d5 second
Xu15fa  vss vdd c1t d1   u15fa  DFFLQNx1_ASAP7_75t_R
Xu15fb  vss vdd c1t d5   u15fb  DFFLQNx1_ASAP7_75t_R
Xu15lb  vss vdd c1t u15fb u15lb  DHLx1_ASAP7_75t_R
Mu15a  u15m c1t u15fa vss nmos_lvt l=20n nfin=2
Mu15b  u15m c1b u15fa vdd pmos_lvt l=20n nfin=2
Mu15c  u15m c1b u15lb vss nmos_lvt l=20n nfin=2
Mu15d  u15m c1t u15lb vdd pmos_lvt l=20n nfin=2
Mu15e  q15 u15m vdd vdd pmos_lvt l=20n nfin=3
Mu15f  q15 u15m vss vss nmos_lvt l=20n nfin=2

* d3 first, d7 second
Xu37fa  vss vdd c1t d3   u37fa  DFFLQNx1_ASAP7_75t_R
Xu37fb  vss vdd c1t d7   u37fb  DFFLQNx1_ASAP7_75t_R
Xu37lb  vss vdd c1t u37fb u37lb  DHLx1_ASAP7_75t_R
Mu37a  u37m c1t u37fa vss nmos_lvt l=20n nfin=2
Mu37b  u37m c1b u37fa vdd pmos_lvt l=20n nfin=2
Mu37c  u37m c1b u37lb vss nmos_lvt l=20n nfin=2
Mu37d  u37m c1t u37lb vdd pmos_lvt l=20n nfin=2
Mu37e  q37 u37m vdd vdd pmos_lvt l=20n nfin=3
Mu37f  q37 u37m vss vss nmos_lvt l=20n nfin=2

* ----------------------------------------------------------------------------
* 4:2 stage at 2.5 GHz
* ----------------------------------------------------------------------------
* clock split
Mc2a   c2n   clk2p5  vdd   vdd  pmos_lvt l=20n nfin=3
Mc2b   c2n   clk2p5  vss   vss  nmos_lvt l=20n nfin=2
Mc2c   c2t   c2n     vdd   vdd  pmos_lvt l=20n nfin=6
Mc2d   c2t   c2n     vss   vss  nmos_lvt l=20n nfin=4
Mc2e   c2b   vdd     c2n   vss  nmos_lvt l=20n nfin=2
Mc2f   c2b   vss     c2n   vdd  pmos_lvt l=20n nfin=2

* q04 first, q26 second
Xuefa  vss vdd c2t q04  uefa  DFFLQNx1_ASAP7_75t_R
Xuefb  vss vdd c2t q26  uefb  DFFLQNx1_ASAP7_75t_R
Xuelb  vss vdd c2t uefb uelb  DHLx1_ASAP7_75t_R
Muea  uem c2t uefa vss nmos_lvt l=20n nfin=2
Mueb  uem c2b uefa vdd pmos_lvt l=20n nfin=2
Muec  uem c2b uelb vss nmos_lvt l=20n nfin=2
Mued  uem c2t uelb vdd pmos_lvt l=20n nfin=2
Muee  ev uem vdd vdd pmos_lvt l=20n nfin=3
Muef  ev uem vss vss nmos_lvt l=20n nfin=2

* q15 first, q37 second
Xuofa  vss vdd c2t q15  uofa  DFFLQNx1_ASAP7_75t_R
Xuofb  vss vdd c2t q37  uofb  DFFLQNx1_ASAP7_75t_R
Xuolb  vss vdd c2t uofb uolb  DHLx1_ASAP7_75t_R
Muoa  uom c2t uofa vss nmos_lvt l=20n nfin=2
Muob  uom c2b uofa vdd pmos_lvt l=20n nfin=2
Muoc  uom c2b uolb vss nmos_lvt l=20n nfin=2
Muod  uom c2t uolb vdd pmos_lvt l=20n nfin=2
Muoe  od uom vdd vdd pmos_lvt l=20n nfin=3
Muof  od uom vss vss nmos_lvt l=20n nfin=2

* ----------------------------------------------------------------------------
* 2:1 stage at 5 GHz
* ----------------------------------------------------------------------------
* clock split
Mc3a   c3n   clk5    vdd   vdd  pmos_lvt l=20n nfin=3
Mc3b   c3n   clk5    vss   vss  nmos_lvt l=20n nfin=2
Mc3c   c3t   c3n     vdd   vdd  pmos_lvt l=20n nfin=4
Mc3d   c3t   c3n     vss   vss  nmos_lvt l=20n nfin=3
Mc3e   c3b   vdd     c3n   vss  nmos_lvt l=20n nfin=2
Mc3f   c3b   vss     c3n   vdd  pmos_lvt l=20n nfin=2

* ev first, od second
Xuffa  vss vdd c3t ev   uffa  DFFLQNx1_ASAP7_75t_R
Xuffb  vss vdd c3t od   uffb  DFFLQNx1_ASAP7_75t_R
Xuflb  vss vdd c3t uffb uflb  DHLx1_ASAP7_75t_R
Mufa  ufm c3t uffa vss nmos_lvt l=20n nfin=3
Mufb  ufm c3b uffa vdd pmos_lvt l=20n nfin=3
Mufc  ufm c3b uflb vss nmos_lvt l=20n nfin=3
Mufd  ufm c3t uflb vdd pmos_lvt l=20n nfin=3
Mufe  mo ufm vdd vdd pmos_lvt l=20n nfin=3
Muff  mo ufm vss vss nmos_lvt l=20n nfin=2

* output buffer
Mob1  mob  mo  vdd vdd pmos_lvt l=20n nfin=4
Mob2  mob  mo  vss vss nmos_lvt l=20n nfin=3
Mob3  dout mob vdd vdd pmos_lvt l=20n nfin=10
Mob4  dout mob vss vss nmos_lvt l=20n nfin=7

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_c1n    c1n    vss  {0.15f*wire_scale*cscale}
Cw_c1t    c1t    vss  {0.15f*wire_scale*cscale}
Cw_c1b    c1b    vss  {0.15f*wire_scale*cscale}
Cw_u04fa  u04fa  vss  {0.15f*wire_scale*cscale}
Cw_u04fb  u04fb  vss  {0.15f*wire_scale*cscale}
Cw_u04lb  u04lb  vss  {0.15f*wire_scale*cscale}
Cw_u04m   u04m   vss  {0.15f*wire_scale*cscale}
Cw_q04    q04    vss  {0.15f*wire_scale*cscale}
Cw_u26fa  u26fa  vss  {0.15f*wire_scale*cscale}
Cw_u26fb  u26fb  vss  {0.15f*wire_scale*cscale}
Cw_u26lb  u26lb  vss  {0.15f*wire_scale*cscale}
Cw_u26m   u26m   vss  {0.15f*wire_scale*cscale}
Cw_q26    q26    vss  {0.15f*wire_scale*cscale}
Cw_u15fa  u15fa  vss  {0.15f*wire_scale*cscale}
Cw_u15fb  u15fb  vss  {0.15f*wire_scale*cscale}
Cw_u15lb  u15lb  vss  {0.15f*wire_scale*cscale}
Cw_u15m   u15m   vss  {0.15f*wire_scale*cscale}
Cw_q15    q15    vss  {0.15f*wire_scale*cscale}
Cw_u37fa  u37fa  vss  {0.15f*wire_scale*cscale}
Cw_u37fb  u37fb  vss  {0.15f*wire_scale*cscale}
Cw_u37lb  u37lb  vss  {0.15f*wire_scale*cscale}
Cw_u37m   u37m   vss  {0.15f*wire_scale*cscale}
Cw_q37    q37    vss  {0.15f*wire_scale*cscale}
Cw_c2n    c2n    vss  {0.15f*wire_scale*cscale}
Cw_c2t    c2t    vss  {0.15f*wire_scale*cscale}
Cw_c2b    c2b    vss  {0.15f*wire_scale*cscale}
Cw_uefa   uefa   vss  {0.15f*wire_scale*cscale}
Cw_uefb   uefb   vss  {0.15f*wire_scale*cscale}
Cw_uelb   uelb   vss  {0.15f*wire_scale*cscale}
Cw_uem    uem    vss  {0.15f*wire_scale*cscale}
Cw_ev     ev     vss  {0.15f*wire_scale*cscale}
Cw_uofa   uofa   vss  {0.15f*wire_scale*cscale}
Cw_uofb   uofb   vss  {0.15f*wire_scale*cscale}
Cw_uolb   uolb   vss  {0.15f*wire_scale*cscale}
Cw_uom    uom    vss  {0.15f*wire_scale*cscale}
Cw_od     od     vss  {0.15f*wire_scale*cscale}
Cw_c3n    c3n    vss  {0.15f*wire_scale*cscale}
Cw_c3t    c3t    vss  {0.15f*wire_scale*cscale}
Cw_c3b    c3b    vss  {0.15f*wire_scale*cscale}
Cw_uffa   uffa   vss  {0.15f*wire_scale*cscale}
Cw_uffb   uffb   vss  {0.15f*wire_scale*cscale}
Cw_uflb   uflb   vss  {0.15f*wire_scale*cscale}
Cw_ufm    ufm    vss  {0.15f*wire_scale*cscale}
Cw_mo     mo     vss  {0.15f*wire_scale*cscale}
Cw_mob    mob    vss  {0.15f*wire_scale*cscale}
Cw_dout   dout   vss  {0.15f*wire_scale*cscale}

.ends tx_serializer
