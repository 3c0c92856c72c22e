* CLOSED-LOOP BANDWIDTH AND OUTPUT IMPEDANCE
* -3 dB from the 10 kHz gain of out over the envelope source, then abs(Zout) at
* 10 MHz with the source's ac off and 1 A ac into out.
.control
ac dec 40 1k 1g
let gain_db = db(v(out) / v(envsrc))
meas ac gain_lf_db find gain_db at=10k
let target_db = gain_lf_db - 3
meas ac f3db when gain_db=$&target_db fall=1
let bw_mhz = f3db / 1e6
print bw_mhz

alter @venv_src[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 3 9meg 11meg
meas ac zout_ohm find vm(out) at=10meg
print zout_ohm
.endc
