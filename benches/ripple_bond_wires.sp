babtrack ripple at a steady envelope with bond wires on every supply and ground pin
.param venv=1.6 vstart={venv}
.include board.sp
.include ../circuits/babtrack.spice

* BOND WIRES
* Two wires a pin on avdd, pvdd, vss and pvss, each 1 nH and 50 mohm, from the
* board's planes to the pads. The board holds its planes with its own decoupling.
.subckt bond_wires board pad
lwire1 board mid1 1n
rwire1 mid1 pad 50m
lwire2 board mid2 1n
rwire2 mid2 pad 50m
.ends bond_wires

* SUPPLIES
* The supplies rise in 20 ns from a state near the loop's own, as in whole_circuit.inc.
vavdd avdd 0 pwl(0 0 20n {vdd})
vpvdd pvdd 0 pwl(0 0 20n {vdd})
ven en_src 0 pwl(0 0 20n {vdd})
ren en_src en 1k
xwire_avdd avdd avdd_pad bond_wires
xwire_pvdd pvdd pvdd_pad bond_wires
xwire_vss 0 vss_pad bond_wires
xwire_pvss 0 pvss_pad bond_wires

* MODULATOR
venv_src envsrc 0 dc {venv}
renv envsrc env 50
xdut env en out sw avdd_pad pvdd_pad vss_pad pvss_pad babtrack

* BOARD
* The coil starts without current. Its current would have to enter through the pvss
* wires, whose own current starts at zero, and the run stopped at its first step.
xinductor sw coil board_inductor
vcoil coil out 0
vload out load 0
xload load pa_load

* START
.ic v(out)={vstart} v(load)={vstart}

.save v(out) v(envsrc) v(sw) v(avdd) v(pvdd) v(vss_pad) v(pvss_pad) v(avdd_pad) v(pvdd_pad) i(vload) i(vcoil) @n.xdut.xbias.xoa.nsg13_hv_nmos[ids]
.tran 0.2n 1.35u 0 0.5n uic

.control
run
.endc
.include measure_guards.inc
.include measure_ripple.inc

* GROUND AND SUPPLY BOUNCE
* Peak to peak at the pads over the ripple window, against the board's planes
.control
meas tran vss_v pp v(vss_pad) from=first_edge to=last_edge
meas tran pvss_v pp v(pvss_pad) from=first_edge to=last_edge
let avdd_drop = v(avdd) - v(avdd_pad)
let pvdd_drop = v(pvdd) - v(pvdd_pad)
meas tran avdd_v pp avdd_drop from=first_edge to=last_edge
meas tran pvdd_v pp pvdd_drop from=first_edge to=last_edge
let vss_bounce_mvpp = vss_v * 1000
let pvss_bounce_mvpp = pvss_v * 1000
let avdd_bounce_mvpp = avdd_v * 1000
let pvdd_bounce_mvpp = pvdd_v * 1000
print vss_bounce_mvpp pvss_bounce_mvpp avdd_bounce_mvpp pvdd_bounce_mvpp
.endc
.end
