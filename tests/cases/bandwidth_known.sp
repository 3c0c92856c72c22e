bandwidth and output impedance measures on an RC with a known answer
* 1 kohm and 15.915 pF: -3 dB at 10 MHz, and abs(Z) = 707.1 ohm at 10 MHz
venv_src envsrc 0 dc 1.6 ac 1
rseries envsrc out 1k
cshunt out 0 15.915p
iprobe 0 out dc 0 ac 0
.include ../../benches/measure_bandwidth.inc
.end
