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
    if {$layer eq "via1"} {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    }
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$layer eq "via2"} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# CELL
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
load current_comparator
box 0 0 0 0

# DEVICES
# name type finger_width length fingers drain gate source bulk
set nmosRow {
    dummy_n1 n 10 2 1 vss vss vss vss
    xbn0 n 5 2 1 vbn vbn vss vss
    xhn n 10 2 4 hn vbn vss vss
    dummy_n2 n 10 2 1 vss vss vss vss
    xhns n 10 0.5 1 isense pwm hn vss
    xin n 3 0.6 1 vx isense vss vss
    xfn n 10 0.5 4 avdd vx isense vss
    xb1n n 2 0.45 1 vy vx vss vss
    xb2n n 4 0.45 2 pwm vy vss vss
    xfpen n 10 0.45 2 fp_drain en vss vss
    xsbv n 2 0.45 1 vbn en_b vss vss
}
set pmosRow {
    dummy_p1 p 10 2 1 avdd avdd avdd avdd
    xbp0 p 10 2 2 ib_cmp ib_cmp avdd avdd
    xbp1 p 10 2 2 vbn ib_cmp avdd avdd
    xhp p 10 2 16 hp ib_cmp avdd avdd
    dummy_p2 p 10 2 1 avdd avdd avdd avdd
    xip p 4.5 0.5 1 vx isense avdd avdd
    xb1p p 5 0.4 1 vy vx avdd avdd
    xb2p p 10 0.4 2 pwm vy avdd avdd
    xhps p 10 0.5 2 isense pwm hp hp
    xfp p 10 0.5 6 fp_drain vx isense isense
    xsbi p 2 0.4 1 isense en avdd avdd
}

# CHANNEL
# One metal2 track a net between the rows, bottom up. The input sits between
# the supplies, away from vx, whose coupling to it the inverter multiplies. The
# standby nets take the bottom tracks, which only the devices at the right end of
# the PMOS row reach from above, past the end of the NMOS row.
set trackNets {en_b en fp_drain hn vbn vss isense avdd vx vy pwm hp ib_cmp}
set channelBottom 12.6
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
set wellGap 3.6

# DEVICE ROWS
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
        conn_gates 1 viasrc 0 viadrn 0 viagate 100
    return [list [expr {$x + $halfX}] [expr {$y0 + $halfY}] $halfX $halfY $pitch]
}

# A stub that lands within 0.6 um of another on the same track shares its via,
# because two cuts that close break the via2 spacing (V2.b).
proc landing {net x} {
    global trackY trackX
    set y $trackY($net)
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

# Straps on metal2 within the slot, stubs on metal3 to the channel
proc wire {kind geometry slotLeft slotRight width fingers nets} {
    global trackY trackX
    lassign $geometry cx cy halfX halfY pitch
    lassign $nets drain gate source bulk
    set toward [expr {$kind eq "n" ? 1 : -1}]
    set drainY [expr {$cy + $toward * max($width / 4.0, 0.5)}]
    set sourceY [expr {$cy - $toward * max($width / 4.0, 0.5)}]
    set gateY [expr {$cy + $toward * ($width / 2.0 + 0.22)}]
    set farGateY [expr {$cy - $toward * ($width / 2.0 + 0.22)}]
    set first [expr {$cx - $fingers * $pitch / 2.0}]

    # stub places across the slot, the own bulk at the left of the ring
    # A supply stub goes between the other two, so it shields them from each other.
    set terminals [list $drain $drainY $source $sourceY $gate $gateY]
    if {$drain in {avdd vss}} {
        set terminals [list $source $sourceY $drain $drainY $gate $gateY]
    }
    set stubLeft [expr {$slotLeft + 0.4}]
    if {$bulk ne "avdd" && $bulk ne "vss"} {
        set bulkX [expr {$cx - $halfX + 0.5}]
        set stubLeft [expr {$bulkX + 0.8}]
    }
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
    foreach y [list $gateY $farGateY] {
        if {$y == $gateY} {
            rect metal2 $strapLeft [expr {$y - 0.2}] $strapRight [expr {$y + 0.2}]
        } else {
            set low [expr {$first + $pitch / 2.0 - 0.3}]
            set high [expr {$first + ($fingers - 0.5) * $pitch + 0.3}]
            rect metal2 $low [expr {$y - 0.145}] $high [expr {$y + 0.145}]
        }
    }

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
        set ends [list $drainY $sourceY $gateY]
        set all [concat $ends $trackY($drain)]
        rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
        foreach y $ends {
            via via2 $x $y
        }
        landing $drain $x
    } else {
        foreach x $stubX {net y} $terminals {
            set top $trackY($net)
            rect metal3 [expr {$x - 0.15}] [expr {min($y, $top) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $top) + 0.2}]
            via via2 $x $y
            landing $net $x
        }
    }

    # own bulk from the ring on the channel side
    if {$bulk ne "avdd" && $bulk ne "vss"} {
        set ring [expr {$cy - $halfY}]
        rect metal1 [expr {$bulkX - 0.2}] [expr {$ring - 0.62}] [expr {$bulkX + 0.2}] [expr {$ring + 0.08}]
        via via1 $bulkX [expr {$ring - 0.39}]
        via via2 $bulkX [expr {$ring - 0.39}]
        set top $trackY($bulk)
        rect metal3 [expr {$bulkX - 0.15}] [expr {$top - 0.2}] [expr {$bulkX + 0.15}] [expr {$ring - 0.19}]
        landing $bulk $bulkX
    }
}

proc row {devices start} {
    global gap wellGap
    set x $start
    set placed {}
    foreach {name kind width length fingers drain gate source bulk} $devices {
        set space [expr {$bulk eq "avdd" || $bulk eq "vss" ? $gap : $wellGap}]
        set x [expr {$x + $space / 2.0}]
        set geometry [place $name $kind $width $length $fingers $x]
        set halfX [lindex $geometry 2]
        set slotLeft [expr {$x - $space / 2.0}]
        set slotRight [expr {$x + 2 * $halfX + $space / 2.0}]
        wire $kind $geometry $slotLeft $slotRight $width $fingers [list $drain $gate $source $bulk]
        lappend placed [list $name $bulk [expr {$x - $space / 2.0}] $slotRight $geometry]
        set x $slotRight
    }
    return $placed
}

set nmosPlaced [row $nmosRow 3.0]
set pmosPlaced [row $pmosRow 3.0]

# RAILS
# The rails stay 0.42 um off the rings and reach them through short links, because a
# wide rail along the gate contacts breaks the wide-metal spacing (M1.e).
proc links {placed ringY railY} {
    foreach item $placed {
        lassign $item name bulk slotLeft slotRight geometry
        lassign $geometry cx cy halfX
        if {$bulk eq "avdd" || $bulk eq "vss"} {
            foreach x [list [expr {$cx - $halfX + 0.4}] [expr {$cx + $halfX - 0.4}]] {
                rect metal1 [expr {$x - 0.15}] [expr {min($ringY, $railY)}] [expr {$x + 0.15}] [expr {max($ringY, $railY)}]
            }
        }
    }
}
rect metal1 0.4 -1.1 [lindex $nmosPlaced end 3] -0.5
links $nmosPlaced 0.0 -0.5
set avddEnd 0.0
foreach item $pmosPlaced {
    if {[lindex $item 1] eq "avdd"} {
        set avddEnd [lindex $item 3]
    }
}
rect metal1 1.4 [expr {$pmosTop + 0.5}] [expr {$avddEnd - 0.8}] [expr {$pmosTop + 1.1}]
links $pmosPlaced $pmosTop [expr {$pmosTop + 0.5}]

# TRACKS
# Each track runs only between its own stubs, and the ports' tracks on to the labels
lappend trackX(vss) 0.8
lappend trackX(avdd) 1.8
foreach net {isense pwm ib_cmp en en_b} {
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
foreach net {isense pwm ib_cmp en en_b avdd vss} {
    set y $trackY($net)
    set x $trackLeft($net)
    box [g [expr {$x + 0.05}]]um [g [expr {$y - 0.15}]]um [g [expr {$x + 0.35}]]um [g [expr {$y + 0.15}]]um
    label $net c metal2
    findlabel $net
    port make $number
    incr number
}

select top cell
puts "current_comparator [box values]"
gds write current_comparator
quit -noprompt
