# rx_slicer: trim loaded with the code and its complement

## 1. Failure

The first trim switched capacitors only on xn and held a fixed 31 units on xp. The total load of the two integrating nodes then moved with the code, so the trim was not linear: at tt the threshold at the slicer input ran from -82 mV at code 0 to +225 mV at code 63, and the steps above code 32 were far above 3 mV at the preamp input.

## 2. Fix

xp now carries the code and xn its complement, with one fixed unit on xn, so the two nodes always carry 64 units between them and code 32 balances them. The bank is written once as a cell (rx_slicer_trim) with its weight as a parameter, instantiated for each bit and side.

Each code step now moves a whole unit from one node to the other, which doubles the load change of a step. One unit cannot be made smaller than one wire load of 0.15 fF with its junctions, and with such units the step came to about 4.5 mV at the preamp input. The final cell therefore switches a series capacitor: the unit is 0.3 fF from the node to a net that a PMOS ties to vdd while the bit is high, and that floats when the bit is low. The switch changes the load only from the full capacitor to the capacitor in series with the floating net's own wire load and junctions.

## 3. Design attempts

Each attempt below was measured with the offset deck (benches/offset.sp) without mismatch, as thresholds referred to the preamp input. "Up" and "down" are the reach from code 32 to codes 63 and 0, and the carry step is the step from code 31 to code 32. Attempts 1 to 3 read the first decision after the operating point. From attempt 4 on the second decision at 5 GHz is read, because the first follows a complete precharge that the slicer never gets in operation (with the final sizes at ss the first decision gave 75.4 mV up and 88.3 mV down, the second 57.4 and 65.1, and the third 58.2 and 64.3).

The table below lists what each attempt changed and what it gave.

| No. | Change | Result |
|---|---|---|
| 1 | Complement bank of PMOS-switched unit capacitors (0.02 fF and one wire load a unit). The switch gates of xn sat on the code pins, those of xp on 1-fin inverters inside the slicer. | tt: code 32 sat 6.6 mV off, and the steps were 0 mV from code 31 to 32 and 5.3 mV from 32 to 33. The node's edge couples into the switch gates, and the two sides' gates had different drivers. |
| 2 | Every cell drives its own switch gate from a local inverter of its own weight. | Code 32 within 0.1 mV at tt, ss and ff, but a step of 4.8 to 5.1 mV across the carry and a reach beyond the 140 mV bisection window each way. |
| 3 | 64, then 80 units on each node that never switch, to dilute the step. | With 80 units the reach was 51.0 mV up and 56.3 mV down at ss, 55.1 and 61.8 mV at tt, 53.2 and 59.6 mV at ff, with end steps of at most 2.75 mV. At 5 GHz the slicer no longer worked: the rx_slicer design bench and the rx_demux bench at tt saw no output change, because the three times larger nodes could not be precharged and decided in 100 ps. |
| 4 | Series capacitor of 0.2 fF to a net grounded by an NMOS while connected. | ss 55.7 mV up and 62.5 mV down (carry step 1.59 mV), tt 79.7 and 104.7 mV, ff 77.2 and 102.9 mV. The floating net of an idle cell was pulled below vss by the falling node and turned its own switch on. |
| 5 | The same with a PMOS to vdd, so the idle net stays between vdd and about vdd/2. | ss 52.2 and 58.2 mV (carry step 1.53 mV), tt 76.3 and 96.9 mV (carry step 2.03 mV, mean step of the lower half 3.03 mV), ff 75.4 and 96.9 mV. |
| 6 | Input pair of 16 fins in place of 6, so that it runs at lower overdrive. | The trim became linear (tt 37.6 and 40.2 mV, all measured steps 1.2 to 1.3 mV) but weak (ss 28.2 and 30.7 mV). With 0.3 or 0.34 fF units on it the slicer could not decide within the 100 ps clock phase at ss. |
| 7 | Input pair and tail of 16 fins, precharge devices of 10 fins, 0.3 fF units (final). | ss 57.4 and 65.1 mV (carry step 1.78 mV), tt 82.3 and 111.5 mV (carry step 2.09 mV, mean step of the lower half 3.49 mV). The slicer decides within about 70 ps of the clock edge at ss. |

## 4. Open limit

The trim reach of at least 45 mV each way holds at every corner and seed with the final sizes (least reach 56.7 mV at ss in the offset bench), but the step cannot be held between 1.6 and 3 mV at every corner at once. At the slicer's own input the trim is linear: the rx_slicer design bench at tt gives -104.3, -3.2, 0.0, 3.2 and 101.0 mV at codes 0, 31, 32, 33 and 63. Referred to the preamp input it is not, for two reasons. The trim is about 1.4 times stronger at tt and ff than at ss, because the preamp's output common mode (the slicer's input) is lowest at ss, where the preamp's gain is also least. Near codes 0 and 63 the preamp's gain falls, because its input pair runs in weak inversion and its output flattens near +120 and -110 mV, so the steps at the preamp input grow toward the ends of the code range. At tt and ff the threshold at code 0 of some seeds lies beyond the preamp's output range altogether, more than 130 mV below that at code 32.

A reach sized for about 50 mV at ss therefore puts the end steps at tt and ff above 3 mV, and a trim weak enough to keep them below 3 mV leaves the steps near code 32 at ss below 1.6 mV and the reach short of 45 mV. The step across the major carry (code 31 to 32) also falls to about 1 mV at some seeds. Over 16 seeds the offset bench gave a least step of 1.24 mV at tt, 0.94 mV at ss and 0.98 mV at ff, all across that carry, and a largest mean step of 2.31 mV at ss and at least 4.06 mV at tt and ff, where the threshold at code 0 of eight slicers lay beyond the bisection window. The offset bench prints the largest and the least step it measures (step_max_mv, step_min_mv), and the number of thresholds at codes 0 and 63 that lay beyond its bisection window (reach_beyond_window).
