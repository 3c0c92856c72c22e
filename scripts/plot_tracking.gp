# Body of both tracking plots, after heading, bench, start and stop are set
load "scripts/plot_style.gp"

# FIGURES
# Printed by the bench's post script into post.log beside the data
post = data[1:strstrt(data, "tracking.dat") - 1] . "post.log"
error = real(system(sprintf("sed -n 's/^error_pct *= *//p' '%s'", post)))
delay = real(system(sprintf("sed -n 's/^delay_ns *= *//p' '%s'", post)))

set title heading . run_line(bench, whole_circuit)
set xlabel "Time (us)"
set ylabel "Voltage (V)"
set xrange [start:stop]
set yrange [0.6:2.6]
set label 1 sprintf("RMS tracking error %.2f %% of the 1.6 V swing after the best delay, %.2f ns", error, delay) \
    at graph 0.02, graph 0.95 boxed front
set style textbox opaque noborder

plot data using ($1 * 1e6):3 with lines lc rgb "#f0a090" lw 3 title "envelope source (envsrc)", \
     data using ($1 * 1e6):2 with lines lc rgb "#1f5fa8" lw 1 title "output (out)"
