# Clock-path mismatch: runs at the fast corner and the settled read

## 1. Failure at ff

make clock-mismatch runs, for every seed, the interp bench and then a duty run: benches/interp_codes.sp with benches/clock_mismatch_duty.sp, which holds code 56 from the operating point, then codes 0, 8, ..., 56 for 1.8 ns each and reads the slicer clocks' high times three times a code. At ff the duty run of the nominal seed stopped at 1.82 ns, just after the first code change, with "Timestep too small ... trouble with node xbias.nint" (seeds 1 and 2, run beside it, ran through). That change is code 56 to code 0: bits 3, 4 and 5 fall together, and the code sources ramped over 20 ps.

## 2. Attempts on the duty run

Each run below is the nominal seed's duty deck at ff, taken from the failed run folder and run alone by hand with ngspice (one thread, the run's .spiceinit); CPU time from `time`.

| Run | Change | Result | CPU |
|---|---|---|---|
| A | none (the bench as it was) | stopped at 1.82 ns, xbias.nint | 0.7 min |
| B | `.option method=gear` | ran through | 5.9 min |
| C | first change ramped over 100 ps, others 20 ps | ran through | 5.8 min |
| D | every change ramped over 100 ps (seeds 0, 1 and 2, from the same run folder) | all three ran through | 5.5, 5.5, 6.1 min |

The third read of each code (1.74 ns after its change) agrees between B and C within 0.21 ps, and between C and D within 0.21 ps. The first read (240 ps after the change) moves by up to 3.2 ps with the ramp, because it falls in the settling of the converter's self-biased inputs.

## 3. More failures: the code sweep

With every duty change ramped over 100 ps, make clock-mismatch was run at tt, ss and ff (three processes a corner). tt and ss ran through. At ff the interp bench's own code sweep, which the duty ramp does not touch, stopped for seeds 3 and 8 with a time step too small at nbias (3.88 ns) and at the bias cell's n1 (1.44 ns), each at the end of a 20 ps change in which several code bits fell together; seed 6 did not start, because its process stopped with seed 3. The same code sweeps of seeds 3 and 8 run by hand with `.option method=gear` ran through (largest step 6.93 and 7.57 ps, no reversal). Gear on the nominal tt code sweep gave a largest step of 4.164 ps against 4.110 ps with the trapezoidal method.

The bench was then run with gear at all three corners. At ff the code sweep stopped again, now for the nominal seed (17.68 ns, nbias) and seed 2 (2.25 ns, the bias cell's n1). Seed 2's code sweep was run by hand with gear and one more option each:

| Option added to gear | Seed 2 at ff | Largest step |
|---|---|---|
| itl4 = 100 | stopped at 2.25 ns, n1 | |
| abstol = 1e-10, vntol = 1e-5 | stopped at 2.25 ns, n1 | |
| method = trap after gear's line | stopped at 2.25 ns, n1, the same instant as with gear (whether the later line took was not checked) | |
| gmin = 1e-10 | ran through | 7.487 ps |
| cshunt = 1e-16 | ran through | 7.339 ps |

On the nominal seed at ff, gear with gmin = 1e-10 gave 7.17 ps and gear with cshunt = 1e-16 gave 6.95 ps, against 7.22 ps from the trapezoidal method in CI. A gmin of 1e-10 S carries 40 pA at 0.4 V wherever ngspice adds it, far below the 5 uA of the bias core; cshunt adds 0.1 fF to every node, against the 0.15 fF wire loads.

The bench was run a third time with gear and gmin = 1e-10 at all three corners. At ff it stopped seed 8's code sweep (3.88 ns, n1), and at tt seed 4's duty run on its transient operating point (n1). No one setting therefore runs every seed at every corner.

The bench now tries the settings in turn for each seed: the trapezoidal method first (the interp bench's own), and where a deck of the seed stops with a time step too small, the whole seed again with gear, then with gear and gmin = 1e-10, then with gear and cshunt = 1e-16. The setting that ran is kept in the seed's integration.txt and printed with its figures (integration_SEED in the report). The CPU minutes of a seed count every attempt.

The CI interp bench runs the same code sweep with the trapezoidal method; it runs through at ff on the nominal circuit, but four of nine mismatch draws (seeds 0, 2, 3 and 8) stopped it there with one setting or another, so it is close to stopping at ff. Each stop came at the end of a fast change of several code bits, at the bias cell (n1, the weak-inversion core's diode node) or at nbias; the core's nodes carry only their devices' capacitance and 0.15 fF of wire, and a decoupling capacitor there was not tried.

## 4. Settled value of the reads

The bench extrapolated each code's three reads (240, 840 and 1440 ps after the change) to their limit by Aitken's formula wherever the two changes had the same sign and the second was smaller. On the first tt run of section 3 this gave seed 6 a high-time error of +5.05 ps at code 16 from reads of -0.839, -0.651 and -0.469 ps: the changes (0.188, 0.182 ps) have a ratio of 0.97, and the formula divides by their difference. A ratio that near 1 is a drift that three reads cannot extrapolate; the converter's self-biased inputs settle with a ratio of about 0.4 to 0.65 between reads 600 ps apart.

The extrapolation is now measure::settled_read (measure/settling.cpp, tool settled_read, unit tests in tests/unit/test_settling.cpp): it extrapolates only where the second change is at most 0.75 of the first (a time constant up to about 2 ns), else it keeps the last read. The report marks each code that kept its last read with "(last_read)". `bash benches/clock_mismatch.sh --report RUN_FOLDER` applies the report to the logs of a finished run, and make clock-mismatch-table makes the committed table from the three corners' reports.

| Run of section 3 (trapezoidal, 100 ps duty ramps) | Worst high-time error, former rule | With settled_read |
|---|---|---|
| tt, 8 seeds | 5.05 ps (seed 6, code 16) | 3.56 ps (seed 5) |
| ss, 8 seeds | 4.78 ps (seed 5) | 4.78 ps (seed 5) |

## 5. Fix

The bench tries the four integration settings of section 3 in turn for each seed, its duty changes ramp over 100 ps, and its reads are settled by settled_read. The results are in section 6.

## 6. Results

The committed benches/clock_mismatch.txt was made by make clock-mismatch-table's command from these runs (schematic, 8 seeds and the nominal run a corner, every code swept):

- tt and ss: the run of section 3 (trapezoidal method, 100 ps duty ramps, before the bench tried other settings), all nine seeds through with the trapezoidal method. Its seed folders had no integration.txt, which the report now needs, and one reading "trapezoidal" was written into each by hand after the run.
- ff: the same run's seeds 0, 1, 2, 4, 5 and 7 (trapezoidal, integration.txt written by hand in the same way), seeds 3 and 6 run again with the bench as it now stands (seed 3 with gear after the trapezoidal method stopped it, seed 6 with the trapezoidal method), and seed 8 run again alone, which stopped with the trapezoidal method, gear, and gear with gmin = 1e-10, and ran with gear and cshunt = 1e-16. The table merges the three reports, as it does for a corner run in parts.

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest step, nominal / worst seed | 4.11 / 4.38 ps (seed 6) | 5.59 / 6.41 ps (seed 6) | 7.22 / 7.74 ps (seed 7) |
| Reversals | 0 | 0 | 0 |
| High-time error, nominal / worst seed | 1.22 / 3.56 ps (seed 5) | 1.72 / 4.78 ps (seed 5) | 0.92 / 3.40 ps (seed 5) |
| Odd edge against half a period, worst | 3.13 ps | 4.59 ps | 3.11 ps |
| Codes that kept their last read (of 216) | 8 | 61 | 2 |

The high-time error misses its 3 ps budget at every corner (listed in signoff/pending as case-clock-duty), and the model takes these figures. The CPU minutes of a seed were 12 to 17, with up to nine ngspice processes on eight cores.
