# Lane: run time of the whole-lane transient

## 1. Problem

The first lane bench spent about 30 CPU minutes a corner: 11 in a data-path and a clock-path block run, 3 in interpolator runs and 16 in 34 ns of whole lane, which is 3.4 CPU seconds a bit. Rerun at tt on this machine it took 28.9 CPU minutes (pi_code 7, 280 bits, no error, eye 216.48 mV and 0.933 UI). The lane bench is held to 15 CPU minutes a corner, including the model's block runs, so the whole-lane transient had to become about twice as fast and the block runs short.

## 2. Where the time goes

Every time point evaluates all 1868 BSIM-CMG devices about four times (Newton iterations), and matrix load takes about 80% of the run. With today's settings (`.tran 1p STOP 0 2p`, trapezoidal, default tolerances) the average step was 1.5 ps. Between 2 and 6 ns, 58% of the steps sat at the 2 ps ceiling, and the rest were the short steps that follow each corner of a bench source.

Each corner of a PULSE or PWL source is a breakpoint. ngspice lands a step on it, falls back to first order and restarts the step at a tenth of the smaller of the last step and the gap to the next breakpoint, so every corner costs three to five short steps. In every 200 ps the bench sources have twelve distinct corner times: the edges of the I clocks and tx_clk5 (190, 210, 290 and 310 ps), of the Q clocks (240, 260, 340 and 360 ps) and of the two neighbours (0, 20, 100 and 120 ps). Once the ceiling was raised, the steps in each 10 ps bin showed this plainly: about 40 steps in a quiet bin and about 100 in a bin that follows a corner, over 20 periods.

## 3. Attempts

The attempts below were run at tt on one frozen netlist and one set of initial conditions, for 6 ns of lane with code 7 and mid trims, one ngspice process each. CPU seconds come from `/usr/bin/time` on the shared 8-core machine, where two runs of equal work differed by up to 20%, so the time points are the steadier measure. A 6 ns run compares too few bits for an eye, so eye height, width and errors are given for the full-length runs of section 4.

| Run | Setting | CPU s | Time points | Result |
|---|---|---|---|---|
| A | today's: tstep 1 ps, ceiling 2 ps, trapezoidal, default tolerances | 208 | 4018 | runs |
| B | ceiling 10 ps | 150 | 2346 | runs |
| G | ceiling 20 ps | 155 | 2346 | runs, the same time points as B |
| C | ceiling 10 ps, reltol 2e-3 | | | timestep too small at 0.58 ns |
| D | ceiling 10 ps, gear | 195 | 3160 | runs, slower than B |
| E | ceiling 10 ps, minbreak 25 ps | | | timestep too small at 0.22 ns (tx_clk5) |
| F | ceiling 10 ps, minbreak 2 ps | | | timestep too small at 4.24 ns (tx_clk5) |
| I | B with the neighbours' edges 10 ps earlier and the data words 10 ps later, on the clock corners | 161 | 2096 | runs, 11% fewer points than B |
| H | I with trtol 14 | | | timestep too small at 0.25 ns (tx_clk5) |
| J | I with vntol 1e-5 and abstol 1e-10 | | | timestep too small at 0.77 ns (xpkg.mid) |
| K | I with chgtol 1e-13 | | | timestep too small at 0.58 ns (xpkg.mid) |

The runs below start the package inductor with its operating current (section 5).

| Run | Setting | CPU s | Time points | Result |
|---|---|---|---|---|
| I2 | as I | 157 | 2103 | runs |
| H2 | I2 with trtol 14 | | | timestep too small at 0.77 ns (xpkg.mid) |
| L | I2 with trtol 14 and xmu 0.4 | | | timestep too small at 0.52 ns (tx_clk5) |
| M | I2 with reltol 2e-3 | | | timestep too small at 0.83 ns (xpkg.mid) |
| N | I2 with gear and trtol 14 | 127 | 2013 | runs |
| O | I2 with gear and reltol 2e-3 | 127 | 2015 | runs |
| P | I2 with gear, trtol 14 and reltol 2e-3 | | | timestep too small |
| Q | I2 with gear and trtol 40 | | | timestep too small |
| S | B without the 10 Mohm shunts, inductor started | | | timestep too small at 1.95 ns (xpkg.mid) |

The first lane bench with a 10 ps ceiling stopped at ff at 0.83 ns with "timestep too small" at tx_clk5. The first 1.5 ns of that ff lane was then run again with other ceilings.

| Run | Setting at ff | Time points in 1.5 ns | Result |
|---|---|---|---|
| ff-2 | ceiling 2 ps | 1013 | runs |
| ff-3 | ceiling 3 ps | 777 | runs |
| ff-4 | ceiling 4 ps | 687 | runs |
| ff-5 | ceiling 5 ps | | timestep too small at 0.71 ns (tx_clk5) |
| ff-10 | ceiling 10 ps | | timestep too small at 0.83 ns (tx_clk5) |
| ff-10a | ceiling 10 ps, minbreak 1 fs | | timestep too small at 0.83 ns (tx_clk5) |
| ff-10b | ceiling 10 ps, minbreak 0.1 ps | | timestep too small at 0.43 ns (tx_clk5) |

After the first 2 ns, N, O and I2 took the same steps (1330 to 1339 in 4 ns), so the looser tolerances changed only the start-up, and their lower CPU time is within the spread of the machine. The step count is set by the source corners and not by the truncation error.

Saving only the 28 vectors that the measurements read (`.save`) cut the run's memory from 1.4 GB to 40 MB.

## 4. Choice and accuracy

The lane runs with a 4 ps step ceiling and today's method and tolerances. A 10 ps ceiling (run B) was faster at tt but stopped at ff, the looser tolerances failed at start-up, and gear gave no fewer steps once the lane had started. Aligning the neighbours' edges with the clock corners (run I) saved 11% of the time points, but it would move the crosstalk 10 ps against the victim's bits, away from the timing that the model assumes, so it is not used.

Both settings were run over the whole length of the lane at tt, on the same netlist, initial conditions, sources (code 7, mid trims) and 29.6 ns stop time, and were measured alike (`--from 3.5e-9 --to 29.2e-9`). The table gives the result.

| Figure | Today's settings (2 ps ceiling) | 4 ps ceiling (chosen) | 10 ps ceiling |
|---|---|---|---|
| CPU time | 1028 s (17.1 min) | 826 s (13.8 min) | 740 s (12.3 min) |
| Time points | 19952 | 13130 | 12028 |
| Bits compared, errors | 264, 0 | 264, 0 | 264, 0 |
| Received word stream | | identical | identical |
| Eye height at the preamp output | 216.65 mV | 216.62 mV | 216.43 mV |
| Eye width at the preamp output | 0.932 UI | 0.927 UI | 0.915 UI |
| Eye width at a zero threshold | 0.922 UI | 0.917 UI | 0.907 UI |
| Eye centre, absolute | 1152.68 ps | 1153.72 ps | 1154.32 ps |
| Even and odd clock phase | 54.67 ps, 153.66 ps | 55.02 ps, 154.09 ps | 55.15 ps, 154.18 ps |
| Centring error | 0.020 UI | 0.013 UI | 0.008 UI |
| 510 MHz ripple at the die | 31.71 mVpp | 31.71 mVpp | 31.71 mVpp |
| Energy | 0.562 pJ/bit | 0.562 pJ/bit | 0.562 pJ/bit |

Gear with trtol 14 (run N) was also run over the whole length: 713 CPU seconds and 12121 time points, the same bits, but an eye 213.52 mV tall and 0.919 UI wide, 3.1 mV below today's settings, so it fails the 2 mV agreement and is not used.

With the 4 ps ceiling the eye height moved by 0.03 mV and the bits are the same, and with 10 ps by 0.22 mV. The edges of the eye and of the slicer clock moved by up to 1.7 ps, which shows in the width and the centring error. The same lane with today's script (34 ns, settled 6 ns, started without the inductor current) gave 216.48 mV, 0.933 UI and 0.021 UI over 280 bits.

## 5. Start and length of the run

The block runs that gave the initial conditions were a 10 ns data-path and a 4 ns clock-path transient, needed for the data latency and the code search. The lane now takes its codes from the model, so they became two operating points (lane_data_op.sp and lane_clock_op.sp), which take about 25 CPU seconds together. The package inductor starts with their supply current, so the die supply no longer dips at the start.

The settling time fell from 6 ns to 3.5 ns (35 bits). The first received word after the divider's reset (about 3.1 ns at tt) still holds bits sent during the start-up, and two of them were wrong in a run sampled from 3.0 ns, so the comparison starts 0.4 ns after it. With the stop time at 29.6 ns the comparison covers at least 32 words (256 bits), 264 at tt. The lane's CPU time per run at tt fell from about 20 minutes (34 ns, 2 ps ceiling) to 13.8 minutes (29.6 ns, 4 ps ceiling), 1.43 times less, of which 1.24 comes from the ceiling and 1.15 from the shorter run. That is short of the factor of two that the 15-minute budget needs.

## 6. Bench run time

The lane bench was run with the codes given by hand (LANE_CODE), because the model could not yet read its inputs. The table gives the CPU time of each run on this machine, from `/usr/bin/time` around `signoff sim`.

| Run | Corner | CPU minutes | Of which |
|---|---|---|---|
| lane bench, code 8, mid trims, 10 ps ceiling | tt | 13.8 | about 0.4 in the two operating points, the rest in 29.6 ns of lane |
| lane bench, code 4, mid trims, 10 ps ceiling | ss | 15.0 | as at tt |
| lane bench, code 11, mid trims, 4 ps ceiling | ff | 15.6 | as at tt |
| lane bench, code 8, mid trims, 4 ps ceiling | tt | 14.3 | as above, on a later interpolator netlist |
| model's block runs (benches/model_inputs.sh) | tt | 11.7 | a lane bench with the model adds this |

The lane bench alone takes about 15 CPU minutes a corner with the 4 ps ceiling, and with the model's block runs in front of it a corner costs about 27 CPU minutes, so the lane bench's limit is still missed.

## 7. Sine bench clocks, resistor-fed codes and a refitted channel

A rerun of the lane at tt on this machine (pi_code 34, trims 31 and 31, 3 ps ceiling) cost 5.2 CPU seconds a compared bit. The three changes below were each run over the whole length of the lane at tt against it, with the same codes, stop time and measurements (`LANE_CODE=34 LANE_TRIM_EVEN=31 LANE_TRIM_ODD=31`, `--at wire_scale=1`). The lane's CPU time was read from the ngspice process every 5 s, the bench's from its cpu_minutes figure, and the time points are the rows of lane_wave.txt.

### 7.1 Bench clocks from sine sources

The pulse sources of tx_clk5, tx_clk2p5, tx_clk1p25 and the forwarded I and Q clocks were replaced by sine sources of the same frequency, which feed the same kit cells (two INVx2 for each transmit clock, BUFx4 for I and Q). A sine crosses the cells' thresholds more slowly than a 20 ps edge, so each sine was advanced by the extra delay measured at tt (4.6 ps for tx_clk5, 8.5 ps for tx_clk2p5, 13.7 ps for tx_clk1p25 and 10.5 ps for I and Q) and set 3 mV (INVx2) or 6 mV (BUFx4) below mid rail to keep the high times.

The kit cells' outputs were measured in a deck of the clocks with their real loads (the transmit lane and both forwarded clock drivers), from the second edge on. The table gives the 20-80% edges, the first rising crossing at half supply and the high time. Q stays 50.0 ps after I at every corner in both versions, and the inverted clocks match their true ones within 0.1 ps.

| Corner | Clock | 20-80% rise and fall, pulse | 20-80% rise and fall, sine | First rise, pulse | First rise, sine | High time, pulse | High time, sine |
|---|---|---|---|---|---|---|---|
| tt | tx_clk5    | 1.88, 1.73 ps | 2.42, 2.39 ps | 207.82 ps | 207.80 ps | 100.48 ps | 100.49 ps |
| tt | tx_clk2p5  | 1.88, 1.72 ps | 3.04, 3.10 ps | 207.82 ps | 207.86 ps | 200.48 ps | 200.46 ps |
| tt | tx_clk1p25 | 1.87, 1.72 ps | 4.06, 4.11 ps | 207.83 ps | 207.92 ps | 400.48 ps | 400.31 ps |
| tt | I (ckip)   | 3.99, 4.02 ps | 4.87, 4.96 ps | 216.01 ps | 216.02 ps | 101.40 ps | 101.30 ps |
| ss | tx_clk5    | 2.32, 2.09 ps | 3.09, 3.02 ps | 209.27 ps | 210.18 ps | 100.46 ps | 99.50 ps |
| ss | tx_clk2p5  | 2.31, 2.08 ps | 3.93, 3.81 ps | 209.27 ps | 211.29 ps | 200.45 ps | 198.06 ps |
| ss | tx_clk1p25 | 2.30, 2.07 ps | 5.17, 4.99 ps | 209.28 ps | 213.20 ps | 400.45 ps | 395.11 ps |
| ss | I (ckip)   | 5.42, 5.62 ps | 6.45, 6.57 ps | 218.86 ps | 220.08 ps | 102.71 ps | 101.67 ps |
| ff | tx_clk5    | 1.58, 1.60 ps | 1.99, 2.02 ps | 206.61 ps | 205.54 ps | 100.51 ps | 100.95 ps |
| ff | tx_clk2p5  | 1.58, 1.60 ps | 2.63, 2.61 ps | 206.61 ps | 204.47 ps | 200.50 ps | 201.68 ps |
| ff | tx_clk1p25 | 1.57, 1.59 ps | 3.39, 3.44 ps | 206.62 ps | 202.71 ps | 400.50 ps | 403.21 ps |
| ff | I (ckip)   | 3.21, 3.22 ps | 4.07, 4.15 ps | 214.03 ps | 212.51 ps | 100.80 ps | 101.06 ps |

The kit cells' edges are 1.6 to 6.6 ps (20-80%) with either source, far faster than the 20 ps of the old source edges, because the cells drive only small gate loads. With the sines they are up to 2.3 times slower and still below 7 ps. At tt the crossings and high times agree within 0.2 ps. At ss and ff the slow sine of tx_clk1p25 meets the cells' shifted thresholds up to 3.9 ps early or late, and tx_clk5's high time moves by up to 1 ps, because a threshold that moves by a few millivolts moves the crossing of a 1.25 GHz sine by about 0.4 ps a millivolt.

### 7.2 Codes and trims through resistors

The interpolator code, both trims and tx_idle came from a DC source each behind a kit BUFx2. They now enter through 100 ohm of bench source impedance, as in the return-loss deck, which removes 19 buffers (76 transistors). The divider reset stays behind its BUFx2, because it is an edge.

### 7.3 Channel refit

The skin branches of each 1 mm series section were refitted from 0.1 to 30 GHz to the earlier five-branch model, with three branches (corners at 1.2, 4.8 and 30 GHz) in place of five (the dropped ones had corners at 64 and 256 GHz). The external inductance Lx rose from 100 to 127 pH to keep the inductance left above 30 GHz, and K fell to keep 34 pH of mutual inductance. The dielectric branches were refitted alike with three branches (0.19, 1.9 and 24 GHz) in place of four (the dropped one was at 200 GHz), and their capacitance at high frequency went to Cg. Over 0.1 to 30 GHz the series R and L are within 0.7% of the earlier model, the shunt C within 0.12% and the shunt G within 2.4%. The fit took fixed corner frequencies from a log grid and solved the branch values by linear least squares on the relative error of the real and imaginary parts. The clock pairs take the same values.

The channel bench at tt gave the figures below.

| Figure | Five skin and four dielectric branches | Three and three |
|---|---|---|
| loss_db | 5.1461 | 5.1448 |
| fext_left_db, fext_right_db | -24.516 | -24.520 |
| next_left_db | -27.437 | -27.439 |
| delay_5g_ps | 79.79 | 79.90 |
| pulse_error_pct | 0.0132 | 0.0137 |

### 7.4 Lane runs at tt

Each run takes the change above it as well. The received words of every run were identical to the reference's.

| Figure | Reference (pulse clocks) | Sine clocks | and codes through resistors | and channel refit |
|---|---|---|---|---|
| Bits compared, errors | 264, 0 | 264, 0 | 264, 0 | 264, 0 |
| Eye height at the preamp output | 239.73 mV | 239.75 mV | 239.76 mV | 239.82 mV |
| Eye width | 0.9388 UI | 0.9394 UI | 0.9394 UI | 0.9395 UI |
| Eye width at the slicer threshold | 0.9359 UI | 0.9368 UI | 0.9368 UI | 0.9371 UI |
| Even and odd clock phase | 128.29 ps, 27.26 ps | 128.49 ps, 27.46 ps | 128.49 ps, 27.46 ps | 128.61 ps, 27.58 ps |
| Centring error (clock edges alone) | 0.1842 UI | 0.1849 UI | 0.1848 UI | 0.1841 UI |
| Ripple at the die | 31.23 mVpp | 31.23 mVpp | 31.23 mVpp | 31.23 mVpp |
| Energy | 0.6098 pJ/bit | 0.6095 pJ/bit | 0.6095 pJ/bit | 0.6094 pJ/bit |
| Time points | 14962 | 11651 | 11647 | 11626 |
| Lane transient CPU | about 1380 s | about 1145 s | about 1150 s | about 1090 s |
| CPU seconds a compared bit | 5.2 | 4.3 | 4.4 | 4.1 |
| Lane bench, CPU minutes | 24.2 | 19.8 | 20.4 | 19.2 |

The sine clocks took 22% of the time points away. After them 76% of the steps between 3.5 ns and the end sat at the 3 ps ceiling, against 38% before, so the ceiling and not the source corners now sets the step count. The codes through resistors and the channel refit changed the time points by less than 0.2%, and their CPU time lies within the spread of the shared machine.

### 7.5 Lane runs at ss and ff

The same deck (sine clocks, codes through resistors, refitted channel, 3 ps ceiling) was run over the whole length at ss and ff with the codes that the last release trained there. Both ran through.

| Figure | ss (pi_code 28, trims 32 and 31) | ff (pi_code 40, trims 31 and 31) |
|---|---|---|
| Bits compared, errors | 256, 0 | 264, 0 |
| Eye height at the preamp output | 237.46 mV | 253.00 mV |
| Eye width | 0.7678 UI | 0.9509 UI |
| Ripple at the die | 31.07 mVpp | 31.15 mVpp |
| Time points | 11655 | 11643 |
| Lane transient CPU | about 1065 s | about 1245 s |
| CPU seconds a compared bit | 4.2 | 4.7 |
| Lane bench, CPU minutes | 18.4 | 21.9 |

## 8. Step ceiling with sine bench clocks

With the sine clocks, resistor-fed codes and refitted channel, larger ceilings were tried on the first 6 ns of the ff lane with the codes trained there in the last release (pi_code 40, trims 31 and 31), the corner where the ceiling failed before. Every failure was "timestep too small" at n_clk5, the middle node of the tx_clk5 inverter pair, within 25 ps of an edge of tx_clk5. itl4 40 failed at the same instant as the plain run, so Newton's iteration limit is not the cause.

| Run | Setting at ff | Result in 6 ns |
|---|---|---|
| ff-s10 | ceiling 10 ps | timestep too small at 0.42 ns (n_clk5) |
| ff-s10i | ceiling 10 ps, itl4 40 | timestep too small at 0.42 ns (n_clk5) |
| ff-s10g | ceiling 10 ps, gear | timestep too small at 0.83 ns (n_clk5) |
| ff-s10w | ceiling 10 ps, 0.15 fF wire load on n_clk*, tx_clk* | timestep too small at 0.41 ns (n_clk5) |
| ff-s5 | ceiling 5 ps | timestep too small at 1.40 ns (n_clk5) |
| ff-s4 | ceiling 4 ps | timestep too small at 5.43 ns (n_clk5) |
| ff-s3 | ceiling 3 ps | runs, 2344 time points |

The ceiling therefore stays at 3 ps, and the lane transient at tt costs about 4.1 CPU seconds a compared bit against the 1.5 of the budget. Nearly every step now sits at the ceiling, so the lane can only become much faster once the kit inverters' edges at the transmit clocks no longer stop a larger step.
