# bidiereceiver training logic

## 1. Description

The training logic is synthesisable SystemVerilog for all sixteen lanes of the link (rtl/, top module link_logic). It sends a PRBS on every lane's transmitter, brings each lane's received bits into the word clock domain, checks them, and trains the lane in two loops: a binary search of each slicer's offset trim with the transmitter idle, then a sweep of the interpolator code that centres the sampling instant in the longest clean run of codes. Every state of the training sequence has a cycle limit, and a lane that can't be trained stops with a time-out flag.

Each unit is one module in one file, as listed below.

| Module | Job |
|---|---|
| link_logic | top: register block, shared PRBS generator, sixteen lanes |
| lane_logic | one lane: gearboxes, FIFO, checker, training units, code override |
| tx_gearbox | 16:8 from word_clk to tx_clk1p25 |
| rx_gearbox | 8:16 on the lane's rx_clk1p25, a word every other cycle |
| rx_fifo | four-word asynchronous FIFO, Gray pointers, two-flop synchroniser |
| prbs_gen | PRBS7 (x^7+x^6+1) or PRBS31 (x^31+x^28+1), 16 bits a cycle |
| prbs_check | self-synchronising checker with sync detection |
| offset_cal | binary search of both trim codes, majority of 64 decisions |
| eye_search | sweep of 64 codes folded onto one UI, longest clean run, half-code centre, second sweep at shifted trims |
| train_seq | sequence and cycle limits of one lane |
| regs | registers |
| sync_bits, reset_sync | two-flop synchronisers of data and reset |

## 2. Clocks and reset

The logic runs on word_clk (625 MHz). tx_clk1p25 runs at twice that rate with coincident rising edges, and each lane's rx_clk1p25 runs at 1.25 GHz with any phase. rst_n is active low and synchronous to word_clk. The transmit side and each receive side take it through two flops of their own clock, so every clock must run during reset. Every flop that drives an output is reset.

The transmit gearbox takes each word half a word period after it changed, on the tx_clk1p25 edge between two word_clk edges. The receive gearbox pairs two 8-bit cycles into a word with no alignment, because the checker needs none. Both sides of the FIFO move one word every 1.6 ns, so the write side never tests for full. The read side reads whenever its synchronised copy of the write pointer differs from its own, which leaves at most three of the four words in use.

## 3. Ports

The ports are listed below. Lane k of a flattened port occupies bits [k*W +: W].

| Port | Direction | Width | Description |
|---|---|---|---|
| word_clk | input | 1 | 625 MHz word clock |
| rst_n | input | 1 | reset, active low, synchronous to word_clk |
| tx_clk1p25 | input | 1 | 1.25 GHz transmit clock, rising edges coincide with word_clk |
| tx_data | output | LANES*8 | 8 bits a tx_clk1p25 cycle, bit 0 sent first |
| rx_clk1p25 | input | LANES | each lane's receive clock |
| rx_data | input | LANES*8 | 8 bits a rx_clk1p25 cycle, sampled on its rising edge, bit 0 received first |
| pi_code | output | LANES*6 | interpolator code |
| trim_even, trim_odd | output | LANES*6 | slicer trim codes, 32 is the middle, a higher code raises the threshold |
| tx_idle | output | LANES | puts the lane's transmitter in high impedance |
| done, offset_timeout, window_timeout | output | LANES | status flags, also in STATUS |
| reg_addr | input | 8 | register word address |
| reg_wdata | input | 32 | write data |
| reg_write | input | 1 | write strobe, one word_clk cycle |
| reg_rdata | output | 32 | read data of reg_addr, combinational from the registers |

Even bits of a received cycle (0, 2, 4, 6) must come from the even slicer and odd bits from the odd slicer, as the demux wires them. Offset calibration relies on this. The data itself may arrive shifted by any number of bits.

## 4. Registers

The register map is given below. Addresses are word addresses, k is the lane, and unused bits read as zero.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CONTROL | read, write | 0 | bit 0 start (reads 0), bit 1 prbs31, bit 2 tx_zeros |
| 0x01 | LANE_ENABLE | read, write | all ones | bits [LANES-1:0] |
| 0x10+k | STATUS | read | 0 | see the next table |
| 0x20+k | ERRORS | read | 0 | bits [15:0] error count, saturating |
| 0x30+k | OVERRIDE | read, write | codes 0, 32, 32 | bit 31 enable, bits [5:0] pi_code, [13:8] trim_even, [21:16] trim_odd |
| 0x40+k | ACTIVITY | read | 0 | bit 0 tx_idle, bit 1 offset_cal voting, bit 2 eye_search counting |

A write of CONTROL with start set restarts the training of every enabled lane from its reset state and clears its flags. A lane that is not enabled returns to IDLE. prbs31 selects the pattern of the generator and of every checker. tx_zeros sends zeros on every transmitter in place of the PRBS. With OVERRIDE enabled, the lane's pi_code and trim outputs carry the override codes, and STATUS reports them. Training does not see the override, so an overridden lane should not be trained.

The fields of STATUS are listed below.

| Bits | Field |
|---|---|
| 3:0 | state, see section 5 |
| 4 | done |
| 5 | offset_timeout |
| 6 | window_timeout |
| 7 | cycle limit of RESET or SETTLE |
| 13:8 | pi_code at the output |
| 21:16 | trim_even at the output |
| 29:24 | trim_odd at the output |

ERRORS counts the checker's errors over the current eye-search window while the lane trains, and every error since the end of training once the lane is done. The checker counts a single wrong bit three times, once for itself and once for each tap that it feeds.

## 5. Training sequence

The states of train_seq, their duration with the parameters below, and their cycle limits are given in the next table. Durations are in word cycles.

| Code | State | tx_idle | Duration | Limit | Flag at the limit |
|---|---|---|---|---|---|
| 0 | IDLE | 0 | until start | none | |
| 1 | RESET | 0 | 4 | 16 | STATUS bit 7 |
| 2 | SETTLE | 1 | 32 | 64 | STATUS bit 7 |
| 3 | OFFSET | 1 | 177 | 512 | offset_timeout |
| 4 | EYE | 0 | 3268, or 6533 with a second sweep, 98 more with an even run | 7168 | window_timeout |
| 5 | DONE | 0 | until start | none | |
| 6 | FAIL | 0 | until start | none | |

A lane takes 3482 word cycles (5.6 us) from the start write to DONE with an odd clean run, and 3580 with an even one. A second sweep adds 3265 cycles. A search that ends with a trim code at a rail that still doesn't flip its slicer does not stop the lane. The eye search runs with that trim, so a dead lane also sets window_timeout, and offset_timeout rises when the lane ends in FAIL. A lane whose eye search finds no clean code ends in FAIL with window_timeout. A state that reaches its limit stops the lane in FAIL at once.

## 6. Offset calibration

offset_cal runs with tx_idle set, so both slicers see the idle pad against the reference. It searches both trim codes at once by successive approximation from code 32, bit 5 first. Each trial waits a fixed count, then counts the ones among 64 decisions of each slicer, and keeps the trial bit where more than 32 were ones, because the slicer's threshold then still lies below the input. A seventh vote at the final codes checks the rails: code 63 still deciding ones, or code 0 still deciding zeros, sets offset_timeout.

The fixed counts are given below with their reasons.

| Parameter | Value | Reason |
|---|---|---|
| SETTLE_CYCLES | 32 cycles, 51.2 ns | tx_idle must hold for six time constants of the reference filter at ss (5 kohm and 1 pF, +15% and +10%, 6.3 ns) before the first decision, at least 24 cycles |
| STEP_WAIT | 16 cycles | trim code to counted decision: slicer and demux (one rx cycle), gearbox (two), FIFO and its synchroniser (three word cycles), with the rest spare |
| VOTE_WORDS | 8 words | 8 bits of each slicer a word gives 64 decisions |

The first decision comes 49 cycles (78 ns) after tx_idle is asserted.

## 7. Eye search

eye_search steps pi_code from 0 to 63. At each code it waits a fixed count, clears its window, counts errors over a window of fixed length, and marks the code clean when the window saw no error and the checker is in sync at its end. It never waits for the checker to relock, so a code inside the crossing, where a noiseless PRBS7 repeats its errors every 127 bits, costs no more than a clean one.

The checker's sync state is taken with each counted word, so it belongs to the last word of the window.

The 64 codes span two UI, and code c + 32 samples the same phase of the eye as code c, one UI later. The search therefore folds the sweep onto one UI: a code counts as clean only when it and its twin 32 codes away were both clean. A crossing seen at either twin then bounds the run on both halves. Without the fold, a crossing that fell between two codes in one half and was caught in the other left a run of 63 codes whose centre lay on the caught crossing.

It then scans the folded codes twice round to find the longest circular run, the first found from code 0 on a tie. Every run has a twin 32 codes away, so the run met first is taken, and a run across codes 63 and 0 is never chosen over its twin. An odd run sets its middle code. An even run has its centre half a code between two codes, so the search measures the failing code on each side of the run once more and rounds toward the side with fewer errors, which lies nearer the true edge of the eye. A tie rounds down. No clean code sets window_timeout.

When every folded code is clean, each crossing was narrower than the interpolator step around it and fell between two codes, so the sweep holds no edge. This happens on a wide eye with the widest steps, at ff. The search then sweeps all 64 codes again with the even slicer's trim raised and the odd slicer's trim lowered by SEARCH_TRIM_SHIFT codes (held at the rails). The eye is narrower at thresholds away from the middle, so the crossings now fail over several codes, and the centre is found from this second sweep by the same rules. The edge codes of an even run are measured at the same shifted trims. The eye at shifted thresholds leans with the pulse's slow tail, so its centre may lie a code or two from the centre at the trained threshold (up to 5 ps on the ff inputs, 11 ps on the tt inputs), and the second sweep therefore runs only when the first finds no crossing. If the second sweep finds no clean code, code 32 is set, as when every code is clean in both sweeps. STATUS shows the shifted trims while the second sweep runs, and the trained trims again at DONE.

The fixed counts are given below with their reasons.

| Parameter | Value | Reason |
|---|---|---|
| STEP_WAIT | 16 cycles | code to counted word: interpolator, demux, gearbox, FIFO and 31 bits of checker history, about 8 cycles, with the rest spare |
| WINDOW_WORDS | 32 words, 512 bits | four PRBS7 periods, so every bit pattern of PRBS7 is met at each code |
| SEARCH_TRIM_SHIFT | 8 codes | at ff, 21 mV up and 26 mV down at the preamp input, which widens each crossing to at least three codes on the model's ff inputs |

## 8. PRBS checker

prbs_check predicts each received bit from the two received bits at its taps (6 and 7 bits earlier for PRBS7, 28 and 31 for PRBS31), so it needs no seed or alignment and recovers by itself after a slip of the received bits, such as the even and odd swap after a phase move. It is in sync after four clean words (64 bits, twice the PRBS31 history), and out of sync after any error, after two words without a one, or with an all-zero history. Received bits stuck at zero therefore never count as clean, even though they predict themselves without error.

## 9. Verification

The logic bench (bench logic of signoff/lane.toml, tests/logic/logic_bench.sh) runs the Verilated logic closed around the link model on the committed tt inputs in tests/cases/model_inputs_tt, then two Icarus tests of the RTL, and prints one line a case followed by failures, cases, timeouts_flagged and reset_unknown_outputs. A case that fails is printed and counted, and never replaced.

Every lane that must train is held to three checks. Its trim residual (threshold plus offset against the idle level at the preamp input) must lie within the largest trim step plus the bias that the supply ripple can give a vote of 64 decisions, about 1 mV at tt. Its code must be the centre of the longest run of its own sweep, read from the trace, by the rule of section 7. The code must also be clean, and within one code of its run's centre, in a sweep of the model made by the bench itself with the trained trims and a checker of its own. The cases on the model are listed below.

| Case | Conditions | Must end |
|---|---|---|
| sixteen_lanes_skew | sixteen lanes, skews from -50 to +50 ps, slicer offsets of the inputs' seeds, receive clocks at spread phases | all trained |
| offset_beyond_reach | even slicer offset 30 mV beyond the trim's reach | offset_timeout |
| no_window | victim pulse scaled to zero | window_timeout |
| dead_lane | rx_data stuck at zero | window_timeout |
| start_after_zeros | 2048 cycles of zeros sent before start | first decision at least 24 cycles after tx_idle, trained |
| offset_44mv | offsets of +44 mV (even) and -44 mV (odd) | trained |
| crossing_at_code0_prbs7, _prbs31 | code 0 in the middle of a crossing | trained, errors counted at code 0 |
| wrap_run_prbs7, _prbs31 | a clean run across codes 63 and 0 | trained on the run's twin, codes 63 and 0 clean in the logic's sweep |
| even_run_unequal_edges | an even run whose edge codes fail unequally | trained, on the rounded half-code centre |

The bench judges the logic's code by the folded map of the logic's last sweep, and the independent sweep runs at that sweep's trims. The tt inputs never leave every code clean, so the second sweep is covered by the eye_search test (tests/logic/eye_search_test.sv). It drives eye_search alone with scripted clean maps and error counts, one map for each sweep, and checks its code and whether the second sweep ran in ten cases: twin runs across and beside the wrap, an even run with the fewer errors at either edge, an odd run, two equal runs, a crossing caught in one half only, a second sweep that finds a run, a second sweep that finds no clean code, every code clean and no code clean.

The reset test (tests/logic/reset_test.sh, Icarus with -g2012) holds rst_n low for eight word cycles with every clock running and random received bits, then reads every output bit at every cycle for 64 cycles and reg_rdata at all 256 addresses, and prints reset_unknown_outputs, the count of output bits that were ever x or z.
