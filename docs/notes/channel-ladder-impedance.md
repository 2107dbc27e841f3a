# channel: impedance of the shortened ladder

## 1. Failure

The first plan for channel_data.sp scaled both the series inductance and the shunt capacitance of the ladder to half of a 50 ohm, 6.7 ps/mm trace, so that the ladder carried 40 ps and the T lines the other 40 ps. In an analytic model of one line tuned to 5.15 dB at 5 GHz, the ladder's characteristic impedance was 82 ohm at 5 GHz and 112 ohm at 1 GHz, and the loss at 2.5 GHz rose from 3.5 dB to 4.2 dB through the mismatch ripple.

## 2. Cause

A trace with 5 dB of loss over 12 mm at 5 GHz has a series resistance and internal reactance comparable to its external reactance. Scaling L and C down by the same factor keeps sqrt(L/C), but the resistive term R/(jwC) grows by the inverse of that factor and dominates Zc.

## 3. Fix

The ladder keeps the full 120 fF/mm and gives up series inductance only, down to 100 pH/mm. Zc is 53 ohm at 2.5 GHz and 47.5 ohm at 5 GHz, and the return loss of the bare data channel is better than 13.9 dB from 0.3 to 10 GHz. The ladder now carries about 58 ps of the 80 ps group delay at 5 GHz, and the T lines carry 22 ps. Because Lx is a third of the trace's external inductance, the mutual factor K is 0.34 to give -24.5 dB of far-end crosstalk.

The skin branches were fitted by non-negative least squares to the internal impedance of a copper slab 6 um thick, Z = Rdc x coth(x) with x = (1+j) t / (2 delta), from 0.1 to 100 GHz with corners at 1, 4, 16, 64 and 256 GHz. An unconstrained fit gave negative resistors. The error is 7.5% in R and 3% of |Z| in X. The dielectric branches were fitted the same way to G = w C tan(delta) with tan(delta) = 0.012 and corners at 0.2, 2, 20 and 200 GHz, with an error of 20% on a loss of 0.16 dB.
