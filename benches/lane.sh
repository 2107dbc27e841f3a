#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# lane.sh  model and whole transistor lane benches
# ----------------------------------------------------------------------------
set -euo pipefail

# The whole script is one function, read before it runs, so that an edit of
# this file cannot change a run that is under way.
main() {

mode=${1:-}
case "$mode" in
    model|lane) ;;
    *) echo "usage: bash benches/lane.sh model|lane" >&2; exit 2 ;;
esac

root=$(pwd)
bin=$root/build/bin
source "$root/benches/cpu_time.sh"
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:-tt}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}

fail() {
    echo "lane: $*" >&2
    exit 1
}

# figure NAME FILE: the value printed as "NAME = value"
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
    [[ "$value" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure '$1' in $2"
    printf '%s\n' "$value"
}

# ngspice can abort with exit code 0, so every deck echoes a marker at the
# end of its control block and a run without it counts as failed.
spice_failed() {
    local deck=$1 log=$2
    if ! ngspice -b "$deck" >"$log" 2>&1; then
        echo "ngspice failed on $deck (see $log)"
    elif ! grep -q '^deck_done' "$log"; then
        echo "ngspice did not finish $deck (see $log)"
    elif grep -qiE '^error|simulation interrupted|timestep too small' "$log"; then
        grep -iE '^error|simulation interrupted|timestep too small' "$log" | head -n 5
        echo "ngspice reported an error in $deck"
    else
        return 1
    fi
}

spice() {
    local message
    if message=$(spice_failed "$1" "$2"); then
        tail -n 20 "$2" >&2
        fail "$message"
    fi
}

command -v ngspice >/dev/null 2>&1 || fail "ngspice is not installed"
[ -z "${LANE_VDDTX:-}${LANE_VDDRX:-}" ] \
    || echo "lane: supplies apart, VDDTX ${LANE_VDDTX:-$vdd} V and VDDRX ${LANE_VDDRX:-$vdd} V" >&2

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
# The model's inputs come from short block runs at this corner, and the
# model trains sixteen lanes with the Verilated logic. The lane under test
# is the victim. Its data channel is 35 ps longer than its clock pairs, and
# the model's pulses were taken through that channel, so the victim gets no
# skew of its own.
model_figures=(margin_ui margin_slow_root_ui trained_lanes centring_ps
               victim_pi_code victim_trim_even victim_trim_odd victim_sampling_ps
               eye_height_mv eye_width_ui eye_height_no_supply_mv input_eye_height_mv
               neighbour_phase_ps)

# Each bench makes its own block runs and model at its corner, so nothing
# that one bench writes is read by another or by a later run.
run_model() {
    [ -f "$root/benches/model_inputs.sh" ] || fail "missing benches/model_inputs.sh (the model's block runs)"
    [ -x "$bin/lane_model" ] || fail "missing $bin/lane_model (run make build)"
    bash "$root/benches/model_inputs.sh" "$run/model_inputs" >"$run/model_inputs.log" 2>&1 \
        || { tail -n 20 "$run/model_inputs.log" >&2; fail "model inputs failed (see model_inputs.log)"; }
    "$bin/lane_model" --inputs "$run/model_inputs" >"$run/model.txt" 2>"$run/model.log" \
        || { tail -n 20 "$run/model.log" >&2; fail "lane_model failed (see model.log)"; }

    local name
    for name in "${model_figures[@]}"; do
        figure "$name" "$run/model.txt" >/dev/null
    done
}

if [ "$mode" = model ]; then
    cd "$root"
    run_model
    awk 'NF && !($2 == "=" && NF == 3) { print "lane: unparsed model line: " $0 > "/dev/stderr"; bad = 1 }
         END { exit bad }' "$run/model.txt" || fail "model printed a line that is not a figure"
    cat "$run/model.txt"
    return 0
fi

for tool in lane_sources eye_measure sample_bits bit_compare ripple energy clock_edges; do
    [ -x "$bin/$tool" ] || fail "missing $bin/$tool (run make build)"
done

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
# LANE_CODE, with LANE_TRIM_EVEN and LANE_TRIM_ODD (mid code unless given)
# and LANE_NEIGHBOUR_PS (0 unless given), replaces the codes and the
# neighbours' phase that the model finds. The model is then not run and its
# figures are not printed, so the bench cannot pass.
have_model=0
if [ -n "${LANE_CODE:-}" ]; then
    echo "lane: codes from LANE_CODE, model not run" >&2
    code=$LANE_CODE
    trim_even=${LANE_TRIM_EVEN:-32}
    trim_odd=${LANE_TRIM_ODD:-32}
    neighbour_phase=${LANE_NEIGHBOUR_PS:-0}
else
    cd "$root"
    run_model
    have_model=1
    code=$(figure victim_pi_code "$run/model.txt")
    trim_even=$(figure victim_trim_even "$run/model.txt")
    trim_odd=$(figure victim_trim_odd "$run/model.txt")
    neighbour_phase=$(figure neighbour_phase_ps "$run/model.txt")
fi
awk -v p="$neighbour_phase" 'BEGIN { exit !(p >= 0 && p < 100) }' \
    || fail "neighbour phase '$neighbour_phase' ps is not within one UI"
for value in "$code" "$trim_even" "$trim_odd"; do
    [[ "$value" =~ ^[0-9]+$ ]] && [ "$value" -le 63 ] || fail "code '$value' is not in 0..63"
done

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# The supplies may be pulled apart (LANE_VDDTX, LANE_VDDRX) to show the
# reference error between chiplets at opposite ends of the band.
vddtx=${LANE_VDDTX:-$vdd}
vddrx=${LANE_VDDRX:-$vdd}
vddtx_param=${LANE_VDDTX:-"{vdd}"}
vddrx_param=${LANE_VDDRX:-"{vdd}"}
half_rx=$(awk -v v="$vddrx" 'BEGIN { printf "%.6g", v / 2 }')
ui=100e-12
t0_ps=200                    # first rising edge of the bench clocks
t0=${t0_ps}e-12
words=38                     # 304 bits sent
settle=3.5e-9                # 35 bits: start-up and divider reset
stop=${LANE_STOP:-29.6e-9}   # at least 32 received words after settle
judge_to=$(awk -v s="$stop" 'BEGIN { printf "%.6g", s - 0.4e-9 }')

# Source amplitude (peak) for about 31.5 mVpp of 510 MHz at the die: the
# package transfer that the supply_ring deck prints at each corner, raised by
# the 4.6% that the lane's own load took off at tt.
case "$corner" in
    ss) amplitude=0.0286 ;;
    ff) amplitude=0.0320 ;;
    *)  amplitude=0.0303 ;;
esac
amplitude=${LANE_RIPPLE_AMPLITUDE:-$amplitude}

cd "$run"

# ----------------------------------------------------------------------------
# Run folder includes
# ----------------------------------------------------------------------------
cat >lane_corner.sp <<EOF
* corner and supplies of this run
.include $header
.include $netlist
.param vddtx = $vddtx_param
.param vddrx = $vddrx_param
EOF

# The neighbours run at the phase against the victim that leaves the least
# headroom in the model's sweep over a UI.
"$bin/lane_sources" --words "$words" --t0 "$t0" --ui "$ui" --vhigh "$vddtx" \
    --neighbour-delay "${neighbour_phase}e-12" --out lane_sources.sp --sent sent_victim.txt >sources.log || fail "lane_sources failed"

cat >lane_codes.sp <<EOF
* codes of this run
.param pi_code   = $code
.param trim_even = $trim_even
.param trim_odd  = $trim_odd
EOF

cat >lane_run.sp <<EOF
* ripple source amplitude and stop time of this run
.param ripple_amplitude = $amplitude
.param lane_stop        = $stop
EOF

# ----------------------------------------------------------------------------
# Start from the blocks' operating points
# ----------------------------------------------------------------------------
# The whole lane's operating point does not converge at every corner, while
# each half's does. The clock path's values win where both halves hold a
# node, the data deck's bench clocks at the slicers are left out, and the
# package inductor starts with the two halves' supply currents added.
# The data path holds many bistable states, and which gmin stepping factor
# reaches its operating point changes with corner and codes. The first of
# ngspice's default (10), 6 and 2 that converges is taken. An attempt that
# fell back to the transient operating point has failed.
data_op() {
    local factor
    for factor in 10 6 2; do
        printf '* gmin stepping factor of this attempt\n.option gminfactor=%s\n' "$factor" >lane_op_options.sp
        rm -f lane_data_op.txt
        if ! spice_failed "$root/benches/lane_data_op.sp" lane_data_op.log >/dev/null \
            && ! grep -q '^Note: Transient op started' lane_data_op.log; then
            echo "lane: data path operating point with gmin stepping factor $factor" >&2
            return 0
        fi
        mv lane_data_op.log "lane_data_op_factor_$factor.log"
    done
    tail -n 20 lane_data_op_factor_2.log >&2
    fail "data path operating point failed with gmin stepping factors 10, 6 and 2"
}

data_op &
data_job=$!
spice "$root/benches/lane_clock_op.sp" lane_clock_op.log &
clock_job=$!
wait "$data_job" || fail "data path operating point failed"
wait "$clock_job" || fail "clock path operating point failed"

for file in lane_clock_op.txt lane_data_op.txt; do
    grep -q '^\.ic ' "$file" 2>/dev/null || fail "no operating point in $file"
done
supply_current=$(awk '$1 == "supply_current" && $2 == "=" { sum += $3; count++ }
    END { if (count == 2) printf "%.6g", sum; else exit 1 }' lane_clock_op.log lane_data_op.log) \
    || fail "no supply current in the operating point logs"
{
    echo ".param lane_supply_current = $supply_current"
    cat lane_clock_op.txt lane_data_op.txt \
        | awk '/^\.ic / && $2 !~ /^v\((s_bench_clkb?|xb_bench_clkb?\..*)\)$/ && !seen[$2]++'
} >lane_start.sp

# ----------------------------------------------------------------------------
# Whole transistor lane
# ----------------------------------------------------------------------------
spice "$root/benches/lane.sp" lane.log

# ----------------------------------------------------------------------------
# Comparison and figures
# ----------------------------------------------------------------------------
"$bin/sample_bits" --wave lane_wave.txt --clock 'v(rx_clk1p25)' --edge rising \
    --data 'v(rx0),v(rx1),v(rx2),v(rx3),v(rx4),v(rx5),v(rx6),v(rx7)' --threshold "$half_rx" \
    --from "$settle" --out received.txt 2>sample.log || fail "sampling rx_data failed"
"$bin/bit_compare" --sent sent_victim.txt --received received.txt --settle 0 >compare.txt \
    || fail "bit comparison failed"

# eye SIGNAL MINUS [OPTIONS]: eye of SIGNAL - MINUS against the sent bits
eye() {
    local signal=$1 minus=$2
    shift 2
    "$bin/eye_measure" --wave lane_wave.txt --signal "$signal" --minus "$minus" --bits sent_victim.txt \
        --ui "$ui" --t0 "$t0" --from "$settle" --to "$judge_to" --max-offset 12 --phase-steps 200 "$@"
}
eye 'v(prep)' 'v(pren)' >eye_lane.txt || fail "eye of the lane run failed"

# The preamp limits near 260 mVppd, so the eye at its input, pad against
# reference, is judged too.
eye 'v(rxpad)' 'v(xrxd.ref)' >eye_input.txt || fail "eye at the preamp input failed"

# The width at the slicers' own thresholds needs their trim transfer and the
# preamp's DC transfer, both from the model's inputs.
threshold_width=""
if grep -q '^eye_width_threshold_ui ' eye_lane.txt && [ -f "$run/model_inputs/slicer.txt" ] \
    && [ -f "$run/model_inputs/preamp_dc.txt" ]; then
    for column in 2 3; do
        trim=$trim_even
        [ "$column" = 3 ] && trim=$trim_odd
        threshold=$(awk -v code="$trim" -v column="$column" '
            FNR == 1 { file++ }
            $1 !~ /^[-+]?[0-9.]/ || NF < 2 { next }
            file == 1 { n++; codes[n] = $1; mv[n] = $column }
            file == 2 { m++; vin[m] = $1; vout[m] = $2 }
            function lookup(x, xs, ys, count,    i) {
                if (x <= xs[1]) return ys[1]
                for (i = 2; i <= count; i++)
                    if (x <= xs[i]) return ys[i-1] + (ys[i] - ys[i-1]) * (x - xs[i-1]) / (xs[i] - xs[i-1])
                return ys[count]
            }
            END {
                if (n < 2 || m < 2) exit 1
                printf "%.6g", lookup(lookup(code, codes, mv, n), vin, vout, m) / 1000
            }' "$run/model_inputs/slicer.txt" "$run/model_inputs/preamp_dc.txt") \
            || fail "slicer threshold from the model's inputs failed"
        eye 'v(prep)' 'v(pren)' --threshold "$threshold" >"eye_threshold_$column.txt" || fail "eye at the slicer threshold failed"
        width=$(figure eye_width_threshold_ui "eye_threshold_$column.txt")
        threshold_width=$(awk -v a="$width" -v b="$threshold_width" 'BEGIN { print (b == "" || a < b) ? a : b }')
    done
elif grep -q '^eye_width_threshold_ui ' eye_lane.txt; then
    threshold_width=$(figure eye_width_threshold_ui eye_lane.txt)
    echo "lane: eye_width_threshold_ui at a zero threshold, no trim transfer in the model's inputs" >&2
fi

"$bin/clock_edges" --wave lane_wave.txt --signal 'v(clk)' --threshold "$half_rx" \
    --from "$settle" --period 200e-12 --origin "$t0" >edges_even.txt || fail "even clock edges failed"
"$bin/clock_edges" --wave lane_wave.txt --signal 'v(clkb)' --threshold "$half_rx" \
    --from "$settle" --period 200e-12 --origin "$t0" >edges_odd.txt || fail "odd clock edges failed"

"$bin/ripple" --wave lane_wave.txt --signal 'v(vddrx_die)' --freq 510e6 --from "$settle" --to "$judge_to" \
    >ripple.txt || fail "ripple measurement failed"

# A sixteenth of the forwarded clock drivers and of the shared receive clock
# path is charged to the lane; the other lanes' interpolator inputs and the
# neighbours' terminations are not.
"$bin/energy" --wave lane_wave.txt --from "$settle" --to "$judge_to" --bitrate 10e9 \
    --meter 'tx_serializer:v(vddtx):i(vm_ser)' \
    --meter 'tx_driver:v(vddtx):i(vm_drv)' \
    --meter 'rx_term:v(vddrx_die):i(vm_term)' \
    --meter 'rx_preamp:v(vddrx_die):i(vm_pre)' \
    --meter 'rx_slicers:v(vddrx_die):i(vm_slc)' \
    --meter 'rx_divider:v(vddrx_die):i(vm_div)' \
    --meter 'rx_demux:v(vddrx_die):i(vm_dmx)' \
    --meter 'clk_interp:v(vddrx_die):i(vm_pi)' \
    --meter 'clk_c2c:v(vddrx_die):i(vm_c2c)' \
    --meter 'clock_drivers_share:v(vddtx):i(vm_txc):0.0625' \
    --meter 'clk_rx_share:v(vddrx_die):i(vm_ckrx):0.0625' \
    --meter 'clk_buffers_share:v(vddrx_die):i(vm_ckbuf):0.0625' \
    --meter 'bias_share:v(vddrx_die):i(vm_bias):0.0625' >energy.txt || fail "energy measurement failed"

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
# The centring error is the slicers' sampling instants against the
# transistor eye's centre, so a model that places a code at the wrong
# absolute time fails here. A slicer samples its input a little after its
# clock edge; that delay comes from the model's block runs at this corner,
# and without the model the clock edges alone are judged.
eye_abs=$(figure eye_centre_abs_ps eye_lane.txt)
even_phase=$(figure phase_ps edges_even.txt)
odd_phase=$(figure phase_ps edges_odd.txt)
even_delay=0
odd_delay=0
if [ "$have_model" = 1 ]; then
    even_delay=$(figure slicer_delay_even_ps "$run/model_inputs.log")
    odd_delay=$(figure slicer_delay_odd_ps "$run/model_inputs.log")
fi
centring=$(awk -v eye="$eye_abs" -v t0="$t0_ps" -v even="$even_phase" -v odd="$odd_phase" \
    -v even_delay="$even_delay" -v odd_delay="$odd_delay" 'BEGIN {
    worst = 0
    phases[1] = even + even_delay
    phases[2] = odd + odd_delay
    for (i = 1; i <= 2; i++) {
        error = (t0 + phases[i]) - eye
        error -= 100 * int(error / 100)
        if (error >= 50) error -= 100
        if (error < -50) error += 100
        if (error < 0) error = -error
        if (error > worst) worst = error
    }
    printf "%.4f", worst / 100
}')

# Every figure is read before any is printed, so that a missing one stops
# the run instead of printing an empty value.
report=report.txt
{
    echo "pi_code = $code"
    echo "trim_even = $trim_even"
    echo "trim_odd = $trim_odd"
    for name in bit_errors bits; do
        echo "$name = $(figure "$name" compare.txt)"
    done
    for name in eye_height_mv eye_width_ui; do
        echo "$name = $(figure "$name" eye_lane.txt)"
    done
    [ -z "$threshold_width" ] || echo "eye_width_threshold_ui = $threshold_width"
    echo "input_eye_mv = $(figure eye_height_mv eye_input.txt)"
    echo "input_eye_width_ui = $(figure eye_width_ui eye_input.txt)"
    echo "neighbour_phase_ps = $neighbour_phase"
    echo "centring_error_ui = $centring"
    echo "even_clock_phase_ps = $even_phase"
    echo "odd_clock_phase_ps = $odd_phase"
    echo "slicer_delay_even_ps = $even_delay"
    echo "slicer_delay_odd_ps = $odd_delay"
    for name in ripple_mvpp ripple_raw_mvpp; do
        echo "$name = $(figure "$name" ripple.txt)"
    done
    grep -E '^power_[a-z0-9_]+ = ' energy.txt
    echo "energy_pj = $(figure energy_pj energy.txt)"
} >"$report" 2>report.err
[ -s report.err ] && { cat report.err >&2; fail "figures missing from the lane run"; }

if [ "$have_model" = 1 ]; then
    height=$(figure eye_height_mv eye_lane.txt)
    input_height=$(figure eye_height_mv eye_input.txt)
    model_height=$(figure eye_height_mv model.txt)
    quiet_height=$(figure eye_height_no_supply_mv model.txt)
    model_input_height=$(figure input_eye_height_mv model.txt)
    # agreement MODEL TRANSISTOR: the model's error in % of the transistors'
    agreement() {
        awk -v m="$1" -v t="$2" 'BEGIN {
            if (t <= 0) exit 1
            e = 100 * (m - t) / t
            printf "%.2f", e < 0 ? -e : e }'
    }
    model_error=$(agreement "$model_height" "$height") || fail "no open transistor eye to compare the model with"
    quiet_error=$(agreement "$quiet_height" "$height") || fail "no open transistor eye to compare the model with"
    input_error=$(agreement "$model_input_height" "$input_height") \
        || fail "no open transistor eye at the preamp input to compare the model with"
    sampling=$(figure victim_sampling_ps model.txt)
    {
        echo "model_eye_height_mv = $model_height"
        echo "model_error_pct = $model_error"
        echo "model_error_no_supply_pct = $quiet_error"
        echo "model_input_eye_mv = $model_input_height"
        echo "model_input_error_pct = $input_error"
        echo "model_sampling_ps = $sampling"
    } >>"$report"
fi
cat "$report"
}

main "$@" && print_cpu_minutes; exit "$?"
