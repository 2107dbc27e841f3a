# rx_slicer: offset trim and latch faults

## 1. MOS capacitor trim did not converge

The first trim used MOS capacitors on xp and xn, with gate on the node and
source and drain tied to a trim bit. BSIM-CMG with source tied to drain gave
singular internal nodes (#di, #t) at the operating point, and with the MSB
high the operating point failed outright (gmin and source stepping both
failed). The trim was changed to ideal capacitors behind PMOS switches.

## 2. Floating capacitor nodes

A capacitor behind an open switch floats at DC, and with several slicers in
one deck the operating point returned NaN. The first bank therefore parked
each idle capacitor at vss with an NMOS gated by the same trim bit. The
present bank, described in the note on the complement trim, has a series
capacitor whose far net is tied to vdd while connected. At DC the idle net
is held at vdd by the leakage of its open PMOS, and the operating point
converges with it.

## 3. Binary weighting and wire loads

Every local net carries a 0.15 fF wire load. With one net per trim bit, that
load adds the same amount to every bit and breaks the binary weighting. A
bit of weight k is therefore built as k unit cells: its devices have k fins
in parallel (m = k), and its nets carry k unit capacitors and k unit wire
loads. The 0.3 fF series units put an estimated 13 fF on each of xp and xn,
so the tail and the input pair are 16 fins and the precharge devices 10.

## 4. Hysteresis through the SR latch

With the NAND latch driven straight from outp and outn, the latch gate loaded
the two outputs differently in each stored state. Through the cross-coupled
NMOS that load reached xp and xn, so the slicer favoured its last decision
(offsets above 60 mV that depended on the previous bit). Inverters now sit
between the StrongARM and a NOR latch, and they reset with the StrongARM
every cycle.

## 5. Simulation settings

Gear integration ran about 80 times slower than the default trapezoidal
method on this circuit, so the bench keeps the default. With eight slicers in
one deck the SR latches sit metastable at the operating point and it does not
converge, so the bench starts every transient with uic and lets the first
100 ps of precharge bring the nodes up.
