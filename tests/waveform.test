source [file join $::projectRoot scripts waveform.tcl]

set cases [file join $::projectRoot tests cases]

test waveform-read-1 {columns come back by name} -body {
    set table [waveform::read_table [file join $cases wave_good.dat]]
    list [waveform::column $table time] [waveform::column $table v(out)]
} -result {{0.0 1e-9 2e-9} {1.5 1.75 1.25}}

test waveform-read-2 {a missing file fails} -body {
    waveform::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*no readable file*}

test waveform-read-3 {a word that is no number fails} -body {
    waveform::read_table [file join $cases wave_garbled.dat]
} -returnCodes error -match glob -result {*line 3*is not a number*}

test waveform-read-4 {a short row fails} -body {
    waveform::read_table [file join $cases wave_short_row.dat]
} -returnCodes error -match glob -result {*line 4 has 2 values, not 3*}

test waveform-read-5 {an unknown vector fails} -body {
    waveform::column [waveform::read_table [file join $cases wave_good.dat]] v(sw)
} -returnCodes error -match glob -result {*no vector 'v(sw)'*}

test waveform-resample-1 {linear interpolation between samples} -body {
    waveform::resample {0.0 1.0 3.0} {0.0 10.0 30.0} {0.25 2.0 3.0}
} -result {2.5 20.0 30.0}

test waveform-resample-2 {a grid point outside the data fails} -body {
    waveform::resample {0 1 3} {0 10 30} {3.5}
} -returnCodes error -match glob -result {*outside the data*}

test waveform-grid-1 {grid ends exactly on its stop} -body {
    llength [waveform::grid 0 1e-6 0.25e-9]
} -result 4001
