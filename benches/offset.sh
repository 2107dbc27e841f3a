#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# offset.sh  slicer offset calibration over mismatch seeds
# ----------------------------------------------------------------------------
set -euo pipefail

# The whole script is one function, read before it runs, so that an edit of
# this file cannot change a run that is under way.
main() {

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/benches/cpu_time.sh"
bin=$root/build/bin
deck=$root/benches/offset.sp
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}

fail() {
    echo "offset: $*" >&2
    exit 1
}

mode=bench
model_dir=
if [ "$#" -gt 0 ]; then
    [ "$1" = --model-inputs ] && [ "$#" -eq 2 ] || fail "usage: offset.sh [--model-inputs DIR]"
    mode=model
    mkdir -p "$2"
    model_dir=$(cd "$2" && pwd)
fi

for tool in mismatch_alters offset_figures; do
    [ -x "$bin/$tool" ] || fail "missing $bin/$tool (run make build)"
done
command -v ngspice >/dev/null 2>&1 || fail "ngspice is not installed"

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# Mismatch is a delvtrand shift at one fin, scaled by 1/sqrt(fins), on every
# transistor of both slicers. Seed 0 has none. The draw is set at 10.2 mV
# because the sixteen fixed seeds' shifts come out 1.1% below the draw's
# sigma, and the specification's 10 mV must be what the seeds apply.
sigma_mv=10.2
seeds=16
parts=3                      # ngspice processes at a time

if [ "$mode" = bench ]; then
    work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
else
    work=${SIGNOFF_DIR:-$model_dir}/offset_model
fi
mkdir -p "$work"
cd "$work"

# ----------------------------------------------------------------------------
# Run helpers
# ----------------------------------------------------------------------------
# ngspice can abort with exit code 0, so the deck echoes a marker at the end
# of its control block and a run without it counts as failed. The deck
# pauses its transients with stop, and ngspice reports each pause as an
# interruption, so only an interruption without a stop condition fails.
check_log() {
    local log=$1 stops interruptions
    if ! grep -q '^deck_done' "$log"; then
        tail -n 20 "$log" >&2
        fail "ngspice did not finish (see $log)"
    fi
    if grep -qiE '^error|aborted|timestep too small' "$log"; then
        grep -iE '^error|aborted|timestep too small' "$log" | head -n 5 >&2
        fail "ngspice reported an error (see $log)"
    fi
    stops=$(grep -c 'condition met: stop' "$log" || true)
    interruptions=$(grep -ci 'simulation interrupted' "$log" || true)
    [ "$stops" -eq "$interruptions" ] \
        || fail "ngspice was interrupted $interruptions times at $stops stops (see $log)"
}

# plan FOLDER FIRST COUNT CENTRE WINDOW DECISIONS...: one run's seeds, the
# centre and half width of the window at code 32 in mV, and the number of
# decisions of each stage (search, code found, 32, 0, 63, 31)
plan() {
    local folder=$1 first=$2 count=$3 centre=$4 window=$5 seed
    shift 5
    mkdir -p "$folder"
    printf '.include %s\n.include %s\n' "$header" "$netlist" >"$folder/offset_setup.sp"
    cat >"$folder/offset_plan.ngs" <<EOF
*ng_script
let first_seed = $first
let seed_count = $count
compose stage_decisions values $*
let residual_window_mv = 16
let mid_centre_mv = $centre
let mid_window_mv = $window
let reach_near_mv = 20
let reach_far_mv = 130
let carry_window_mv = 8
let first_read = 360p
let cycle = 200p
let settle_cycles = 1
EOF
    for ((seed = first; seed < first + count; seed++)); do
        local sigma=$sigma_mv
        [ "$seed" -eq 0 ] && sigma=0
        "$bin/mismatch_alters" --netlist "$netlist" --cell rx_slicer --instance xeven --instance xodd \
            --seed "$seed" --sigma-mv "$sigma" --out "$folder/mismatch_$seed.ngs" >"$folder/mismatch_$seed.log" \
            || fail "mismatch_alters failed for seed $seed"
        alters+=(--alters "$folder/mismatch_$seed.ngs")
    done
}

# alter scripts of every seed planned, for the applied sigma
alters=()

# run FOLDER...: the deck in each folder at once, then every log checked
run() {
    local folder pids=() status=0
    for folder in "$@"; do
        (cd "$folder" && exec ngspice -b "$deck" >offset.log 2>&1) &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do
        wait "$pid" || status=1
    done
    for folder in "$@"; do
        check_log "$folder/offset.log"
    done
    [ "$status" -eq 0 ] || fail "ngspice failed"
}

# ----------------------------------------------------------------------------
# Model inputs
# ----------------------------------------------------------------------------
# The trim transfer without mismatch at codes 0, 31, 32 and 63, and the
# threshold at code 32 of the first eight seeds, with fewer decisions than
# the bench. The model cycles through the seeds for its lanes.
if [ "$mode" = model ]; then
    # Without mismatch both slicers sit on the same threshold, and clocked
    # together they split on a probe that falls on it, so the window at code
    # 32 is centred off zero.
    # The seeds' code-32 window is 16 mV each way, because seed 2's odd
    # slicer sits at -8.75 mV with the trim's pull-ups in the netlist.
    plan nominal 0 1 0.3 40 0 0 6 5 5 4
    plan seeds_a 1 4 0 16 0 0 7 0 0 0
    plan seeds_b 5 4 0 16 0 0 7 0 0 0
    run nominal seeds_a seeds_b
    "$bin/offset_figures" --results seeds_a/offset.log --results seeds_b/offset.log --nominal nominal/offset.log \
        --generator "benches/offset.sh --model-inputs at ${SIGNOFF_CORNER:-tt}" \
        --slicer-txt "$model_dir/slicer.txt" --offsets-txt "$model_dir/offsets.txt" \
        || fail "offset_figures could not write the model inputs"
    exit 0
fi

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
echo "mismatch: delvtrand, sigma $sigma_mv mV at one fin over sqrt(fins), every transistor of both slicers"
folders=()
first=1
for ((part = 0; part < parts; part++)); do
    count=$(( (seeds - part + parts - 1) / parts ))
    plan "part$part" "$first" "$count" 0 24 6 8 12 8 8 7
    folders+=("part$part")
    first=$((first + count))
done
run "${folders[@]}"

results=()
for folder in "${folders[@]}"; do
    results+=(--results "$folder/offset.log")
done
# The sigma is taken from the shifts written to the seeds' alter scripts.
"$bin/offset_figures" "${results[@]}" "${alters[@]}" --netlist "$netlist" --cell rx_slicer \
    --instance xeven --instance xodd || fail "offset_figures failed"
print_cpu_minutes
}

main "$@"
