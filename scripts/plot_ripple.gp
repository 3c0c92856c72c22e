load "scripts/plot_style.gp"

# WINDOW
# The last 350 ns of the run, five to six switching periods. The ripple is taken
# about the mean of out over the same window.
start = 1.0e-6
stop = 1.35e-6
stats [start:stop] data using 1:2 name "out" nooutput

set multiplot layout 2,1 title "Output ripple at a steady 1.6 V envelope\n" . run_line("ripple bench, venv = 1.6 V", whole_circuit)
set xrange [start * 1e6:stop * 1e6]

set ylabel "sw (V)"
set format x ""
set yrange [-1:4]
plot data using ($1 * 1e6):3 with lines ls 3 title "switching node (sw)"

set xlabel "Time (us)"
set format x "%g"
set ylabel "out - mean (mV)"
set autoscale y
set label 1 sprintf("mean of out %.4f V", out_mean_y) at graph 0.02, graph 0.92
plot data using ($1 * 1e6):(($2 - out_mean_y) * 1000) with lines ls 1 title "output ripple (out)"

unset multiplot
