# clk_c2c: loop operating point

## 1. Failure

Most duty-cycle loops tried on clk_c2c stopped before the transient started, with "Transient op failed, timestep too small" after gmin and source stepping had failed. The table below gives each loop, the node it trimmed and the operating point at tt (nominal, and with seed 7 of the clock_mismatch bench on clk_c2c's devices).

| Loop | Trims | Nominal | Seed 7 |
|---|---|---|---|
| nmos pair of 16 fins, 150 uA tail, no current returned | yp, yn | failed | failed |
| nmos and pmos pairs of 8 fins, 50 uA tails | yp, yn | converged, clk and clkb both low | converged |
| amplifier with 300 fF integrator, nmos_rvt pull-downs | yp, yn | failed | converged, amplifier at its rail |
| amplifier with 10 fF, nmos_lvt pull-downs, 30 kohm input bias | yp, yn | converged | failed |
| the same without the cross-coupled pair on zp and zn | yp, yn | converged | converged |
| the same with nmos_rvt pull-downs | yp, yn | failed | failed |
| the same with the 100 kohm input bias | yp, yn | failed | failed |
| amplifier with resistor loads, 1-fin nmos pull-downs | wp, wn | converged by source stepping | converged |
| amplifier with 35 kohm loads, 2-fin trim inverters | wp, wn | converged | converged by source stepping |
| the same with 40 kohm loads | wp, wn | failed | not run |

The last working loop then ran the clock_ripple bench at ss, where both operating points fell through to the transient operating point and had not finished after 2.3 CPU minutes.

## 2. Cause

With the clock stopped, each average is the DC level of its output, and the converter's inverters sit near their trip points, where the chain from a trimmed node to clk has a gain of several hundred. The loop is then a high-gain DC loop through that chain. It converged only where the loop's standing current happened to push the outputs onto a rail (clk and clkb both high, amplifier balanced), which left little gain in the loop at DC. With a latch (the cross-coupled pair on zp and zn) inside the loop and mismatch on the devices, there is no steady state at DC at all, because the loop drives the latch past its hysteresis one way and then back. A tail current that the loop does not return holds both outputs at one rail outright (150 uA pulled both first-stage outputs to 0.22 V).

## 3. Fix

None was found in the time available. A loop must either rest on a rail at DC by design at every corner and seed, or have a low enough gain at DC that the solver's first steps converge, while keeping the gain near 10 that the running clock needs. The loop is left out of clk_c2c (clk_c2c: duty-cycle loop candidates).
