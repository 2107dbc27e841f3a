# Crossed corners of the block benches

## 1. Corners

The locked corners pair slow transistors with the hot end, the low supply and high passives, and fast transistors with the cold end, the high supply and low passives. The specification allows any supply within 5% of 0.7 V, any temperature from 0 to 100 C and passives within 15% (resistors) and 10% (capacitors), so five crossed corners are run once, outside CI, by make crossed-corners. They are defined in benches/crossed.toml, which includes the sign-off configuration, so every row that a bench carries is judged at them. The design decks carry no rows and are judged against the block budgets of the plan. The locked corners are not changed.

The crossed corners are listed below. A scratch deck printed temper, vdd, rscale, cscale and wire_scale at each of them through signoff sim, and each matched this table.

| Corner | Models | VDD | Temperature | rscale | cscale |
|---|---|---|---|---|---|
| ss_cold | slow | 0.665 V | 0 C | 1.15 | 1.10 |
| ss_cold_high | slow | 0.735 V | 0 C | 1.15 | 1.10 |
| ff_hot_low | fast | 0.665 V | 100 C | 0.85 | 0.90 |
| ss_fast_rc | slow | 0.665 V | 100 C | 0.85 | 0.90 |
| ff_slow_rc | fast | 0.735 V | 0 C | 1.15 | 1.10 |

## 2. Benches

Each block is run on its shortest bench, listed below with its CPU time a corner on the shared machine. The whole-lane, model and logic benches are not block benches and are not run here.

| Block | Bench | CPU minutes a corner |
|---|---|---|
| tx_driver | tx_driver_rout | under 0.1 |
| tx_serializer | tx_serializer (design deck) | 1.3 to 1.5 |
| pad_esd | pad_esd_ac (design deck) | under 0.1 |
| data pads | return_loss | under 0.1 |
| rx_term | rx_term_drift | 0.5 to 0.6 |
| decap | supply_ring | under 0.1 |
| rx_preamp, bias | rx_preamp_ac | 0.2 to 0.6 |
| rx_slicer | rx_slicer (design deck) | 4.4 to 6.0 |
| rx_slicer trim | offset | 8.7 to 10.4 |
| rx_demux, rx_divider | rx_demux | 3.1 to 4.4 |
| clk_rx, clk_buffer, clk_spine | clk_chain (design deck) | 3.5 to 4.3 |
| clk_interp, clk_c2c | interp | 5.3 to 6.0 |

A whole set costs 28 to 32 CPU minutes a corner, about 150 CPU minutes for the five. benches/crossed_corners.sh runs the set two runs at a time (the offset bench alone on two cores, because it starts three ngspice processes of its own) and writes every figure, its limit and its verdict to benches/crossed_corners.txt. The doubled-wire rows are left out, because the interp bench runs here at wire_scale 1 only. The bias block's tail current is judged on the preamp's tail against a run of rx_preamp_ac at tt.

## 3. Results

Every bench ran at every crossed corner. The offset bench first stopped at ss_cold, because its operating point did not converge (section 4.3), and ran there once its divider came from one DC sweep. The rows and budgets that were missed or not measured are listed below. Every other row and budget was met. Every clock-path figure was taken with clk_interp and clk_interp_load at their half-density tails.

| Corner | Bench | Row or budget | Value | Limit |
|---|---|---|---|---|
| ss_cold | rx_preamp_ac | preamp_gain | 1.489 | at least 1.5 |
| ss_fast_rc | rx_preamp_ac | preamp_gain | 1.229 | at least 1.5 |
| ss_cold | rx_preamp_ac | tail current (bias budget) | 70.1 uA | 104.8 uA within 10% |
| ss_cold_high | rx_preamp_ac | tail current (bias budget) | 81.0 uA | 104.8 uA within 10% |
| ff_hot_low | rx_preamp_ac | tail current (bias budget) | 168.4 uA | 104.8 uA within 10% |
| ss_cold | interp | interp_step | 5.10 ps | at most 4.5 ps |
| ss_cold | interp | interp_monotonic | 4 reversals | 0 |
| ss_fast_rc | interp | interp_step | 7.80 ps | at most 4.5 ps |
| every crossed corner | offset | trim step (plan budget) | 1.08 to 4.19 mV | 1.6 to 3 mV |

The interpolator met its rows at ss_cold_high (4.03 ps), ff_hot_low (4.41 ps) and ff_slow_rc (4.40 ps), with no reversal.

## 4. Causes

### 4.1 Preamp gain with low passives on slow transistors

The preamp's gain is its pair's transconductance times its load (2.4 kohm to the supply on each side and 4.8 kohm across the outputs). The pair runs in weak inversion, where the transconductance is the tail current over n VT, and the bias block makes that current n VT ln 8 / R. The gain therefore holds over corners only while the tail current follows 1/R.

At ss_fast_rc it cannot. The loads are 26% lower than at ss, so the tail would need 35% more current, but nbias already sits at 0.649 V, 16 mV under the supply, where the bias block's feed device has no room left. The tail rises only from 105.7 uA (ss) to 109.9 uA and the gain falls from 1.60 to 1.229.

At ss_cold the loads are those of ss and the tail falls to 70.1 uA, 10% below the 77 uA that the fall in absolute temperature alone would give, so the gain falls by 7% to 1.489.

Two mends are open. The bias block's feed can be given room at ss with a lower nbias (a lower current density in the nbias diode and every mirror of it), so that the tail follows 1/R. Or the differential load can be raised by about a quarter (a larger shunt between the outputs), which costs trim reach referred to the preamp input, since the reach at ss (57.0 mV against 45) falls with the gain. The eye height at the preamp output (about 210 mVppd against 45 in the lane runs) has room for a gain of 1.23, but the row is the plan's own budget and is missed.

### 4.2 Bias current away from typical

The plan holds every CML tail within 10% of typical over corners. The preamp's tail carries 104.8 uA at tt, 105.7 uA at ss (+0.9%) and 127.3 uA at ff (+21%). The bias block's current is n VT ln 8 / R, and the locked corners keep it within 1% at ss by pairing the hot end with high resistors (and within 21% at ff, with the cold end and low resistors). The crossed corners break that pairing: 70.1 uA at ss_cold (-33%), 81.0 uA at ss_cold_high (-23%) and 168.4 uA at ff_hot_low (+61%). The chain's swing holds its budget at every crossed corner (at least 417 mVppd at the far spine tap, at ss_fast_rc), so the CML blocks still work. A bias whose current follows a replica of the load, so that the swing rather than the current is held, is the usual mend.

### 4.3 Offset bench operating point at cold

At ss_cold the offset bench stopped in all three of its parts with "Timestep too small; trouble with node xbias.n1". The bench measures the pad's idle level and its divider with two operating points, the second with the source 10 mV higher. The first converged. The second failed in gmin stepping and in source stepping, so the divider read 0 and every later input was wrong. The bias block itself works at ss_cold (rx_preamp_ac and clk_chain converge there).

In a scratch copy of the tree, one DC sweep of the source over the same two points (dc vsrc vdd/2 vdd/2+10m 10m, where the second point starts from the first) converged in 1.3 CPU seconds and gave a divider of 0.535. The whole offset bench with that change ran at ss_cold with a residual of 2.25 mV, a reach of 92.0 mV and steps of 1.32 to 4.18 mV (8.8 CPU minutes). The bench now takes its divider from that DC sweep. At tt it gives the same figures as before (residual 2.25 mV, reach 76.47 mV, steps 1.24 to 4.06 mV, signoff sim by hand).

### 4.4 Trim step

The trim step referred to the preamp input already misses its window of 1.6 to 3 mV at the locked corners, for the reasons recorded with the slicer's trim. The crossed corners add no new cause. The table below gives the least and largest step over 16 seeds, with the reach and the residual offset, which meet their rows everywhere.

| Corner | Least step | Largest step | Reach | Residual |
|---|---|---|---|---|
| ss_cold, with the DC sweep of 4.3 | 1.32 mV | 4.18 mV | 92.0 mV | 2.25 mV |
| ss_cold_high | 1.50 mV | 4.19 mV | 102.3 mV | 2.25 mV |
| ff_hot_low | 1.24 mV | 2.46 mV | 55.8 mV | 1.63 mV |
| ss_fast_rc | 1.95 mV | 4.13 mV | 98.5 mV | 2.75 mV |
| ff_slow_rc | 1.08 mV | 3.12 mV | 59.9 mV | 1.75 mV |

### 4.5 Interpolator

At ss_cold the interpolator reverses at every quadrant boundary. The step from the last code of a quadrant to the first of the next (15 to 16, 31 to 32, 47 to 48 and 63 to 0) lies between -0.50 and -0.64 ps, and the largest step is 5.10 ps (code 51 to 52). At ss_cold_high, with the same models, temperature and passives at 0.735 V, the same boundaries step by 2.17 to 2.30 ps and the largest step is 4.03 ps. The supply is the difference, and with it the bias current, which at ss_cold is 33% under that of tt against 23% at ss_cold_high (section 4.2). The unit sizes were fitted to the converter clock's phase at tt, ss and ff, and at 0 C with the low supply the last code of each quadrant lands beyond the next quadrant's first. The proposed mend is to fit the sizes with ss_cold among the corners, keeping the last code of each quadrant at least a step short of the next phase.

At ss_fast_rc the steps run from 0.82 to 7.80 ps, with no reversal. The far spine tap swings 417 mVppd at a slew of 7.9 mV/ps there, against 535 mVppd at ss and about 11.5 mV/ps at tt, to which the sizes were first fitted. The chain's loads follow rscale down by 26% while its supply current rises by only 9% (6.82 mA against 6.23 mA at ss), held by the bias block's limit of 4.1, so the spine's swing and slew fall and the phase law changes shape. The mend is the bias block's headroom at ss (4.1) together with a refit that includes this corner.

Before its tails went to half density, the interpolator gave 4.66 ps at ff_hot_low and 5.68 ps with 4 reversals of 1.7 to 2.1 ps at ss_cold, at the same quadrant boundaries.
