# Model bench: block runs give the model's parameters, then model and transistors
# run on the 2 MHz sine, and the model alone on a two-tone envelope.
# Usage: tclsh model_bench.tcl [CORNERS], the corners (commas between them, or all)
# where the transistors run too, tt if none are given.

set scriptDir [file dirname [file normalize [info script]]]
source [file join $scriptDir waveform.tcl]
source [file join $scriptDir tracking_error.tcl]
source [file join $scriptDir spectrum.tcl]
source [file join $scriptDir model_params.tcl]

namespace eval model {
    variable swing 1.6
    variable start 1.0e-6
    variable stop 1.5e-6
    variable step 0.1e-9

    # Card parameter, extracted parameter
    variable card {
        f0 amp_f0_hz
        q amp_q
        c0 amp_dc_c0
        c1 amp_dc_c1
        c2 amp_dc_c2
        c3 amp_dc_c3
        rout amp_zout_r_ohm
        leq_low amp_leq_low_h
        leq_mid amp_leq_mid_h
        leq_high amp_leq_high_h
        leq_edge_low amp_leq_edge_low_h
        leq_edge_mid amp_leq_edge_mid_h
        leq_edge_high amp_leq_edge_high_h
        isource amp_isource_max_a
        isink amp_isink_max_a
        iq q_avdd_a
        ihalf cmp_ihalf_a
        icentre cmp_icentre_a
        delay_rise_low loop_delay_rise_low_s
        delay_rise_mid loop_delay_rise_mid_s
        delay_rise_high loop_delay_rise_high_s
        delay_fall_low loop_delay_fall_low_s
        delay_fall_mid loop_delay_fall_mid_s
        delay_fall_high loop_delay_fall_high_s
        rp sw_rp_ohm
        rn sw_rn_ohm
        qgate sw_qgate_c
        tedge sw_tedge_s
        tbody sw_body_s
    }
}

# MODEL CARD
proc model::card_text {parameters} {
    variable card
    set lines [list "* written by scripts/model_bench.tcl from the block runs" \
        ".model babtrack_model babtrack"]
    foreach {name source} $card {
        if {![dict exists $parameters $source]} {
            error "model: block runs gave no $source"
        }
        set value [dict get $parameters $source]
        if {![string is double -strict $value]} {
            error "model: $source is not a number: $value"
        }
        lappend lines [format "+ %s=%.6g" $name $value]
    }
    return [join $lines \n]
}

# RIPPLE OF A SWITCHED WAVEFORM
# The residual, on a uniform grid, is split at the rising sw edges, and each
# period's own mean is taken off, so that what is left is what the switching
# adds. Only whole periods inside the window count.
proc model::ripple_rms {grid residual edges start stop} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $start && $edge <= $stop} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 2} {
        error "model: fewer than two switching edges between $start and $stop"
    }
    set sum 0.0
    set count 0
    for {set period 0} {$period < [llength $inside] - 1} {incr period} {
        set from [lindex $inside $period]
        set to [lindex $inside [expr {$period + 1}]]
        set samples {}
        foreach time $grid value $residual {
            if {$time >= $from && $time < $to} {
                lappend samples $value
            }
        }
        if {[llength $samples] < 2} {
            error "model: the grid is too coarse for the period from $from to $to"
        }
        set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
        foreach value $samples {
            set sum [expr {$sum + ($value - $mean) * ($value - $mean)}]
        }
        incr count [llength $samples]
    }
    return [expr {sqrt($sum / $count)}]
}

# Local switching frequency at a given time: the inverse of the period between the
# rising edges on either side of it
proc model::local_frequency {edges time} {
    for {set index 0} {$index < [llength $edges] - 1} {incr index} {
        set from [lindex $edges $index]
        set to [lindex $edges [expr {$index + 1}]]
        if {$from <= $time && $time < $to} {
            return [expr {1.0 / ($to - $from)}]
        }
    }
    error "model: no switching period around $time"
}

# Times of the lowest and highest sample
proc model::extremes {grid values} {
    set low 0
    set high 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $low]} {
            set low $index
        }
        if {[lindex $values $index] > [lindex $values $high]} {
            set high $index
        }
    }
    list [lindex $grid $low] [lindex $grid $high]
}

# Model error: the averaged error and the ripple estimate add in quadrature
proc model::total_error {averaged ripple} {
    expr {sqrt($averaged * $averaged + $ripple * $ripple)}
}

# Rising edges of a waveform through a level
proc model::rising_edges {times values level} {
    set edges {}
    set lastTime {}
    set lastValue {}
    foreach time $times value $values {
        if {$lastValue ne "" && $lastValue < $level && $value >= $level} {
            lappend edges [expr {$lastTime + double($level - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $edges
}

proc model::rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum / [llength $values])}
}

proc model::maximum {values} {
    tcl::mathfunc::max {*}$values
}

# The transistors' sine costs more than the rest of the bench together, so it runs
# only where model_agreement is judged, unless the caller names more corners.
proc model::runs_transistors {corner corners} {
    expr {$corners eq "all" || $corner in [split $corners ,]}
}

proc model::main {{transistorCorners tt}} {
    variable swing
    variable start
    variable stop
    variable step
    global env

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "model: $name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set vdd $env(SIGNOFF_VDD)
    set transistors [runs_transistors $env(SIGNOFF_CORNER) $transistorCorners]
    set root [pwd]
    if {![file exists [file join $root build model babtrack.osdi]]} {
        error "model: build/model/babtrack.osdi is missing (make model)"
    }

    # PARAMETERS FROM THE BLOCKS
    set parameters [model_params::extract $dir $header $netlist $root]
    set channel [open [file join $dir model_card.spice] w]
    puts $channel [card_text $parameters]
    close $channel

    # MODEL
    set grid [waveform::grid $start $stop $step]
    set figures [model_params::run_deck sine_model $dir $header $netlist $root]
    set table [waveform::read_table [file join $dir sine_model.dat]]
    set times [waveform::column $table time]
    set envelope [waveform::column $table v(envsrc)]
    set averaged [tracking::error_pct $times [waveform::column $table v(out)] $envelope $start $stop $swing]
    set rippleModel [rms [waveform::resample $times [waveform::column $table v(ripple)] $grid]]
    set modelError [total_error [dict get $averaged error_pct] [expr {100.0 * $rippleModel / $swing}]]
    set modelEfficiency [dict get $figures efficiency_pct]
    lassign [extremes $grid [waveform::resample $times $envelope $grid]] lowTime highTime
    set frequency [waveform::resample $times [waveform::column $table v(fsw)] $grid]
    set fswLow [lindex $frequency [lsearch -exact -real $grid $lowTime]]
    set fswHigh [lindex $frequency [lsearch -exact -real $grid $highTime]]
    set fswPeak [maximum $frequency]

    # TRANSISTORS
    if {$transistors} {
        set figures [model_params::run_deck sine_transistors $dir $header $netlist $root]
        set table [waveform::read_table [file join $dir sine_transistors.dat]]
        set times [waveform::column $table time]
        set envelope [waveform::column $table v(envsrc)]
        set measured [tracking::error_pct $times [waveform::column $table v(out)] $envelope $start $stop $swing]
        set delay [dict get $measured delay]
        set shifted {}
        foreach time $grid {
            lappend shifted [expr {$time - $delay}]
        }
        set output [waveform::resample $times [waveform::column $table v(out)] $grid]
        set reference [waveform::resample $times $envelope $shifted]
        set residual [lmap value $output base $reference {expr {$value - $base}}]
        set edges [rising_edges $times [waveform::column $table v(sw)] [expr {$vdd / 2.0}]]
        set rippleTransistors [ripple_rms $grid $residual $edges $start $stop]
        set transistorEfficiency [dict get $figures efficiency_pct]
        lassign [extremes $grid [waveform::resample $times $envelope $grid]] lowTime highTime
        set transistorLow [local_frequency $edges $lowTime]
        set transistorHigh [local_frequency $edges $highTime]
    }

    # TWO TONES
    model_params::run_deck two_tone_model $dir $header $netlist $root
    set table [waveform::read_table [file join $dir two_tone_model.dat]]
    set spectrum [spectrum::two_tone [waveform::column $table time] [waveform::column $table v(out)] \
        2.5e-6 20e-6 {0.9e6 1.1e6}]
    spectrum::write_spectrum [file join $dir two_tone_spectrum.dat] $spectrum

    # MODEL FIGURES
    puts [format "error_pct = %.4f" $modelError]
    puts [format "averaged_error_pct = %.4f" [dict get $averaged error_pct]]
    puts [format "ripple_rms_mv = %.3f" [expr {$rippleModel * 1000}]]
    puts [format "efficiency_pct = %.3f" $modelEfficiency]
    puts [format "fsw_low_mhz = %.3f" $fswLow]
    puts [format "fsw_high_mhz = %.3f" $fswHigh]
    puts [format "fsw_peak_mhz = %.3f" $fswPeak]
    foreach name {bin_khz tone_low_dbv tone_high_dbv im3_low_dbc im3_high_dbc im3_dbc} {
        puts [format "two_tone_%s = %.3f" $name [dict get $spectrum $name]]
    }

    # MODEL AGAINST TRANSISTORS
    if {$transistors} {
        set transistorError [dict get $measured error_pct]
        puts [format "agreement_pct = %.4f" [expr {$modelError - $transistorError}]]
        puts [format "transistor_error_pct = %.4f" $transistorError]
        puts [format "transistor_ripple_rms_mv = %.3f" [expr {$rippleTransistors * 1000}]]
        puts [format "ripple_rms_ratio = %.3f" [expr {$rippleModel / $rippleTransistors}]]
        puts [format "transistor_efficiency_pct = %.3f" $transistorEfficiency]
        puts [format "efficiency_difference_pct = %.3f" [expr {$modelEfficiency - $transistorEfficiency}]]
        puts [format "transistor_fsw_low_mhz = %.3f" [expr {$transistorLow * 1e-6}]]
        puts [format "transistor_fsw_high_mhz = %.3f" [expr {$transistorHigh * 1e-6}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh model_bench.tcl \[CORNERS\]"
        exit 2
    }
    if {[catch {model::main {*}$argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
