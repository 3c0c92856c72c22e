.control
set num_threads=1
.endc
.include ROOT/benches/board.sp
.include ROOT/circuits/babtrack.spice
.param level=1
.param venv={0.8 * (level + 1)}
.param rise_slope={venv / 2.2u} fall_slope={(vdd - venv) / 2.2u}
.param rise_end={50n + 40m / rise_slope} fall_start={rise_end + 100n}
.param fall_end={fall_start + 40m / fall_slope}

* SUPPLIES
vavdd avdd 0 {vdd}
vpvdd pvdd 0 {vdd}
ven en 0 {vdd}

* MODULATOR
venv_src envsrc 0 dc {venv}
renv envsrc env 50
xdut env en out sw avdd pvdd 0 0 babtrack

* OUTPUT CURRENT
* vmeter carries the amplifier's output current less the wire capacitance at out.
* The load's current is fed back in as DC, so the amplifier carries what iramp
* draws. From -20 mA, where pwm can only be low, it rises to +20 mA at venv/L,
* the coil's falling slope, and returns at (vdd - venv)/L, its rising slope.
vmeter out ext 0
xload ext pa_load
ifeed 0 ext {venv / 25}
iramp ext 0 pwl(0 -20m 50n -20m {rise_end} 20m {fall_start} 20m {fall_end} -20m)

* COIL
* A DC current at sw stands for the coil, which stays near the load current over a period.
isw sw 0 {venv / 25}

* OPERATING POINT
* The node sets let gmin stepping converge. Without them gmin and source stepping
* both fail at tt, and the transient operating point doubles the run time.
.nodeset v(out)={venv} v(ext)={venv} v(env)={venv}
.save v(avdd) v(sw) i(vmeter)
.tran 0.2n {fall_end + 30n} 0 0.5n

* One run at each of 0.8, 1.6 and 2.4 V
.control
set wr_singlescale
set wr_vecnames
foreach level 0 1 2
    alterparam level = $level
    reset
    run
    wrdata loop_delay_{$level}.dat i(vmeter) v(sw)
end
let supply_v = v(avdd)[0]
print supply_v
.endc
