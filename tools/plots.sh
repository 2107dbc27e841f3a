#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# plots.sh  datasheet plots from recorded runs
# ----------------------------------------------------------------------------
# Writes docs/plots/channel_loss.png from the channel bench at tt, and
# docs/plots/eye_tt.png, training_tt.png and bathtub_tt.png from the lane run
# at tt and the model on that run's inputs. Both runs must exist:
#   signoff sim signoff/lane.toml channel --corner tt
#   make lane
set -euo pipefail

command -v gnuplot >/dev/null 2>&1 || { echo "plots: gnuplot is not installed" >&2; exit 1; }
channel=build/signoff/lane.sim.channel/spec/channel/tt/channel_s21.txt
lane_run=build/signoff/lane.sim.lane/spec/lane/tt_wire_scale_1.0
lane=$lane_run/lane_wave.txt
for file in "$channel" "$lane" "$lane_run/model_inputs/clock.txt" build/bin/lane_model; do
    [ -s "$file" ] || { echo "plots: $file is missing; run its bench first" >&2; exit 1; }
done
mkdir -p docs/plots

# channel insertion loss
gnuplot <<PLOT
set terminal pngcairo size 640,400 font ",10"
set output "docs/plots/channel_loss.png"
set title "Data channel insertion loss, 12 mm package model"
set xlabel "Frequency (GHz)"
set ylabel "S21 (dB)"
set grid
set xrange [0:20]
set key off
plot "$channel" every ::1 using (\$1/1e9):(20*log10(sqrt(\$2**2+\$3**2))) with lines lw 2
PLOT

# eye at the preamp output over two UI, compared bits only
gnuplot <<PLOT
set terminal pngcairo size 640,400 font ",10"
set output "docs/plots/eye_tt.png"
set title "Preamp output, transistor lane at tt, ripple and neighbours on"
set xlabel "Time in two UI (ps)"
set ylabel "v(prep) - v(pren) (mV)"
set grid
set xrange [0:200]
set key off
t0 = 200e-12
plot "$lane" every ::1 using (\$1 > 3.5e-9 ? 1e12*(\$1 - t0 - 200e-12*floor((\$1 - t0)/200e-12)) : 1/0):(1000*(\$2-\$3)) with dots lc rgb "#1f5fa0"
PLOT

# victim's training trace and the worst lane's bathtub, from the model
trace=$(mktemp)
bathtub=$(mktemp)
trap 'rm -f "$trace" "$bathtub"' EXIT
build/bin/lane_model --inputs "$lane_run/model_inputs" --trace "$trace" --bathtub "$bathtub" >/dev/null

gnuplot <<PLOT
set terminal pngcairo size 640,400 font ",10"
set output "docs/plots/training_tt.png"
set title "Eye search of the victim lane, model with the logic at tt"
set xlabel "Word cycles from the start of training"
set ylabel "Interpolator code"
set y2label "Errors in the window"
set ytics nomirror
set y2tics
set grid
set key top left
plot "$trace" using 1:2 with steps lw 2 title "code", \\
     "$trace" using 1:3 axes x1y2 with impulses lw 2 title "errors"
PLOT

gnuplot <<PLOT
set terminal pngcairo size 640,400 font ",10"
set output "docs/plots/bathtub_tt.png"
set title "Bathtub of the worst lane, model estimate at tt"
set xlabel "Sampling phase from the trained instant (ps)"
set ylabel "Bit error rate"
set logscale y
set format y "1e%T"
set yrange [1e-16:1]
set grid
set key center center
plot "$bathtub" using 1:2 with lines lw 2 title "even, 0.25 ps rms", \\
     "$bathtub" using 1:3 with lines lw 2 title "odd, 0.25 ps rms", \\
     "$bathtub" using 1:4 with lines dt 2 title "even, 1.8 ps rms", \\
     "$bathtub" using 1:5 with lines dt 2 title "odd, 1.8 ps rms", \\
     1e-12 with lines lc rgb "black" dt 3 title "1e-12"
PLOT

echo "plots: docs/plots/channel_loss.png docs/plots/eye_tt.png docs/plots/training_tt.png docs/plots/bathtub_tt.png"
