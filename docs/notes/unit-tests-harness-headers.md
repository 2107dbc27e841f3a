# unit tests: headers and guards after the move to Catch2

## 1. Failure

When the unit tests moved from the project's own assertion header to Catch2, the first build stopped with `'fmod' is not a member of 'std'` in test_bits.cpp, and six more test files leaned on the same missing headers. The same move also changed what a failed check does. The old CHECK ended its test case at once, while Catch2's CHECK records the failure and carries on, so a failed size check (for example `devices.size() == 4`) would have been followed by reads past the end of the vector and a crash rather than a report.

## 2. Cause

The old header included `<cmath>`, `<cstdio>`, `<functional>`, `<string>` and `<vector>`, and the test files used them without including them. The Catch2 headers do not bring in all of these.

## 3. Fix

Each test file now includes the standard headers that it uses. Every check on a size or on an empty container is written as REQUIRE, which ends the case as before, and a check that joined several conditions with `&&` is split into one check per condition, with the size guards among them as REQUIRE. The other checks stay CHECK, with the same expressions and tolerances (CHECK_NEAR became `CHECK_THAT(actual, WithinAbs(expected, tolerance))`, and CHECK_THROWS became `CHECK_THROWS_AS(expression, std::exception)`, which, like the old macro, accepts only standard exceptions).

A test binary that crashes or prints no Catch2 summary has every one of its listed cases counted as failed by tests/run_unit.sh, and a skipped case also counts as failed.
