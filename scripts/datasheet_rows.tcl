# Table of every row for doc/datasheet.md, from a sign-off run's values.csv and
# the configurations' rows.

package require csv
source [file join [file dirname [info script]] model_params.tcl]

namespace eval rows {
    variable begin "<!-- rows: written by scripts/datasheet_rows.tcl, do not edit by hand -->"
    variable end "<!-- rows: end -->"
    variable modelBegin "<!-- model: written by scripts/datasheet_rows.tcl, do not edit by hand -->"
    variable modelEnd "<!-- model: end -->"
    variable corners {tt ss_cold ss_hot ff_cold}
}

# ROWS OF A CONFIGURATION
# Only what the table needs is read from each [[spec]] block: name, figure, min,
# max, unit and stretch. Included files are read first, in order, and their paths
# are taken from the project's root, the working directory.
proc rows::spec_rows {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set rows {}
    set current {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_rows $included]
            continue
        }
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                lappend rows $current
            }
            set current [expr {$line eq {[[spec]]} ? [dict create stretch 0] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^(name|figure|unit)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(min|max)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^stretch\s*=\s*true} $line]} {
            dict set current stretch 1
        }
    }
    if {$current ne ""} {
        lappend rows $current
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "rows: a \[\[spec\]\] block in $path has no name or figure"
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "rows: row [dict get $row name] in $path has neither min nor max"
        }
    }
    return $rows
}

# VALUES OF A RUN
# Returns a dict from row name to a list of {where value} pairs.
proc rows::read_values {path} {
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "rows: $path does not start with the values.csv header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "rows: unreadable line in $path: $line"
        }
        lassign $fields row where value
        dict lappend values $row [list $where $value]
    }
    return $values
}

# MARGIN AND WORST
# The margin is the distance to the nearer bar, negative where the bar is missed.
proc rows::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

# The entry of least margin, among those whose place starts with prefix
proc rows::worst {row entries {prefix ""}} {
    set best {}
    foreach entry $entries {
        lassign $entry where value
        if {$prefix ne "" && [lindex [split $where " ,"] 0] ne $prefix} {
            continue
        }
        set slack [margin $row $value]
        if {$best eq "" || $slack < [lindex $best 2]} {
            set best [list $where $value $slack]
        }
    }
    return $best
}

proc rows::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    return "at most [dict get $row max]$unit"
}

proc rows::number {value} {
    format %.4g $value
}

# TABLE
# configurations: a list of {configuration values.csv source} triples.
proc rows::table {configurations} {
    set lines [list "| Row | Limit | tt | Worst | Where | Margin | Status | From |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach {configuration path source} $configurations {
        set values [read_values $path]
        foreach row [spec_rows $configuration] {
            set name [dict get $row name]
            set model [string match model.* [dict get $row figure]]
            set from [expr {$model ? "model, block runs on the $source" : $source}]
            if {![dict exists $values $name]} {
                lappend lines "| $name | [limit_text $row] | | | | | not measured | $from |"
                continue
            }
            set entries [dict get $values $name]
            lassign [worst $row $entries] where value slack
            set typical [worst $row $entries tt]
            set tt [expr {$typical eq "" ? "not run" : [number [lindex $typical 1]]}]
            set status [expr {$slack >= 0 ? "met" : "missed"}]
            if {[dict get $row stretch]} {
                append status " (stretch)"
            }
            lappend lines "| $name | [limit_text $row] | $tt | [number $value] | $where | [number $slack] | $status | $from |"
        }
    }
    join $lines "\n"
}

# MODEL AGAINST TRANSISTORS
# The model bench's printed figures at each corner, from its command.log
proc rows::printed {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    model_params::figures $path $text {}
}

proc rows::model_table {folder} {
    variable corners
    set columns {
        error_pct transistor_error_pct agreement_pct efficiency_pct transistor_efficiency_pct
        fsw_low_mhz transistor_fsw_low_mhz fsw_high_mhz transistor_fsw_high_mhz
        ripple_rms_mv transistor_ripple_rms_mv two_tone_im3_dbc
    }
    set lines [list "| Corner | Error, model (%) | Error, transistors (%) | Agreement (%) | Efficiency, model (%) | Efficiency, transistors (%) | fsw at 0.8 V, model (MHz) | fsw at 0.8 V, transistors (MHz) | fsw at 2.4 V, model (MHz) | fsw at 2.4 V, transistors (MHz) | Ripple, model (mV rms) | Ripple, transistors (mV rms) | Model IM3 (dBc) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set figures [printed [file join $folder $corner command.log]]
        set cells [list $corner]
        foreach name $columns {
            if {![dict exists $figures $name]} {
                error "rows: the model bench printed no $name at $corner"
            }
            lappend cells [number [dict get $figures $name]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    join $lines "\n"
}

# Replaces the block between two markers in a document
proc rows::update {document table {begin ""} {end ""}} {
    if {$begin eq ""} {
        set begin $rows::begin
        set end $rows::end
    }
    set stream [open $document r]
    set text [read $stream]
    close $stream
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "rows: $document has no rows markers"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$table\n[string range $text $last end]"
    set stream [open $document w]
    puts -nonewline $stream $text
    close $stream
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5 || [llength $argv] % 3 != 2} {
        puts stderr "usage: datasheet_rows.tcl DOCUMENT MODEL_RUNS|- {CONFIGURATION VALUES.CSV SOURCE}..."
        exit 2
    }
    # A model folder of - leaves the document without a model table
    if {[catch {
        rows::update [lindex $argv 0] [rows::table [lrange $argv 2 end]]
        if {[lindex $argv 1] ne "-"} {
            rows::update [lindex $argv 0] [rows::model_table [lindex $argv 1]] $rows::modelBegin $rows::modelEnd
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
