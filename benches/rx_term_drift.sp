rx_term_drift: reference drift under a long run of zeros and at tx_idle
* ----------------------------------------------------------------------------
* rx_term_drift.sp  reference against long runs and idle steps
* ----------------------------------------------------------------------------

.include $ROOT/channel/channel_data.sp

* supplies
Vdd      vdd    0  {vdd}

* bench data: 20 ns of 1100, then 2048 zeros, then idle
Vs_din   s_din  0  pwl(0 0
+ 200p 0 220p {vdd} 400p {vdd} 420p 0 600p 0 620p {vdd} 800p {vdd} 820p 0
+ 1000p 0 1020p {vdd} 1200p {vdd} 1220p 0 1400p 0 1420p {vdd} 1600p {vdd} 1620p 0
+ 1800p 0 1820p {vdd} 2000p {vdd} 2020p 0 2200p 0 2220p {vdd} 2400p {vdd} 2420p 0
+ 2600p 0 2620p {vdd} 2800p {vdd} 2820p 0 3000p 0 3020p {vdd} 3200p {vdd} 3220p 0
+ 3400p 0 3420p {vdd} 3600p {vdd} 3620p 0 3800p 0 3820p {vdd} 4000p {vdd} 4020p 0
+ 4200p 0 4220p {vdd} 4400p {vdd} 4420p 0 4600p 0 4620p {vdd} 4800p {vdd} 4820p 0
+ 5000p 0 5020p {vdd} 5200p {vdd} 5220p 0 5400p 0 5420p {vdd} 5600p {vdd} 5620p 0
+ 5800p 0 5820p {vdd} 6000p {vdd} 6020p 0 6200p 0 6220p {vdd} 6400p {vdd} 6420p 0
+ 6600p 0 6620p {vdd} 6800p {vdd} 6820p 0 7000p 0 7020p {vdd} 7200p {vdd} 7220p 0
+ 7400p 0 7420p {vdd} 7600p {vdd} 7620p 0 7800p 0 7820p {vdd} 8000p {vdd} 8020p 0
+ 8200p 0 8220p {vdd} 8400p {vdd} 8420p 0 8600p 0 8620p {vdd} 8800p {vdd} 8820p 0
+ 9000p 0 9020p {vdd} 9200p {vdd} 9220p 0 9400p 0 9420p {vdd} 9600p {vdd} 9620p 0
+ 9800p 0 9820p {vdd} 10000p {vdd} 10020p 0 10200p 0 10220p {vdd} 10400p {vdd} 10420p 0
+ 10600p 0 10620p {vdd} 10800p {vdd} 10820p 0 11000p 0 11020p {vdd} 11200p {vdd} 11220p 0
+ 11400p 0 11420p {vdd} 11600p {vdd} 11620p 0 11800p 0 11820p {vdd} 12000p {vdd} 12020p 0
+ 12200p 0 12220p {vdd} 12400p {vdd} 12420p 0 12600p 0 12620p {vdd} 12800p {vdd} 12820p 0
+ 13000p 0 13020p {vdd} 13200p {vdd} 13220p 0 13400p 0 13420p {vdd} 13600p {vdd} 13620p 0
+ 13800p 0 13820p {vdd} 14000p {vdd} 14020p 0 14200p 0 14220p {vdd} 14400p {vdd} 14420p 0
+ 14600p 0 14620p {vdd} 14800p {vdd} 14820p 0 15000p 0 15020p {vdd} 15200p {vdd} 15220p 0
+ 15400p 0 15420p {vdd} 15600p {vdd} 15620p 0 15800p 0 15820p {vdd} 16000p {vdd} 16020p 0
+ 16200p 0 16220p {vdd} 16400p {vdd} 16420p 0 16600p 0 16620p {vdd} 16800p {vdd} 16820p 0
+ 17000p 0 17020p {vdd} 17200p {vdd} 17220p 0 17400p 0 17420p {vdd} 17600p {vdd} 17620p 0
+ 17800p 0 17820p {vdd} 18000p {vdd} 18020p 0 18200p 0 18220p {vdd} 18400p {vdd} 18420p 0
+ 18600p 0 18620p {vdd} 18800p {vdd} 18820p 0 19000p 0 19020p {vdd} 19200p {vdd} 19220p 0
+ 19400p 0 19420p {vdd} 19600p {vdd} 19620p 0 19800p 0 19820p {vdd} 20000p {vdd} 20020p 0)
Vs_idle  s_idle 0  pwl(0 0 225n 0 225.02n {vdd})
Rs_din   s_din  din  100
Rs_idle  s_idle idle 100

* transmitter, channel with quiet neighbours, receiver end
Xdrv     din idle txpad vdd 0 tx_driver
Xtpad    txpad vdd 0 pad_esd
Rnl_tx   txl 0 50
Rnr_tx   txr 0 50
Xch      txl txpad txr rxl rxpad rxr 0 channel_data
Rnl_rx   rxl 0 50
Rnr_rx   rxr 0 50
Xrpad    rxpad vdd 0 pad_esd
Xterm    rxpad ref vdd 0 rx_term

.option method=gear
.tran 5p 300n
.control
set num_threads=1
run
meas tran ref_start  avg v(ref) from=15n to=20n
meas tran ref_zeros  avg v(ref) from=220n to=225n
meas tran pad_zeros  avg v(rxpad) from=220n to=225n
meas tran ref_idle   avg v(ref) from=290n to=300n
let ref_drift_mv = abs(ref_zeros - ref_start)*1000
let ref_step_mv = abs(ref_idle - ref_zeros)*1000
let zero_margin_mv = (ref_zeros - pad_zeros)*1000
print ref_drift_mv
print ref_step_mv
print zero_margin_mv
.endc
.end
