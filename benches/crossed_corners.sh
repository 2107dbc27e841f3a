#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossed_corners.sh  block benches at the crossed corners
# ----------------------------------------------------------------------------
set -euo pipefail

# The whole script is one function, read before it runs, so that an edit of
# this file cannot change a run that is under way.
main() {

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

fail() {
    echo "crossed_corners: $*" >&2
    exit 1
}

usage() {
    echo "usage: crossed_corners.sh [--jobs N] [--keep] [--out DIR] [--table FILE] [--table-only] [--corners C,C] [--benches B,B]" >&2
    exit 2
}

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
config=benches/crossed.toml
out=build/signoff/crossed
table=benches/crossed_corners.txt
corners=(ss_cold ss_cold_high ff_hot_low ss_fast_rc ff_slow_rc)
benches=(tx_driver_rout tx_serializer pad_esd_ac return_loss rx_term_drift supply_ring
         rx_preamp_ac rx_slicer rx_demux offset clk_chain interp)
jobs=2
keep=0
table_only=0

while [ "$#" -gt 0 ]; do
    case $1 in
        --jobs)       [ "$#" -ge 2 ] || usage; jobs=$2; shift 2 ;;
        --keep)       keep=1; shift ;;
        --out)        [ "$#" -ge 2 ] || usage; out=$2; shift 2 ;;
        --table)      [ "$#" -ge 2 ] || usage; table=$2; shift 2 ;;
        --table-only) table_only=1; shift ;;
        --corners)    [ "$#" -ge 2 ] || usage; IFS=, read -r -a corners <<<"$2"; shift 2 ;;
        --benches)    [ "$#" -ge 2 ] || usage; IFS=, read -r -a benches <<<"$2"; shift 2 ;;
        *)            usage ;;
    esac
done
[[ $jobs =~ ^[1-9][0-9]*$ ]] || usage

# Budgets of the plan for the design decks, which carry no rows. A bound of
# "record" prints the figure without a judgement, and "near_tt" holds it
# within that many percent of the same bench's figure at tt. The slicer deck
# reads its trim at the slicer input with a fixed common mode, so the trim
# budget, which is referred to the preamp input, is judged on the offset
# bench's steps.
budgets="
tx_serializer  dcd_ps              max     3
tx_serializer  p_serializer_mw     max     1.0
tx_serializer  p_driver_mw         max     2.0
tx_serializer  pad_high_mv         record  -
tx_serializer  pad_low_mv          record  -
pad_esd_ac     pad_cap_ff          record  -
rx_preamp_ac   power_mw            max     1.5
rx_preamp_ac   tail_current_ua     near_tt 10
rx_slicer      power_uw            max     300
rx_slicer      clk_to_q_ps         record  -
rx_slicer      trim_step_mv        record  -
rx_slicer      trim_reach_pos_mv   record  -
rx_slicer      trim_reach_neg_mv   record  -
clk_chain      swing_rx_mvppd      min     300
clk_chain      swing_b1_mvppd      min     300
clk_chain      swing_b2_mvppd      min     300
clk_chain      swing_b3_mvppd      min     300
clk_chain      swing_far_mvppd     min     300
clk_chain      delay_far_ps        record  -
clk_chain      delay_sens_ps_per_mv record -
clk_chain      slew_far_mv_per_ps  record  -
clk_chain      idd_chain_ma        record  -
offset         step_max_mv         max     3
offset         step_min_mv         min     1.6
interp         step_min_ps         record  -
"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Each bench and corner is one signoff sim with its own folder. The log, the
# CPU seconds of the run and the state of the circuits are kept beside it,
# because signoff empties the folder itself.
circuit_state() {
    local head changed
    head=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
    changed=$(git status --porcelain -- circuits 2>/dev/null | awk '{ print $2 }' | while read -r file; do
        printf '%s:%s ' "$(basename "$file" .sp)" "$(sha1sum "$file" | cut -c1-8)"
    done)
    echo "$head ${changed:-clean}"
}

# the last two cores that this process may use
two_cores() {
    taskset -pc $$ | awk -F': ' '{ print $2 }' | tr ',' '\n' | awk -F- '
        { last = NF == 2 ? $2 : $1; for (c = $1; c <= last; c++) print c }' | tail -n 2 | paste -sd,
}

run_one() {
    local corner=$1 bench=$2 base=$out/$1/$2 at=() cores=()
    # --keep leaves a finished run as it is
    if [ "$keep" -eq 1 ] && [ -s "$base.cpu" ]; then
        return 0
    fi
    mkdir -p "$out/$corner"
    # The interp bench carries a doubled-wire row, which would rerun it.
    [ "$bench" = interp ] && at=(--at wire_scale=1)
    # The offset bench starts three ngspice processes of its own, so it is
    # held to two cores.
    [ "$bench" = offset ] && cores=(taskset -c "$(two_cores)")
    circuit_state >"$base.circuits"
    /usr/bin/time -f '%U %S' -o "$base.cpu" \
        "${cores[@]}" signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" --out "$base" >"$base.log" 2>&1 || true
    echo "$corner $bench done"
}

if [ "$table_only" -eq 0 ]; then
    command -v signoff >/dev/null 2>&1 || fail "signoff is not installed"
    [ -x /usr/bin/time ] || fail "missing /usr/bin/time"
    signoff validate "$config" >/dev/null || fail "$config does not validate"

    # The offset bench runs its own three ngspice processes, so it runs
    # alone after the others.
    for corner in "${corners[@]}"; do
        for bench in "${benches[@]}"; do
            [ "$bench" = offset ] && continue
            while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
                wait -n || true
            done
            run_one "$corner" "$bench" &
        done
    done
    # reference for the near_tt budgets
    for bench in "${benches[@]}"; do
        if [ "$bench" = rx_preamp_ac ]; then
            while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
                wait -n || true
            done
            run_one tt rx_preamp_ac &
        fi
    done
    wait
    for corner in "${corners[@]}"; do
        for bench in "${benches[@]}"; do
            [ "$bench" = offset ] && run_one "$corner" offset
        done
    done
fi

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# A row line of signoff reads "row NAME, STATUS on the schematic: VALUE UNIT
# (LIMIT) at CORNER". A bench that printed no row and no figure stopped, and
# its first error line is kept as the reason.
status=0
{
    echo "# generated by benches/crossed_corners.sh from signoff sim of $config; do not edit"
    printf '%-13s %-15s %-24s %-12s %-24s %-8s %s\n' corner bench row_or_figure value limit status cpu_min
    for corner in "${corners[@]}"; do
        for bench in "${benches[@]}"; do
            base=$out/$corner/$bench
            if [ ! -s "$base.cpu" ]; then
                printf '%-13s %-15s %-24s %-12s %-24s %-8s %s\n' "$corner" "$bench" - - - not_run -
                status=1
                continue
            fi
            cpu=$(awk 'NF == 2 { printf "%.2f", ($1 + $2) / 60 }' "$base.cpu" 2>/dev/null || true)
            [ -n "$cpu" ] || cpu=-
            logs=$(find "$base/spec/$bench" -name 'run.log' -o -name 'command.log' 2>/dev/null | sort | tr '\n' ' ')
            lines=$( {
                awk '
                    # a doubled-wire row is judged here at wire_scale 1, so it is left out
                    /^row [a-z0-9_]+_wire2,/ { next }
                    /^row [a-z0-9_]+, (met|missed|failed)/ {
                        name = $2; sub(/,$/, "", name)
                        state = $3
                        value = "-"; limit = "-"
                        if (match($0, /: -?[0-9.eE+-]+/)) value = sprintf("%.4g", substr($0, RSTART + 2, RLENGTH - 2))
                        if (match($0, /\([^)]*\)/)) limit = substr($0, RSTART + 1, RLENGTH - 2)
                        gsub(/at least /, ">=", limit)
                        gsub(/at most /, "<=", limit)
                        gsub(/ /, "", limit)
                        printf "%s %s %s %s %s\n", name, value, limit, state, "row"
                    }
                    /^row [a-z0-9_]+, not measured/ {
                        name = $2; sub(/,$/, "", name)
                        printf "%s - - stopped row\n", name
                    }' "$base.log"
                echo "$budgets" | awk -v bench="$bench" '$1 == bench { print $2, $3, $4 }' |
                while read -r figure bound value; do
                    found=$(cat $logs /dev/null | awk -v name="$figure" '
                        $1 == name && $2 == "=" { v = sprintf("%.4g", $3) } END { print v }')
                    if [ -z "$found" ]; then
                        echo "$figure - - stopped budget"
                    elif [ "$bound" = record ]; then
                        echo "$figure $found - recorded budget"
                    elif [ "$bound" = near_tt ]; then
                        typical=$(find "$out/tt/$bench/spec/$bench" -name run.log -exec cat {} + 2>/dev/null |
                            awk -v name="$figure" '$1 == name && $2 == "=" { v = $3 } END { print v }')
                        if [ -z "$typical" ]; then
                            echo "$figure $found no_tt_run missed budget"
                        else
                            verdict=$(awk -v x="$found" -v t="$typical" -v p="$value" \
                                'BEGIN { d = (x - t) / t * 100; print (d <= p && d >= -p) ? "met" : "missed" }')
                            echo "$figure $found $(printf '%.4g' "$typical")+-$value% $verdict budget"
                        fi
                    else
                        verdict=$(awk -v x="$found" -v b="$bound" -v l="$value" \
                            'BEGIN { ok = (b == "max") ? (x + 0 <= l + 0) : (x + 0 >= l + 0); print ok ? "met" : "missed" }')
                        sign=">="
                        [ "$bound" = max ] && sign="<="
                        echo "$figure $found $sign$value $verdict budget"
                    fi
                done
            } )
            if ! grep -q '^row ' "$base.log" && ! grep -qE "^$bench [a-z_0-9]+: [a-z]" "$base.log"; then
                reason=$(grep -m1 -iE 'error|timestep too small|failed|stopped' "$base.log" | cut -c1-100 | tr ' ' '_' || true)
                printf '%-13s %-15s %-24s %-12s %-24s %-8s %s\n' "$corner" "$bench" "${reason:-no_figure}" - - stopped "$cpu"
                status=1
                continue
            fi
            while read -r name value limit state kind; do
                [ -n "$name" ] || continue
                [ "$state" = met ] || [ "$state" = recorded ] || status=1
                printf '%-13s %-15s %-24s %-12s %-24s %-8s %s\n' "$corner" "$bench" "$name" "$value" "$limit" "$state" "$cpu"
            done <<<"$lines"
            # the reason of a stopped run, from signoff's own line
            if grep -q '^row [a-z0-9_]*, not measured' "$base.log"; then
                grep -m1 '^row [a-z0-9_]*, not measured' "$base.log" |
                    sed -e 's/^row [a-z0-9_]*, not measured: //' -e 's/; see .*//' -e "s/^/#   $corner $bench stopped: /"
            fi
        done
    done
    echo "# circuits of each run (git HEAD and circuits changed in the tree)"
    for corner in "${corners[@]}"; do
        for bench in "${benches[@]}"; do
            [ -f "$out/$corner/$bench.circuits" ] && echo "# $corner $bench: $(cat "$out/$corner/$bench.circuits")"
        done
    done
} >"$table"

cat "$table"
exit "$status"
}

main "$@"
