# Model inputs: victim pulse run with the supplies apart

## 1. Failure

The model bench with VDDTX at 0.735 V and VDDRX at 0.665 V (`LANE_VDDTX=0.735 LANE_VDDRX=0.665`, tt) stopped in the victim pulse run (model_pulses). The transient's operating point was not found: dynamic and true gmin stepping failed, then source stepping, and the pseudo-transient that ngspice tries last stopped with "Transient op failed, timestep too small". ngspice still wrote the waveforms but returned a non-zero code, so the script failed as it must. The same deck with the supplies the other way round, and every other block deck in both cases, converged.

## 2. Cause

The victim pulse deck holds the whole transmitter lane (serializer latches, driver, pads), the channel and the receive termination, and even with equal supplies its operating point is reached only by source stepping. With VDDTX above VDDRX that step fails too. The last resort, a pseudo-transient from rest, runs by default with a 100 ns step for 10 us, which these nodes cannot follow.

## 3. Fix

The deck sets the pseudo-transient to a 10 ps step over 2 ns (`optran 1 1 1 10p 2n 0`) ahead of the transient. It only acts where the first three methods fail, so runs with equal supplies are unchanged. In the failing case it took the deck to the end in 40 CPU seconds, and the reference started at 0.3318 V and stayed within 0.4 mV of it over the run, so the reference divider was settled at the start as the zero level needs.
