# Model inputs: clock sensitivity under supply ripple

## 1. Failure

At ss the model took 0.091 to 0.094 ps/mV as the clock path's worst sensitivity to VDDRX, from 15 mV die supply steps at codes 0, 8 to 56 in the stepping run plus the upstream path's share from the whole clock path run. At 31.4 mVpp that gives about 2.9 ps of ripple jitter, while the clock ripple bench measured 3.55 to 3.81 ps at the quadrant-boundary codes 0, 16, 32 and 48 (0.113 to 0.122 ps/mV) on the same circuits, and 2.70 to 2.81 ps at the codes between.

## 2. Cause

The stepping run drives the lane clock from one captured period of the far spine taps, which stays the same whatever the die supply does. In the whole path the taps follow the supply: between the raised and lowered steps of the whole clock path run at ss, their common mode moved by 0.69 mV/mV and their swing by 4.3% over 30 mV. Short ripple-only stepping decks at ss (codes 0 and 16, ripple on the die supply only) separated the parts. The slicer clock's edges at half the die supply moved 2.07 ps peak to peak at code 0 with the taps fixed, 2.16 ps with their common mode following, and 3.50 ps with common mode and swing following, so most of the difference is the converter following the interpolator's swing. The step itself was not the cause: the whole stepping run with a 510 MHz sine on the die supply and the taps fixed, edges timed at a fixed threshold as before, gave 2.51 and 2.64 ps at codes 0 and 16 (0.084 ps/mV), close to the steps' figure.

## 3. Fix

The stepping run's supply steps are replaced by a 510 MHz, 31.5 mVpp sine on the die supply after the sweep, at codes 16 and 0. Codes 32 and 48 give the same circuit with both spine pairs swapped (3.81 against 3.80 ps and 3.55 against 3.59 ps in the ripple bench). Each far tap becomes its captured period plus the difference of its periods with the supply raised and lowered in the whole run, scaled by the die supply's change, so it follows the ripple as the whole path does and carries the upstream share with it. The ripple starts 100 ps after the change to code 16, which then settles for 1.5 ns, code 0 gets 1.0 ns, and each is judged over one ripple period. As in the ripple bench, each slicer clock's edges are timed at half the die supply and fitted with a line and a 510 MHz sinusoid, and the sensitivity is the sinusoid's peak to peak over 31.5 mV, the worst of both slicers and both codes. The duty-cycle error is the worst over the ripple windows' edge pairs, and the return to code 0 after the sweep is read as the ripple window's mean.

On the frozen netlists of the last CI run this gave the figures below.

| Figure | ss, before | ss, after | clock ripple bench, ss | tt, before | tt, after |
|---|---|---|---|---|---|
| sensitivity_ps_per_mv | 0.0912 | 0.1243 | 0.1215 (code 0) | 0.0492 | 0.0538 |
| Slicer clock, code 0, peak to peak | | 3.67 ps | 3.80 ps | | 1.68 ps |
| Slicer clock, code 16, peak to peak | | 3.91 ps | 3.59 ps | | 1.70 ps |
| Return to code 0 after the sweep | -1.74 ps | -0.22 ps | | -0.01 ps | 0.07 ps |
| Stepping run | 36.2 ns, 14966 points | 36.3 ns, 14905 points | | 36.2 ns, 15027 points | 36.3 ns, 14966 points |

## 4. Start-up settling at ss

The stepping run judged code 0 after 1.6 ns of settling from the balanced start. At ss its rising edge still moved 0.24 ps a period at 1.57 ns, and the return to code 0 after the sweep, after 5 periods, was still moving 0.37 ps a period the other way, so the two readings lay 1.74 ps apart with the settled phase between them. Code 0 now settles for 2.6 ns, and the return is read over the ripple window, 1.5 ns after the code change. The supply steps' 7.4 ns, the 5-period return and the extra settling together leave the stepping run as long as before.

## 5. Ripple start at ff

The first ff run of the new schedule stopped with a time step too small at the interpolator input ip, 22 ps after the change from code 63 to code 0, where the ripple also started. It is the failure that the code changes already showed at ff with a 2 ps ceiling (model inputs run speed note). Starting the ripple 100 ps after the code change let the ff run through on the interpolator of that time, but not on the refitted interpolator, which stopped at the same place (29.97 ns, node ip). On the refitted interpolator at ff the former schedule and a schedule that steps from code 63 to code 16 and then to code 0 both ran through, so the ripple codes now come in that order.
