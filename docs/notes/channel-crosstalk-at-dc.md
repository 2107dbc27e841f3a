# channel: crosstalk at 0 Hz in the bench

## 1. Failure

The first channel bench took db() of the crosstalk vectors before measuring them. ngspice stopped with "argument out of range for db", and the run was void.

## 2. Cause

The AC sweep starts at 0 Hz so that the inverse FFT has its DC point. At 0 Hz no current couples through the K elements or the coupling capacitors, so the far-end and near-end crosstalk are exactly zero there.

## 3. Fix

The bench measures vdb() of the complex vectors inside meas, which is evaluated only near the frequency asked for, and takes the insertion loss as vdb(1/s21) so that it prints as a positive figure without a second measure.
