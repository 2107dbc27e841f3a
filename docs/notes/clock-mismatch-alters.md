# Clock mismatch: seeded alters in the interp decks

## 1. Design

The clock_mismatch bench runs the interp bench once for each seed, in a folder of its own, and applies delvtrand shifts (10 mV sigma at one fin over the square root of the fins) with alter commands. The interp decks are not edited. Each seed's header.spice includes the corner's header and a control block that sources the seed's alter script, and ngspice runs that block before the deck's own. The shared path (both phases of pads, clk_rx and the three clk_buffer stages) draws the seed's first numbers and the lane clock (clk_interp and clk_c2c) the ones after them, through the `--first-index` option of mismatch_alters, so no two devices share a draw.

## 2. Failures and fixes

Three failures were met while the bench was built. The table below gives each with its fix.

| Failure | Cause | Fix |
|---|---|---|
| mismatch_alters stopped on clk_buffer with "no parameter for {40*scale}" | The tool read a fin count only as a number or a single parameter name, and clk_buffer sizes its devices as products of its scale parameter. | The tool reads products of numbers and parameters, taking the instance's value (scale 1, 2 and 5 in the chain). |
| The path deck reported "no such device" for devices of the code decoder | cells.spice holds two views of each kit cell, and the view that ngspice keeps names its devices differently from the one that the tool read. | Kit cells are left as empty shells in the tool's netlist. In the clock path they are only the interpolator's static code decoder. |
| The code sweep deck would report every shared-path alter as an error | ngspice reports an alter of a device that the deck does not hold, and the sweep holds only the lane clock. | The path deck's alter script ends by replacing itself with the lane clock's script alone, and every log prints which script it ran (mismatch_stage) and reads back the last lane clock alter (mismatch_readback), which the bench compares with the value written. |
