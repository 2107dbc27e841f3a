* ----------------------------------------------------------------------------
* lane_levels.sp  lane levels above the leaf blocks
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Transmitter lane
* ----------------------------------------------------------------------------
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 clk5 clk2p5 clk1p25 idle pad vdd_ser vdd_drv vss
Xser   d0 d1 d2 d3 d4 d5 d6 d7 clk5 clk2p5 clk1p25 dout vdd_ser vss tx_serializer
Xdrv   dout idle pad vdd_drv vss tx_driver
Xpad   pad vdd_drv vss pad_esd
Cw_dout dout vss {0.15f*wire_scale*cscale}
.ends tx_lane

* ----------------------------------------------------------------------------
* Forwarded clock transmitter, one differential pair
* ----------------------------------------------------------------------------
.subckt tx_clock ckp ckn idle padp padn vdd vss
Xdrvp  ckp idle padp vdd vss tx_driver
Xdrvn  ckn idle padn vdd vss tx_driver
Xpadp  padp vdd vss pad_esd
Xpadn  padn vdd vss pad_esd
.ends tx_clock

* ----------------------------------------------------------------------------
* Shared receive clock path, one phase
* ----------------------------------------------------------------------------
* clk_rx and three CML stages drive the middle of the spine; side a carries
* the lane under test at its far tap, side b the other eight lanes.
.subckt rx_clock_phase padp padn a1p a1n a2p a2n a3p a3n a4p a4n a5p a5n a6p a6n
+ a7p a7n a8p a8n b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n b7p b7n b8p b8n
+ nbias vdd_rx vdd_buf vss
Xpadp  padp vdd_rx vss pad_esd
Xpadn  padn vdd_rx vss pad_esd
Xrx    padp padn r0p r0n nbias vdd_rx vss clk_rx
Xbuf1  r0p r0n r1p r1n nbias vdd_buf vss clk_buffer scale=1
Xbuf2  r1p r1n r2p r2n nbias vdd_buf vss clk_buffer scale=2
Xbuf3  r2p r2n sp sn nbias vdd_buf vss clk_buffer scale=7 load=1.3
Xsap   sp a1p a2p a3p a4p a5p a6p a7p a8p vss clk_spine
Xsan   sn a1n a2n a3n a4n a5n a6n a7n a8n vss clk_spine
Xsbp   sp b1p b2p b3p b4p b5p b6p b7p b8p vss clk_spine
Xsbn   sn b1n b2n b3n b4n b5n b6n b7n b8n vss clk_spine
Cw_r0p r0p vss {0.15f*wire_scale*cscale}
Cw_r0n r0n vss {0.15f*wire_scale*cscale}
Cw_r1p r1p vss {0.15f*wire_scale*cscale}
Cw_r1n r1n vss {0.15f*wire_scale*cscale}
Cw_r2p r2p vss {0.15f*wire_scale*cscale}
Cw_r2n r2n vss {0.15f*wire_scale*cscale}
.ends rx_clock_phase

* ----------------------------------------------------------------------------
* Other lanes' interpolator inputs along the spine
* ----------------------------------------------------------------------------
.subckt spine_loads a1ip a1in a2ip a2in a3ip a3in a4ip a4in a5ip a5in a6ip a6in a7ip a7in
+ b1ip b1in b2ip b2in b3ip b3in b4ip b4in b5ip b5in b6ip b6in b7ip b7in b8ip b8in
+ a1qp a1qn a2qp a2qn a3qp a3qn a4qp a4qn a5qp a5qn a6qp a6qn a7qp a7qn
+ b1qp b1qn b2qp b2qn b3qp b3qn b4qp b4qn b5qp b5qn b6qp b6qn b7qp b7qn b8qp b8qn
+ nbias vdd vss
Xa1 a1ip a1in a1qp a1qn nbias vdd vss clk_interp_load
Xa2 a2ip a2in a2qp a2qn nbias vdd vss clk_interp_load
Xa3 a3ip a3in a3qp a3qn nbias vdd vss clk_interp_load
Xa4 a4ip a4in a4qp a4qn nbias vdd vss clk_interp_load
Xa5 a5ip a5in a5qp a5qn nbias vdd vss clk_interp_load
Xa6 a6ip a6in a6qp a6qn nbias vdd vss clk_interp_load
Xa7 a7ip a7in a7qp a7qn nbias vdd vss clk_interp_load
Xb1 b1ip b1in b1qp b1qn nbias vdd vss clk_interp_load
Xb2 b2ip b2in b2qp b2qn nbias vdd vss clk_interp_load
Xb3 b3ip b3in b3qp b3qn nbias vdd vss clk_interp_load
Xb4 b4ip b4in b4qp b4qn nbias vdd vss clk_interp_load
Xb5 b5ip b5in b5qp b5qn nbias vdd vss clk_interp_load
Xb6 b6ip b6in b6qp b6qn nbias vdd vss clk_interp_load
Xb7 b7ip b7in b7qp b7qn nbias vdd vss clk_interp_load
Xb8 b8ip b8in b8qp b8qn nbias vdd vss clk_interp_load
.ends spine_loads

* ----------------------------------------------------------------------------
* Lane clock: interpolator and converter
* ----------------------------------------------------------------------------
.subckt rx_lane_clock ip in qp qn code0 code1 code2 code3 code4 code5 clk clkb nbias vdd_pi vdd_c2c vss
Xpi    ip in qp qn code0 code1 code2 code3 code4 code5 pip pin nbias vdd_pi vss clk_interp
Xc2c   pip pin clk clkb nbias vdd_c2c vss clk_c2c
Cw_pip pip vss {0.15f*wire_scale*cscale}
Cw_pin pin vss {0.15f*wire_scale*cscale}
.ends rx_lane_clock

* ----------------------------------------------------------------------------
* Receiver lane data path
* ----------------------------------------------------------------------------
.subckt rx_lane_data pad clk clkb te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 rxclk prep pren nbias vdd_term vdd_pre vdd_slc vdd_div vdd_dmx vss
Xpad   pad vdd_term vss pad_esd
Xterm  pad ref vdd_term vss rx_term
Xpre   pad ref prep pren nbias vdd_pre vss rx_preamp
Xeven  prep pren clk te0 te1 te2 te3 te4 te5 even evenb vdd_slc vss rx_slicer
Xodd   prep pren clkb to0 to1 to2 to3 to4 to5 odd oddb vdd_slc vss rx_slicer
Xdiv   clk rst_n div2 div2b div4 div4b vdd_div vss rx_divider
Xdmx   even odd clk clkb div2 div2b div4 div4b d0 d1 d2 d3 d4 d5 d6 d7 vdd_dmx vss rx_demux
Xclko  vss vdd_div div4 rxclk BUFx2_ASAP7_75t_R
Cw_ref   ref   vss {0.15f*wire_scale*cscale}
Cw_prep  prep  vss {0.15f*wire_scale*cscale}
Cw_pren  pren  vss {0.15f*wire_scale*cscale}
Cw_even  even  vss {0.15f*wire_scale*cscale}
Cw_evenb evenb vss {0.15f*wire_scale*cscale}
Cw_odd   odd   vss {0.15f*wire_scale*cscale}
Cw_oddb  oddb  vss {0.15f*wire_scale*cscale}
Cw_div2  div2  vss {0.15f*wire_scale*cscale}
Cw_div2b div2b vss {0.15f*wire_scale*cscale}
Cw_div4  div4  vss {0.15f*wire_scale*cscale}
Cw_div4b div4b vss {0.15f*wire_scale*cscale}
.ends rx_lane_data
