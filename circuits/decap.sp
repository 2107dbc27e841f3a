* ----------------------------------------------------------------------------
* decap.sp  damped receiver supply decoupling
* ----------------------------------------------------------------------------
* The series resistance sits near sqrt(L/C) of the 0.5 nH package, so the
* package resonance (225 MHz at typical) keeps a Q below 1 at every corner.
* It is sized for Q = 0.95 at ff, where the capacitor and resistor are both low.

.subckt decap vdd vss
Cdecap  vdd   damp  {1n*cscale}       $ 1 nF: resonance well below 510 MHz
Rdamp   damp  vss   {0.8*rscale}      $ 0.8 ohm: sqrt(L/C) = 0.71 ohm plus margin at ff
Cw_damp damp  vss   {0.15f*wire_scale*cscale}
.ends decap
