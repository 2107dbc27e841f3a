# bidiereceiver

bidiereceiver is one lane of a sixteen-lane, 10 Gb/s NRZ chiplet-to-chiplet link across an organic package, designed on the ASAP7 predictive PDK at 0.7 V. The transmitter and the receiver are both half-rate, and the receiver has no PLL. A 5 GHz root clock is forwarded as I and Q on two differential pairs beside the data lanes, and each lane turns I and Q into its own sampling phase with a 64-code current-mode interpolator, so training removes the lane's skew. Every block is a hand-written ngspice subcircuit on the PDK's FinFETs, and the lane is judged by transistor runs through a 12 mm package channel model.

## 1. Block diagram

The data path runs from left to right along the top row, and the forwarded clock along the bottom row.

```
 tx_data[7:0] 1.25 Gb/s                                                     rx_data[7:0], rx_clk1p25
   |                                                                                 ^
 tx_serializer 8:1 -> tx_driver -> pad_esd ==12 mm== pad_esd -> rx_term -> rx_preamp -> rx_slicer x2 -> rx_demux
   ^ tx_clk5, tx_clk2p5, tx_clk1p25                 (two PRBS neighbours)   (+ ref)      (even, odd)     ^
                                                                                            ^        rx_divider
 I, Q 5 GHz -> tx_driver x4 -> pad_esd ==12 mm pairs== pad_esd -> clk_rx -> clk_buffer x3 -> clk_spine -> clk_interp -> clk_c2c
                                                     (shared by sixteen lanes, one chain for I, one for Q)  (per lane)
```

## 2. Results

The table below gives the figures of the last recorded runs. "Schematic" means a transistor simulation of the hand-written netlists with estimated wire loads; nothing is drawn, and no figure comes from a layout. ngspice's devices are noiseless in transient, so a bit count proves no low error rate.

| Figure | Limit | Value | Source and run |
|---|---|---|---|
| PRBS7 bit errors, whole lane | 0 | 0 of 280 at tt, ss and ff | schematic, lane bench |
| Eye height at the preamp output | at least 45 mVppd | 216 mV tt, 215 mV ss, 226 mV ff | schematic, lane bench |
| Eye width at the preamp output | at least 0.55 UI | 0.93 UI tt, 0.77 UI ss, 0.95 UI ff | schematic, lane bench |
| Centring error of the chosen code | at most 0.1 UI | 0.021 UI tt, 0.022 UI ss, 0.015 UI ff | schematic, lane bench |
| 510 MHz ripple at the die | 30 to 33 mVpp | 31.6 mVpp tt, 31.3 ss, 31.5 ff | schematic, lane bench |
| Energy | at most 2.1 pJ/bit | 0.561 pJ/bit at tt | schematic, lane bench |
| Channel loss at 5 GHz | 5.0 to 5.3 dB | 5.15 dB | channel model, channel bench at tt |
| Far-end crosstalk at 5 GHz, each neighbour | -25 to -24 dB | -24.5 dB | channel model, channel bench at tt |
| Channel pulse against inverse FFT of S21 | at most 5% | 0.013% | channel model, channel bench at tt |

The lane figures above come from one whole run of .ci/run (`signoff run signoff/lane.toml`, SIGNOFF OPEN); the bits are compared after 60 settling bits. The timing margin, model agreement, interpolator step, slicer offset, return loss and ripple jitter rows, the logic and its flow are not built yet and stand in signoff/pending. The datasheet (docs/datasheet.md) holds every figure with the run that made it, the bits simulated and the corner, and the power block by block.

## 3. Set-up and commands

The project needs the ASAP7 PDK under $PDK_ROOT, ngspice 45 with OSDI, a C++17 compiler and `signoff`, the sign-off command installed on the design machines. `signoff` runs the project's benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints.

Two commands do all set-up on a fresh machine. The first runs the whole transistor lane at the typical corner, the second runs the tests (unit tests of the measurements, then `signoff run signoff/lane.toml` whole):

```
make lane
bash .ci/run
```

`make test` is the test command that .ci/run runs after installing what it needs.

## 4. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, hand-written SPICE subcircuits |
| channel/ | package channel and package supply models |
| benches/ | ngspice decks, the lane levels and the lane script |
| measure/ | C++17 measurements and their command-line tools |
| tests/ | unit tests, cases/, fixtures/ and faults/ |
| tools/ | build helpers |
| signoff/ | lane.toml, the locked lane.limits.toml and pending |
| docs/, doc/ | datasheet, changes, design notes and plots; the design review |
