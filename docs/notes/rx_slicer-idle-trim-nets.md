# rx_slicer: idle trim nets and the rshunt option

## 1. Failure

The far net of a trim cell whose bit is low (the idle net) was held only by off devices. The lane's decks and the model's block decks set `.option rshunt=1e7`, which puts 10 Mohm from every node to ground, and that pulled the idle nets to 0.001 to 0.028 V, against about 0.7 V without it. The offset bench runs without rshunt, so the trim codes were found on a different circuit from the one the lane ran, and the idle switch saw more than the device allows across it (design review, TR-10).

## 2. Cause

Every terminal on the idle net leads to vdd: the switch's channel and junction and the gate's tunnelling current. Their sum is about 0.1 nA at tt, so a 10 Mohm shunt to ground wins. The option was set to let Newton settle nodes that are held only by off devices (section 3 of the note on the lane operating point).

## 3. Fix

Each unit of rx_slicer_trim now carries its own pull-up from the idle net to vdd: a one-fin slvt PMOS with its gate on vdd. Its leakage of about 1 nA (tt, 100 mV across it) is ten times the switch's, so the net's DC level is set by a device placed for it.

The pull-up is a leaker rather than a long-channel device that is on. The kit's netlists draw every transistor at 20 nm, and the model cards carry one length with no length bins. A one-fin PMOS that is on has about 8 kohm at a small drain voltage, so even forty in series would recharge the idle net (about 0.5 fF with the series unit) within about 160 ps, close to the slicer's decision time, and would load the integrating node as if the bit were high. A diode-connected PMOS was also measured and rejected: at 0.25 V below vdd, which the idle net reaches while the node falls, it carries 0.7 uA, enough to move the net by tens of millivolts within a decision.

The interp decks (interp_path.sp, interp_codes.sp) and the clock_ripple decks no longer set rshunt. The interp bench runs through without it at tt, ss and ff, and the clock_ripple bench at ss. The table below compares their figures with the last release (interp with wire_scale = 1).

| Figure | Release | Without rshunt |
|---|---|---|
| Interpolator step, tt | 4.11 ps | 4.23 ps |
| Interpolator step, ss | 5.59 ps | 6.08 ps |
| Interpolator step, ff | 7.22 ps | 6.71 ps |
| Interpolator reversals, tt, ss and ff | 0 | 0 |
| Ripple jitter at ss, worst of eight codes | 3.58 ps | 3.43 ps |

The shunts drew up to 70 nA a node, and without them the steps move by up to 0.5 ps. Which node causes the change was not tested. The step at ss and ff was open before and stays open.

The lane and model decks and the clk_chain testbench still set it at first, so the idle nets in those decks were still pulled toward ground, the pull-up being several times weaker than the shunt (section 6).

## 6. Decks that still need rshunt

Without rshunt the lane's data-path operating point (lane_data_op.sp) converges at tt, but at ss dynamic gmin, true gmin and source stepping and the transient operating point all fail, and at ff it had not converged after more than three minutes of transient operating point. The clock-path deck (lane_clock_op.sp) converges at tt and ff. The lane transient and the model's block decks ran through at tt without it. A nodeset on the bias block's beta multiplier (n1 at 0.164 V and pg at 0.485 V, its state at ff) made the data-path operating point converge at tt and ff, but not at ss. The same nodeset let the clk_chain testbench's first operating point converge at ff, but its second, with the supply raised by 10 mV, failed again. Every node of these decks has a DC path of its own, so the failures are Newton's start from zero, most likely in the bias block's start-up, and not a floating node. Until a start that converges at every corner is found, these decks keep rshunt.

The lane and model decks have since dropped it. The lane's data-path deck holds both slicers in precharge and tries three gmin stepping factors in turn, and the model's clock-path deck starts the beta multiplier with the nodeset above (the notes on the lane's data-path operating point without rshunt and on the model block decks without rshunt). The clk_chain testbench dropped it last, with Newton's voltage tolerance raised to 50 uV for series nodes of the interpolator's decoder gates that only leakage holds (the note on the clk_chain testbench's operating point and run time).

## 7. Model inputs at tt

The offset bench's model-input mode bisects the code-32 threshold of seeds 1 to 8 within 10 mV of zero in five decisions shared by both slicers. With the pull-ups the seeds draw other numbers (section 4), and the odd slicers of seeds 2 and 5 sit near -8.8 and +8.8 mV at tt, so their intervals never leave an edge of the window and the short mode stops ("a threshold of seed 2 odd lay outside its bisection window"). The model bench at tt therefore fails until the short mode's seed windows are widened.

## 4. Trim with the pull-up

The pull-up's drain adds to the idle net's capacitance, so an idle unit loads the node a little more and the trim is weaker. The table below compares the offset bench with the last release.

| Figure | Release tt | tt | Release ss | ss | Release ff | ff |
|---|---|---|---|---|---|---|
| Residual offset, worst seed (mV) | 2.25 | 2.25 | 2.25 | 2.25 | 2.25 | 1.88 |
| Trim reach, least (mV) | 76.5 | 68.9 | 57.0 | 54.4 | 71.6 | 64.8 |
| Largest step (mV) | at least 4.06 | at least 4.01 | 2.94 | 3.44 | at least 4.06 | at least 4.01 |
| Least step (mV) | 1.24 | 1.18 | 0.82 | 0.24 | 0.98 | 1.09 |
| Code-0 thresholds beyond the window | 8 | 3 | 0 | 0 | 8 | 3 |

The reach fell by about 10% at tt and ff and 5% at ss, and still meets its 45 mV. The seeds are not those of the release, although their numbers are: the mismatch tool draws one number a transistor in netlist order, so the 14 new pull-ups of each slicer move every later transistor onto another draw. The least step at ss (0.24 mV, seed 10, odd slicer, across the major carry) is therefore measured on another sample and cannot be compared seed by seed with the release's 0.82 mV. The step window stays open as before.

## 5. Trim transfer in the offset bench and in the lane

The trim_transfer design bench (benches/design.toml) runs two receivers side by side without mismatch, each behind its own 50 ohm pad source. One is built as in the offset bench: termination, preamp and both slicers clocked together, with a kit buffer on every trim bit and slicer output. The other is the lane's own receiver data path (rx_lane_data: pad_esd, rx_term, rx_preamp, both slicers, divider and demux) with the lane deck's gearbox loads, its even slicer on clk and its odd one on clkb. For each receiver, pad - ref is bisected to 0.1 mV for the level at which each slicer flips at codes 0, 32 and 63, from the second decision after the operating point, as in the offset bench.

The table below lists the thresholds at tt, referred to the preamp input. The even and odd slicers of each receiver gave the same figures.

| Code | Offset bench receiver (mV) | Lane receiver (mV) | Offset bench model inputs, seed 0 (mV) |
|---|---|---|---|
| 0 | -95.85 | -152.88 | -97.67 |
| 32 | 0.05 | 0.15 | -0.33 |
| 63 | 76.32 | 89.70 | 76.39 |

The last column is the offset bench's own run without mismatch (its model-input mode, whose bisections resolve 1.25 mV at code 32 and about 3.4 mV at codes 0 and 63), and it agrees with the offset bench receiver here. At code 32 the two receivers agree within 0.1 mV. Toward the ends of the code range the lane's slicers move further, 13.4 mV at code 63 and 57.0 mV at code 0, where the preamp compresses and a small change at the slicer's input is a large one at the preamp's. The two receivers differ in how the slicers are clocked: in the offset bench both evaluate together on the shared preamp output, in the lane each evaluates while the other precharges. Which of the differences causes the gap was not tested. The reach that the offset bench reports is therefore the smaller of the two.

The table below gives the idle nets' voltages at tt, the lowest and highest over every idle cell of both slicers. At the decision read the slicers are precharging and the idle nets still carry part of the last evaluation's swing.

| Receiver | Operating point, code 0 (V) | Read, code 0 (V) | Read, code 32 (V) | Read, code 63 (V) |
|---|---|---|---|---|
| Offset bench | 0.700 | 0.665 | 0.594 to 0.597 | 0.546 to 0.664 |
| Lane | 0.700 | 0.667 to 0.671 | 0.586 to 0.598 | 0.540 to 0.669 |

In the lane bench's data-path operating point at tt (lane_data_op.sp, from which the lane starts) every trim far net of both slicers sits at 0.698 V.
