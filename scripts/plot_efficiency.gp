load "scripts/plot_style.gp"

set title "Efficiency at a steady envelope, 25 ohm || 20 pF, ripple bench with its supply currents\n" . run_line("efficiency_sweep bench", whole_circuit)
set xlabel "Envelope level (V)"
set ylabel "Efficiency (%)"
set xrange [0.7:2.5]
set yrange [0:100]
set key bottom right

plot data using 1:2 with linespoints ls 1 pt 7 ps 1.2 title "load power over supply power", \
     data using 1:2:(sprintf("%.1f", $2)) with labels offset 0,1.2 notitle
