# tx_serializer: INVx3 clock drive in the lane decks

## 1. What failed

The lane decks drive the transmit clocks through BUFx4, whose duty-cycle distortion at the serializer pins is 2.8 ps at ss. The two equal INVx3 of the tx_serializer deck hold it to 0.5 ps, so the same pair was put into the lane's clock section (benches/lane_bench.sp) and the model's pulse deck. At ff the lane bench then failed in each of the first four forms below, so the lane decks still use BUFx4.

## 2. Attempts

All runs were at ff with codes 38, 31 and 31, which the model had chosen with the INVx3 pair in its pulse deck.

| Attempt | Change | Result |
|---|---|---|
| 1 | pair straight from the bench sources | the data path operating point (benches/lane_data_op.sp) failed: gmin and source stepping both failed |
| 2 | 100 ohm from each source to its pair, as in the tx_serializer deck | both operating points converged by gmin stepping, at tt, ss and ff; the transient stopped at 0.51 ns with a time step too small at the resistor's node |
| 3 | no resistor, a nodeset on the pair's nodes at their levels before the first edge | both operating points converged, at tt, ss and ff; the transient stopped at 18.2 ns with a time step too small at the node between the two INVx3 |
| 4 | as 3, with 0.15 fF wire loads on the middle nodes, or on the middle nodes and the clock pins | the transient stopped at 5.2 ns and at 7.9 ns, at the same node |
| 5 | as 3 with two INVx2 in place of the INVx3 | at ff with wire loads doubled the lane ran through (256 bits, no error, eye 218.3 mV by 0.946 UI); ff itself was not run |

With the BUFx4 the data path operating point converges at ff only by source stepping, after both gmin methods have failed, and the transient runs through.

## 3. Cause

Not found. The lane's transient runs with a 4 ps step ceiling, and a larger ceiling already stopped the start-up at ff at tx_clk5 with the BUFx4. The pair switches its middle node with 18 fins into 18 fins, where the BUFx4 switches its inner node with 4 fins into 24, so the pair's middle node has much faster edges.

## 4. What remains

Two INVx2 hold the high time of tx_clk5 at the serializer pin to 100.46 ps at ss (0.45 ps of clock duty-cycle distortion, against 0.47 ps with the INVx3 pair), and they ran through the one whole-lane transient tried. The pair of INVx2, with the nodeset, still has to run the lane at tt, ss and ff and the tx_serializer deck at every corner before it replaces the BUFx4. The model's pulse deck ran with the INVx3 pair and the nodeset at tt, ss and ff.
