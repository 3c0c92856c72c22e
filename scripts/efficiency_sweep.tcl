# Writes a copy of the ripple bench that also prints efficiency_pct, and a configuration that runs it.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh efficiency_sweep.tcl FOLDER LEVELS (envelope levels in V, commas between them)"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv folder levels
set levels [split $levels ,]
foreach level $levels {
    if {![string is double -strict $level]} {
        puts stderr "efficiency_sweep: '$level' is not an envelope level"
        exit 2
    }
}
file mkdir $folder

# DECK
# The copy keeps every line of the ripple bench, so it prints the same figures. Its
# includes point back into benches/, because signoff reads them next to the deck.
set stream [open [file join $root benches ripple.sp] r]
set lines [split [string trimright [read $stream]] "\n"]
close $stream
if {[string tolower [lindex $lines end]] ne ".end"} {
    puts stderr "efficiency_sweep: benches/ripple.sp does not close with .end"
    exit 1
}

set deck [list "babtrack efficiency at a steady envelope, from the ripple bench"]
foreach line [lrange $lines 1 end-1] {
    if {[regexp -nocase {^\.include\s+(\S+)$} $line -> name]} {
        set line ".include [file normalize [file join $root benches $name]]"
    }
    lappend deck $line
}

# EFFICIENCY
# Over the three switching periods of the ripple figures, so that no partial period
# is counted. The supply currents are saved here only, to keep the ripple bench lean.
lappend deck \
    ".save v(pvdd) i(vavdd) i(vpvdd)" \
    ".control" \
    "let load_power = v(out) * i(vload)" \
    "let supply_power = -v(avdd) * i(vavdd) - v(pvdd) * i(vpvdd)" \
    "meas tran p_load avg load_power from=first_edge to=last_edge" \
    "meas tran p_supply avg supply_power from=first_edge to=last_edge" \
    "let efficiency_pct = 100 * p_load / p_supply" \
    "print efficiency_pct" \
    ".endc" \
    ".end"

set path [file join $folder efficiency.sp]
set stream [open $path w]
puts $stream [join $deck "\n"]
close $stream

# CONFIGURATION
# The ripple bench's own entry and rows stay as they are, so the copy runs as a
# bench of its own with one stretch row, which gates nothing.
set stream [open [file join $folder efficiency.toml] w]
puts $stream "include = \"signoff/babtrack.toml\"

\[\[bench\]\]
name = \"efficiency_sweep\"
deck = \"$path\"
as_printed = \[\"settle_mv\", \"fall_body_ns\", \"body_ns\", \"through_ma\"\]

\[\[spec\]\]
name = \"efficiency_steady\"
figure = \"efficiency_sweep.efficiency_pct\"
min = 0
unit = \"%\"
stretch = true
corners = \[\"tt\"\]
reason = \"datasheet sweep, outside CI\"
at = {venv = \[[join $levels {, }]\]}
about = \"load power over the power of both supplies at a steady envelope, three switching periods\""
close $stream
