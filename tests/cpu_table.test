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
