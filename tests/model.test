# The model bench's own arithmetic, and the compiled model's equations

source [file join $::projectRoot scripts model_bench.tcl]

# A residual on a 0.1 ns grid: a slow ramp, which each period's mean takes off
# only in part, plus a 10 mV pp square at 10 MHz (rms 5 mV) starting high.
proc squareCase {{high 0.005} {low -0.005}} {
    set grid {}
    set residual {}
    for {set index 0} {$index < 10000} {incr index} {
        set time [expr {$index * 0.1e-9}]
        lappend grid $time
        set phase [expr {fmod($time, 100e-9)}]
        lappend residual [expr {($phase < 50e-9 ? $high : $low) + 0.01}]
    }
    list $grid $residual
}

test model-ripple-1 {a 10 mV pp square about an offset is 5 mV rms} -body {
    lassign [squareCase] grid residual
    set edges {}
    for {set edge 0} {$edge <= 1000e-9} {set edge [expr {$edge + 100e-9}]} {
        lappend edges $edge
    }
    near [model::ripple_rms $grid $residual $edges 100e-9 900e-9] 0.005 0.0001
} -result ok

test model-ripple-2 {only whole periods inside the window count} -body {
    lassign [squareCase 0.005 -0.015] grid residual
    # Square of 20 mV pp with duty 0.5: 10 mV rms, whatever its mean
    near [model::ripple_rms $grid $residual {0 100e-9 200e-9 300e-9 400e-9} 50e-9 350e-9] 0.01 0.0002
} -result ok

test model-ripple-3 {a window with under two edges fails} -body {
    lassign [squareCase] grid residual
    model::ripple_rms $grid $residual {100e-9 500e-9} 200e-9 400e-9
} -returnCodes error -match glob -result {*fewer than two switching edges*}

test model-frequency-1 {the period around a time gives the frequency} -body {
    format %.3f [expr {[model::local_frequency {0 100e-9 180e-9 300e-9} 150e-9] * 1e-6}]
} -result 12.500

test model-frequency-2 {a time outside the edges fails} -body {
    model::local_frequency {0 100e-9} 150e-9
} -returnCodes error -match glob -result {*no switching period*}

test model-extremes-1 {lowest and highest, in both orders} -body {
    list [model::extremes {1 2 3 4} {0.8 1.2 2.4 1.0}] [model::extremes {1 2 3 4} {2.4 1.2 0.8 1.0}]
} -result {{1 3} {3 1}}

test model-edges-1 {rising edges only, interpolated} -body {
    lmap edge [model::rising_edges {0 1 2 3 4 5} {0 2 0 0 3 3} 1] {format %.3f $edge}
} -result {0.500 3.333}

test model-error-1 {averaged error and ripple add in quadrature} -body {
    format %.3f [model::total_error 0.3 0.4]
} -result 0.500

test model-transistors-1 {the transistors' sine runs at the named corners or at all} -body {
    list [model::runs_transistors tt tt] [model::runs_transistors ss_hot tt] \
        [model::runs_transistors ss_hot tt,ss_hot] [model::runs_transistors ff_cold all]
} -result {1 0 1 1}

test model-card-1 {every card parameter comes from the block runs} -body {
    set parameters {}
    foreach {name source} $model::card {
        dict set parameters $source 1.5
    }
    dict unset parameters sw_qgate_c
    model::card_text $parameters
} -returnCodes error -match glob -result {*no sw_qgate_c*}

test model-card-2 {a parameter that is no number fails} -body {
    set parameters {}
    foreach {name source} $model::card {
        dict set parameters $source 1.5
    }
    dict set parameters loop_delay_rise_high_s 15ns
    model::card_text $parameters
} -returnCodes error -match glob -result {*loop_delay_rise_high_s is not a number*}

test model-card-3 {values land under the card's names} -body {
    set parameters {}
    foreach {name source} $model::card {
        dict set parameters $source 1.5
    }
    dict set parameters loop_delay_fall_mid_s 1.5e-08
    dict set parameters cmp_ihalf_a -0.004
    set text [model::card_text $parameters]
    list [regexp {\+ delay_fall_mid=1.5e-08\n} $text] [regexp {\+ ihalf=-0.004\n} $text]
} -result {1 1}

# COMPILED MODEL
# At half the supply with 66 mA in the coil and 0.7 ohm of drops, the coil slopes
# are 1.604 and 1.696 V over 2.2 uH. Their sum is vdd / L whatever the drops, so
# dI = 2 ihalf + delay vdd / L = 10 mA + 15 mA, and the period is 34.29 + 32.42 ns.
# The square ripple is vdd leq / L sqrt(D (1 - D)) with D = 0.514. The amplifier's
# mean is delay (fall - rise) / 2 = 0.21 mA, so avdd carries iq and
# (12.5 mA + 0.21 mA)^2 / 50 mA of the triangle.
proc modelDeck {} {
    set osdi [file join $::projectRoot build model babtrack.osdi]
    if {![file exists $osdi]} {
        error "model: $osdi is missing (make model)"
    }
    file mkdir [file join $::projectRoot build tests]
    set path [file join $::projectRoot build tests model_known.sp]
    set channel [open $path w]
    puts $channel "model equations with a known answer
vpvdd pvdd 0 3.3
vavdd avdd 0 3.3
venv env 0 1.65
nmodulator env out sw avdd pvdd 0 ripple fsw babtrack_model
.model babtrack_model babtrack ihalf=5m rp=0.5 rn=0.5 rcoil=0.2 tbody=0 rout=1m rpar=1e12 iq=1m
+ delay_rise_low=10n delay_rise_mid=10n delay_rise_high=10n
+ delay_fall_low=10n delay_fall_mid=10n delay_fall_high=10n
+ leq_low=22n leq_mid=22n leq_high=22n
lcoil sw coil 2.2u
rcoil coil out 0.2
rload out 0 25
.control
pre_osdi $osdi
op
print v(fsw) v(ripple) v(out) i(vavdd)
.endc
.end"
    close $channel
    exec ngspice -b $path 2>@1
}

test model-equations-1 {switching frequency from dI and the slopes} -body {
    regexp {v\(fsw\) = (\S+)} [modelDeck] -> megahertz
    near $megahertz 14.988 0.01
} -result ok

test model-equations-2 {square ripple from vdd leq / L and the duty} -body {
    regexp {v\(ripple\) = (\S+)} [modelDeck] -> volts
    near $volts 0.016493 0.0001
} -result ok

test model-equations-4 {avdd carries iq and the positive half of a 25 mA triangle} -body {
    regexp {i\(vavdd\) = (\S+)} [modelDeck] -> amperes
    near [expr {-$amperes}] 4.231e-3 0.02e-3
} -result ok

test model-equations-3 {the output follows the envelope at DC} -body {
    regexp {v\(out\) = (\S+)} [modelDeck] -> volts
    near $volts 1.65 0.001
} -result ok
