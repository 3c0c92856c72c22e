# The ngspice measures of the benches, on signals with known answers

proc printedValues {output} {
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc runDeck {name} {
    set deck [file join $::projectRoot tests cases $name]
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $name: $output"
    }
    return [printedValues $output]
}

test measures-ripple-1 {12.5 MHz switching} -body {
    near [dict get [runDeck ripple_known.sp] fsw_mhz] 12.5 0.01
} -result ok

test measures-ripple-2 {40 mV pp triangle} -body {
    near [dict get [runDeck ripple_known.sp] ripple_mvpp] 40 0.1
} -result ok

test measures-ripple-3 {48 mA of a 64 mA load through the coil is 75%} -body {
    near [dict get [runDeck ripple_known.sp] switcher_share_pct] 75 0.1
} -result ok

test measures-ripple-5 {40 mV pp triangle is 11.55 mV rms} -body {
    near [dict get [runDeck ripple_known.sp] ripple_rms_mv] 11.547 0.1
} -result ok

test measures-ripple-4 {a 20 mV square with a 15 mV spike at the rising edge} -body {
    set values [runDeck ripple_split_known.sp]
    list [near [dict get $values ripple_square_mv] 20.8 0.2] [near [dict get $values ripple_spike_mv] 14.2 0.2]
} -result {ok ok}

test measures-dead-1 {3.2 ns below -0.4 V after the falling edge, 1.4 ns after the rising edge} -body {
    set values [runDeck dead_time_known.sp]
    list [near [dict get $values fall_body_ns] 3.2 0.1] [near [dict get $values rise_body_ns] 1.4 0.1] \
        [near [dict get $values body_ns] 4.6 0.1]
} -result {ok ok ok}

test measures-dead-2 {7 mA through both switches at the rising edge over 4 mA at the falling edge} -body {
    near [dict get [runDeck dead_time_known.sp] through_ma] 7 0.05
} -result ok

test measures-dead-3 {7 mA at the falling edge over 4 mA at the rising edge} -body {
    near [dict get [runDeck dead_time_known_swapped.sp] through_ma] 7 0.05
} -result ok

test measures-dead-4 {no low-side current, no shoot-through figure} -body {
    dict exists [runDeck dead_time_missing.sp] through_ma
} -result 0

test measures-missing-2 {a switching node that never moves gives no ripple terms} -body {
    dict exists [runDeck ripple_flat.sp] ripple_square_mv
} -result 0

test measures-efficiency-1 {108.9 mW of 363 mW is 30%} -body {
    near [dict get [runDeck efficiency_known.sp] efficiency_pct] 30 0.01
} -result ok

test measures-missing-1 {a deck whose measure finds no edge prints no figure} -body {
    dict exists [runDeck ripple_flat.sp] fsw_mhz
} -result 0

# The guard deck needs the kit's MOS models, so it runs from a temporary folder
# with the kit's OSDI start-up file and absolute include paths.
proc runKitDeck {name} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set folder [makeDirectory kit_$name]
    set stream [open [file join $folder .spiceinit] w]
    puts $stream "set ng_nomodcheck"
    foreach library [lsort [glob -directory [file join $models osdi] *.osdi]] {
        puts $stream "osdi $library"
    }
    close $stream
    set text [viewFile [file join $::projectRoot tests cases $name]]
    set text [string map [list ../../benches/ [file join $::projectRoot benches]/] $text]
    set lines [split $text "\n"]
    set deck [join [linsert $lines 1 ".lib [file join $models models cornerMOShv.lib] mos_tt"] "\n"]
    makeFile $deck $name $folder
    set status [catch {exec sh -c "cd '$folder' && ngspice -b $name" 2>@1} output]
    removeDirectory kit_$name
    if {$status} {
        error "ngspice failed on $name: $output"
    }
    return [printedValues $output]
}

test measures-guards-1 {bias probe reads the output device's own current} -body {
    set values [runKitDeck guards_known.sp]
    near [dict get $values ibias_ua] [dict get $values meter_ua] 0.01
} -result ok

test measures-guards-2 {30 mV between out and the envelope at 0.5 us} -body {
    near [dict get [runKitDeck guards_known.sp] settle_mv] 30 0.01
} -result ok

test measures-ratio-1 {a sourcing amplifier with a 5% high copy} -body {
    near [dict get [runDeck ratio_known.sp] ratio_error_pct] 5 0.01
} -result ok

test measures-ratio-2 {a sinking amplifier with a 5% low copy} -body {
    near [dict get [runDeck ratio_known_sinking.sp] ratio_error_pct] -5 0.01
} -result ok

test measures-step-1 {30% overshoot over a clean amplifier step} -body {
    near [dict get [runDeck step_known.sp] step_overshoot_pct] 30 0.1
} -result ok

test measures-step-2 {back within 5% of the step 9.17 ns after it} -body {
    near [dict get [runDeck step_known.sp] step_settle_ns] 9.17 0.05
} -result ok

test measures-step-3 {the amplifier's own 10% overshoot is not charged to the sampler} -body {
    set values [runDeck step_known_ringing.sp]
    list [near [dict get $values step_overshoot_pct] 20 0.1] [near [dict get $values pair_overshoot_pct] 10 0.1]
} -result {ok ok}

test measures-step-5 {the reference is the output pair's 10% overshoot, not the clean pin current} -body {
    set values [runDeck step_known_pair.sp]
    list [near [dict get $values step_overshoot_pct] 20 0.1] [near [dict get $values pair_overshoot_pct] 10 0.1]
} -result {ok ok}

test measures-step-4 {a step the sampler missed prints no figure} -body {
    dict exists [runDeck step_known_missed.sp] step_overshoot_pct
} -result 0

test measures-bandwidth-1 {an RC of 1 kohm and 15.915 pF is 10 MHz wide} -body {
    near [dict get [runDeck bandwidth_known.sp] bw_mhz] 10 0.05
} -result ok

test measures-bandwidth-2 {the same RC is 707.1 ohm at 10 MHz} -body {
    near [dict get [runDeck bandwidth_known.sp] zout_ohm] 707.1 1
} -result ok

test measures-loop-1 {a two-pole loop with poles at 10 kHz and 10 MHz has 51.9 degrees} -body {
    near [dict get [runDeck loop_gain_known.sp] phase_margin_deg] 51.9 0.3
} -result ok

test measures-loop-2 {a loop that never reaches unity gain prints no margin} -body {
    dict exists [runDeck loop_gain_below_one.sp] phase_margin_deg
} -result 0
