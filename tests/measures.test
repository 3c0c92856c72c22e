# The ngspice measures of the benches, on signals with known answers

proc runDeck {name} {
    set deck [file join $::projectRoot tests cases $name]
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $name: $output"
    }
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    return $values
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

test measures-efficiency-1 {108.9 mW of 363 mW is 30%} -body {
    near [dict get [runDeck efficiency_known.sp] efficiency_pct] 30 0.01
} -result ok

test measures-missing-1 {a deck whose measure finds no edge prints no figure} -body {
    dict exists [runDeck ripple_flat.sp] fsw_mhz
} -result 0
