source [file join $::projectRoot scripts cpu_table.tcl]

test cpu-table-1 {GNU time's last line gives wall, user and system seconds} -body {
    set times [cputable::parse_time "row ripple, met\ncputime 1748.5 4084.25 11.5\n"]
    list [dict get $times wall] [dict get $times user] [dict get $times system]
} -result {1748.5 4084.25 11.5}

test cpu-table-2 {user and system stay apart and a run's share is their sum over the runs} -body {
    cputable::row "babtrack.toml ripple" [dict create wall 100 user 390 system 10] 4
} -result {| babtrack.toml ripple | 4 | 390 | 10 | 100 | 6.7 | 100 |}

test cpu-table-3 {a log without the time line fails} -body {
    cputable::parse_time "SIGNOFF ERROR: no such bench\n"
} -returnCodes error -result {cputable: no cputime line}

test cpu-table-4 {a garbled time line fails} -body {
    cputable::parse_time "cputime 12.0 abc 1.0\n"
} -returnCodes error -result {cputable: not a time: cputime 12.0 abc 1.0}

test cpu-table-5 {run folders of decks and of command benches count, others do not} -setup {
    set folder [makeDirectory cpu_case]
    foreach {case log} {ripple/tt run.log ripple/ff_cold run.log model/tt command.log model/ss_hot notes.txt} {
        file mkdir [file join $folder spec $case]
        close [open [file join $folder spec $case $log] w]
    }
} -body {
    cputable::count_runs $folder
} -cleanup {
    removeDirectory cpu_case
} -result 3

source [file join $::projectRoot scripts run_times.tcl]

# A signoff folder with runs of known length, set through the files' times
proc run_times_case {folder runs} {
    foreach {path start end kind} $runs {
        set dir [file join $folder $path]
        file mkdir $dir
        if {$kind eq "deck"} {
            foreach {name time} [list run.sp $start run.log $end] {
                close [open [file join $dir $name] w]
                file mtime [file join $dir $name] $time
            }
        } else {
            foreach {name time} [list command.log.cmd $start sine.log [expr {$start + 5}] model.dat $end] {
                close [open [file join $dir $name] w]
                file mtime [file join $dir $name] $time
            }
        }
    }
}

test run-times-1 {runs add up by bench and stage, the longer bench first, command benches by their newest file} -setup {
    set folder [makeDirectory runtimes_case]
    run_times_case $folder {
        cfg/spec/ripple/tt 1000 1120 deck
        cfg/spec/ripple/ss_hot 1000 1360 deck
        cfg/spec/model/tt 2000 2060 command
        cfg/faults/f1/run/spec/ripple/tt 3000 3600 deck
    }
} -body {
    runtimes::table [runtimes::collect $folder]
} -cleanup {
    removeDirectory runtimes_case
} -result {| Configuration | Stage | Bench | Runs | Core-minutes | Seconds a run | Longest run, s |
|---|---|---|---|---|---|---|
| cfg | fault f1 | ripple | 1 | 10.0 | 600 | 600 |
| cfg | spec | ripple | 2 | 8.0 | 240 | 360 |
| cfg | spec | model | 1 | 1.0 | 60 | 60 |
| all | | | 4 | 19.0 | | |}

test run-times-2 {the same runs in the other order give the same table} -setup {
    set folder [makeDirectory runtimes_case]
    run_times_case $folder {
        cfg/spec/ripple/ss_hot 1000 1120 deck
        cfg/spec/ripple/tt 1000 1360 deck
        cfg/faults/f1/run/spec/ripple/tt 3000 3030 deck
        cfg/spec/model/tt 2000 2900 command
    }
} -body {
    lrange [split [runtimes::table [runtimes::collect $folder]] \n] 2 3
} -cleanup {
    removeDirectory runtimes_case
} -result {{| cfg | spec | model | 1 | 15.0 | 900 | 900 |} {| cfg | spec | ripple | 2 | 8.0 | 240 | 360 |}}

test run-times-3 {a deck that never wrote its log fails} -setup {
    set folder [makeDirectory runtimes_case]
    file mkdir [file join $folder cfg spec ripple tt]
    close [open [file join $folder cfg spec ripple tt run.sp] w]
} -body {
    runtimes::collect $folder
} -cleanup {
    removeDirectory runtimes_case
} -returnCodes error -match glob -result {runtimes: *tt has run.sp and no run.log}

test run-times-4 {a missing or empty signoff folder fails} -body {
    list [catch {runtimes::collect [file join $::projectRoot tests cases no_such_signoff]} one] $one
} -match glob -result {1 {runtimes: no folder *no_such_signoff}}
