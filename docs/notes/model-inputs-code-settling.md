# Model inputs: interpolator settling after a code change

## 1. Failure

With one clock period at each code, the phase table disagreed with the same codes held for four periods by up to 5.5 ps at tt (codes 8, 24, 40 and 56), and single steps ranged from -0.7 to 8.7 ps. The odd slicer's edge, about 50 ps after the code change, still showed the previous code.

## 2. Cause

After a code change the lane clock moves within about 60 ps but takes about 300 ps to settle, and longer at the quadrant boundaries (codes 16, 32, 48 and 0), where the edge 195 ps after the change was still 21 ps away from its final place and the one 375 ps after it 0.3 ps. The first edge after a change is therefore a mix of two codes.

## 3. Fix

The stepping run holds each code for two periods and each quadrant-boundary code for five, and judges the last even and odd edges before the next change, about 350 and 250 ps after it. At ss three periods were not enough at the quadrant boundaries, where the third edge still moved by about 1 ps a period, and the return to code 0 after the whole sweep came back 2.2 ps early. Every window is lengthened by the phase advance of its code change, so the judged edges keep their place in the window. This costs about 13 ns more transient than one period a code, which is most of the model inputs' excess over their CPU budget.
