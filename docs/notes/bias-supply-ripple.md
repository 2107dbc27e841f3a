# bias: supply ripple on nbias

## 1. Failure

With 31.5 mVpp of 510 MHz ripple on vdd, nbias carried 15.9 mVpp and a 4-fin nmos_lvt tail at nbias moved by 6.4% peak-to-peak at tt.

## 2. Cause

The feed device (Mfeed) runs in triode with its source on vdd, so its current follows the supply directly. The replica loop is far too slow to correct it at 510 MHz, and the 1 pF on the loop node is only 312 ohm there.

## 3. Fix

An RC filter (5 kohm and 1 pF, 5 ns) now sits between the loop node (nint) and the nbias output. No DC current flows in it, so nbias is unchanged. The tail ripple fell to 0.42% at tt, 0.21% at ss and 0.55% at ff, and nbias settles to 1% within 37 ns after a 1 ns supply ramp at every corner.
