# bias: nbias feed headroom at ss

## 1. Failure

The first cut fed the nbias diode from a pmos mirror of the reference. At ss the diode needs 0.607 V for 25 uA per fin, which leaves 58 mV across the feed device at a 0.665 V supply. The pmos left saturation and the tail current fell. With an 8-fin feed device inside the replica loop, the loop still ran out of drive at ss (its error node sat at 0.11 V) and the 4-fin test tail carried 95 uA instead of 100 uA.

## 2. Cause

nbias is fixed by the nmos_lvt current density, not by the bias circuit. Any device that sources the diode current from vdd has only vdd minus nbias across it, and that is less than a pmos needs to stay saturated at ss.

## 3. Fix

A replica nmos_lvt (Mrep) at the same gate voltage is compared with the reference current, and the error drives the gate of the feed device (Mfeed), which may then sit deep in triode. Mfeed was widened to 24 fins so that the loop keeps control at ss.

The table below gives the current of a 4-fin nmos_lvt test tail at nbias with its drain at vdd/2, from a scratch deck of the bias alone.

| Corner | nbias (V) | Test tail (uA) | Against tt |
|---|---|---|---|
| tt | 0.540 | 95.9  | 0 |
| ss | 0.631 | 96.3  | +0.4% |
| ff | 0.514 | 112.0 | +16.8% |

The ff corner is still outside the 10% target. The beta multiplier's current n VT ln 8 / R rises by 12% at ff, because R falls by 15% while VT falls by only 8%, and the output stage adds about 5%.
