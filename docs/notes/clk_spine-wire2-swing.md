# clk_spine: far-tap swing with wire loads doubled

## 1. Failure

With wire loads doubled (wire_scale = 2), the far spine tap swung 257 mVppd at ss, worse of I and Q, against the 300 mVppd budget of the spine_swing row. With normal wires it swung 576, 496 and 625 mVppd at tt, ss and ff. The spine was 250 um a side at 1.2 ohm/um and 0.3 fF/um, driven by the third clk_buffer stage at five units.

## 2. Cause

Doubling the wires doubles both R and C of the spine, so the line's RC grows four times. At ss with doubled wires the third stage's own output fell to 433 mVppd, because its 117 ohm load now sees about twice the capacitance, and the line lost another 40% on its way to the far tap. A wider wire or a stronger stage alone was not a repair, for two reasons:
- A wider wire adds capacitance at the driver. One M6 wire of 0.544 um raised the ss figure by only 7 mV, and two in parallel lowered it to 181 mVppd.
- A stronger stage sharpens the far tap with normal wires. The interpolator's unit sizes were fitted at tt to the far-tap waveform of the first chain, and its largest step follows the slew of that waveform at the crossing. A third stage of eight units on the wide wire gave 319 mVppd at ss with doubled wires but 4.91 ps of largest step at tt, against the 4.5 ps limit.

## 3. Attempts

Each attempt was run with a copy of the interp bench's first deck (benches/interp_path.sp) that also prints the slew of the far tap's I phase between -10% and +10% of its swing around the rising crossing. Swings are the worse of I and Q. The largest step comes from the whole interp bench at tt with normal wires, where it was run. Attempts 1 to 4 and 6, and the ss figures of attempts 5 and 7, kept the 100 ohm termination of clk_rx. The others used 82 ohm, which moves the far tap by about 1 mV.

The table below lists the attempts in order. The first chain gave 575.7 mVppd and 11.0 mV/ps at tt, 257.4 mVppd at ss with doubled wires and 4.06 ps of largest step.

| No. | Change | tt swing (mVppd) | tt slew (mV/ps) | ss, wires doubled (mVppd) | Largest step at tt (ps) |
|---|---|---|---|---|---|
| 1 | M6 at 0.544 um | 566.3 | 10.3 | 264.1 | |
| 2 | two M6 wires at 0.544 um | | | 180.8 | |
| 3 | third stage 8 units | 600.0 | 14.1 | 295.7 | |
| 4 | as 3, second stage 3 units | | | 296.8 | |
| 5 | as 3, M6 at 0.544 um | 599.5 | 14.0 | 319.4 | 4.91 |
| 6 | third stage 12 units | 608.7 | | 318.4 | |
| 7 | third stage 10 units, M6 at 0.544 um | 606.8 | 15.8 | 340.7 | 5.30 |
| 8 | third stage 12 units at 0.8 of its load | 506.0 | 14.2 | | |
| 9 | third stage 12 units, two M6 wires at 0.544 um | 587.3 | 12.4 | 288.8 | |
| 10 | third stage 16 units, two M6 wires at 0.544 um | 601.6 | 14.5 | 318.4 | |
| 11 | as 5, 20 fF on the second stage's outputs | 596.6 | 13.5 | 306.1 | |
| 12 | as 5, 40 fF on the second stage's outputs | 591.9 | 12.6 | 293.0 | |
| 13 | M6 at 0.544 um, third stage 5 units at 1.15 of its load | 611.6 | 10.5 | 271.8 | |
| 14 | M6 at 0.544 um, third stage 5.75 units at 1.15 of its load | 628.6 | 11.7 | 291.1 | |
| 15 | M6 at 0.544 um, third stage 6 units at 1.2 of its load | 646.8 | 12.2 | 300.0 | 4.50 |
| 16 | M6 at 0.544 um, third stage 6.5 units, 20 fF at each wire's near end | 578.2 | 11.3 | 284.3 | |
| 17 | as 16, 1.2 of its load | 641.0 | 11.8 | 300.5 | 4.38 |
| 18 | M6 at 0.544 um, third stage 7 units at 1.3 of its load, 40 fF at each wire's near end | 655.5 | 11.5 | 304.7 | 4.31 |
| 19 | as 18, 1.2 of its load | 634.9 | 11.4 | 300.2 | |
| 20 | M6 at 0.544 um, third stage 8 units at 1.3 of its load, 60 fF at each wire's near end | 658.7 | 11.8 | 313.5 | 4.41 |

A repair must raise the swing at ss with doubled wires more than the slew at tt. Their ratio was 23.3 ps for the first chain and 22.8 ps for attempt 5, because a stronger stage raises both together. On the wide wire it was 24.7 to 25.8 ps without a capacitor at the driver and 26.3 to 26.6 ps in attempts 18 to 20, which combine a higher load resistor with that capacitor. The capacitor does not double with the wires, so it slows the edges with normal wires more than with doubled ones.

## 4. Fix

Attempt 18 landed. The spine is one M6 wire of 0.544 um a side, the widest entry of the kit's M6 width table, at 0.7 ohm/um from the kit's 11.86 ohm/um at 32 nm. Its 0.4 fF/um is an estimate, the kit's 0.18 fF/um at minimum width plus the area term implied by the earlier estimate of 0.3 fF/um at 0.32 um. Each wire carries 40 fF at its near end (Cedge), which is not scaled by wire_scale. The third stage is seven units with its load at 1.3 times a unit's (clk_buffer parameter load), so it carries 4.55 mA into 95 ohm a side and its output common mode sits about 45 mV lower than before. Attempt 20 gave more swing with doubled wires but only 0.09 ps of margin on the step at tt, so the smaller stage was kept.

## 5. Results

The table below gives the far-tap swing in mVppd, worse of I and Q, from benches/interp_path.sp before and after the fix, both with the 82 ohm termination of clk_rx.

| Corner | Normal wires, before | Normal wires, after | Doubled wires, before | Doubled wires, after |
|---|---|---|---|---|
| tt | 574.6 | 655.5 | 343.0 | 420.0 |
| ss | 491.9 | 534.8 | 254.3 | 304.7 |
| ff | 624.9 | 732.0 | 435.6 | 538.0 |

The interp bench at tt gave a largest step of 4.31 ps with normal wires (4.07 ps before, with the same termination) and 5.80 ps with doubled wires (7.90 ps before), with no reversal in either. The clock latency at code 0 grew by 1.9 ps with normal wires. At ss and ff with normal wires the largest step moved from 7.90 to 6.71 ps and from 6.70 to 8.04 ps, both still over the limit as before. At ss with doubled wires the interp bench gave the same 304.7 mVppd at the far tap, but 32.4 ps of largest step and 42 reversals, so the lane clock is still not usable at that corner even though the spine meets its budget. In the clk_chain testbench at tt the chain's supply current rose from 6.04 to 7.26 mA and the delay from the pads to the far tap from 30.4 to 34.0 ps.

The clk_chain testbench could not be run with doubled wires, because its deck used no wire_scale of its own. It now carries the 0.15 fF wire load on the outputs of clk_rx and of the first two stages, as the lane levels do.
