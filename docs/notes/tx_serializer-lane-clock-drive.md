# tx_serializer: transmit clock drive in the lane decks

## 1. What failed

The lane decks drove the transmit clocks through BUFx4, whose duty-cycle distortion at the serializer pins is 2.8 ps at ss. The two equal INVx3 of the tx_serializer deck hold it to 0.5 ps, so the same pair was put into the lane's clock section (benches/lane_bench.sp) and the model's pulse deck. At ff the lane bench then failed in each of the first four forms below.

## 2. Attempts

Attempts 1 to 5 were at ff with codes 38, 31 and 31, which the model had chosen with the INVx3 pair in its pulse deck. Attempt 6 ran the whole lane bench, model included.

| Attempt | Change | Result |
|---|---|---|
| 1 | INVx3 pair straight from the bench sources | the data path operating point (benches/lane_data_op.sp) failed: gmin and source stepping both failed |
| 2 | 100 ohm from each source to its pair, as in the tx_serializer deck | both operating points converged by gmin stepping, at tt, ss and ff; the transient stopped at 0.51 ns with a time step too small at the resistor's node |
| 3 | no resistor, a nodeset on the pair's nodes at their levels before the first edge | both operating points converged, at tt, ss and ff; the transient stopped at 18.2 ns with a time step too small at the node between the two INVx3 |
| 4 | as 3, with 0.15 fF wire loads on the middle nodes, or on the middle nodes and the clock pins | the transient stopped at 5.2 ns and at 7.9 ns, at the same node |
| 5 | as 3 with two INVx2 in place of the INVx3 | at ff with wire loads doubled the lane ran through (256 bits, no error, eye 218.3 mV by 0.946 UI) |
| 6 | two INVx2, nodeset on the middle nodes only, in both lane decks | the lane bench ran through at tt, ss and ff |

## 3. Cause

Not found for the INVx3 pair. The lane's transient runs with a 4 ps step ceiling, and a larger ceiling already stopped the start-up at ff at tx_clk5 with the BUFx4. The INVx3 pair switches its middle node with 18 fins into 18 fins, where the BUFx4 switches its inner node with 4 fins into 24, so the pair's middle node has much faster edges. The INVx2 pair switches 12 fins into 12.

## 4. Fix

Both lane decks drive each transmit clock through two INVx2 straight from the bench source, with a nodeset holding the middle node at VDDTX. The data path operating point then converges by source stepping at tt and ff and by gmin stepping at ss. In the tx_serializer deck the INVx2 pair gives 0.47, 0.44 and 0.48 ps of clock duty-cycle distortion at the pins and 0.30, 0.87 and 0.20 ps at the pad at tt, ss and ff.

The table below gives the lane bench with the INVx2 pair beside the BUFx4 drive, on the same circuits and normal wires. The codes are the ones the logic found on the model.

| Figure | tt, BUFx4 | tt, INVx2 | ss, BUFx4 | ss, INVx2 | ff, BUFx4 | ff, INVx2 |
|---|---|---|---|---|---|---|
| Codes (interpolator, trim even, trim odd) | 35, 31, 31 | 33, 31, 31 | 30, 32, 31 | 28, 32, 31 | 40, 31, 31 | 38, 31, 31 |
| Bit errors, bits compared | 0, 264 | 0, 264 | 0, 256 | 0, 256 | 0, 264 | 0, 264 |
| Eye height at the preamp output | 211.9 mV | 207.3 mV | 210.7 mV | 209.7 mV | 226.4 mV | 224.8 mV |
| Eye width at the preamp output | 0.926 UI | 0.936 UI | 0.769 UI | 0.767 UI | 0.951 UI | 0.946 UI |
| Eye width at the slicers' thresholds | 0.909 UI | 0.927 UI | 0.746 UI | 0.752 UI | 0.938 UI | 0.940 UI |
| Centring error | 0.048 UI | 0.039 UI | 0.022 UI | 0.038 UI | 0.022 UI | 0.049 UI |
| Model error on eye height | 11.6% | 13.5% | 11.7% | 12.6% | 11.5% | 11.1% |
| Energy | 0.591 pJ/bit | 0.590 pJ/bit | 0.477 pJ/bit | 0.481 pJ/bit | 0.751 pJ/bit | 0.750 pJ/bit |

At tt with wire loads doubled the INVx2 pair gave codes 24, 31 and 31, no error in 256 bits, an eye of 212.7 mV by 0.925 UI (0.920 UI at the slicers' thresholds), a centring error of 0.027 UI and 0.599 pJ/bit, against 214.7 mV by 0.849 UI and 0.088 UI of centring error with the BUFx4.

## 5. Training at ff

With the INVx2 pair the model's worst lane at ff (lane 14, skew +43 ps) trained to code 5, on the crossing, and the model's margin fell to -0.035 UI. At ff the crossing is closed for less than one interpolator step, and a sweep of the victim at the same skew showed a single failing code at each crossing (codes 5 and 37). For lane 14 one crossing fell between two codes, so the longest clean run held 63 codes and its centre was the crossing that the sweep had not seen. The bits move about 7 ps against the forwarded clock with the new drive, which moved that crossing between codes. An eye search that counts code c as clean only when c + 32 is clean too trains lane 14 to code 21 on the same model inputs, with a margin of 0.840 UI, so the fix belongs in the training logic and not in the clock drive.
