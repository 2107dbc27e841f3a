# lane: data-path operating point at ff

## 1. Failure

The lane bench at ff stopped in its data-path operating point (benches/lane_data_op.sp) in the final .ci/run of this release: dynamic gmin stepping, true gmin stepping and source stepping failed, the operating point came out as NaN and the bench read no supply current. The same deck had converged at ff before the slicer's trim cells gained their leakage pull-ups, and it converged at tt and ss in the same run.

## 2. Cause

Newton started the bias block's beta multiplier from zero, where it has a second, dead solution, and with the extra devices of the pull-ups it no longer found its way to the live one at ff. The singular-matrix warnings named the divider and a bench clock buffer, which follow from the bias, not the bias itself.

## 3. Fix

A nodeset starts the beta multiplier near its state (n1 at 0.164 V, pg at 0.485 V, the values that the deck without rshunt converged to at ff). On copies of the run folders of that .ci/run the deck then converged at ff (15.07 mA of supply current), and at tt and ss it gave the same operating point as without the nodeset, every one of 924 node voltages within 0.4 mV (12.45 and 10.54 mA).

The interp bench's code sweep (benches/interp_codes.sp), which runs without rshunt, stopped in the same run at ff with a time step too small at xbias.n1 on its initial time point. The same nodeset let its operating point converge at tt, ss and ff in 30 ps runs on copies of the run folders, and the whole interp bench at ff then gave a largest step of 6.71 ps with no reversal.
