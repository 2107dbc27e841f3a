#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model_inputs.sh  block runs that give the model its inputs
# ----------------------------------------------------------------------------
set -euo pipefail

# The whole script is one function, read before it runs, so that an edit of
# this file cannot change a run that is under way.
main() {

fail() {
    echo "model_inputs: $*" >&2
    exit 1
}

[ "$#" -eq 1 ] || fail "usage: model_inputs.sh OUTPUT_FOLDER"
root=$(pwd)
bin=$root/build/bin
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

mkdir -p "$1"
out=$(cd "$1" && pwd)
work=$out.runs
rm -rf "$work"
mkdir -p "$work"

for tool in pulse_table preamp_table spine_sources code_schedule clock_table clock_edges duty_error; do
    [ -x "$bin/$tool" ] || fail "missing $bin/$tool (run make build)"
done
command -v ngspice >/dev/null 2>&1 || fail "ngspice is not installed"

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# The supplies may be pulled apart (LANE_VDDTX, LANE_VDDRX) as in the lane.
vddtx=${LANE_VDDTX:-$vdd}
vddrx=${LANE_VDDRX:-$vdd}
vddtx_param=${LANE_VDDTX:-"{vdd}"}
vddrx_param=${LANE_VDDRX:-"{vdd}"}
half_rx=$(awk -v v="$vddrx" 'BEGIN { printf "%.6g", v / 2 }')
t_ref=200e-12                # rising edge of the bench clocks that launches word 0
supply_step=0.015            # die supply step either way for the upstream sensitivity
ripple_mvpp=31.5             # 510 MHz ripple at the die in the whole-lane run
ripple_hz=510e6

# victim's lone one: bit 0 of word 3
victim_word=3
victim_ref=$(awk -v t="$t_ref" -v w="$victim_word" 'BEGIN { printf "%.9g", t + 8 * w * 100e-12 }')
word_start=$(awk -v t="$t_ref" -v w="$victim_word" 'BEGIN { printf "%.9g", t + 30e-12 + w * 800e-12 }')
word_end=$(awk -v s="$word_start" 'BEGIN { printf "%.9g", s + 800e-12 }')
victim_baseline=$(awk -v t="$victim_ref" 'BEGIN { printf "%.9g", t - 200e-12 }')
pulses_stop=$(awk -v t="$victim_ref" 'BEGIN { printf "%.9g", t + 1950e-12 }')

# neighbours' lone ones, 2 ns apart
left_ref=1.0e-9
right_ref=3.0e-9
crosstalk_stop=4.95e-9

# whole clock path: far tap settled by 0.8 ns, supply raised at 1.0 ns and
# lowered at 1.4 ns
tap_from=0.8e-9
supply_up=1.0e-9
supply_down=1.4e-9
path_stop=1.8e-9
spine_start=100e-12

cd "$work"

# ----------------------------------------------------------------------------
# Simulation helpers
# ----------------------------------------------------------------------------
# ngspice can abort with exit code 0, so every deck echoes a marker at the
# end of its control block and a run without it counts as failed. Each run
# works in its own folder and reports its CPU seconds.
spice() {
    local name=$1 log=$work/$1/$1.log
    if ! (cd "$work/$name" && ngspice -b "$root/benches/$name.sp" >"$log" 2>&1); then
        tail -n 20 "$log" >&2
        fail "ngspice failed on $name (see $log)"
    fi
    if ! grep -q '^deck_done' "$log"; then
        tail -n 20 "$log" >&2
        fail "ngspice did not finish $name (see $log)"
    fi
    if grep -qiE '^error|simulation interrupted|timestep too small|aborted' "$log"; then
        grep -iE '^error|simulation interrupted|timestep too small|aborted' "$log" | head -n 5 >&2
        fail "ngspice reported an error in $name"
    fi
}

# figure NAME FILE: the value printed as "NAME = value"
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
    [ -n "$value" ] || fail "no figure '$1' in $2"
    printf '%s\n' "$value"
}

# CPU seconds of this shell's finished children between two marks. The
# builtin times writes to a file, because in a pipe or a substitution it
# would count a new subshell's children instead of this shell's.
cpu_between() {
    tail -q -n 1 "$1" "$2" | tr 'ms' '  ' \
        | awk '{ cpu[NR] = $1 * 60 + $2 + $3 * 60 + $4 } END { printf "%.1f\n", cpu[2] - cpu[1] }'
}

# timed NAME: runs one deck and writes its CPU seconds to NAME/cpu.txt
timed() {
    local name=$1
    times >"$work/$name/times_before.txt"
    spice "$name"
    times >"$work/$name/times_after.txt"
    cpu_between "$work/$name/times_before.txt" "$work/$name/times_after.txt" >"$work/$name/cpu.txt"
}

# ----------------------------------------------------------------------------
# Include files
# ----------------------------------------------------------------------------
setup_include() {
    cat <<EOF
* models, cells and levels of the $corner corner
.include $header
.include $netlist
.include $root/benches/lane_levels.sp
.include $root/channel/channel_data.sp
.include $root/channel/channel_pair.sp
.include $root/channel/package_supply.sp
.param vddtx=$vddtx_param vddrx=$vddrx_param
EOF
}

for name in model_pulses model_crosstalk model_preamp model_clock_path model_clock; do
    mkdir -p "$name"
    setup_include >"$name/model_setup.inc"
done

{
    echo "* bit 0 of word $victim_word is the lone one, every other bit is zero"
    echo ".param t_ref0=$t_ref t_stop=$pulses_stop"
    echo "Vs_d0 s_d0 0 pwl(0 0 $word_start 0 $(awk -v s="$word_start" 'BEGIN { printf "%.9g", s + 20e-12 }') {vddtx}"
    echo "+ $word_end {vddtx} $(awk -v s="$word_end" 'BEGIN { printf "%.9g", s + 20e-12 }') 0)"
    for bit in 1 2 3 4 5 6 7; do
        echo "Vs_d$bit s_d$bit 0 0"
    done
} >model_pulses/model_pulses_run.inc

lone_one() {
    awk -v name="$1" -v t="$2" 'BEGIN {
        printf "Vs_%s s_%s 0 pwl(0 0 %.9g 0 %.9g {vddtx} %.9g {vddtx} %.9g 0)\n", name, name, t, t + 20e-12, t + 100e-12, t + 120e-12
    }'
}
{
    echo "* one lone one from each neighbour"
    echo ".param t_stop=$crosstalk_stop"
    lone_one left "$left_ref"
    lone_one right "$right_ref"
} >model_crosstalk/model_crosstalk_run.inc

echo ".param t_ref=$t_ref t_stop=$path_stop t_up=$supply_up t_down=$supply_down supply_step=$supply_step" \
    >model_clock_path/model_clock_path_run.inc

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Two ngspice processes at a time: the whole clock path beside the victim's
# pulse, then the stepping run beside the crosstalk and preamp runs.
timed model_clock_path &
path_job=$!
timed model_pulses &
pulses_job=$!
wait "$path_job" || fail "whole clock path run failed"

# One settled period of the far taps drives the stepping run. The last
# periods with the die supply raised and lowered give the taps' change with
# the supply, common mode and swing alike, which the stepping run applies in
# proportion to its own die supply. The lane clock follows the taps' swing,
# and with the taps held fixed the ripple would act on it only 60% as much.
spine_capture() {
    "$bin/spine_sources" --wave model_clock_path/model_clock_path_wave.txt --from "$1" --period 200e-12 \
        --harmonics 11 --start "$spine_start" \
        --signal "v(ia8p)=$2_ip" --signal "v(ia8n)=$2_in" --signal "v(qa8p)=$2_qp" --signal "v(qa8n)=$2_qn" \
        --out "model_clock/$3.inc" >"$3.txt" || fail "spine capture $3 failed"
}
spine_capture "$tap_from" b spine
spine_capture "$(awk -v t="$supply_down" 'BEGIN { printf "%.9g", t - 200e-12 }')" p spine_plus
spine_capture "$(awk -v t="$path_stop" 'BEGIN { printf "%.9g", t - 200e-12 }')" m spine_minus
{
    echo "* far taps following the die supply"
    echo "Vs_nominal s_nominal 0 {vddrx}"
    for pin in ip in qp qn; do
        echo "B_$pin s_$pin 0 v = v(b_$pin) + (v(p_$pin) - v(m_$pin)) * (v(vddrx_die) - v(s_nominal)) / $(awk -v s="$supply_step" 'BEGIN { print 2 * s }')"
    done
} >model_clock/spine_supply.inc

# Windows are placed so that each judged rising clk edge falls just before
# its window ends. The expected phase comes from the whole run's converter,
# whose load differs and which is still settling, so the judging allows some
# tens of ps.
"$bin/clock_edges" --wave model_clock_path/model_clock_path_wave.txt --signal 'v(clk)' --threshold "$half_rx" \
    --from 0.6e-9 --to 1.3e-9 --period 200e-12 \
    --origin "$(awk -v f="$tap_from" -v s="$spine_start" 'BEGIN { printf "%.9g", f - s }')" >phase.txt \
    || fail "clock phase of the whole run failed"

# The lane clock's supply sensitivity is taken as the ripple acts, with the
# ripple on the die supply after the sweep, at codes 16 and 0. Codes 32 and
# 48 give the same circuit with both spine pairs swapped, and the quadrant
# boundaries are the most sensitive codes. Code 16 comes first, because the
# step from code 63 to code 0 ahead of the ripple stopped the ff run with a
# time step too small. Code 0 is settled for 2.6 ns at the start, because at
# ss it still moves 0.25 ps a period at 1.6 ns.
"$bin/code_schedule" --even-phase "$(figure phase_ps phase.txt)e-12" --settle 2.6e-9 --lead 40e-12 \
    --step-periods 2 --long-periods 5 --long-codes 16,32,48 --ripple-codes 16,0 --ripple-hz "$ripple_hz" \
    --ripple-mvpp "$ripple_mvpp" --ripple-lead 1.5e-9 --ripple-settle 1.0e-9 \
    --sources model_clock/codes.inc --windows windows.txt >schedule.txt \
    || fail "code schedule failed"

# The probe's crossings come 0.9 ps later against each even clock edge of
# the sweep, starting about 40 ps ahead of the first, so they pass every
# likely sampling instant once. The crossing at the preamp output follows
# the source's ramp start by about 24 ps.
probe_half=101.23e-12
probe_start=$(awk -v h="$probe_half" '$1 == "step" && $2 == 1 {
    x = $4 - 40e-12 - 200e-12 - 40e-12 - 24e-12
    printf "%.9g", x - h * int((x - 300e-12) / h)
    exit }' windows.txt)
[ -n "$probe_start" ] || fail "no first step window in windows.txt"

# The probe is the trapezoid (0.12 V peak, 20 ps edges) written as its odd
# harmonics up to the 15th, which keep its crossing instants and slope. A
# PULSE source puts four breakpoints in every period, and the short steps
# after each cost a tenth of the stepping run.
probe_sources() {
    awk -v start="$probe_start" -v half="$probe_half" 'BEGIN {
        pi = atan2(0, -1); peak = 0.12; rise = 20e-12; period = 2 * half
        centre = start + rise / 2
        print "* slicer delay probe, odd harmonics of a trapezoid"
        print "Vs_pad_mean s_pad_h0 0 dc {vddrx/2}"
        last = "s_pad_h0"
        for (order = 1; order <= 15; order += 2) {
            x = order * pi * rise / period
            amplitude = 4 * peak / (order * pi) * sin(x) / x
            phase = -360 * order * centre / period
            phase -= 360 * int(phase / 360)
            node = order == 15 ? "s_pad" : "s_pad_h" order
            printf "Vs_pad_h%d %s %s sin(0 %.9g %.9g 0 0 %.6f)\n", order, node, last, amplitude, order / period, phase
            last = node
        }
    }'
}
{
    cat model_clock/spine.inc model_clock/spine_plus.inc model_clock/spine_minus.inc model_clock/spine_supply.inc \
        model_clock/codes.inc
    probe_sources
    echo ".nodeset v(even)=0 v(evenb)=$vddrx v(odd)=0 v(oddb)=$vddrx"
} >model_clock/model_clock_run.inc

timed model_clock &
clock_job=$!
wait "$pulses_job" || fail "victim pulse run failed"
timed model_crosstalk || fail "crosstalk run failed"
timed model_preamp || fail "preamp run failed"
wait "$clock_job" || fail "stepping run failed"

# ----------------------------------------------------------------------------
# Model inputs
# ----------------------------------------------------------------------------
# The victim's zero level repeats every word, so the quiet word just ahead of
# the lone one is the all-zeros reference; the neighbours' is constant.
"$bin/pulse_table" --victim-wave model_pulses/model_pulses_wave.txt --victim-ref "$victim_ref" \
    --victim-baseline "$victim_baseline" --neighbour-wave model_crosstalk/model_crosstalk_wave.txt \
    --left-ref "$left_ref" --right-ref "$right_ref" --neighbour-baseline 0.1e-9 --baseline-period 800e-12 \
    --before 100e-12 --after 1800e-12 --step 1e-12 --out "$out/pulses.txt" >pulses.txt \
    || fail "pulse table failed"

{
    echo "# (pad - ref) with the neighbours sending zeros, and the die supply's transfer to it"
    echo "zeros_mv         = $(figure zeros_mv pulses.txt)"
    echo "idle_mv          = $(figure idle_mv model_pulses/model_pulses.log)"
    echo "supply_gain      = $(figure supply_gain model_pulses/model_pulses.log)"
    echo "supply_phase_deg = $(figure supply_phase_deg model_pulses/model_pulses.log)"
} >"$out/levels.txt"

"$bin/preamp_table" --dc model_preamp/model_preamp_dc.txt --step model_preamp/model_preamp_step.txt \
    --step-at 100e-12 --dc-out "$out/preamp_dc.txt" --step-out "$out/preamp_step.txt" >preamp.txt \
    || fail "preamp tables failed"

"$bin/clock_table" --whole model_clock_path/model_clock_path_wave.txt --whole-nominal-end "$supply_up" \
    --whole-plus-end "$supply_down" --whole-minus-end "$path_stop" --reduced model_clock/model_clock_wave.txt \
    --windows windows.txt --spine-start "$spine_start" --origin "$t_ref" --period 200e-12 \
    --threshold "$half_rx" --supply-step "$supply_step" --allowance 20e-12 --ripple-mvpp "$ripple_mvpp" \
    --ripple-hz "$ripple_hz" \
    --table "$out/clock.txt" --scalars "$out/clock_scalars.txt" >clock.txt || fail "clock table failed"

# The model takes the larger of the nominal path's duty-cycle error and the
# worst over the clock mismatch seeds, where that table has this corner.
mismatch_table=$root/benches/clock_mismatch.txt
duty_options=(--nominal "$(figure duty_error_ps clock.txt)" --corner "$corner")
[ ! -f "$mismatch_table" ] || duty_options+=(--table "$mismatch_table")
"$bin/duty_error" "${duty_options[@]}" >duty.txt 2>duty_source.txt \
    || fail "duty-cycle error failed: $(cat duty_source.txt)"
cat duty_source.txt >&2
sed -i "s/^duty_error_ps = .*/duty_error_ps = $(figure duty_error_ps duty.txt)/" "$out/clock_scalars.txt"
grep -q "^duty_error_ps = $(figure duty_error_ps duty.txt)\$" "$out/clock_scalars.txt" \
    || fail "duty-cycle error not written to clock_scalars.txt"

for file in pulses levels preamp_dc preamp_step clock clock_scalars; do
    sed -i "1i # generated by benches/model_inputs.sh at $corner" "$out/$file.txt"
done

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
echo "vddtx_v = $vddtx"
echo "vddrx_v = $vddrx"
echo "data_latency_ps = $(figure data_latency_ps pulses.txt)"
echo "pulse_peak_mv = $(figure pulse_peak_mv pulses.txt)"
echo "left_peak_mv = $(figure left_peak_mv pulses.txt)"
echo "right_peak_mv = $(figure right_peak_mv pulses.txt)"
echo "zeros_mv = $(figure zeros_mv pulses.txt)"
echo "idle_mv = $(figure idle_mv model_pulses/model_pulses.log)"
echo "supply_gain = $(figure supply_gain model_pulses/model_pulses.log)"
echo "preamp_gain = $(figure preamp_gain preamp.txt)"
echo "preamp_out_max_mv = $(figure preamp_out_max_mv preamp.txt)"
echo "preamp_out_min_mv = $(figure preamp_out_min_mv preamp.txt)"
echo "preamp_delay_ps = $(figure preamp_delay_ps preamp.txt)"
for name in clock_latency_code0_ps tap_latency_ps slicer_delay_even_ps slicer_delay_odd_ps sensitivity_ps_per_mv \
    sensitivity_upstream_ps_per_mv ripple_jitter_pp_ps_code0 ripple_jitter_pp_ps_code16 duty_error_ps \
    duty_error_sweep_ps code_step_max_ps code_reversals repeat_error_ps; do
    echo "$name = $(figure "$name" clock.txt)"
done
echo "spine_fit_error_mv = $(figure spine_fit_error_mv spine.txt)"
echo "duty_error_model_ps = $(figure duty_error_ps duty.txt)"
echo "duty_error_from_mismatch = $(figure duty_error_from_mismatch duty.txt)"
total=0
for name in model_pulses model_crosstalk model_preamp model_clock_path model_clock; do
    cpu=$(cat "$name/cpu.txt")
    echo "cpu_${name#model_}_s = $cpu"
    total=$(awk -v a="$total" -v b="$cpu" 'BEGIN { printf "%.1f", a + b }')
done
echo "cpu_model_inputs_s = $total"

# Slicer thresholds and mismatch offsets come from the offset bench's script,
# which runs its own three ngspice processes once these runs are done.
offsets=missing
if [ -f "$root/benches/offset.sh" ] && grep -q -- '--model-inputs' "$root/benches/offset.sh"; then
    times >offset_before.txt
    bash "$root/benches/offset.sh" --model-inputs "$out" >offset.txt || fail "offset model inputs failed"
    times >offset_after.txt
    for file in slicer.txt offsets.txt; do
        [ -s "$out/$file" ] || fail "offset script wrote no $file"
    done
    offsets=written
    echo "cpu_offset_s = $(cpu_between offset_before.txt offset_after.txt)"
fi

[ "$offsets" = written ] || echo "model_inputs: slicer.txt and offsets.txt not written, the offset script has no --model-inputs mode" >&2
}

main "$@"; exit "$?"
