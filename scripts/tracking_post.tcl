# Prints error_pct and delay_ns of a tracking run from its wrdata table.

source [file join [file dirname [info script]] tracking_error.tcl]

set options [dict create -file tracking.dat -output v(out) -reference v(envsrc) -swing 1.6]
foreach {name value} $argv {
    if {![dict exists $options $name] && $name ni {-from -to}} {
        puts stderr "tracking_post: unknown option $name"
        exit 2
    }
    dict set options $name $value
}
foreach name {-from -to} {
    if {![dict exists $options $name]} {
        puts stderr "tracking_post: $name is required"
        exit 2
    }
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set path [dict get $options -file]
if {[file pathtype $path] eq "relative"} {
    set path [file join $folder $path]
}

if {[catch {
    set table [waveform::read_table $path]
    set result [tracking::error_pct [waveform::column $table time] \
        [waveform::column $table [dict get $options -output]] \
        [waveform::column $table [dict get $options -reference]] \
        [dict get $options -from] [dict get $options -to] [dict get $options -swing]]
} message]} {
    puts stderr "tracking_post: $message"
    exit 1
}
puts [format "error_pct = %.4f" [dict get $result error_pct]]
puts [format "delay_ns = %.3f" [expr {[dict get $result delay] * 1e9}]]
