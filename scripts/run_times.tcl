# Time of every simulation that a sign-off left in its folders, bench by bench.
# Usage: tclsh scripts/run_times.tcl build/signoff
#
# Each run is one single-threaded ngspice (or one command bench at one corner) in a
# folder of its own: CONFIG/spec/BENCH/CASE, or under a fault,
# CONFIG/faults/FAULT/run/spec/BENCH/CASE. A deck's run starts when signoff writes
# run.sp and ends with the last line of run.log; a command bench starts with
# command.log.cmd and ends with the newest file in its folder. With one run a core
# and nothing else on the machine, a run's wall time is its CPU time: eight copies
# of the ripple run at tt side by side took 292.8 s of wall and 291.5 s of user
# time each (doc/cpu_time.md). Prints one Markdown row a bench and stage, longest
# first, and a total.

namespace eval runtimes {}

# Seconds from start to end of one run folder
proc runtimes::run_seconds {folder} {
    set deck [file join $folder run.sp]
    set log [file join $folder run.log]
    set command [file join $folder command.log.cmd]
    if {[file exists $deck]} {
        if {![file exists $log]} {error "runtimes: $folder has run.sp and no run.log"}
        return [expr {[file mtime $log] - [file mtime $deck]}]
    }
    if {[file exists $command]} {
        set newest [file mtime $command]
        foreach path [glob -nocomplain -directory $folder -type f *] {
            set newest [expr {max($newest, [file mtime $path])}]
        }
        return [expr {$newest - [file mtime $command]}]
    }
    error "runtimes: $folder holds neither run.sp nor command.log.cmd"
}

# Runs under one signoff folder: list of {config stage bench seconds}
proc runtimes::collect {root} {
    if {![file isdirectory $root]} {error "runtimes: no folder $root"}
    set runs {}
    foreach configDir [lsort [glob -nocomplain -directory $root -type d *]] {
        set config [file tail $configDir]
        set stages [list spec [file join $configDir spec]]
        foreach faultDir [lsort [glob -nocomplain -directory [file join $configDir faults] -type d *]] {
            lappend stages "fault [file tail $faultDir]" [file join $faultDir run spec]
        }
        foreach {stage specDir} $stages {
            foreach benchDir [lsort [glob -nocomplain -directory $specDir -type d *]] {
                foreach caseDir [lsort [glob -nocomplain -directory $benchDir -type d *]] {
                    lappend runs [list $config $stage [file tail $benchDir] [runtimes::run_seconds $caseDir]]
                }
            }
        }
    }
    if {[llength $runs] == 0} {error "runtimes: no run under $root"}
    return $runs
}

# Markdown table of runs summed by config, stage and bench, longest first
proc runtimes::table {runs} {
    set sums [dict create]
    foreach run $runs {
        lassign $run config stage bench seconds
        set key [list $config $stage $bench]
        if {![dict exists $sums $key]} {dict set sums $key {0 0 0}}
        lassign [dict get $sums $key] count total longest
        dict set sums $key [list [incr count] [expr {$total + $seconds}] [expr {max($longest, $seconds)}]]
    }
    set rows {}
    dict for {key value} $sums {lappend rows [list {*}$key {*}$value]}
    set rows [lsort -integer -decreasing -index 4 $rows]
    set lines [list "| Configuration | Stage | Bench | Runs | Core-minutes | Seconds a run | Longest run, s |" \
        "|---|---|---|---|---|---|---|"]
    set all 0
    set count 0
    foreach row $rows {
        lassign $row config stage bench runs total longest
        lappend lines [format "| %s | %s | %s | %d | %.1f | %.0f | %d |" $config $stage $bench $runs \
            [expr {$total / 60.0}] [expr {double($total) / $runs}] $longest]
        incr all $total
        incr count $runs
    }
    lappend lines [format "| all | | | %d | %.1f | | |" $count [expr {$all / 60.0}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "run_times.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/run_times.tcl SIGNOFF_FOLDER"
        exit 2
    }
    if {[catch {runtimes::table [runtimes::collect [lindex $argv 0]]} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}
