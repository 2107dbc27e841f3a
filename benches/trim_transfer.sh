#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# trim_transfer.sh  slicer trim thresholds in two receivers
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
source "$root/benches/cpu_time.sh"
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

fail() {
    echo "trim_transfer: $*" >&2
    exit 1
}

command -v ngspice >/dev/null 2>&1 || fail "ngspice is not installed"

# The deck includes the corner's header and cells by their names in the run
# folder, and the lane levels beside it in benches/.
cd "$run"
[ -f header.spice ] && [ -f cells.spice ] || fail "no header.spice or cells.spice in $run"

log=trim_transfer.log
if ! ngspice -b "$root/benches/trim_transfer.sp" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "ngspice failed (see $log)"
fi
grep -q '^deck_done' "$log" || fail "ngspice did not finish (see $log)"
if grep -qiE '^error|simulation interrupted|timestep too small|failed!' "$log"; then
    grep -iE '^error|simulation interrupted|timestep too small|failed!' "$log" | head -n 5 >&2
    fail "ngspice reported an error (see $log)"
fi

# figures
names=()
for code in 0 32 63; do
    for receiver in offset lane; do
        names+=("${receiver}_even_code${code}_mv" "${receiver}_odd_code${code}_mv"
                "${receiver}_idle_min_code${code}_v" "${receiver}_idle_max_code${code}_v")
    done
done
names+=(offset_idle_op_code0_v lane_idle_op_code0_v)
for name in "${names[@]}"; do
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$log")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure '$name' in $log"
    printf '%s = %s\n' "$name" "$value"
done
print_cpu_minutes
