source [file join $::projectRoot scripts tracking_error.tcl]

# A 2 MHz sine of 1.6 V swing, and a copy shifted by delay with a square
# error of amplitude step at 37 MHz (rms = step). 0.1 ns samples.
proc sineCase {delay step} {
    set pi [expr {acos(-1)}]
    set times {}
    set output {}
    set reference {}
    for {set index 0} {$index <= 14000} {incr index} {
        set time [expr {$index * 0.1e-9}]
        lappend times $time
        lappend reference [expr {1.6 + 0.8 * sin(2 * $pi * 2e6 * $time)}]
        set error [expr {sin(2 * $pi * 37e6 * $time) >= 0 ? $step : -$step}]
        lappend output [expr {1.6 + 0.8 * sin(2 * $pi * 2e6 * ($time - $delay)) + $error}]
    }
    return [list $times $output $reference]
}

test tracking-1 {a late copy: delay found, no error left} -body {
    lassign [sineCase 12e-9 0] times output reference
    set result [tracking::error_pct $times $output $reference 0.1e-6 1.1e-6 1.6]
    format "%.3f %.2f" [dict get $result error_pct] [expr {[dict get $result delay] * 1e9}]
} -result {0.000 12.00}

test tracking-2 {a 16 mV square error is 1% of a 1.6 V swing} -body {
    lassign [sineCase 12e-9 0.016] times output reference
    set result [tracking::error_pct $times $output $reference 0.1e-6 1.1e-6 1.6]
    set percent [dict get $result error_pct]
    expr {abs($percent - 1.0) < 0.03 ? "ok" : $percent}
} -result ok

test tracking-3 {an early copy gives a negative delay} -body {
    lassign [sineCase -30e-9 0.008] times output reference
    set result [tracking::error_pct $times $output $reference 0.1e-6 1.1e-6 1.6]
    format "%.2f %.2f" [dict get $result error_pct] [expr {[dict get $result delay] * 1e9}]
} -result {0.50 -30.00}

test tracking-4 {a window without room for the delay search fails} -body {
    lassign [sineCase 0 0] times output reference
    tracking::error_pct $times $output $reference 0.01e-6 1.1e-6 1.6
} -returnCodes error -match glob -result {*needs data from*}

test tracking-5 {a zero swing fails} -body {
    tracking::error_pct {0 1} {0 1} {0 1} 0.2 0.8 0
} -returnCodes error -match glob -result {*swing must be positive*}

# The post script, as signoff runs it
proc runPost {args} {
    set status [catch {exec tclsh [file join $::projectRoot scripts tracking_post.tcl] {*}$args 2>@1} output]
    return [list $status [string trim $output]]
}

test tracking-post-1 {prints error_pct and delay_ns from a table} -setup {
    set folder [makeDirectory post_case]
    lassign [sineCase 20e-9 0.032] times output reference
    set stream [open [file join $folder tracking.dat] w]
    puts $stream "time v(out) v(envsrc)"
    foreach time $times out $output ref $reference {
        puts $stream "$time $out $ref"
    }
    close $stream
} -body {
    lassign [runPost -file [file join $folder tracking.dat] -from 0.1e-6 -to 1.1e-6] status output
    regexp {error_pct = (\S+)} $output -> percent
    list $status [near $percent 2.0 0.06] [regexp -inline {delay_ns = 20\.000} $output]
} -cleanup {
    removeDirectory post_case
} -result {0 ok {{delay_ns = 20.000}}}

test tracking-post-2 {a missing table fails} -body {
    lindex [runPost -file [file join $::projectRoot tests cases no_such_file.dat] -from 0 -to 1e-6] 0
} -result 1

test tracking-post-3 {a garbled table fails} -body {
    lindex [runPost -file [file join $::projectRoot tests cases wave_garbled.dat] -from 0 -to 1e-9] 0
} -result 1

test tracking-post-4 {a missing window fails} -body {
    runPost -file [file join $::projectRoot tests cases wave_good.dat]
} -match glob -result {1 *-from is required*}
