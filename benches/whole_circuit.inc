* SUPPLIES
* The hybrid loop has no DC operating point, so every run starts with uic from a 1 us ramp.
vavdd avdd 0 pwl(0 0 1u {vdd})
vpvdd pvdd 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 1u {vdd})
ren en_src en 1k

* MODULATOR
* vss and pvss are joined to the board's ground.
renv envsrc env 50
xdut env en out sw avdd pvdd 0 0 babtrack

* BOARD
xinductor sw coil board_inductor
vcoil coil out 0
vload out load 0
xload load pa_load
