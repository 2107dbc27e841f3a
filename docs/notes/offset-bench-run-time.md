# offset: bench run time

## 1. Cost of a decision

The offset bench takes 22 to 29 CPU minutes a corner, against 4 planned, so three corners overrun the CI budget of 200 CPU minutes. Each seed takes 49 decisions: 6 for the code search and 43 for the bisections at the code found and at codes 32, 0, 63 and 31. Every decision is a transient of its own that starts from an operating point.

One decision costs about 2000 Newton iterations. The operating point takes 1361 of them (gmin stepping, because the first Newton attempt from zero does not converge), and the 360 ps transient takes 639 (213 timepoints, held by the 2 ps step limit). Matrix load takes over 90% of the time. On the shared machine, seed 1 at tt took 115.6 CPU s, or 2.36 CPU s a decision.

## 2. One transient a seed

The attempt that was measured at full corners runs one transient a seed from one operating point. The slicers are clocked at 5 GHz throughout, and one decision is read every cycle, 155 ps after its rising edge. The transient is paused at each read with stop, the trim codes and the input of the next decision are altered, and the run is resumed. The alter falls 45 ps before the next rising edge. A 10 mV step at the pad reaches 0.1% of its final value at the preamp output within 27 ps at tt. The first decision of each bisection stage gets one extra cycle. ngspice reports every pause as an interrupted simulation, so the script must accept an interruption only where the log also holds a met stop condition.

The table below lists the runs of seed 1 at tt (CPU seconds for the whole seed).

| No. | Change | Result |
|---|---|---|
| 0 | One transient from an operating point per decision (the bench as it stands) | 115.6 CPU s |
| 1 | One transient a seed, one decision a cycle, no extra cycle after a code change | 25.6 CPU s. The code 31 thresholds moved by 0.25 mV (even) and 0.83 mV (odd). |
| 2 | As 1, with one extra cycle after every code change | 36.7 CPU s. All 12 thresholds equal to run 0. |
| 3 | As 1, with one extra cycle at the start of each stage only | 28.4 CPU s. Seeds 1 to 3 equal to run 0. |
| 4 | As 2, with a step limit of 4 ps and of 8 ps | 13.0 and 5.2 CPU s, but the thresholds were off by tens of mV (reach 14 mV at code 63). |
| 5 | As 3, saving only the latch outputs, the pad and ref | 28.2 CPU s, no gain. |

Run 3 was then run over all 16 seeds with `signoff sim signoff/lane.toml offset --corner C`. The table below compares its figures with those of the bench as it stands.

| Figure | tt now | tt run 3 | ss now | ss run 3 |
|---|---|---|---|---|
| residual_mv | 2.25 | 2.25 | 1.75 | 2.25 |
| trim_reach_mv | 76.47 | 76.47 | 56.69 | 56.95 |
| step_max_mv | 4.06 | 4.06 | 2.31 | 2.94 |
| step_min_mv | 1.24 | 1.24 | 0.94 | 0.82 |
| reach_beyond_window | 8 | 8 | 0 | 0 |
| CPU minutes | 22 to 29 | 8.2 | 22 to 29 | 7.3 |

At tt only 9 of the 256 per-seed values moved, by 0.125 to 3.7 mV, and none of them sets a figure. At ss 130 values moved. Five search results moved by one code, and the thresholds at code 32 sat about 0.4 mV lower than with a fresh operating point, with the same shift for two cycles a decision or three extra cycles a stage (seed 4 at ss). A decision taken in steady clocking therefore differs from the second decision after an operating point, mainly at ss.

## 3. Other findings

The threshold of one slicer depends on the other slicer's code, because both load the same preamp outputs. At ss, seed 1, the even slicer at code 32 gave 0.5 mV in the residual bisection, where the odd slicer sat at its found code 31, and -0.19 mV in the bisection at code 32, where both sat at 32. The first decision of both bisections is at 0 mV, and it went opposite ways.

Full node sets taken from the operating point at code 32 do not spare the gmin stepping. The first Newton attempt still failed, and the operating point took 1104 iterations in place of 1005. A gmin stepping factor of 100 or 1000 took 978 and 1215 iterations, and it left the load buffer of the even latch (even_load) 0.64 V away from the default solution, because the operating point of the latches depends on the path of the solver.

While every decision starts from its own operating point, its 360 ps transient alone is about a third of its cost. Even a free operating point would leave about 7 to 9 CPU minutes a corner with the present decision counts.

## 4. Choice

The bench now runs as in run 3: one transient a seed, one decision a cycle in steady clocking, and one extra cycle at the start of each bisection stage. The slicers in the lane are clocked without pause, so a decision in steady clocking is the condition that calibration meets in operation, while the second decision after an operating point still carries part of the start-up precharge. The shift at ss (0.4 mV at code 32, one code in five of the 32 searches) is smaller than a trim step, every row keeps its margin, and the cost fell from 22 to 29 CPU minutes a corner to 7 to 8.
