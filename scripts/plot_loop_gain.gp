load "scripts/plot_style.gp"

# MARGIN
# From the run's log, where the stability bench prints it
log = data[1:strstrt(data, "loop_gain.dat") - 1] . "run.log"
margin = real(system(sprintf("sed -n 's/^phase_margin_deg *= *//p' '%s'", log)))
unity = real(system(sprintf("sed -n 's/^f_unity *= *//p' '%s'", log)))

set multiplot layout 2,1 title "Loop gain of the linear amplifier, 1.6 V envelope, 25 ohm || 20 pF\n" . run_line("stability bench", "schematic")
set logscale x
set xrange [1e3:1e9]
set format x ""
set arrow 1 from unity, graph 0 to unity, graph 1 nohead ls 4

set ylabel "Gain (dB)"
set label 2 "series resonance of the fixture's 1 uF on sw\nwith the inductor, near 107 kHz" at 1.3e5, 12
plot data using 1:2 with lines ls 1 title "loop gain", \
     0 with lines ls 4 notitle

set xlabel "Frequency (Hz)"
set format x "%.0s%c"
set ylabel "Phase (deg)"
set yrange [*:*]
set ytics 45
unset label 2
set label 1 sprintf("phase margin %.1f deg at %.1f MHz", margin, unity / 1e6) at graph 0.02, graph 0.12
plot data using 1:3 with lines ls 2 title "loop phase", \
     -180 with lines ls 4 notitle

unset multiplot
