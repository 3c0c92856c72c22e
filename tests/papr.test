source [file join $::projectRoot scripts papr_envelope.tcl]

test papr-1 {the tones' power has a PAPR of 9.87 dB} -body {
    format %.2f [papr::ratio_db 5e-9]
} -result 9.87

test papr-2 {the envelope spans exactly 0.8 to 2.4 V over one period} -body {
    set volts {}
    foreach point [papr::samples 5e-9] {
        lappend volts [lindex $point 1]
    }
    set low [tcl::mathfunc::min {*}$volts]
    set high [tcl::mathfunc::max {*}$volts]
    list [llength $volts] [expr {$low >= 0.8 && $low < 0.85}] [format %.6f $high] \
        [expr {abs([lindex $volts 0] - [lindex $volts end]) < 1e-9}]
} -result {641 1 2.400000 1}

test papr-3 {the committed PWL file is what the generator writes} -setup {
    set folder [makeDirectory papr_case]
} -body {
    set fresh [file join $folder papr_envelope.pwl]
    papr::write $fresh 5e-9
    set committed [file join $::projectRoot tests cases papr_envelope.pwl]
    expr {[viewFile $fresh] eq [viewFile $committed]}
} -cleanup {
    removeDirectory papr_case
} -result 1
