#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# plots.sh  datasheet plots from recorded runs
# ----------------------------------------------------------------------------
# Writes docs/plots/channel_loss.png from the channel bench at tt and
# docs/plots/eye_tt.png from the lane run at tt. Both runs must exist:
#   signoff sim signoff/lane.toml channel --corner tt
#   signoff sim signoff/lane.toml lane --corner tt
set -euo pipefail

command -v gnuplot >/dev/null 2>&1 || { echo "plots: gnuplot is not installed" >&2; exit 1; }
channel=build/signoff/lane.sim.channel/spec/channel/tt/channel_s21.txt
lane=build/signoff/lane.sim.lane/spec/lane/tt/wave_lane.txt
for file in "$channel" "$lane"; do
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
plot "$lane" every ::1 using (\$1 > 6e-9 ? 1e12*(\$1 - t0 - 200e-12*floor((\$1 - t0)/200e-12)) : 1/0):(1000*(\$2-\$3)) with dots lc rgb "#1f5fa0"
PLOT

echo "plots: docs/plots/channel_loss.png docs/plots/eye_tt.png"
