# CI: run time against the CPU budget

## 1. Budget and the last run

CI must finish within 200 CPU minutes and 120 wall minutes on a machine twice as slow with fewer cores, and each bench within a third of its own time-out. The last two-core run (`taskset -c 0,1`, `signoff run -j 2`) measured the costs in the table below, as printed by the benches (cpu_minutes, cpu_s and the model inputs' cpu_*_s figures).

| Bench | Runs | CPU minutes a run | Sum |
|---|---|---|---|
| lane (block runs 7.5 to 8.4 of it) | tt, ss, ff, tt with wire_scale 2 | 24.8 and 24.6 at tt and ss | about 100 |
| model (block runs) | tt, ss, ff, tt with wire_scale 2 | 8.8 to 9.1 | about 36 |
| offset | tt, ss, ff | 10.6 to 11.1 | 32.5 |
| interp | tt, ss, ff, tt with wire_scale 2 | 6.4 to 7.5 | 27.6 |
| clock_ripple | ss, ss with wire_scale 2 | 7.5 | about 15 |
| rx_demux | tt | 3 | 3 |
| faults and logic | | | about 16 |
| small decks (channel, rx_term_drift, supply_ring, tx_driver_rout, rx_preamp_ac, return_loss) | | | about 2 |

The sum is about 232 CPU minutes. The block runs of the model (benches/model_inputs.sh, with the offset script's short run) were paid eight times, once in every model run and again in every lane run at the same corner.

## 2. Block runs shared by the model and lane benches

The model and lane benches now share the block runs and the trained model of a corner. The first of the two to reach a corner runs them and stores the model's inputs folder, its log and the model's output under build/model_store/KEY, where KEY is a hash of the corner header and cell netlist (without comment lines), the supplies, every deck and script that the block runs read, the channel files, the mismatch table and the binaries of the tools and the model. The other bench copies them. A lock on the store holds the second bench back while the first is still running, so the two never run the block runs side by side. A change of any of these files gives a new key, so a stale store is never read.

In the last two-core run signoff started the model bench at tt, ss and ff before the lane bench at the same corner, in the order of the rows of the locked limits, so the lane bench reads the store there. With doubled wires the lane bench started a minute before the model bench, which then waits for it and copies. The four pairs therefore pay the block runs four times instead of eight.

A run with `--at wire_scale=1`, as make lane runs it, writes wire_scale=1.0 into its header and therefore does not find the store of a run made without it. In signoff run both benches get the same header, which was checked on the last two-core run's folders.

The lane bench at tt was run after a model bench run at tt (`signoff sim signoff/lane.toml model --corner tt`, then `signoff sim signoff/lane.toml lane --corner tt --at wire_scale=1`), whose store was copied under the lane run's key because of the header above. The table compares it with the lane run at tt of the last two-core CI run, on the same circuits (transmit clocks still through BUFx4) and codes.

| Figure | Last CI run | With the store |
|---|---|---|
| CPU minutes of the lane bench | 24.82 | 15.63 |
| Block runs and model, CPU seconds | 447 (395.2 block runs, 51.7 offset script) | none (taken from the store) |
| pi_code, trim_even, trim_odd | 35, 31, 31 | 35, 31, 31 |
| bits, bit_errors | 264, 0 | 264, 0 |
| eye_height_mv | 211.9128 | 211.9128 |
| eye_width_ui | 0.925897 | 0.925897 |
| eye_width_threshold_ui | 0.908608 | 0.908608 |
| centring_error_ui | 0.0474 | 0.0482 |
| ripple_mvpp | 31.57611 | 31.57611 |
| energy_pj | 0.5914394 | 0.5914394 |

Every transistor figure is equal. The centring error differs because the slicer delay now comes from the stepping run with its 2.5 ps ceiling (12.04 and 12.44 ps in place of 12.08 and 12.52 ps), which changed after the last CI run.

The model bench run that filled the store took 478.7 CPU seconds at tt (399.9 in the block runs, 66.5 in the offset script, about 11 in the model), and 495.4 at ff (414.8 and 68.0).

At ss the lane bench with the store took 13.86 CPU minutes against 24.61 in the last two-core run, with the same codes (30, 32, 31) and the same transistor figures: 256 bits without error, an eye 210.6929 mV tall and 0.7693152 UI wide, 31.30312 mVpp of ripple and 0.4770646 pJ/bit. Its centring error is 0.0215 UI against 0.0219 UI, again from the slicer delays of the stepping run (17.21 and 18.09 ps). The model bench run that filled the store took 405.1 CPU seconds (350.6 in the block runs, 44.6 in the offset script).

At ff the model trained the victim to code 40 with trims 31 and 31. The lane bench at ff with the store took 15.50 CPU minutes. The same lane run with the codes given by hand (LANE_CODE) and without the store, on the scripts as they were, took 15.75 CPU minutes and gave the same transistor figures: 264 bits without error, an eye 226.3702 mV tall and 0.9514936 UI wide, 31.5732 mVpp of ripple and 0.751241 pJ/bit. With the model's slicer delays (8.67 and 7.13 ps) the centring error is 0.0218 UI.

## 3. Attempts that were not kept

### Lane: sources without breakpoints

The victim's data words and the neighbours' PRBS were written as B-sources with a pwl of time, which hold the same waveforms without breakpoints. On 6 ns of lane at tt (the last CI run's start files, code 35) the table gives the result.

| Run | Time points | CPU s | Largest change against the first run |
|---|---|---|---|
| PWL sources (the bench) | 2635 | 195.4 | |
| neighbours as B-sources | 2396 | 197.1 | 2.6 mV at the preamp output, 0.66 ps on the slicer clock edges |
| neighbours and data words as B-sources | 2354 | 161.5 | 2.4 mV, 0.67 ps |
| as above, and the bench clocks as B-sources | 1616 | 139.7 | 7.0 mV, 0.79 ps |

With the data sources as B-sources the lane took 11% fewer time points. At ff the same lane stopped at 1.05 ns with a time step too small at tx_clk5, with code 35 and with the trained code 40, at the end of the first data word's ramp, where the step no longer lands on the corner. The change was therefore dropped. The bench clocks are not the lane bench's own lines, and without breakpoints they would need the same check at every corner.

### Offset: step ceiling and trim drivers

Seed 1 of the offset bench was run alone (one ngspice process, tt), and the table compares its twelve thresholds with the bench as it stands (2 ps ceiling).

| Run | Time points | CPU s | Thresholds |
|---|---|---|---|
| the bench | 6246 | 30.6 | reference |
| 3 ps ceiling | 4541 | 22.0 | moved by up to 3.4 mV (even, code 0) and 0.75 mV (odd, code 32) |
| 4 ps ceiling, with or without trtol 1 | | 11 | the transient ended at 4.09 ns, and every later read failed |
| trim codes through 100 ohm in place of BUFx2 | 6252 | 25.2 | moved by 1.7 mV (even, code 0) and 0.5 mV (odd, code 31) |
| trim codes through INVx2 with inverted levels | 6281 | 27.3 | all equal |

The ceiling sets almost every step (106 points a 200 ps cycle at a 2 ps ceiling), so the cost of a seed follows its 58 cycles and the devices in the deck. INVx2 has the output stage of BUFx2 without its input stage, and it takes 24 of the deck's 246 devices out. Seeds 1 to 6 were then run in one process as in the bench (170.6 CPU seconds). Seed 1 gave the same thresholds, but seeds 2, 3, 4 and 6 moved by up to 0.75 mV at code 32 (odd slicer, seed 2), 1.0 mV across the carry and 3.4 mV at code 0, so the change was dropped.

### Lane at the fast corner

With the victim at code 35 (the code trained at tt) the lane bench as it stands stopped at ff at 8.80 ns with a time step too small at xpkg.mid, after 310 CPU seconds. The same run with `itl4 = 50` stopped at the same instant, and with `cshunt = 1e-18` at 8.43 ns at tx_clk5. The breakpoint-free sources above stopped at tx_clk5 as well. The code that the model trains at ff (40) runs through, but the start of the lane at ff depends on the code and on the step sequence, and none of these settings made it robust.

With the transmit clocks through two INVx2, as the lane decks now have them, the lane bench at ff with code 40 (`LANE_CODE=40 LANE_TRIM_EVEN=31 LANE_TRIM_ODD=31 signoff sim signoff/lane.toml lane --corner ff --at wire_scale=1`) stopped at 6.906 ns with a time step too small at n_clk5, after 260 CPU seconds. Code 40 is the code that the model trained at ff with the former clock drive, so whether CI's ff lane runs through depends on the code that the model trains there now.

A 3 ps ceiling ran both failing cases through at ff: code 40 on the two-INVx2 clocks (16.78 CPU minutes, 264 bits without error, an eye 228.1985 mV tall and 0.9471376 UI wide) and code 35 on them (16.36 CPU minutes, 264 bits without error, 222.3672 mV and 0.9470482 UI). On the BUFx4 clocks with code 40, the table compares the two ceilings.

| Figure at ff, code 40, BUFx4 clocks | 4 ps ceiling | 3 ps ceiling |
|---|---|---|
| CPU minutes | 15.75 | 15.49 |
| bits, bit_errors | 264, 0 | 264, 0 |
| eye_height_mv | 226.3702 | 228.2945 |
| eye_width_ui | 0.9514936 | 0.9540071 |
| eye_width_threshold_ui (zero threshold) | 0.9469784 | 0.9490969 |
| centring_error_ui without slicer delay | 0.0932 | 0.0932 |
| ripple_mvpp | 31.5732 | 31.57259 |
| energy_pj | 0.751241 | 0.7509932 |

The 3 ps ceiling cost no more CPU time here, but it moved the eye height at ff by 1.9 mV. Because a stop at ff depends on which code the logic trains, and the interpolator and the logic both changed in this release, the lane deck now runs at 3 ps. In the final .ci/run the lane ran through at tt, ss and ff (0 errors) and cost 19.9, 18.3 and 20.9 CPU minutes, about 4 more a corner than at 4 ps; a comparison of the two ceilings at tt and ss was not made.

## 4. Estimate

The table below carries the last two-core run's figures forward. Where that run printed no figure (lane at ff and with doubled wires, model at ff), the nearest run stands in.

| Bench | Before | With the store |
|---|---|---|
| lane, tt, ss, ff | 24.8, 24.6, about 25 | 17.2, 16.0, about 17 (block runs and model taken from the store) |
| lane, tt with wire_scale 2 | about 25.6 | about 25.6 (starts before the model bench and runs the block runs) |
| model, tt, ss, ff | 9.0, 8.7, about 9 | 9.0, 8.7, about 9 |
| model, tt with wire_scale 2 | 9.3 | about 0.1 (copy) |
| offset, interp, clock_ripple, rx_demux, faults and logic, small decks | 96 | 96 |
| Whole run | about 232 | about 199 |

The store saves about 33 CPU minutes. The whole run then meets the 200 CPU minutes of the budget only just, and the lane's own transient (13.9 to 15.6 CPU minutes a run on the shared 8-core machine, about 16 to 17 on two cores) is still about its 15-minute share. The lane bench's wall time falls to that of its transient (about 16 minutes at tt on the shared machine), a third of its 75-minute time-out or less, except with doubled wires, where it still runs the block runs first (23 minutes in the last two-core run).

## 5. Final run

The final .ci/run of this release, on 8 cores with two make wire2 corners running beside it, took 192 CPU minutes and 43.7 minutes of wall time. The model bench made the block runs at tt, ss and ff and the lane bench took them from the store, while at tt with doubled wires the lane bench made them (27.7 CPU minutes) and the model bench took them. The offset bench cost 7.6 to 7.8 CPU minutes, interp 5.8 to 6.9 and clock_ripple 6.9.

## 6. Processes at a time

signoff run hands each bench one of its cores (-j, all eight by default), but the offset bench runs three ngspice processes at once, the model's block runs two or three, clock_ripple two and the lane bench two for its operating points. With eight benches at a time the machine can hold about twenty ngspice processes (counted from the scripts), more than its eight cores.

The interp bench's path deck at tt (benches/interp_path.sp, 1.8 ns of the shared clock path, from the folder of the last CI run's interp bench) was run by hand several times at once, with three other ngspice processes of make clock-mismatch running beside them. The table gives its mean user CPU time.

| ngspice processes on the machine | Copies of the deck | Mean user CPU time | Mean wall time |
|---|---|---|---|
| 4 | 1 | 49.5 s | 49.7 s |
| 8 | 5 | 53.7 s | 53.9 s |
| 12 | 9 | 59.9 s | 89.0 s |

A deck's CPU time grows by about 8% from four to eight processes and by about 21% at twelve, so CPU time spent while the machine is oversubscribed buys nothing. make test therefore runs signoff with four benches at a time (SIGNOFF_FLAGS = -j 4 in the Makefile), which keeps the processes near the core count. The final .ci/run of this release ran that way (datasheet, run time).

The final .ci/run of this release, with four benches at a time and nothing beside it, took 240.3 CPU minutes and 61.7 minutes of wall time, against 192 and 225 CPU minutes (43.7 and 50.3 minutes) for the two runs of the release before with eight at a time. Every bench cost more than before. During that run the path deck above, run alone by hand with four or five ngspice processes on the machine, took 58.4 CPU seconds, against 49.5 an hour before at the same load, so the machine's own speed changed by about 18% within the hour and moved the total more than the processes at a time did. Whether four benches at a time save CPU time was therefore not shown; the wall time was 11 minutes longer than the run before, partly from the slower machine.
