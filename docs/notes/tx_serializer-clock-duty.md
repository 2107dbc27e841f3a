# tx_serializer: duty-cycle distortion from the bench clock buffer

## 1. What failed

With tx_clk5 fed through a kit BUFx4, the 1010 pattern at the pad had a duty-cycle distortion of 2.7 ps at tt and 3.8 ps at ss against the 3 ps budget (half the difference of the mean high and low pulse widths).

## 2. Cause

The final 2:1 stage switches on both edges of tx_clk5, so the high time of that clock sets the width of every other bit. The BUFx4 stretched the high time of tx_clk5 at the serializer pin to 102.5 ps at tt and 105.4 ps at ss. The serializer and driver themselves moved the pad widths by less than 1.5 ps at every corner.

## 3. Fix

The bench drives each clock through two equal inverters, whose rise and fall delays cancel. The first inverter of the 5 GHz clock split was briefly widened to compensate the BUFx4 at tt and was returned to 3 fins, because no fixed ratio holds over corners.

The bench first used two INVx3 and now uses two INVx2, the drive of the lane decks. The table below compares both pairs in the same bench on the same serializer. The pin figure is the worst of the three clocks' mean high time against half the period (8, 4 and 2 periods), and the pad figure is half the difference of the mean high and low widths of the 1010 pattern.

| Corner | Pair | Clock distortion at the pins | Pad distortion | Latency |
|---|---|---|---|---|
| tt | two INVx3 | 0.48 ps | 0.34 ps | 762.7 ps |
| tt | two INVx2 | 0.47 ps | 0.30 ps | 763.0 ps |
| ss | two INVx3 | 0.46 ps | 0.92 ps | 780.9 ps |
| ss | two INVx2 | 0.44 ps | 0.87 ps | 781.3 ps |
| ff | two INVx3 | 0.51 ps | 0.19 ps | 752.0 ps |
| ff | two INVx2 | 0.48 ps | 0.20 ps | 752.3 ps |

## 4. Lane decks

The lane decks drove their transmit clocks through BUFx4, straight from the bench sources. The table below gives the mean high time of each transmit clock at the serializer pins in that drive and with the INVx3 pair in its place (16, 8 and 4 periods from 1 ns, serializer as the only load), and the delay from the source's edge midpoint to the pin's rising crossing.

| Corner | Drive | tx_clk5 high | tx_clk2p5 high | tx_clk1p25 high | Source to pin, rising |
|---|---|---|---|---|---|
| tt | BUFx4 | 101.46 ps | 201.46 ps | 401.45 ps | 14.5 ps |
| tt | two INVx3 | 100.52 ps | 200.52 ps | 400.51 ps | 7.6 ps |
| ss | BUFx4 | 102.79 ps | 202.79 ps | 402.79 ps | 17.0 ps |
| ss | two INVx3 | 100.47 ps | 200.47 ps | 400.47 ps | 9.0 ps |
| ff | BUFx4 | 100.85 ps | 200.85 ps | 400.85 ps | 12.8 ps |
| ff | two INVx3 | 100.56 ps | 200.56 ps | 400.56 ps | 6.4 ps |

The clock duty-cycle distortion at the pins (half the difference of high and low time) falls from 2.8 ps to 0.5 ps at ss. In the tx_serializer deck, a BUFx4 on each clock gives 1.35, 3.33 and 0.57 ps at the pad at tt, ss and ff. The INVx3 pair stopped the whole-lane transient at ff, and the lane decks now use the INVx2 pair, as recorded in the note on the clock drive in the lane decks.

The INVx3 pair is 6.4 to 8.0 ps faster than the BUFx4, which also drives the forwarded clock, and the INVx2 pair gives a latency within 0.4 ps of it in the tx_serializer deck. The bench reference instant is the midpoint of the source edge (200 ps), so with the pair every bit leaves the transmitter that much earlier against the forwarded clock, in the model's pulses and in the lane alike. In a model run at ss with the INVx3 pair, the data latency fell from 981 to 971 ps and the pulse peak rose from 237.7 to 239.6 mV. The lanes trained to other codes, and the worst lane's centring error grew from 6.6 to 7.6 ps, so the model's margin went from 0.556 to 0.524 UI. In both runs each lane's margin follows its centring error, which depends on where its code falls among the interpolator's uneven steps at ss.
