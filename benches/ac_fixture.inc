* SUPPLY AND BIAS
vdd avdd 0 {vdd}
ibias ib_amp 0 20u

* AMPLIFIER OUTPUT METER
vamp amp_out out 0

* SAMPLER REPLICA GATE LOAD
xreplica_p replica pgate avdd avdd sg13_hv_pmos w=30u l=0.5u ng=3
xreplica_n replica ngate 0 0 sg13_hv_nmos w=120u l=0.5u ng=12
vreplica replica 0 {venv}

* BOARD
* The switching stage is left out and sw is fed with the load's DC current less iout,
* so sw settles at its own average and the amplifier sources iout.
xload out pa_load resistance={rload}
xinductor sw out board_inductor
isw 0 sw dc {venv/rload - iout}
csw sw 0 1 $ resonates with the coil near 107 Hz, below the 1 kHz start of every sweep

* AMPLIFIER DC CURRENT
.control
op
let iamp_ma = abs(i(vamp)) * 1000
print iamp_ma
.endc
