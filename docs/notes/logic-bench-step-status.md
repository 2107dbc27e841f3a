# logic: steps of the logic bench that failed unseen

## 1. Failure

The logic bench ran without `set -e` and did not look at the exit status of the reset test. A reset test that stopped with an error after printing its count of unknown outputs, or that found unknown outputs, still left the bench passing, because the bench only read the count from the log. With the last step of the reset test made to fail in a copy of the scripts, the bench printed all four figures and exited with 0.

## 2. Cause

The reset test judges its own result and reports it by its exit status. The bench read only the figure line, and the shell option that stops a script at a failed command was left out so that the closing `grep` of the case lines, which returns 1 when a log holds no such line, would not end the run.

## 3. Fix

The bench runs with `set -euo pipefail`. A failed reset test prints its log and fails the bench. The case lines are printed through a helper that accepts `grep`'s status 1 (no line) but not 2 (an unreadable log). The same copy with the failing reset step now exits with 1 and the message `reset_test failed`, and the bench as committed passes with 21 cases, no failures and no unknown outputs.
