model_clock_path: forwarded clock path from the bench clock to the far spine tap
* ----------------------------------------------------------------------------
* model_clock_path.sp  far-tap phase and supply steps of the clock path
* ----------------------------------------------------------------------------

* models, cells and levels, then the run's times
.include model_setup.inc
.include model_clock_path_run.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The die supply is driven directly, so the sensitivity is referred to the
* die. It steps up and then down by supply_step after the nominal window.
Vtx      vddtx      0  {vddtx}
Vbench   vbench     0  {vddtx}
Vrx      vddrx_die  0  pwl(0 {vddrx} {t_up} {vddrx} {t_up+20p} {vddrx+supply_step}
+                          {t_down} {vddrx+supply_step} {t_down+20p} {vddrx-supply_step})

* ----------------------------------------------------------------------------
* Bench transmit clock and forwarded root clock
* ----------------------------------------------------------------------------
* Both sides of each pair sit low until the first edge, so the whole path
* starts from a balanced operating point. The n side then runs half a period
* behind.
Vs_clk5  s_clk5  0  pulse(0 {vddtx} {t_ref-10p} 20p 20p 80p 200p)
Vs_ckip  s_ckip  0  pulse(0 {vddtx} {t_ref-10p} 20p 20p 80p 200p)
Vs_ckin  s_ckin  0  pulse(0 {vddtx} {t_ref+90p} 20p 20p 80p 200p)
Vs_ckqp  s_ckqp  0  pulse(0 {vddtx} {t_ref+40p} 20p 20p 80p 200p)
Vs_ckqn  s_ckqn  0  pulse(0 {vddtx} {t_ref+140p} 20p 20p 80p 200p)
Xb_clk5  0 vbench s_clk5 tx_clk5 BUFx4_ASAP7_75t_R
Xb_ckip  0 vbench s_ckip ckip    BUFx4_ASAP7_75t_R
Xb_ckin  0 vbench s_ckin ckin    BUFx4_ASAP7_75t_R
Xb_ckqp  0 vbench s_ckqp ckqp    BUFx4_ASAP7_75t_R
Xb_ckqn  0 vbench s_ckqn ckqn    BUFx4_ASAP7_75t_R

* idle and interpolator code 0 through kit buffers
Vs_low   s_low   0  0
Xb_idle  0 vbench s_low  tx_idle BUFx2_ASAP7_75t_R
Xb_pi0   0 vbench s_low  pi0     BUFx2_ASAP7_75t_R
Xb_pi1   0 vbench s_low  pi1     BUFx2_ASAP7_75t_R
Xb_pi2   0 vbench s_low  pi2     BUFx2_ASAP7_75t_R
Xb_pi3   0 vbench s_low  pi3     BUFx2_ASAP7_75t_R
Xb_pi4   0 vbench s_low  pi4     BUFx2_ASAP7_75t_R
Xb_pi5   0 vbench s_low  pi5     BUFx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Forwarded clock transmitters and channels
* ----------------------------------------------------------------------------
Xtci  ckip ckin tx_idle cki_txp cki_txn vddtx 0 tx_clock
Xtcq  ckqp ckqn tx_idle ckq_txp ckq_txn vddtx 0 tx_clock
Xchi  cki_txp cki_txn cki_rxp cki_rxn 0 channel_pair
Xchq  ckq_txp ckq_txn ckq_rxp ckq_rxn 0 channel_pair

* ----------------------------------------------------------------------------
* Shared receive clock path and the other lanes' loads
* ----------------------------------------------------------------------------
Xbias nbias vddrx_die 0 bias
Xcpi  cki_rxp cki_rxn
+ ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ia6p ia6n ia7p ia7n ia8p ia8n
+ ib1p ib1n ib2p ib2n ib3p ib3n ib4p ib4n ib5p ib5n ib6p ib6n ib7p ib7n ib8p ib8n
+ nbias vddrx_die vddrx_die 0 rx_clock_phase
Xcpq  ckq_rxp ckq_rxn
+ qa1p qa1n qa2p qa2n qa3p qa3n qa4p qa4n qa5p qa5n qa6p qa6n qa7p qa7n qa8p qa8n
+ qb1p qb1n qb2p qb2n qb3p qb3n qb4p qb4n qb5p qb5n qb6p qb6n qb7p qb7n qb8p qb8n
+ nbias vddrx_die vddrx_die 0 rx_clock_phase
Xld   ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ia6p ia6n ia7p ia7n
+ ib1p ib1n ib2p ib2n ib3p ib3n ib4p ib4n ib5p ib5n ib6p ib6n ib7p ib7n ib8p ib8n
+ qa1p qa1n qa2p qa2n qa3p qa3n qa4p qa4n qa5p qa5n qa6p qa6n qa7p qa7n
+ qb1p qb1n qb2p qb2n qb3p qb3n qb4p qb4n qb5p qb5n qb6p qb6n qb7p qb7n qb8p qb8n
+ nbias vddrx_die 0 spine_loads

* ----------------------------------------------------------------------------
* Lane clock at the far tap of side a
* ----------------------------------------------------------------------------
Xrxc  ia8p ia8n qa8p qa8n pi0 pi1 pi2 pi3 pi4 pi5 clk clkb nbias vddrx_die vddrx_die 0 rx_lane_clock

* Only the far tap is judged in this run, so the converter drives a plain
* 6 fF. The lane clock is timed with its real loads in the stepping run.
Cl_clk  clk  0 {6f*cscale}
Cl_clkb clkb 0 {6f*cscale}

* At ff the operating point ended on NaN from zero (gmin, source stepping and
* the transient start all failed), so the bias block's beta multiplier starts
* near its own state there.
.nodeset v(xbias.n1)=0.164 v(xbias.pg)=0.485
.tran 1p {t_stop} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata model_clock_path_wave.txt v(clk) v(clkb) v(ia8p) v(ia8n) v(qa8p) v(qa8n) v(vddrx_die)
echo deck_done
.endc
.end
