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

The table below gives the figures of the final run of .ci/run on this release (`signoff run signoff/lane.toml`). "Schematic" means a transistor simulation of the hand-written netlists with estimated wire loads; nothing is drawn, and no figure comes from a layout. ngspice's devices are noiseless in transient, so a bit count proves no low error rate. A figure from the model is an estimate with the jitter that it names.

| Figure | Limit | Value | Source and run |
|---|---|---|---|
| PRBS7 bit errors, whole lane | 0 | 0 of 264 at tt, 0 of 256 at ss, 0 of 264 at ff | schematic, lane bench |
| Eye height at the preamp output | at least 45 mVppd | 248 mV tt, 235 mV ss, 266 mV ff | schematic, lane bench |
| Eye width at the preamp output | at least 0.55 UI | 0.80 UI tt, 0.77 UI ss, 0.82 UI ff | schematic, lane bench, neighbours at the model's phase of least headroom |
| Eye height at the preamp input, pad against reference | | 213 mV tt, 186 mV ss, 229 mV ff | schematic, lane bench |
| Centring error of the trained code | at most 0.1 UI | 0.018 UI tt, 0.064 UI ss, 0.026 UI ff | schematic, lane bench, codes from the logic on the model |
| Model against transistors, eye height at the preamp output | at most 20% | 4.3% tt, 0.4% ss, 4.5% ff | model and schematic, lane bench |
| Model against transistors, eye height at the preamp input | at most 20% | 0.10% tt, 1.41% ss, 0.64% ff | model and schematic, lane bench |
| 510 MHz ripple at the die | 30 to 33 mVpp | 31.3 tt, 31.1 ss, 31.2 ff (lane); 31.1 ss (clock_ripple) | schematic, lane and clock_ripple benches |
| Ripple jitter at the slicer clock, worst of eight codes | at most 6 ps | 3.43 ps at ss | schematic, clock_ripple bench |
| Energy | at most 2.1 pJ/bit | 0.607 pJ/bit at tt | schematic, lane bench |
| Timing margin at 1e-12 after deskew | at least 0.25 UI | 0.63 UI tt, 0.46 UI ss, 0.67 UI ff | model estimate, 0.25 ps rms random jitter and the ripple jitter's amplitude taken from each edge, model bench |
| Timing margin with a slow root clock (stretch) | at least 0.1 UI | 0.41 UI tt, 0.24 UI ss, 0.45 UI ff | model estimate, 1.8 ps rms, model bench |
| Lanes trained | 16 | 16 at tt, 16 at ss, 16 at ff | model with the Verilated logic, model bench |
| Interpolator step, 64 codes and the wrap | at most 4.5 ps | 4.31 ps tt, 6.10 ps ss, 6.71 ps ff (open) | schematic, interp bench |
| Interpolator reversals | 0 | 0 at tt, ss and ff | schematic, interp bench |
| Slicer clock high-time error with clock-path mismatch, worst of 8 seeds | at most 3 ps | 3.56 ps tt, 4.78 ps ss, 3.40 ps ff (open) | schematic, make clock-mismatch (outside CI, former release), benches/clock_mismatch.txt |
| Data-pad return loss, 10 MHz to 5 GHz | at most -12 dB | -18.0 dB tt, -15.2 dB ss, -17.3 dB ff | schematic, return_loss deck |
| Slicer offset after trim, worst of 16 seeds | at most 12 mV | 2.25 mV tt, 2.63 mV ss, 1.94 mV ff | schematic, offset bench |
| Trim reach each way | at least 45 mV | 68.9 mV tt, 54.4 mV ss, 64.8 mV ff | schematic, offset bench |
| Logic bench | 0 failures, at least 8 cases, 2 time-outs | 0 failures, 21 cases, 3 time-outs | RTL on the model, logic bench |
| Unknown outputs after reset | 0 | 0 | RTL, Icarus, logic bench |
| Channel loss at 5 GHz | 5.0 to 5.3 dB | 5.14 dB | channel model, channel bench at tt |
| Far-end crosstalk at 5 GHz, each neighbour | -25 to -24 dB | -24.5 dB | channel model, channel bench at tt |
| Channel pulse against inverse FFT of S21 | at most 5% | 0.014% | channel model, channel bench at tt |

The figures come from the final run of .ci/run on this release, on a clean clone with an empty HOME on 8 cores, which ended in SIGNOFF OPEN with exit 0 (spec 44 of 49, every failure on the pending list; faults 3 of 3). That run took 336.2 CPU minutes and 64.6 minutes of wall time with nothing else on the machine (datasheet, run time). The model margins come from the model bench of that run at every corner. The duty-cycle row comes from make clock-mismatch, run by hand outside CI on the former release.

The lane bench compares bits after 35 settling bits, with the interpolator and trim codes that the training logic found on the model at the same corner. The rows that are not met or not built stand in signoff/pending, which CI prints: the interpolator step at ss and ff, the logic's OpenROAD flow and the layout fault, the slicer clocks' duty-cycle error with mismatch, the lane clock at ss with doubled wires, the trim step window, the crossed-corner misses, the lane's speed and the per-bench CPU budgets. The datasheet (docs/datasheet.md) holds every figure with the run that made it, the bits simulated and the corner, the power block by block and the CPU time of every bench.

## 3. Set-up and commands

The project needs the ASAP7 PDK under $PDK_ROOT, ngspice 45 with OSDI, a C++17 compiler, Verilator 5, Icarus Verilog, FFTW 3, Catch2 v3 and `signoff`, the sign-off command installed on the design machines. `signoff` runs the project's benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints.

Two commands do all set-up on a fresh machine, because both start with tools/setup.sh, which installs the compiler, the logic simulators, FFTW and Catch2 from Debian where they are missing. The first runs the whole transistor lane at the typical corner, the second runs the tests (unit tests of the measurements and the model, then `signoff run signoff/lane.toml` whole):

```
make lane
bash .ci/run
```

`make test` is the test command that .ci/run runs after installing what it needs. Other make targets are listed below.

| Target | What it does |
|---|---|
| `make lane` | the lane bench at tt with normal wire loads: the model's block runs, training on the model, the whole transistor lane |
| `make lane-supplies` | the same with VDDTX and VDDRX at opposite ends of the 5% band, both ways |
| `make model-supplies` | the model bench alone with the supplies apart, both ways |
| `make wire2` | lane, model, interp, clock_ripple and rx_preamp_ac, and the clk_chain design bench, at tt, ss and ff with wire loads doubled; failures are recorded |
| `make clock-mismatch` | the clock path and interpolator with eight mismatch seeds at tt, ss and ff, written to benches/clock_mismatch.txt for the model |
| `make clock-mismatch-table` | benches/clock_mismatch.txt made again from the kept run folders of make clock-mismatch (each corner's report from the seeds' logs) |
| `make model-speed` | times sixteen lanes training on the model and prints bits a second a core |
| `make model-inputs-case` | runs the model bench at tt and copies its block runs' outputs into tests/cases/model_inputs_tt, the logic bench's inputs |
| `make demux-corners` | the demux timing bench at ss and ff |
| `make design-benches` | the blocks' design benches of benches/design.toml at every corner |
| `make crossed-corners` | each block's shortest bench at five crossed corners of the specification's ranges, written to benches/crossed_corners.txt; misses are recorded |

## 4. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, hand-written SPICE subcircuits |
| channel/ | package channel and package supply models |
| benches/ | ngspice decks, the lane levels, and the scripts of the command benches |
| rtl/ | training logic, SystemVerilog |
| model/ | bit-by-bit model around the Verilated logic, C++17 |
| measure/ | C++17 measurements and their command-line tools |
| tests/ | unit tests, cases/, fixtures/ and faults/ |
| tools/ | build and plot helpers |
| signoff/ | lane.toml, the locked lane.limits.toml and pending |
| docs/, doc/ | datasheet, changes, design notes and plots; the design review |
