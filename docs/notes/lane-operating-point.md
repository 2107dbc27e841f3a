# Lane: operating point of the whole lane

## 1. Failure

The operating point of the data-path and clock-path decks failed. Gmin stepping and source stepping both ended with NaN node voltages, and the transient stopped at its first time point ("trouble with node xpkg.mid").

## 2. Cause

Each block found its operating point alone. Together, two things stopped Newton: nodes held only by off devices and capacitors (the transmit pads of the forwarded clock before the channel, the other lanes' interpolator inputs), and the slicers of a quiet lane, whose inputs were exactly balanced with their clock high, so the StrongARM latch started at its metastable point.

## 3. Fix

Every lane deck sets `.option rshunt=1e7`, 10 Mohm from each node to ground, which draws at most 70 nA a node and moves the bias block's microampere reference by about 1%. 1 Gohm was enough at tt and ss, but the whole lane at ff needed 10 Mohm. In the clock-path deck the quiet data pad is held 20 mV above the reference, and the slicers that load the interpolator runs get a 20 mV input, so no latch starts balanced.

The whole lane at ff still failed now and then, depending on the run's stop time, because the SR latches behind the StrongARM slicers are bistable while their clock is low and the operating point started them at their metastable balance. A `.nodeset` that starts each slicer's q low and qb high made it converge at ff, but the whole lane at tt then failed in the same way, even with nodesets for every node taken from the block runs. The block decks keep the 10 Mohm shunts and the slicer nodesets, and the whole lane now starts its transient (uic) from the block runs' operating points written by `wrnodev`, so it needs no operating point of its own. The package inductor starts without its current and rings for a few nanoseconds, which the 60 settling bits cover.
