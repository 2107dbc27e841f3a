#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_unit.sh  runs the unit test binaries and totals them
# ----------------------------------------------------------------------------
set -u

passed=0
failed=0
status=0

if [ "$#" -eq 0 ]; then
    echo "run_unit.sh: no test binaries given" >&2
    exit 1
fi

for binary in "$@"; do
    if [ ! -x "$binary" ]; then
        echo "run_unit.sh: $binary is missing" >&2
        status=1
        failed=$((failed + 1))
        continue
    fi
    output=$("$binary" 2>&1)
    code=$?
    printf '%s\n' "$output"
    summary=$(printf '%s\n' "$output" | tail -n 1)
    if [[ "$summary" =~ ([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
        passed=$((passed + BASH_REMATCH[1]))
        failed=$((failed + BASH_REMATCH[2]))
    else
        echo "run_unit.sh: $binary printed no summary line" >&2
        failed=$((failed + 1))
        status=1
    fi
    [ "$code" -eq 0 ] || status=1
done

echo "unit: $passed passed, $failed failed"
exit $status
