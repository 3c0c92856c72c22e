babtrack standby current, wake-up and sleep
.param awake=1 rload=25 venv=2.4

* TIMING
* en stays high for 1 us, because the run spends its CPU time while the circuit
* switches. A wake-up slower than that prints no wake time, which fails the row, so
* the bench holds the wake time to 1 us, within the 2 us row. With en low the current
* is read at 30 us: the sampler's equaliser tail discharges on sub-threshold current
* and reaches 5 % a microsecond only after about 25 us at ss_cold.
.param twake=1.1u tsleep=2.1u
.param tstop={awake > 0 ? 3.2u : 30u}
.param tmax={awake > 0 ? 1n : 10n}
.csparam awake={awake}
.csparam tread={tstop}
.include ../benches/board.sp
.include ../circuits/babtrack.spice

* SUPPLIES
* The supplies rise from zero with en low, so the IP powers up in standby.
vavdd avdd 0 pwl(0 0 1u {vdd})
vpvdd pvdd 0 pwl(0 0 1u {vdd})

* STANDBY CONTROL
ven en_src 0 pwl(0 0 {twake} 0 {twake + 1n} {awake * vdd} {tsleep} {awake * vdd} {tsleep + 1n} 0)
ren en_src en 1k

* MODULATOR
venv_src envsrc 0 dc {venv}
renv envsrc env 50
xdut env en out sw avdd pvdd 0 0 babtrack

* BOARD
xinductor sw out board_inductor
xload out pa_load resistance={rload}

.save v(out) v(envsrc) v(sw) v(en) v(avdd) i(vavdd) i(vpvdd)
.save @n.xdut.xsws.xpsw.nsg13_hv_pmos[ids] @n.xdut.xsws.xnsw.nsg13_hv_nmos[ids]
.tran 0.2n {tstop} 0 {tmax} uic

.control
run
let isupply = -(i(vavdd) + i(vpvdd))
let ihigh = @n.xdut.xsws.xpsw.nsg13_hv_pmos[ids]
let ilow = @n.xdut.xsws.xnsw.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata standby.dat v(out) v(en) v(sw) isupply
.endc
.include measure_standby.inc
.end
