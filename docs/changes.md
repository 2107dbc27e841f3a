# Changes from the reference design

## 1. Inductorless clock buffers

The reference design distributes the forwarded clock through LC-tuned buffers. The ASAP7 PDK has no inductor, so each clock (I and Q) is instead carried by a three-stage CML chain with resistive loads (clk_buffer) that drives the spine. The chain costs more current than a tuned buffer for the same swing and has no band-pass filtering of the clock's supply noise, which is why the ripple sensitivity of clk_rx and the chain has its own line in the jitter budget.

## 2. Receiver reference from the supply

The reference design takes the receiver's reference from the pad through an RC low-pass. A long run of equal bits, such as a 4 KB page of zeros (2048 bits, 205 ns on one lane), drags such a reference towards the pad level and closes the eye, and the data carried by the link is neither scrambled nor balanced. rx_term therefore takes the reference from a separate high-value divider of VDDRX with a low-pass that removes the supply ripple. The reference then sits at VDDRX/2, the pad's level while the transmitter is idle, whatever the data does.

The cost is a static error when the two chiplets' supplies differ. The data's mean is (VDDTX + VDDRX)/4, so with the supplies at opposite ends of the 5% band the reference is up to 17.5 mV off the eye's centre, an error that offset calibration with the transmitter idle cannot see. It is charged to the voltage budget of the eye.
