# offset: threshold sigma of the seeds as drawn

## 1. Failure

The offset bench printed vth_sigma_mv as the setting it passed to the alter scripts (10 mV), so the mismatch_sigma row could not see what the seeds actually applied. Taken from the shifts written to the sixteen seeds' alter scripts, the figure is 9.891 mV at tt, and the row (at least 10 mV) is missed.

## 2. Cause

Each seed shifts the 77 transistors of each of the two slicers, 2464 draws over the sixteen seeds. Their sample standard deviation at one fin (the shift times the square root of the device's fins) spreads by about 1.4% at one sigma around the setting, and the fixed seeds happen to fall 1.1% low.

## 3. Fix

offset_figures reads every seed's alter script, takes each device's fins from the corner's netlist and prints the sample standard deviation of shift times the square root of fins over every device of every seed. A script that leaves out a device of either slicer, alters one twice or holds any other line stops the bench, as does a count of scripts that differs from the seeds in the results.

The draw's sigma is then raised to 10.2 mV, so the same seeds apply 10.09 mV, because every shift scales with the setting. This makes every seed's mismatch 2% larger than before, never smaller, and the offset figures of every corner come from the final run of .ci/run with it.
