# CPU time of the sign-off, bench by bench, outside CI.
# Usage: tclsh scripts/cpu_table.tcl OUT JOBS CONFIG:BENCH|CONFIG:@CHECKS ...
# Each item is run alone under GNU time, so its user and system time hold every
# simulation it started. CONFIG:BENCH is `signoff sim CONFIG BENCH` at every corner,
# CONFIG:@faults (or any other checks) is `signoff run CONFIG --only faults`.

namespace eval cputable {}

# GNU time's last line, written by -f "cputime %e %U %S"
proc cputable::parse_time {text} {
    foreach line [lreverse [split [string trim $text] \n]] {
        if {[regexp {^cputime (\S+) (\S+) (\S+)$} $line -> wall user system]} {
            foreach value [list $wall $user $system] {
                if {![string is double -strict $value]} {
                    error "cputable: not a time: $line"
                }
            }
            return [dict create wall $wall user $user system $system]
        }
    }
    error "cputable: no cputime line"
}

# Run folders that a bench left, one a simulation: spec/BENCH/CASE with the log of a
# deck (run.log) or of a command bench (command.log)
proc cputable::count_runs {folder} {
    set count 0
    foreach case [glob -nocomplain -directory $folder -type d -- spec/*/*] {
        if {[file exists [file join $case run.log]] || [file exists [file join $case command.log]]} {
            incr count
        }
    }
    return $count
}

proc cputable::row {item times runs} {
    set cpu [expr {[dict get $times user] + [dict get $times system]}]
    set each [expr {$runs > 0 ? [format %.0f [expr {$cpu / $runs}]] : "-"}]
    format "| %s | %s | %.0f | %.0f | %s | %.1f | %.0f |" $item $runs \
        [dict get $times user] [dict get $times system] $each [expr {$cpu / 60.0}] [dict get $times wall]
}

proc cputable::main {out jobs items} {
    file mkdir $out
    set lines [list "| Item | Runs | User s | System s | CPU s a run | CPU min | Wall s |" \
        "|---|---|---|---|---|---|---|"]
    set total 0.0
    foreach item $items {
        if {![regexp {^([^:]+):(@?)(.+)$} $item -> config checks name]} {
            error "cputable: not CONFIG:BENCH or CONFIG:@CHECKS: $item"
        }
        set label [file rootname [file tail $config]]-[string map {, _} $name]
        set folder [file join $out $label]
        if {$checks eq "@"} {
            set command [list signoff run $config --only $name -j $jobs --out $folder]
        } else {
            set command [list signoff sim $config $name -j $jobs --out $folder]
        }
        set log [file join $out $label.log]
        # A missed row still counts its time, so the exit status is not read here.
        catch {exec /usr/bin/time -f "cputime %e %U %S" {*}$command >& $log}
        set channel [open $log]
        set text [read $channel]
        close $channel
        set times [parse_time $text]
        set runs [expr {$checks eq "@" ? 0 : [count_runs $folder]}]
        if {$checks eq "" && $runs == 0} {
            error "cputable: $item ran no simulation (see $log)"
        }
        set line [row "[file tail $config] $checks$name" $times $runs]
        lappend lines $line
        puts $line
        flush stdout
        set total [expr {$total + [dict get $times user] + [dict get $times system]}]
    }
    lappend lines [format "| total | | | | | %.1f | |" [expr {$total / 60.0}]]
    set channel [open [file join $out cpu_table.md] w]
    puts $channel [join $lines \n]
    close $channel
    puts [lindex $lines end]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/cpu_table.tcl OUT JOBS CONFIG:BENCH|CONFIG:@CHECKS ..."
        exit 2
    }
    if {[catch {cputable::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
}
