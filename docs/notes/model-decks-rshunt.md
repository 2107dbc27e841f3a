# Model block decks without rshunt

## 1. Change

The model's four block decks (model_pulses.sp, model_crosstalk.sp, model_clock_path.sp and model_clock.sp) no longer set `.option rshunt=1e7`, so no node of them has a DC path that the circuit lacks. The model bench ran through at tt, ss and ff once two failures at ff had been mended in the decks (sections 3 and 4). Each corner was run alone with `signoff sim signoff/lane.toml model --corner CORNER --at wire_scale=1`.

## 2. Figures

The table below compares the model bench with the final .ci/run of this release, which ran the decks with rshunt and the stepping run at a 2.5 ps ceiling.

| Figure | tt, .ci/run | tt | ss, .ci/run | ss | ff, .ci/run | ff |
|---|---|---|---|---|---|---|
| margin_ui | 0.645 | 0.630 | 0.504 | 0.456 | 0.648 | 0.670 |
| margin_worst_lane | 9 | 9 | 13 | 13 | 15 | 15 |
| margin_slow_root_ui | 0.427 | 0.412 | 0.286 | 0.238 | 0.430 | 0.452 |
| trained_lanes | 16 | 16 | 16 | 16 | 16 | 16 |
| centring_ps | 4.61 | 4.76 | 8.58 | 10.23 | 6.14 | 6.15 |
| eye_height_mv | 236.98 | 236.98 | 236.28 | 236.26 | 253.91 | 253.92 |
| input_eye_height_mv | 212.52 | 212.54 | 188.83 | 188.81 | 227.54 | 227.43 |
| victim_pi_code | 36 | 36 | 28 | 29 | 41 | 41 |
| victim_trim_even, victim_trim_odd | 31, 31 | 31, 31 | 32, 31 | 32, 31 | 31, 31 | 31, 31 |
| neighbour_phase_ps | 75 | 75 | 0 | 0 | 62.5 | 62.5 |
| code_step_max_ps | 4.11 | 4.05 | 5.57 | 6.24 | 7.52 | 6.83 |
| ripple_jitter_pp_ps | 1.70 | 1.65 | 3.56 | 3.39 | 0.95 | 0.90 |
| nbias in model_clock_path (V) | 0.5514 | 0.5403 | 0.6379 | 0.6313 | 0.5231 | 0.5138 |
| CPU minutes of the bench | | 14.76 | | 14.28 | | 15.43 |

The shunts loaded the bias block, and without them nbias sits 6.6 to 11.1 mV lower. Pulses, eyes and trained codes barely move. The largest interpolator step at ss grew from 5.57 to 6.24 ps, as the interp bench's did without rshunt (5.59 to 6.08 ps, docs/notes/rx_slicer-idle-trim-nets.md), and the worst lane at ss now trains 10.2 ps from its eye's centre against 8.6 ps, which accounts for most of the 0.049 UI that the ss margin lost. The .ci/run printed no CPU minutes. Its block runs and offset script took 13.3, 13.1 and 13.7 CPU minutes at tt, ss and ff, against 14.3, 13.8 and 15.0 here, most of the difference being the stepping run's 2 ps ceiling (613, 573 and 645 CPU seconds against 527, 495 and 528).

## 3. Clock-path operating point at ff

Without rshunt the whole clock path run (model_clock_path.sp) failed its operating point at ff. Dynamic gmin, true gmin and source stepping and the transient operating point all failed, every node came out as NaN, and ngspice named tx_clk5. This is the beta multiplier's start from zero described in docs/notes/lane-data-op-ff-bias.md, and the deck now starts it with the same nodeset (n1 at 0.164 V, pg at 0.485 V). At ff the operating point then converges to n1 at 0.1640 V and pg at 0.4852 V. At tt and ss, 20 ps runs on copies of the run folders gave the same operating point with and without the nodeset, every one of 930 node voltages within 0.12 mV.

## 4. Stepping run at ff

The stepping run (model_clock.sp) stopped at ff at 3.172 ns with "Timestep too small ... trouble with node ip", the time step having fallen to 3e-24 s. With `set ngdebug` ngspice reports "node ip is nan" at every retry, so the Newton solution is NaN at every node and no step, however short, converges. ip is named only because it is the first node of the deck that no source fixes. The table below lists the runs made by hand on a copy of the ff run folder (one ngspice process each).

| Run | Setting | Result |
|---|---|---|
| A | 2.5 ps ceiling, trapezoidal (the deck as it was) | stopped at 3.172 ns |
| B | A with `cshunt = 1e-18` | stopped at 3.172 ns, the same instant |
| C | 3 ps ceiling | stopped at 3.979 ns |
| D | 2.5 ps ceiling, gear | stopped at 11.028 ns |
| E | A with rshunt restored, 3.4 ns only | ran to 3.4 ns |
| F | 2 ps ceiling | ran through the whole 36.57 ns |

Every stop came 1.7 to 2.1 ps after the end of a code source's 20 ps ramp, while the decoder and the unit switches change state, as in docs/notes/model-inputs-clock-run-speed.md section 3. The stepping run now has a 2 ps ceiling, the setting it had before that note and the one the other model decks use, and it ran through at tt, ss and ff.

## 5. Open

Which device evaluation first returns NaN was not found, so the 2 ps ceiling is a setting that ran through at the three corners and not a cure. A change in the interpolator, its decoder or the code schedule can stop the run again.

In run A at ff the idle trim nets of both slicers swing with the integrating nodes about a mean at the supply (0.735 V), from 0.35 to 0.84 V after 1.5 ns and up to 0.915 V in the first 0.5 ns. The peaks above the supply bear on the idle switch's voltage (docs/notes/rx_slicer-idle-trim-nets.md) and were not taken further here.
