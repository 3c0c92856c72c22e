load "scripts/plot_style.gp"
set terminal pngcairo size 960,640 font "DejaVu Sans,10" noenhanced
set output png

width = 0.25
bin(x) = width * (floor(x / width) + 0.5)
stats data using 2 name "plus" nooutput
stats data using 3 name "minus" nooutput

set multiplot layout 2,1 title sprintf("Sampler ratio error over %d mismatch seeds, 1.6 V output\n", plus_records) . run_line("sampler bench", "sampler extracted, amplifier and comparator schematic")
set style fill solid 0.5 border
set style textbox opaque noborder
set xrange [-5:5]
set yrange [0:*]
set ylabel "Seeds per 0.25 % bin"
set key top left
set arrow 1 from -4, graph 0 to -4, graph 1 nohead ls 4
set arrow 2 from 4, graph 0 to 4, graph 1 nohead ls 4

# PANELS
# One a current. The band is mean +- 3 sigma with the sample deviation, as signoff takes it.
set format x ""
set label 1 sprintf("mean %.2f %%, sigma %.2f %%\n3 sigma band %.2f to %.2f %%", \
    plus_mean, plus_ssd, plus_mean - 3 * plus_ssd, plus_mean + 3 * plus_ssd) at graph 0.02, graph 0.7 boxed front
set arrow 3 from plus_mean - 3 * plus_ssd, graph 0 to plus_mean - 3 * plus_ssd, graph 0.55 nohead lc rgb "#1f5fa8" dt 3
set arrow 4 from plus_mean + 3 * plus_ssd, graph 0 to plus_mean + 3 * plus_ssd, graph 0.55 nohead lc rgb "#1f5fa8" dt 3
plot data using (bin($2)):(1) smooth frequency with boxes lc rgb "#1f5fa8" title "+30 mA (amplifier sourcing)", \
     NaN with lines ls 4 title "limit of the band, 4 %"

set xlabel "Ratio error (%)"
set format x "%g"
set label 1 sprintf("mean %.2f %%, sigma %.2f %%\n3 sigma band %.2f to %.2f %%", \
    minus_mean, minus_ssd, minus_mean - 3 * minus_ssd, minus_mean + 3 * minus_ssd)
set arrow 3 from minus_mean - 3 * minus_ssd, graph 0 to minus_mean - 3 * minus_ssd, graph 0.55 nohead lc rgb "#d2462f" dt 3
set arrow 4 from minus_mean + 3 * minus_ssd, graph 0 to minus_mean + 3 * minus_ssd, graph 0.55 nohead lc rgb "#d2462f" dt 3
plot data using (bin($3)):(1) smooth frequency with boxes lc rgb "#d2462f" title "-30 mA (amplifier sinking)", \
     NaN with lines ls 4 title "limit of the band, 4 %"

unset multiplot
