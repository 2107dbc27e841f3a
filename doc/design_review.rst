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
     - offset bench at every corner (trim_reach_mv, step_max_mv); logic case with a 44 mV offset that must train.
     - open: the slicer's trim is built and its first-cut transfer is in the datasheet; the offset bench and the logic wait.
   * - DR-2
     - A 100 pF decap puts the package resonance at 712 MHz and doubles the ripple at the die. With 1 nF the package rings for about 10 ns, so a raw peak-to-peak over the first bits reads the ring.
     - high
     - The ripple figure is the 510 MHz Fourier component at the die over whole periods of the judged window, held at 30 to 33 mVpp. The decap is damped near sqrt(L/C). Judging starts after the ring has decayed below a tenth.
     - lane prints ripple_mvpp and ripple_raw_mvpp; the Fourier measurement has a unit test on a two-tone signal; the supply_ring deck prints the ring at the start of the judged window.
     - covered for the lane; clock_ripple waits.
   * - DR-3
     - The model had the interpolator's relative phases but no absolute latency of the data and clock paths, which move by tens of ps between ss and ff, so the trained code can sample 0.15 UI off centre.
     - high
     - The model takes both latencies from block runs at the corner. Locked row phase_centring.
     - lane prints centring_error_ui at every corner; a circuit fault that slows the chain must move it.
     - covered for the lane with the code chosen from block runs; the model and the fault wait.
   * - DR-4
     - The even slicer and the divider both switch about 25 ps after the rising edge, so the even half's first demux stage samples on a race that flips between ss and ff.
     - high
     - The even slicer's output passes a latch transparent on the low clock, so both halves change after the falling edge. Budget of 15 ps setup and hold slack.
     - rx_demux bench with the real slicers and divider, printing setup and hold slack of both stages and halves for full-scale and 1 mV inputs (rows demux_slack and demux_words at tt).
     - covered at tt; at ss and ff the full-scale slack holds (46 ps least) but the 1 mV case gave word errors, so those corners are open.
   * - DR-5
     - An eye search that waits for the checker to relock never finishes at a code inside the crossing, because noiseless PRBS7 repeats its errors every 127 bits.
     - high
     - Wait a fixed count of word cycles after each step, then count; a code whose checker is out of sync at the end fails.
     - logic cases with code 0 inside the crossing and with the clean run across the wrap.
     - open: the logic is later work.
   * - DR-6
     - CI time reaches 175 to 210 CPU minutes with 64 decisions a search step on transistors and faults on long benches.
     - high on 2 cores
     - One decision a search step on transistors; doubled wires at tt only; circuit faults aim at short benches.
     - CI run with two cores, logging each bench's time.
     - open: recorded once the benches are complete.
   * - DR-7
     - A reference made from VDDRX alone sits 17.5 mV off the data's mean when the chiplets' supplies sit at opposite ends of the band, and no corner shows it.
     - medium
     - Decks carry vddtx and vddrx as separate parameters. The reference was later moved to a VDDRX divider (SR-1), so the 17.5 mV is kept as a charged error instead.
     - make target lane-supplies runs the lane with the supplies apart both ways.
     - open: the make target exists but has not been run yet; the model case waits.
   * - DR-8
     - The margin is twice the distance to the nearer bathtub edge, and each end of the clean run can lie a step inside the true edge, so the centring error reaches 0.089 UI with 4.5 ps steps.
     - medium
     - Budget two of the largest steps and centre at half-code resolution.
     - logic case with an even clean run and unequal edges; model prints centring_ps.
     - open: the logic and model are later work.
   * - DR-9
     - A 50 ohm driver within 15% at every corner is impossible, since the series resistor alone is +15% at ss.
     - medium
     - Budget 50 ohm +25% and -20%; the return loss row binds.
     - tx_driver_rout deck prints the output resistance; return_loss at every corner.
     - covered by the tx_driver deck; return_loss waits.
   * - DR-10
     - About 7.5 mVpp of ripple reaches the preamp input, because the pad follows VDDRX through the termination and the filtered reference does not. The model eye then stands 7 mV taller.
     - medium
     - The model takes the 510 MHz transfer from VDDRX to pad against reference.
     - model_error_pct at ss with and without that term.
     - open: the model is later work.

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
     - rx_term_drift deck prints the reference's step when the transmitter goes idle after constant zeros (own row ref_step); a logic case starting from constant zeros.
     - fixed in the circuit; the logic case is open.
   * - SR-3
     - With the data wire open, both slicers can read constant zero. A checker seeded from all-zero bits predicts zeros for PRBS7 and PRBS31, so every code looks clean and training ends in done.
     - high
     - An all-zero seed, or a window without ones, is out of sync.
     - logic case with received data stuck at zero that must end in window_timeout.
     - open: the logic is later work.
   * - SR-4
     - Mismatch is applied only in the offset bench. Six CML stages near unity gain give about 5.2 ps sigma of duty-cycle error at the slicer clock, against a 3 ps budget, and the slicers use opposite edges.
     - high
     - Run the clock path and interpolator with fixed mismatch seeds, report the worst step and reversals, give the model the worst duty-cycle error, and add duty-cycle correction if sizing cannot hold 3 ps.
     - mismatch run of the clock path.
     - open: the clock benches are later work.
   * - SR-5
     - Ripple jitter depends on the interpolator code. At mid-quadrant the interpolator's output slew falls to 0.71 of its value at the quadrant boundary, and the jitter can reach 6.6 ps against the 6 ps limit.
     - medium
     - Measure ripple jitter at quadrant-boundary and mid-quadrant codes, print the worst, and give the model a sensitivity for each code.
     - clock_ripple bench over codes.
     - open: the clock_ripple bench is later work.
   * - SR-6
     - No edge is agreed between rx_demux and rx_gearbox, so a gearbox sampling on the rising edge behind its clock tree can catch a word that changed 25 ps after the same edge.
     - medium
     - rx_data changes on the falling edge of rx_clk1p25 and is sampled on the rising edge. Its delay is measured at each corner and used as the flow's input delay.
     - rx_demux bench prints data_delay_min_ps and data_delay_max_ps.
     - fixed in the circuit; the flow's input delays wait for the flow.
