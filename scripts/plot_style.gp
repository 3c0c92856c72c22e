# Settings of the datasheet plots, which gnuplot -e gives data, png and commit.

set terminal pngcairo size 960,560 font "DejaVu Sans,10" noenhanced
set output png

set grid lc rgb "#d8d8d8"
set key top right box opaque
set border lw 1

set style line 1 lc rgb "#1f5fa8" lw 1.5
set style line 2 lc rgb "#d2462f" lw 1.5
set style line 3 lc rgb "#2e8b3d" lw 1.5
set style line 4 lc rgb "#707070" lw 1 dt 2

# Second title line: bench, corner, netlist and commit
run_line(bench, netlist) = sprintf("%s, tt, %s, commit %s", bench, netlist, commit)
whole_circuit = "sampler and comparator extracted, rest schematic"
