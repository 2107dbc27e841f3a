# Lane: operating point of the whole lane

## 1. Failure

The operating point of the data-path and clock-path decks failed. Gmin stepping and source stepping both ended with NaN node voltages, and the transient stopped at its first time point ("trouble with node xpkg.mid").

## 2. Cause

Each block found its operating point alone. Together, two things stopped Newton: nodes held only by off devices and capacitors (the transmit pads of the forwarded clock before the channel, the other lanes' interpolator inputs), and the slicers of a quiet lane, whose inputs were exactly balanced with their clock high, so the StrongARM latch started at its metastable point.

## 3. Fix

Every lane deck sets `.option rshunt=1e7`, 10 Mohm from each node to ground, which draws at most 70 nA a node and moves the bias block's microampere reference by about 1%. 1 Gohm was enough at tt and ss, but the whole lane at ff needed 10 Mohm. The first clock-path deck also held its quiet data pad 20 mV above the reference, so that no slicer started balanced. The clock-path operating point now leaves the data path out, because the slicers load the lane clock only through gate capacitance.

The whole lane at ff still failed now and then, depending on the run's stop time, because the SR latches behind the StrongARM slicers are bistable while their clock is low and the operating point started them at their metastable balance. A `.nodeset` that starts each slicer's q low and qb high made it converge at ff, but the whole lane at tt then failed in the same way, even with nodesets for every node taken from the block runs. The whole lane therefore does without an operating point of its own. Two small decks find the operating points of its halves: lane_data_op.sp (transmitter, channel and receiver data path, with bench clocks at the slicers and the slicer nodesets) and lane_clock_op.sp (forwarded clock drivers, clock channels, shared clock path and lane clock). Both keep the 10 Mohm shunts. Their node voltages, written by `wrnodev`, are the lane's initial conditions, and its transient starts from them with uic. The clock path's value is taken where both decks hold a node.

The shunts have since been removed from every lane deck. The clock-path deck converged at tt, ss and ff without them, and was left as it was. The data-path deck holds both slicers in precharge and tries three gmin stepping factors in turn (the note on the lane's data-path operating point without rshunt).

## 4. Supply start-up

Started from node voltages alone, the package inductor carried no current at the first time point, so the die supply dipped about 30 mV below its operating point and took about half a nanosecond to recover. Each operating-point deck prints the current it draws from the receiver supply, and the lane deck starts the package inductor with the sum of the two (`alter @l.xpkg.lpkg[ic]`). The die supply then starts within about 3 mV of its operating point, and the package adds no settling time to the run.
