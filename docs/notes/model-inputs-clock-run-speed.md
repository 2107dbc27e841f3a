# Model inputs: run time of the stepping run

## 1. Problem

The model's block runs (benches/model_inputs.sh) are paid eight times in CI, four corner runs each in the model bench and in the lane bench. At tt they cost 429 CPU seconds plus 46 in the offset script, and 356 of them are the stepping run (model_clock), which takes the lane clock with its real loads through all 64 codes and the supply steps, driven by the captured far-tap period. The stepping run had to become at least twice as cheap without moving any code's sampling instant by more than 0.3 ps.

## 2. Where the time goes

The stepping run simulates 36.4 ns: 1.6 ns of settling at code 0, two periods at each code, five at codes 16, 32 and 48, four periods of supply steps at each of the eight sensitivity codes and five periods back at code 0. The code settling note (interpolator settling after a code change) shows why the dwell cannot be shorter, and the run below with one period a code confirms it.

With `rusage all` on 6 ns of the run at tt, matrix load took 90% of the CPU time, factor and solve 7%. Every time point costs about 3.7 Newton iterations over every device. No step was rejected, and 3446 points in 6 ns is an average of 1.74 ps, so the 2 ps ceiling sets the step almost everywhere. The rest are the short steps that follow each corner of the probe's PULSE source (four in every 202 ps) and of the code sources.

About 60% of the transistors in the deck hold static levels between code changes: the interpolator's 240 unit switches and 12 bias switches, its decoder of about 130 kit-cell transistors, the slicers' 84 trim transistors and three static bench buffers. ngspice evaluates them at every iteration (`.option bypass=1` changed neither the iterations nor the load time), and they are the circuit itself, so they stay.

## 3. Attempts

The attempts ran at tt on the frozen netlist of one model bench run (inputs_base_tt), with its captured spine sources and far-tap phase, one ngspice process each. CPU seconds come from `/usr/bin/time` on the shared machine, where equal work differed by up to 20%, so time points and iterations are the steadier measure. The full-length runs were judged by clock_table as in the script.

| Run | Setting | Length | CPU s | Time points | Result |
|---|---|---|---|---|---|
| A | today's: ceiling 2 ps, trapezoidal, PULSE probe | 36.4 ns | 356 | 20973 | reference |
| B | one period a code, two at codes 16, 32, 48 | 22.0 ns | 219 | 12785 | odd edges up to 4.7 ps early, even up to 1.2 ps; repeat error 0.47 ps |
| C | ceiling 4 ps | | 28 | | timestep too small at 2.995 ns (node ip) |
| D | ceiling 3 ps | | 119 | | timestep too small at 12.45 ns (node ip) |
| E | ceiling 4 ps, gear | 13.5 ns run | 65 | | timestep too small at 9.442 ns (node ip) |
| F | ceiling 3 ps, gear | | 48 | | timestep too small at 5.415 ns (node ip) |
| G | ceiling 4 ps, harmonic probe, code sources with extra points 10 to 40 ps after each ramp | | 55 | | timestep too small at 9.442 ns (node ip) |
| H | KLU | 36.4 ns | 368 | 20973 | no faster; table within 0.08 ps of A |
| I | bypass | 6 ns | 73 | 3446 | same iterations and load time as A's 6 ns (62 s) |
| J | vntol 1e-5, abstol 1e-10 | 6 ns | 78 | 3446 | 12384 iterations against 12745 |
| K | reltol 3e-3 | 6 ns | 57 | 3446 | 12341 iterations |
| L | probe as its odd harmonics up to the 15th (no breakpoints) | 6 ns | 54 | 3084 | 11693 iterations, 8% fewer |
| M | L with three periods at codes 16, 32, 48 | 34.8 ns | 280 | 17907 | codes 16, 32, 48 moved by up to 0.6 ps against the rest; sensitivity 0.0556 against 0.0515 ps/mV |
| N | L with a 2.5 ps ceiling | 36.4 ns | 267 | 15030 | runs; every code within 0.23 ps of A (0.10 ps at ss, 14965 points, 248 s) |

Every failure with a larger ceiling came 23 to 26 ps after a code change began, just after its 20 ps ramp, while the decoder and the unit switches change state. Once a step of about 3 ps had been accepted there, no smaller step converged again. With the 2 ps ceiling no code change has failed at any corner.

## 4. Slicer delay resolution

The slicer delay comes from the probe's crossings, which drift against the clock edges by about 0.9 ps a period, and it is the midpoint of the closest decisions either side of the boundary. In run A at tt those were 1.52 ps apart for the even slicer and 1.05 ps for the odd one, so today's slicer delay is known only to about ±0.76 ps, and any schedule that moves the probe's crossings moves it by that much at every code. Run M, whose shorter schedule put other crossings near the boundary, found it 0.34 ps (even) and 1.13 ps (odd) below run A's midpoints. The odd figure lies outside run A's gap, so the delay also depends on which codes' edges happen to fall near the boundary, because the slicer's delay follows its clock edge's slope a little. A setting is therefore judged here with the probe's crossings unchanged, which keeps the samples where they were.

## 5. Choice and accuracy

The probe is now written as its odd harmonics up to the 15th (run L). They keep the trapezoid's crossing instants and its slope of about 12 mV/ps and put no breakpoint in the run. Schedule, ceiling and tolerances stay as they were. Both settings were run over the whole length at tt and at ss on the same netlist and spine sources and judged alike, and the table gives the result. The ss spine sources came from a whole clock path run at ss on the same netlist.

| Figure | tt, PULSE probe | tt, harmonic probe | ss, PULSE probe | ss, harmonic probe |
|---|---|---|---|---|
| CPU time of the stepping run | 356 s | 330 s | 339 s | 317 s |
| Time points | 20973 | 18707 | 20884 | 18630 |
| Largest change over the 64 codes, even | | -0.17 ps (code 37) | | -0.07 ps (code 3) |
| Largest change over the 64 codes, odd | | -0.17 ps (code 0) | | -0.09 ps (code 26) |
| Mean change, even and odd | | -0.06 ps, -0.08 ps | | -0.03 ps, -0.05 ps |
| Slicer delay, even and odd | 11.81 ps, 12.40 ps | 11.76 ps, 12.33 ps | 16.93 ps, 18.06 ps | 16.90 ps, 18.01 ps |
| sensitivity_ps_per_mv | 0.05150 | 0.05032 | 0.09391 | 0.09391 |
| duty_error_ps | 1.507 | 1.499 | 1.689 | 1.680 |
| Duty-cycle error over the sweep | 2.073 ps | 2.073 ps | 2.223 ps | 2.220 ps |
| Largest code step | 3.977 ps | 3.962 ps | 6.021 ps | 6.023 ps |
| Return to code 0 after the sweep | 0.113 ps | 0.006 ps | -1.527 ps | -1.556 ps |
| Latency to the slicer clock at code 0 | 436.58 ps | 436.64 ps | 483.60 ps | 483.57 ps |

The harmonic probe takes 11% fewer time points and, within the machine's spread, 7 to 10% less CPU time, and every sampling instant stays within 0.17 ps. That is far short of the factor of two. The step is held at 2 ps by the code changes, the dwell by the interpolator's settling, and the cost of a point by transistors that are the lane clock itself, so the remaining cost falls only with fewer transistors in the lane clock or with code changes that the simulator passes at a larger step.

A 2.5 ps ceiling with the harmonic probe (run N) also ran through at tt and ss, with 28% fewer time points than A and every code within 0.23 ps, and it is the only larger ceiling that did. It also ran through at ff (15017 points) and at tt with wire loads doubled (14965 points) on the same netlist, where no reference was run. Because 3 ps failed at a code change at tt and the failures came from the state left by one accepted step, the 2.5 ps ceiling is not yet taken into the bench. It needs a run at every corner and wire setting on the netlist that CI will use, since the divider and demux loads of the stepping run have changed since.

At ss the return to code 0 after the sweep lands 1.5 ps away from code 0 at the start in both settings, so the 1.6 ns of settling at the start limits the ss table more than any of the settings above.

## Step ceiling at ff after the chain change

After the chain's third stage grew to seven units, the stepping run stopped at ff with a time step too small at the interpolator's input ip, at 35.4 ns of 36.4 ns with the 2 ps ceiling, in both the model and the lane bench of a two-core .ci/run. Rerun by hand on that run's own files: the former PULSE probe stopped at 21.1 ns, Gear integration stopped at 9.4 ns, and the 2.5 ps ceiling with the harmonic probe ran through (349 CPU seconds). The stepping run now uses the 2.5 ps ceiling, which was compared with 2 ps above on the chain before the change (within 0.23 ps at every code at tt and ss). A 1.5 ps ceiling was started as well and had not finished when the change was made.
