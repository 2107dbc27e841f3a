#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# interp.sh  interpolator steps from the shared clock path
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bin=$root/build/bin
source "$root/benches/cpu_time.sh"
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"

fail() {
    echo "interp: $*" >&2
    exit 1
}

for tool in period_pwl interp_steps; do
    [ -x "$bin/$tool" ] || fail "missing $bin/$tool (run make build)"
done
command -v ngspice >/dev/null 2>&1 || fail "ngspice is not installed"

# The decks include the corner's header and cells by their names in the run
# folder, and the lane levels beside them in benches/.
cd "$run"
[ -f header.spice ] && [ -f cells.spice ] || fail "no header.spice or cells.spice in $run"

# ngspice can end with exit code 0 after an error, so each deck echoes a
# marker as its last step and a log without it counts as failed.
spice() {
    local deck=$1 log=$2
    if ! ngspice -b "$root/benches/$deck" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "ngspice failed on $deck (see $log)"
    fi
    if ! grep -q '^deck_done' "$log"; then
        tail -n 20 "$log" >&2
        fail "ngspice did not finish $deck (see $log)"
    fi
    if grep -qiE '^error|simulation interrupted|timestep too small|failed!' "$log"; then
        grep -iE '^error|simulation interrupted|timestep too small|failed!' "$log" | head -n 5 >&2
        fail "ngspice reported an error in $deck"
    fi
}

# figure NAME FILE: the value printed as "NAME = value"
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure '$1' in $2"
    printf '%s\n' "$value"
}

# ----------------------------------------------------------------------------
# Shared clock path
# ----------------------------------------------------------------------------
spice interp_path.sp path.log
phase0=$(figure phase_path_code0_ps path.log)
cross=$(figure tap_cross path.log)

# The repeated period starts where I crosses zero and is delayed back onto
# the run's own phase. The sweep's operating point then has no differential
# input at code 0, so clk_c2c's coupling capacitors start near their settled
# charge. A 5 ps grid keeps the sources within a millivolt of the run's
# waveform, and a finer one only adds breakpoints to the sweep.
"$bin/period_pwl" --wave far_tap.txt --from "$cross" --period 200e-12 --step 5e-12 \
    --signal 'tap_ip=s_ip' --signal 'tap_in=s_in' --signal 'tap_qp=s_qp' --signal 'tap_qn=s_qn' \
    --out tap_period.sp || fail "far tap capture failed"
delay=$(awk -v t="$cross" 'BEGIN { p = 200e-12; x = t - p * int(t / p); printf "%.6g", x }')
sed "s/) r=0\$/) r=0 td=$delay/" tap_period.sp >tap_sources.sp
[ "$(grep -c "td=$delay\$" tap_sources.sp)" = 4 ] || fail "far tap sources not delayed"

# ----------------------------------------------------------------------------
# Code counter
# ----------------------------------------------------------------------------
# The counter runs from code 48 to 63 to settle the lane clock from its
# operating point, then reads codes 0 to 63 and code 0 again, so both reads
# of code 0 follow the same codes. A window is whole periods plus one nominal
# step, so the code moves at the same place in the clock's cycle at every
# code, and its last edge, which is read, comes about 60 ps before the next
# change. A quadrant change moves the bias charge of every tail, so the first
# code of each quadrant holds two periods and the others one. s_mark toggles
# at the end of every window that is read.
stop_ps=19000
start=$(awk -v p="$phase0" 'BEGIN { x = 6.875 + p; x -= 200 * int(x / 200); printf "%.4f", 400 + x }')
awk -v start="$start" -v stop="$stop_ps" -v vdd="$SIGNOFF_VDD" 'BEGIN {
    edge = 20
    windows = 81
    for (k = 0; k < windows; k++) {
        code[k] = (k + 48) % 64
        periods = (code[k] % 16 == 0) ? 2 : 1
        finish[k] = (k == 0 ? start : finish[k - 1]) + 200 * periods + 200 / 64
    }
    if (finish[windows - 1] + 100 > stop) { print "counter runs past the transient" > "/dev/stderr"; exit 1 }
    for (bit = 0; bit <= 6; bit++) {
        name = bit < 6 ? "c" bit : "mark"
        line = sprintf("Vs_%s s_%s 0 pwl(0 %s", name, name, bit < 6 ? int(code[0] / 2 ^ bit) % 2 * vdd : 0)
        level = bit < 6 ? int(code[0] / 2 ^ bit) % 2 : 0
        for (k = 0; k < windows; k++) {
            if (bit < 6)
                next_level = k + 1 < windows ? int(code[k + 1] / 2 ^ bit) % 2 : level
            else
                next_level = k >= 16 ? 1 - level : level
            if (next_level != level) {
                line = line sprintf("\n+ %.4fp %s %.4fp %s", finish[k], level * vdd, finish[k] + edge, next_level * vdd)
                level = next_level
            }
        }
        print line ")"
    }
}' >code_sources.sp || fail "code counter failed"

# ----------------------------------------------------------------------------
# Code sweep
# ----------------------------------------------------------------------------
spice interp_codes.sp codes.log

# 65 reads: codes 0 to 63, then code 0 again
"$bin/interp_steps" --wave codes_wave.txt --windows 65 --reference 200e-12 --period 200e-12 >steps.txt \
    || fail "code phases failed"

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
for name in swing_far_mvppd swing_far_i_mvppd swing_far_q_mvppd tap_phase_ps; do
    echo "$name = $(figure "$name" path.log)"
done
for name in step_max_ps step_min_ps reversals wrap_repeat_ps phase_code0_ps phase_ps_wrap; do
    echo "$name = $(figure "$name" steps.txt)"
done
for code in $(seq 0 63); do
    echo "phase_ps_$code = $(figure "phase_ps_$code" steps.txt)"
done
print_cpu_minutes
