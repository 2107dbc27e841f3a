#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# clock_mismatch.sh  clock path steps and duty cycle over mismatch seeds
# ----------------------------------------------------------------------------
set -euo pipefail

# The whole script is one function, read before it runs, so that an edit of
# this file cannot change a run that is under way.
main() {

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
bin=$root/build/bin

fail() {
    echo "clock_mismatch: $*" >&2
    exit 1
}

# figure NAME FILE: the value printed as "NAME = value"
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure '$1' in $2"
    printf '%s\n' "$value"
}

# ----------------------------------------------------------------------------
# Mismatch and read codes, shared by runs and reports
# ----------------------------------------------------------------------------
# Mismatch is a delvtrand shift of sigma_mv at one fin, scaled by
# 1/sqrt(fins); the duty run reads the slicer clocks at duty_codes.
sigma_mv=10
duty_codes="0 8 16 24 32 40 48 56"

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
# report prints every seed's figures and the worst over the seeds of the run
# folder $run (seed_list, steps), from the seeds' logs. It runs after the
# seeds, and alone with --report on a finished run folder.
# duty_error_ps is the largest high-time error of either slicer clock and
# spacing_error_ps the largest error of the odd clock's rising edge against
# half a period after the even clock's, over the held codes.
# settled LOG NAME CODE: the settled value from the three reads of a code
# (settled_read: the limit of a geometric decay whose second change is at
# most 0.75 of the first, else the last read), with " last_read" after it
# where the reads were not extrapolated.
settled() {
    local reads=() read out value
    for read in 0 1 2; do
        reads+=("$(figure "${2}_$((10 * $3 + read))" "$1")")
    done
    out=$("$bin/settled_read" --reads "$(IFS=,; echo "${reads[*]}")") || fail "settled_read failed on $2 code $3 in $1"
    value=$(printf '%s\n' "$out" | awk '$1 == "settled" && $2 == "=" { printf "%.4f", $3 }')
    [ -n "$value" ] || fail "settled_read printed no value for $2 code $3 in $1"
    case "$(printf '%s\n' "$out" | awk '$1 == "extrapolated" && $2 == "=" { print $3 }')" in
        1) echo "$value" ;;
        0) echo "$value last_read" ;;
        *) fail "settled_read printed no extrapolated flag for $2 code $3 in $1" ;;
    esac
}

report() {
    local summary=$run/summary.txt seed folder name step reversals duty spacing where code clock line value basis user system cpu items item total
    : >"$summary"
    : >"$run/where.txt"
    : >"$run/codes.txt"
    for seed in "${seed_list[@]}"; do
        folder=$run/seed$seed
        name=seed$seed
        [ "$seed" -eq 0 ] && name=nominal
        step=-
        reversals=-
        if [ "$steps" = 1 ]; then
            step=$(figure step_max_ps "$folder/interp.out")
            reversals=$(figure reversals "$folder/interp.out")
        fi
        duty=0
        spacing=0
        where=none
        for code in $duty_codes; do
            for clock in duty_clk duty_clkb spacing; do
                line=$(settled "$folder/duty/duty.log" "${clock}_ps" "$code") \
                    || fail "no settled value of $clock at code $code for seed $seed"
                read -r value basis <<<"$line"
                echo "${clock}_ps_code${code}_$name = $value${basis:+ ($basis)}" >>"$run/codes.txt"
                if awk -v a="$value" -v b="$( [ $clock = spacing ] && echo "$spacing" || echo "$duty")" \
                    'BEGIN { exit !((a < 0 ? -a : a) > b) }'; then
                    value=$(awk -v a="$value" 'BEGIN { printf "%.4f", (a < 0 ? -a : a) }')
                    if [ "$clock" = spacing ]; then
                        spacing=$value
                    else
                        duty=$value
                        where=${clock#duty_}_code$code
                    fi
                fi
            done
        done
        read -r user system <"$folder/cpu.txt"
        cpu=$(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.2f", (u + s) / 60 }')
        items=("duty_error_ps $duty" "spacing_error_ps $spacing" "cpu_minutes $cpu")
        [ "$steps" = 0 ] || items=("step_max_ps $step" "reversals $reversals" "${items[@]}")
        for item in "${items[@]}"; do
            echo "${item% *}_$name = ${item#* }"
        done
        echo "duty_worst_at_$name = $where" >>"$run/where.txt"
        [ -s "$folder/integration.txt" ] || fail "no integration.txt for seed $seed"
        echo "integration_$name = $(cat "$folder/integration.txt")" >>"$run/where.txt"
        [ "$seed" -eq 0 ] || echo "$seed $step $reversals $duty $spacing $cpu" >>"$summary"
    done
    sed 's/^/# /' "$run/where.txt" "$run/codes.txt"

    total=0
    for seed in "${seed_list[@]}"; do
        read -r user system <"$run/seed$seed/cpu.txt"
        total=$(awk -v t="$total" -v u="$user" -v s="$system" 'BEGIN { printf "%.2f", t + (u + s) / 60 }')
    done
    echo "cpu_minutes = $total"
    [ -s "$summary" ] || return 0

    awk -v swept="$steps" '{
            count++
            if (swept && $2 > step) step = $2
            if (swept && $3 > reversals) reversals = $3
            if ($4 > duty) { duty = $4; duty_seed = $1 }
            if ($5 > spacing) { spacing = $5; spacing_seed = $1 }
        }
        END {
            printf "seeds = %d\n", count
            if (swept) {
                printf "step_max_ps = %.4f\n", step
                printf "reversals = %d\n", reversals
            }
            printf "duty_error_ps = %.4f\n", duty
            printf "duty_error_seed = %d\n", duty_seed
            printf "spacing_error_ps = %.4f\n", spacing
            printf "spacing_error_seed = %d\n", spacing_seed
            printf "vth_sigma_mv = %d\n", '"$sigma_mv"'
        }' "$summary"
}

# ----------------------------------------------------------------------------
# Results table from the logs of finished runs
# ----------------------------------------------------------------------------
# Each corner names one or more logs (CORNER=LOG,LOG), whose per-seed
# figures are merged, so a corner run in parts gives the same line.
if [ "${1:-}" = --table ]; then
    [ "$#" -ge 3 ] || fail "usage: clock_mismatch.sh --table OUT CORNER=LOG[,LOG]..."
    local out=$2 item corner logs line
    shift 2
    {
        echo "# generated by benches/clock_mismatch.sh --table in make clock-mismatch-table, from the runs of make clock-mismatch (signoff sim benches/design.toml clock_mismatch --corner C)"
        echo "# logs: $*"
        echo "# delvtrand, sigma 10 mV at one fin over sqrt(fins), every transistor of clk_rx, clk_buffer, clk_interp and clk_c2c"
        echo "# duty_error_ps: worst high-time error of either slicer clock over codes 0, 8, ..., 56 and the seeds"
        echo "# each code's error: the limit of its three reads where they decay with a ratio of at most 0.75, else the last read (settled_read)"
        echo "# step_max_ps and reversals read - where the corner ran without the code sweep (CLOCK_MISMATCH_STEPS=0)"
        echo "# spacing_error_ps: worst error of the odd clock's rising edge against half a period after the even clock's"
        echo "# corner seeds step_max_ps reversals duty_error_ps spacing_error_ps duty_error_nominal_ps"
        for item in "$@"; do
            corner=${item%%=*}
            IFS=, read -r -a logs <<<"${item#*=}"
            for log in "${logs[@]}"; do
                [ -f "$log" ] || fail "no log $log"
            done
            line=$(awk -v corner="$corner" '
                $2 == "=" && $1 ~ /_seed[0-9]+$/ {
                    name = $1; seed = name; sub(/.*_seed/, "", seed); sub(/_seed[0-9]+$/, "", name)
                    if ($3 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "garbled " $0 > "/dev/stderr"; exit 1 }
                    value[name, seed] = $3 + 0; seen[seed] = 1
                }
                $2 == "=" && $1 == "duty_error_ps_nominal" { nominal = $3 + 0 }
                END {
                    for (seed in seen) {
                        for (n = split("duty_error_ps spacing_error_ps", names, " "); n > 0; n--)
                            if (!((names[n], seed) in value)) { print "seed " seed " lacks " names[n] > "/dev/stderr"; exit 1 }
                        swept = (("step_max_ps", seed) in value) && (("reversals", seed) in value)
                        if (count > 0 && swept != all_swept) { print "seeds with and without the code sweep" > "/dev/stderr"; exit 1 }
                        all_swept = swept
                        count++
                        if (swept && value["step_max_ps", seed] > step) step = value["step_max_ps", seed]
                        if (swept && value["reversals", seed] > reversals) reversals = value["reversals", seed]
                        if (value["duty_error_ps", seed] > duty) duty = value["duty_error_ps", seed]
                        if (value["spacing_error_ps", seed] > spacing) spacing = value["spacing_error_ps", seed]
                    }
                    if (count == 0 || nominal == "") { print "no seeds or no nominal run" > "/dev/stderr"; exit 1 }
                    step_text = all_swept ? sprintf("%.4f", step) : "-"
                    reversals_text = all_swept ? sprintf("%d", reversals) : "-"
                    printf "%-6s %5d %11s %9s %13.4f %16.4f %21.4f\n", corner, count, step_text, reversals_text, duty, spacing, nominal
                }' "${logs[@]}") || fail "cannot read the figures of $corner"
            echo "$line"
        done
    } >"$out.tmp"
    mv "$out.tmp" "$out"
    exit 0
fi

# ----------------------------------------------------------------------------
# Report of a finished run folder
# ----------------------------------------------------------------------------
# --report RUN_FOLDER prints the figures of a run whose seed folders are
# kept, as the run printed them, so a change of the report can be applied
# to the logs without running ngspice again.
if [ "${1:-}" = --report ]; then
    [ "$#" -eq 2 ] || fail "usage: clock_mismatch.sh --report RUN_FOLDER"
    [ -x "$bin/settled_read" ] || fail "missing $bin/settled_read (run make build)"
    run=$(cd "$2" 2>/dev/null && pwd) || fail "no run folder $2"
    local folder swept=0
    seed_list=()
    for folder in "$run"/seed*; do
        [ -d "$folder" ] || continue
        [[ ${folder##*/seed} =~ ^[0-9]+$ ]] || fail "$folder is not a seed folder"
        [ -f "$folder/duty/duty.log" ] && [ -f "$folder/cpu.txt" ] && [ -f "$folder/integration.txt" ] \
            || fail "seed folder $folder is not finished"
        [ ! -f "$folder/interp.out" ] || swept=$((swept + 1))
        seed_list+=("${folder##*/seed}")
    done
    [ "${#seed_list[@]}" -gt 0 ] || fail "no seed folders in $run"
    IFS=$'\n' read -r -d '' -a seed_list < <(printf '%s\n' "${seed_list[@]}" | sort -n; printf '\0')
    case $swept in
        0) steps=0 ;;
        "${#seed_list[@]}") steps=1 ;;
        *) fail "seeds with and without the code sweep in $run" ;;
    esac
    echo "mismatch: report of $run"
    report
    exit 0
fi

[ "$#" -eq 0 ] || fail "usage: clock_mismatch.sh [--table OUT CORNER=LOG... | --report RUN_FOLDER]"

run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
[ -x "$bin/mismatch_alters" ] || fail "missing $bin/mismatch_alters (run make build)"
[ -x "$bin/settled_read" ] || fail "missing $bin/settled_read (run make build)"
command -v ngspice >/dev/null 2>&1 || fail "ngspice is not installed"
cd "$run"
run=$(pwd)
[ -f header.spice ] && [ -f cells.spice ] || fail "no header.spice or cells.spice in $run"

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# The mismatch (sigma_mv above) goes on every transistor of both phases'
# pads, clk_rx and clk_buffer chains and of the lane clock (clk_interp and
# clk_c2c). The interpolator's kit-cell code decoder is static and left out.
# Seed 0 is the nominal run.
seeds=${CLOCK_MISMATCH_SEEDS:-0 1 2 3 4 5 6 7 8}
parts=${CLOCK_MISMATCH_PARTS:-2}   # ngspice processes at a time
steps=${CLOCK_MISMATCH_STEPS:-1}   # 0 leaves out the code sweep and its step figures
settle_code=56               # held from the operating point and not read
settle_ps=1800
hold_ps=1800                 # three reads 600 ps apart, see clock_mismatch_duty.sp

# Integration: every seed runs first with the trapezoidal method, as the
# interp bench does. Where one of its decks stops with a time step too
# small, the whole seed runs again with gear, then with gear and a gmin of
# 1e-10 S, then with gear and 0.1 fF from every node to ground. Each of the
# first three stopped some seed at ff at the bias cell (n1 or nbias), and
# gear with that gmin stopped a seed's duty run at tt on its operating point,
# so no one setting runs every seed at every corner
# (docs/notes/clock-mismatch-ff.md). The setting that ran is kept in the
# seed's integration.txt and printed with its figures.
integration_names=(trapezoidal gear gear_gmin gear_cshunt)
integration_options=("" ".option method=gear" ".option method=gear gmin=1e-10" ".option method=gear cshunt=1e-16")

# A run may take a part of the seeds (CLOCK_MISMATCH_SEEDS="2 3 4") and the
# table merges the parts.
read -r -a seed_list <<<"$seeds"
for seed in "${seed_list[@]}"; do
    [[ $seed =~ ^[0-9]+$ ]] || fail "CLOCK_MISMATCH_SEEDS holds '$seed', not a seed number"
done
[[ $parts =~ ^[1-9][0-9]*$ ]] || fail "CLOCK_MISMATCH_PARTS holds '$parts', not a process count"
[[ $steps =~ ^[01]$ ]] || fail "CLOCK_MISMATCH_STEPS holds '$steps', not 0 or 1"
[ "${#seed_list[@]}" -gt 0 ] || fail "CLOCK_MISMATCH_SEEDS is empty"

# ----------------------------------------------------------------------------
# Netlist of the clock path levels
# ----------------------------------------------------------------------------
# mismatch_alters reads one flat file, so the lane levels are written out
# beside the cells. Kit cells go in as empty shells: in the clock path they
# are only the interpolator's static code decoder, and cells.spice holds two
# views of each whose devices are named differently.
netlist=$run/clock_netlist.sp
awk '/^\.include/ { next }
    tolower($1) == ".subckt" { kit = tolower($2) ~ /_asap7_75t_r$/ }
    tolower($1) == ".ends" { print; kit = 0; next }
    !kit || tolower($1) == ".subckt" { print }' cells.spice >"$netlist" || fail "cannot write $netlist"
cat "$root/benches/lane_levels.sp" >>"$netlist"

# ----------------------------------------------------------------------------
# Seed folders
# ----------------------------------------------------------------------------
# Every seed reruns the interp bench in its own folder, whose header adds the
# alters. The shared path's devices sit under xcpi and xcpq of the path deck
# and the lane clock's under xrxc of both decks. The shared path draws the
# seed's first numbers and the lane clock the ones after them. ngspice
# reports an alter of a device that the deck does not hold as an error, so
# the path deck's alter script replaces itself with the lane clock's alone
# for the code sweep, and each deck prints which one it ran.
prepare() {
    local seed=$1 folder=$run/seed$1 sigma=$sigma_mv next check
    [ "$seed" -eq 0 ] && sigma=0
    mkdir -p "$folder/duty"
    cp cells.spice "$folder/cells.spice"
    cp cells.spice "$folder/duty/cells.spice"
    printf '.include %s\n.include %s\n' "$run/header.spice" "$root/benches/clock_mismatch_alter.sp" \
        >"$folder/header_base.spice"
    printf '.include %s\n.include %s\n' "$run/header.spice" "$root/benches/clock_mismatch_duty.sp" \
        >"$folder/duty/header_base.spice"

    "$bin/mismatch_alters" --netlist "$netlist" --cell rx_clock_phase --instance xcpi --instance xcpq \
        --seed "$seed" --sigma-mv "$sigma" --out "$folder/shared.ngs" >"$folder/shared_alters.log" \
        || fail "mismatch_alters failed on the shared path for seed $seed"
    next=$(figure next_index "$folder/shared_alters.log")
    "$bin/mismatch_alters" --netlist "$netlist" --cell rx_lane_clock --instance xrxc \
        --seed "$seed" --sigma-mv "$sigma" --first-index "$next" --out "$folder/lane.ngs" >"$folder/lane_alters.log" \
        || fail "mismatch_alters failed on the lane clock for seed $seed"

    # The last lane clock alter is read back in every run.
    check=$(awk '$1 == "alter" { device = $2; value = $NF } END { print device, value }' "$folder/lane.ngs")
    echo "${check#* }" >"$folder/mismatch_expected.txt"
    {
        cat "$folder/lane.ngs"
        echo "let mismatch_readback = ${check% *}"
        echo "echo \"mismatch_readback = \$&mismatch_readback\""
        echo "echo \"mismatch_stage = 2\""
    } >"$folder/lane_only.ngs"
    cp "$folder/lane_only.ngs" "$folder/duty/mismatch.ngs"
    {
        cat "$folder/lane_only.ngs"
        grep -v '^\*ng_script' "$folder/shared.ngs"
        echo "echo \"mismatch_stage = 1\""
        echo "shell mv lane_only.ngs mismatch.ngs"
    } >"$folder/mismatch.ngs"
    cp "$folder/mismatch.ngs" "$folder/mismatch_start.ngs"
    cp "$folder/lane_only.ngs" "$folder/lane_only_start.ngs"
}

# stage LOG N: the deck ran alter script N (1 with the shared path, 2 without)
stage() {
    [ "$(figure mismatch_stage "$1")" = "$2" ] || fail "$1 did not run alter script $2"
}

# readback LOG FOLDER: the device read back holds the value that was altered
readback() {
    local got expected
    got=$(figure mismatch_readback "$1")
    expected=$(cat "$2/mismatch_expected.txt")
    awk -v got="$got" -v expected="$expected" 'BEGIN { exit !(got - expected < 1e-6 && expected - got < 1e-6) }' \
        || fail "mismatch readback $got in $1, expected $expected"
}

# ----------------------------------------------------------------------------
# Duty-cycle run
# ----------------------------------------------------------------------------
# The lane clock holds a few codes from the far tap of the seed's own shared
# path, with the sweep's real slicer and divider clock pins as load. The
# first code is held from the operating point and not read, because the
# settling from there is far larger than after a code change and does not
# decay geometrically, so every code read follows an ordinary change.
# The code's bits change over 100 ps: with 20 ps edges the ff transient
# stopped with a time step too small at the bias node (xbias.nint) when
# three bits fell together (code 56 to 0); the first read comes 240 ps after
# a change and the reads 600 ps apart follow its decay, so the edge sets
# only the first read (docs/notes/clock-mismatch-ff.md).
duty_plan() {
    local folder=$1
    awk -v codes="$settle_code $duty_codes" -v settle="$settle_ps" -v hold="$hold_ps" -v vdd="$SIGNOFF_VDD" \
        -v plan="$folder/duty_plan.ngs" 'BEGIN {
        count = split(codes, code, " ")
        edge = 100
        for (bit = 0; bit < 6; bit++) {
            level = int(code[1] / 2 ^ bit) % 2
            line = sprintf("Vs_c%d s_c%d 0 pwl(0 %s", bit, bit, level * vdd)
            for (k = 2; k <= count; k++) {
                next_level = int(code[k] / 2 ^ bit) % 2
                change = settle + (k - 2) * hold
                if (next_level != level)
                    line = line sprintf("\n+ %dp %s %dp %s", change, level * vdd, change + edge, next_level * vdd)
                level = next_level
            }
            print line ")"
        }
        print "*ng_script" > plan
        printf "let code_count = %d\n", count - 1 > plan
        printf "let codes = vector(%d)\n", count - 1 > plan
        for (k = 2; k <= count; k++) printf "let codes[%d] = %d\n", k - 2, code[k] > plan
        printf "let first_window = %dp\n", settle + hold > plan
        printf "let hold_time = %dp\n", hold > plan
        printf "let stop_time = %dp\n", settle + (count - 1) * hold > plan
    }' >"$folder/code_sources.sp" || fail "duty code plan failed"
}

# ----------------------------------------------------------------------------
# One seed
# ----------------------------------------------------------------------------
# The interp bench runs whole in the seed's folder; then the duty run takes
# the far tap sources that it wrote.

# The operating point of the duty run can need source stepping, and ngspice
# then warns that gmin stepping failed, so only a failed measure counts.
check_log() {
    local log=$1
    if ! grep -q '^deck_done' "$log"; then
        tail -n 20 "$log" >&2
        fail "ngspice did not finish (see $log)"
    fi
    if grep -qiE '^error|simulation interrupted|timestep too small|failed!' "$log"; then
        grep -iE '^error|simulation interrupted|timestep too small|failed!' "$log" | head -n 5 >&2
        fail "ngspice reported an error (see $log)"
    fi
}

# path_only FOLDER: the interp bench's path deck and far tap sources alone,
# written as interp.sh writes them
path_only() {
    local folder=$1 cross delay
    (cd "$folder" && ngspice -b "$root/benches/interp_path.sp" >path.log 2>&1) \
        || { tail -n 20 "$folder/path.log" >&2; fail "ngspice failed on the path deck in $folder"; }
    check_log "$folder/path.log"
    cross=$(figure tap_cross "$folder/path.log")
    (cd "$folder" && "$bin/period_pwl" --wave far_tap.txt --from "$cross" --period 200e-12 --step 5e-12 \
        --signal 'tap_ip=s_ip' --signal 'tap_in=s_in' --signal 'tap_qp=s_qp' --signal 'tap_qn=s_qn' \
        --out tap_period.sp) || fail "far tap capture failed in $folder"
    delay=$(awk -v t="$cross" 'BEGIN { p = 200e-12; x = t - p * int(t / p); printf "%.6g", x }')
    sed "s/) r=0\$/) r=0 td=$delay/" "$folder/tap_period.sp" >"$folder/tap_sources.sp"
    [ "$(grep -c "td=$delay\$" "$folder/tap_sources.sp")" = 4 ] || fail "far tap sources not delayed in $folder"
}

one_seed() {
    local seed=$1 folder=$run/seed$1
    if [ "$steps" = 1 ]; then
        (cd "$root" && SIGNOFF_DIR=$folder bash benches/interp.sh) >"$folder/interp.out" 2>"$folder/interp.err" \
            || { tail -n 20 "$folder/interp.err" >&2; fail "interp bench failed for seed $seed"; }
        readback "$folder/codes.log" "$folder"
        stage "$folder/codes.log" 2
    else
        path_only "$folder"
    fi
    readback "$folder/path.log" "$folder"
    stage "$folder/path.log" 1

    cp "$folder/tap_sources.sp" "$folder/duty/tap_sources.sp"
    duty_plan "$folder/duty"
    (cd "$folder/duty" && ngspice -b "$root/benches/interp_codes.sp" >duty.log 2>&1) \
        || { tail -n 20 "$folder/duty/duty.log" >&2; fail "ngspice failed on the duty run for seed $seed"; }
    check_log "$folder/duty/duty.log"
    readback "$folder/duty/duty.log" "$folder"
    stage "$folder/duty/duty.log" 2
}

# attempt SEED K: the seed's headers with integration K, its alter scripts
# as prepare wrote them, and none of a former attempt's logs
attempt() {
    local folder=$run/seed$1 options=${integration_options[$2]}
    cp "$folder/header_base.spice" "$folder/header.spice"
    cp "$folder/duty/header_base.spice" "$folder/duty/header.spice"
    if [ -n "$options" ]; then
        printf '%s\n' "$options" >>"$folder/header.spice"
        printf '%s\n' "$options" >>"$folder/duty/header.spice"
    fi
    cp "$folder/mismatch_start.ngs" "$folder/mismatch.ngs"
    cp "$folder/lane_only_start.ngs" "$folder/lane_only.ngs"
    rm -f "$folder/path.log" "$folder/codes.log" "$folder/interp.out" "$folder/interp.err" "$folder/duty/duty.log"
}

# timed_seed SEED: one seed, with the CPU seconds of all its attempts'
# processes in cpu.txt and the integration that ran in integration.txt
timed_seed() {
    local seed=$1 folder=$run/seed$1
    (
        for k in "${!integration_names[@]}"; do
            attempt "$seed" "$k"
            if ( one_seed "$seed" ); then
                echo "${integration_names[k]}" >"$folder/integration.txt"
                times >"$folder/times.txt"
                exit 0
            fi
            grep -qi 'timestep too small' "$folder/path.log" "$folder/codes.log" "$folder/duty/duty.log" 2>/dev/null \
                || exit 1
            echo "clock_mismatch: seed $seed stopped on a time step with ${integration_names[k]}" >&2
        done
        exit 1
    ) || fail "seed $seed failed"
    awk 'NR == 2 {
        for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); cpu[i] = part[1] * 60 + part[2] }
        print cpu[1], cpu[2]
    }' "$folder/times.txt" >"$folder/cpu.txt"
    [ -s "$folder/cpu.txt" ] || fail "no CPU time for seed $seed"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
echo "mismatch: delvtrand, sigma $sigma_mv mV at one fin over sqrt(fins), clk_rx, clk_buffer, clk_interp and clk_c2c"
echo "mismatch: integration ${integration_names[*]}, the next one only where a seed stops on a time step"
for seed in "${seed_list[@]}"; do
    prepare "$seed"
done

pids=()
for ((part = 0; part < parts; part++)); do
    (
        for ((index = part; index < ${#seed_list[@]}; index += parts)); do
            timed_seed "${seed_list[index]}"
        done
    ) &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done
[ "$status" -eq 0 ] || fail "a seed failed"

report
}

main "$@"
