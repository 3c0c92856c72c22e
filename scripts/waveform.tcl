# Reading and resampling of ngspice wrdata tables.

namespace eval waveform {}

# TABLE READING
# wrdata with wr_singlescale and wr_vecnames writes one header line of names,
# then rows of numbers. Any row that does not parse is an error, not a skip.
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "waveform: no readable file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "waveform: $path holds fewer than two rows of data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "waveform: $path has no header of vector names"
    }
    set columns [lrepeat $width {}]
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "waveform: $path line $row has [llength $words] values, not $width"
        }
        set index 0
        foreach word $words {
            if {![regexp "^${number}\$" $word]} {
                error "waveform: $path line $row: '$word' is not a number"
            }
            lset columns $index end+1 [expr {double($word)}]
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc waveform::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform: no vector '$name' (there are: [dict keys $table])"
    }
    return [dict get $table $name]
}

# RESAMPLING
# Linear interpolation of (times, values) at each time of grid. Times must
# rise; the grid must lie inside them.
proc waveform::resample {times values grid} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "waveform: times and values differ in length or hold under two points"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    set index 0
    foreach time $grid {
        if {$time < $first || $time > $last} {
            error "waveform: grid time $time lies outside the data ($first to $last)"
        }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 < $t0} {
            error "waveform: time runs backwards at $t0"
        }
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

proc waveform::grid {start stop step} {
    if {$step <= 0 || $stop <= $start} {
        error "waveform: empty grid from $start to $stop by $step"
    }
    set count [expr {int(floor(($stop - $start) / $step + 1e-9)) + 1}]
    set grid {}
    for {set index 0} {$index < $count} {incr index} {
        lappend grid [expr {$start + $index * $step}]
    }
    return $grid
}
