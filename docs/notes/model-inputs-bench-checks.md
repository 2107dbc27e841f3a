# Model inputs: idle level and slicer probe

## 1. Failures

The idle level was first taken from an operating point run after the victim's transient and the AC run, with tx_idle raised by alter. It gave (pad - ref) = -29 mV at tt, while the same deck with only that operating point gives 0.01 mV.

The first slicer probe was a square wave at the pad with a half period of 204.2 ps, against sampling edges about 200 ps apart. Its crossings came near the even slicer's edges only, about 100 ps away from the odd slicer's, and even there they clustered, so the decisions left a gap of 11.5 ps around the sampling instant.

## 2. Causes

The operating point after the transient was not found again; the cause was not traced further. The probe's crossings were one a clock period, so they could only pass one of the two slicers' edges, and its drift against the stepping run's edges, which come 3.125 ps later at each code, was only about 1 ps an edge in places and 4 ps in others.

## 3. Fixes

The deck takes the idle operating point first, sets tx_idle back to zero and then runs the transient. The probe is now an alternating pattern at about the bit rate (half period 101.23 ps), so each even and odd edge has a crossing near it, and its phase is set from the schedule so that the crossings pass from about 40 ps ahead of the first swept edge to about 80 ps behind it, 0.9 ps an edge. At tt this gave 342 decisions with none misplaced and sampling instants of 11.7 ps (even) and 12.1 ps (odd) after the clock edge.
