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

The data channel of the lane under test is 35 ps longer than the clock pairs. The clock pair is 82 ohm differential against the 100 ohm termination of clk_rx, and its odd mode arrives about 5 ps ahead of the data, so training removes about 40 ps of skew.
