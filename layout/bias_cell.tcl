# HELPERS
# Coordinates are in microns, rounded to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Vias are painted after all wires, so no later wire can cover a cut.
set vias {}
proc via {layer x y} {
    global vias
    lappend vias [list $layer $x $y]
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
    foreach metal $metals half [expr {$layer eq "via1" ? {0.18 0.2} : {0.2 0.2}}] {
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# CELL
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
load bias_cell
box 0 0 0 0

# DEVICES
# name type finger_width length fingers drain gate source bulk
# The 1:4 pair sits in the middle of the NMOS row with xmn2 split round xmn1, and
# the three outputs follow with xmn1's own finger, all between dummies.
set nmosRow {
    xenn n 4 0.45 1 en_b en vss vss
    xonn n 1 0.45 1 en_on en_b vss vss
    xsbn n 1 0.45 1 vbn en_b vss vss
    xsx n 2 0.45 1 sx en_on vbn vss
    xsn1 n 1 1 1 vbp st sx vss
    xsn2 n 2 1 1 st vbn vss vss
    dummy_n1 n 4 2 1 vss vss vss vss
    xmn2_1 n 4 2 2 vbp vbn ns vss
    xmn1 n 4 2 1 vbn vbn vss vss
    xmn2_2 n 4 2 2 vbp vbn ns vss
    xoa n 4 2 1 ib_amp vbn vss vss
    xos n 4 2 1 ib_smp vbn vss vss
    xoc n 4 2 1 ib_cmp vbn vss vss
    dummy_n2 n 4 2 1 vss vss vss vss
}
set pmosRow {
    xenp p 10 0.4 1 en_b en avdd avdd
    xonp p 2 0.4 1 en_on en_b avdd avdd
    xsp p 0.3 10 1 st vbn vbp avdd
    dummy_p1 p 8 2 1 avdd avdd avdd avdd
    xmp1 p 8 2 1 vbn vbp avdd avdd
    xmp2 p 8 2 1 vbp vbp avdd avdd
    dummy_p2 p 8 2 1 avdd avdd avdd avdd
    xsbp p 1 0.4 1 vbp en_on avdd avdd
    xsba p 1 0.4 1 ib_amp en_on avdd avdd
    xsbs p 1 0.4 1 ib_smp en_on avdd avdd
    xsbc p 1 0.4 1 ib_cmp en_on avdd avdd
}

# CHANNEL
# One metal2 track a net between the rows, bottom up
set trackNets {vss sx ns en en_b st vbn vbp en_on ib_amp ib_smp ib_cmp avdd}
set widest 0.0
foreach {name kind width length fingers drain gate source bulk} $nmosRow {
    set widest [expr {max($widest, $width)}]
}
set channelBottom [expr {$widest + 2.6}]
set trackPitch 0.9
set trackWidth 0.4
set index 0
foreach net $trackNets {
    set trackY($net) [expr {$channelBottom + $index * $trackPitch}]
    incr index
}
set nmosBase 0.0
set pmosTop [expr {$channelBottom + $index * $trackPitch + 13.2}]
set gap 2.4

# DEVICE ROWS
# Devices narrower than 2 um have one finger and no room for two straps across
# it, so each of their two diffusion columns takes its own stub to the channel.
proc narrow {width fingers} {
    return [expr {$width < 2.0 && $fingers == 1}]
}

proc place {name kind width length fingers x} {
    global nmosBase pmosTop
    set pitch [expr {$length + 0.38}]
    set halfX [expr {$fingers * $pitch / 2.0 + 0.51}]
    set halfY [expr {$width / 2.0 + 0.59}]
    if {$kind eq "n"} {
        set y0 $nmosBase
        set type sg13g2::sg13_hv_nmos
    } else {
        set y0 [expr {$pmosTop - 2 * $halfY}]
        set type sg13g2::sg13_hv_pmos
    }
    box [g $x]um [g $y0]um [g $x]um [g $y0]um
    magic::gencell $type $name w $width l $length nf $fingers guard 1 topc 1 botc 1 \
        conn_gates 1 viasrc 0 viadrn 0 viagate [expr {$width < 0.5 ? 0 : 100}]
    return [list [expr {$x + $halfX}] [expr {$y0 + $halfY}] $halfX $halfY $pitch]
}

# A stub that lands within 0.6 um of another on the same track shares its via,
# because two cuts that close break the via2 spacing (V2.b).
proc landing {net x} {
    global trackY trackX stubLayer
    set y $trackY($net)
    if {$stubLayer eq "metal4"} {
        via via3 $x $y
        lappend ::pads [list $net $x $y]
    }
    if {[info exists trackX($net)]} {
        foreach other $trackX($net) {
            if {abs($other - $x) < 0.6} {
                rect metal3 [expr {min($x, $other) - 0.15}] [expr {$y - 0.2}] [expr {max($x, $other) + 0.15}] [expr {$y + 0.2}]
                return
            }
        }
    }
    via via2 $x $y
    lappend trackX($net) $x
}

# NMOS stubs run up on metal3 and PMOS stubs down on metal4, so the two rows'
# stubs can cross. Only the metal3 pads under the PMOS landings can meet an NMOS
# stub, and the check below looks for that.
set stubs {}
set pads {}
set stubLayer metal3
proc stub {net x y} {
    global trackY stubs stubLayer
    set top $trackY($net)
    if {$stubLayer eq "metal3"} {
        lappend stubs [list $net $x [expr {min($y, $top)}] [expr {max($y, $top)}]]
    }
    rect $stubLayer [expr {$x - 0.15}] [expr {min($y, $top) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $top) + 0.2}]
    via via2 $x $y
    if {$stubLayer eq "metal4"} {
        via via3 $x $y
    }
    landing $net $x
}

# Straps on metal2 within the slot, stubs on metal3 or metal4 to the channel
proc wire {kind geometry slotLeft slotRight width fingers nets} {
    global trackY
    lassign $geometry cx cy halfX halfY pitch
    lassign $nets drain gate source bulk
    set toward [expr {$kind eq "n" ? 1 : -1}]
    set gateY [expr {$cy + $toward * ($width / 2.0 + 0.22)}]
    set first [expr {$cx - $fingers * $pitch / 2.0}]

    # The gate rows of a device under 0.5 um run over its columns, so the columns
    # take bare cuts and the gate is taken down from its middle.
    if {$width < 0.5} {
        foreach net [list $drain $source] x [list $first [expr {$first + $pitch}]] {
            lappend ::vias [list via1 $x $cy]
            rect metal1 [expr {$x - 0.21}] [expr {$cy - 0.11}] [expr {$x + 0.21}] [expr {$cy + 0.11}]
            stub $net $x $cy
        }
        lappend ::vias [list via1 $cx $gateY]
        rect metal1 [expr {$cx - 0.145}] [expr {$gateY - 0.105}] [expr {$cx + 0.145}] [expr {$gateY + 0.105}]
        stub $gate $cx $gateY
        return
    }

    # narrow device: a stub from each column, the gate strap out to the slot
    if {[narrow $width $fingers]} {
        set columnY [expr {$cy - $toward * max(0.0, 0.45 - $width / 2.0)}]
        set gateX [expr {$slotRight - 0.6}]
        set farGateY [expr {$cy - $toward * ($width / 2.0 + 0.22)}]
        rect metal2 [expr {$first + $pitch / 2.0 - 0.3}] [expr {$gateY - 0.2}] [expr {$gateX + 0.3}] [expr {$gateY + 0.2}]
        rect metal2 [expr {$first + $pitch / 2.0 - 0.3}] [expr {$farGateY - 0.145}] [expr {$first + $pitch / 2.0 + 0.3}] [expr {$farGateY + 0.145}]
        foreach net [list $drain $source] x [list $first [expr {$first + $pitch}]] {
            via via1 $x $columnY
            stub $net $x $columnY
        }
        stub $gate $gateX $gateY
        return
    }

    set drainY [expr {$cy + $toward * max($width / 4.0, 0.5)}]
    set sourceY [expr {$cy - $toward * max($width / 4.0, 0.5)}]
    set farGateY [expr {$cy - $toward * ($width / 2.0 + 0.22)}]

    # stub places across the slot
    # A supply stub goes between the other two, so it shields them from each other.
    set terminals [list $drain $drainY $source $sourceY $gate $gateY]
    if {$drain in {avdd vss}} {
        set terminals [list $source $sourceY $drain $drainY $gate $gateY]
    }
    set stubLeft [expr {$slotLeft + 0.4}]
    set count 3
    if {$drain eq $gate && $gate eq $source} {
        set count 1
    }
    set step [expr {($slotRight - 0.4 - $stubLeft) / $count}]
    set stubX {}
    for {set k 0} {$k < $count} {incr k} {
        lappend stubX [g [expr {$stubLeft + ($k + 0.5) * $step}]]
    }
    set strapLeft [expr {min($first - 0.2, [lindex $stubX 0] - 0.3)}]
    set strapRight [expr {max($first + $fingers * $pitch + 0.2, [lindex $stubX end] + 0.3)}]

    # gate rows
    rect metal2 $strapLeft [expr {$gateY - 0.2}] $strapRight [expr {$gateY + 0.2}]
    set low [expr {$first + $pitch / 2.0 - 0.3}]
    set high [expr {$first + ($fingers - 0.5) * $pitch + 0.3}]
    rect metal2 $low [expr {$farGateY - 0.145}] $high [expr {$farGateY + 0.145}]

    # drain and source straps
    rect metal2 $strapLeft [expr {$drainY - 0.2}] $strapRight [expr {$drainY + 0.2}]
    rect metal2 $strapLeft [expr {$sourceY - 0.2}] $strapRight [expr {$sourceY + 0.2}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$first + $i * $pitch}]
        via via1 $x [expr {$i % 2 == 0 ? $drainY : $sourceY}]
    }

    # stubs
    if {$count == 1} {
        set x [lindex $stubX 0]
        foreach y [list $drainY $gateY] {
            via via2 $x $y
            if {$kind eq "p"} {
                via via3 $x $y
            }
        }
        stub $drain $x $sourceY
    } else {
        foreach x $stubX {net y} $terminals {
            stub $net $x $y
        }
    }
}

proc row {devices start} {
    global gap stubLayer
    set x $start
    set placed {}
    foreach {name kind width length fingers drain gate source bulk} $devices {
        set x [expr {$x + $gap / 2.0}]
        set stubLayer [expr {$kind eq "n" ? "metal3" : "metal4"}]
        set geometry [place $name $kind $width $length $fingers $x]
        set halfX [lindex $geometry 2]
        set slotLeft [expr {$x - $gap / 2.0}]
        set slotRight [expr {$x + 2 * $halfX + $gap / 2.0}]
        wire $kind $geometry $slotLeft $slotRight $width $fingers [list $drain $gate $source $bulk]
        lappend placed [list $name $bulk $slotLeft $slotRight $geometry]
        set x $slotRight
    }
    return $placed
}

set nmosPlaced [row $nmosRow 3.7]
set pmosPlaced [row $pmosRow 3.0]

# crossing check
foreach pad $pads {
    lassign $pad net x y
    foreach item $stubs {
        lassign $item otherNet otherX low high
        if {$net ne $otherNet && abs($x - $otherX) < 0.56 && $y > $low - 0.61 && $y < $high + 0.61} {
            error "the landing of $net at $x meets the stub of $otherNet"
        }
    }
}
set nmosEnd [lindex $nmosPlaced end 3]
set pmosEnd [lindex $pmosPlaced end 3]

# RESISTOR
# xres stands at the right edge between two dummies of its own size, each in its
# own ring. The dummies have both ends on their ring, and xres its lower end.
set resistorLength 36.5
set resistorPitch 3.34
set resistorLeft [expr {max($nmosEnd, $pmosEnd) + 0.6}]
set ringHalf [expr {$resistorLength / 2.0 + 0.99}]
set contactHalf [expr {$resistorLength / 2.0 + 0.28}]
set resistorY $ringHalf
set resistors {}
set stubLayer metal3
foreach name {dummy_r1 xres dummy_r2} {
    set left [expr {$resistorLeft + [llength $resistors] * $resistorPitch}]
    box [g [expr {$left + 0.46}]]um [g [expr {$resistorY - $ringHalf}]]um [g [expr {$left + 0.46}]]um [g [expr {$resistorY - $ringHalf}]]um
    magic::gencell sg13g2::rppd $name w 1 l $resistorLength bar 0
    set cx [expr {$left + 1.52}]
    set ends [list [expr {$resistorY - $contactHalf}]]
    if {$name ne "xres"} {
        lappend ends [expr {$resistorY + $contactHalf}]
    } else {
        stub ns $cx [expr {$resistorY + $contactHalf}]
    }
    foreach y $ends {
        set ring [expr {$y < $resistorY ? $resistorY - $ringHalf : $resistorY + $ringHalf}]
        rect metal1 [expr {$cx - 0.15}] [expr {min($y, $ring)}] [expr {$cx + 0.15}] [expr {max($y, $ring)}]
    }
    lappend resistors [list $name $left [expr {$resistorY - $ringHalf}]]
}
set cellRight [expr {$resistorLeft + 3 * $resistorPitch}]

# RAILS
# The rails stay 0.42 um off the rings and reach them through short links, because a
# wide rail along the gate contacts breaks the wide-metal spacing (M1.e).
proc links {placed ringY railY} {
    foreach item $placed {
        lassign $item name bulk slotLeft slotRight geometry
        lassign $geometry cx cy halfX
        foreach x [list [expr {$cx - $halfX + 0.4}] [expr {$cx + $halfX - 0.4}]] {
            rect metal1 [expr {$x - 0.15}] [expr {min($ringY, $railY)}] [expr {$x + 0.15}] [expr {max($ringY, $railY)}]
        }
    }
}
rect metal1 0.4 -1.1 [expr {$cellRight - 0.3}] -0.5
links $nmosPlaced 0.0 -0.5
foreach item $resistors {
    lassign $item name left ringBottom
    set x [expr {$left + 1.52}]
    rect metal1 [expr {$x - 0.15}] -0.5 [expr {$x + 0.15}] $ringBottom
}
rect metal1 1.4 [expr {$pmosTop + 0.5}] [expr {$pmosEnd - 0.8}] [expr {$pmosTop + 1.1}]
links $pmosPlaced $pmosTop [expr {$pmosTop + 0.5}]

# TRACKS
# Each track runs only between its own stubs, and the ports' tracks on to the labels
lappend trackX(vss) 0.8
lappend trackX(avdd) 1.8
foreach net {en en_b ib_amp ib_smp ib_cmp} {
    lappend trackX($net) 0.45
}
foreach net $trackNets {
    set y $trackY($net)
    set low [expr {[tcl::mathfunc::min {*}$trackX($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$trackX($net)] + 0.3}]
    set trackLeft($net) $low
    rect metal2 $low [expr {$y - $trackWidth / 2.0}] $high [expr {$y + $trackWidth / 2.0}]
}

# rail to track links
rect metal3 0.65 -1.0 0.95 [expr {$trackY(vss) + 0.2}]
via via1 0.8 -0.8
via via2 0.8 -0.8
via via2 0.8 $trackY(vss)
rect metal3 1.65 [expr {$trackY(avdd) - 0.2}] 1.95 [expr {$pmosTop + 1.0}]
via via1 1.8 [expr {$pmosTop + 0.8}]
via via2 1.8 [expr {$pmosTop + 0.8}]
via via2 1.8 $trackY(avdd)

foreach item $vias {
    lassign $item layer x y
    rect $layer [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
}

# PORTS
set number 1
foreach net {en en_b ib_amp ib_smp ib_cmp avdd vss} {
    set y $trackY($net)
    set x $trackLeft($net)
    box [g [expr {$x + 0.05}]]um [g [expr {$y - 0.15}]]um [g [expr {$x + 0.35}]]um [g [expr {$y + 0.15}]]um
    label $net c metal2
    findlabel $net
    port make $number
    incr number
}

select top cell
puts "bias_cell [box values]"
gds write bias_cell

# EXTBLOCK
# Magic leaves EXTBlock (111/0) out of its GDS, and without it the kit's LVS
# sees no rppd. It is added over each resistor's poly, grown by 0.18 um as the
# kit's own output rule does.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import klayout.db as db
layout = db.Layout()
layout.read("bias_cell.gds")
poly = layout.layer(5, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        area = db.Region(cell.shapes(poly)).bbox()
        cell.shapes(block).insert(area.enlarged(180, 180))
layout.write("bias_cell.gds")
}
quit -noprompt
