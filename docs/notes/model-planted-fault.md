# model: planted circuit fault

## 1. Fault

The model bench's planted fault (tests/faults/term_pullup_value.patch) gives the data pad's pull-up termination in rx_term 200 ohm in place of 100 ohm. The termination's Thevenin level then falls from vdd/2 to vdd/3, and with the transmitter idle the pad sits more than 100 mV below the reference. Offset calibration runs at tx_idle and must trim both slicers onto that level, which lies beyond the trim's threshold at code 0 at every corner. Every lane therefore ends its search on code 0 with its time-out flag, and trained_lanes reads 0 against 16. The faults check plants the patch in a copy of the project and reruns the model bench at tt, ss and ff.

The figures below come from the model bench (`signoff sim signoff/lane.toml model --corner C --at wire_scale=1`) on a patched copy, beside the unpatched bench at tt. Thresholds and levels are pad against reference.

| Figure | tt, clean | tt, fault | ss, fault | ff, fault |
|---|---|---|---|---|
| Pad at tx_idle (idle_mv) | 0.01 mV | -116.5 mV | -110.6 mV | -122.3 mV |
| Threshold at code 0 without mismatch | -111.4 mV | -111.4 mV | -66.7 mV | -104.5 mV |
| Lanes trained with no time-out (trained_lanes) | 16 | 0 | 0 | 0 |
| Timing margin (margin_ui) | 0.793 UI | 0.265 UI | 0.461 UI | 0.614 UI |

The idle level lies beyond code 0 by only 5 mV at tt, but by 44 mV at ss, so the catch does not rest on the lanes' offsets of a few mV. The timing margin stays above its limit of 0.25 UI at every corner, so timing_margin can't catch this fault.

A pull-up of 150 ohm was tried first. The pad idled at -69.9 mV at tt and at -66.3 mV at ss, 0.4 mV inside the threshold at code 0 there (-66.7 mV). All sixteen lanes still timed out at ss, but a catch that close could be lost to a small change of the trim's reach, and at tt the lanes trained and the margin fell only to 0.305 UI.

## 2. Trim slips

A slip in the rx_slicer trim bank, such as a complement bit wired to its true bit or a cell at the wrong binary weight, can't be caught by a row of the model bench. The model takes the trim transfer at codes 0, 31, 32 and 63 only (benches/offset.sh --model-inputs) and interpolates between them. The offset script bisects each threshold within a window: code 32 within 0.3 ± 40 mV without mismatch and 0 ± 10 mV for the mismatch seeds, code 31 within 8 mV of code 32, and codes 0 and 63 at least 20 mV from code 32. offset_figures stops when a threshold lies outside its window, and signoff counts a bench that stops as no catch.

Each trim cell adds its weight to xp while its bit is high and to xn while it is low. The step from code 31 to code 32 is therefore the span of the MSB against that of the five lower bits, and codes 0 and 63 lie below and above code 32 by those two spans. A slip that keeps code 31 within 8 mV of code 32 keeps the reach about equal both ways and above 20 mV, and the binary search of offset calibration then ends no further from the lane's offset than half the largest gap of the model's transfer, about 4 mV. A slip that breaks that balance moves code 31 or code 32 out of its window and stops the bench.

With Xtn4 gated by trim4 in place of trimb4 (the offset script alone on the unpatched tt netlist with that line changed), code 32 without mismatch moved to 18.4 mV and code 31 stayed at the edge of its window, and every seed's code 32 stayed at the edge of its 10 mV window. offset_figures stopped with "a threshold of seed 1 even lay outside its bisection window".

## 3. Transmit driver

A pull-up switch of 92 fins in place of 920 in the tx_driver output leg was tried before the termination. At tt it took the margin from 0.793 to 0.114 UI. tx_driver also drives the forwarded clock pairs, however, and the far spine tap's latency grew from 168 to 574 ps at tt. At ss the whole clock run gave fewer than three rising edges of the lane clock in its window, so the model's inputs stopped, which is no catch.

## 4. Run time

The fault's row holds every corner, so the faults check runs the model bench three times. On the shared machine the patched runs took 12.1, 11.4 and 12.0 CPU minutes at tt, ss and ff (user time of signoff sim at one corner each).
