#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_bench.sh  training logic on the model, and its RTL tests
# ----------------------------------------------------------------------------
set -euo pipefail

inputs=${LOGIC_INPUTS:-tests/cases/model_inputs_tt}
work=${SIGNOFF_DIR:-build/logic_bench}
bench=build/bin/logic_bench
mkdir -p "$work"

fail() {
    echo "logic_bench.sh: $*" >&2
    exit 1
}

# value of "name = N" in a log, or a failure
figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no $1 figure in $2"
    echo "$value"
}

[ -x "$bench" ] || fail "$bench is not built (make build)"
[ -d "$inputs" ] || fail "no model inputs in $inputs"

# cases on the model
"$bench" "$inputs" > "$work/model_cases.log" 2>&1 || {
    cat "$work/model_cases.log" >&2
    fail "logic_bench failed"
}
model_failures=$(figure failures "$work/model_cases.log") || exit 1
model_cases=$(figure cases "$work/model_cases.log") || exit 1
timeouts=$(figure timeouts_flagged "$work/model_cases.log") || exit 1

# eye_search on scripted runs, Icarus
iverilog -g2012 -o "$work/eye_search_test.vvp" -s eye_search_test tests/logic/eye_search_test.sv rtl/eye_search.sv \
    > "$work/eye_search_test.log" 2>&1 || fail "eye_search_test does not compile"
vvp -n "$work/eye_search_test.vvp" >> "$work/eye_search_test.log" 2>&1 || fail "eye_search_test did not run"
eye_failures=$(figure eye_search_failures "$work/eye_search_test.log") || exit 1
eye_cases=$(figure eye_search_cases "$work/eye_search_test.log") || exit 1

# reset test, Icarus
bash tests/logic/reset_test.sh "$work/reset" > "$work/reset_test.log" 2>&1 || {
    cat "$work/reset_test.log" >&2
    fail "reset_test failed"
}
unknowns=$(figure reset_unknown_outputs "$work/reset_test.log") || exit 1

# lines of a log that match, where none is no fault but an unreadable log is
matching() {
    grep "$@" || [ "$?" -eq 1 ]
}

matching -v "^[a-z_]* = " "$work/model_cases.log"
matching "^case " "$work/eye_search_test.log"
echo "failures = $((model_failures + eye_failures))"
echo "cases = $((model_cases + eye_cases))"
echo "timeouts_flagged = $timeouts"
echo "reset_unknown_outputs = $unknowns"
