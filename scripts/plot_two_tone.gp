load "scripts/plot_style.gp"

set title "Spectrum of out on the two-tone envelope (0.9 and 1.1 MHz, 0.35 V each about 1.6 V)\n" . \
    sprintf("model: model bench, tt, commit %s; transistors: make two-tone, tt, %s", commit, whole_circuit)
set xlabel "Frequency (MHz)"
set ylabel "Level (dB against the mean tone power)"
set xrange [0:5]
set yrange [-140:10]
set key top right

# Bin 0 is the mean of out, far above the tones, so it is left out. The model's bins
# are 50 kHz apart (20 us record) and the transistors' 100 kHz (10 us record).
# Model bins are drawn as lines up from the plot's floor, where an empty bin stays.
floor = -140
plot data using ($1 > 0 ? $1 / 1e6 : NaN):(floor):(0):($2 > floor ? $2 - floor : 0) with vectors nohead ls 1 title "model", \
     transistors using ($1 > 0 ? $1 / 1e6 : NaN):2 with points ls 2 pt 7 ps 0.6 title "transistors"
