=============================
Design review of the lane plan
=============================

1. Scope
=========

The plan of the lane (blocks, budgets, benches and logic) was read by reviewers who had no part in it and had only the specification, the plan and the locked limits. Each finding below is a fault shown by a worked case. The plan was fixed before design work started. The second reading (rows SR-1 to SR-6) was made later on the same plan, also without simulation.

The status column says whether the test or run that covers a finding exists in this repository now, or waits for later work. A finding whose status says "open" is listed in the pending list of the sign-off configuration.

2. Findings of the first reading
================================

The findings of the first reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - A 6-bit trim has 31 steps on the short side of mid code. A step capped at 1.5 mV gives 38.8 mV of reach at ff, where the preamp gain is 1.8 against 1.5 at ss, so a 42 mV offset times out.
     - high
     - Step between 1.6 and 3 mV input-referred at every corner and seed, reach designed for 50 mV at the highest preamp gain.
     - offset bench at every corner (trim_reach_mv, step_max_mv, step_min_mv); logic bench case offset_44mv, which must train.
     - covered: the reach holds at every corner (57.0 mV least, at ss) and the 44 mV case trains; the step window of 1.6 to 3 mV is not held at every corner and stays open (see LR-2).
   * - DR-2
     - A 100 pF decap puts the package resonance at 712 MHz and doubles the ripple at the die. With 1 nF the package rings for about 10 ns, so a raw peak-to-peak over the first bits reads the ring.
     - high
     - The ripple figure is the 510 MHz Fourier component at the die over whole periods of the judged window, held at 30 to 33 mVpp. The decap is damped near sqrt(L/C). Judging starts after the ring has decayed below a tenth.
     - lane and clock_ripple print ripple_mvpp and ripple_raw_mvpp; the Fourier measurement has a unit test on a two-tone signal; the supply_ring deck prints the ring at the start of the judged window; clock_ripple starts the package at its 510 MHz steady state and prints the ring left at its first judged window (own row ripple_ring).
     - covered: in the final .ci/run clock_ripple at ss gives 31.05 mVpp at the die (31.31 raw) with a ring of 0.58% of the ripple at its first window.
   * - DR-3
     - The model had the interpolator's relative phases but no absolute latency of the data and clock paths, which move by tens of ps between ss and ff, so the trained code can sample 0.15 UI off centre.
     - high
     - The model takes both latencies from block runs at the corner. Locked row phase_centring.
     - lane prints centring_error_ui at every corner with the code that the logic trained on the model.
     - covered by the lane bench at every corner (datasheet, section 5). The planted fault that slowed the chain was not in a circuit and is replaced, so no planted fault moves the latency now.
   * - DR-4
     - The even slicer and the divider both switch about 25 ps after the rising edge, so the even half's first demux stage samples on a race that flips between ss and ff.
     - high
     - The even slicer's output passes a latch transparent on the low clock, so both halves change after the falling edge. Budget of 15 ps setup and hold slack.
     - rx_demux bench with the real slicers and divider, printing setup and hold slack of both stages and halves for full-scale and 1 mV inputs (rows demux_slack and demux_words at tt).
     - covered: with the threshold search taken in one steadily clocked transient for each slicer after a one and after a zero, the least slack is 42.3 ps at tt, 51.8 ps at ss and 31.4 ps at ff with no word error at either input size (rx_demux bench; CI holds tt, make demux-corners runs ss and ff).
   * - DR-5
     - An eye search that waits for the checker to relock never finishes at a code inside the crossing, because noiseless PRBS7 repeats its errors every 127 bits.
     - high
     - Wait a fixed count of word cycles after each step, then count; a code whose checker is out of sync at the end fails.
     - logic bench cases crossing_at_code0 and wrap_run, each in PRBS7 and PRBS31.
     - covered.
   * - DR-6
     - CI time reaches 175 to 210 CPU minutes with 64 decisions a search step on transistors and faults on long benches.
     - high on 2 cores
     - One decision a search step on transistors; doubled wires at tt only; circuit faults aim at short benches.
     - .ci/run on two cores (taskset to two cores, signoff run -j 2); the command benches print their own CPU minutes.
     - open: the model and lane benches share their block runs at each corner, and make test runs signoff four benches at a time; the final .ci/run of this release on 8 cores took 240.3 CPU minutes and 61.7 minutes of wall time against 200 (the runs of the release before: 192 and 225), with the lane bench at 20.0 to 23.4 CPU minutes a corner and 32.0 with doubled wires, offset 11.6 to 11.9, clock_ripple 9.8 and interp 7.8 to 8.5; the machine itself ran the same deck 18% slower during that run than an hour before. No two-core run was made on this release (datasheet, run time).
   * - DR-7
     - A reference made from VDDRX alone sits 17.5 mV off the data's mean when the chiplets' supplies sit at opposite ends of the band, and no corner shows it.
     - medium
     - Decks carry vddtx and vddrx as separate parameters. The reference was later moved to a VDDRX divider (SR-1), so the 17.5 mV is kept as a charged error instead.
     - make lane-supplies runs the lane, and make model-supplies the model alone, with the supplies apart both ways at tt.
     - covered by runs: the model trains all sixteen lanes both ways, with margins of 0.72 UI (VDDTX high) and 0.56 UI (VDDRX high) against 0.81 UI with equal supplies. The lane's figures are in the datasheet.
   * - DR-8
     - The margin is twice the distance to the nearer bathtub edge, and each end of the clean run can lie a step inside the true edge, so the centring error reaches 0.089 UI with 4.5 ps steps.
     - medium
     - Budget two of the largest steps and centre at half-code resolution.
     - logic bench case even_run_unequal_edges and the Icarus eye_search test; model bench prints centring_ps.
     - covered.
   * - DR-9
     - A 50 ohm driver within 15% at every corner is impossible, since the series resistor alone is +15% at ss.
     - medium
     - Budget 50 ohm +25% and -20%; the return loss row binds.
     - tx_driver_rout deck prints the output resistance; return_loss at every corner.
     - covered: the driver is 50.0, 60.5 and 41.7 ohm at tt, ss and ff, and the return_loss deck (both pads, transistors, 10 MHz to 5 GHz) gives -18.0, -15.2 and -17.3 dB.
   * - DR-10
     - About 7.5 mVpp of ripple reaches the preamp input, because the pad follows VDDRX through the termination and the filtered reference does not. The model eye then stands 7 mV taller.
     - medium
     - The model takes the 510 MHz transfer from VDDRX to pad against reference.
     - model bench prints eye_height_mv and eye_height_no_supply_mv, and the lane prints model_error_pct and model_error_no_supply_pct, at every corner.
     - covered: 11.7% with the term and 14.3% without it at ss.

3. Findings of the second reading
=================================

The findings of the second reading are listed in the table below. Each of them held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - SR-1
     - A 2048-bit run of zeros (a 4 KB page on one lane) lasts 205 ns. A reference taken from the pad through a 100 ns low-pass follows it and leaves 23 mV of the 175 mV eye, less than crosstalk and offset. Random data also moves such a reference by 3.9 mV rms.
     - high
     - The reference comes from a separate, filtered VDDRX divider that does not see the data. The 17.5 mV supply error of DR-7 is charged to the eye budget.
     - rx_term_drift deck: 2048 zeros at the pad, printing the reference's drift (own row ref_drift).
     - fixed; 0 mV of drift at tt.
   * - SR-2
     - With a pad-derived reference, offset calibration starts while the reference still lags the pad's step at tx_idle by 89 mV, beyond the trim reach, so it trims to a wrong code.
     - high
     - The reference no longer follows the pad (SR-1). The logic will also wait six slow-corner reference time constants after tx_idle changes before its first decision, and the model will carry the reference's settling.
     - rx_term_drift deck prints the reference's step when the transmitter goes idle after constant zeros (own row ref_step); logic bench case start_after_zeros checks that offset_cal's first decision comes at least 24 word cycles after tx_idle.
     - covered.
   * - SR-3
     - With the data wire open, both slicers can read constant zero. A checker seeded from all-zero bits predicts zeros for PRBS7 and PRBS31, so every code looks clean and training ends in done.
     - high
     - An all-zero seed, or a window without ones, is out of sync.
     - logic bench case dead_lane, which must end in window_timeout.
     - covered.
   * - SR-4
     - Mismatch is applied only in the offset bench. Six CML stages near unity gain give about 5.2 ps sigma of duty-cycle error at the slicer clock, against a 3 ps budget, and the slicers use opposite edges.
     - high
     - Run the clock path and interpolator with fixed mismatch seeds, report the worst step and reversals, give the model the worst duty-cycle error, and add duty-cycle correction if sizing cannot hold 3 ps.
     - make clock-mismatch: clk_rx, clk_buffer, clk_interp and clk_c2c with eight delvtrand seeds, every code swept and the slicer clocks' high times read at eight codes; the worst duty-cycle error goes to the model through benches/clock_mismatch.txt.
     - run at every corner, open against its budget: with eight seeds on this release's circuits the worst high-time error is 3.56 ps at tt, 4.78 ps at ss and 3.40 ps at ff (seed 5 each time, nominal 1.22, 1.72 and 0.92 ps), the largest step 4.38, 6.41 and 7.74 ps with no reversal, and the model takes these duty-cycle errors; the error comes from clk_c2c's own devices, ten duty-cycle loops were tried in clk_c2c and none is built, because the best one's operating point failed with the ss resistor scale. At ff two seeds needed another integration setting than the trapezoidal method (docs/notes/clock-mismatch-ff.md; datasheet, clock-path mismatch).
   * - SR-5
     - Ripple jitter depends on the interpolator code. At mid-quadrant the interpolator's output slew falls to 0.71 of its value at the quadrant boundary, and the jitter can reach 6.6 ps against the 6 ps limit.
     - medium
     - Measure ripple jitter at quadrant-boundary and mid-quadrant codes, print the worst, and give the model a sensitivity for each code.
     - clock_ripple bench at codes 0, 8, ..., 56, each judged over one whole ripple period, printing the worst.
     - covered: in the final .ci/run at ss the quadrant-boundary codes (0, 16, 32, 48) read 3.49 to 3.58 ps and the mid-quadrant codes (8, 24, 40, 56) 2.79 to 2.90 ps against 6 ps. The model now takes its clock sensitivity from 31.5 mVpp of 510 MHz ripple at codes 16 and 0 with the spine taps following the supply, and in the final .ci/run it assumed 3.56 ps at ss against the 3.58 ps that the clock_ripple bench gave there.
   * - SR-6
     - No edge is agreed between rx_demux and rx_gearbox, so a gearbox sampling on the rising edge behind its clock tree can catch a word that changed 25 ps after the same edge.
     - medium
     - rx_data changes on the falling edge of rx_clk1p25 and is sampled on the rising edge. Its delay is measured at each corner and used as the flow's input delay.
     - rx_demux bench prints data_delay_min_ps and data_delay_max_ps.
     - fixed in the circuit; the flow's input delays wait for the flow.

4. Findings of the reading of the first lane
============================================

The first transistor lane was read as a design: its netlists, its lane script, its eye at tt and its block figures. The findings are listed in the table below. None of them changes a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - LR-1
     - clk_interp swapped each phase family's polarity with pass gates between the spine and the pairs' gates. The inverted phases arrived about 4 ps late, the steps reached 5.24 ps at the quadrant boundaries and the code reversed at the wrap.
     - high
     - Each phase drives two pairs with crossed drains, and the quadrant bits steer tail current between them through static switches on the tail gates. The weights were refitted.
     - interp bench at every corner (step_max_ps, reversals, swing_far_mvppd).
     - covered: no reversal at any corner and 4.06 ps at tt; the step is 7.9 ps at ss and 6.7 ps at ff, so interp_step stays open.
   * - LR-2
     - rx_slicer switched only xn while xp carried a fixed 31 units, so the trim was non-linear (-82 mV at code 0 against +225 mV at code 63 at the slicer input).
     - high
     - xp carries the code and xn its complement, as series-capacitor units written once as a cell.
     - offset bench at every corner (trim_reach_mv, step_max_mv, step_min_mv).
     - covered: reach and residual met at every corner; the step leaves the 1.6 to 3 mV window at the ends of the code range at tt and ff and across the middle carry at ss (seven attempts in the notes), so it stays open.
   * - LR-3
     - The preamp limits near +120 and -110 mV, so a model with a linear gain overstates the eye for large inputs.
     - medium
     - The model applies the preamp's measured DC transfer ahead of its linear step response.
     - lane prints model_error_pct at every corner.
     - covered: 10.9%, 11.7% and 11.7% at tt, ss and ff.
   * - LR-4
     - A lane corner cost about 30 CPU minutes, and with the model, the block benches, doubled wires and faults CI would pass 300 CPU minutes.
     - high on 2 cores
     - Operating points in place of the block transients, a 10 ps step ceiling shown equal at tt, the model's inputs from short block runs, and a CPU table over every bench and fault.
     - lane transient at both settings at tt (docs/notes); CPU table of the final CI run in the datasheet.
     - open: the lane corner costs about 25 CPU minutes with the model's runs, and CI is above 200 CPU minutes; no run on 2 cores yet.
   * - LR-5
     - The eye width was taken where some threshold still separates ones from zeros, which can be wider than what a slicer with a fixed threshold sees.
     - medium
     - The lane also prints the width at the slicer's own threshold (eye_width_threshold_ui).
     - eye_measure unit test fixed_threshold_narrows_the_eye (1.0 UI against 0.76 UI on known edges).
     - covered.

5. Findings of the review of the plan's changes
================================================

One reviewer read the plan's changed sections (interpolator, trim, reference, the logic's waits, the model's inputs, the CPU budget) against the specification. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - CR-1
     - The clock path's latency and supply sensitivity at all 64 codes cost about a CPU minute a code, which eight model benches can't afford.
     - high
     - The whole clock path runs once at code 0 for the far tap's phase and waveform, and the lane clock steps through every code in one transient with its real loads; the supply sensitivity is taken at codes 0, 8 to 56, the worst applied at every code.
     - model bench at every corner, CPU time in the datasheet's table.
     - open: the model's block runs take about 12 CPU minutes a corner against 8.
   * - CR-2
     - The plan's own CPU table sums to about 212 CPU minutes, and a layout fault rerunning a 20-minute flow cannot finish within 15.
     - medium
     - Table every bench and fault; hold the flow to 15 CPU minutes; aim the second circuit fault at interp.
     - CPU table from the final CI run; both circuit faults are aimed at the interp bench.
     - open: the CPU total is above 200 minutes; the flow is later work.
   * - CR-3
     - The trim's strength falls at ss with the slicer's input common mode while the preamp's gain is least, so a trim sized at ff reaches only 39 to 45 mV at ss.
     - medium
     - Size the reach for about 50 mV at ss, then check the step at ff.
     - offset bench at ss and ff.
     - covered for the reach (57.0 mV at ss); the step at ff reaches 4.1 mV near code 0, so the step window stays open.

6. Findings of the reading after corners and doubled wires
==========================================================

The release that trains on the model and runs every corner was read as a design, with small decks of the mixer, converter and slicer run at four corners, the tt model rerun on the committed inputs and a synthesis of the logic. The findings below are those that this release acts on. The others wait for later work, and each stands in the pending list: the clock path's mixer, converter, settling and bias (TR-1 to TR-4, with the plan's changes CP-1, CP-2 and CP-5), the model's duty-cycle input from a run of its own (TR-7) and the logic's flow (TR-12, CP-4).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - TR-5
     - The model and lane benches shared their block runs and the model's output through a store keyed by a hash, so the lane's agreement and centring figures came from another bench's run.
     - high
     - The store is removed. Each bench makes its own block runs and model at its corner.
     - lane and model benches at every corner; the CPU table of the final run of .ci/run.
     - covered: the store is removed, and the lane bench runs its own block runs and model at every corner in the final run of .ci/run.
   * - TR-6
     - The datasheet's table of supplies apart repeated the corner table's figures, and sections 5, 5.1 and 12 named figures that no run of the release made.
     - high
     - Every figure is filled from the run that made it, and the run is named beside it.
     - the datasheet read against the run logs after the final run.
     - covered for the tables changed in this release, read against the logs of the final run of .ci/run and of the runs by hand that each table names.
   * - TR-8
     - The preamp limits near 260 mVppd, so the agreement at its output compares two clipped figures and can't see a wrong pulse response.
     - medium
     - The lane and the model print the eye height at the preamp input, pad against reference, and an own row holds the model within 20% there.
     - model_input_agreement at every corner.
     - covered: the model is within 0.15% at tt and 1.25% at ss of the transistor eye at the preamp input (final run of .ci/run), and within 0.50% at ff (lane bench by hand after the operating-point fix).
   * - TR-9
     - The neighbours' edges sat at one phase against the victim, where crosstalk costs 11 mV of pad eye, against 61 mV at the worst phase.
     - medium
     - The model sweeps the neighbours' phase over a UI in eight steps, prints the worst for height and for width, and the lane runs its neighbours at the one with less headroom.
     - model and lane benches at every corner (neighbour_phase_ps).
     - covered: the model chose 75, 0 and 62.5 ps at tt, ss and ff, each for the eye width, and the lane ran its neighbours there.
   * - TR-10
     - The slicer's idle trim nets had no DC path, and the lane decks' rshunt pulled them to ground while the offset bench ran without it.
     - medium
     - A weak pull-up on every idle trim net, and no rshunt in any deck.
     - offset bench and lane at every corner; the trim transfer at codes 0, 32 and 63 in both decks.
     - open: every idle trim net has its own leakage pull-up, and no deck sets rshunt (the lane's data-path operating point holds both slicers in precharge and tries three gmin stepping factors, the model's clock-path deck starts the bias block with a nodeset, the clk_chain design deck raises Newton's voltage tolerance to 50 uV); the trim transfer of the lane's receiver differs from the offset bench's away from code 32 (case-trim-transfer-lane).
   * - TR-11
     - The lane cost about 4.5 CPU seconds a bit, because the bench clocks' corners forced short time steps, so CI would pass 120 minutes on two cores.
     - high on 2 cores
     - Bench clocks from sine sources into the kit buffers, static codes through resistors, the channel refitted, a larger step ceiling.
     - CPU table of the final run of .ci/run.
     - open: sine bench clocks, codes through resistors and the channel refit took the lane transient from 5.2 to 4.1 CPU seconds a bit at tt, and larger step ceilings stop at ff (case-lane-speed, case-ci-cpu).
   * - TR-13
     - The model's margin took the supply ripple at one phase, so its edges could be optimistic by up to the ripple jitter's peak-to-peak.
     - medium
     - The margin takes the ripple jitter at its worst phase, with a unit test of a sinusoid and a duty-cycle error against a closed form.
     - model unit tests; model bench at every corner.
     - covered for the margin (test_model_margin, model bench at every corner); train_seq's dead limits wait (case-train-seq-dead-limits).
   * - CP-3
     - The lane bench repeats the model's block runs, so its budget must hold its own model steps, and the sum with the flow passed 120 minutes on two cores.
     - high on 2 cores
     - A lane run with its model steps is budgeted at 14 CPU minutes, with the lane transient at about 1.5 CPU seconds a bit, measured at tt first.
     - CPU table of the final run of .ci/run.
     - open: the lane bench took 31.2 to 36.5 CPU minutes with its model steps against 14 in the final run of .ci/run (case-ci-cpu).
