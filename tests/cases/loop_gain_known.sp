phase margin measure on a two-pole loop with a known answer
* T = 1000 / ((1 + s/(2 pi 10 kHz)) (1 + s/(2 pi 10 MHz))): unity near 7.86 MHz, 51.9 degrees
vdrive inn 0 dc 0 ac 1
einvert first 0 inn 0 -1000
rfirst first firstpole 1k
cfirst firstpole 0 15.915n
ebuffer second 0 firstpole 0 1
rsecond second out 1k
csecond out 0 15.915p
.include ../../benches/measure_loop_gain.inc
.end
