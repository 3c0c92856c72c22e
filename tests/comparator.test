# The comparator bench's measures, on signals with known answers

proc comparatorFigures {name} {
    set deck [file join $::projectRoot tests cases $name]
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $name: $output"
    }
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure value]} {
            dict set values $figure $value
        }
    }
    return $values
}

test comparator-1 {pwm rises at the low threshold of -150 uA} -body {
    near [dict get [comparatorFigures comparator_known.sp] trip_low_ua] -150 0.5
} -result ok

test comparator-2 {pwm falls at the high threshold of +200 uA} -body {
    near [dict get [comparatorFigures comparator_known.sp] trip_high_ua] 200 0.5
} -result ok

test comparator-3 {a window from -150 to +200 uA is 175 uA wide each way about +25 uA} -body {
    set values [comparatorFigures comparator_known.sp]
    list [near [dict get $values hyst_half_ua] 175 0.5] [near [dict get $values hyst_center_ua] 25 0.5]
} -result {ok ok}

test comparator-4 {3 ns to the rising pwm edge and 5 ns to the falling one} -body {
    set values [comparatorFigures comparator_known.sp]
    list [near [dict get $values delay_rise_ns] 3 0.05] [near [dict get $values delay_fall_ns] 5 0.05]
} -result {ok ok}

test comparator-5 {the slower falling edge is the delay} -body {
    near [dict get [comparatorFigures comparator_known.sp] delay_ns] 5 0.05
} -result ok

test comparator-6 {the slower rising edge is the delay} -body {
    set values [comparatorFigures comparator_known_slow_rise.sp]
    list [near [dict get $values delay_rise_ns] 5 0.05] [near [dict get $values delay_ns] 5 0.05]
} -result {ok ok}

test comparator-7 {a pwm that never moves gives no threshold and no delay} -body {
    set values [comparatorFigures comparator_stuck.sp]
    list [dict exists $values hyst_half_ua] [dict exists $values delay_ns]
} -result {0 0}
