# Device probes of the benches against the netlists that the sign-off simulates.
# Usage: tclsh scripts/probes.tcl   (from the project's root, after make layout)
#
# A bench that reads a device's current by name (@n.xdut.xbias.xoa.nsg13_hv_nmos[ids])
# is voided when that device is missing. The project's own extraction keeps each
# schematic instance's name for its merged device, so a drawn block keeps its probes;
# this check proves it for every probe in benches/, in the netlist of the block that
# the whole circuit simulates: build/merged/CELL.spice where signoff/babtrack.toml
# names one, else the schematic.

namespace eval probes {}

# {instance device model} of every device probe in a text
proc probes::find {text} {
    set found {}
    foreach {match path model} [regexp -all -inline {@n\.([a-z0-9_.]+)\.n(sg13_[a-z_]+)} $text] {
        set parts [split $path .]
        if {[llength $parts] < 2} {error "probes: no block in the probe $match"}
        lappend found [list [lindex $parts end-1] [lindex $parts end] $model]
    }
    return $found
}

# Instance name -> cell, from the top level's X lines
proc probes::blocks {text} {
    set blocks [dict create]
    foreach line [split $text \n] {
        set line [lindex [split $line "\$"] 0]
        if {[regexp -nocase {^(x\S+)\s.*\s(\S+)\s*$} [string trim $line] -> instance cell]
                && [string first = $cell] < 0} {
            dict set blocks [string tolower $instance] $cell
        }
    }
    return $blocks
}

# Device name -> model of the subcircuit CELL in a netlist
proc probes::devices {text cell} {
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $head 0] eq "x"} {
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                set model $word
            }
            dict set devices $head $model
        }
    }
    if {[dict size $devices] == 0} {error "probes: no .subckt $cell with devices"}
    return $devices
}

# Cell -> netlist that the whole circuit simulates
proc probes::netlists {configText cells} {
    set chosen [dict create]
    foreach cell $cells {dict set chosen $cell circuits/$cell.spice}
    foreach block [lrange [split $configText "\["] 1 end] {
        if {[regexp {^cell\]\]} $block]
                && [regexp {name\s*=\s*"([^"]+)"} $block -> name]
                && [regexp {extracted\s*=\s*"([^"]+)"} $block -> path]} {
            dict set chosen $name $path
        }
    }
    return $chosen
}

proc probes::read_file {path} {
    if {![file readable $path]} {error "probes: cannot read $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Problems found, one line each; the empty list when every probe resolves
proc probes::check {root} {
    set blocks [probes::blocks [probes::read_file [file join $root circuits babtrack.spice]]]
    set netlists [probes::netlists [probes::read_file [file join $root signoff babtrack.toml]] [dict values $blocks]]
    set problems {}
    set count 0
    foreach path [lsort [glob -directory [file join $root benches] -types f *.sp *.inc model/*.sp]] {
        foreach probe [probes::find [probes::read_file $path]] {
            lassign $probe instance device model
            incr count
            if {![dict exists $blocks $instance]} {
                lappend problems "[file tail $path]: $instance is no block of the top level"
                continue
            }
            set cell [dict get $blocks $instance]
            set netlist [dict get $netlists $cell]
            set devices [probes::devices [probes::read_file [file join $root $netlist]] $cell]
            if {![dict exists $devices $device]} {
                lappend problems "[file tail $path]: $device is not in $netlist"
            } elseif {[dict get $devices $device] ne $model} {
                lappend problems "[file tail $path]: $device is a [dict get $devices $device] in $netlist, not a $model"
            }
        }
    }
    if {$count == 0} {error "probes: no device probe found under $root/benches"}
    return $problems
}

if {[info exists argv0] && [file tail $argv0] eq "probes.tcl"} {
    if {[catch {probes::check [pwd]} problems]} {
        puts stderr $problems
        exit 1
    }
    foreach problem $problems {puts $problem}
    exit [expr {[llength $problems] > 0}]
}
