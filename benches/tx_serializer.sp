tx_serializer and tx_driver into the receiver termination
* ----------------------------------------------------------------------------
* tx_serializer.sp  serializer and driver, pad timing and power
* ----------------------------------------------------------------------------

.param vddtx = {vdd}
.param vddrx = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Separate sources give the power of each block.
Vser   vser   0  {vddtx}
Vdrv   vdrv   0  {vddtx}
Vbch   vbch   0  {vddtx}
Vrx    vrx    0  {vddrx}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* Rising edges coincide at 200 ps and every 800 ps after, 20 ps ramps.
* Every source has 100 ohm in series. A kit cell input driven straight from
* an ideal source fails the initial transient point in ngspice.
Vc5    gc5    0  pulse(0 {vddtx} 200p 20p 20p 80p  200p)
Vc2    gc2    0  pulse(0 {vddtx} 200p 20p 20p 180p 400p)
Vc1    gc1    0  pulse(0 {vddtx} 200p 20p 20p 380p 800p)
Rc5    gc5    sc5  100
Rc2    gc2    sc2  100
Rc1    gc1    sc1  100
* Each clock passes two equal INVx2 so that their edge asymmetries cancel,
* the same drive as in the lane decks. A BUFx4 here stretched the high time
* of tx_clk5 to 102.7 ps at ss, which gave 3.3 ps of duty-cycle distortion
* at the pad.
Xac5   0  vbch  sc5  nc5      INVx2_ASAP7_75t_R
Xbc5   0  vbch  nc5  clk5     INVx2_ASAP7_75t_R
Xac2   0  vbch  sc2  nc2      INVx2_ASAP7_75t_R
Xbc2   0  vbch  nc2  clk2p5   INVx2_ASAP7_75t_R
Xac1   0  vbch  sc1  nc1      INVx2_ASAP7_75t_R
Xbc1   0  vbch  nc1  clk1p25  INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Data words
* ----------------------------------------------------------------------------
* A word starts 50 ps after each tx_clk1p25 rising edge at the source.
* Words 0 to 5 are 00, 00, d0 alone, 00, FF, 00 (latency and levels), words
* 6 to 8 are 1010 from d0, and words 9 to 16 are 64 bits of PRBS7
* (x^7+x^6+1, seed all ones), d0 first.
Vd0  g0  0  pwl(0p 0 1850p 0 1870p {vddtx} 2650p {vddtx} 2670p 0 3450p 0 3470p {vddtx} 4250p {vddtx} 4270p 0 5050p 0 5070p {vddtx} 8250p {vddtx} 8270p 0 10650p 0 10670p {vddtx} 11450p {vddtx} 11470p 0 12250p 0 12270p {vddtx})
Vd1  g1  0  pwl(0p 0 3450p 0 3470p {vddtx} 4250p {vddtx} 4270p 0 7450p 0 7470p {vddtx} 8250p {vddtx} 8270p 0 9850p 0 9870p {vddtx})
Vd2  g2  0  pwl(0p 0 3450p 0 3470p {vddtx} 4250p {vddtx} 4270p 0 5050p 0 5070p {vddtx} 8250p {vddtx} 8270p 0 10650p 0 10670p {vddtx} 11450p {vddtx} 11470p 0 13050p 0 13070p {vddtx})
Vd3  g3  0  pwl(0p 0 3450p 0 3470p {vddtx} 4250p {vddtx} 4270p 0 7450p 0 7470p {vddtx} 8250p {vddtx} 8270p 0 9050p 0 9070p {vddtx} 10650p {vddtx} 10670p 0 11450p 0 11470p {vddtx})
Vd4  g4  0  pwl(0p 0 3450p 0 3470p {vddtx} 4250p {vddtx} 4270p 0 5050p 0 5070p {vddtx} 8250p {vddtx} 8270p 0 9050p 0 9070p {vddtx} 9850p {vddtx} 9870p 0 11450p 0 11470p {vddtx} 12250p {vddtx} 12270p 0 13050p 0 13070p {vddtx})
Vd5  g5  0  pwl(0p 0 3450p 0 3470p {vddtx} 4250p {vddtx} 4270p 0 7450p 0 7470p {vddtx} 9050p {vddtx} 9070p 0 10650p 0 10670p {vddtx} 11450p {vddtx} 11470p 0 12250p 0 12270p {vddtx} 13050p {vddtx} 13070p 0)
Vd6  g6  0  pwl(0p 0 3450p 0 3470p {vddtx} 4250p {vddtx} 4270p 0 5050p 0 5070p {vddtx} 8250p {vddtx} 8270p 0 13050p 0 13070p {vddtx})
Vd7  g7  0  pwl(0p 0 3450p 0 3470p {vddtx} 4250p {vddtx} 4270p 0 9850p 0 9870p {vddtx} 10650p {vddtx} 10670p 0 11450p 0 11470p {vddtx} 12250p {vddtx} 12270p 0)
Rd0  g0  s0  100
Rd1  g1  s1  100
Rd2  g2  s2  100
Rd3  g3  s3  100
Rd4  g4  s4  100
Rd5  g5  s5  100
Rd6  g6  s6  100
Rd7  g7  s7  100
* Data and idle pass an INVx1 and INVx2 pair. A BUFx cell with a static
* input slowed the transient tenfold.
Xad0   0  vbch  s0  n0  INVx1_ASAP7_75t_R
Xbd0   0  vbch  n0  d0  INVx2_ASAP7_75t_R
Xad1   0  vbch  s1  n1  INVx1_ASAP7_75t_R
Xbd1   0  vbch  n1  d1  INVx2_ASAP7_75t_R
Xad2   0  vbch  s2  n2  INVx1_ASAP7_75t_R
Xbd2   0  vbch  n2  d2  INVx2_ASAP7_75t_R
Xad3   0  vbch  s3  n3  INVx1_ASAP7_75t_R
Xbd3   0  vbch  n3  d3  INVx2_ASAP7_75t_R
Xad4   0  vbch  s4  n4  INVx1_ASAP7_75t_R
Xbd4   0  vbch  n4  d4  INVx2_ASAP7_75t_R
Xad5   0  vbch  s5  n5  INVx1_ASAP7_75t_R
Xbd5   0  vbch  n5  d5  INVx2_ASAP7_75t_R
Xad6   0  vbch  s6  n6  INVx1_ASAP7_75t_R
Xbd6   0  vbch  n6  d6  INVx2_ASAP7_75t_R
Xad7   0  vbch  s7  n7  INVx1_ASAP7_75t_R
Xbd7   0  vbch  n7  d7  INVx2_ASAP7_75t_R
Vidl   gidl   0  0
Ridl   gidl   sidl  100
Xaid   0  vbch  sidl  nidl  INVx1_ASAP7_75t_R
Xbid   0  vbch  nidl  idle  INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Transmitter and termination
* ----------------------------------------------------------------------------
Xser   d0 d1 d2 d3 d4 d5 d6 d7 clk5 clk2p5 clk1p25 dout vser 0  tx_serializer
Xdrv   dout idle pad vdrv 0  tx_driver
Rtu    pad  vrx  {100*rscale}
Rtd    pad  0    {100*rscale}
Cpad   pad  0    {150f*cscale}

.control
set num_threads=1
* The operating point with the kit cells does not converge, so the run starts
* from zero with uic.
tran 0.5p 14.6n 0 1p uic

* ----------------------------------------------------------------------------
* Levels and latency
* ----------------------------------------------------------------------------
* Word w starts at the source at tw = 200 ps + w*800 ps, whose edge midpoint
* is 10 ps later.
meas tran vtx avg v(vser) from=0 to=1n
let vhalf = vtx/2
let tref = 200p+2*800p+10p
meas tran tfirst when v(pad)=vhalf rise=1 td=$&tref
let lat0 = tfirst-tref
let thi0 = 200p+4*800p+10p+lat0+400p
let thi1 = thi0+350p
let tlo0 = thi0+800p
let tlo1 = tlo0+350p
meas tran vhigh avg v(pad) from=$&thi0 to=$&thi1
meas tran vlow  avg v(pad) from=$&tlo0 to=$&tlo1
let vmid = (vhigh+vlow)/2
meas tran tlat when v(pad)=vmid rise=1 td=$&tref
let latency_ps = 1e12*(tlat-tref)
let pad_high_mv = 1e3*vhigh
let pad_low_mv  = 1e3*vlow

* ----------------------------------------------------------------------------
* Duty-cycle distortion
* ----------------------------------------------------------------------------
* Words 7 and 8 of the 1010 pattern, seven high and seven low pulses.
* dcd_ps is half the difference of the mean high and low widths, the offset
* of the falling crossings against the rising ones.
let tdcd = 200p+7*800p+10p+latency_ps*1e-12-50p
let hsum = 0
let lsum = 0
let k = 1
while k <= 7
  meas tran tr when v(pad)=vmid rise=$&k td=$&tdcd
  meas tran tf when v(pad)=vmid fall=$&k td=$&tdcd
  let kn = k+1
  meas tran tr2 when v(pad)=vmid rise=$&kn td=$&tdcd
  let hsum = hsum+tf-tr
  let lsum = lsum+tr2-tf
  let k = k+1
end
let width_high_ps = 1e12*hsum/7
let width_low_ps  = 1e12*lsum/7
let dcd_ps = abs(width_high_ps-width_low_ps)/2

* the same at dout, to split the serializer from the driver
let tdo = tdcd-50p
let hsum = 0
let k = 1
while k <= 7
  meas tran tr when v(dout)=vhalf rise=$&k td=$&tdo
  meas tran tf when v(dout)=vhalf fall=$&k td=$&tdo
  let hsum = hsum+tf-tr
  let k = k+1
end
let dout_high_ps = 1e12*hsum/7

* Clock high times at the serializer pins, mean over 1.6 ns. The clock
* duty-cycle distortion is the worst high time against half the period.
let hsum = 0
let k = 1
while k <= 8
  meas tran tr when v(clk5)=vhalf rise=$&k td=$&tdo
  meas tran tf when v(clk5)=vhalf fall=1 td=$&tr
  let hsum = hsum+tf-tr
  let k = k+1
end
let clk5_high_ps = 1e12*hsum/8
let hsum = 0
let k = 1
while k <= 4
  meas tran tr when v(clk2p5)=vhalf rise=$&k td=$&tdo
  meas tran tf when v(clk2p5)=vhalf fall=1 td=$&tr
  let hsum = hsum+tf-tr
  let k = k+1
end
let clk2p5_high_ps = 1e12*hsum/4
let hsum = 0
let k = 1
while k <= 2
  meas tran tr when v(clk1p25)=vhalf rise=$&k td=$&tdo
  meas tran tf when v(clk1p25)=vhalf fall=1 td=$&tr
  let hsum = hsum+tf-tr
  let k = k+1
end
let clk1p25_high_ps = 1e12*hsum/2
let clk_dcd_ps = max(abs(clk5_high_ps-100), max(abs(clk2p5_high_ps-200), abs(clk1p25_high_ps-400)))

* ----------------------------------------------------------------------------
* Power over the 64 PRBS7 bits
* ----------------------------------------------------------------------------
let tp0 = 200p+9*800p+10p+latency_ps*1e-12
let tp1 = tp0+8*800p
meas tran iser avg i(vser) from=$&tp0 to=$&tp1
meas tran idrv avg i(vdrv) from=$&tp0 to=$&tp1
let p_serializer_mw = -1e3*iser*vtx
let p_driver_mw     = -1e3*idrv*vtx

* ----------------------------------------------------------------------------
* Retiming margins
* ----------------------------------------------------------------------------
* Spacing from four data edges at a stage's latch inputs to the sampling
* edge (falling edge of the internal clock) before and after, least of each.
let tm0 = 200p+10*800p
let s1_setup_ps = 1e6
let s1_hold_ps  = 1e6
let s2_setup_ps = 1e6
let s2_hold_ps  = 1e6
let s3_setup_ps = 1e6
let s3_hold_ps  = 1e6
let k = 1
while k <= 4
  meas tran td1 when v(d0)=vhalf cross=$&k td=$&tm0
  let tb = td1-800p
  meas tran ta1 when v(xser.c1t)=vhalf fall=1 td=td1
  meas tran tb1 when v(xser.c1t)=vhalf fall=1 td=$&tb
  let s1_setup_ps = min(s1_setup_ps, 1e12*(ta1-td1))
  let s1_hold_ps  = min(s1_hold_ps,  1e12*(td1-tb1))
  meas tran td2 when v(xser.q04)=vhalf cross=$&k td=$&tm0
  let tb = td2-400p
  meas tran ta2 when v(xser.c2t)=vhalf fall=1 td=td2
  meas tran tb2 when v(xser.c2t)=vhalf fall=1 td=$&tb
  let s2_setup_ps = min(s2_setup_ps, 1e12*(ta2-td2))
  let s2_hold_ps  = min(s2_hold_ps,  1e12*(td2-tb2))
  meas tran td3 when v(xser.ev)=vhalf cross=$&k td=$&tm0
  let tb = td3-200p
  meas tran ta3 when v(xser.c3t)=vhalf fall=1 td=td3
  meas tran tb3 when v(xser.c3t)=vhalf fall=1 td=$&tb
  let s3_setup_ps = min(s3_setup_ps, 1e12*(ta3-td3))
  let s3_hold_ps  = min(s3_hold_ps,  1e12*(td3-tb3))
  let k = k+1
end

print latency_ps pad_high_mv pad_low_mv width_high_ps width_low_ps dcd_ps dout_high_ps
print clk5_high_ps clk2p5_high_ps clk1p25_high_ps clk_dcd_ps
print p_serializer_mw p_driver_mw
print s1_setup_ps s1_hold_ps s2_setup_ps s2_hold_ps s3_setup_ps s3_hold_ps
.endc
.end
