* ----------------------------------------------------------------------------
* rx_divider.sp  lane clock divider by 2 and by 4
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* A two-bit synchronous counter on the rising edge of clk, so div4 always
* toggles together with a falling edge of div2. rx_demux relies on this
* phase. rst_n low loads 00 on the next rising edge.

.subckt rx_divider clk rst_n div2 div2b div4 div4b vdd vss

* counter
X0     clk n0 q0 vdd vss rx_flop
X1     clk n1 q1 vdd vss rx_flop

* reset phase
Mr1    rstb rst_n vdd vdd pmos_lvt l=20n nfin=1    $ 1 fin: static input, two gates of load
Mr2    rstb rst_n vss vss nmos_lvt l=20n nfin=1    $ 1 fin: as Mr1

* complements for the next-state logic
Mi1    q0b  q0   vdd  vdd pmos_lvt l=20n nfin=1    $ 1 fin: mux gates and div2 driver
Mi2    q0b  q0   vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: as Mi1
Mi3    q1b  q1   vdd  vdd pmos_lvt l=20n nfin=1    $ 1 fin: mux input and div4 driver
Mi4    q1b  q1   vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: as Mi3

* n0 = rst_n and not q0
Mn1    n0a  rstb vdd  vdd pmos_lvt l=20n nfin=2    $ 2 fins: series pair of the NOR
Mn2    n0   q0   n0a  vdd pmos_lvt l=20n nfin=2    $ 2 fins: series pair of the NOR
Mn3    n0   rstb vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: one flop input of load
Mn4    n0   q0   vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: as Mn3

* x1 = q1 xnor q0, as a pass-gate mux on q0
Mx1    q1   q0   x1   vss nmos_lvt l=20n nfin=1    $ 1 fin: passes q1 while q0 is high
Mx2    q1   q0b  x1   vdd pmos_lvt l=20n nfin=1    $ 1 fin: pairs Mx1
Mx3    q1b  q0b  x1   vss nmos_lvt l=20n nfin=1    $ 1 fin: passes q1b while q0 is low
Mx4    q1b  q0   x1   vdd pmos_lvt l=20n nfin=1    $ 1 fin: pairs Mx3

* n1 = rst_n and (q1 xor q0)
Mn5    n1a  rstb vdd  vdd pmos_lvt l=20n nfin=2    $ 2 fins: series pair of the NOR
Mn6    n1   x1   n1a  vdd pmos_lvt l=20n nfin=2    $ 2 fins: series pair of the NOR
Mn7    n1   rstb vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: one flop input of load
Mn8    n1   x1   vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: as Mn7

* output drivers
* The complements are driven from q0 and q1, the true outputs from q0b and
* q1b, so div2 and div4 trail their complements by one small inverter.
Md1    div2b q0  vdd  vdd pmos_lvt l=20n nfin=2    $ 2 fins: two demux flop clocks
Md2    div2b q0  vss  vss nmos_lvt l=20n nfin=1    $ 1 fin: half of Md1
Md3    div2  q0b vdd  vdd pmos_lvt l=20n nfin=4    $ 4 fins: four demux flop clocks
Md4    div2  q0b vss  vss nmos_lvt l=20n nfin=2    $ 2 fins: half of Md3
Md5    div4b q1  vdd  vdd pmos_lvt l=20n nfin=6    $ 6 fins: eight demux flop clocks
Md6    div4b q1  vss  vss nmos_lvt l=20n nfin=3    $ 3 fins: half of Md5
Md7    div4  q1b vdd  vdd pmos_lvt l=20n nfin=4    $ 4 fins: four flop clocks and the rx_clk1p25 buffer
Md8    div4  q1b vss  vss nmos_lvt l=20n nfin=2    $ 2 fins: half of Md7

* wire loads
Cw_n0    n0    vss {0.15f*wire_scale*cscale}
Cw_n1    n1    vss {0.15f*wire_scale*cscale}
Cw_q0    q0    vss {0.15f*wire_scale*cscale}
Cw_q1    q1    vss {0.15f*wire_scale*cscale}
Cw_rstb  rstb  vss {0.15f*wire_scale*cscale}
Cw_q0b   q0b   vss {0.15f*wire_scale*cscale}
Cw_q1b   q1b   vss {0.15f*wire_scale*cscale}
Cw_n0a   n0a   vss {0.15f*wire_scale*cscale}
Cw_n1a   n1a   vss {0.15f*wire_scale*cscale}
Cw_x1    x1    vss {0.15f*wire_scale*cscale}
Cw_div2  div2  vss {0.15f*wire_scale*cscale}
Cw_div2b div2b vss {0.15f*wire_scale*cscale}
Cw_div4  div4  vss {0.15f*wire_scale*cscale}
Cw_div4b div4b vss {0.15f*wire_scale*cscale}

.ends rx_divider
