# logic: a crossing between two interpolator codes

## 1. Failure

Two ff runs of the model's block runs, which differed only in the bench's transmit-clock source (100 ohm apart), gave pulses within 0.03 mV of each other, but the model's margin fell from 0.840 to 0.298 UI. Lane 14 (skew 43.3 ps) trained to code 32, 30 ps from the centre of its eye, against code 21 on the first inputs. Scaling the victim pulse by 1.001 on the second inputs gave -0.035 UI.

## 2. Cause

At ff the eye at the slicer threshold is about 0.95 UI wide, so each crossing fails over only 3 to 5 ps, while the interpolator steps up to 6.9 ps at codes 5 to 6, 21 to 22, 37 to 38 and 53 to 54. On the first inputs lane 14 failed at codes 5 and 37 only. On the second the odd slicer's sampling instants lay 1.5 ps earlier, both crossings fell between codes, every code was clean, and the eye search set code 32 as for an all-clean sweep. The same inputs showed the other way to fail: a lane whose crossing is caught in one half of the 64 codes and missed in the other gets a run of 63 codes, whose centre lies on the crossing that was caught.

## 3. Fix

The eye search folds its sweep onto one UI, so a code counts as clean only when its twin 32 codes away was clean too, and a crossing caught in either half bounds both. When every folded code is still clean, it sweeps again with the even trim raised and the odd trim lowered by 8 codes, where the crossings fail over three codes or more, and centres on that sweep. A sweep at shifted trims alone, tried first on the model's own sweep outside the logic, put the centre 8 to 11 ps early on average over the sixteen lanes on the tt inputs (shifts of 6 to 12 codes), where the eye leans with the pulse's tail, so the shifted sweep runs only when the first finds no crossing. The search takes 3265 word cycles more when it does, and the EYE limit rose from 4096 to 7168 cycles.

The sixteen lanes of the model bench were trained on six input folders (the committed tt inputs, the tt, ss and ff inputs of the last CI run, and the two ff folders above), each as it is, with the victim pulse scaled by 0.999 and 1.001, and with the neighbours' seeds moved on by one and two lanes. The worst margin of each folder now varies by at most 0.012 UI over the five runs (0.829 to 0.830 UI on the second ff folder, against -0.035 to 0.298 UI before), and no lane's code moves by more than one code, counted modulo 32. The mean margin of the sixteen lanes is within 0.001 UI of the former logic's on every folder where both trained well. On the ss inputs of the new clock runs the worst lane moved between codes 40 and 41 (0.514 and 0.541 UI), where one wrong bit in 512 at code 19 decides whether the folded run is odd or even.
