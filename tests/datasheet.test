# The datasheet's table of rows from a run's values

source [file join $::projectRoot scripts datasheet_rows.tcl]

proc rowsCase {name} {
    file join $::projectRoot tests cases $name
}

test rows-margin-1 {distance to the nearer bar, negative when missed} -body {
    list [rows::margin {min 50} 62.5] [rows::margin {max 10} 12.0] [rows::margin {min -5 max 5} 4.0] \
        [rows::margin {min -5 max 5} -4.5]
} -result {12.5 -2.0 1.0 0.5}

test rows-worst-1 {least margin wins, in either order} -body {
    set row {min -5 max 5}
    set entries {{tt 4.0} {ff_cold -4.5} {ss_hot -1.0}}
    list [lrange [rows::worst $row $entries] 0 1] [lrange [rows::worst $row [lreverse $entries]] 0 1]
} -result {{ff_cold -4.5} {ff_cold -4.5}}

test rows-worst-2 {the typical column takes tt places only} -body {
    lrange [rows::worst {min 50} {{ss_hot 51.0} {{tt vdd=3.0} 62.5} {tt 70}} tt] 0 1
} -result {{tt vdd=3.0} 62.5}

test rows-spec-1 {included rows first, then the file's own} -body {
    lmap row [rows::spec_rows [rowsCase rows_config.toml]] {dict get $row name}
} -result {gain window noise}

test rows-table-1 {worst, tt, margin and status of each row} -body {
    set table [rows::table [list [rowsCase rows_config.toml] [rowsCase rows_values.csv] schematic]]
    lrange [split $table "\n"] 2 end
} -result {{| gain | at least 50 dB | 62.5 | 51 | ss_hot | 1 | met | schematic |} {| window | -5 to 5 mV | -4.5 | -4.5 | tt | 0.5 | met (stretch) | schematic |} {| noise | at most 10 uV | not run | 12 | ss_hot | -2 | missed | schematic |}}

test rows-bad-1 {a garbled value fails} -body {
    rows::read_values [rowsCase rows_garbled.csv]
} -returnCodes error -match glob -result {*unreadable line*}

test rows-bad-2 {a missing file fails} -body {
    rows::read_values [rowsCase rows_none.csv]
} -returnCodes error -match glob -result {*no such file*}

test rows-bad-3 {a row with no bar fails} -body {
    rows::spec_rows [rowsCase rows_nobar.toml]
} -returnCodes error -match glob -result {*neither min nor max*}

test rows-model-1 {the model table takes each corner's printed figures in column order} -body {
    set path [file join [rowsCase rows_model] tt command.log]
    set figures [rows::printed $path]
    list [dict get $figures fsw_high_mhz] [dict get $figures transistor_fsw_high_mhz] [dict get $figures two_tone_im3_dbc]
} -result {12.073 8.868 -95.707}

test rows-model-2 {a corner whose bench printed no figure fails} -body {
    rows::model_table [rowsCase rows_model]
} -returnCodes error -match glob -result {*printed no fsw_high_mhz at ff_cold*}

test rows-model-3 {a corner's line holds model and transistor figures side by side} -setup {
    set saved $rows::corners
    set rows::corners {tt}
} -body {
    lindex [split [rows::model_table [rowsCase rows_model]] "\n"] 2
} -cleanup {
    set rows::corners $saved
} -result {| tt | 0.5564 | 0.5441 | 0.0124 | 71.55 | 71.35 | 12.28 | 15.5 | 12.07 | 8.868 | 8.838 | 8.669 | -95.71 |}
