#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# clock_ripple.sh  slicer clock jitter from receiver supply ripple
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bin=$root/build/bin
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}

fail() {
    echo "clock_ripple: $*" >&2
    exit 1
}

# A failed part stops the script, so the other part's ngspice is stopped too.
trap 'kill $(jobs -p) 2>/dev/null || true' EXIT

[ -x "$bin/ripple_jitter" ] || fail "missing $bin/ripple_jitter (run make build)"
[ -x /usr/bin/time ] || fail "missing /usr/bin/time"
command -v ngspice >/dev/null 2>&1 || fail "ngspice is not installed"

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# CLOCK_RIPPLE_MVPP sets the ripple aimed at the die; 0 shows the settling
# and the simulator's own edge noise with the same schedule. The clock path's
# own load takes about 2.6% off the ripple that the package alone would give
# (30.67 mVpp for 31.5 aimed at ss), so the aim is raised by that much.
# CLOCK_RIPPLE_STEP_MAX sets the step ceiling. At 4 ps the converter's edges
# read up to 0.39 ps of extra jitter against a 1 ps ceiling, and 2 ps reads
# within 0.04 ps of 1 ps and 3 ps within 0.07 ps of 2 ps, so 3 ps is used.
period=200e-12
ripple_freq=510e6
ripple_mvpp=${CLOCK_RIPPLE_MVPP:-31.5}
load_allowance=1.026
first_window=2.6e-9          # start-up from the balanced operating point
settle=0.5e-9                # after a code step inside a quadrant
settle_quadrant=1.0e-9       # after a step that changes the quadrant bits
code_edge=20e-12
step_max=${CLOCK_RIPPLE_STEP_MAX:-3e-12}

# The eight codes run as two transients side by side. Each holds one
# quadrant change where a single transient would hold three, and the wall
# time halves.
parts=(low high)
jobs_op=()
jobs_tran=()
declare -A part_codes=([low]="0 8 16 24" [high]="32 40 48 56")

# ----------------------------------------------------------------------------
# Simulation helpers
# ----------------------------------------------------------------------------
# ngspice can end with exit code 0 after an error, so each deck echoes a
# marker as its last step and a log without it counts as failed.
spice() {
    local folder=$1 deck=$2 log=$1/${2%.sp}.log
    if ! (cd "$folder" && /usr/bin/time -f '%U %S' -o "${deck%.sp}.cpu" ngspice -b "$root/benches/$deck" \
        >"${deck%.sp}.log" 2>&1); then
        tail -n 20 "$log" >&2
        fail "ngspice failed on $deck in $folder (see $log)"
    fi
    if ! grep -q '^deck_done' "$log"; then
        tail -n 20 "$log" >&2
        fail "ngspice did not finish $deck in $folder (see $log)"
    fi
    if grep -qiE '^error|simulation interrupted|timestep too small|aborted|failed!' "$log"; then
        grep -iE '^error|simulation interrupted|timestep too small|aborted|failed!' "$log" | head -n 5 >&2
        fail "ngspice reported an error in $deck in $folder"
    fi
}

# figure NAME FILE: the value printed as "NAME = value"
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure '$1' in $2"
    printf '%s\n' "$value"
}

cpu_seconds() {
    awk 'NF == 2 && $1 ~ /^[0-9.]+$/ { cpu = $1 + $2; found = 1 } END { if (!found) exit 1; printf "%.1f", cpu }' "$1" \
        || fail "no CPU time in $1"
}

# ----------------------------------------------------------------------------
# Run folders, codes and judged windows
# ----------------------------------------------------------------------------
# Each code holds for its settling time and then one whole ripple period,
# which is judged; the code changes at the end of the window.
for part in "${parts[@]}"; do
    mkdir -p "$run/$part"
    cat >"$run/$part/clock_ripple_corner.sp" <<EOF
* corner of this run
.include $header
.include $netlist
.param vddtx = {vdd}
.param vddrx = {vdd}
EOF

    awk -v codes="${part_codes[$part]}" -v first="$first_window" -v settle="$settle" \
        -v settle_quadrant="$settle_quadrant" -v freq="$ripple_freq" -v edge="$code_edge" \
        -v windows="$run/$part/windows.txt" -v run="$run/$part/clock_ripple_run.sp" -v step_max="$step_max" 'BEGIN {
        count = split(codes, code, " ")
        start = first
        for (k = 1; k <= count; k++) {
            finish[k] = start + 1 / freq
            printf "window %d %.6e %.6e\n", code[k], start, finish[k] > windows
            if (k < count)
                start = finish[k] + (int(code[k] / 16) != int(code[k + 1] / 16) ? settle_quadrant : settle)
        }
        for (bit = 0; bit < 6; bit++) {
            level = int(code[1] / 2 ^ bit) % 2
            line = sprintf("Vs_c%d s_c%d 0 pwl(0 %s", bit, bit, level ? "{vddtx}" : "0")
            for (k = 1; k < count; k++) {
                next_level = int(code[k + 1] / 2 ^ bit) % 2
                if (next_level != level)
                    line = line sprintf("\n+ %.6e %s %.6e %s", finish[k], level ? "{vddtx}" : "0",
                                        finish[k] + edge, next_level ? "{vddtx}" : "0")
                level = next_level
            }
            print line ")"
        }
        printf ".param ripple_stop = %.6e\n", finish[count] + 20e-12 > run
        printf ".param ripple_step_max = %s\n", step_max > run
    }' >"$run/$part/clock_ripple_codes.sp" || fail "code schedule of $part failed"
done

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
for part in "${parts[@]}"; do
    spice "$run/$part" clock_ripple_op.sp &
    jobs_op[${#jobs_op[@]}]=$!
done
for job in "${jobs_op[@]}"; do
    wait "$job" || fail "operating point failed"
done

# ----------------------------------------------------------------------------
# Ripple source and the package's steady state
# ----------------------------------------------------------------------------
# The board source is v0 + A sin(wt). With the package (Rp, L) in series with
# the decap (Rd, C), the loop current is A / (Zp + Zd). The source amplitude
# gives the aimed ripple at the die, and the inductor current and the die,
# mid and decap nodes start at their values at t = 0 on that sinusoid, so the
# loop starts without a ring.
for part in "${parts[@]}"; do
    log=$run/$part/clock_ripple_op.log
    grep -q '^\.ic ' "$run/$part/clock_ripple_op.txt" 2>/dev/null || fail "no operating point in $part"
    awk -v target="$(awk -v a="$ripple_mvpp" -v b="$load_allowance" 'BEGIN { print a * b }')" -v freq="$ripple_freq" \
        -v current="$(figure supply_current "$log")" -v rp="$(figure package_r "$log")" \
        -v l="$(figure package_l "$log")" -v rd="$(figure decap_r "$log")" -v c="$(figure decap_c "$log")" '
        BEGIN {
            w = 2 * 3.14159265358979 * freq
            zd_re = rd; zd_im = -1 / (w * c)
            zt_re = rp + rd; zt_im = w * l - 1 / (w * c)
            amplitude = target / 2000 * sqrt(zt_re ^ 2 + zt_im ^ 2) / sqrt(zd_re ^ 2 + zd_im ^ 2)
            i_re = amplitude * zt_re / (zt_re ^ 2 + zt_im ^ 2)
            i_im = -amplitude * zt_im / (zt_re ^ 2 + zt_im ^ 2)
            die = i_re * zd_im + i_im * zd_re
            damp = i_im * rd
            mid = -i_im * rp
            printf ".param ripple_amplitude = %.6e\n", amplitude >> "'"$run/$part/clock_ripple_run.sp"'"
            printf ".param inductor_current = %.6e\n", current + i_im
        }
        $1 != ".ic" { next }
        $2 == "v(vddrx_die)" || $2 ~ /^v\(vrx_[a-z]+\)$/ { $4 += die }
        $2 == "v(xpkg.mid)" { $4 += mid }
        $2 == "v(xdecap.damp)" { $4 += damp }
        { print }' "$run/$part/clock_ripple_op.txt" >"$run/$part/clock_ripple_start.sp" \
        || fail "start of $part failed"
done

# ----------------------------------------------------------------------------
# Ripple transients
# ----------------------------------------------------------------------------
for part in "${parts[@]}"; do
    spice "$run/$part" clock_ripple.sp &
    jobs_tran[${#jobs_tran[@]}]=$!
done
for job in "${jobs_tran[@]}"; do
    wait "$job" || fail "ripple transient failed"
done

# ----------------------------------------------------------------------------
# Edges and ripple
# ----------------------------------------------------------------------------
# Each slicer's sampling edges are judged on their own (rising clk for the
# even slicer, rising clkb for the odd), so the duty-cycle error between the
# two is not counted as jitter. A window's ideal grid is a line fitted to its
# edges together with a 510 MHz sinusoid, so slow drift after a code step is
# reported apart. The probes time the far spine tap and the interpolator
# output the same way, to show where the jitter is made.
measure_args=()
for part in "${parts[@]}"; do
    measure_args+=(--part "$run/$part/clock_ripple_wave.txt,$run/$part/windows.txt")
done
"$bin/ripple_jitter" "${measure_args[@]}" --period "$period" --freq "$ripple_freq" --supply 'v(vddrx_die)' \
    --train 'even=v(clk)' --train 'odd=v(clkb)' \
    --probe 'tap_i=v(ia8p)-v(ia8n)' --probe 'tap_q=v(qa8p)-v(qa8n)' --probe 'interp=v(xrxc.pip)-v(xrxc.pin)' \
    >"$run/jitter.txt" || fail "jitter measurement failed"

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
# Every figure is read before any is printed, so that a missing one stops
# the run instead of printing an empty value.
{
    awk 'NF && !($2 == "=" && NF == 3) { print "clock_ripple: unparsed line: " $0 > "/dev/stderr"; bad = 1 }
         END { exit bad }' "$run/jitter.txt"
    for name in jitter_pp_ps jitter_worst_code jitter_fit_pp_ps ripple_mvpp ripple_raw_mvpp ring_ratio; do
        figure "$name" "$run/jitter.txt" >/dev/null
    done
    for code in 0 8 16 24 32 40 48 56; do
        figure "jitter_pp_ps_code$code" "$run/jitter.txt" >/dev/null
    done
    cat "$run/jitter.txt"
    total=0
    for part in "${parts[@]}"; do
        for deck in clock_ripple_op clock_ripple; do
            cpu=$(cpu_seconds "$run/$part/$deck.cpu")
            step=tran
            [ "$deck" = clock_ripple_op ] && step=op
            echo "cpu_${step}_${part}_s = $cpu"
            total=$(awk -v a="$total" -v b="$cpu" 'BEGIN { printf "%.1f", a + b }')
        done
    done
    echo "cpu_s = $total"
} >"$run/report.txt" 2>"$run/report.err" || { cat "$run/report.err" >&2; fail "figures missing"; }
[ -s "$run/report.err" ] && { cat "$run/report.err" >&2; fail "figures missing"; }
cat "$run/report.txt"
