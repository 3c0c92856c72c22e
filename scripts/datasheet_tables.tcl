# Gathers the figures that signoff sim printed in its run folders into tables for gnuplot.

proc usage {} {
    puts stderr "usage: tclsh datasheet_tables.tcl efficiency|sampler RUNS OUTPUT"
    exit 2
}

# A figure as the run's log printed it ("name = value"), an error if it is missing
proc figure_of {run name} {
    set path [file join $run run.log]
    if {![file readable $path]} {
        error "no run.log in $run"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    if {![regexp -line "^${name}\\s*=\\s*(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        error "$run printed no $name"
    }
    return $value
}

# A parameter from the run folder's name, as in tt_iout_-0.03_sample_12
proc parameter_of {run name} {
    if {![regexp "(?:^|_)${name}_(\[-+0-9.eE\]+)(?:_|\$)" [file tail $run] -> value]} {
        error "run folder [file tail $run] names no $name"
    }
    return $value
}

# TABLES
proc efficiency_table {runs} {
    set rows {}
    foreach run [glob -nocomplain -type d -directory $runs *_venv_*] {
        lappend rows [list [parameter_of $run venv] [figure_of $run efficiency_pct]]
    }
    if {[llength $rows] < 2} {
        error "fewer than two envelope levels in $runs"
    }
    set lines [list "# venv_v efficiency_pct"]
    foreach row [lsort -real -index 0 $rows] {
        lappend lines [format "%.3f %.4f" {*}$row]
    }
    return $lines
}

# One row a seed, with the ratio error at +30 mA and at -30 mA. Every seed must have both.
proc sampler_table {runs} {
    set errors [dict create]
    foreach run [glob -nocomplain -type d -directory $runs *_sample_*] {
        set current [format "%+.0f" [expr {[parameter_of $run iout] * 1000}]]
        dict set errors [parameter_of $run sample] $current [figure_of $run ratio_error_pct]
    }
    if {[dict size $errors] == 0} {
        error "no mismatch samples in $runs"
    }
    set lines [list "# sample plus_30ma_pct minus_30ma_pct"]
    foreach sample [lsort -integer [dict keys $errors]] {
        set pair [dict get $errors $sample]
        if {![dict exists $pair +30] || ![dict exists $pair -30]} {
            error "sample $sample lacks the run at +30 mA or at -30 mA"
        }
        lappend lines [format "%d %.4f %.4f" $sample [dict get $pair +30] [dict get $pair -30]]
    }
    return $lines
}

if {[llength $argv] != 3} {
    usage
}
lassign $argv kind runs output
if {$kind ni {efficiency sampler}} {
    usage
}
if {[catch {${kind}_table $runs} lines]} {
    puts stderr "datasheet_tables: $lines"
    exit 1
}
set stream [open $output w]
puts $stream [join $lines "\n"]
close $stream
puts "datasheet_tables: wrote $output ([expr {[llength $lines] - 1}] rows)"
