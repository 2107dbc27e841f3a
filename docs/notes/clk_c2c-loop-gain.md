# clk_c2c: loop gain on the first stage

## 1. Failure

The first duty-cycle loops fed the two averages of clk and clkb straight into a differential pair whose drains pulled on yp and yn. They removed only a fraction of the difference between the two high times, and they had not settled after 5 to 8 ns. The table below gives the figures at tt with seed 7 of the clock_mismatch bench on clk_c2c's devices, code 24 held, where the converter alone gives -3.01 ps on clk and +0.48 ps on clkb.

| Loop | clk / clkb (ps) | Read at | Still moving |
|---|---|---|---|
| nmos_lvt pair of 8 fins, 1-fin tail, 2 ns averages | -2.45 / +0.30 | 7.6 ns | 0.01 ps/ns |
| nmos_slvt pair of 16 fins, 2-fin tail, 40 uA returned by pmos sources, 0.5 ns averages | -2.51 / -0.43 | 5.6 ns | 0.14 ps/ns |

## 2. Cause

yp is a low-impedance node at DC, because the first stage is diode-connected through its 100 kohm bias, so a current on yp moves the high times by only about 0.25 ps per uA. The averages differ by about 3.5 mV a picosecond, and a loop gain of 4 would need 2 mS from the pair, about 150 uA. In addition, the loop holds yp while xp still relaxes through the 100 kohm bias and 20 fF with a 2.2 ns time constant, which a weak loop passes on to the outputs.

## 3. Fix

An amplifier with a gain near 20 ahead of the trim devices removed most of the difference (seed 7: +0.04 ps and +0.58 ps, settled in 2.6 ns with a 30 kohm bias), but that loop changed the interpolator steps and its operating point failed (clk_c2c: input bias and the interpolator steps, clk_c2c: loop operating point).
