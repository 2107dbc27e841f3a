#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset_test.sh  Icarus reset test of the training logic
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/logic_reset}}
mkdir -p "$work"

iverilog -g2012 -o "$work/reset_test.vvp" -s reset_test "$root/tests/logic/reset_test.sv" "$root"/rtl/*.sv
vvp -n "$work/reset_test.vvp" | tee "$work/reset_test.log"

# the figure must be there and zero
count=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset_test.log")
if [ -z "$count" ]; then
    echo "reset_test.sh: no reset_unknown_outputs figure" >&2
    exit 1
fi
[ "$count" -eq 0 ]
