# clk_c2c: duty-cycle loop candidates

## 1. Design

clk_c2c drives the even slicer with clk and the odd slicer with clkb, so each high time must be 100 ps within the 3 ps of the clk_c2c budget. With delvtrand mismatch the converter alone gave 3.06 ps at tt (seed 7 of the clock_mismatch bench, drawn with the clk_interp before its last change, which moved every later draw), mostly as a difference between the two outputs: clk is 3.01 ps short and clkb 0.48 ps long at code 24. A duty-cycle loop averages both outputs with an RC of 0.5 ns (25 kohm and 20 fF), compares the two averages in an amplifier, and trims the converter until they agree. The averages differ by about 3.5 mV for each picosecond between the two high times, so the amplifier's offset sets what the loop leaves, and its input pair has 16 fins.

The loop can only even out the two outputs. It does not see an error that both share, because it has no reference for half a period other than the opposite output. The converter without the loop has a shared error of about -1.1 ps at tt (both high times short).

The candidate that came closest is listed below. It keeps the converter as it is and adds the loop after the second restoring stage.

| Part | Devices | Purpose |
|---|---|---|
| Averaging | Rap, Ran 25 kohm, Cap, Can 20 fF | 0.5 ns, about 30 mV of the 5 GHz clock left on fp and fn |
| Error amplifier | nmos_slvt pair of 16 fins, nmos_lvt tail of 1 fin at nbias, 35 kohm loads, 5 fF across the outputs | gain near 10, outputs da and db near 0.39 V |
| Trim inverters | pmos_lvt and nmos_lvt of 2 fins from da onto wp and from db onto wn | pull each driver input towards the side that evens out the high times |

## 2. Results at tt

The figures below come from a scratch deck of the lane clock (clk_interp and clk_c2c) fed by one settled period of the far spine tap from the interp bench at tt, with the slicers, divider and demux latch as load, code 24 held from the operating point, and 6 ns of transient (about 1.8 CPU minutes a run). The error is the high time of the period read at 5.6 ns minus 100 ps. Seed 7 puts the clock_mismatch bench's draws of seed 7 on clk_c2c's own devices and none on the loop.

| Converter | Nominal clk / clkb (ps) | Seed 7 clk / clkb (ps) | Settled within 0.1 ps | clk_c2c power |
|---|---|---|---|---|
| Without the loop | not run at code 24 | -3.01 / +0.48 | 3.6 ns | 50 uW (seed 7) |
| With the loop | +0.97 / +1.18 | +0.01 / +1.83 | 2.6 ns | 85 uW |

The code sweep of the interp bench (benches/interp_codes.sp at tt on the tt far tap, run by hand with this converter) gave a largest step of 3.92 ps, a least step of 2.11 ps, no reversal and 0.058 ps between the two reads of code 0, against 4.31 ps, 2.01 ps, no reversal and 0.123 ps with the converter as it is.

## 3. Status

The loop is not in clk_c2c. Its operating point converged at tt only through gmin or source stepping, failed at tt once its amplifier loads were raised from 35 to 40 kohm (the value that rscale gives them at ss), and at ss the clock_ripple bench's operating point fell through to ngspice's transient operating point, which had not finished after 2.3 CPU minutes (clk_c2c: loop operating point). A converter whose operating point depends on the solver's fallbacks would stop the lane, model and clock benches, so the loop was left out. The attempts and their figures are in clk_c2c: loop operating point and clk_c2c: input bias and the interpolator steps.
