#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_unit.sh  runs the Catch2 unit test binaries and totals them
# ----------------------------------------------------------------------------
set -u

passed=0
failed=0
status=0

if [ "$#" -eq 0 ]; then
    echo "run_unit.sh: no test binaries given" >&2
    exit 1
fi

reports=$(mktemp -d)
trap 'rm -rf "$reports"' EXIT

# value of one attribute of an XML element, or nothing
attribute() {
    local pattern="$1=\"([0-9]+)\""
    [[ "$2" =~ $pattern ]] && echo "${BASH_REMATCH[1]}"
}

for binary in "$@"; do
    suite=$(basename "$binary")
    suite=${suite#test_}
    if [ ! -x "$binary" ]; then
        echo "run_unit.sh: $binary is missing" >&2
        status=1
        failed=$((failed + 1))
        continue
    fi

    # cases held, so that a crash fails every one of them
    listed=$("$binary" --list-tests --reporter xml 2>/dev/null | grep -c '<TestCase>')

    # run in declared order with a fixed seed
    report="$reports/$suite.xml"
    "$binary" --order decl --rng-seed 1 --reporter console --reporter "xml::out=$report" 2>&1
    code=$?

    summary=$(grep -o '<OverallResultsCases [^>]*>' "$report" 2>/dev/null | tail -n 1)
    successes=$(attribute successes "$summary")
    failures=$(attribute failures "$summary")
    expected=$(attribute expectedFailures "$summary")
    skips=$(attribute skips "$summary")

    # A case that did not pass outright counts as failed, skipped and
    # expected failures included, so that no check leaves the total unseen.
    if [ -n "$successes" ] && [ -n "$failures" ] && [ -n "$expected" ] && [ -n "$skips" ]; then
        suite_passed=$successes
        suite_failed=$((failures + expected + skips))
        [ "$listed" -gt $((suite_passed + suite_failed)) ] && suite_failed=$((listed - suite_passed))
        [ "$code" -ne 0 ] && [ "$suite_failed" -eq 0 ] && suite_failed=1
    else
        echo "run_unit.sh: $binary printed no summary (exit code $code)" >&2
        suite_passed=0
        suite_failed=$((listed > 0 ? listed : 1))
    fi

    echo "$suite: $suite_passed passed, $suite_failed failed"
    passed=$((passed + suite_passed))
    failed=$((failed + suite_failed))
    [ "$code" -eq 0 ] && [ "$suite_failed" -eq 0 ] || status=1
done

echo "unit: $passed passed, $failed failed"
exit $status
