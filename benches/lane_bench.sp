* ----------------------------------------------------------------------------
* lane_bench.sp  bench sections shared by the lane decks
* ----------------------------------------------------------------------------
* Each deck takes the sections it needs with .lib lane_bench.sp NAME. The
* deck defines ripple_amplitude, and the run folder's codes file defines
* pi_code, trim_even and trim_odd.

* ----------------------------------------------------------------------------
* Supplies and block meters
* ----------------------------------------------------------------------------
.lib supplies
Vtx      vddtx     0 {vddtx}
Vbench   vbench    0 {vddtx}
Vrx      vrx_board 0 dc {vddrx} sin({vddrx} {ripple_amplitude} 510e6 0 0 0)
Xpkg     vrx_board vddrx_die package_supply
Xdecap   vddrx_die 0 decap

* meters
Vm_ser   vddtx     vtx_ser        0
Vm_drv   vddtx     vtx_drv        0
Vm_txc   vddtx     vtx_clock      0
Vm_term  vddrx_die vrx_term       0
Vm_pre   vddrx_die vrx_pre        0
Vm_slc   vddrx_die vrx_slc        0
Vm_div   vddrx_die vrx_div        0
Vm_dmx   vddrx_die vrx_dmx        0
Vm_pi    vddrx_die vrx_pi         0
Vm_c2c   vddrx_die vrx_c2c        0
Vm_ckrx  vddrx_die vrx_ckrx       0
Vm_ckbuf vddrx_die vrx_ckbuf      0
Vm_bias  vddrx_die vrx_bias       0
Vm_ld    vddrx_die vrx_loads      0
Vm_nb    vddrx_die vrx_neighbours 0
.endl supplies

* ----------------------------------------------------------------------------
* Bench clocks
* ----------------------------------------------------------------------------
* The first rising edge is at 200 ps (t_ref). I is in phase with tx_clk5 and
* Q follows it by 50 ps.
.lib clocks
* Sine sources drive the kit cells, which make the edges, because every
* corner of a pulse source cost the lane three to five short steps. Each
* sine rests at its minimum (the inverted ones at their maximum) until its
* delay. A sine reaches the cells' thresholds later and more slowly than a
* 20 ps edge, so each is advanced by the extra delay at tt and set 3 mV
* (6 mV for BUFx4) below mid rail to keep the crossings and high times of
* the pulse sources.
Vs_clk5    s_clk5    0 sin({vddtx/2-3m} {vddtx/2} 5e9    145.4p 0 -90)
Vs_clk2p5  s_clk2p5  0 sin({vddtx/2-3m} {vddtx/2} 2.5e9  91.5p  0 -90)
Vs_clk1p25 s_clk1p25 0 sin({vddtx/2-3m} {vddtx/2} 1.25e9 0      0 -83.85)
* Each transmit clock passes two equal INVx2, whose edge asymmetries cancel.
* A BUFx4 stretched the high time of tx_clk5 at the serializer to 102.8 ps
* at ss. The nodeset holds the middle nodes at their level before the first
* edge. Without it an INVx3 pair failed the data path operating point.
Xa_clk5    0 vbench s_clk5    n_clk5     INVx2_ASAP7_75t_R
Xb_clk5    0 vbench n_clk5    tx_clk5    INVx2_ASAP7_75t_R
Xa_clk2p5  0 vbench s_clk2p5  n_clk2p5   INVx2_ASAP7_75t_R
Xb_clk2p5  0 vbench n_clk2p5  tx_clk2p5  INVx2_ASAP7_75t_R
Xa_clk1p25 0 vbench s_clk1p25 n_clk1p25  INVx2_ASAP7_75t_R
Xb_clk1p25 0 vbench n_clk1p25 tx_clk1p25 INVx2_ASAP7_75t_R
.nodeset v(n_clk5)={vddtx} v(n_clk2p5)={vddtx} v(n_clk1p25)={vddtx}

* forwarded root clock
Vs_ckip s_ckip 0 sin({vddtx/2-6m} {vddtx/2} 5e9 139.5p 0 -90)
Vs_ckin s_ckin 0 sin({vddtx/2-6m} {vddtx/2} 5e9 139.5p 0 90)
Vs_ckqp s_ckqp 0 sin({vddtx/2-6m} {vddtx/2} 5e9 189.5p 0 -90)
Vs_ckqn s_ckqn 0 sin({vddtx/2-6m} {vddtx/2} 5e9 189.5p 0 90)
Xb_ckip 0 vbench s_ckip ckip BUFx4_ASAP7_75t_R
Xb_ckin 0 vbench s_ckin ckin BUFx4_ASAP7_75t_R
Xb_ckqp 0 vbench s_ckqp ckqp BUFx4_ASAP7_75t_R
Xb_ckqn 0 vbench s_ckqn ckqn BUFx4_ASAP7_75t_R
.endl clocks

* ----------------------------------------------------------------------------
* Static codes
* ----------------------------------------------------------------------------
.lib codes
* Codes, trims and tx_idle only hold a level, so each enters from a DC
* source through 100 ohm. It is the bench's source impedance, a fixed bench
* value and not an IP resistor, so it does not follow rscale.
.subckt code_levels b0 b1 b2 b3 b4 b5 vss code=0
Vs0 s0 vss {vddrx*(floor(code/1)  - 2*floor(code/2))}
Vs1 s1 vss {vddrx*(floor(code/2)  - 2*floor(code/4))}
Vs2 s2 vss {vddrx*(floor(code/4)  - 2*floor(code/8))}
Vs3 s3 vss {vddrx*(floor(code/8)  - 2*floor(code/16))}
Vs4 s4 vss {vddrx*(floor(code/16) - 2*floor(code/32))}
Vs5 s5 vss {vddrx*(floor(code/32) - 2*floor(code/64))}
Rs0 s0 b0  100
Rs1 s1 b1  100
Rs2 s2 b2  100
Rs3 s3 b3  100
Rs4 s4 b4  100
Rs5 s5 b5  100
.ends code_levels

Xc_pi pi0 pi1 pi2 pi3 pi4 pi5 0 code_levels code={pi_code}
Xc_te te0 te1 te2 te3 te4 te5 0 code_levels code={trim_even}
Xc_to to0 to1 to2 to3 to4 to5 0 code_levels code={trim_odd}

Vs_tx_idle s_tx_idle 0 0
Rs_tx_idle s_tx_idle tx_idle 100
.endl codes

* ----------------------------------------------------------------------------
* Transmitter, channel and neighbours
* ----------------------------------------------------------------------------
* The run folder's sources file holds the data words (s_d0 to s_d7) and the
* neighbours' PRBS (s_left, s_right).
.lib transmitter
Xb_d0 0 vbench s_d0 d0 BUFx2_ASAP7_75t_R
Xb_d1 0 vbench s_d1 d1 BUFx2_ASAP7_75t_R
Xb_d2 0 vbench s_d2 d2 BUFx2_ASAP7_75t_R
Xb_d3 0 vbench s_d3 d3 BUFx2_ASAP7_75t_R
Xb_d4 0 vbench s_d4 d4 BUFx2_ASAP7_75t_R
Xb_d5 0 vbench s_d5 d5 BUFx2_ASAP7_75t_R
Xb_d6 0 vbench s_d6 d6 BUFx2_ASAP7_75t_R
Xb_d7 0 vbench s_d7 d7 BUFx2_ASAP7_75t_R
Rs_left  s_left  txpad_l 50
Rs_right s_right txpad_r 50

Xtx  d0 d1 d2 d3 d4 d5 d6 d7 tx_clk5 tx_clk2p5 tx_clk1p25 tx_idle txpad vtx_ser vtx_drv 0 tx_lane

* package channel, 35 ps longer than the clock channels
Xch  txpad_l txpad txpad_r rxpad_l rxpad rxpad_r 0 channel_data skew=35p

* neighbours' receive ends
Xnpl rxpad_l vrx_neighbours 0 pad_esd
Xntl rxpad_l nref_l vrx_neighbours 0 rx_term
Xnpr rxpad_r vrx_neighbours 0 pad_esd
Xntr rxpad_r nref_r vrx_neighbours 0 rx_term
.endl transmitter

* ----------------------------------------------------------------------------
* Forwarded clock path
* ----------------------------------------------------------------------------
.lib clock_path
Xtci ckip ckin tx_idle cki_txp cki_txn vtx_clock 0 tx_clock
Xtcq ckqp ckqn tx_idle ckq_txp ckq_txn vtx_clock 0 tx_clock
Xchi cki_txp cki_txn cki_rxp cki_rxn 0 channel_pair
Xchq ckq_txp ckq_txn ckq_rxp ckq_rxn 0 channel_pair

* shared receive clock path
Xbias nbias vrx_bias 0 bias
Xcpi cki_rxp cki_rxn
+ ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ia6p ia6n ia7p ia7n ia8p ia8n
+ ib1p ib1n ib2p ib2n ib3p ib3n ib4p ib4n ib5p ib5n ib6p ib6n ib7p ib7n ib8p ib8n
+ nbias vrx_ckrx vrx_ckbuf 0 rx_clock_phase
Xcpq ckq_rxp ckq_rxn
+ qa1p qa1n qa2p qa2n qa3p qa3n qa4p qa4n qa5p qa5n qa6p qa6n qa7p qa7n qa8p qa8n
+ qb1p qb1n qb2p qb2n qb3p qb3n qb4p qb4n qb5p qb5n qb6p qb6n qb7p qb7n qb8p qb8n
+ nbias vrx_ckrx vrx_ckbuf 0 rx_clock_phase
Xld ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ia6p ia6n ia7p ia7n
+ ib1p ib1n ib2p ib2n ib3p ib3n ib4p ib4n ib5p ib5n ib6p ib6n ib7p ib7n ib8p ib8n
+ qa1p qa1n qa2p qa2n qa3p qa3n qa4p qa4n qa5p qa5n qa6p qa6n qa7p qa7n
+ qb1p qb1n qb2p qb2n qb3p qb3n qb4p qb4n qb5p qb5n qb6p qb6n qb7p qb7n qb8p qb8n
+ nbias vrx_loads 0 spine_loads

* lane clock at the far tap of side a
Xrxc ia8p ia8n qa8p qa8n pi0 pi1 pi2 pi3 pi4 pi5 clk clkb nbias vrx_pi vrx_c2c 0 rx_lane_clock
.endl clock_path

* ----------------------------------------------------------------------------
* Receiver data path
* ----------------------------------------------------------------------------
.lib receiver
Xrxd rxpad clk clkb te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 rst_n
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk1p25 prep pren nbias vrx_term vrx_pre vrx_slc vrx_div vrx_dmx 0 rx_lane_data

* divider reset, released at 2 ns
Vs_rst s_rst 0 pwl(0 0 2n 0 2.02n {vddrx})
Xb_rst 0 vbench s_rst rst_n BUFx2_ASAP7_75t_R

* gearbox loads
Cl_rxclk rx_clk1p25 0 2f
Cl_rx0   rx0        0 1f
Cl_rx1   rx1        0 1f
Cl_rx2   rx2        0 1f
Cl_rx3   rx3        0 1f
Cl_rx4   rx4        0 1f
Cl_rx5   rx5        0 1f
Cl_rx6   rx6        0 1f
Cl_rx7   rx7        0 1f
.endl receiver
