# tx_serializer: operating point and run time

## 1. What failed

The first cut of tx_serializer retimed each mux with kit cells (two DFFLQNx1 and one DHLx1 a mux, fourteen flops and seven latches in all). With the bench's kit buffers in front of it, the operating point did not converge (dynamic gmin, true gmin and source stepping all failed with NaN node voltages), and with uic the first nanosecond had not finished after five minutes.

After the flops were replaced, the bench still stalled. A 500 ps run of serializer and driver took 1 400 Newton iterations with ideal sources, 1 500 with the kit BUFx4 clock buffers, and 14 800 once eight BUFx4 data buffers with static inputs were added. A BUFx2 fed straight from an ideal source also failed the initial transient point on its own.

## 2. Cause

The kit cells are extracted views with a resistor and capacitor network around every device, and each Newton iteration evaluates every BSIM-CMG device in them. Why a BUFx cell with a static input converges so poorly was not found. INVx1 and INVx2 in the same place cost nothing extra.

## 3. Fix

Each mux now uses three static C2MOS latches of its own (ten devices each), one on the first bit and two on the second, so the kit flops are gone and the latency drops by half a clock period per stage. The bench drives every kit cell through 100 ohm, keeps BUFx4 on the three clocks, sends data and idle through an INVx1 and INVx2 pair, and starts the transient with uic.
