source [file join $::projectRoot scripts model_params.tcl]

# SYNTHETIC TRANSFERS
# 1/(1 + a1 s + a2 s^2) at 40 points a decade from 1 kHz to 1 GHz, times gain
proc paramsSecondOrder {a1 a2 {gain 1.0}} {
    set frequencies {}
    set real {}
    set imag {}
    for {set index 0} {$index <= 240} {incr index} {
        set frequency [expr {1e3 * 10 ** ($index / 40.0)}]
        set w [expr {2 * acos(-1) * $frequency}]
        set denominator_re [expr {1 - $a2 * $w ** 2}]
        set denominator_im [expr {$a1 * $w}]
        set magnitude_sq [expr {$denominator_re ** 2 + $denominator_im ** 2}]
        lappend frequencies $frequency
        lappend real [expr {$gain * $denominator_re / $magnitude_sq}]
        lappend imag [expr {-$gain * $denominator_im / $magnitude_sq}]
    }
    list $frequencies $real $imag
}

proc paramsTwoPoles {first second {gain 1.0}} {
    set w1 [expr {2 * acos(-1) * $first}]
    set w2 [expr {2 * acos(-1) * $second}]
    paramsSecondOrder [expr {1 / $w1 + 1 / $w2}] [expr {1 / ($w1 * $w2)}] $gain
}

proc paramsResonance {f0 q} {
    set w0 [expr {2 * acos(-1) * $f0}]
    paramsSecondOrder [expr {1 / ($q * $w0)}] [expr {1 / $w0 ** 2}]
}

proc paramsFit {transfer} {
    model_params::two_pole_fit {*}$transfer
}

proc paramsRelative {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance ? "ok" : $value}
}

# TWO-POLE FIT

test params-fit-1 {poles at 20 and 150 MHz come back lower first} -body {
    set fit [paramsFit [paramsTwoPoles 20e6 150e6]]
    list [paramsRelative [dict get $fit pole1_hz] 20e6 1e-6] [paramsRelative [dict get $fit pole2_hz] 150e6 1e-6] \
        [dict get $fit complex]
} -result {ok ok 0}

test params-fit-2 {the same poles given high first} -body {
    set fit [paramsFit [paramsTwoPoles 150e6 20e6]]
    list [paramsRelative [dict get $fit pole1_hz] 20e6 1e-6] [paramsRelative [dict get $fit pole2_hz] 150e6 1e-6]
} -result {ok ok}

test params-fit-3 {a DC gain of 0.98 is divided out} -body {
    set fit [paramsFit [paramsTwoPoles 35e6 90e6 0.98]]
    list [paramsRelative [dict get $fit pole1_hz] 35e6 1e-6] [paramsRelative [dict get $fit pole2_hz] 90e6 1e-6]
} -result {ok ok}

test params-fit-4 {a complex pair at 145 MHz and Q 0.7 gives f0, Q and a double pole at 2 Q f0} -body {
    set fit [paramsFit [paramsResonance 145e6 0.7]]
    list [paramsRelative [dict get $fit f0_hz] 145e6 1e-6] [paramsRelative [dict get $fit q] 0.7 1e-6] \
        [paramsRelative [dict get $fit pole1_hz] 203e6 1e-6] [paramsRelative [dict get $fit pole2_hz] 203e6 1e-6] \
        [dict get $fit complex]
} -result {ok ok ok ok 1}

test params-fit-5 {a transfer still within 3 dB at 1 GHz fails} -body {
    paramsFit [paramsTwoPoles 2e9 5e9]
} -returnCodes error -match glob -result {*does not fall 3 dB*}

# POLYNOMIAL FIT

test params-polyfit-1 {a cubic comes back term by term} -body {
    set xs {}
    set ys {}
    for {set index -10} {$index <= 10} {incr index} {
        set x [expr {$index / 10.0}]
        lappend xs $x
        lappend ys [expr {2e-3 - 5e-4 * $x + 3e-3 * $x ** 2 - 7e-4 * $x ** 3}]
    }
    lmap coefficient [model_params::polyfit $xs $ys 3] expected {2e-3 -5e-4 3e-3 -7e-4} {
        near $coefficient $expected 1e-12
    }
} -result {ok ok ok ok}

test params-polyfit-2 {a straight line through noise-free points} -body {
    lmap coefficient [model_params::polyfit {-0.06 -0.02 0.0 0.04} {1.60018 1.60006 1.6 1.59988} 1] \
        expected {1.6 -0.003} {
        near $coefficient $expected 1e-12
    }
} -result {ok ok}

test params-polyfit-3 {too few points fail} -body {
    model_params::polyfit {0 1 2} {0 1 4} 3
} -returnCodes error -match glob -result {*needs 4 or more points*}

test params-window-1 {only points inside the window stay} -body {
    model_params::window {-0.1 -0.06 0.0 0.06 0.1} {a b c d e} -0.06 0.06
} -result {{-0.06 0.0 0.06} {b c d}}

# CURRENT LIMITS
# out falls 10 mohm from 1.6 V and then 2 ohm beyond +0.2 A, and rises 3 ohm beyond -0.5 A
proc paramsLoadLine {end} {
    set currents {}
    set outs {}
    for {set index -100} {$index <= 100} {incr index} {
        set current [expr {$end * $index / 100.0}]
        set out [expr {1.6 - 0.01 * $current}]
        if {$current > 0.2} {
            set out [expr {$out - 2 * ($current - 0.2)}]
        }
        if {$current < -0.5} {
            set out [expr {$out + 3 * (-0.5 - $current)}]
        }
        lappend currents $current
        lappend outs $out
    }
    list $currents $outs
}

test params-limits-1 {100 mV from the zero-current value at +0.24876 A and -0.53156 A} -body {
    set limits [model_params::current_limits {*}[paramsLoadLine 1.0] 0.1]
    list [near [dict get $limits source] 0.248756 1e-6] [near [dict get $limits sink] 0.531561 1e-6] \
        [dict get $limits source_reached] [dict get $limits sink_reached]
} -result {ok ok 1 1}

test params-limits-2 {a sweep to 0.3 A reaches the source limit but gives its end for the sink} -body {
    set limits [model_params::current_limits {*}[paramsLoadLine 0.3] 0.1]
    list [near [dict get $limits source] 0.248756 1e-6] [dict get $limits sink] \
        [dict get $limits source_reached] [dict get $limits sink_reached]
} -result {ok 0.3 1 0}

# LOOP DELAY
# The current rises 1 mA/ns from -20 mA and falls from 20 mA at 100 ns. sw crosses
# 1.65 V upwards at 36 ns and downwards at 136 ns.
proc paramsLoopWaves {} {
    set times {}
    set current {}
    set sw {}
    for {set step 0} {$step <= 200} {incr step} {
        lappend times [expr {$step * 1e-9}]
        lappend current [expr {1e-3 * max(-20, min(20, -20 + $step, 120 - $step))}]
        lappend sw [expr {3.3 * max(0, min(1, ($step - 35) / 2.0, (137 - $step) / 2.0))}]
    }
    list $times $current $sw
}

test params-crossing-1 {a rising crossing is interpolated between samples} -body {
    near [model_params::crossing {0 1 2 3} {0 1 3 0} 2 rise 0] 1.5 1e-12
} -result ok

test params-crossing-2 {a falling crossing before the start is skipped} -body {
    near [model_params::crossing {0 1 2 3 4 5} {2 0 2 2 0 0} 1 fall 2] 3.5 1e-12
} -result ok

test params-crossing-3 {no crossing fails} -body {
    model_params::crossing {0 1 2} {0 0 0} 1 rise 0
} -returnCodes error -match glob -result {*no rising crossing*}

test params-loop-1 {8 ns from +8 mA to the rising sw edge, 7 ns from -9 mA to the falling one} -body {
    lassign [paramsLoopWaves] times current sw
    set delays [model_params::loop_delays $times $current $sw 8e-3 -9e-3 3.3]
    list [near [dict get $delays rise] 8e-9 1e-15] [near [dict get $delays fall] 7e-9 1e-15]
} -result {ok ok}

# CONVERSIONS

test params-convert-1 {isense of +2 uA is 100 uA sunk by the amplifier} -body {
    near [model_params::output_current 2e-6] -1e-4 1e-15
} -result ok

test params-convert-2 {0.959 ohm of reactance at 10 MHz is 15.26 nH} -body {
    near [model_params::inductance 0.959 10e6] 15.263e-9 1e-12
} -result ok

# PRINTED OUTPUT

test params-figures-1 {figure lines come back as numbers, measure lines with windows do not} -body {
    set output "Doing analysis\nbw_mhz = 1.449693e+02\nsw_high_v           =  3.26e+00 from=  1.75e-07 to=  1.95e-07\n  q_avdd_a = 6.6e-03  \n"
    model_params::figures test $output {bw_mhz q_avdd_a}
} -result {bw_mhz 144.9693 q_avdd_a 0.0066}

test params-figures-2 {the last line of a figure counts} -body {
    model_params::figures test "x_v = 1.0\nx_v = 2.5\n" x_v
} -result {x_v 2.5}

test params-figures-3 {a required figure that is not a number fails} -body {
    model_params::figures test "q_avdd_a = nan\n" q_avdd_a
} -returnCodes error -match glob -result {*q_avdd_a = nan, not a number*}

test params-figures-4 {a required figure that is not printed fails} -body {
    model_params::figures test "other_v = 1.0\n" q_avdd_a
} -returnCodes error -match glob -result {*printed no q_avdd_a*}

test params-errors-1 {errors and failed measures are found, recovered stepping is not} -body {
    model_params::error_lines [join {
        "Warning: Dynamic gmin stepping failed"
        "Note: Starting true gmin stepping"
        "Error: RHS \"v(nowhere) * 2\" invalid"
        " meas tran slow_rise when v(pwm)=1.65 rise=1 failed!"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06"
        "tran simulation(s) aborted"
        "Warning from checkvalid: vector lost_v is not available or has zero length."
    } "\n"]
} -result {{Error: RHS "v(nowhere) * 2" invalid} {meas tran slow_rise when v(pwm)=1.65 rise=1 failed!} {doAnalyses: TRAN:  Timestep too small; time = 1e-06} {tran simulation(s) aborted} {Warning from checkvalid: vector lost_v is not available or has zero length.}}

test params-compose-1 {ROOT is replaced in include lines only} -body {
    model_params::compose_deck probe ".include ROOT/benches/board.sp\n* ROOT stays here\n.INC ROOT/x.inc\n" \
        /h/header.spice /h/cells.spice /project
} -result "babtrack model deck probe\n.include /h/header.spice\n.include /h/cells.spice\n.include /project/benches/board.sp\n* ROOT stays here\n.INC /project/x.inc\n.end\n"

# PARAMETERS FROM KNOWN FIGURES

proc paramsTables {} {
    lassign [paramsTwoPoles 40e6 250e6] frequencies real imag
    set transfer [dict create frequency $frequencies transfer_re $real transfer_im $imag]

    set envelopes {}
    set outs {}
    for {set index 0} {$index <= 40} {incr index} {
        set envelope [expr {0.6 + $index * 0.05}]
        set x [expr {$envelope - 1.6}]
        lappend envelopes $envelope
        lappend outs [expr {$envelope + 1e-4 - 2e-5 * $x + 3e-5 * $x ** 2 + 4e-5 * $x ** 3}]
    }
    set static [dict create v-sweep $envelopes v(envsrc) $envelopes v(out) $outs]

    lassign [paramsLoadLine 1.0] currents load_outs
    set load [dict create i-sweep $currents i(vamp) $currents v(out) $load_outs]

    # thresholds of +8.4 and -8.6 mA from a 170 uA half-width about +2 uA at isense
    lassign [paramsLoopWaves] times current sw
    set loop [dict create time $times i(vmeter) $current v(sw) $sw]
    dict create amp_ac $transfer amp_dc_transfer $static amp_dc_load $load \
        loop_delay_0 $loop loop_delay_1 $loop loop_delay_2 $loop
}

# L_eq of 15 nH at zero current at 1.6 V, falling by 0.5 nH/mA sinking and 0.25 nH/mA
# sourcing, and 1.2 and 1.5 times that at 0.8 and 2.4 V
proc paramsInductance {current {scale 1.0}} {
    expr {$scale * (15e-9 - ($current < 0 ? -0.5e-6 * $current : 0.25e-6 * $current))}
}

proc paramsLeqFigures {} {
    set pi [expr {acos(-1)}]
    set figures {amp_zout_re_ohm 0.0145 amp_zout_im_ohm 0.959 amp_zout_mag_ohm 0.9596 zout_ohm 0.952 bw_mhz 145}
    foreach level {0 1 2} scale {1.2 1.0 1.5} {
        for {set point 0} {$point <= 12} {incr point} {
            set current [expr {-0.03 + 0.005 * $point}]
            dict set figures amp_leq_current_${level}_$point $current
            dict set figures amp_leq_reactance_${level}_$point [expr {2 * $pi * 10e6 * [paramsInductance $current $scale]}]
        }
    }
    return $figures
}

proc paramsFigures {} {
    dict create \
        amp_ac [paramsLeqFigures] \
        amp_dc {} \
        comparator {hyst_half_ua 170 hyst_center_ua 2 delay_rise_ns 3.5 delay_fall_ns 3.6 delay_ns 3.6} \
        loop_delay {supply_v 3.3} \
        switches {supply_v 3.3 sw_current_a 0.064 sw_drop_high_v 0.0384 sw_drop_low_v 0.032 sw_rise_s 1.4e-9
            sw_fall_s 1.8e-9 sw_body_period_s 2.3e-9 sw_gate_period_c 1.3e-10} \
        quiescent {q_avdd_a 0.0066}
}

test params-parameters-1 {amplifier parameters from known tables} -body {
    set values [dict get [model_params::parameters [paramsFigures] [paramsTables]] values]
    list [paramsRelative [dict get $values amp_pole1_hz] 40e6 1e-6] [paramsRelative [dict get $values amp_pole2_hz] 250e6 1e-6] \
        [near [dict get $values amp_zout_r_ohm] 0.0145 1e-12] [near [dict get $values amp_zout_l_h] 15.263e-9 1e-12] \
        [near [dict get $values amp_dc_c0] 1e-4 1e-12] [near [dict get $values amp_dc_c1] -2e-5 1e-12] \
        [near [dict get $values amp_dc_c2] 3e-5 1e-12] [near [dict get $values amp_dc_c3] 4e-5 1e-12] \
        [near [dict get $values amp_dc_rout_ohm] 0.01 1e-9] \
        [near [dict get $values amp_isource_max_a] 0.248756 1e-6] [near [dict get $values amp_isink_max_a] 0.531561 1e-6]
} -result {ok ok ok ok ok ok ok ok ok ok ok}

test params-parameters-2 {comparator, loop, switch and supply parameters from known figures} -body {
    set values [dict get [model_params::parameters [paramsFigures] [paramsTables]] values]
    lmap {name expected tolerance} {
        cmp_ihalf_a 8.5e-3 1e-12 cmp_icentre_a -1e-4 1e-12 cmp_delay_s 3.6e-9 1e-15
        loop_delay_rise_low_s 7.6e-9 1e-15 loop_delay_fall_low_s 7.4e-9 1e-15
        loop_delay_rise_high_s 7.6e-9 1e-15 loop_delay_fall_high_s 7.4e-9 1e-15
        sw_rp_ohm 0.6 1e-12 sw_rn_ohm 0.5 1e-12 sw_qgate_c 1.3e-10 1e-18 sw_tedge_s 1.6e-9 1e-15
        sw_body_s 2.3e-9 1e-15 q_avdd_a 0.0066 1e-12
    } {
        near [dict get $values $name] $expected $tolerance
    }
} -result {ok ok ok ok ok ok ok ok ok ok ok ok ok}

test params-parameters-3 {a complex pair and an unreached limit are noted} -body {
    set tables [paramsTables]
    lassign [paramsResonance 145e6 0.7] frequencies real imag
    dict set tables amp_ac [dict create frequency $frequencies transfer_re $real transfer_im $imag]
    lassign [paramsLoadLine 0.3] currents outs
    dict set tables amp_dc_load [dict create i(vamp) $currents v(out) $outs]
    set notes [dict get [model_params::parameters [paramsFigures] $tables] notes]
    list [llength $notes] [string match amp_pole1_hz* [lindex $notes 0]] [string match amp_isink_max_a* [lindex $notes 1]]
} -result {2 1 1}

test params-write-1 {the parameter file lists every name once, in order} -setup {
    set folder [makeDirectory model_write]
} -body {
    set values [dict get [model_params::parameters [paramsFigures] [paramsTables]] values]
    set path [file join $folder model_params.txt]
    model_params::write_parameters $path $values {}
    set lines [split [string trim [viewFile $path]] "\n"]
    list [expr {[lmap line $lines {lindex $line 0}] eq [list {*}$model_params::names]}] [lindex $lines 0]
} -cleanup {
    removeDirectory model_write
} -result {1 {amp_pole1_hz 4e+07}}

# RUNNING DECKS
# Resistor decks under a scratch project root, with a header that sets vdd = 2 V
# and a netlist holding a 1k over 3k divider. The body adds 3k at the tap through
# ROOT, so the tap sits at 1.2 V.
proc paramsRoot {} {
    set root [makeDirectory model_root]
    file mkdir [file join $root benches model] [file join $root tests cases]
    set cases [file join $::projectRoot tests cases]
    foreach path [glob -directory $cases model_*.sp] {
        file copy -force $path [file join $root benches model]
    }
    file copy -force [file join $cases model_load.inc] [file join $root tests cases]
    return $root
}

proc paramsRunDeck {name} {
    set root [paramsRoot]
    set cases [file join $::projectRoot tests cases]
    set saved $model_params::decks
    dict set model_params::decks $name divider_v
    try {
        model_params::run_deck $name [file join $root run] [file join $cases model_header.spice] \
            [file join $cases model_cells.spice] $root
    } finally {
        set model_params::decks $saved
        removeDirectory model_root
    }
}

test params-run-1 {a deck's figures come back, with the header, netlist and ROOT include in place} -body {
    near [dict get [paramsRunDeck model_divider] divider_v] 1.2 1e-9
} -result ok

test params-run-2 {a deck that is not there fails} -body {
    paramsRunDeck model_absent
} -returnCodes error -match glob -result {*no deck body*model_absent.sp}

test params-run-3 {a deck that does not print its figure fails} -body {
    paramsRunDeck model_silent
} -returnCodes error -match glob -result {*model_silent printed no divider_v}

test params-run-4 {a garbled figure line fails} -body {
    paramsRunDeck model_garbled
} -returnCodes error -match glob -result {*divider_v = 1.2.5, not a number}

test params-run-5 {an error printed beside good figures fails} -body {
    paramsRunDeck model_error
} -returnCodes error -match glob -result {*model_error printed an error*}

test params-run-6 {a non-zero exit fails} -body {
    paramsRunDeck model_exit
} -returnCodes error -match glob -result {*ngspice failed on model_exit*}

test params-run-7 {a deck outside the block list runs with no figure required} -setup {
    set root [paramsRoot]
    set cases [file join $::projectRoot tests cases]
} -body {
    set figures [model_params::run_deck model_silent [file join $root run] [file join $cases model_header.spice] \
        [file join $cases model_cells.spice] $root]
    near [dict get $figures other_v] 1.5 1e-9
} -cleanup {
    removeDirectory model_root
} -result ok

# At 1.6 V and 3.3 V the delays of 7.6 and 7.4 ns overshoot by 5.5273 and 5.7182 mA, and
# the parallel resistance's step is 2.9491 mA, so the triangle spans 25.2964 mA about
# -0.1 mA + (5.5273 - 5.7182) / 2 mA: -12.8437 to 12.4528 mA. The mean of L^2 over it
# is (1829.18 + 2260.59) nH^2 mA / 25.2964 mA, rms 12.7152 nH, and its ends have
# 8.5781 and 11.8868 nH, mean 10.2325 nH.
test params-leq-1 {L_eq over the triangle and at its ends} -body {
    set values [dict get [model_params::parameters [paramsFigures] [paramsTables]] values]
    list [near [dict get $values amp_leq_mid_h] 12.7152e-9 0.005e-9] [near [dict get $values amp_leq_edge_mid_h] 10.2325e-9 0.002e-9]
} -result {ok ok}

test params-leq-2 {each level reads its own table} -body {
    set values [dict get [model_params::parameters [paramsFigures] [paramsTables]] values]
    set low [expr {[dict get $values amp_leq_low_h] / [dict get $values amp_leq_mid_h]}]
    set high [expr {[dict get $values amp_leq_high_h] / [dict get $values amp_leq_mid_h]}]
    list [expr {$low > 1.1 && $low < 1.3}] [expr {$high > 1.4 && $high < 1.6}]
} -result {1 1}

test params-leq-3 {interpolation in a table given in either order} -body {
    list [model_params::interpolate {0 1 2} {0 10 40} 1.5] [model_params::interpolate {2 1 0} {40 10 0} 1.5]
} -result {25.0 25.0}

test params-leq-4 {a span beyond the table fails} -body {
    model_params::span_rms {-0.03 0 0.03} {1 2 3} -0.04 0.01
} -returnCodes error -match glob -result {*outside the table*}

test params-leq-5 {a flat table has its own value as rms} -body {
    format %.6f [model_params::span_rms {-0.03 0 0.03} {2 2 2} -0.02 0.01]
} -result 2.000000

test params-leq-6 {the triangle's ends, with the delays on their own slopes} -body {
    lassign [model_params::triangle 8.5e-3 -1e-4 7.6e-9 7.4e-9 1.6 3.3 2.2e-6 1119] low high
    list [near $low -12.8437e-3 0.0002e-3] [near $high 12.4528e-3 0.0002e-3]
} -result {ok ok}

test params-leq-7 {a missing point of the table names itself} -body {
    set figures [paramsFigures]
    dict unset figures amp_ac amp_leq_reactance_2_7
    model_params::parameters $figures [paramsTables]
} -returnCodes error -match glob -result {*amp_ac printed no amp_leq_reactance_2_7*}
