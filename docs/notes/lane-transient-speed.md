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

