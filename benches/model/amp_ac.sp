.control
set num_threads=1
.endc
.include ROOT/benches/board.sp
.param level=1
.param venv={0.8 * (level + 1)}
.param rload=25 iout={0.005 * (point - 6)}

* ENVELOPE SOURCE
venv_src envsrc 0 dc {venv} ac 1
rsource envsrc inp 50

* AMPLIFIER IN UNITY GAIN
xamp inp out amp_out pgate ngate ib_amp avdd 0 avdd 0 linear_amplifier
.include ROOT/benches/ac_fixture.inc

* OUTPUT IMPEDANCE PROBE
iprobe 0 out dc 0 ac 0

.include ROOT/benches/measure_bandwidth.inc

* AMPLIFIER OUTPUT IMPEDANCE
* Taken from the amplifier's own output current, so the load and the fixture's
* inductor branch in parallel with it are left out. The bandwidth measure has
* left the probe on and the envelope off.
.control
ac lin 3 99k 101k
let zout = -v(out) / i(vamp)
let zout_re = real(zout)
meas ac amp_zout_re_ohm find zout_re at=100k
print amp_zout_re_ohm

ac lin 3 9meg 11meg
let zout = -v(out) / i(vamp)
let zout_im = imag(zout)
let zout_mag = mag(zout)
meas ac amp_zout_im_ohm find zout_im at=10meg
meas ac amp_zout_mag_ohm find zout_mag at=10meg
print amp_zout_im_ohm amp_zout_mag_ohm
.endc

* OUTPUT INDUCTANCE ALONG THE COIL'S TRIANGLE
* The output pair's gm rises with its current, so L_eq falls by half within
* +-12 mA, and it rises again where the output nears a rail. It is read at 10 MHz
* at 13 amplifier currents from -30 to +30 mA, at 0.8, 1.6 and 2.4 V.
.param point=6
.control
foreach level 0 1 2
    foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12
        alterparam level = $level
        alterparam point = $point
        reset
        alter @iprobe[acmag] = 1
        alter @venv_src[acmag] = 0
        op
        let amplifier = i(vamp)
        echo amp_leq_current_{$level}_$point = $&amplifier
        ac lin 3 9meg 11meg
        let zout = -v(out) / i(vamp)
        let reactance = imag(zout)
        meas ac leq_reactance find reactance at=10meg
        echo amp_leq_reactance_{$level}_$point = $&leq_reactance
    end
end
alterparam level = 1
alterparam point = 6
reset
.endc

* CLOSED-LOOP TRANSFER
.control
alter @iprobe[acmag] = 0
alter @venv_src[acmag] = 1
ac dec 40 1k 1g
let transfer = v(out) / v(envsrc)
let transfer_re = real(transfer)
let transfer_im = imag(transfer)
set wr_singlescale
set wr_vecnames
wrdata amp_ac.dat transfer_re transfer_im
.endc
