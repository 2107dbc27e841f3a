* ----------------------------------------------------------------------------
* clk_spine.sp  one wire of one spine side, RC line
* ----------------------------------------------------------------------------
.subckt clk_spine near tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss

* 250 um of M6 at 0.544 um, the widest entry of the kit's M6 width table.
* 0.7 ohm/um from the kit's 11.86 ohm/um at the 32 nm minimum width, and
* 0.4 fF/um. Two pi sections per 31.25 um tap pitch.

R1   near  mid1  {10.9*rscale*wire_scale}
R2   mid1  tap1  {10.9*rscale*wire_scale}
R3   tap1  mid2  {10.9*rscale*wire_scale}
R4   mid2  tap2  {10.9*rscale*wire_scale}
R5   tap2  mid3  {10.9*rscale*wire_scale}
R6   mid3  tap3  {10.9*rscale*wire_scale}
R7   tap3  mid4  {10.9*rscale*wire_scale}
R8   mid4  tap4  {10.9*rscale*wire_scale}
R9   tap4  mid5  {10.9*rscale*wire_scale}
R10  mid5  tap5  {10.9*rscale*wire_scale}
R11  tap5  mid6  {10.9*rscale*wire_scale}
R12  mid6  tap6  {10.9*rscale*wire_scale}
R13  tap6  mid7  {10.9*rscale*wire_scale}
R14  mid7  tap7  {10.9*rscale*wire_scale}
R15  tap7  mid8  {10.9*rscale*wire_scale}
R16  mid8  tap8  {10.9*rscale*wire_scale}

C0   near  vss   {3.125f*cscale*wire_scale}
C1   mid1  vss   {6.25f*cscale*wire_scale}
C2   tap1  vss   {6.25f*cscale*wire_scale}
C3   mid2  vss   {6.25f*cscale*wire_scale}
C4   tap2  vss   {6.25f*cscale*wire_scale}
C5   mid3  vss   {6.25f*cscale*wire_scale}
C6   tap3  vss   {6.25f*cscale*wire_scale}
C7   mid4  vss   {6.25f*cscale*wire_scale}
C8   tap4  vss   {6.25f*cscale*wire_scale}
C9   mid5  vss   {6.25f*cscale*wire_scale}
C10  tap5  vss   {6.25f*cscale*wire_scale}
C11  mid6  vss   {6.25f*cscale*wire_scale}
C12  tap6  vss   {6.25f*cscale*wire_scale}
C13  mid7  vss   {6.25f*cscale*wire_scale}
C14  tap7  vss   {6.25f*cscale*wire_scale}
C15  mid8  vss   {6.25f*cscale*wire_scale}
C16  tap8  vss   {3.125f*cscale*wire_scale}

* edge control
* Cedge slows the near end's edges. The far tap with normal wires then keeps
* about the slew that the interpolator's unit sizes were fitted to, while
* the stronger spine driver holds the swing with doubled wires. It is a
* device, so wire_scale does not scale it.
Cedge near  vss   {40f*cscale}

* wire loads
Cw_mid1  mid1  vss {0.15f*wire_scale*cscale}
Cw_tap1  tap1  vss {0.15f*wire_scale*cscale}
Cw_mid2  mid2  vss {0.15f*wire_scale*cscale}
Cw_tap2  tap2  vss {0.15f*wire_scale*cscale}
Cw_mid3  mid3  vss {0.15f*wire_scale*cscale}
Cw_tap3  tap3  vss {0.15f*wire_scale*cscale}
Cw_mid4  mid4  vss {0.15f*wire_scale*cscale}
Cw_tap4  tap4  vss {0.15f*wire_scale*cscale}
Cw_mid5  mid5  vss {0.15f*wire_scale*cscale}
Cw_tap5  tap5  vss {0.15f*wire_scale*cscale}
Cw_mid6  mid6  vss {0.15f*wire_scale*cscale}
Cw_tap6  tap6  vss {0.15f*wire_scale*cscale}
Cw_mid7  mid7  vss {0.15f*wire_scale*cscale}
Cw_tap7  tap7  vss {0.15f*wire_scale*cscale}
Cw_mid8  mid8  vss {0.15f*wire_scale*cscale}
Cw_tap8  tap8  vss {0.15f*wire_scale*cscale}
.ends clk_spine
