* SUPPLIES
* The hybrid loop has no DC operating point, so every run starts with uic. The supplies
* rise in 20 ns from a state near the loop's own: out and the load at the deck's start
* level vstart, and the load's current in the coil. The loop repeats itself from about
* 0.5 us at the slowest corner and level (ss_cold, 0.8 V).
vavdd avdd 0 pwl(0 0 20n {vdd})
vpvdd pvdd 0 pwl(0 0 20n {vdd})
ven en_src 0 pwl(0 0 20n {vdd})
ren en_src en 1k

* MODULATOR
* vss and pvss are joined to the board's ground.
renv envsrc env 50
xdut env en out sw avdd pvdd 0 0 babtrack

* BOARD
xinductor sw coil board_inductor current={vstart/25}
vcoil coil out 0
vload out load 0
xload load pa_load

* START
* out and the load start at vstart. uic starts other nodes at zero whatever .ic says
* where only the kit's subcircuits or OSDI devices hold them (the snubber's MIM
* capacitor, env on the input gates), so they are left to the loop.
.ic v(out)={vstart} v(load)={vstart}
