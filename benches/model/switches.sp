.control
set num_threads=1
.endc
.param venv=1.6 period=100n

* SUPPLY
vpvdd pvdd 0 {vdd}

* PWM
* 10 MHz between the rails with 1 ns edges, low for the first half period
vpwm pwm 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
xwire_pwm pwm 0 cparasitic c=60f

* SWITCHING STAGE
xsws pwm sw pvdd 0 switching_stage

* COIL
* The coil carries the load current at 1.6 V through both phases, so the NMOS
* conducts from gnd to sw while it is on, as it does in the loop.
vcoil sw coil 0
icoil coil 0 {venv / 25}

.save v(pvdd) v(sw) i(vpvdd) i(vcoil) @n.xsws.xpsw.nsg13_hv_pmos[ids]
.tran 0.2n {3.4 * period} 0 2n

.control
run
let supply_v = v(pvdd)[0]
let low_level = 0.1 * supply_v
let high_level = 0.9 * supply_v

* ON-RESISTANCE
* The second high phase runs from 150 to 200 ns and the second low phase from
* 200 to 250 ns. The last 20 ns of each phase are averaged.
meas tran sw_current_a avg i(vcoil) from=175n to=195n
meas tran sw_high_v avg v(sw) from=175n to=195n
meas tran sw_low_v avg v(sw) from=225n to=245n
let sw_drop_high_v = supply_v - sw_high_v
let sw_drop_low_v = -sw_low_v

* EDGES
meas tran sw_rise_s trig v(sw) val=$&low_level rise=1 td=240n targ v(sw) val=$&high_level rise=1 td=240n
meas tran sw_fall_s trig v(sw) val=$&high_level fall=1 td=290n targ v(sw) val=$&low_level fall=1 td=290n

* BODY DIODE AND GATE CHARGE
* Two periods from 140 to 340 ns. The gate charge is what pvdd delivers beyond
* the power PMOS's channel current, so it holds the drivers, both power gates
* and the Miller capacitor's share from pvdd.
let body = v(sw) lt -0.4
meas tran body_s integ body from=140n to=340n
let sw_body_period_s = body_s / 2
let channel = abs(@n.xsws.xpsw.nsg13_hv_pmos[ids])
let gate = -i(vpvdd) - channel
meas tran gate_c integ gate from=140n to=340n
let sw_gate_period_c = gate_c / 2

print supply_v sw_current_a sw_drop_high_v sw_drop_low_v sw_rise_s sw_fall_s sw_body_period_s sw_gate_period_c
.endc
