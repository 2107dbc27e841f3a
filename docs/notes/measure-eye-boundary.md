# measure: eyes that cross a bit boundary

## 1. Failure

The first eye search treated the opening as periodic in the sampling phase at a fixed bit offset, so that a span running past the end of the UI wrapped to phase 0 of the same offset. An eye whose open span straddled the bit boundary was cut there, and its width and centre came out wrong.

## 2. Cause

At phase 0, a given offset compares each sample with the label of the bit before the one that the span belongs to, so the opening there is unrelated to the span being followed.

## 3. Fix

Phase UI + x at offset o samples the same instants, against the same labels, as phase x at offset o + 1. The openings are laid out on one line of phases from offset -max-1 to max+1, the best phase is taken inside the searched offsets, and the open span is followed along the line in both directions. The centre is then given as a phase in [0, UI) with the offset that goes with it. The unit test eye_across_the_bit_boundary places the edges 60 ps into the expected bit and checks a 0.9 UI eye centred 30 ps into the next bit.
