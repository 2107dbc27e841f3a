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

«README_TABLE»

The rows that are not met or not built stand in signoff/pending, which CI prints: the interpolator step at ss and ff, the return-loss and clock-ripple benches, the logic's OpenROAD flow and the layout fault, and the CPU budget of CI. The datasheet (docs/datasheet.md) holds every figure with the run that made it, the bits simulated and the corner, the power block by block and the CPU time of every bench.

## 3. Set-up and commands

The project needs the ASAP7 PDK under $PDK_ROOT, ngspice 45 with OSDI, a C++17 compiler, Verilator 5, Icarus Verilog and `signoff`, the sign-off command installed on the design machines. `signoff` runs the project's benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints.

Two commands do all set-up on a fresh machine. The first runs the whole transistor lane at the typical corner, the second runs the tests (unit tests of the measurements and the model, then `signoff run signoff/lane.toml` whole):

```
make lane
bash .ci/run
```

`make test` is the test command that .ci/run runs after installing what it needs. Other make targets are listed below.

| Target | What it does |
|---|---|
| `make lane` | the lane bench at tt with normal wire loads: the model's block runs, training on the model, the whole transistor lane |
| `make lane-supplies` | the same with VDDTX and VDDRX at opposite ends of the 5% band, both ways |
| `make model-speed` | times sixteen lanes training on the model and prints bits a second a core |
| `make demux-corners` | the demux timing bench at ss and ff |
| `make design-benches` | the blocks' design benches of benches/design.toml at every corner |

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
