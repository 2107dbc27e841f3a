# rx_preamp: load of the real slicers

## 1. Failure

The preamp's AC testbench first carried 6 fF on each output for both slicers. When the two rx_slicer cells replaced those capacitors, with their clocks held high so that they sat in the latched phase, the operating point came out with outp and outn of each slicer equal at 0.345 V at tt. That is the metastable point of the latch, and an AC run about it describes no state that the slicer holds.

## 2. Cause

At mid trim a slicer is symmetric, and with balanced inputs the latched phase has three operating points. Gmin stepping starts from a symmetric guess and stays on the middle one. A nodeset would select a settled state, but this ngspice rejects a nodeset on a node inside a cell (v(x1.x2.node)), and rx_slicer carries none of its own. A DC offset of up to 60 mV at the pad still left the outputs within 0.3 mV of each other, and an operating point run after a transient that had latched the slicers was searched again from the start.

## 3. Fix

The testbench reads the reset phase (both clocks low, one operating point) from the AC run as before. The latched phase (both clocks high) and the lane's own phase (one slicer latched, one in reset) are read from a transient. The slicers decide on a 10 mV pad offset, the pad returns to balance, and a 10 mV step follows. The step gives the gain, the bandwidth as 0.35 over the 10-90% rise time, and the input capacitance as the charge into the preamp input over 100 ps, less the standing gate leakage. The same step in the reset phase agrees with the AC run within 2.3% on bandwidth and 1.9% on input capacitance at every corner. The testbench stops without figures if a latched slicer has not settled or a slicer in reset is not precharged.

The table below gives the figures of benches/rx_preamp_ac.sp at wire_scale 1. The judged figure is the worst of the three phases.

| Figure | Phase | tt | ss | ff |
|---|---|---|---|---|
| Gain | reset (AC) | 1.724 | 1.599 | 1.897 |
| Gain | latched, lane (step) | 1.721 | 1.599 | 1.892 |
| Bandwidth (GHz) | reset (AC) | 85.7 | 78.0 | 96.9 |
| Bandwidth (GHz) | lane (step) | 60.8 | 57.7 | 63.9 |
| Bandwidth (GHz) | latched (step) | 47.0 | 46.3 | 47.1 |
| Input capacitance (fF) | reset (AC) | 1.99 | 1.83 | 2.20 |
| Input capacitance (fF) | latched (step) | 1.97 | 1.97 | 2.17 |
| Tail headroom (mV) | every phase | 89 | 66 | 109 |

The two latched slicers load each output with about 2.3 fF at tt and the two in reset with about 1.0 fF, taken from the bandwidth with the 1.2 kohm half-circuit load. The 6 fF of the first testbench was therefore pessimistic, and the latched phase is the worst case. The clock phase moves the tail node by less than 0.03 mV, because the slicers load the preamp with gates only.
