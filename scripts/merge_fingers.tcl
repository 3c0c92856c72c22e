# The project's own extracted netlist of a drawn cell, with the fingers of each
# generated transistor merged into one device.
# Usage: tclsh scripts/merge_fingers.tcl HIER.spice SCHEMATIC.spice CELL > OUT.spice
#
# HIER.spice is Magic's hierarchical extraction (layout/extract.tcl), where each
# generated device is a subcell named after its schematic instance. Magic draws a
# transistor of ng fingers as ng devices, and each costs the whole circuit's runs a
# PSP evaluation. Where the schematic has one instance of that name with as many
# fingers, the fingers become one device in the schematic's own form (total w, ng)
# with the extracted junction areas and perimeters summed, so that it keeps one
# mismatch draw as the schematic's instance has. Where the schematic draws the
# fingers as instances of their own (the sampler's replicas), each finger stays a
# device. An instance drawn in parts NAME_1 ... NAME_K becomes one device of all
# their fingers, and the copies NAME_1 ... NAME_M of an instance with m=M one
# device with m. Devices with every terminal on one net (dummies) are left out, as LVS
# leaves them out. Every transistor gets pre_layout=0, as in signoff's own
# extraction: the kit then leaves out the overlap and fringe capacitance that the
# extracted capacitors already hold. Every capacitance is kept, moved onto the
# parent's nets, and capacitors between the same two nets are summed. A net that
# only capacitors reach is folded into its neighbours (merge::eliminate), since it
# has no DC path and leaves the matrix singular.

namespace eval merge {}

# SPICE value with a scale suffix, as Magic writes it, to a number
proc merge::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 a 1e-18}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgta])?$} $text -> mantissa suffix]} {
        if {![string is double -strict $mantissa]} {error "merge: not a number: $text"}
        if {$suffix eq ""} {return $mantissa}
        return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    error "merge: not a number: $text"
}

proc merge::format_value {value} {
    return [format %.6g $value]
}

# Lines of a SPICE file, continuations joined, comments dropped
proc merge::lines {text} {
    set out {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $out] == 0} {error "merge: continuation with nothing before it"}
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Subcircuits of a netlist: name -> {ports {...} elements {...}}, names in lower case
proc merge::subcircuits {text} {
    set cells [dict create]
    set current ""
    foreach line [merge::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$current ne ""} {error "merge: .subckt inside $current"}
            set current [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set cells $current [dict create ports $ports elements {}]
        } elseif {$head eq ".ends"} {
            if {$current eq ""} {error "merge: .ends with no .subckt"}
            set current ""
        } elseif {[string index $head 0] eq "."} {
            continue
        } else {
            if {$current eq ""} {error "merge: element outside a subcircuit: $line"}
            dict with cells $current {lappend elements $words}
        }
    }
    if {$current ne ""} {error "merge: $current has no .ends"}
    return $cells
}

# A net of the extraction as a node name: Magic's hierarchical names hold /
proc merge::node {net} {
    return [string map {/ _} $net]
}

# Key=value words of an element to a dict, and the words before them
proc merge::split_params {words} {
    set plain {}
    set params [dict create]
    foreach word $words {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend plain $word
        }
    }
    return [list $plain $params]
}

# Flatten CELL of CELLS into primitive elements, each tagged with the top-level
# instance that holds it. MAP takes the cell's ports to nodes of the top.
proc merge::flatten {cells cell map prefix owner} {
    set found {}
    set ports [dict get $cells $cell ports]
    foreach element [dict get $cells $cell elements] {
        lassign [merge::split_params $element] plain params
        set name [lindex $plain 0]
        set kind [string tolower [string index $name 0]]
        if {$kind eq "x"} {
            set model [string tolower [lindex $plain end]]
            set nets [lrange $plain 1 end-1]
        } elseif {$kind eq "c" || $kind eq "r"} {
            set model ""
            set nets [lrange $plain 1 2]
            if {[llength $plain] != 4} {error "merge: not a two-terminal element: $element"}
            dict set params value [merge::number [lindex $plain 3]]
        } else {
            error "merge: element of unknown kind: $element"
        }
        set nodes {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend nodes [dict get $map $net]
            } else {
                lappend nodes [merge::node $prefix$net]
            }
        }
        if {$kind eq "x" && [dict exists $cells $model]} {
            set inner [dict get $cells $model ports]
            if {[llength $inner] != [llength $nodes]} {
                error "merge: $name has [llength $nodes] nets and $model has [llength $inner] ports"
            }
            set child [dict create]
            foreach port $inner node $nodes {dict set child $port $node}
            set here [expr {$owner eq "" ? [string range $name 1 end] : $owner}]
            lappend found {*}[merge::flatten $cells $model $child "$prefix[string range $name 1 end]/" $here]
        } else {
            set here [expr {$owner eq "" ? [string range $name 1 end] : $owner}]
            lappend found [dict create kind $kind name $name model $model nodes $nodes params $params owner $here]
        }
    }
    return $found
}

# Instances of the schematic's CELL: lower-case name -> {model ng}, and its ports
proc merge::schematic {text cell} {
    set cells [merge::subcircuits $text]
    if {![dict exists $cells $cell]} {error "merge: no .subckt $cell in the schematic"}
    set instances [dict create]
    foreach element [dict get $cells $cell elements] {
        lassign [merge::split_params $element] plain params
        set name [string tolower [lindex $plain 0]]
        if {[string index $name 0] ne "x"} continue
        set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
        set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        dict set instances $name [dict create model [string tolower [lindex $plain end]] ng $ng m $m]
    }
    return [list [dict get $cells $cell ports] $instances]
}

proc merge::is_mos {model} {
    return [regexp {^sg13_(hv|lv)_(nmos|pmos)$} $model]
}

# A device as it will be written: name, nodes, model and its parameters in order
proc merge::record {name nodes model params} {
    return [dict create name $name nodes $nodes model $model params $params]
}

proc merge::format_record {record} {
    set words [list [dict get $record name] {*}[dict get $record nodes] [dict get $record model]]
    dict for {key value} [dict get $record params] {
        lappend words $key=$value
    }
    return [join $words]
}

# Schematic names start with x, and so does every name written here
proc merge::instance_name {owner} {
    return [expr {[string index $owner 0] eq "x" ? $owner : "X$owner"}]
}

# The fingers of one instance as one device in the schematic's form
proc merge::merge_fingers {owner fingers} {
    set first [lindex $fingers 0]
    lassign [dict get $first nodes] drain gate source bulk
    set model [dict get $first model]
    set l [merge::number [dict get $first params l]]
    set total [dict create w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach finger $fingers {
        lassign [dict get $finger nodes] d g s b
        set params [dict get $finger params]
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} {error "merge: a finger of $owner has no $key"}
        }
        if {[dict get $finger model] ne $model || $g ne $gate || $b ne $bulk
                || abs([merge::number [dict get $params l]] - $l) > 1e-12} {
            error "merge: the fingers of $owner are not one device"
        }
        if {$d eq $drain && $s eq $source} {
            set swap 0
        } elseif {$d eq $source && $s eq $drain} {
            set swap 1
        } else {
            error "merge: the fingers of $owner are not in parallel"
        }
        dict set total w [expr {[dict get $total w] + [merge::number [dict get $params w]]}]
        # a finger turned round has its drain on the device's source
        set from [expr {$swap ? {ad as as ad pd ps ps pd} : {ad ad as as pd pd ps ps}}]
        foreach {key source_key} $from {
            dict set total $key [expr {[dict get $total $key] + [merge::number [dict get $params $source_key]]}]
        }
    }
    set params [dict create w [merge::format_value [dict get $total w]] l [merge::format_value $l] ng [llength $fingers]]
    foreach key {ad as pd ps} {
        dict set params $key [merge::format_value [dict get $total $key]]
    }
    dict set params pre_layout 0
    return [merge::record [merge::instance_name $owner] [list $drain $gate $source $bulk] $model $params]
}

# One extracted device as it stands, transistors with pre_layout=0
proc merge::device_record {element name} {
    set params [dict get $element params]
    if {[merge::is_mos [dict get $element model]]} {dict set params pre_layout 0}
    return [merge::record $name [dict get $element nodes] [dict get $element model] $params]
}

# Copies NAME_1 ... NAME_M of a schematic instance with m=M as one device with m.
# Each copy keeps its own junction areas, which the kit multiplies by m, so the
# copies' areas are averaged. A transistor copy turned round has its drain on
# the first copy's source.
proc merge::merge_copies {base copies m} {
    if {[llength $copies] != $m} {
        error "merge: $base has [llength $copies] copies drawn and m=$m in the schematic"
    }
    set first [lindex $copies 0]
    set model [dict get $first model]
    set nodes [dict get $first nodes]
    set mos [merge::is_mos $model]
    set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach copy $copies {
        set params [dict get $copy params]
        set same [expr {[dict get $copy model] eq $model}]
        foreach key [dict keys [dict get $first params]] {
            if {$key in {ad as pd ps}} continue
            if {![dict exists $params $key] || [dict get $params $key] ne [dict get $first params $key]} {set same 0}
        }
        set swap 0
        if {[dict get $copy nodes] ne $nodes} {
            lassign $nodes d g s b
            if {$mos && [dict get $copy nodes] eq [list $s $g $d $b]} {
                set swap 1
            } else {
                set same 0
            }
        }
        if {!$same} {error "merge: the copies of $base are not one device"}
        if {$mos} {
            set from [expr {$swap ? {ad as as ad pd ps ps pd} : {ad ad as as pd pd ps ps}}]
            foreach {key source_key} $from {
                dict set sums $key [expr {[dict get $sums $key] + [merge::number [dict get $params $source_key]]}]
            }
        }
    }
    set params [dict get $first params]
    if {$mos} {
        foreach key {ad as pd ps} {
            dict set params $key [merge::format_value [expr {[dict get $sums $key] / $m}]]
        }
    }
    dict set params m $m
    return [merge::record [merge::instance_name $base] $nodes $model $params]
}

# Nets that only capacitors reach (the body of a poly resistor's block layer,
# say) float at DC and leave the matrix singular. Each is removed by the
# star-mesh transform, exact for capacitors: caps C_i from the net to nets n_i
# become C_i C_j / sum(C) between each pair n_i, n_j. FIXED are the nets that a
# device or a port holds. Returns the new caps and the count of nets removed.
proc merge::eliminate {caps fixed} {
    set removed 0
    while 1 {
        set floating ""
        dict for {pair value} $caps {
            foreach net $pair {
                if {![dict exists $fixed $net] && $net ne "0"} {
                    set floating $net
                    break
                }
            }
            if {$floating ne ""} break
        }
        if {$floating eq ""} break
        set star [dict create]
        set sum 0.0
        foreach pair [dict keys $caps] {
            set at [lsearch -exact $pair $floating]
            if {$at < 0} continue
            set other [lindex $pair [expr {1 - $at}]]
            set value [dict get $caps $pair]
            dict unset caps $pair
            dict set star $other [expr {([dict exists $star $other] ? [dict get $star $other] : 0.0) + $value}]
            set sum [expr {$sum + $value}]
        }
        set nets [dict keys $star]
        for {set i 0} {$i < [llength $nets]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $nets]} {incr j} {
                set a [lindex $nets $i]
                set b [lindex $nets $j]
                set value [expr {[dict get $star $a] * [dict get $star $b] / $sum}]
                set pair [lsort [list $a $b]]
                if {[dict exists $caps $pair]} {set value [expr {[dict get $caps $pair] + $value}]}
                dict set caps $pair $value
            }
        }
        incr removed
    }
    return [list $caps $removed]
}

# NAME for a layout instance NAME_K that copies a schematic instance drawn with
# m > 1, else the empty string
proc merge::copy_base {owner instances} {
    if {[dict exists $instances $owner]} {return ""}
    if {[regexp {^(.+)_[0-9]+$} $owner -> base] && [dict exists $instances $base]
            && [dict get $instances $base m] > 1} {
        return $base
    }
    return ""
}

# NAME for a layout instance NAME_K that is one part of a schematic instance
# drawn with m = 1, else the empty string
proc merge::part_base {owner instances} {
    if {[dict exists $instances $owner]} {return ""}
    if {[regexp {^(.+)_[0-9]+$} $owner -> base] && [dict exists $instances $base]
            && [dict get $instances $base m] == 1} {
        return $base
    }
    return ""
}

proc merge::main {hierText schematicText cell} {
    set cell [string tolower $cell]
    set cells [merge::subcircuits $hierText]
    if {![dict exists $cells $cell]} {error "merge: no .subckt $cell in the extraction"}
    lassign [merge::schematic $schematicText $cell] ports instances

    set top [dict get $cells $cell ports]
    foreach port $ports {
        if {[lsearch -exact $top $port] < 0} {error "merge: port $port of the schematic is not a port of the extraction"}
    }
    set map [dict create]
    foreach port $top {dict set map $port [merge::node $port]}
    set elements [merge::flatten $cells $cell $map "" ""]

    # transistors by the instance that holds them, in the order met
    set owners {}
    set groups [dict create]
    set others {}
    set caps [dict create]
    set dropped 0
    foreach element $elements {
        set kind [dict get $element kind]
        if {$kind eq "c"} {
            lassign [dict get $element nodes] a b
            if {$a eq $b} continue
            set pair [lsort [list $a $b]]
            set value [dict get $element params value]
            if {[dict exists $caps $pair]} {set value [expr {[dict get $caps $pair] + $value}]}
            dict set caps $pair $value
        } elseif {$kind eq "x" && [merge::is_mos [dict get $element model]]} {
            if {[llength [lsort -unique [dict get $element nodes]]] == 1} {
                incr dropped
                continue
            }
            set owner [string tolower [dict get $element owner]]
            if {![dict exists $groups $owner]} {lappend owners $owner}
            dict lappend groups $owner $element
        } elseif {$kind eq "r"} {
            error "merge: a resistor in an extraction without resistance: [dict get $element name]"
        } elseif {[llength [lsort -unique [dict get $element nodes]]] == 1} {
            incr dropped
        } else {
            lappend others $element
        }
    }

    # one record an instance, or a finger where the schematic has no instance of that
    # name. An instance drawn in parts NAME_1 ... NAME_K (halves of a common-centroid
    # pair) is one device of all their fingers.
    set records {}
    set merged 0
    set kept 0
    set parts [dict create]
    foreach owner $owners {
        set base [merge::part_base $owner $instances]
        if {$base ne ""} {
            if {![dict exists $parts $base]} {lappend records [list @parts $base]}
            dict lappend parts $base {*}[dict get $groups $owner]
            continue
        }
        set fingers [dict get $groups $owner]
        set base [merge::copy_base $owner $instances]
        set name [expr {$base eq "" ? $owner : $base}]
        if {[dict exists $instances $name]} {
            if {[dict get $instances $name ng] != [llength $fingers]} {
                error "merge: $owner has [llength $fingers] fingers drawn and ng=[dict get $instances $name ng] in the schematic"
            }
            lappend records [list $base [merge::merge_fingers $owner $fingers]]
            incr merged
        } else {
            set k 0
            foreach finger $fingers {
                lappend records [list "" [merge::device_record $finger [merge::instance_name ${owner}_[incr k]]]]
                incr kept
            }
        }
    }
    set index 0
    foreach pair $records {
        lassign $pair tag base
        if {$tag eq "@parts"} {
            set fingers [dict get $parts $base]
            if {[dict get $instances $base ng] != [llength $fingers]} {
                error "merge: $base has [llength $fingers] fingers drawn in its parts and ng=[dict get $instances $base ng] in the schematic"
            }
            lset records $index [list "" [merge::merge_fingers $base $fingers]]
            incr merged
        }
        incr index
    }
    set others_of [dict create]
    foreach element $others {
        dict lappend others_of [string tolower [dict get $element owner]] $element
    }
    dict for {owner list} $others_of {
        set base [merge::copy_base $owner $instances]
        if {[llength $list] == 1} {
            lappend records [list $base [merge::device_record [lindex $list 0] [merge::instance_name $owner]]]
        } else {
            set k 0
            foreach element $list {
                lappend records [list "" [merge::device_record $element [merge::instance_name ${owner}_[incr k]]]]
            }
        }
    }

    # copies of one schematic instance with m
    set lines {}
    set copies [dict create]
    foreach pair $records {
        lassign $pair base record
        if {$base eq ""} {
            lappend lines [merge::format_record $record]
        } else {
            if {![dict exists $copies $base]} {lappend lines "@copies $base"}
            dict lappend copies $base $record
        }
    }
    set copied 0
    set index 0
    foreach line $lines {
        if {[regexp {^@copies (\S+)$} $line -> base]} {
            set group [dict get $copies $base]
            lset lines $index [merge::format_record [merge::merge_copies $base $group [dict get $instances $base m]]]
            incr copied [llength $group]
        }
        incr index
    }

    set fixed [dict create]
    foreach port $ports {dict set fixed [merge::node $port] 1}
    foreach line $lines {
        set words [split $line]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            dict set fixed $word 1
        }
    }
    lassign [merge::eliminate $caps $fixed] caps floating
    set index 0
    foreach pair [lsort [dict keys $caps]] {
        lassign $pair a b
        lappend lines "C[incr index] $a $b [merge::format_value [dict get $caps $pair]]"
    }

    set out [list "* $cell: extracted by Magic (layout/extract.tcl), fingers merged by scripts/merge_fingers.tcl." \
        "* Generated; do not edit. $merged transistors merged from their fingers, $kept fingers kept as devices of" \
        "* their own, [llength $others] other devices, $copied copies joined by m, $dropped dummies left out," \
        "* $index capacitors, $floating nets that only capacitors reached folded into their neighbours." \
        ".subckt $cell [join $ports]"]
    lappend out {*}$lines .ends
    return [join $out \n]
}

proc merge::read_file {path} {
    if {![file readable $path]} {error "merge: cannot read $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl HIER.spice SCHEMATIC.spice CELL"
        exit 2
    }
    lassign $argv hier schematic cell
    if {[catch {merge::main [merge::read_file $hier] [merge::read_file $schematic] $cell} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}
