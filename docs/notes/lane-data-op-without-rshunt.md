# lane: data-path operating point without rshunt

## 1. Failure

With `.option rshunt=1e7` removed, the data-path operating point of the lane (benches/lane_data_op.sp) still converged at tt and ff, but not at ss. Dynamic gmin stepping, true gmin stepping and source stepping failed, and ngspice's fallback, a transient operating point with its default 100 ns steps, stopped after 393 CPU s with a time step too small at the package node (xpkg.mid). The clock-path deck (lane_clock_op.sp) converged at tt, ss and ff without rshunt, and drew 0.07 to 0.83 mA less than with it, which is what about a thousand shunts at 70 nA each add.

## 2. Cause

Each half of the data path converges alone under the same failing conditions: the transmitter, channel and terminations with a termination in place of the receiver, and the receiver with its pad driven from 50 ohm. Only the whole fails, and not in one place. The singular-matrix warnings name different nodes from run to run (the kit buffers' inputs, the transistors' internal drain and thermal nodes, the block meters), and a change of one trim code or of the gmin stepping factor turns a converging case into a failing one and back. The data path holds many bistable states: the serializer's and the demultiplexer's latches, the divider (held in reset at DC), the SR latches behind the slicers, and, in the deck as it was, the odd slicer itself, whose bench clock was high at DC, so its StrongARM evaluated as a latch resting near its metastable balance. Newton's path through so many folds depends on small details, and the shunts had smoothed it. Nodesets on every node from a tt solution made ss converge in 0.55 CPU s, but any one group of them (transmitter, receiver, channel or the rest) did not.

## 3. Fix

Both slicers are held in precharge during the operating point (their bench clocks are low at DC), and lane.sh tries the gmin stepping factors 10, 6 and 2 in turn and takes the first that converges. ngspice's transient fallback is cut to two steps, and an attempt that reached it counts as failed, so a failed attempt costs under a minute. The lane transient starts from the clock path's values at the slicer clocks, as before, so the precharged data-path state only sets where its first cycle begins.

The table below lists the ten cases tried on run folders of this release (tt, ss and ff with the codes 28, 32 and 31, each with doubled wire loads too, ss with codes 10, 20 and 45, ff with 50, 40 and 25, and tt with the supplies pulled apart both ways). A case counts as converged if Newton, gmin stepping or source stepping ended it.

| Slicer clocks at DC | Gmin stepping factor | Converged | Failed |
|---|---|---|---|
| one slicer evaluating | 10 | tt, ff | ss |
| one slicer evaluating | 2 | tt, ss | ff |
| one slicer evaluating | 6 | all but one | tt at 0.665 V transmit and 0.735 V receive supply |
| both precharged | 10 | all but one | ss with codes 20 and 45 |
| both precharged | 6 | all but one | ff with codes 40 and 25 |
| both precharged | 2 | ss with codes 20 and 45 (the only case run) | |

Every case converged with the precharged slicers and one of the three factors. The deck as committed, with the transient fallback cut, converged in the same nine cases at factor 10 and in the tenth at 6, at 26 to 53 CPU s an attempt. The ss lane bench with the model's codes (28, 32 and 31) needed 6 as well. The operating points differ between factors only in which state the bistable nodes took (the supply current at tt was 12.35 mA after gmin stepping and 15.34 mA after source stepping, with the transmitter's output, the divider and the demultiplexer in other states), and the lane settles for 35 bits before any is compared.
