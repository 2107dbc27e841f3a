# tx_serializer: duty-cycle distortion from the bench clock buffer

## 1. What failed

With tx_clk5 fed through a kit BUFx4, the 1010 pattern at the pad had a duty-cycle distortion of 2.7 ps at tt and 3.8 ps at ss against the 3 ps budget (half the difference of the mean high and low pulse widths).

## 2. Cause

The final 2:1 stage switches on both edges of tx_clk5, so the high time of that clock sets the width of every other bit. The BUFx4 stretched the high time of tx_clk5 at the serializer pin to 102.5 ps at tt and 105.4 ps at ss. The serializer and driver themselves moved the pad widths by less than 1.5 ps at every corner.

## 3. Fix

The bench drives each clock through two equal INVx3, whose rise and fall delays cancel. The high time at the pin is then 100.6 ps at tt, 100.9 ps at ss and 100.6 ps at ff, and the pad distortion is 0.4, 1.2 and 0.3 ps. The lane deck still drives its transmit clocks through BUFx4, which is listed in signoff/pending. The first inverter of the 5 GHz clock split was briefly widened to compensate the BUFx4 at tt and was returned to 3 fins, because no fixed ratio holds over corners.
