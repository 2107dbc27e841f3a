# Model inputs: run time of the clock path

## 1. Failure

The first clock deck stepped the interpolator code in one transient of the whole forwarded clock path, from the bench clock through the clock drivers, both clock channels, clk_rx, the chains, the spines with the other lanes' loads, the lane clock and the lane's data path as load. At tt it cost 88 CPU seconds for 2 ns, about 44 CPU seconds a nanosecond, so the 64 codes alone (about 26 ns) would have cost about 20 CPU minutes a corner against the model bench's 8.

## 2. Cause

Short timed runs at tt put the cost in the transistors rather than in the channel ladders. The whole path with only the slicers, divider and demux latch as clock load cost about 21 CPU seconds a nanosecond, and the lane clock with the same loads, driven from sources, about 11. The interpolator with its decoder is about 500 transistors, most of the lane clock, and every one is evaluated at every time point whether it switches or not.

## 3. Fix

The clock path is timed in two runs. The whole path runs 1.8 ns at code 0 (model_clock_path) and gives the far-tap phase against the bench clock, the far taps' settled waveforms and the upstream supply sensitivity. The lane clock then steps through every code with its real loads (model_clock), driven by the captured far-tap period through 150 ohm. The sampling instant of each code is the far-tap phase of the whole run plus the delay from the interpolator's input pins to the slicer clock in the stepping run, so the source resistance does not enter the result. The code-dependent load that the lane's own interpolator puts on the spine is seen only through that 150 ohm.

The captured period was first written as a PWL source with a point every 2 ps. Each point is a breakpoint, and the transient averaged 0.44 ps a step. The period is now written as its mean and eleven harmonics as sine sources (seven left 6 mV of error at ff), with a step that holds each node at its mean until the clock starts, so the converter's coupling capacitors start balanced.
