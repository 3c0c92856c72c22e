.subckt linear_amplifier inp inn out pgate ngate ib_amp en en_b avdd vss

* BIAS
xmb1 ib_amp ib_amp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 $ takes the 20 uA reference
xmb2 nref ib_amp avdd avdd sg13_hv_pmos w=16u l=1u ng=2 $ 40 uA
xmb3 nref nref vss vss sg13_hv_nmos w=4u l=1u ng=1 $ NMOS reference diode
xmb4 vcn ib_amp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 $ 20 uA
xmb5 vcn vcn vss vss sg13_hv_nmos w=1u l=2u ng=1 $ puts sn1 and sn2 near 0.35 V
xmb6 vcp nref vss vss sg13_hv_nmos w=2u l=1u ng=1 $ 20 uA
xmb7 vcp vcp avdd avdd sg13_hv_pmos w=4u l=2u ng=1 $ puts sp1 and sp2 near avdd - 0.4 V

* CLASS-AB BIAS
* Each stack repeats the output device and the control device of its side at one
* current density, so the output pair idles near 3.2 mA.
xmb8 vabn ib_amp avdd avdd sg13_hv_pmos w=16u l=1u ng=2 $ 40 uA
xmb9 vabn vabn midn vss sg13_hv_nmos w=16u l=0.5u ng=2 $ copies xm26
xmb10 midn midn vss vss sg13_hv_nmos w=22u l=0.5u ng=3 $ copies the output NMOS
xmb11 vabp nref vss vss sg13_hv_nmos w=4u l=1u ng=1 $ 40 uA
xmb12 vabp vabp midp avdd sg13_hv_pmos w=32u l=0.5u ng=4 $ copies xm25
xmb13 midp midp avdd avdd sg13_hv_pmos w=22u l=0.5u ng=3 $ copies the output PMOS

* NMOS INPUT PAIR
xmtn ntail nref vss vss sg13_hv_nmos w=90u l=1u ng=9 $ tail, 0.9 mA
xm1 sp1 inn ntail vss sg13_hv_nmos w=400u l=0.5u ng=40 $ wide for gm at 0.4 mA
xm2 sp2 inp ntail vss sg13_hv_nmos w=400u l=0.5u ng=40

* NMOS PAIR CURRENT COPY
* Near 0.8 V the NMOS tail leaves saturation and the pair starves. The copy devices
* share its tail, and the mirror lowers the fold currents with it, so the class-AB
* branch and the output pair's idle current hold over the input range.
xm0a nrep inn ntail vss sg13_hv_nmos w=50u l=0.5u ng=5 $ 1/8 of xm1
xm0b nrep inp ntail vss sg13_hv_nmos w=50u l=0.5u ng=5
xmr nrep nrep avdd avdd sg13_hv_pmos w=40u l=1u ng=4

* PMOS INPUT PAIR
xmtp ptail ib_amp avdd avdd sg13_hv_pmos w=320u l=1u ng=32 $ tail, 0.8 mA
xm3 sn1 inn ptail ptail sg13_hv_pmos w=600u l=0.5u ng=60 $ own well for headroom at 0.8 V
xm4 sn2 inp ptail ptail sg13_hv_pmos w=600u l=0.5u ng=60

* PMOS TAIL SWITCH
* Near the top of the envelope on a 3.0 V supply the PMOS pair runs out of headroom,
* and its tail current is passed to the NMOS tail instead, so the input stage keeps
* its gm there and the output impedance at 2.4 V stays near its 1.6 V value.
xgsd vgs vgs avdd avdd sg13_hv_pmos w=2u l=1u ng=1 $ sets the switch point near avdd - 0.3 V on ptail
xgsn vgs nref vss vss sg13_hv_nmos w=1u l=1u ng=1 $ 10 uA
xgs gsd vgs ptail ptail sg13_hv_pmos w=40u l=0.5u ng=4
xgm1 gsd gsd vss vss sg13_hv_nmos w=10u l=1u ng=1
xgm2 ntail gsd vss vss sg13_hv_nmos w=10u l=1u ng=1

* SUMMING STAGE
xm15 sp1 ib_amp avdd avdd sg13_hv_pmos w=110u l=1u ng=11 $ class-AB branch share
xm16 sp2 ib_amp avdd avdd sg13_hv_pmos w=110u l=1u ng=11
xm15b sp1 nrep avdd avdd sg13_hv_pmos w=160u l=1u ng=16 $ returns the NMOS pair current
xm16b sp2 nrep avdd avdd sg13_hv_pmos w=160u l=1u ng=16
xm17 nleft vcp sp1 avdd sg13_hv_pmos w=120u l=0.5u ng=12 $ wide to keep the fold pole high
xm18 pgate vcp sp2 avdd sg13_hv_pmos w=120u l=0.5u ng=12
xm19 sn1 nleft vss vss sg13_hv_nmos w=160u l=1u ng=16 $ mirror, PMOS pair fold
xm20 sn2 nleft vss vss sg13_hv_nmos w=160u l=1u ng=16
xm21 nleft vcn sn1 vss sg13_hv_nmos w=60u l=0.5u ng=6
xm22 ngate vcn sn2 vss sg13_hv_nmos w=60u l=0.5u ng=6

* CLASS-AB CONTROL
* Both devices run near weak inversion, which keeps the output idle current from
* following the branch current.
xm25 ngate vabp pgate avdd sg13_hv_pmos w=80u l=0.5u ng=8 $ 0.1 mA idle
xm26 pgate vabn ngate vss sg13_hv_nmos w=40u l=0.5u ng=4 $ 0.1 mA idle

* OUTPUT PAIR
* Ten instances a side, 1500 um in all, which the sampler copies at 1:50. The kit
* draws its 3 nm length error once per instance, and in silicon the fingers average it.
xmop1 out pgate avdd avdd sg13_hv_pmos w=150u l=0.5u ng=15
xmop2 out pgate avdd avdd sg13_hv_pmos w=150u l=0.5u ng=15
xmop3 out pgate avdd avdd sg13_hv_pmos w=150u l=0.5u ng=15
xmop4 out pgate avdd avdd sg13_hv_pmos w=150u l=0.5u ng=15
xmop5 out pgate avdd avdd sg13_hv_pmos w=150u l=0.5u ng=15
xmop6 out pgate avdd avdd sg13_hv_pmos w=150u l=0.5u ng=15
xmop7 out pgate avdd avdd sg13_hv_pmos w=150u l=0.5u ng=15
xmop8 out pgate avdd avdd sg13_hv_pmos w=150u l=0.5u ng=15
xmop9 out pgate avdd avdd sg13_hv_pmos w=150u l=0.5u ng=15
xmop10 out pgate avdd avdd sg13_hv_pmos w=150u l=0.5u ng=15
xmon1 out ngate vss vss sg13_hv_nmos w=150u l=0.5u ng=15
xmon2 out ngate vss vss sg13_hv_nmos w=150u l=0.5u ng=15
xmon3 out ngate vss vss sg13_hv_nmos w=150u l=0.5u ng=15
xmon4 out ngate vss vss sg13_hv_nmos w=150u l=0.5u ng=15
xmon5 out ngate vss vss sg13_hv_nmos w=150u l=0.5u ng=15
xmon6 out ngate vss vss sg13_hv_nmos w=150u l=0.5u ng=15
xmon7 out ngate vss vss sg13_hv_nmos w=150u l=0.5u ng=15
xmon8 out ngate vss vss sg13_hv_nmos w=150u l=0.5u ng=15
xmon9 out ngate vss vss sg13_hv_nmos w=150u l=0.5u ng=15
xmon10 out ngate vss vss sg13_hv_nmos w=150u l=0.5u ng=15

* STANDBY
xsp pgate en avdd avdd sg13_hv_pmos w=10u l=0.4u ng=1
xsn ngate en_b vss vss sg13_hv_nmos w=5u l=0.45u ng=1
xdis out en_b vss vss sg13_hv_nmos w=80u l=0.45u ng=8 $ 25 ohm at ss_hot, damps the coil and load

* With the output gates clamped, xm25 and xm26 see the whole supply, and their gates
* would drift on sub-threshold current, so the class-AB gates are clamped as well.
xsabp vabp en avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
xsabn vabn en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* The NMOS pair's tail and drains are held at avdd, so the pair is off whatever the
* envelope. Left floating, they charge through the pair from avdd for tens of us.
xstail ntail en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xssp1 sp1 en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xssp2 sp2 en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xsrep nrep en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xsgs vgs en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 $ tail switch off
xsref nref en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ NMOS tails and sinks off

* COMPENSATION
* Most of the Miller capacitance goes to ngate. The NMOS side has twice the gm of the
* PMOS side, and an even split costs about 3 degrees of margin at ff_cold. The drawn
* output gates carry about 0.4 pF of wiring each, and 4.4 pF rather than 3.8 pF on
* ngate gives back the wake-up overshoot that they cost; 5.1 pF would raise the output
* impedance at 10 MHz past 1.4 ohm on ss_hot.
xccp out cp1 cap_cmim w=20u l=20u $ 0.6 pF
xrcp cp1 pgate vss rppd w=2u l=1u
xccn out cn1 cap_cmim w=27u l=27u m=4 $ 4.4 pF
xrcn cn1 ngate vss rppd w=2u l=1u

* OUTPUT SNUBBER
* A light PA load leaves the output stage with a high gain near the unity-gain frequency,
* and 20 pF alone gave about 3 degrees at ff_cold. The series RC loads out with about
* 15 ohm from 50 MHz up and draws no DC current. It also takes most of the coil's Rp
* current step at each sw edge, and 15 ohm rather than 20 keeps that spike, with the
* ripple at 2.4 V, inside the 32 mV wake-up band at ss_hot.
xzr out zn vss rppd w=30u l=1.5u $ 15 ohm
xzc zn vss cap_cmim w=30u l=30u m=151 $ 205 pF, the kit's MIM is at most 30 um a side

.ends linear_amplifier
