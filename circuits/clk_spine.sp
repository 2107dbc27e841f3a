* ----------------------------------------------------------------------------
* clk_spine.sp  one wire of one spine side, RC line
* ----------------------------------------------------------------------------
.subckt clk_spine near tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss

* 250 um at 1.2 ohm/um and 0.3 fF/um, two pi sections per 31.25 um tap pitch
R1   near  mid1  {18.75*rscale*wire_scale}
R2   mid1  tap1  {18.75*rscale*wire_scale}
R3   tap1  mid2  {18.75*rscale*wire_scale}
R4   mid2  tap2  {18.75*rscale*wire_scale}
R5   tap2  mid3  {18.75*rscale*wire_scale}
R6   mid3  tap3  {18.75*rscale*wire_scale}
R7   tap3  mid4  {18.75*rscale*wire_scale}
R8   mid4  tap4  {18.75*rscale*wire_scale}
R9   tap4  mid5  {18.75*rscale*wire_scale}
R10  mid5  tap5  {18.75*rscale*wire_scale}
R11  tap5  mid6  {18.75*rscale*wire_scale}
R12  mid6  tap6  {18.75*rscale*wire_scale}
R13  tap6  mid7  {18.75*rscale*wire_scale}
R14  mid7  tap7  {18.75*rscale*wire_scale}
R15  tap7  mid8  {18.75*rscale*wire_scale}
R16  mid8  tap8  {18.75*rscale*wire_scale}

C0   near  vss   {2.34375f*cscale*wire_scale}
C1   mid1  vss   {4.6875f*cscale*wire_scale}
C2   tap1  vss   {4.6875f*cscale*wire_scale}
C3   mid2  vss   {4.6875f*cscale*wire_scale}
C4   tap2  vss   {4.6875f*cscale*wire_scale}
C5   mid3  vss   {4.6875f*cscale*wire_scale}
C6   tap3  vss   {4.6875f*cscale*wire_scale}
C7   mid4  vss   {4.6875f*cscale*wire_scale}
C8   tap4  vss   {4.6875f*cscale*wire_scale}
C9   mid5  vss   {4.6875f*cscale*wire_scale}
C10  tap5  vss   {4.6875f*cscale*wire_scale}
C11  mid6  vss   {4.6875f*cscale*wire_scale}
C12  tap6  vss   {4.6875f*cscale*wire_scale}
C13  mid7  vss   {4.6875f*cscale*wire_scale}
C14  tap7  vss   {4.6875f*cscale*wire_scale}
C15  mid8  vss   {4.6875f*cscale*wire_scale}
C16  tap8  vss   {2.34375f*cscale*wire_scale}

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
