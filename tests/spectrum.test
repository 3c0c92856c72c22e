source [file join $::projectRoot scripts spectrum.tcl]

# Tones of peak amplitude lowTone and highTone at 0.9 and 1.1 MHz on 1.6 V,
# with products at 0.7 and 1.3 MHz set lowDbc and highDbc below the tones'
# mean power. Rows every 0.8 ns from 0 to 12 us, so the grid falls between them.
proc twoToneTable {path lowDbc highDbc {lowTone 0.35} {highTone 0.35}} {
    set pi [expr {acos(-1)}]
    set mean [expr {($lowTone * $lowTone + $highTone * $highTone) / 4.0}]
    set lowProduct [expr {sqrt(2.0 * $mean * 10 ** ($lowDbc / 10.0))}]
    set highProduct [expr {sqrt(2.0 * $mean * 10 ** ($highDbc / 10.0))}]
    set stream [open $path w]
    puts $stream "time v(out) v(envsrc)"
    for {set index 0} {$index <= 15000} {incr index} {
        set time [expr {$index * 0.8e-9}]
        set source [expr {1.6 + $lowTone * sin(2 * $pi * 0.9e6 * $time) + $highTone * sin(2 * $pi * 1.1e6 * $time)}]
        set out [expr {$source + $lowProduct * sin(2 * $pi * 0.7e6 * $time) + $highProduct * sin(2 * $pi * 1.3e6 * $time)}]
        puts $stream "$time $out $source"
    }
    close $stream
}

proc twoToneCase {path} {
    set table [waveform::read_table $path]
    spectrum::two_tone [waveform::column $table time] [waveform::column $table v(out)] 1e-6 10e-6
}

# The script as run by hand or by make, with its exit code and all it printed
proc runSpectrum {args} {
    set status [catch {exec tclsh [file join $::projectRoot scripts spectrum.tcl] {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [string trim $output]]
}

# KNOWN ANSWERS
test spectrum-1 {tone levels and both products of a known record} -setup {
    set folder [makeDirectory spectrum_case]
    twoToneTable [file join $folder two_tone.dat] -40 -50
} -body {
    set result [twoToneCase [file join $folder two_tone.dat]]
    list [near [dict get $result bin_khz] 100 1e-9] \
        [near [dict get $result tone_low_dbv] -12.129 0.01] \
        [near [dict get $result tone_high_dbv] -12.129 0.01] \
        [near [dict get $result im3_low_dbc] -40 0.05] \
        [near [dict get $result im3_high_dbc] -50 0.05] \
        [near [dict get $result im3_dbc] -40 0.05]
} -cleanup {
    removeDirectory spectrum_case
} -result {ok ok ok ok ok ok}

test spectrum-2 {swapped products: the worse is still picked} -setup {
    set folder [makeDirectory spectrum_case]
    twoToneTable [file join $folder two_tone.dat] -50 -40
} -body {
    set result [twoToneCase [file join $folder two_tone.dat]]
    list [near [dict get $result im3_low_dbc] -50 0.05] \
        [near [dict get $result im3_high_dbc] -40 0.05] \
        [near [dict get $result im3_dbc] -40 0.05]
} -cleanup {
    removeDirectory spectrum_case
} -result {ok ok ok}

# With the upper tone 6 dB down, the mean power lies 3.98 dB above the lower
# tone's, so a product referred to either tone alone reads 4 dB off.
test spectrum-3 {unequal tones: products referred to their mean power} -setup {
    set folder [makeDirectory spectrum_case]
    twoToneTable [file join $folder two_tone.dat] -40 -46 0.35 0.175
} -body {
    set result [twoToneCase [file join $folder two_tone.dat]]
    list [near [dict get $result tone_low_dbv] -12.129 0.01] \
        [near [dict get $result tone_high_dbv] -18.150 0.01] \
        [near [dict get $result im3_low_dbc] -40 0.05] \
        [near [dict get $result im3_high_dbc] -46 0.05]
} -cleanup {
    removeDirectory spectrum_case
} -result {ok ok ok ok}

test spectrum-4 {the source column alone has no products} -setup {
    set folder [makeDirectory spectrum_case]
    twoToneTable [file join $folder two_tone.dat] -40 -50
} -body {
    set table [waveform::read_table [file join $folder two_tone.dat]]
    set result [spectrum::two_tone [waveform::column $table time] [waveform::column $table v(envsrc)] 1e-6 10e-6]
    expr {[dict get $result im3_dbc] < -100 ? "ok" : [dict get $result im3_dbc]}
} -cleanup {
    removeDirectory spectrum_case
} -result ok

# COMMAND LINE AND SPECTRUM FILE
test spectrum-5 {the script prints six figures and writes the spectrum to 5 MHz} -setup {
    set folder [makeDirectory spectrum_case]
    twoToneTable [file join $folder two_tone.dat] -40 -50
} -body {
    lassign [runSpectrum -file [file join $folder two_tone.dat] -column v(out) -from 1e-6 -length 10e-6 \
        -spectrum [file join $folder spectrum.dat]] status output
    set names [regexp -all -inline -line {^\w+(?= = )} $output]
    set table [waveform::read_table [file join $folder spectrum.dat]]
    set frequencies [waveform::column $table frequency_hz]
    set levels [waveform::column $table level_dbc]
    list $status $names [regexp -inline {im3_dbc = -40\.0\d} $output] \
        [llength $frequencies] [lindex $frequencies end] \
        [near [lindex $levels 0] 16.21 0.01] [near [lindex $levels 7] -40 0.05] \
        [near [lindex $levels 9] 0 0.01] [near [lindex $levels 11] 0 0.01] \
        [near [lindex $levels 13] -50 0.05] [expr {[lindex $levels 20] < -100}]
} -cleanup {
    removeDirectory spectrum_case
} -result {0 {bin_khz tone_low_dbv tone_high_dbv im3_low_dbc im3_high_dbc im3_dbc} {{im3_dbc = -40.00}} 51 5000000.0 ok ok ok ok ok 1}

# FAILURES
test spectrum-6 {a missing file fails} -body {
    runSpectrum -file [file join $::projectRoot tests cases two_tone_no_such_file.dat] -from 1e-6 -length 10e-6
} -match glob -result {1 *no readable file*}

test spectrum-7 {a missing column fails} -setup {
    set folder [makeDirectory spectrum_case]
    twoToneTable [file join $folder two_tone.dat] -40 -50
} -body {
    runSpectrum -file [file join $folder two_tone.dat] -column v(sw) -from 1e-6 -length 10e-6
} -cleanup {
    removeDirectory spectrum_case
} -match glob -result {1 *no vector 'v(sw)'*}

test spectrum-8 {a garbled line fails} -body {
    runSpectrum -file [file join $::projectRoot tests cases two_tone_garbled.dat] -from 0 -length 1e-9
} -match glob -result {1 *line 4*is not a number*}

test spectrum-9 {a record of 10.5 us is not coherent with the tones} -setup {
    set folder [makeDirectory spectrum_case]
    twoToneTable [file join $folder two_tone.dat] -40 -50
} -body {
    set table [waveform::read_table [file join $folder two_tone.dat]]
    spectrum::two_tone [waveform::column $table time] [waveform::column $table v(out)] 1e-6 10.5e-6
} -cleanup {
    removeDirectory spectrum_case
} -returnCodes error -match glob -result {*makes 9.45 periods*not a whole number*}

test spectrum-10 {a tone off the bins fails from the command line} -setup {
    set folder [makeDirectory spectrum_case]
    twoToneTable [file join $folder two_tone.dat] -40 -50
} -body {
    runSpectrum -file [file join $folder two_tone.dat] -from 1e-6 -length 10e-6 -tones {0.9e6 1.15e6}
} -cleanup {
    removeDirectory spectrum_case
} -match glob -result {1 *1.15e6 Hz makes 11.5 periods*}

test spectrum-11 {a tone 1e-5 off its bin fails} -body {
    spectrum::bin 0.90001e6 10e-6
} -returnCodes error -match glob -result {*not a whole number*}

test spectrum-12 {a record beyond the end of the run fails} -setup {
    set folder [makeDirectory spectrum_case]
    twoToneTable [file join $folder two_tone.dat] -40 -50
} -body {
    set table [waveform::read_table [file join $folder two_tone.dat]]
    spectrum::two_tone [waveform::column $table time] [waveform::column $table v(out)] 3e-6 10e-6
} -cleanup {
    removeDirectory spectrum_case
} -returnCodes error -match glob -result {*lies outside the run*}

test spectrum-13 {a missing record length fails} -body {
    runSpectrum -file [file join $::projectRoot tests cases two_tone_garbled.dat] -from 0
} -match glob -result {2 *-length is required*}
