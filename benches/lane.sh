#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# lane.sh  block runs, phase choice and the whole transistor lane
# ----------------------------------------------------------------------------
set -euo pipefail

# The whole script is one function, read before it runs, so that an edit of
# this file cannot change a run that is under way.
main() {

root=$(pwd)
bin=$root/build/bin
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:-tt}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}

fail() {
    echo "lane: $*" >&2
    exit 1
}

for tool in lane_sources eye_measure sample_bits bit_compare ripple energy clock_edges period_pwl choose_code; do
    [ -x "$bin/$tool" ] || fail "missing $bin/$tool (run make build)"
done
command -v ngspice >/dev/null 2>&1 || fail "ngspice is not installed"

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# The supplies may be pulled apart (LANE_VDDTX, LANE_VDDRX) to show the
# reference error between chiplets at opposite ends of the band.
vddtx=${LANE_VDDTX:-$vdd}
vddrx=${LANE_VDDRX:-$vdd}
# decks carry both supplies as parameters, {vdd} unless pulled apart
vddtx_param=${LANE_VDDTX:-"{vdd}"}
vddrx_param=${LANE_VDDRX:-"{vdd}"}
half_rx=$(awk -v v="$vddrx" 'BEGIN { printf "%.6g", v / 2 }')
ui=100e-12
t0_ps=200                    # first rising edge of the bench clocks
t0=${t0_ps}e-12
words=42                     # 336 bits sent
settle=6e-9                  # 60 bits: start-up, divider reset, package ring
stop=34e-9
judge_to=33.6e-9

cd "$run"

# ----------------------------------------------------------------------------
# Simulation helpers
# ----------------------------------------------------------------------------
# ngspice can abort with exit code 0, so every deck echoes a marker at the
# end of its control block and a run without it counts as failed.
spice() {
    local deck=$1
    local log=${deck%.sp}.log
    if ! ngspice -b "$deck" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "ngspice failed on $deck (see $log)"
    fi
    if ! grep -q '^deck_done' "$log"; then
        tail -n 20 "$log" >&2
        fail "ngspice did not finish $deck (see $log)"
    fi
    if grep -qiE '^error|simulation interrupted|timestep too small' "$log"; then
        grep -iE '^error|simulation interrupted|timestep too small' "$log" | head -n 5 >&2
        fail "ngspice reported an error in $deck"
    fi
}

# figure NAME FILE: the value printed as "NAME = value"
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
    [ -n "$value" ] || fail "no figure '$1' in $2"
    printf '%s\n' "$value"
}

deck_head() {
    cat <<EOF
$1
.include $header
.include $netlist
.include $root/benches/lane_levels.sp
.include $root/channel/channel_data.sp
.include $root/channel/channel_pair.sp
.include $root/channel/package_supply.sp
.param vddtx=$vddtx_param vddrx=$vddrx_param
EOF
}

# control STOP TABLE [op FILE] VECTORS...: transient, table of the vectors,
# end marker; with "op FILE" the operating point is also written as .ic lines,
# and with start=uic in the caller's environment the transient starts from
# the .ic lines instead of its own operating point.
# Every node gets 10 Mohm to ground (70 nA at most), because without it the
# operating point of the whole lane finds no solution by gmin or source
# stepping; 100 Mohm was not enough at ff. The slicers' SR latches are
# bistable with their clock low, so a nodeset starts them in one state.
control() {
    local stop_time=$1 table=$2 save_op=""
    shift 2
    if [ "$1" = op ]; then
        save_op="op
wrnodev $2"
        shift 2
    fi
    cat <<EOF

.option rshunt=1e7
.nodeset v(xrxd.even)=0 v(xrxd.evenb)=$vddrx v(xrxd.odd)=0 v(xrxd.oddb)=$vddrx
.tran 1p $stop_time 0 2p ${start:-}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$save_op
run
wrdata $table $*
echo deck_done
.endc
.end
EOF
}

# ----------------------------------------------------------------------------
# Bench sources
# ----------------------------------------------------------------------------
"$bin/lane_sources" --words "$words" --t0 "$t0" --ui "$ui" --vhigh "$vddtx" \
    --out sources.sp --sent sent_victim.txt >sources.log || fail "lane_sources failed"

supplies() {
    cat <<EOF
* supplies
Vtx      vddtx     0 {vddtx}
Vbench   vbench    0 {vddtx}
Vrx      vrx_board 0 dc {vddrx} sin({vddrx} $1 510e6 0 0 0)
Xpkg     vrx_board vddrx_die package_supply
Xdecap   vddrx_die 0 decap
Vm_ser   vddtx vtx_ser   0
Vm_drv   vddtx vtx_drv   0
Vm_txc   vddtx vtx_clock 0
Vm_term  vddrx_die vrx_term 0
Vm_pre   vddrx_die vrx_pre  0
Vm_slc   vddrx_die vrx_slc  0
Vm_div   vddrx_die vrx_div  0
Vm_dmx   vddrx_die vrx_dmx  0
Vm_pi    vddrx_die vrx_pi   0
Vm_c2c   vddrx_die vrx_c2c  0
Vm_ckrx  vddrx_die vrx_ckrx 0
Vm_ckbuf vddrx_die vrx_ckbuf 0
Vm_bias  vddrx_die vrx_bias 0
Vm_ld    vddrx_die vrx_loads 0
Vm_nb    vddrx_die vrx_neighbours 0
EOF
}

# Bench clocks and the forwarded root clock, each through a kit buffer. I is
# in phase with tx_clk5 and Q follows it by 50 ps.
bench_clocks() {
    local start=$((t0_ps - 10)) late=$((t0_ps + 40))
    cat <<EOF
* bench clocks
Vs_clk5    s_clk5    0 pulse(0 {vddtx} ${start}p 20p 20p 80p 200p)
Vs_clk2p5  s_clk2p5  0 pulse(0 {vddtx} ${start}p 20p 20p 180p 400p)
Vs_clk1p25 s_clk1p25 0 pulse(0 {vddtx} ${start}p 20p 20p 380p 800p)
Xb_clk5    0 vbench s_clk5    tx_clk5    BUFx4_ASAP7_75t_R
Xb_clk2p5  0 vbench s_clk2p5  tx_clk2p5  BUFx4_ASAP7_75t_R
Xb_clk1p25 0 vbench s_clk1p25 tx_clk1p25 BUFx4_ASAP7_75t_R

* forwarded root clock
Vs_ckip s_ckip 0 pulse(0 {vddtx} ${start}p 20p 20p 80p 200p)
Vs_ckin s_ckin 0 pulse({vddtx} 0 ${start}p 20p 20p 80p 200p)
Vs_ckqp s_ckqp 0 pulse(0 {vddtx} ${late}p 20p 20p 80p 200p)
Vs_ckqn s_ckqn 0 pulse({vddtx} 0 ${late}p 20p 20p 80p 200p)
Xb_ckip 0 vbench s_ckip ckip BUFx4_ASAP7_75t_R
Xb_ckin 0 vbench s_ckin ckin BUFx4_ASAP7_75t_R
Xb_ckqp 0 vbench s_ckqp ckqp BUFx4_ASAP7_75t_R
Xb_ckqn 0 vbench s_ckqn ckqn BUFx4_ASAP7_75t_R
EOF
}

# static_input NAME VALUE: a static CMOS level through a kit buffer
static_input() {
    local level=0
    [ "$2" = 1 ] && level='{vddrx}'
    printf 'Vs_%s s_%s 0 %s\nXb_%s 0 vbench s_%s %s BUFx2_ASAP7_75t_R\n' "$1" "$1" "$level" "$1" "$1" "$1"
}

code_inputs() {
    local prefix=$1 code=$2 bit
    for bit in 0 1 2 3 4 5; do
        static_input "$prefix$bit" $(( (code >> bit) & 1 ))
    done
}

data_sources() {
    echo "* data words and neighbours"
    cat sources.sp
    local bit
    for bit in 0 1 2 3 4 5 6 7; do
        echo "Xb_d$bit 0 vbench s_d$bit d$bit BUFx2_ASAP7_75t_R"
    done
    echo "Rs_left  s_left  txpad_l 50"
    echo "Rs_right s_right txpad_r 50"
}

transmitter_and_channel() {
    cat <<EOF
* transmitter
Xtx  d0 d1 d2 d3 d4 d5 d6 d7 tx_clk5 tx_clk2p5 tx_clk1p25 tx_idle txpad vtx_ser vtx_drv 0 tx_lane

* package channel, 35 ps longer than the clock channels
Xch  txpad_l txpad txpad_r rxpad_l rxpad rxpad_r 0 channel_data skew=35p

* neighbours' receive ends
Xnpl rxpad_l vrx_neighbours 0 pad_esd
Xntl rxpad_l nref_l vrx_neighbours 0 rx_term
Xnpr rxpad_r vrx_neighbours 0 pad_esd
Xntr rxpad_r nref_r vrx_neighbours 0 rx_term
EOF
}

clock_path() {
    cat <<EOF
* forwarded clock transmitters and channels
Xtci ckip ckin tx_idle cki_txp cki_txn vtx_clock 0 tx_clock
Xtcq ckqp ckqn tx_idle ckq_txp ckq_txn vtx_clock 0 tx_clock
Xchi cki_txp cki_txn cki_rxp cki_rxn 0 channel_pair
Xchq ckq_txp ckq_txn ckq_rxp ckq_rxn 0 channel_pair

* shared clock path
Xbias nbias vrx_bias 0 bias
Xcpi cki_rxp cki_rxn
+ ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ia6p ia6n ia7p ia7n ia8p ia8n
+ ib1p ib1n ib2p ib2n ib3p ib3n ib4p ib4n ib5p ib5n ib6p ib6n ib7p ib7n ib8p ib8n
+ nbias vrx_ckrx vrx_ckbuf 0 rx_clock_phase
Xcpq ckq_rxp ckq_rxn
+ qa1p qa1n qa2p qa2n qa3p qa3n qa4p qa4n qa5p qa5n qa6p qa6n qa7p qa7n qa8p qa8n
+ qb1p qb1n qb2p qb2n qb3p qb3n qb4p qb4n qb5p qb5n qb6p qb6n qb7p qb7n qb8p qb8n
+ nbias vrx_ckrx vrx_ckbuf 0 rx_clock_phase
Xld ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ia6p ia6n ia7p ia7n
+ ib1p ib1n ib2p ib2n ib3p ib3n ib4p ib4n ib5p ib5n ib6p ib6n ib7p ib7n ib8p ib8n
+ qa1p qa1n qa2p qa2n qa3p qa3n qa4p qa4n qa5p qa5n qa6p qa6n qa7p qa7n
+ qb1p qb1n qb2p qb2n qb3p qb3n qb4p qb4n qb5p qb5n qb6p qb6n qb7p qb7n qb8p qb8n
+ nbias vrx_loads 0 spine_loads

* lane clock at the far tap of side a
Xrxc ia8p ia8n qa8p qa8n pi0 pi1 pi2 pi3 pi4 pi5 clk clkb nbias vrx_pi vrx_c2c 0 rx_lane_clock
EOF
}

receiver_data() {
    local bit
    cat <<EOF
* receiver data path
Xrxd rxpad clk clkb te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 rst_n
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk1p25 prep pren nbias vrx_term vrx_pre vrx_slc vrx_div vrx_dmx 0 rx_lane_data
Cl_rxclk rx_clk1p25 0 2f
Vs_rst s_rst 0 pwl(0 0 2n 0 2.02n {vddrx})
Xb_rst 0 vbench s_rst rst_n BUFx2_ASAP7_75t_R
EOF
    for bit in 0 1 2 3 4 5 6 7; do
        echo "Cl_rx$bit rx$bit 0 1f"
    done
}

# ----------------------------------------------------------------------------
# Block run: data path latency
# ----------------------------------------------------------------------------
# Transmitter, channel and receiver data path with bench clocks at the
# slicers. The eye's centre at the preamp output fixes the data latency.
{
    deck_head "data path at $corner"
    supplies 0
    bench_clocks
    data_sources
    static_input tx_idle 0
    code_inputs te 32
    code_inputs to 32
    cat <<EOF
Vs_clk  s_clk  0 pulse(0 {vddrx} $((t0_ps - 10))p 20p 20p 80p 200p)
Vs_clkb s_clkb 0 pulse({vddrx} 0 $((t0_ps - 10))p 20p 20p 80p 200p)
Xb_clk  0 vbench s_clk  clk  BUFx4_ASAP7_75t_R
Xb_clkb 0 vbench s_clkb clkb BUFx4_ASAP7_75t_R
Vnbias_src vnb 0 {vddrx}
Xbias nbias vnb 0 bias
EOF
    transmitter_and_channel
    receiver_data
    control 10e-9 wave_data.txt op op_data.txt 'v(prep)' 'v(pren)'
} >data_path.sp

# ----------------------------------------------------------------------------
# Block run: clock path latency at code 0
# ----------------------------------------------------------------------------
# Root clock to the slicer clock pins with the lane's real clock loads. The
# spine's far-tap waveforms are kept to drive the interpolator sweep.
{
    deck_head "clock path at $corner"
    supplies 0
    bench_clocks
    static_input tx_idle 0
    code_inputs pi 0
    code_inputs te 32
    code_inputs to 32
    # The quiet pad sits 20 mV above the reference so that no slicer starts
    # from a metastable operating point.
    echo "Vs_quiet s_quiet 0 {vddrx/2+0.02}"
    echo "Rs_quiet s_quiet rxpad 50"
    clock_path
    receiver_data
    control 4e-9 wave_clock.txt op op_clock.txt 'v(clk)' 'v(clkb)' 'v(ia8p)' 'v(ia8n)' 'v(qa8p)' 'v(qa8n)'
} >clock_path.sp

spice data_path.sp &
data_job=$!
spice clock_path.sp &
clock_job=$!
wait "$data_job" || fail "data path run failed"
wait "$clock_job" || fail "clock path run failed"

# The whole lane's operating point does not converge at every corner, even
# from nodesets, while each block run's does. The lane therefore starts from
# the block runs' operating points, less their bench-only nodes, as initial
# conditions; the package inductor starts without current, and its ring has
# decayed before the judged window.
for file in op_data.txt op_clock.txt; do
    grep -q '^\.ic ' "$file" 2>/dev/null || fail "no operating point in $file"
done
cat op_data.txt op_clock.txt | grep '^\.ic ' \
    | grep -vE '^\.ic v\((s_clk|s_clkb|s_quiet|vnb|xb_clk\.[^)]*|xb_clkb\.[^)]*)\)' >op_start.sp

# centre of bit 0's eye at the preamp output, absolute time
"$bin/eye_measure" --wave wave_data.txt --signal 'v(prep)' --minus 'v(pren)' --bits sent_victim.txt \
    --ui "$ui" --t0 "$t0" --from 4e-9 --to 9.6e-9 --max-offset 12 --phase-steps 200 >eye_data.txt \
    || fail "eye of the data path run failed"
eye_centre_ps=$(figure eye_centre_abs_ps eye_data.txt)

# slicer clock phase at code 0, relative to the bench clock
"$bin/clock_edges" --wave wave_clock.txt --signal 'v(clk)' --threshold "$half_rx" \
    --from 2e-9 --period 200e-12 --origin "$t0" >edges_clock.txt || fail "clock edges at code 0 failed"
clock_phase_ps=$(figure phase_ps edges_clock.txt)

# ----------------------------------------------------------------------------
# Block runs: interpolator codes
# ----------------------------------------------------------------------------
# One settled period of the spine's far-tap clocks, repeated, drives the lane
# clock at one code a run. Delays are taken relative to code 0, and the code
# is found by a few Newton steps on the nominal 3.125 ps a code instead of a
# sweep of all 64 codes.
"$bin/period_pwl" --wave wave_clock.txt --from 3e-9 --period 200e-12 \
    --signal 'v(ia8p)=s_ip' --signal 'v(ia8n)=s_in' --signal 'v(qa8p)=s_qp' --signal 'v(qa8n)=s_qn' \
    --out spine_sources.sp || fail "spine waveform capture failed"

interp_deck() {
    local code=$1 bit level
    echo "interpolator at code $code, $corner"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/benches/lane_levels.sp"
    echo ".param vddrx=$vddrx_param"
    cat spine_sources.sp
    cat <<EOF
Vrx   vrx 0 {vddrx}
Rs_ip s_ip ip 150
Rs_in s_in in 150
Rs_qp s_qp qp 150
Rs_qn s_qn qn 150
Xbias nbias vrx 0 bias
Xrxc  ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 clk clkb nbias vrx vrx 0 rx_lane_clock
Vslp  vslp 0 {vddrx*0.75+0.02}
Vsln  vsln 0 {vddrx*0.75}
Xse   vslp vsln clk  0 0 0 0 0 vrx q0 q0b vrx 0 rx_slicer
Xso   vslp vsln clkb 0 0 0 0 0 vrx q1 q1b vrx 0 rx_slicer
Xdv   clk vrx d2 d2b d4 d4b vrx 0 rx_divider
EOF
    for bit in 0 1 2 3 4 5; do
        level=0
        [ $(( (code >> bit) & 1 )) = 1 ] && level='{vddrx}'
        echo "Vc$bit pi$bit 0 $level"
    done
    cat <<EOF

.option rshunt=1e7
.nodeset v(q0)=0 v(q0b)=$vddrx v(q1)=0 v(q1b)=$vddrx
.tran 1p 1.4n 0 2p
.control
set num_threads=1
run
meas tran edge when v(clk)=$half_rx rise=last
echo "edge $code \$&edge"
echo deck_done
.endc
.end
EOF
}

# run_codes CODE...: one run a code, in parallel, edges appended to edges.txt
run_codes() {
    local code pids=()
    for code in "$@"; do
        interp_deck "$code" >"interp_$code.sp"
        spice "interp_$code.sp" &
        pids+=($!)
    done
    for code in "${pids[@]}"; do
        wait "$code" || fail "interpolator run failed"
    done
    for code in "$@"; do
        grep -E '^edge [0-9]+ ' "interp_$code.log" >>edges.txt || fail "no edge in interp_$code.log"
    done
}

choose() {
    "$bin/choose_code" --edges "$1" --clock-phase "$clock_phase_ps" --origin "$t0_ps" \
        --eye-centre "$eye_centre_ps" --ui "$ui" >choice.txt || fail "code choice failed"
}

# first guess from code 0's phase and the nominal step
echo "edge 0 0" >guess.txt
choose guess.txt
guess=$(figure next_code choice.txt)
: >edges.txt
if [ "$guess" = 0 ]; then run_codes 0; else run_codes 0 "$guess"; fi
for step in 1 2 3; do
    choose edges.txt
    next=$(figure next_code choice.txt)
    grep -q "^edge $next " edges.txt && break
    run_codes "$next"
done
choose edges.txt

# ----------------------------------------------------------------------------
# Phase choice
# ----------------------------------------------------------------------------
code=${LANE_CODE:-$(figure pi_code choice.txt)}
predicted_error_ps=$(figure predicted_error_ps choice.txt)

# ----------------------------------------------------------------------------
# Whole transistor lane
# ----------------------------------------------------------------------------
# Source amplitude (peak) for about 31.5 mVpp of 510 MHz at the die: the
# package transfer that the supply_ring deck prints at each corner, raised by
# the 4.6% that the lane's own load took off at tt.
case "$corner" in
    ss) amplitude=0.0286 ;;
    ff) amplitude=0.0320 ;;
    *)  amplitude=0.0303 ;;
esac
amplitude=${LANE_RIPPLE_AMPLITUDE:-$amplitude}
{
    deck_head "lane at $corner"
    echo ".include op_start.sp"
    supplies "$amplitude"
    bench_clocks
    data_sources
    static_input tx_idle 0
    code_inputs pi "$code"
    code_inputs te 32
    code_inputs to 32
    transmitter_and_channel
    clock_path
    receiver_data
    start=uic control "$stop" wave_lane.txt 'v(prep)' 'v(pren)' 'v(clk)' 'v(clkb)' 'v(rx_clk1p25)' \
        'v(rx0)' 'v(rx1)' 'v(rx2)' 'v(rx3)' 'v(rx4)' 'v(rx5)' 'v(rx6)' 'v(rx7)' 'v(vddrx_die)' \
        'v(vddtx)' 'i(vm_ser)' 'i(vm_drv)' 'i(vm_txc)' 'i(vm_term)' 'i(vm_pre)' 'i(vm_slc)' 'i(vm_div)' \
        'i(vm_dmx)' 'i(vm_pi)' 'i(vm_c2c)' 'i(vm_ckrx)' 'i(vm_ckbuf)' 'i(vm_bias)'
} >lane.sp
spice lane.sp

# ----------------------------------------------------------------------------
# Comparison and figures
# ----------------------------------------------------------------------------
"$bin/sample_bits" --wave wave_lane.txt --clock 'v(rx_clk1p25)' --edge rising \
    --data 'v(rx0),v(rx1),v(rx2),v(rx3),v(rx4),v(rx5),v(rx6),v(rx7)' --threshold "$half_rx" \
    --from "$settle" --out received.txt 2>sample.log || fail "sampling rx_data failed"
"$bin/bit_compare" --sent sent_victim.txt --received received.txt --settle 0 >compare.txt \
    || fail "bit comparison failed"

"$bin/eye_measure" --wave wave_lane.txt --signal 'v(prep)' --minus 'v(pren)' --bits sent_victim.txt \
    --ui "$ui" --t0 "$t0" --from "$settle" --to "$judge_to" --max-offset 12 --phase-steps 200 >eye_lane.txt \
    || fail "eye of the lane run failed"

"$bin/clock_edges" --wave wave_lane.txt --signal 'v(clk)' --threshold "$half_rx" \
    --from "$settle" --period 200e-12 --origin "$t0" >edges_even.txt || fail "even clock edges failed"
"$bin/clock_edges" --wave wave_lane.txt --signal 'v(clkb)' --threshold "$half_rx" \
    --from "$settle" --period 200e-12 --origin "$t0" >edges_odd.txt || fail "odd clock edges failed"

"$bin/ripple" --wave wave_lane.txt --signal 'v(vddrx_die)' --freq 510e6 --from "$settle" --to "$judge_to" \
    >ripple.txt || fail "ripple measurement failed"

# A sixteenth of the forwarded clock drivers and of the shared receive clock
# path is charged to the lane; the other lanes' interpolator inputs and the
# neighbours' terminations are not.
"$bin/energy" --wave wave_lane.txt --from "$settle" --to "$judge_to" --bitrate 10e9 \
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
eye_abs=$(figure eye_centre_abs_ps eye_lane.txt)
even_phase=$(figure phase_ps edges_even.txt)
odd_phase=$(figure phase_ps edges_odd.txt)
centring=$(awk -v eye="$eye_abs" -v t0="$t0_ps" -v even="$even_phase" -v odd="$odd_phase" 'BEGIN {
    worst = 0
    split(even " " odd, phases, " ")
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

echo "pi_code = $code"
echo "data_eye_centre_ps = $eye_centre_ps"
echo "clock_phase_code0_ps = $clock_phase_ps"
echo "predicted_error_ps = $predicted_error_ps"
echo "codes_measured = $(figure codes_measured choice.txt)"
echo "bit_errors = $(figure bit_errors compare.txt)"
echo "bits = $(figure bits compare.txt)"
echo "eye_height_mv = $(figure eye_height_mv eye_lane.txt)"
echo "eye_width_ui = $(figure eye_width_ui eye_lane.txt)"
echo "centring_error_ui = $centring"
echo "even_clock_phase_ps = $even_phase"
echo "odd_clock_phase_ps = $odd_phase"
echo "ripple_mvpp = $(figure ripple_mvpp ripple.txt)"
echo "ripple_raw_mvpp = $(figure ripple_raw_mvpp ripple.txt)"
grep -E '^power_' energy.txt
echo "energy_pj = $(figure energy_pj energy.txt)"
}

main "$@"; exit "$?"
