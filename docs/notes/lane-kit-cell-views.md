# Lane: kit standard cells in transient

## 1. Failure

The first lane decks did not get past their first nanosecond. A deck of the bench clocks alone (seven kit buffers switching at 5, 2.5 and 1.25 GHz and twenty static buffers) had not simulated 1 ns after 5 minutes, while a deck of one switching BUFx4 took half a second.

## 2. Cause

The kit's SPICE netlists of its standard cells are extracted views, with resistor and capacitor meshes of a few attofarads on every internal node. Once a few cells switch at unrelated times, the local truncation error of those tiny time constants holds ngspice's step near the femtosecond range.

## 3. Fix

`tools/stdcell_schematics.sh` writes the schematic view of each cell that the project uses from the kit's CDL into build/stdcells, in the port order of the extracted view, and signoff/lane.toml points each cell at it. The same three buffers then simulate 1 ns in 0.3 s. The lane is a pre-layout design, so its kit cells are simulated without their layout parasitics like every other block, with the 0.15 fF wire load of the net they drive.
