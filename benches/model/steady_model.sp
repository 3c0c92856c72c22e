.include ROOT/benches/board.sp
.include model_card.spice

* SUPPLIES AND MODULATOR
vavdd avdd 0 {vdd}
vpvdd pvdd 0 {vdd}
renv envsrc env 50
nmodulator env out sw avdd pvdd 0 ripple fsw babtrack_model

* BOARD
xinductor sw coil board_inductor
vcoil coil out 0
vload out load 0
xload load pa_load

venv_src envsrc 0 dc 1.6

.control
pre_osdi ROOT/build/model/babtrack.osdi
set num_threads=1
dc venv_src 0.8 2.4 0.1
let efficiency_pct = 100 * v(out) * i(vload) / (-v(avdd) * i(vavdd) - v(pvdd) * i(vpvdd))
set wr_singlescale
set wr_vecnames
wrdata steady_model.dat v(out) v(ripple) v(fsw) efficiency_pct
.endc
.end
