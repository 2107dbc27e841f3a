# clk_chain: operating point and run time

## 1. Failure

Without `.options rshunt=1e9` the clk_chain testbench runs through at tt and ss, but at ff the operating points of its transients fail. Dynamic gmin stepping, true gmin stepping and source stepping all fail, and the transient operating point stops with a time step too small ("trouble with node xbias.n1") and NaN node voltages. In the first run without the shunts the nominal and the 10 mV high operating points failed and the 10 mV low one converged.

Which operating point fails changes with edits that leave the circuit as it was, so removing blocks one at a time gives no consistent answer: with the bias block replaced by a source, the interpolator alone failed, and the interpolator with the spine and the fifteen clk_interp_load copies converged. A nodeset on the bias block's beta multiplier let the nominal operating point converge but not the one 10 mV high, and a 1 Gohm resistor on an interpolator output, a node driven through 400 ohm, let the interpolator alone converge where it had failed.

The first full testbench also took 7 to 8 minutes a run. The six kit BUFx2 cells that drove the static interpolator code accounted for most of it, and clk_c2c behind the interpolator for most of the rest.

## 2. Cause

The code decoder of clk_interp is built from kit NAND2, NOR2 and AOI21 cells. At any static code some of them have both devices of a series pair off, and the node between the two is then held by leakage alone. At code 32 there are 13 such nodes. The table below gives their levels at ff (0 C). The testbench simulates the decoder's cells from the kit's extracted netlists, hence the node names.

| Cells in clk_interp | Series node | Without rshunt | With rshunt |
|---|---|---|---|
| NAND2 xh3b, xl3b, xt13b, xt14b, xt15b | n_6_1, NMOS pair | 26.1 mV | 1.5 mV |
| AOI21 xt5b, xt6b, xt7b, xt9b, xt10b, xt11b | noxref_8, NMOS pair | 26.1 mV | 2.4 mV |
| NOR2 xq1 | n_6_1, PMOS pair | 704 mV | 2.2 mV |
| NOR2 xq3 | n_6_1, PMOS pair | 30.6 mV | 2.1 mV |

ngspice accepts a Newton iteration when every node moves by less than reltol times its voltage plus vntol, which is 27 uV at 26 mV with the defaults (1e-3 and 1 uV). A DC sweep of one NAND2 series node, with both inputs low, gives the leakage conductance at its level and the scatter of the model's current about a smooth fit. Their ratio is how far the node moves from one iteration to the next, and the table below gives it at each corner.

| Corner | Node level | Leakage conductance | Current scatter (rms) | Step between iterations |
|---|---|---|---|---|
| tt, 25 C | 27 mV | 0.44 nS | 2.5 fA | 5.7 uV |
| ss, 100 C | 30 mV | 5.6 nS | 3.0 fA | 0.5 uV |
| ff, 0 C | 26 mV | 0.18 nS | 3.1 fA | 18 uV |

At ff the step is close to the tolerance, so the last Newton solve after gmin stepping converges or not by chance. The bias block is not at fault, xbias.n1 is only where the transient operating point gave up.

The table below lists the operating points of the deck at ff without the shunts, with the changes that were tried. The first row is the testbench's own run, and the others are `op` analyses of the same netlist. The 1 Gohm resistors were a diagnostic only.

| Change | Nominal | 10 mV high | 10 mV low |
|---|---|---|---|
| None | fails | fails | converges |
| Nodesets on the beta multiplier and on the 13 series nodes | converges | fails | not run |
| 1 Gohm from the two NOR2 series nodes to ground | converges | fails | not run |
| 1 Gohm from each of the 13 series nodes to ground | converges | converges | converges |
| 1 Gohm from the interpolator output pip to ground | fails | not run | not run |
| vntol = 30 uV | converges | converges | converges |
| vntol = 100 uV | converges | converges | converges |

Nodesets hold only until the first gmin step, and gmin stepping starts every node from zero, so they do not reach these nodes. Starting the shifted supply from the nominal operating point is not possible either, because every transient computes its operating point afresh (an `op` that followed a DC sweep of the supply to 10 mV high failed in the same way).

## 3. Fix

The testbench sets `.option vntol=50u`, which raises the floor of the Newton voltage test from 1 uV to 50 uV, well above the step of the series nodes at ff. Above 0.5 V, where reltol already allows 0.5 mV, the tolerance widens by less than a tenth. All three operating points now converge at tt, ss and ff, with wire_scale = 1 and 2. At tt and ss the deck without the shunts gave the same figures with the default vntol and with 50 uV, to every printed digit.

The static code comes from DC sources, and clk_c2c is replaced by 3 fF on each interpolator output, because neither loads the spine.

The table below compares the figures of the testbench with the shunts and without them.

| Figure | tt with | tt without | ss with | ss without | ff with | ff without |
|---|---|---|---|---|---|---|
| swing_rx_mvppd | 771.64 | 771.52 | 723.80 | 723.76 | 814.56 | 814.44 |
| swing_far_mvppd | 702.24 | 702.10 | 572.46 | 572.42 | 784.50 | 784.32 |
| cm_far_v | 0.47843 | 0.47849 | 0.44534 | 0.44536 | 0.50693 | 0.50699 |
| tail_rx_mv | 108.06 | 108.08 | 97.06 | 97.07 | 120.47 | 120.49 |
| idd_chain_ma | 7.2681 | 7.2663 | 6.2372 | 6.2367 | 8.8560 | 8.8536 |
| delay_far_ps | 34.035 | 34.036 | 39.544 | 39.544 | 28.628 | 28.629 |
| delay_rx_ps | 2.330 | 2.330 | 2.491 | 2.491 | 2.162 | 2.162 |
| slew_far_mv_per_ps | 12.761 | 12.757 | 9.540 | 9.540 | 16.791 | 16.786 |
| delay_sens_ps_per_mv | -0.0028 | -0.0028 | -0.0066 | -0.0066 | -0.0020 | -0.0020 |

With the shunts the chain drew up to 2.3 uA more and its swings were up to 0.17 mV larger. The delays agree within 1 fs, and the pad figures and the duty-cycle errors are unchanged.
