phase margin measure on a loop whose gain never reaches one
* T = 0.5 at DC and falling, so no crossing and no figure
vdrive inn 0 dc 0 ac 1
einvert first 0 inn 0 -0.5
rfirst first firstpole 1k
cfirst firstpole 0 15.915n
ebuffer second 0 firstpole 0 1
rsecond second out 1k
csecond out 0 15.915p
.include ../../benches/measure_loop_gain.inc
.end
