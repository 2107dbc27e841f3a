# clk_chain: operating point and run time

## 1. Failure

With the fifteen clk_interp_load copies in place, the operating point of the clk_chain testbench did not converge at ff. Gmin stepping and source stepping both failed, and the run ended with "timestep too small". At tt and ss it converged after gmin stepping warnings.

The first full testbench also took 7 to 8 minutes a run. The six kit BUFx2 cells that drove the static interpolator code accounted for most of it, and clk_c2c behind the interpolator for most of the rest.

## 2. Cause

Removing blocks one at a time showed that the clk_interp_load copies alone stop the ff operating point. The kit standard cells carry their extracted parasitics, whose small time constants force very short time steps even when the cell does not switch.

## 3. Fix

The testbench sets `.options rshunt=1e9`, which puts 1 Gohm from every node to ground. The operating point then converges at every corner, and the shunts draw less than 1 nA. The static code comes from DC sources, and clk_c2c is replaced by 3 fF on each interpolator output, because neither loads the spine. A run of the three transients now takes 3 to 4 minutes.
