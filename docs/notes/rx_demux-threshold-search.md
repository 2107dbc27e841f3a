# rx_demux: threshold search of the 1 mV case

## 1. What failed

The rx_demux bench runs its pattern twice, at full scale and at 1 mV either side of the slicers' own threshold at code 32. At ss and ff the 1 mV run gave 6 word errors at one corner, while the full-scale run had none. The bench found the threshold by bisection of the even slicer alone, in nine transients of 500 ps that each started with uic and read the second decision after start-up.

## 2. Cause

The second decision after uic is not one of steady clocking. With the present slicer at ss, that search gave 0.27 mV, while the same slicer in steady clocking decides about -0.01 mV (even) and 0.11 mV (odd) on average.

The slicer's threshold also moves with its previous decision, which a search from start-up never sees. The table below gives each slicer's threshold after a one and after a zero, in steady clocking at code 32, from the repaired bench.

| Corner | even after a one | even after a zero | odd after a one | odd after a zero |
|---|---|---|---|---|
| tt | -0.01 mV | 0.01 mV | -0.01 mV | 0.01 mV |
| ss | 0.23 mV | -0.25 mV | 0.42 mV | -0.21 mV |
| ff | -0.04 mV | 0.04 mV | -0.04 mV | 0.04 mV |

At ss the threshold rises by 0.48 mV (even) and 0.63 mV (odd) after a one, more than half of the 1 mV overdrive, so the centre must be taken between the two thresholds and not from one decision. The odd slicer was not searched at all, though it decides half of the bits of the 1 mV case.

The 6 word errors were not reproduced. The slicer of that run (6-fin input pair, before the trim was reworked), with the same divider, demux and bench, gave no word error at ss or ff with either search. Its thresholds are listed below.

| Corner | old search | repaired search, centre | even | odd | even shift after a one | odd shift after a one |
|---|---|---|---|---|---|---|
| ss | -0.66 mV | -0.60 mV | -0.57 mV | -0.62 mV | 0.16 mV | 0.35 mV |
| ff | -0.35 mV | -0.47 mV | -0.33 mV | -0.61 mV | 0.00 mV | 0.00 mV |

At ff the odd slicer of that design sat 0.28 mV below the even one, which the old search did not see, so the odd half of the 1 mV case ran with 0.74 mV of overdrive on one side.

## 3. Fix

The search now runs in one transient at zero input with both slicers clocked without pause. The run is stopped 150 ps after each slicer's rising clock to read its decision, and the input of the next cycle is altered 50 ps before the next rising edge of clk, where the pattern's own edges fall. After two settling cycles each step takes four cycles: +2 mV, a test after a one, -2 mV, a test after a zero. Seven steps bisect four intervals of +-1.5 mV (each slicer after a one and after a zero). Both slicers see every test, so a test applies the midpoint of the wider of the two intervals concerned and narrows every interval that contains it. The centre is the mean of the four thresholds. If an interval never leaves an edge of its window, or a conditioning cycle is not decided as driven, the bench withholds its summary figures and the rows fail.

The bench prints each slicer's mean threshold and the shift after a one (threshold_even_mv, threshold_odd_mv, memory_even_mv, memory_odd_mv).

## 4. Run time

The search takes 6.2 ns of simulated time in place of nine runs of 500 ps from uic. The bench also moved from Gear to trapezoidal integration with a step limit of 2 ps in place of 1 ps. On both runs of the old bench at ss, every figure moved by less than 0.05 ps with trapezoidal integration and 2 ps, and by up to 0.6 ps with Gear and 2 ps, against Gear and 1 ps. The table below gives the CPU time of `signoff sim signoff/lane.toml rx_demux` on this machine, which was shared with other runs.

| Corner | old bench | repaired bench |
|---|---|---|
| tt | 5.6 min (in CI) | 3.5 min |
| ss | 4.7 min | 2.7 min |
| ff | 5.0 min | 2.9 min |
