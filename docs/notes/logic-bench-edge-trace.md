# Logic bench: edge count of code 63

## 1. Failure

On the synthetic model inputs the sixteen-lane case failed with "lane 1: code 12 is not the centre 13 of the logic's longest run". The lane's even run 0 to 25 had code 63 as its low edge and code 26 as its high edge.

## 2. Cause

The trainer records a trace point only when pi_code changes. The sweep ends at code 63, so the low edge's second count at code 63 left no point of its own, and the sweep's point for code 63 carried it. The bench read the next two points (code 26, then the final code) as the two edge counts, saw 0 errors at the high edge and rounded up. The logic had compared 12 errors at code 63 with 15 at code 26 and rounded down, as it should.

## 3. Fix

The bench works out the edge codes of the folded longest run from the sweep and, when the low edge is code 63, takes its count from the sweep's last point. The case now passes on the synthetic and on the tt inputs.
