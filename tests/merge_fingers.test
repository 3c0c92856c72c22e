source [file join $::projectRoot scripts merge_fingers.tcl]

proc merge_case {name} {
    merge::read_file [file join $::projectRoot tests cases $name]
}

# Device lines of a merged netlist by name
proc merge_devices {netlist} {
    set devices [dict create]
    foreach line [split $netlist \n] {
        if {[string match -nocase x* $line]} {dict set devices [lindex $line 0] [lrange $line 1 end]}
    }
    return $devices
}

proc merge_param {words key} {
    foreach word $words {
        if {[string match $key=* $word]} {return [merge::number [string range $word [string length $key=] end]]}
    }
    error "no $key in $words"
}

test merge-fingers-1 {four fingers become one device of total width, ng=4, on the schematic's nets} -body {
    set devices [merge_devices [merge::main [merge_case merge_fingers_hier.spice] [merge_case merge_fingers_schematic.spice] pair]]
    set xa [dict get $devices xa]
    list [lrange $xa 0 4] [near [merge_param $xa w] 40e-6 1e-9] [merge_param $xa ng] [merge_param $xa pre_layout]
} -result {{out bias vdd vdd sg13_hv_pmos} ok 4 0}

test merge-fingers-2 {the junction areas follow each finger's drain, turned round or not} -body {
    set devices [merge_devices [merge::main [merge_case merge_fingers_hier.spice] [merge_case merge_fingers_schematic.spice] pair]]
    set xa [dict get $devices xa]
    # drains on out: 1.9 + 3.4 and, for the two fingers turned round, their sources 3.4 + 1.9
    list [near [merge_param $xa ad] 10.6e-12 1e-16] [near [merge_param $xa as] 7.6e-12 1e-16] \
        [near [merge_param $xa pd] 62.12e-6 1e-10] [near [merge_param $xa ps] 41.52e-6 1e-10]
} -result {ok ok ok ok}

test merge-fingers-3 {two instances in parallel stay two devices, each with its own mismatch draw} -body {
    set devices [merge_devices [merge::main [merge_case merge_fingers_hier.spice] [merge_case merge_fingers_schematic.spice] pair]]
    list [dict exists $devices xa] [dict exists $devices xb] [lrange [dict get $devices xb] 0 4]
} -result {1 1 {out bias vdd vdd sg13_hv_pmos}}

test merge-fingers-4 {fingers that the schematic draws as instances of their own stay apart, dummies go} -body {
    set devices [merge_devices [merge::main [merge_case merge_fingers_hier.spice] [merge_case merge_fingers_schematic.spice] pair]]
    lsort [dict keys $devices]
} -result {xa xb xr_1 xr_2 xr_3}

test merge-fingers-5 {capacitors move to the parent's nets and add up, both instances counted} -body {
    set netlist [merge::main [merge_case merge_fingers_hier.spice] [merge_case merge_fingers_schematic.spice] pair]
    set caps [dict create]
    foreach line [split $netlist \n] {
        if {[string match C* $line]} {dict set caps [lrange $line 1 2] [lindex $line 3]}
    }
    # bias to vdd: 12 fF of gate to bulk in each of xa and xb; bias to vss: 1.5 fF at the top and
    # 0.25 fF in each; out to vdd: 0.5 fF in each
    list [near [dict get $caps {bias vdd}] 24e-15 1e-18] [near [dict get $caps {bias vss}] 2e-15 1e-18] \
        [near [dict get $caps {out vdd}] 1e-15 1e-18] [near [dict get $caps {out vss}] 2e-15 1e-18] [dict size $caps]
} -result {ok ok ok ok 4}

test merge-fingers-6 {the subcircuit keeps the schematic's port order} -body {
    set netlist [merge::main [merge_case merge_fingers_hier.spice] [merge_case merge_fingers_schematic.spice] pair]
    lsearch -inline [split $netlist \n] .subckt*
} -result {.subckt pair out bias vdd vss}

test merge-fingers-7 {fingers that are not in parallel once joined fail} -body {
    merge::main [merge_case merge_fingers_not_parallel.spice] [merge_case merge_fingers_schematic.spice] pair
} -returnCodes error -result {merge: the fingers of xa are not in parallel}

test merge-fingers-8 {a finger count that differs from the schematic's ng fails} -body {
    merge::main [merge_case merge_fingers_hier.spice] [merge_case merge_fingers_wrong_ng.spice] pair
} -returnCodes error -result {merge: xb has 4 fingers drawn and ng=3 in the schematic}

test merge-fingers-9 {a missing extraction fails} -body {
    merge::read_file [file join $::projectRoot tests cases no_such_extraction.spice]
} -returnCodes error -match glob -result {merge: cannot read *no_such_extraction.spice}

test merge-fingers-10 {a cell that the extraction does not hold fails} -body {
    merge::main [merge_case merge_fingers_hier.spice] [merge_case merge_fingers_schematic.spice] nocell
} -returnCodes error -result {merge: no .subckt nocell in the extraction}

test merge-fingers-11 {a value that is not a number fails} -body {
    merge::number 1.9q
} -returnCodes error -result {merge: not a number: 1.9q}

test merge-fingers-12 {scale suffixes as Magic writes them} -body {
    list [near [merge::number 0.2844m] 284.4e-6 1e-12] [near [merge::number 3.4p] 3.4e-12 1e-20] \
        [near [merge::number 12f] 12e-15 1e-22] [near [merge::number 2meg] 2e6 1e-6]
} -result {ok ok ok ok}

test merge-fingers-13 {nets that only capacitors reach fold into their neighbours, chains too} -body {
    set netlist [merge::main [merge_case merge_fingers_floating.spice] [merge_case merge_fingers_floating_schematic.spice] tiny]
    set caps [dict create]
    foreach line [split $netlist \n] {
        if {[string match C* $line]} {dict set caps [lrange $line 1 2] [lindex $line 3]}
    }
    # f1: 2 fF to out and vss, 1 fF to bias, 5 fF in all: out-vss 0.8 fF, out-bias and
    # bias-vss 0.4 fF. g1 then g2: out-g2 0.5 fF, then out-vss 0.5 x 1 / 1.5 = 0.333 fF.
    list [near [dict get $caps {out vss}] 1.13333e-15 1e-19] [near [dict get $caps {bias out}] 0.4e-15 1e-19] \
        [near [dict get $caps {bias vss}] 0.4e-15 1e-19] [dict size $caps]
} -result {ok ok ok 3}

test merge-fingers-14 {copies NAME_K of an instance with m become one device with m, a copy turned round too} -body {
    set devices [merge_devices [merge::main [merge_case merge_fingers_copies.spice] [merge_case merge_fingers_copies_schematic.spice] bank]]
    set xd [dict get $devices xd]
    # drains on out: 3.4 pF in each copy, the second through its source side
    list [lsort [dict keys $devices]] [lrange $xd 0 4] [merge_param $xd m] [near [merge_param $xd ad] 3.4e-12 1e-16] \
        [near [merge_param $xd as] 1.7e-12 1e-16] [lrange [dict get $devices xc] 0 2] [merge_param [dict get $devices xc] m]
} -result {{xc xd} {out vdd vss vss sg13_hv_nmos} 3 ok ok {vdd vss cap_cmim} 2}

test merge-fingers-15 {a count of copies that differs from the schematic's m fails} -body {
    merge::main [merge_case merge_fingers_copies.spice] [merge_case merge_fingers_copies_wrong_m.spice] bank
} -returnCodes error -result {merge: xd has 3 copies drawn and m=4 in the schematic}

test merge-fingers-16 {an instance drawn in parts NAME_K is one device of all their fingers, a shorted dummy goes} -body {
    set devices [merge_devices [merge::main [merge_case merge_fingers_parts.spice] [merge_case merge_fingers_parts_schematic.spice] half]]
    set xp [dict get $devices xp]
    list [dict keys $devices] [lrange $xp 0 4] [near [merge_param $xp w] 40e-6 1e-9] [merge_param $xp ng] \
        [near [merge_param $xp ad] 13.6e-12 1e-16] [near [merge_param $xp as] 7.6e-12 1e-16]
} -result {xp {out in vss vss sg13_hv_nmos} ok 4 ok ok}
