# clk_buffer: tail headroom at ss

## 1. Failure

The first cut of clk_buffer used 24-fin input pairs and 24-fin tails a unit (0.6 mA in saturation), with the third stage at five units. In the clk_chain testbench with capacitive lane loads, the swing at the far spine tap was 398 mVppd at tt but only 244 mVppd at ss, against the 300 mVppd budget. Each stage lost swing at ss (b1 417, b2 382, b3 266 mVppd), and the output common mode sat at vdd-0.15 V instead of the planned vdd-0.175 V.

## 2. Cause

Every buffer sees an input common mode near vdd-0.17 V. At the low current density of a 24-fin slvt pair, the pair needed about 0.33 V of gate-source voltage, which left 0.15 V at ss across the nmos_lvt tail. The tail then ran in triode at about 70% of its nominal current, so the stages no longer switched fully at 5 GHz.

## 3. Fix

The pairs were widened to 40 fins a unit, which raised the tail node to 0.19 V at ss, and the tails to 32 fins a unit so that they carry the planned current on that drop. The load fell to 510 ohm a unit for an IR drop of 0.34 V. The table below gives the swings with the same capacitive loads.

| Corner | b3 (mVppd) | Far tap (mVppd) |
|---|---|---|
| tt | 624 | 602 |
| ss | 524 | 490 |

The widened pairs add about 2 fF of gate load a unit to the stage before, which costs nothing because every stage settles in a few ps.
