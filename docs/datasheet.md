# bidiereceiver lane datasheet

## 1. Description

bidiereceiver is one lane of a sixteen-lane, 10 Gb/s NRZ chiplet-to-chiplet link across a 12 mm organic package, on the ASAP7 predictive PDK at 0.7 V. The transmitter serialises 8-bit words at 1.25 GHz through a tree of retimed 2:1 muxes into a source-series-terminated driver of 50 ohm. The receiver terminates the line with 100 ohm to each rail, compares the pad with a reference taken from its own divider of VDDRX in a CML preamp, and decides even and odd bits in two StrongARM slicers with 6-bit offset trim. A 1:4 demux per half and a local divider return 8-bit words with their 1.25 GHz clock. Synthesisable training logic for all sixteen lanes calibrates each slicer's offset and centres each lane's sampling phase, and a bit-by-bit C++ model built around the Verilated logic trains the lanes and estimates the timing margin (docs/logic.md).

The receiver has no PLL. The 5 GHz root clock is forwarded as I and Q on two differential pairs of the same package model. Each phase passes a CML receiver and a three-stage CML chain that drives a spine shared by sixteen lanes. Each lane interpolates its own sampling phase from I and Q in 64 codes per 200 ps and converts it to complementary CMOS clocks for the two slicers.

Every figure below is a transistor simulation of the hand-written schematic netlists in ngspice 45 with the PDK's BSIM-CMG models and a 0.15 fF wire load on every local net, unless it names the channel model. Nothing is drawn. The name of the run that made a figure is given with it; `sim BENCH CORNER` means `signoff sim signoff/lane.toml BENCH --corner CORNER`.

## 2. Corners

The corners of the specification are listed below. Every resistor and capacitor of the IP follows rscale and cscale; the package channel and the package supply model do not.

| Corner | Models | VDD | Temperature | rscale | cscale |
|---|---|---|---|---|---|
| tt | typical | 0.700 V | 25 C | 1.00 | 1.00 |
| ss | slow | 0.665 V | 100 C | 1.15 | 1.10 |
| ff | fast | 0.735 V | 0 C | 0.85 | 0.90 |

### 2.1 Crossed corners

The locked corners pair slow transistors with the hot end, the low supply and high passives, and fast transistors with the cold end, the high supply and low passives. Each block's shortest bench was also run once, outside CI, at five crossings of the specification's ranges (make crossed-corners, benches/crossed.toml, which includes the sign-off configuration so that every row a bench carries is judged). The results, misses included, are in benches/crossed_corners.txt and docs/notes/crossed-corners.md (schematic, signoff sim on this release's circuits, about 150 CPU minutes for the five).

| Corner | Models | VDD | Temperature | rscale | cscale |
|---|---|---|---|---|---|
| ss_cold | slow | 0.665 V | 0 C | 1.15 | 1.10 |
| ss_cold_high | slow | 0.735 V | 0 C | 1.15 | 1.10 |
| ff_hot_low | fast | 0.665 V | 100 C | 0.85 | 0.90 |
| ss_fast_rc | slow | 0.665 V | 100 C | 0.85 | 0.90 |
| ff_slow_rc | fast | 0.735 V | 0 C | 1.15 | 1.10 |

The rows and budgets missed at the crossed corners are listed below. Every other row of the transmitter, pads, termination, supply, slicer, demux, chain and interpolator benches was met at all five.

| Corner | Bench | Row or budget | Value | Limit |
|---|---|---|---|---|
| ss_cold | rx_preamp_ac | preamp gain | 1.489 | at least 1.5 |
| ss_fast_rc | rx_preamp_ac | preamp gain | 1.229 | at least 1.5 |
| ss_cold, ss_cold_high, ff_hot_low | rx_preamp_ac | tail current against tt's 104.8 uA | 70.1, 81.0, 168.4 uA | within 10% |
| ss_cold | interp | largest step, reversals | 5.10 ps, 4 | at most 4.5 ps, 0 |
| ss_fast_rc | interp | largest step | 7.80 ps | at most 4.5 ps |

The bias block makes a current of n VT ln 8 / R, which the locked corners keep near typical by pairing the hot end with high resistors. The crossings break that pairing, and at ss with fast passives the bias feed also runs out of headroom (nbias at 0.649 V on 0.665 V), so the preamp's tail cannot follow its lower load and the gain falls. The interpolator reverses at every quadrant boundary at ss_cold, where the low bias current moves the last code of each quadrant past the next quadrant's first. These are listed in signoff/pending. The offset bench first stopped at ss_cold, because its second operating point did not converge. It now takes the pad's divider from one DC sweep, gives the same figures at tt, and at ss_cold meets its rows (2.25 mV residual, 92.0 mV reach). The trim step misses its window there as at the locked corners.

## 3. Ports

The lane's ports are listed below. Codes and resets are static CMOS levels.

| Port | Direction | Description |
|---|---|---|
| vddtx, vddrx, vss | supply | transmit and receive supplies, 0.7 V within 5% |
| tx_data[7:0] | input | 1.25 Gb/s words, bit 0 sent first, changing after the rising edge of tx_clk1p25 |
| tx_clk5, tx_clk2p5, tx_clk1p25 | input | transmit clocks with coincident rising edges |
| tx_idle | input | puts the data driver in high impedance |
| txpad, rxpad | analog | data pads |
| ck_i_p, ck_i_n, ck_q_p, ck_q_n | analog | forwarded clock pads, I in phase with tx_clk5, Q 50 ps later |
| trim_even[5:0], trim_odd[5:0] | input | slicer offset trim, code 32 is the middle |
| pi_code[5:0] | input | interpolator code, bits 5:4 select the quadrant |
| div_rst_n | input | synchronous reset of the receive divider, active low |
| rx_data[7:0], rx_clk1p25 | output | 1.25 Gb/s words, changing after the falling edge of rx_clk1p25 and sampled on its rising edge |

## 4. Channel

The package channel is a coupled RLGC ladder of three 12 mm traces (two neighbours and the victim) with skin-effect R-L branches and dielectric G-C branches, followed by lossless T lines for the bulk delay. The forwarded clock pairs use the same per-unit-length model. The figures below come from the channel model in the channel bench at tt (50 ohm at every port).

| Figure | Limit | Value |
|---|---|---|
| Insertion loss at 5 GHz | 5.0 to 5.3 dB | 5.145 dB |
| Far-end crosstalk at 5 GHz, left and right neighbour | -25 to -24 dB | -24.52 dB each |
| Pulse response against the inverse FFT of S21, largest error over peak | at most 5% | 0.014% |
| Insertion loss at 2.5 and 10 GHz | | 2.88 and 8.90 dB |
| Near-end crosstalk, worst up to 10 GHz | | -27.4 dB |
| Group delay at 5 GHz, skew 0 | | 79.8 ps |

The skin and dielectric branches were refitted over 0.1 to 30 GHz on this release, three of each (tools/channel_refit.py), and the figures above come from the channel bench of its final .ci/run. The channel's insertion loss is plotted in docs/plots/channel_loss.png (channel bench at tt, made by tools/plots.sh).

The data channel of the lane under test is 35 ps longer than the clock pairs. The clock pair is 82 ohm differential, and clk_rx terminates it in 82 ohm. Its odd mode arrives about 5 ps ahead of the data, so training removes about 40 ps of skew.

## 5. Whole lane on transistors

The lane bench (benches/lane.sh with the plain deck benches/lane.sp) first runs the model bench's steps at its corner: the short block runs that give the model its inputs (section 10), then the model, which trains sixteen lanes and a victim lane under the transistor lane's own conditions with the Verilated training logic. It then runs the whole transistor lane with the interpolator and trim codes that the logic found for the victim: PRBS7 on the victim, PRBS9 and PRBS11 on the neighbours behind 50 ohm with 20 ps edges, launched at the phase against the victim that the model found to leave the least headroom (neighbour_phase_ps), the bench clocks from sine sources through kit cells, the data through kit buffers, the static codes through 100 ohm, the data channel 35 ps longer than the clock pairs, and 510 MHz ripple on VDDRX through the package model. The received words are compared bit for bit after 3.5 ns (35 bits) of settling.

The figures below come from the final run of .ci/run on this release (`signoff run signoff/lane.toml`, bench lane, on the schematic). Each corner compared 256 to 264 bits, so a count of zero errors proves no low error rate, and ngspice's devices are noiseless in transient.

| Figure | Limit | tt | ss | ff | tt, wires doubled |
|---|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | 0 | 0 |
| Bits compared | at least 254 | 264 | 256 | 264 | 256 |
| Neighbours' phase against the victim (from the model) | | 75 ps | 0 ps | 62.5 ps | 75 ps |
| Eye height at the preamp output | at least 45 mVppd | 247.5 mV | 235.4 mV | 265.9 mV | 246.6 mV |
| Eye width at the preamp output | at least 0.55 UI | 0.796 UI | 0.767 UI | 0.820 UI | 0.800 UI |
| Eye width at the slicers' own thresholds | | 0.791 UI | 0.751 UI | 0.816 UI | 0.793 UI |
| Eye height at the preamp input, pad against reference | | 212.8 mV | 186.2 mV | 228.9 mV | 212.8 mV |
| Centring error of the trained code | at most 0.1 UI | 0.018 UI | 0.064 UI | 0.026 UI | 0.065 UI |
| Model error on eye height at the preamp output | at most 20% | 4.26% | 0.36% | 4.49% | 3.92% |
| Model error without the ripple at the preamp input | | 3.08% | 2.40% | 3.70% | 2.74% |
| Model error on eye height at the preamp input | at most 20% | 0.10% | 1.41% | 0.64% | 0.05% |
| Interpolator code, trim codes even and odd (from the logic on the model) | | 36, 31, 31 | 29, 32, 31 | 41, 31, 31 | 26, 31, 31 |
| Slicer sampling delay, even and odd | | 11.9, 12.6 ps | 16.1, 18.0 ps | 7.9, 7.4 ps | 13.1, 13.1 ps |
| 510 MHz ripple at the die | 30 to 33 mVpp | 31.3 mVpp | 31.1 mVpp | 31.2 mVpp | 31.2 mVpp |
| Raw ripple, peak-to-peak | | 38.5 mVpp | 37.2 mVpp | 38.5 mVpp | 38.3 mVpp |
| Energy | at most 2.1 pJ/bit | 0.607 pJ/bit | 0.490 pJ/bit | 0.774 pJ/bit | 0.616 pJ/bit |

The centring error is the distance from each slicer's sampling instant (its clock edge plus the slicer's own sampling delay, measured in the model's block runs) to the centre of the transistor eye at the preamp output, the worse of the two slicers. The model error compares the model's eye height at the preamp output with the transistor lane's, with and without the supply ripple that reaches the preamp input.

The eye is read at the best phase of the transistor waveform (eye_measure searches 200 phases over the UI and a bit offset of up to 12 UI), not at the model's sampling instant, so the centring error is judged on its own row. The eye at the preamp input is read in the same way on the pad against the termination's reference (v(rxpad) minus v(xrxd.ref)). The model sweeps the neighbours' launch over a UI in eight steps of 12.5 ps and takes the phase that leaves less headroom against the eye height or the eye width limit (section 10). Before this release the neighbours ran at one fixed phase, 0 ps. At tt the move to 75 ps raised the transistor eye at the preamp output from 239.7 to 256.7 mV, while the model's stayed near 237 mV, so the error at the output rose from 1.9% to 7.7%, and at the preamp input the two agree within 0.15%. A lane run at tt with the neighbours at 75 ps on the circuits and decks of the former release gave 257.0 mV (run by hand), so the rise comes from the neighbours' phase.

The eye of the tt lane over two UI, from 3.5 ns on, is plotted in docs/plots/eye_tt.png (tools/plots.sh, from the tt lane run of .ci/run, which `make lane` repeats).

### 5.1 Start-up and transient

The whole lane's own operating point does not converge at every corner, so the lane starts from the operating points of two short decks, the data path (benches/lane_data_op.sp) and the clock path (benches/lane_clock_op.sp), written as initial conditions. The package inductor starts with their supply current. The bench clocks come from sine sources of the same frequency and phase into the same kit cells (two INVx2 a transmit clock, a BUFx4 a forwarded clock line), so the kit cells make the edges and the sources add no corners of their own. At the kit cells' outputs the edges measure 2.0 to 6.6 ps (20 to 80%) at tt, ss and ff, against 1.6 to 5.6 ps behind the 20 ps pulses before, so the IP sees the kit cells' own edges and not the 20 ps edges that the specification gives the bench clocks (listed in signoff/pending). At tt the sine clocks, the codes through resistors and the refitted channel gave the same received words as the former deck and an eye of 239.82 against 239.73 mV, with 22% fewer time points and 4.1 against 5.2 CPU seconds a compared bit (runs by hand on fixed codes, docs/notes/lane-transient-speed.md). The data-path deck starts the bias block's beta multiplier near its state with a nodeset, because at ff its operating point ended on NaN from zero once the trim cells carried their pull-ups (docs/notes/lane-data-op-ff-bias.md). No lane deck sets rshunt. The data-path deck holds both slicers in precharge, because a StrongARM that evaluates at DC rests near its metastable balance, and lane.sh takes the first of the gmin stepping factors 10, 6 and 2 with which it converges (docs/notes/lane-data-op-without-rshunt.md). The transient runs with a step ceiling of 3 ps. A ceiling of 4, 5 or 10 ps stopped the ff lane with a time step too small at the middle node of the tx_clk5 inverter pair, and so did 10 ps with gear, a larger Newton iteration limit, a wire load on the bench clock nets or a looser charge tolerance.

### 5.2 Supplies apart

The transmitting and receiving chiplets may sit at opposite ends of the 5% supply band. make lane-supplies runs the lane bench at tt with VDDTX and VDDRX apart both ways, and the model's block runs take the same supplies, so the model trains on them. make model-supplies runs the model alone. The receive reference is VDDRX/2 from rx_term's own divider, so the data's mean and the reference part by about 17.5 mV when the supplies are apart, and offset calibration with tx_idle cannot see it. The figures below come from those runs (schematic, tt, normal wires, 264 bits each).

| Figure | Equal supplies (.ci/run) | VDDTX 0.735 V, VDDRX 0.665 V | VDDTX 0.665 V, VDDRX 0.735 V |
|---|---|---|---|
| Bit errors, bits compared | 0, 264 | 0, 264 | 0, 264 |
| Neighbours' phase (from the model) | 75 ps | 75 ps | 75 ps |
| Eye height at the preamp output | 247.5 mV | 229.0 mV | 255.3 mV |
| Eye height at the preamp input | 212.8 mV | 224.4 mV | 201.0 mV |
| Eye width at the preamp output | 0.796 UI | 0.798 UI | 0.797 UI |
| Eye width at the slicers' thresholds | 0.791 UI | 0.741 UI | 0.738 UI |
| Centring error | 0.018 UI | 0.023 UI | 0.029 UI |
| Model error on eye height, preamp output | 4.26% | 2.38% | 4.32% |
| Model error on eye height, preamp input | 0.10% | 0.15% | 0.06% |
| Model margin at 1e-12, estimate | 0.630 UI | 0.581 UI | 0.547 UI |
| Lanes trained on the model | 16 | 16 | 16 |

Every column comes from the lane bench (the equal supplies from the final .ci/run, the others from make lane-supplies, run by hand on this release), and the margin and trained lanes from the model that each lane run made for itself at its supplies (schematic, tt, normal wires). The model's slicer thresholds and offsets still come from the offset bench at the common supply, because that bench does not take the supplies apart.

## 6. Power

The energy figure counts the transmitter's serializer and data driver, the receiver's termination, preamp, slicers, divider and demux, the lane's interpolator and converter, and a sixteenth of the forwarded clock's four drivers, both clock receivers, the six chain stages and the bias block. The other lanes' interpolator inputs on the spine, the neighbours' terminations and the bench's own clock, data and code buffers (supply vbench) are not counted. Each block has its own supply meter in the lane deck. The table gives the average power over the compared bits of the tt lane run of .ci/run.

| Block | Power (mW) |
|---|---|
| tx_serializer | 0.029 |
| tx_driver (data) | 1.478 |
| rx_term | 2.425 |
| rx_preamp | 0.111 |
| rx_slicer, both | 0.147 |
| rx_divider and rx_clk1p25 buffer | 0.018 |
| rx_demux | 0.028 |
| clk_interp | 0.670 |
| clk_c2c | 0.046 |
| tx_driver (four clock lines), a sixteenth | 0.485 |
| clk_rx (both), a sixteenth | 0.049 |
| clk_buffer (six), a sixteenth | 0.582 |
| bias, a sixteenth | 0.003 |
| Total | 6.072 |

The termination's static current (0.7 V over 200 ohm, 2.45 mW) is the largest single item. The interpolator draws 0.67 mW in this run, against 0.54 mW before its tails went to half density, because its four-fin bias mirror carries 100 uA of its own.

## 7. Blocks

The figures below come from the blocks' own decks, run by signoff sim at the corners named. Rows marked "before" were measured on the block before its repair in this release and were not rerun.

| Block | Figure | tt | ss | ff | Deck |
|---|---|---|---|---|---|
| tx_driver | output resistance, worse leg | 50.0 ohm | 60.5 ohm | 41.7 ohm | tx_driver_rout |
| tx_serializer | duty-cycle distortion at 10 Gb/s, clocks through two INVx2 | 0.30 ps | 0.87 ps | 0.20 ps | tx_serializer (design.toml) |
| tx_serializer | clock duty-cycle distortion at its pins | 0.47 ps | 0.44 ps | 0.48 ps | tx_serializer (design.toml) |
| tx_serializer, tx_driver | pad high and low | 525 / 175 mV | 495 / 169 mV | 553 / 183 mV | tx_serializer (design.toml) |
| pad_esd | capacitance at VDD/2 | 149.8 fF | 164.1 fF | 135.4 fF | pad_esd_ac (design.toml) |
| rx_preamp | gain | 1.72 | 1.60 | 1.90 | rx_preamp_ac |
| rx_preamp | bandwidth, worse slicer phase | 47.0 GHz | 46.3 GHz | 47.1 GHz | rx_preamp_ac |
| rx_preamp | input capacitance | 1.99 fF | 1.83 fF | 2.20 fF | rx_preamp_ac |
| rx_preamp | tail headroom | 89 mV | 66 mV | 109 mV | rx_preamp_ac |
| decap with package | 510 MHz transfer, board to die | 0.545 | 0.577 | 0.516 | supply_ring |
| decap with package | ring below a tenth of the ripple | 1.2 ns | 1.1 ns | 3.0 ns | supply_ring |
| rx_slicer | clock to q, 10 mV input | 62.1 ps | not run | not run | rx_slicer (design.toml) |
| rx_slicer | power at 5 GHz | 75.7 uW | not run | not run | rx_slicer (design.toml) |
| rx_demux | least setup or hold slack, full-scale and 1 mV inputs | 42.6 ps | 51.8 ps | 31.4 ps | rx_demux |
| rx_demux | word errors, 48 bits a size | 0 | 0 | 0 | rx_demux |
| rx_demux | rx_data delay after the falling edge of rx_clk1p25 | 32.5 to 46.7 ps | 47.4 to 67.6 ps | 23.5 to 33.8 ps | rx_demux |
| data pads | return loss, worse of the transmit pad (data high, data low) and the receive pad, 10 MHz to 5 GHz | -18.0 dB | -15.2 dB | -17.3 dB | return_loss |
| clk_rx | swing at its output, 82 ohm termination | 720 mVppd | 623 mVppd | 802 mVppd | lane clock path, run by hand |
| clk_rx, clk_buffer | delay, pads to far spine tap | 34.0 ps | 39.6 ps | 28.6 ps | clk_chain (design.toml) |
| clk_rx, clk_buffer | delay sensitivity to VDD | -0.003 ps/mV | -0.007 ps/mV | -0.002 ps/mV | clk_chain (design.toml) |
| clk_rx, clk_buffer | chain supply current, both phases | 7.26 mA | 6.23 mA | 8.85 mA | clk_chain (design.toml) |

The rx_preamp_ac deck loads the preamp with both real slicers at mid trim, in three copies: both in reset (read by AC), both latched and one of each (read from a 10 mV step after the slicers have latched, bandwidth as 0.35 over the 10 to 90% rise). The latched phase is the worse, and the judged figures are the worst of the three. A latched slicer's operating point falls on its metastable point, which is why the two latched phases are read from a transient (docs/notes/rx_preamp-slicer-load.md). The former 6 fF a side for both slicers was pessimistic; two latched slicers load each side with about 2.3 fF.

The rx_demux bench finds each slicer's threshold after a one and after a zero in one steadily clocked transient and centres the 1 mV input on their mean, because at ss the threshold moves by about 0.5 mV with the slicer's previous decision (docs/notes/rx_demux-threshold-search.md). .ci/run runs the rx_demux bench at tt, and its ss and ff figures come from make demux-corners, run by hand on an earlier commit and not repeated for this table. The divider and the demux share one flip-flop, rx_flop. clk_rx now terminates the forwarded pair in its own 82 ohm, which lowered the swing at its output by 3 to 5% and left the duty cycle within 0.03 ps (a deck of the lane's clock path at code 0, run by hand).

## 8. Interpolator

Each lane's clk_interp turns the far spine tap's I and Q into its sampling phase in 64 codes per 200 ps. Each phase drives two differential pairs with crossed drains (+I, -I, +Q, -Q), so no switch sits between the spine and a gate. Sixteen weight units, written once as clk_interp_unit with their fin count, each carry four tails, and static transmission gates at each tail's gate pick one of four quadrant rails by the unit's thermometer bit. Rail r carries the filtered bias in quadrant r only. The tails run at half the current a fin that nbias sets, from a local four-fin mirror into an eight-fin diode, so the 80 weight fins (sizes 5 1 4 4 2 4 4 5 7 7 8 4 8 6 7 4) saturate at a low drain voltage. The sizes were fitted to the interp bench at tt, ss and ff together. The other fifteen lanes' input stages on the spine are clk_interp_load, with the same four pairs and mirror at code 8.

The interp bench (benches/interp.sh) runs the shared clock path from the bench clocks through the clock drivers, clock channels, clk_rx, the chain and the spines with every lane's input stage, captures one period of the far tap, and drives the real interpolator, clk_c2c, both slicers and the divider with it through 150 ohm. One transient steps the code through kit buffers over codes 48 to 63 to settle, then 0 to 63 and code 0 again. The figures below come from the interp bench in the final .ci/run of this release. The steps are measured by build/bin/interp_steps from the sweep's waveforms (measure/interp_steps.cpp, with unit tests).

| Figure | Limit | tt | ss | ff | tt, wires doubled |
|---|---|---|---|---|---|
| Largest step over 64 codes and the wrap | at most 4.5 ps | 4.31 ps | 6.10 ps | 6.71 ps | 5.58 ps |
| Smallest step | | 0.76 ps | 1.13 ps | 0.51 ps | 1.18 ps |
| Steps that are not positive | 0 | 0 | 0 | 0 | 0 |
| Code 0 read before code 1 and after code 63 | at most 0.2 ps apart | 0.008 ps | 0.066 ps | 0.010 ps | 0.061 ps |
| Swing at the far spine tap, worse of I and Q | at least 300 mVppd | 705 mVppd | 567 mVppd | 787 mVppd | 457 mVppd |
| Interpolator power at code 0 and code 8, deck by hand | at most 1.5 mW | 0.62 and 0.71 mW | | | |

On the former stage, two periods at every code in place of one (a run by hand, 30 ns of transient) gave a largest step of 3.75 ps at tt and 6.78 ps at ss, so part of the bench's figure is the converter's settling after a multi-bit code change.

One planted circuit fault aims at this bench. tests/faults/interp_unit_bit.patch wires weight unit 7 to the thermometer bit of unit 8, and interp_step_typical catches it at tt (6.39 ps in the faults check of the final .ci/run). The second circuit fault, tests/faults/term_pullup_value.patch, sets the data pad's pull-up termination at 200 ohm, which puts the idle pad beyond the trim's reach, and the model bench's own row trained_lanes_slow, held at ss, catches it with 0 lanes trained in the faults check of the final .ci/run (section 10).

The step limit of 4.5 ps holds at tt but not at ss or ff. The former stage, with full-density tails and sizes fitted at tt alone, gave 4.31, 6.71 and 8.04 ps. At ss its pairs hardly switched and its tails ran in triode, so the first and last units of a quadrant moved the phase most, while at ff the pairs switched hard and the steps peaked mid-quadrant. With half-density tails and sizes fitted at all three corners the steps fell to 4.11, 5.59 and 7.22 ps, and on this release, with the refitted channel and the slicers' trim pull-ups as the converter's load, they read 4.31, 6.10 and 6.71 ps. At ss the largest steps fall on codes 2, 12 and 14 of each quadrant, which read 3 to 4 ps late one period after a change of two or three code bits whatever the sizes, and at ff on units 5 to 8. The attempts are recorded in docs/notes/clk_interp-crossed-pairs.md and clk_interp-corner-law.md.

### 8.1 Spine

Each spine side is one M6 wire of 0.544 um, the widest of the PDK's M6 width table, estimated at 0.7 ohm/um and 0.4 fF/um. The third chain stage is seven units with a 95 ohm load a side, and each wire carries 40 fF at its near end, which does not grow with the wire load. The interpolator's unit sizes were fitted to the far tap's slew at tt, and that capacitor keeps the normal-wire slew close to it while the stronger stage lifts the doubled-wire swing. The attempts are recorded in docs/notes/clk_spine-wire2-swing.md. The table below gives the far-tap swing, worse of I and Q, from the interp bench's path deck. The normal-wire swings and the tt doubled-wire swing come from the interp bench of the final .ci/run of this release; the doubled-wire swings at ss and ff come from make wire2 on the former release and were not rerun.

| Corner | Normal wires | Wires doubled | Budget |
|---|---|---|---|
| tt | 705.1 mVppd | 456.7 mVppd | at least 300 mVppd |
| ss | 567.5 mVppd | 327.4 mVppd, former release | at least 300 mVppd |
| ff | 787.4 mVppd | 538.0 mVppd, former release with the former interpolator's loads | at least 300 mVppd |

The spine meets its budget at ss with doubled wires, but the interpolator's output there is 194 to 212 mVppd and clk_c2c misses edges, so the lane clock does not work at that corner with doubled wires (interp bench: 56.7 ps steps and 40 reversals). This is listed in signoff/pending.

### 8.2 Ripple jitter

The clock_ripple bench (benches/clock_ripple.sh) runs the forwarded clock path from the bench clock drivers through the clock channels, clk_rx, the chain and the spines with every lane's interpolator input, and the lane's clk_interp and clk_c2c with both slicers, the divider and the demux latch as load. The ripple enters VDDRX through the package model, which starts at its 510 MHz steady state. Codes 0, 8, 16 to 56 run in two transients side by side, and each code is judged over one whole ripple period after it has settled. The jitter at a code is the peak-to-peak of each slicer clock's rising edges against a line fitted through them jointly with a 510 MHz sinusoid, the worse of the two slicers, so the duty-cycle error does not count as jitter. The figures below come from the clock_ripple bench of the final .ci/run at ss (3 ps step ceiling, 11.5 CPU minutes).

| Code | 0 | 8 | 16 | 24 | 32 | 40 | 48 | 56 |
|---|---|---|---|---|---|---|---|---|
| Jitter, peak-to-peak (ps) | 3.41 | 2.79 | 3.34 | 2.78 | 3.43 | 2.83 | 3.33 | 2.69 |

The worst is 3.43 ps (code 32) against the 6 ps limit, with 31.1 mVpp of 510 MHz ripple at the die (31.3 mVpp raw) and a ring of 0.7% of the ripple at the first judged window, in the final .ci/run of this release. The quadrant-boundary codes read about 0.6 ps more than the mid-quadrant codes. The far spine tap carries 0.18 to 0.20 ps and the interpolator's output 0.26 to 0.54 ps, so most of the jitter is added by clk_c2c. On the former interpolator the same bench read 3.81 ps.

The model takes the clock path's delay sensitivity to VDDRX from its own code-stepping clock run, which ends with 31.5 mVpp of 510 MHz ripple on the die supply at codes 16 and 0. The captured spine taps follow the supply there as the whole path showed they do (common mode 0.69 mV/mV), and the edges are fitted with a line and a 510 MHz sinusoid as in this bench. In the final .ci/run at ss the model assumed 3.39 ps of ripple jitter (0.108 ps/mV at 31.5 mVpp) against the 3.43 ps that this bench measured. The former method, a 15 mV step with the taps held fixed, read 19% low (docs/notes/model-inputs-ripple-sensitivity.md).

### 8.3 Clock-path mismatch

make clock-mismatch runs the interp bench and a duty-cycle run with eight delvtrand seeds (10 mV sigma at one fin over the square root of the fins) on every transistor of clk_rx, the chain, clk_interp and clk_c2c, and writes the worst figures of each corner to benches/clock_mismatch.txt. The model takes the larger of its own duty-cycle error and that file's figure for its corner. The duty-cycle error is the worst difference of either slicer clock's high time from 100 ps over codes 0, 8, 16 to 56, each settled from three reads after the code change (the limit of a geometric decay where the reads give one, else the last read). All three corners ran on this release's circuits with the code sweep, schematic, by hand (make clock-mismatch, three seeds at a time a corner); the table below comes from benches/clock_mismatch.txt, made with make clock-mismatch-table from the runs' logs.

Each seed runs with the trapezoidal method first. At ff that stopped seeds 3 and 8 with a time step too small at the bias cell, and no other single setting ran every seed either, so the bench runs a seed that stops again with gear, gear with a gmin of 1e-10 S, and gear with 0.1 fF on every node, in that order. At tt and ss every seed ran with the trapezoidal method; at ff seeds 3 and 8 ran with gear and with gear and 0.1 fF on every node (docs/notes/clock-mismatch-ff.md). A seed costs 12 to 17 CPU minutes with three seeds of each of three corners running at once.

| Figure | tt nominal | tt, worst of 8 seeds | ss nominal | ss, worst of 8 seeds | ff nominal | ff, worst of 8 seeds | Limit |
|---|---|---|---|---|---|---|---|
| Largest step | 4.11 ps | 4.38 ps (seed 6) | 5.59 ps | 6.41 ps (seed 6) | 7.22 ps | 7.74 ps (seed 7) | at most 4.5 ps |
| Reversals | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Slicer clock high-time error | 1.22 ps | 3.56 ps (seed 5) | 1.72 ps | 4.78 ps (seed 5) | 0.92 ps | 3.40 ps (seed 5) | at most 3 ps |
| Odd sampling edge against half a period after the even | 0.72 ps | 3.13 ps | 1.01 ps | 4.59 ps | 0.66 ps | 3.11 ps | |

The error comes from clk_c2c's own devices. Duty-cycle loops that compare the two slicer clocks and trim the converter were built in ten attempts (docs/notes/clk_c2c-duty-cycle-loop.md and the clk_c2c-loop notes). The best, trim inverters on the converter's inner nodes driven by a resistor-loaded pair, brought the worst tt seed from 3.01 to 1.83 ps in a deck of the lane clock, settled within 0.1 ps in 2.6 ns from the operating point, drew 85 uW and left the largest step at 3.92 ps. Its operating point failed once its loads took the ss resistor scale, so it is not built into clk_c2c, and the duty-cycle error stays open at all three corners.

## 9. Slicer offset and trim

The trim loads the slicer's integrating node xp with the code and xn with its complement, through series-capacitor units of 0.3 fF written once as the cell rx_slicer_trim, so the two nodes always carry 64 units between them and code 32 balances them. A higher code raises the threshold. The StrongARM's input pair and tail are 16 fins.

The offset bench (benches/offset.sh) applies a delvtrand shift at one fin, scaled by 1/sqrt(fins), to all 91 transistors of each slicer for 16 fixed seeds. The draw is set at 10.2 mV, because the sixteen seeds' shifts come out 1.1% below the draw, and the bench prints the sigma that the seeds' alter scripts apply (vth_sigma_mv, at least 10 mV). Both slicers sit behind the real preamp and termination. Each seed runs one transient in which the slicers are clocked at 5 GHz and one decision is read every cycle. The calibration's binary search takes one decision a step, and a bisection of the input then gives the residual offset, at the code found. Bisections at codes 0, 31, 32 and 63 give the reach and the steps. Every figure is referred to the preamp input. The figures below come from the offset bench of .ci/run.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Residual offset after trim, worse slicer, worst seed | at most 12 mV | 2.25 mV | 2.63 mV | 1.94 mV |
| Trim reach from code 32, least over slicers, seeds and both ways | at least 45 mV | 68.9 mV | 54.4 mV | 64.8 mV |
| Largest step measured | 3 mV | at least 4.01 mV | 3.44 mV | at least 4.01 mV |
| Least step measured | 1.6 mV | 1.39 mV | 0.35 mV | 1.09 mV |
| Slicers whose code-0 threshold lies beyond the 130 mV bisection window | | 3 | 0 | 3 |
| Seeds, sigma at one fin applied by the alter scripts | 16, at least 10 mV | 16, 10.05 mV | 16, 10.05 mV | 16, 10.05 mV |

Where the code-0 threshold lies beyond the bisection window, the reach and the largest step are lower bounds. Without mismatch the slicer's threshold at its own input moves from -104.3 mV at code 0 through 0.0 mV at code 32 to 101.0 mV at code 63 at tt (rx_slicer design bench), 3.2 mV a code.

Against the former release (reach 76.5, 57.0 and 71.6 mV) the reach fell by 2.6 to 7.6 mV, because each trim unit now carries the drain of its own leakage pull-up, and every seed draws different shifts, because the pull-ups add 14 transistors to each slicer ahead of the others in the netlist. The reach and the residual are met at every corner. The step cannot be held between 1.6 and 3 mV at every corner at once: the trim is about 1.4 times stronger at tt and ff than at ss, and it grows toward the ends of the code range because the preamp's input pair compresses. Seven attempts are recorded in docs/notes/rx_slicer-trim-complement.md, and the bench's run time in docs/notes/offset-bench-run-time.md.

## 10. Model

The model (model/, C++17) is a bit-by-bit simulator of sixteen lanes around the training logic, which Verilator builds into the same executable. At each corner it takes only that corner's block runs, made by benches/model_inputs.sh:

| Input | Block run |
|---|---|
| pulse at the victim's pad against the reference, for a lone one of the victim and of each neighbour | transmitter, channel, pads and termination (model_pulses, model_crosstalk) |
| pad level with zeros and with tx_idle, 510 MHz transfer from VDDRX to pad against reference | the same runs |
| preamp DC transfer and small-signal step response, with both slicers as load | model_preamp |
| sampling instant of each slicer at every code, from the bench transmit clock, slicer delay included | whole clock path at code 0 (model_clock_path), then the lane clock stepped through every code with its real loads (model_clock) |
| delay sensitivity to VDDRX and duty-cycle error, from 31.5 mVpp of 510 MHz ripple at codes 16 and 0 with the spine taps following the supply | the same runs |
| slicer thresholds at codes 0, 31, 32 and 63, offsets of eight mismatch seeds | offset bench in its short mode |

Each bit's sample is the superposition of the three pulses at the sampling instant, passed through the preamp's DC transfer and then its step response, plus the ripple's share at the preamp input, against the slicer's threshold at its trim code plus the lane's offset. The sampling instant moves with the ripple as a sinusoid of the worst supply sensitivity, and the odd slicer carries the duty-cycle error. The margin is an estimate from a statistical eye over a PRBS15 victim with the pulses' full span, with Gaussian random clock jitter of 0.25 ps rms (1.8 ps rms for the slow root clock) and the ripple jitter as a sinusoid of any phase: the statistical eye leaves the ripple jitter out, and its amplitude (half its peak-to-peak) is taken from each edge of the bathtub, so every bit meets the ripple at its worst phase. A unit test checks this against the closed form for a sinusoid and a duty-cycle error. It is twice the distance from the trained instant to the nearer edge of the bathtub at 1e-12 (Q = 7.03), the worse slicer of the worst lane. The model bench (bench model) prints the figures below, from .ci/run.

| Figure | Limit | tt | ss | ff | tt, wires doubled |
|---|---|---|---|---|---|
| Timing margin at 1e-12, 0.25 ps rms, worst lane, estimate | at least 0.25 UI | 0.630 UI | 0.456 UI | 0.670 UI | 0.617 UI |
| Timing margin at 1e-12, 1.8 ps rms, estimate | at least 0.1 UI (stretch) | 0.412 UI | 0.238 UI | 0.452 UI | 0.399 UI |
| Lanes trained with no time-out | 16 | 16 | 16 | 16 | 16 |
| Trained instant against the model eye's centre, worst lane | | 4.8 ps | 10.2 ps | 6.2 ps | 5.7 ps |
| Ripple jitter assumed, peak-to-peak (its half taken from each edge) | | 1.65 ps | 3.39 ps | 0.90 ps | 2.29 ps |
| Duty-cycle error assumed | | 3.56 ps | 4.78 ps | 3.40 ps | 3.56 ps |
| Neighbours' phase of least headroom, and the limit it sets | | 75 ps, width | 0 ps, width | 62.5 ps, width | 75 ps, width |
| Neighbours' phase of least eye height | | 25 ps | 37.5 ps | 12.5 ps | 25 ps |
| Victim's eye height at the preamp output, chosen phase | | 237.0 mV | 236.3 mV | 253.9 mV | 237.0 mV |
| The same without the ripple at the preamp input | | 239.9 mV | 241.1 mV | 256.0 mV | 239.9 mV |
| Victim's eye height at the preamp input, chosen phase | | 212.5 mV | 188.8 mV | 227.4 mV | 212.7 mV |
| Victim's eye width at the preamp output, chosen phase | | 0.797 UI | 0.768 UI | 0.820 UI | 0.800 UI |
| Least output eye height over the sweep, and the input eye at that phase | | 210.2, 159.2 mV | 200.3, 147.3 mV | 234.3, 176.0 mV | 218.0, 173.0 mV |

Each model bench trained 921,088 bits on the logic and judged 524,688 decisions in the statistical margin. The duty-cycle error assumed is the larger of the model's own clock run and the clock-path mismatch figure of its corner in benches/clock_mismatch.txt (section 8.3), which is the mismatch figure at every corner in this release. The model bench and the lane bench each make their own block runs, and neither reads what the other wrote.

The victim's neighbours are swept over a UI in eight steps of 12.5 ps. The victim is trained, and its eyes are reported, at the phase that leaves less headroom against the eye height (45 mV) or the eye width (0.55 UI) limit, and the transistor lane runs its neighbours at that phase. The sixteen lanes' neighbours sit at sixteen phases 6.25 ps apart, one a lane. The sixteen lanes carry fixed skews from -50 to +50 ps and the offsets of the eight seeds in turn; each trained within 3598 word cycles. The bathtub of the worst lane at tt is plotted in docs/plots/bathtub_tt.png, and the victim's eye search in docs/plots/training_tt.png (tools/plots.sh, the model on the inputs of the tt lane run of .ci/run). `make model-speed` trains sixteen lanes and prints the model's speed: about 1.0 to 1.4 million bits a second a core on the tt inputs, on the shared machine.

## 11. Training logic

The training logic is described in docs/logic.md. The logic bench (tests/logic/logic_bench.sh, bench logic) trains lanes on the model with the committed tt inputs in tests/cases/model_inputs_tt/ and checks each case itself, then runs an Icarus test of the eye search on scripted inputs and an Icarus reset test. The figures below come from the logic bench of .ci/run.

| Case | Result |
|---|---|
| sixteen lanes with skews over +-0.5 UI | all trained, 3580 word cycles for the slowest |
| offset of 140 mV, beyond the trim reach | offset_timeout |
| no passing window | window_timeout |
| received data stuck at zero | window_timeout (and offset_timeout) |
| training after constant zeros | first offset decision 49 word cycles after tx_idle, against 24 needed |
| offset of 44 mV | trained (trim codes 19 and 48) |
| code 0 inside the crossing, PRBS7 and PRBS31 | trained |
| clean run across codes 63 and 0, PRBS7 and PRBS31 | trained on the centre of the wrapped run |
| even clean run with unequal edges | trained on the half-code centre |
| crossings between codes, so that the first sweep is clean at every code (Icarus) | second sweep at shifted trims, trained on its centre |

The logic bench printed failures = 0, cases = 21 (eleven cases on the model and ten of the eye search alone), timeouts_flagged = 3 and reset_unknown_outputs = 0. A planted fault (tests/faults/logic_first_clean_code.patch) makes the eye search take the first clean code of the longest run in place of its centre; it gave 14 failures on a patched copy, and the faults check of .ci/run reruns it.

The eye search folds its sweep onto one UI, so a code counts as clean only when the code 32 away was clean too. When the folded sweep is clean at every code, because the crossings fall between codes (at ff each crossing fails over only 3 to 5 ps while a step reaches 6.9 ps), it sweeps again with the even trim raised and the odd trim lowered by 8 codes and centres on that sweep. On six sets of model inputs, each run as it is, with the victim pulse scaled by 0.999 and 1.001 and with the neighbours' seeds moved, the worst margin of a set varied by at most 0.012 UI over its five runs, where the former search fell from 0.84 to -0.035 UI on one ff set (docs/notes/logic-missed-crossing.md).

## 12. Wire loads doubled

Nothing is drawn, so every local wire load and the spine's R and C are doubled (wire_scale = 2) as the stand-in for layout. .ci/run runs the locked doubled-wire rows (lane, model and interp at tt, clock_ripple at ss), which gate nothing, and `make wire2` runs lane, model, interp, clock_ripple and rx_preamp_ac and the clk_chain design bench at tt, ss and ff. make wire2 was not rerun on this release, so the table below gives only the doubled-wire runs of the final .ci/run beside the normal-wire runs of the same .ci/run (all schematic, tt except clock_ripple at ss).

| Block | Figure | Normal wires | Wires doubled | Change |
|---|---|---|---|---|
| clk_rx, clk_buffer, clk_spine | swing at the far spine tap (interp) | 705 mVppd | 457 mVppd | -248 mVppd |
| clk_interp | largest step (interp) | 4.31 ps | 5.58 ps | +1.27 ps |
| clk_interp | reversals (interp) | 0 | 0 | none |
| clock path | ripple jitter at ss, worst of eight codes (clock_ripple) | 3.43 ps | run stopped | |
| lane | bit errors, bits compared | 0 of 264 | 0 of 256 | |
| lane | neighbours' phase (from the model) | 75 ps | 75 ps | none |
| lane | eye height at the preamp output | 247.5 mV | 246.6 mV | -0.9 mV |
| lane | eye height at the preamp input | 212.8 mV | 212.8 mV | +0.01 mV |
| lane | eye width at the preamp output | 0.796 UI | 0.800 UI | +0.003 UI |
| lane | eye width at the slicers' thresholds | 0.791 UI | 0.793 UI | +0.002 UI |
| lane | centring error | 0.018 UI | 0.065 UI | +0.047 UI |
| lane | energy | 0.607 pJ/bit | 0.616 pJ/bit | +0.008 pJ/bit |
| model | margin at 1e-12, estimate | 0.630 UI | 0.617 UI | -0.014 UI |
| model | duty-cycle error assumed | 3.56 ps | 3.56 ps | none |

The interpolator step is the block that moves most, as the far tap's swing falls by a third. The clock_ripple bench at ss with doubled wires stopped with "jitter measurement failed" because the lane clock missed edges there, as in the former release (listed in signoff/pending). The lane, model, interp and clock_ripple runs at ss and ff with doubled wires were not made on this release.

## 13. Run time

The final .ci/run of this release ran on a clean clone of main before its last commits, which change only the datasheet, the README, the design review and the texts of signoff/pending, with an empty HOME on 8 cores, signoff running eight benches at a time and nothing else on the machine. It ended in SIGNOFF OPEN with exit 0: spec passed 44 of 49 items, every failure on the pending list (interp_step at ss and ff and the four flow rows), and faults passed 3 of 3. It took 64.6 minutes of wall time and 336.2 CPU minutes (user and system time of /usr/bin/time around .ci/run). Every figure of this datasheet that names .ci/run came out the same in that run and in the run before it on the commit that removed rshunt from the lane and model decks (every value that the benches print, CPU times apart). The command benches print their own CPU minutes (benches/cpu_time.sh), and the table below gives them.

| Bench | Corner | CPU minutes | Budget |
|---|---|---|---|
| offset | tt, ss, ff | 15.7, 15.7, 15.6 | 4 |
| interp | tt, ss, ff, tt with doubled wires | 10.4, 9.7, 10.8, 10.1 | 4 |
| clock_ripple | ss | 11.5 | 4 |
| model, block runs, offset steps and training | tt, ss, ff, tt with doubled wires | 14.5, 12.8, 14.5, 14.2 | 6 |
| lane, with its own block runs and model | tt, ss, ff, tt with doubled wires | 33.7, 31.2, 36.5, 33.7 | 14 |
| the lane's own block runs inside it | tt, ss, ff, tt with doubled wires | 11.7, 11.0, 12.6, 11.7 | |
| fault interp_unit_bit (interp at tt) | | 8.9 | |
| fault term_pullup_value (model at ss) | | 11.7 | |
| fault logic_first_clean_code (logic bench) | | not printed by the bench | |
| the three faults, side by side | | 10.0 minutes of wall time | |
| the rest: build, unit tests, logic bench and fault, rx_demux, channel and the small decks, which print no CPU time | | 25.2, the whole run less the rows above | |
| whole run | | 336.2 | 165 |

The lane transient itself costs about 4.1 CPU seconds a compared bit at tt in runs by hand (section 5.1), against the 1.5 of the budget. The model's clock run (8.7 to 10.4 CPU minutes of each lane's block runs) and the offset bench's sixteen seeds are the largest items after the lane transient. The budget is not held and stands in signoff/pending with these figures.

## 14. Open items

Every row of the specification that is not built or not met yet is listed with its reason in signoff/pending, which CI prints. The open rows are the interpolator step at ss and ff, the logic's OpenROAD flow and the layout fault, the slicer clocks' duty-cycle error with mismatch (no correction loop is built), the lane clock at ss with doubled wires, the bias cell's numerical stiffness at ff in the clock-path mismatch runs, the trim step window, the preamp gain and bias current and the interpolator at the crossed corners, the lane's trim transfer against the offset bench's, the idle trim nets' overshoot above the supply at ff, the bench clocks' edges, the lane's speed and the CPU budget of CI, and the cases listed there.
