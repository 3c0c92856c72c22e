source [file join [file dirname [info script]] waveform.tcl]

namespace eval model_params {
    variable ratio 50 ;# amplifier output current over the sampler's isense current
    variable level 1.6 ;# output level of every block deck, V
    variable coil 2.2e-6 ;# board inductor, H
    variable parallel 1119 ;# the inductor's parallel resistance, ohm
    variable levels {low 0 0.8 mid 1 1.6 high 2 2.4} ;# name, deck index, output V

    # BLOCK DECKS
    # In the order extract runs them, each with the figures it must print. Other
    # decks in benches/model run through run_deck with no figure required.
    variable decks {
        amp_ac {amp_zout_re_ohm amp_zout_im_ohm amp_zout_mag_ohm zout_ohm bw_mhz}
        amp_dc {}
        comparator {hyst_half_ua hyst_center_ua delay_rise_ns delay_fall_ns delay_ns}
        loop_delay {supply_v}
        switches {supply_v sw_current_a sw_drop_high_v sw_drop_low_v sw_rise_s sw_fall_s
            sw_body_period_s sw_gate_period_c}
        quiescent {q_avdd_a}
    }
    variable tables {amp_ac amp_dc_transfer amp_dc_load loop_delay_0 loop_delay_1 loop_delay_2}

    # PARAMETERS
    # The order of model_params.txt
    variable names {
        amp_pole1_hz amp_pole2_hz amp_f0_hz amp_q amp_zout_r_ohm amp_zout_l_h
        amp_leq_low_h amp_leq_mid_h amp_leq_high_h amp_leq_edge_low_h amp_leq_edge_mid_h amp_leq_edge_high_h
        amp_dc_c0 amp_dc_c1 amp_dc_c2 amp_dc_c3 amp_dc_rout_ohm amp_isource_max_a amp_isink_max_a
        cmp_ihalf_a cmp_icentre_a cmp_delay_s
        loop_delay_rise_low_s loop_delay_rise_mid_s loop_delay_rise_high_s
        loop_delay_fall_low_s loop_delay_fall_mid_s loop_delay_fall_high_s
        sw_rp_ohm sw_rn_ohm sw_qgate_c sw_tedge_s sw_body_s
        q_avdd_a
    }
}

# RUNNING A DECK

proc model_params::run_deck {name dir header netlist root} {
    variable decks
    set root [file normalize $root]
    set body [file join $root benches model $name.sp]
    if {![file readable $body]} {
        error "model_params: no deck body $body"
    }
    file mkdir $dir
    write_spiceinit $dir

    set stream [open $body r]
    set text [read $stream]
    close $stream
    set stream [open [file join $dir $name.sp] w]
    puts -nonewline $stream [compose_deck $name $text [file normalize $header] [file normalize $netlist] $root]
    close $stream

    # Standard error goes to a file of its own, because ngspice buffers its standard
    # output and a note on standard error can land inside a printed figure.
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2" 2> "$3"} sh $dir $name.sp $name.err} output]
    set stream [open [file join $dir $name.err] r]
    set messages [read $stream]
    close $stream
    set log [file join $dir $name.log]
    set stream [open $log w]
    puts $stream $output
    puts $stream $messages
    close $stream
    if {$status} {
        error "model_params: ngspice failed on $name (see $log)"
    }
    set errors [error_lines "$output\n$messages"]
    if {[llength $errors]} {
        error "model_params: $name printed an error: [lindex $errors 0] (see $log)"
    }
    set required [expr {[dict exists $decks $name] ? [dict get $decks $name] : {}}]
    return [figures $name $output $required]
}

# The headers do not load the kit's OSDI models. Under signoff, SPICE_USERINIT_DIR
# names its own start-up file, which does. Elsewhere a run folder without a
# .spiceinit gets one.
proc model_params::write_spiceinit {dir} {
    global env
    set path [file join $dir .spiceinit]
    if {[info exists env(SPICE_USERINIT_DIR)] || [file exists $path]} {
        return
    }
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set stream [open $path w]
    puts $stream "set num_threads=1"
    puts $stream "set ng_nomodcheck"
    foreach library [lsort [glob -nocomplain -directory [file join $kit ihp-sg13g2 libs.tech ngspice osdi] *.osdi]] {
        puts $stream "osdi $library"
    }
    close $stream
}

proc model_params::compose_deck {name body header netlist root} {
    set lines [list "babtrack model deck $name" ".include $header" ".include $netlist"]
    foreach line [split [string trimright $body] "\n"] {
        if {[regexp -nocase {^\s*(\.inc(lude)?|pre_osdi)\s} $line]} {
            set line [string map [list ROOT $root] $line]
        }
        lappend lines $line
    }
    lappend lines .end
    return "[join $lines \n]\n"
}

proc model_params::error_lines {output} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*error\M|\mfailed!|simulation\(s\) aborted|timestep too small|not available or has zero length} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# A figure line is exactly "name = value". The last one of a name counts.
proc model_params::figures {name output required} {
    set printed [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$} $line -> figure value]} {
            dict set printed $figure $value
        }
    }
    set result [dict create]
    dict for {figure value} $printed {
        if {[is_number $value]} {
            dict set result $figure [expr {double($value)}]
        }
    }
    foreach figure $required {
        if {![dict exists $printed $figure]} {
            error "model_params: $name printed no $figure"
        }
        if {![dict exists $result $figure]} {
            error "model_params: $name printed $figure = [dict get $printed $figure], not a number"
        }
    }
    return $result
}

proc model_params::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# EXTRACTION

proc model_params::extract {dir header netlist root} {
    variable decks
    variable tables
    set dir [file normalize $dir]
    file mkdir $dir
    foreach table $tables {
        file delete [file join $dir $table.dat]
    }

    set figures [dict create]
    foreach name [dict keys $decks] {
        dict set figures $name [run_deck $name $dir $header $netlist $root]
    }
    set data [dict create]
    foreach table $tables {
        dict set data $table [waveform::read_table [file join $dir $table.dat]]
    }

    set result [parameters $figures $data]
    write_parameters [file join $dir model_params.txt] [dict get $result values] [dict get $result notes]
    return [dict get $result values]
}

proc model_params::write_parameters {path values notes} {
    variable names
    set stream [open $path w]
    foreach name $names {
        puts $stream [format "%s %.6g" $name [dict get $values $name]]
    }
    foreach note $notes {
        puts $stream "# $note"
    }
    close $stream
}

# FIGURES TO PARAMETERS
# Figures come as one dict per deck and tables as waveform::read_table gives them.
# Currents are the amplifier's output current, positive while it sources.
proc model_params::parameters {figures tables} {
    variable ratio
    variable level
    variable coil
    variable parallel
    variable levels
    set values [dict create]
    set notes {}

    # AMPLIFIER, SMALL SIGNAL
    set table [dict get $tables amp_ac]
    set fit [two_pole_fit [waveform::column $table frequency] \
        [waveform::column $table transfer_re] [waveform::column $table transfer_im]]
    foreach {name key} {amp_pole1_hz pole1_hz amp_pole2_hz pole2_hz amp_f0_hz f0_hz amp_q q} {
        dict set values $name [dict get $fit $key]
    }
    if {[dict get $fit complex]} {
        lappend notes "amp_pole1_hz and amp_pole2_hz: the fitted pair is complex, so both stand at 2/a1 (amp_f0_hz and amp_q hold the pair)"
    }
    set amplifier [dict get $figures amp_ac]
    dict set values amp_zout_r_ohm [dict get $amplifier amp_zout_re_ohm]
    dict set values amp_zout_l_h [inductance [dict get $amplifier amp_zout_im_ohm] 10e6]

    # AMPLIFIER, STATIC
    set table [dict get $tables amp_dc_transfer]
    set offsets {}
    set errors {}
    foreach envelope [waveform::column $table v(envsrc)] out [waveform::column $table v(out)] {
        lappend offsets [expr {$envelope - $level}]
        lappend errors [expr {$out - $envelope}]
    }
    foreach coefficient [polyfit $offsets $errors 3] index {0 1 2 3} {
        dict set values amp_dc_c$index $coefficient
    }

    set table [dict get $tables amp_dc_load]
    set currents [waveform::column $table i(vamp)]
    set outs [waveform::column $table v(out)]
    lassign [window $currents $outs -0.06 0.06] inner_currents inner_outs
    dict set values amp_dc_rout_ohm [expr {-[lindex [polyfit $inner_currents $inner_outs 1] 1]}]
    set limits [current_limits $currents $outs 0.1]
    foreach side {source sink} {
        dict set values amp_i${side}_max_a [dict get $limits $side]
        if {![dict get $limits ${side}_reached]} {
            lappend notes "amp_i${side}_max_a: out moved less than 100 mV up to the sweep's end, which is given"
        }
    }

    # COMPARATOR
    set comparator [dict get $figures comparator]
    set half [expr {$ratio * [dict get $comparator hyst_half_ua] * 1e-6}]
    set centre [output_current [expr {[dict get $comparator hyst_center_ua] * 1e-6}]]
    dict set values cmp_ihalf_a $half
    dict set values cmp_icentre_a $centre
    dict set values cmp_delay_s [expr {[dict get $comparator delay_ns] * 1e-9}]

    # LOOP DELAY
    # The delays run from the comparator's thresholds, at which the model switches,
    # so they also hold the sampler's static error. One run at each level.
    set supply [dict get $figures loop_delay supply_v]
    foreach {name index output} $levels {
        set table [dict get $tables loop_delay_$index]
        set delays [loop_delays [waveform::column $table time] [waveform::column $table i(vmeter)] \
            [waveform::column $table v(sw)] [expr {$centre + $half}] [expr {$centre - $half}] $supply]
        dict set values loop_delay_rise_${name}_s [dict get $delays rise]
        dict set values loop_delay_fall_${name}_s [dict get $delays fall]
    }

    # OUTPUT INDUCTANCE OVER THE TRIANGLE
    # The square ripple's rms follows the rms of L_eq over the amplifier currents
    # that the coil's triangle sweeps evenly. The edge spike comes where the slope
    # turns, at the triangle's ends. Drops in the switches are left out here.
    foreach {name index output} $levels {
        set currents {}
        set inductances {}
        for {set point 0} {$point <= 12} {incr point} {
            lappend currents [figure $amplifier amp_ac amp_leq_current_${index}_$point]
            lappend inductances [inductance [figure $amplifier amp_ac amp_leq_reactance_${index}_$point] 10e6]
        }
        lassign [triangle $half $centre [dict get $values loop_delay_rise_${name}_s] \
            [dict get $values loop_delay_fall_${name}_s] $output $supply $coil $parallel] low high
        dict set values amp_leq_${name}_h [span_rms $currents $inductances $low $high]
        dict set values amp_leq_edge_${name}_h [expr {([interpolate $currents $inductances $low] \
            + [interpolate $currents $inductances $high]) / 2.0}]
    }

    # SWITCHES
    set switches [dict get $figures switches]
    set current [dict get $switches sw_current_a]
    dict set values sw_rp_ohm [expr {[dict get $switches sw_drop_high_v] / $current}]
    dict set values sw_rn_ohm [expr {[dict get $switches sw_drop_low_v] / $current}]
    dict set values sw_qgate_c [dict get $switches sw_gate_period_c]
    dict set values sw_tedge_s [expr {([dict get $switches sw_rise_s] + [dict get $switches sw_fall_s]) / 2.0}]
    dict set values sw_body_s [dict get $switches sw_body_period_s]

    # QUIESCENT CURRENT
    dict set values q_avdd_a [dict get $figures quiescent q_avdd_a]

    return [dict create values $values notes $notes]
}

# ARITHMETIC

proc model_params::output_current {isense} {
    variable ratio
    expr {-$ratio * $isense}
}

proc model_params::inductance {reactance frequency} {
    expr {$reactance / (2 * acos(-1) * $frequency)}
}

# H = 1/(1 + a1 s + a2 s^2) makes 1/H linear in a1 and a2, which are fitted by
# least squares up to the -3 dB frequency. The first point's magnitude is taken
# as the DC gain. Complex poles give a double pole at 2/a1, which keeps the delay.
proc model_params::two_pole_fit {frequencies real imag} {
    set pi [expr {acos(-1)}]
    set reference_sq [expr {[lindex $real 0] ** 2 + [lindex $imag 0] ** 2}]
    set gain [expr {sqrt($reference_sq) * ([lindex $real 0] < 0 ? -1 : 1)}]

    set sum_w2 0.0
    set sum_w4 0.0
    set sum_a1 0.0
    set sum_a2 0.0
    set count 0
    foreach frequency $frequencies re $real im $imag {
        set magnitude_sq [expr {$re ** 2 + $im ** 2}]
        if {$magnitude_sq < 0.5 * $reference_sq} {
            break
        }
        set y_re [expr {$gain * $re / $magnitude_sq}]
        set y_im [expr {-$gain * $im / $magnitude_sq}]
        set w [expr {2 * $pi * $frequency}]
        set sum_w2 [expr {$sum_w2 + $w ** 2}]
        set sum_w4 [expr {$sum_w4 + $w ** 4}]
        set sum_a1 [expr {$sum_a1 + $w * $y_im}]
        set sum_a2 [expr {$sum_a2 - $w ** 2 * ($y_re - 1)}]
        incr count
    }
    if {$count < 3 || $count == [llength $frequencies]} {
        error "model_params: the transfer does not fall 3 dB inside the sweep, or falls at once"
    }
    set a1 [expr {$sum_a1 / $sum_w2}]
    set a2 [expr {$sum_a2 / $sum_w4}]
    if {$a1 <= 0 || $a2 <= 0} {
        error "model_params: the fitted transfer is no stable second order (a1 $a1, a2 $a2)"
    }

    set discriminant [expr {$a1 ** 2 - 4 * $a2}]
    if {$discriminant >= 0} {
        set low [expr {2 / ($a1 + sqrt($discriminant))}]
        set high [expr {1 / ($a2 * $low)}]
    } else {
        set low [expr {2 / $a1}]
        set high $low
    }
    dict create pole1_hz [expr {$low / (2 * $pi)}] pole2_hz [expr {$high / (2 * $pi)}] \
        f0_hz [expr {1 / (2 * $pi * sqrt($a2))}] q [expr {sqrt($a2) / $a1}] \
        complex [expr {$discriminant < 0}]
}

# Least-squares polynomial, coefficients from the constant term up
proc model_params::polyfit {xs ys degree} {
    set size [expr {$degree + 1}]
    if {[llength $xs] != [llength $ys] || [llength $xs] < $size} {
        error "model_params: a degree $degree fit needs $size or more points of x and y"
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + double($x) ** ($row + $column)}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * double($x) ** $row}]
        }
        lappend line $sum
        lappend matrix $line
    }
    return [solve $matrix]
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc model_params::solve {matrix} {
    set size [llength $matrix]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0} {
            error "model_params: singular fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc model_params::window {xs ys from to} {
    set inner_xs {}
    set inner_ys {}
    foreach x $xs y $ys {
        if {$x >= $from && $x <= $to} {
            lappend inner_xs $x
            lappend inner_ys $y
        }
    }
    list $inner_xs $inner_ys
}

# The currents each way at which out has moved by shift from its value at zero
# current. A side that never moves that far gives its sweep end, not reached.
proc model_params::current_limits {currents outs shift} {
    set points [lsort -real -index 0 [lmap current $currents out $outs {list $current $out}]]
    if {[lindex $points 0 0] >= 0 || [lindex $points end 0] <= 0} {
        error "model_params: the output current sweep does not cross zero"
    }
    set zero 0
    while {[lindex $points [expr {$zero + 1}] 0] <= 0} {
        incr zero
    }
    lassign [lindex $points $zero] i0 v0
    lassign [lindex $points [expr {$zero + 1}]] i1 v1
    set reference [expr {$v0 + ($v1 - $v0) * double(-$i0) / ($i1 - $i0)}]

    set result [dict create]
    foreach side {source sink} start [list [expr {$zero + 1}] $zero] step {1 -1} {
        set previous_current 0.0
        set previous_move 0.0
        dict set result ${side}_reached 0
        for {set index $start} {$index >= 0 && $index < [llength $points]} {incr index $step} {
            lassign [lindex $points $index] current out
            set move [expr {abs($out - $reference)}]
            if {$move >= $shift} {
                set current [expr {$previous_current + ($current - $previous_current) \
                    * double($shift - $previous_move) / ($move - $previous_move)}]
                dict set result ${side}_reached 1
                break
            }
            set previous_current $current
            set previous_move $move
        }
        dict set result $side [expr {abs($current)}]
    }
    return $result
}

# Time of the first crossing of level at or after start, rising or falling
proc model_params::crossing {times values level direction start} {
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    set previous_time {}
    foreach time $times value $values {
        set side [expr {$sign * ($value - $level)}]
        if {$previous_time ne {} && $previous_side < 0 && $side >= 0} {
            set crossed [expr {$previous_time + ($time - $previous_time) * double($previous_side) / ($previous_side - $side)}]
            if {$crossed >= $start} {
                return $crossed
            }
        }
        set previous_time $time
        set previous_side $side
    }
    error "model_params: no [expr {$direction eq "rise" ? "rising" : "falling"}] crossing of $level after $start"
}

# sw rises once the current has risen through the high threshold, and falls once
# it has fallen through the low one, each delay ending at sw crossing half the supply.
proc model_params::loop_delays {times current sw high low supply} {
    set start [lindex $times 0]
    set half [expr {$supply / 2.0}]
    set crossed [crossing $times $current $high rise $start]
    set rise [expr {[crossing $times $sw $half rise $crossed] - $crossed}]
    set crossed [crossing $times $current $low fall $start]
    set fall [expr {[crossing $times $sw $half fall $crossed] - $crossed}]
    dict create rise $rise fall $fall
}

# Linear interpolation in a table sorted or not; outside it, an error
proc model_params::interpolate {xs ys x} {
    set pairs [lsort -real -index 0 [lmap a $xs b $ys {list $a $b}]]
    if {$x < [lindex $pairs 0 0] || $x > [lindex $pairs end 0]} {
        error "model_params: $x lies outside the table ([lindex $pairs 0 0] to [lindex $pairs end 0])"
    }
    lindex [waveform::resample [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}] [list $x]] 0
}

# Rms of a tabulated y over x spread evenly on [low, high], by 200 steps of the
# midpoint rule
proc model_params::span_rms {xs ys low high} {
    if {$high <= $low} {
        error "model_params: the span from $low to $high is empty"
    }
    set steps 200
    set sum 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set x [expr {$low + ($high - $low) * ($index + 0.5) / $steps}]
        set y [interpolate $xs $ys $x]
        set sum [expr {$sum + $y * $y}]
    }
    expr {sqrt($sum / $steps)}
}

# A deck's figure, or an error that names it
proc model_params::figure {figures deck name} {
    if {![dict exists $figures $name]} {
        error "model_params: $deck printed no $name"
    }
    dict get $figures $name
}

# Amplifier currents at the ends of the coil's triangle at one output level. The
# delays overshoot the window by delay times slope, the edge from sw rising by
# the rise delay on the falling coil's slope, and each sw edge steps the parallel
# resistance's current by vdd / rp against the travel.
proc model_params::triangle {half centre rise fall output supply coil parallel} {
    set up [expr {($supply - $output) / $coil}]
    set down [expr {$output / $coil}]
    set span [expr {2 * $half + $rise * $down + $fall * $up - $supply / $parallel}]
    set middle [expr {$centre + ($rise * $down - $fall * $up) / 2.0}]
    list [expr {$middle - $span / 2.0}] [expr {$middle + $span / 2.0}]
}
