# Hierarchical extraction of one drawn cell, for scripts/merge_fingers.tcl.
# Run by make from build/merged/CELL with CELL set, after make has written
# build/layout/CELL.gds. Each generated device stays a subcell, so its fingers
# can be told apart from its neighbours'. The settings are those of a flat LVS
# extraction: no resistance, every capacitance (cthresh 0), ports by label.
crashbackups stop
drc off
set cell $env(CELL)
set gds [file normalize ../../layout/$cell.gds]
if {[catch {
    if {![file exists $gds]} {error "no $gds"}
    gds read $gds
    if {[cellname list exists $cell] eq 0} {error "$cell is not in $gds"}
    load $cell
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy on
    ext2spice cthresh 0
    ext2spice -o $cell.spice
} problem]} {
    puts stderr "extract: $problem"
    exit 1
}
puts "extract: wrote $cell.spice"
quit -noprompt
