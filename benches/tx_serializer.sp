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
Vc5    sc5    0  pulse(0 {vddtx} 200p 20p 20p 80p  200p)
Vc2    sc2    0  pulse(0 {vddtx} 200p 20p 20p 180p 400p)
Vc1    sc1    0  pulse(0 {vddtx} 200p 20p 20p 380p 800p)
Xbc5   0  vbch  sc5  clk5     BUFx4_ASAP7_75t_R
Xbc2   0  vbch  sc2  clk2p5   BUFx4_ASAP7_75t_R
Xbc1   0  vbch  sc1  clk1p25  BUFx4_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Data words
* ----------------------------------------------------------------------------
* A word starts 50 ps after each tx_clk1p25 rising edge at the source.
* Words 0 to 6 are 00, d0 alone, 00, FF, 00 (latency and levels), words 7
* to 10 are 1010 from d0, and words 11 to 26 are 128 bits of PRBS7
* (x^7+x^6+1, seed all ones), d0 first.
Vd0  s0  0  pwl(0p 0 2650p 0 2670p {vddtx} 3450p {vddtx} 3470p 0 4250p 0 4270p {vddtx} 5050p {vddtx} 5070p 0 5850p 0 5870p {vddtx} 9850p {vddtx} 9870p 0 12250p 0 12270p {vddtx} 13050p {vddtx} 13070p 0 13850p 0 13870p {vddtx} 15450p {vddtx} 15470p 0 17050p 0 17070p {vddtx} 19450p {vddtx} 19470p 0 20250p 0 20270p {vddtx} 21050p {vddtx} 21070p 0)
Vd1  s1  0  pwl(0p 0 4250p 0 4270p {vddtx} 5050p {vddtx} 5070p 0 9050p 0 9070p {vddtx} 9850p {vddtx} 9870p 0 11450p 0 11470p {vddtx} 15450p {vddtx} 15470p 0 16250p 0 16270p {vddtx} 17050p {vddtx} 17070p 0 20250p 0 20270p {vddtx})
Vd2  s2  0  pwl(0p 0 4250p 0 4270p {vddtx} 5050p {vddtx} 5070p 0 5850p 0 5870p {vddtx} 9850p {vddtx} 9870p 0 12250p 0 12270p {vddtx} 13050p {vddtx} 13070p 0 14650p 0 14670p {vddtx} 15450p {vddtx} 15470p 0 17050p 0 17070p {vddtx} 18650p {vddtx} 18670p 0 19450p 0 19470p {vddtx} 21050p {vddtx} 21070p 0)
Vd3  s3  0  pwl(0p 0 4250p 0 4270p {vddtx} 5050p {vddtx} 5070p 0 9050p 0 9070p {vddtx} 9850p {vddtx} 9870p 0 10650p 0 10670p {vddtx} 12250p {vddtx} 12270p 0 13050p 0 13070p {vddtx} 16250p {vddtx} 16270p 0 17050p 0 17070p {vddtx} 18650p {vddtx} 18670p 0 21050p 0 21070p {vddtx})
Vd4  s4  0  pwl(0p 0 4250p 0 4270p {vddtx} 5050p {vddtx} 5070p 0 5850p 0 5870p {vddtx} 9850p {vddtx} 9870p 0 10650p 0 10670p {vddtx} 11450p {vddtx} 11470p 0 13050p 0 13070p {vddtx} 13850p {vddtx} 13870p 0 14650p 0 14670p {vddtx} 17050p {vddtx} 17070p 0 17850p 0 17870p {vddtx} 20250p {vddtx} 20270p 0)
Vd5  s5  0  pwl(0p 0 4250p 0 4270p {vddtx} 5050p {vddtx} 5070p 0 9050p 0 9070p {vddtx} 10650p {vddtx} 10670p 0 12250p 0 12270p {vddtx} 13050p {vddtx} 13070p 0 13850p 0 13870p {vddtx} 14650p {vddtx} 14670p 0 15450p 0 15470p {vddtx} 16250p {vddtx} 16270p 0 17050p 0 17070p {vddtx})
Vd6  s6  0  pwl(0p 0 4250p 0 4270p {vddtx} 5050p {vddtx} 5070p 0 5850p 0 5870p {vddtx} 9850p {vddtx} 9870p 0 14650p 0 14670p {vddtx} 15450p {vddtx} 15470p 0 19450p 0 19470p {vddtx} 21050p {vddtx} 21070p 0)
Vd7  s7  0  pwl(0p 0 4250p 0 4270p {vddtx} 5050p {vddtx} 5070p 0 11450p 0 11470p {vddtx} 12250p {vddtx} 12270p 0 13050p 0 13070p {vddtx} 13850p {vddtx} 13870p 0 16250p 0 16270p {vddtx} 19450p {vddtx} 19470p 0 21050p 0 21070p {vddtx})
Xbd0   0  vbch  s0  d0  BUFx2_ASAP7_75t_R
Xbd1   0  vbch  s1  d1  BUFx2_ASAP7_75t_R
Xbd2   0  vbch  s2  d2  BUFx2_ASAP7_75t_R
Xbd3   0  vbch  s3  d3  BUFx2_ASAP7_75t_R
Xbd4   0  vbch  s4  d4  BUFx2_ASAP7_75t_R
Xbd5   0  vbch  s5  d5  BUFx2_ASAP7_75t_R
Xbd6   0  vbch  s6  d6  BUFx2_ASAP7_75t_R
Xbd7   0  vbch  s7  d7  BUFx2_ASAP7_75t_R
Vidl   sidl   0  0
Xbid   0  vbch  sidl  idle  BUFx2_ASAP7_75t_R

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
tran 0.5p 23.4n 0 1p

* ----------------------------------------------------------------------------
* Levels and latency
* ----------------------------------------------------------------------------
* Word w starts at the source at tw = 200 ps + w*800 ps, whose edge midpoint
* is 10 ps later.
meas tran vtx avg v(vser) from=0 to=1n
let vhalf = vtx/2
let tref3 = 200p+3*800p+10p
meas tran tfirst when v(pad)=vhalf rise=1 td=$&tref3
let lat0 = tfirst-tref3
let thi0 = 200p+5*800p+10p+lat0+400p
let thi1 = thi0+350p
let tlo0 = thi0+800p
let tlo1 = tlo0+350p
meas tran vhigh avg v(pad) from=$&thi0 to=$&thi1
meas tran vlow  avg v(pad) from=$&tlo0 to=$&tlo1
let vmid = (vhigh+vlow)/2
meas tran tlat when v(pad)=vmid rise=1 td=$&tref3
let latency_ps = 1e12*(tlat-tref3)
let pad_high_mv = 1e3*vhigh
let pad_low_mv  = 1e3*vlow

* ----------------------------------------------------------------------------
* Duty-cycle distortion
* ----------------------------------------------------------------------------
* Words 8 to 10 of the 1010 pattern, eleven high and eleven low pulses.
* dcd_ps is half the difference of the mean high and low widths, the offset
* of the falling crossings against the rising ones.
let tdcd = 200p+8*800p+10p+latency_ps*1e-12-50p
let hsum = 0
let lsum = 0
let k = 1
while k <= 11
  meas tran tr when v(pad)=vmid rise=$&k td=$&tdcd
  meas tran tf when v(pad)=vmid fall=$&k td=$&tdcd
  let kn = k+1
  meas tran tr2 when v(pad)=vmid rise=$&kn td=$&tdcd
  let hsum = hsum+tf-tr
  let lsum = lsum+tr2-tf
  let k = k+1
end
let width_high_ps = 1e12*hsum/11
let width_low_ps  = 1e12*lsum/11
let dcd_ps = abs(width_high_ps-width_low_ps)/2

* ----------------------------------------------------------------------------
* Power over the 128 PRBS7 bits
* ----------------------------------------------------------------------------
let tp0 = 200p+11*800p+10p+latency_ps*1e-12
let tp1 = tp0+16*800p
meas tran iser avg i(vser) from=$&tp0 to=$&tp1
meas tran idrv avg i(vdrv) from=$&tp0 to=$&tp1
let p_serializer_mw = -1e3*iser*vtx
let p_driver_mw     = -1e3*idrv*vtx

* ----------------------------------------------------------------------------
* Retiming margins
* ----------------------------------------------------------------------------
* Spacing from eight data edges at a stage's flop inputs to the sampling
* clock (the internal falling edge) before and after it, least of each.
let tm0 = 200p+12*800p
let s1_setup_ps = 1e6
let s1_hold_ps  = 1e6
let s2_setup_ps = 1e6
let s2_hold_ps  = 1e6
let s3_setup_ps = 1e6
let s3_hold_ps  = 1e6
let k = 1
while k <= 8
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

print latency_ps pad_high_mv pad_low_mv width_high_ps width_low_ps dcd_ps
print p_serializer_mw p_driver_mw
print s1_setup_ps s1_hold_ps s2_setup_ps s2_hold_ps s3_setup_ps s3_hold_ps
.endc
.end
