# bidiereceiver lane datasheet

## 1. Description

bidiereceiver is one lane of a sixteen-lane, 10 Gb/s NRZ chiplet-to-chiplet link across a 12 mm organic package, on the ASAP7 predictive PDK at 0.7 V. The transmitter serialises 8-bit words at 1.25 GHz through a tree of retimed 2:1 muxes into a source-series-terminated driver of 50 ohm. The receiver terminates the line with 100 ohm to each rail, compares the pad with a reference taken from its own divider of VDDRX in a CML preamp, and decides even and odd bits in two StrongARM slicers with 6-bit offset trim. A 1:4 demux per half and a local divider return 8-bit words with their 1.25 GHz clock.

The receiver has no PLL. The 5 GHz root clock is forwarded as I and Q on two differential pairs of the same package model. Each phase passes a CML receiver and a three-stage CML chain that drives a spine shared by sixteen lanes. Each lane interpolates its own sampling phase from I and Q in 64 codes per 200 ps and converts it to complementary CMOS clocks for the two slicers.

Every figure below is a transistor simulation of the hand-written schematic netlists in ngspice 45 with the PDK's BSIM-CMG models and a 0.15 fF wire load on every local net, unless it names the channel model. Nothing is drawn. The name of the run that made a figure is given with it; `sim BENCH CORNER` means `signoff sim signoff/lane.toml BENCH --corner CORNER`.

## 2. Corners

The corners of the specification are listed below. Every resistor and capacitor of the IP follows rscale and cscale; the package channel and the package supply model do not.

| Corner | Models | VDD | Temperature | rscale | cscale |
|---|---|---|---|---|---|
| tt | typical | 0.700 V | 25 C | 1.00 | 1.00 |
| ss | slow | 0.665 V | 100 C | 1.15 | 1.10 |
| ff | fast | 0.735 V | 0 C | 0.85 | 0.90 |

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
| Insertion loss at 5 GHz | 5.0 to 5.3 dB | 5.146 dB |
| Far-end crosstalk at 5 GHz, left and right neighbour | -25 to -24 dB | -24.52 dB each |
| Pulse response against the inverse FFT of S21, largest error over peak | at most 5% | 0.013% |
| Insertion loss at 2.5 and 10 GHz | | 2.88 and 8.90 dB |
| Near-end crosstalk, worst up to 10 GHz | | -27.4 dB |
| Group delay at 5 GHz, skew 0 | | 79.8 ps |

The channel's insertion loss is plotted in docs/plots/channel_loss.png (channel bench at tt, made by tools/plots.sh).

The data channel of the lane under test is 35 ps longer than the clock pairs. The clock pair is 82 ohm differential against the 100 ohm termination of clk_rx, and its odd mode arrives about 5 ps ahead of the data, so training removes about 40 ps of skew.

## 5. Whole lane on transistors

The lane run (bench lane, benches/lane.sh) first measures the data path's latency from the bench transmit clock to the eye centre at the preamp output, and the clock path's phase at the slicer clock pins for interpolator code 0, through the whole shared clock path with the other fifteen lanes' interpolator inputs on the spine. It then finds the interpolator code whose edge lands on the eye centre in two or three runs of the lane clock alone, and runs the whole transistor lane with that code and mid trim codes: PRBS7 on the victim, PRBS9 and PRBS11 on the neighbours behind 50 ohm with 20 ps edges, the bench clocks and data through kit buffers, and 510 MHz ripple on VDDRX through the package model. The received words are compared bit for bit after 6 ns (60 bits) of settling.

The figures below come from the second whole run of .ci/run on this release (`signoff run signoff/lane.toml`, bench lane, on the schematic). Each corner compared 280 bits, so a count of zero errors proves no low error rate, and ngspice's devices are noiseless in transient.

| Figure | Limit | tt | ss | ff | tt, wires doubled |
|---|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | 0 | 0 |
| Bits compared | at least 254 | 280 | 280 | 280 | 280 |
| Eye height at the preamp output | at least 45 mVppd | 216.5 mV | 215.2 mV | 225.8 mV | 217.2 mV |
| Eye width at the preamp output | at least 0.55 UI | 0.933 UI | 0.768 UI | 0.952 UI | 0.846 UI |
| Centring error of the chosen code | at most 0.1 UI | 0.021 UI | 0.022 UI | 0.015 UI | 0.066 UI |
| Interpolator code chosen | | 7 | 3 | 10 | 57 |
| 510 MHz ripple at the die | 30 to 33 mVpp | 31.6 mVpp | 31.3 mVpp | 31.5 mVpp | 31.6 mVpp |
| Raw ripple, peak-to-peak | | 38.3 mVpp | 37.6 mVpp | 38.3 mVpp | 38.4 mVpp |
| Energy | at most 2.1 pJ/bit | 0.561 pJ/bit | 0.455 pJ/bit | 0.711 pJ/bit | 0.567 pJ/bit |

The eye of the tt run over two UI, from 6 ns on, is plotted in docs/plots/eye_tt.png (made by tools/plots.sh from the same lane run made with signoff sim before that CI run).

### 5.1 Start-up

The whole lane's operating point did not converge at every corner, even with 10 Mohm from every node to ground and nodesets, while each block run's did. The lane run therefore writes the operating points of the data-path and clock-path runs as initial conditions and starts the lane's transient from them. The package inductor then starts without its DC current, and the supply rings for a few nanoseconds, so the comparison, the eye and the ripple are judged from 6 ns (60 bits) on.

## 6. Power

The energy figure counts the transmitter's serializer and data driver, the receiver's termination, preamp, slicers, divider and demux, the lane's interpolator and converter, and a sixteenth of the forwarded clock's four drivers, both clock receivers, the six chain stages and the bias block. The other lanes' interpolator inputs on the spine and the neighbours' terminations are not counted. Each block has its own supply meter in the lane deck. The table gives the average power over the compared bits of a tt lane run made with signoff sim before the CI run (0.561 pJ/bit, the same as in the CI run).

| Block | Power (mW) |
|---|---|
| tx_serializer | 0.045 |
| tx_driver (data) | 1.461 |
| rx_term | 2.444 |
| rx_preamp | 0.101 |
| rx_slicer, both | 0.077 |
| rx_divider and rx_clk1p25 buffer | 0.022 |
| rx_demux | 0.051 |
| clk_interp | 0.384 |
| clk_c2c | 0.048 |
| tx_driver (four clock lines), a sixteenth | 0.480 |
| clk_rx (both), a sixteenth | 0.048 |
| clk_buffer (six), a sixteenth | 0.444 |
| bias, a sixteenth | 0.004 |
| Total | 5.608 |

The termination's static current (0.7 V over 200 ohm, 2.45 mW) is the largest single item. The shared clock path costs about 8.5 mW for both phases, of which a sixteenth is charged to the lane.

## 7. Blocks

The figures below come from the blocks' own decks, run by signoff sim at the corners named.

| Block | Figure | tt | ss | ff | Deck |
|---|---|---|---|---|---|
| tx_driver | output resistance, worse leg | 50.0 ohm | 60.5 ohm | 41.7 ohm | tx_driver_rout |
| tx_serializer | duty-cycle distortion at 10 Gb/s | 0.41 ps | 1.23 ps | 0.27 ps | tx_serializer (design.toml) |
| tx_serializer, tx_driver | pad high and low | 525 / 175 mV | 495 / 169 mV | 553 / 183 mV | tx_serializer (design.toml) |
| pad_esd | capacitance at VDD/2 | 149.8 fF | 164.1 fF | 135.4 fF | pad_esd_ac (design.toml) |
| rx_preamp | gain | 1.72 | 1.60 | 1.90 | rx_preamp_ac |
| rx_preamp | bandwidth | 20.0 GHz | 16.1 GHz | 25.8 GHz | rx_preamp_ac |
| rx_preamp | input capacitance | 1.98 fF | 1.83 fF | 2.20 fF | rx_preamp_ac |
| rx_preamp | tail headroom | 89 mV | 66 mV | 109 mV | rx_preamp_ac |
| decap with package | 510 MHz transfer, board to die | 0.545 | 0.577 | 0.516 | supply_ring |
| decap with package | ring below a tenth of the ripple | 1.2 ns | 1.1 ns | 3.0 ns | supply_ring |
| rx_slicer | clock to q, 10 mV input | 76 ps | not run | not run | rx_slicer (design.toml) |
| rx_demux | least setup or hold slack, both input sizes at tt, full-scale at ss and ff | 50.2 ps | 46.2 ps | 53.3 ps | rx_demux |
| rx_demux | rx_data delay after the falling edge of rx_clk1p25 | 31 to 45 ps | 47 to 68 ps | 23 to 34 ps | rx_demux |
| clk_rx, clk_buffer | swing at the far spine tap | 617 mVppd | 523 mVppd | 676 mVppd | clk_chain (design.toml) |
| clk_rx, clk_buffer | delay sensitivity to VDD | 0.001 ps/mV | 0.001 ps/mV | 0.002 ps/mV | clk_chain (design.toml) |
| clk_interp | largest step over 64 codes | 5.24 ps | not run | not run | clk_interp (design.toml) |
| clk_interp | reversals over 64 codes and the wrap | 1 | not run | not run | clk_interp (design.toml) |
| clk_c2c | duty-cycle error at code 24 | 1.3 ps | not run | not run | clk_interp (design.toml) |

The slicer's trim transfer at tt, as the input offset at which q switches, is listed below. The trim is monotonic at these codes, but its steps grow above code 32, where they exceed the 3 mV limit referred to the preamp input, and the reach below code 32 is short of the 80 mV at the slicer's input that a 45 mV reach at the preamp input needs.

| Code | 0 | 16 | 31 | 32 | 33 | 48 | 63 |
|---|---|---|---|---|---|---|---|
| Offset (mV) | -82.1 | -48.9 | -2.2 | 0.6 | 4.5 | 80.1 | 225.4 |

The interpolator's steps are even inside each quadrant (1.9 to 4.5 ps), but the inverted phases arrive about 4 ps late, which makes the steps at the quadrant boundaries and the wrap too large. At ss and ff the demux's 1 mV case gave word errors, because the bench's search for the slicer's own threshold did not settle; the full-scale case was clean.

## 8. Wire loads doubled

The lane was rerun at tt with every local wire load and the spine's R and C doubled (wire_scale = 2), as the stand-in for layout. The eye at the preamp output stood 217.2 mV tall and 0.846 UI wide with doubled wires, against 216.5 mV and 0.933 UI with normal wires, no bit was in error, and the centring error grew from 0.021 to 0.066 UI (section 5). The chain alone (clk_chain deck) swings 367 mVppd at the far tap at tt and 273 mVppd at ss with doubled wires, which misses the 300 mVppd budget at ss; the spine's own RC takes the swing, so a wider spine wire or a repeater at its middle is the fix.

## 9. Run time

The second whole run of .ci/run on this release took 30 minutes of wall time and 127 CPU minutes on 8 cores, most of it in the four whole-lane runs (tt, ss, ff and tt with doubled wires), each about 25 minutes of wall time for its block runs and 34 ns of lane. A run on 2 cores has not been made.

## 10. Open items

Every row of the specification that is not built or not met yet is listed with its reason in signoff/pending, which CI prints. The main ones are the offset, return-loss, interpolator and clock-ripple benches, the bit-by-bit model, the training logic and its flow, and the four planted faults.
