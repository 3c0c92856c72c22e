.include ROOT/benches/board.sp
.include model_card.spice

* SUPPLIES AND MODULATOR
vavdd avdd 0 pwl(0 0 1u {vdd})
vpvdd pvdd 0 pwl(0 0 1u {vdd})
renv envsrc env 50
nmodulator env out sw avdd pvdd 0 ripple fsw babtrack_model

* BOARD
xinductor sw coil board_inductor
vcoil coil out 0
vload out load 0
xload load pa_load

* ENVELOPE
* Tones of 0.35 V at 0.9 and 1.1 MHz from 1.5 us. The record runs from 2.5 us for 20 us,
* which holds 18 and 22 periods, so the bins are 50 kHz apart.
venv_low envsrc tone 0 sin(0 0.35 0.9meg 1.5u)
venv_high tone 0 dc 1.6 sin(1.6 0.35 1.1meg 1.5u)

.tran 1n 22.6u 0 1n uic

.control
pre_osdi ROOT/build/model/babtrack.osdi
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata two_tone_model.dat v(out) v(envsrc)
.endc
.end
