# rx_preamp: tail headroom at vdd/2 input common mode

## 1. Failure

A tail of nmos_lvt driven straight from nbias runs at 25 uA per fin, where the model reports a saturation voltage of 0.25 V at tt and 0.30 V at ss. With the input common mode at 0.33 V at ss, the tail node cannot sit that high, so such a tail is in triode at every corner.

## 2. Cause

The pad and the reference both sit at vdd/2, and the headroom left for the tail is vdd/2 less the input pair's gate-source voltage.

## 3. Fix

The preamp mirrors 25 uA from nbias into a local 42-fin diode and a 168-fin tail (100 uA, 0.6 uA per fin), where the saturation voltage is about 0.09 V at ss. The 64-fin SLVT input pair runs in weak inversion, which holds its gate-source voltage near 0.18 V at ss. The output common mode is set by the 2.4 kohm loads and the differential gain by a 4.8 kohm shunt between the outputs.

The table below gives the tail headroom (tail node less the model's saturation voltage) from benches/rx_preamp_ac.sp with the inputs balanced.

| Corner | Tail headroom (mV) |
|---|---|
| tt | 89  |
| ss | 66  |
| ff | 109 |

When the pad is at its low DC level (vdd/2 less 175 mV) the whole tail current flows in the reference side and the tail node falls. A scratch run of the same deck at that level gave 63 mV at tt and 34 mV at ss, with the tail current within 4% of its balanced value, so the tail stays in saturation.
