babtrack sampler step settling after a 2 mA load step
.param venv=1.6 iout=0
.include board.sp
.include sampler_fixture.inc

* LOAD STEP
* At 0.4 us, when the sampler's currents have been still to seven digits for 0.1 us
* (see the fixture).
istep out 0 pwl(0 0 0.4u 0 0.401u 2m)

.save i(vamp) i(vsense)
.save @n.xamp.xmop1.nsg13_hv_pmos[ids] @n.xamp.xmop2.nsg13_hv_pmos[ids] @n.xamp.xmop3.nsg13_hv_pmos[ids] @n.xamp.xmop4.nsg13_hv_pmos[ids] @n.xamp.xmop5.nsg13_hv_pmos[ids]
.save @n.xamp.xmop6.nsg13_hv_pmos[ids] @n.xamp.xmop7.nsg13_hv_pmos[ids] @n.xamp.xmop8.nsg13_hv_pmos[ids] @n.xamp.xmop9.nsg13_hv_pmos[ids] @n.xamp.xmop10.nsg13_hv_pmos[ids]
.save @n.xamp.xmon1.nsg13_hv_nmos[ids] @n.xamp.xmon2.nsg13_hv_nmos[ids] @n.xamp.xmon3.nsg13_hv_nmos[ids] @n.xamp.xmon4.nsg13_hv_nmos[ids] @n.xamp.xmon5.nsg13_hv_nmos[ids]
.save @n.xamp.xmon6.nsg13_hv_nmos[ids] @n.xamp.xmon7.nsg13_hv_nmos[ids] @n.xamp.xmon8.nsg13_hv_nmos[ids] @n.xamp.xmon9.nsg13_hv_nmos[ids] @n.xamp.xmon10.nsg13_hv_nmos[ids]
.tran 0.1n 0.6u 0 0.5n uic

.control
run
* OUTPUT PAIR CURRENT
* The replicas copy the drain current of the output pair. During a step the output
* snubber and the Miller capacitors take part of it, so i(vamp) is not what the
* sampler sees, and ipair, the PMOS half's current less the NMOS half's, is the
* reference of the step measures.
let isource = @n.xamp.xmop1.nsg13_hv_pmos[ids] + @n.xamp.xmop2.nsg13_hv_pmos[ids] + @n.xamp.xmop3.nsg13_hv_pmos[ids]
let isource = isource + @n.xamp.xmop4.nsg13_hv_pmos[ids] + @n.xamp.xmop5.nsg13_hv_pmos[ids] + @n.xamp.xmop6.nsg13_hv_pmos[ids]
let isource = isource + @n.xamp.xmop7.nsg13_hv_pmos[ids] + @n.xamp.xmop8.nsg13_hv_pmos[ids] + @n.xamp.xmop9.nsg13_hv_pmos[ids]
let isource = isource + @n.xamp.xmop10.nsg13_hv_pmos[ids]
let isink = @n.xamp.xmon1.nsg13_hv_nmos[ids] + @n.xamp.xmon2.nsg13_hv_nmos[ids] + @n.xamp.xmon3.nsg13_hv_nmos[ids]
let isink = isink + @n.xamp.xmon4.nsg13_hv_nmos[ids] + @n.xamp.xmon5.nsg13_hv_nmos[ids] + @n.xamp.xmon6.nsg13_hv_nmos[ids]
let isink = isink + @n.xamp.xmon7.nsg13_hv_nmos[ids] + @n.xamp.xmon8.nsg13_hv_nmos[ids] + @n.xamp.xmon9.nsg13_hv_nmos[ids]
let isink = isink + @n.xamp.xmon10.nsg13_hv_nmos[ids]
let ipair = isource - isink
.endc
.include measure_step.inc
.end
