units microns
foreach old [glob -nocomplain *.mag] {file delete $old}
cellname rename (UNNAMED) current_sampler

# FLOOR PLAN
# PMOS above and NMOS below a channel in which every net has one horizontal
# metal3 track. Drains, gates and bulks other than the supply reach their track
# on one straight strap each: metal2 down from the PMOS row, metal4 up from the
# NMOS row, so straps of the two rows never meet. Sources on avdd and vss stay
# in their row. A metal2 band covers the far part of every finger in the row
# and takes each such source strip through a via1 column along the strip, and
# each tap ring through a via1 row on its far side. Beyond the rings the band
# carries metal3 and metal4 as well (the spine). A replica's sources have an
# island of their own in the band, which is its Kelvin pin. The PMOS row's
# lower tap rings are centred on y = 0.
set channel_top -3.6
set channel_bottom -22.6  ;# upper tap rings of the NMOS row at channel_bottom - 1
set band_edge 0.66        ;# band's edge from the fingers' channel-side end
set long_edge 1.6         ;# the same past a via1 column of signal current
set spine_height 3.5

# Nets of signal current get wide tracks at the channel's edges, next to the
# row that holds their pins, from the edge inwards, so that their straps are
# short and those of the NMOS row reach them on metal2 alone. Their strips leave
# through a via1 column over the last micron of the strip.
set signal {dp dn an1 an2 ap1 ap2}
set top_tracks {ap1 ap2 dp}
set bottom_tracks {an1 an2 dn}
set kelvin {kelvin_p kelvin_n}

# DEVICES
# Each row is filled from the left. mos: name, finger width and length (um),
# fingers, net of the even strips (both ends), gate, net of the odd strips,
# bulk. The PMOS row takes its well from the bulk. "under A B" shifts the rest
# of the NMOS row until B is centred under A, so that the replica's current
# crosses the channel straight to its cascode. Each fold mirror has its output
# cascode in the middle and its input cascode in two halves at its ends, so
# that both sides reach their cascodes over the same length of track.
set top_row {
    cap xccn    28      gn zn
    cap xccp1   27      gp zp
    cap xccp2   27      gp zp

    mos xbp0    10 2   4  ib_smp ib_smp avdd avdd
    mos xbp1    10 2   4  vbn    ib_smp avdd avdd
    mos xbp2    10 2   2  vcn    ib_smp avdd avdd
    mos xbp3    2  2.4 1  vcp    vcp    avdd avdd
    mos xqpt    10 2   12 qsp    ib_smp avdd avdd
    mos xrpt    10 2   12 rsp    ib_smp avdd avdd

    mos xrpl1   10 0.5 1  rpl    rpl    avdd avdd
    mos xrpl2   10 0.5 1  gp     rpl    avdd avdd
    mos xrp2    10 1   2  rnl2   out    rsp  rsp
    mos xrp1    10 1   2  rnl1   dn     rsp  rsp

    mos xcp1_1  10 0.5 20 dn     vcp    ap1  ap1
    mos xdmp1   10 0.8 1  avdd   avdd   avdd avdd
    mos xmp1a   10 0.8 4  ap1    gp     avdd avdd
    mos xmp1b   10 0.8 4  ap1    gp     avdd avdd
    mos xmp2a   10 0.8 4  ap2    gpo    avdd avdd
    mos xmp1c   10 0.8 4  ap1    gp     avdd avdd
    mos xmp1d   10 0.8 4  ap1    gp     avdd avdd
    mos xmp1e   10 0.8 4  ap1    gp     avdd avdd
    mos xmp1f   10 0.8 4  ap1    gp     avdd avdd
    mos xmp2b   10 0.8 4  ap2    gpo    avdd avdd
    mos xmp1g   10 0.8 4  ap1    gp     avdd avdd
    mos xmp1h   10 0.8 4  ap1    gp     avdd avdd
    mos xcp2    10 0.5 10 isense vcp    ap2  ap2
    mos xmp1i   10 0.8 4  ap1    gp     avdd avdd
    mos xmp1j   10 0.8 4  ap1    gp     avdd avdd
    mos xmp2c   10 0.8 4  ap2    gpo    avdd avdd
    mos xmp1k   10 0.8 4  ap1    gp     avdd avdd
    mos xmp1l   10 0.8 4  ap1    gp     avdd avdd
    mos xmp1m   10 0.8 4  ap1    gp     avdd avdd
    mos xmp1n   10 0.8 4  ap1    gp     avdd avdd
    mos xmp2d   10 0.8 4  ap2    gpo    avdd avdd
    mos xmp1o   10 0.8 4  ap1    gp     avdd avdd
    mos xmp1p   10 0.8 4  ap1    gp     avdd avdd
    mos xdmp2   10 0.8 1  avdd   avdd   avdd avdd
    mos xcp1_2  10 0.5 20 dn     vcp    ap1  ap1

    mos xqpl1   10 0.5 1  qpl1   qpl1   avdd avdd
    mos xqpl1m  10 0.5 1  gn     qpl1   avdd avdd
    mos xqpl2   10 0.5 1  qpl2   qpl2   avdd avdd
    mos xqpl2m  10 0.5 1  qnl1   qpl2   avdd avdd
    mos xqp2    10 1   2  gn     out    qsp  qsp
    mos xqp1    10 1   2  qnl1   dp     qsp  qsp

    mos xfloorp 10 2   8  dp     ib_smp avdd avdd
    mos xdrp1   10 0.5 1  avdd   avdd   avdd avdd
    mos xrepp   10 0.5 3  dp     pgate  kelvin_p avdd
    mos xdrp2   10 0.5 1  avdd   avdd   avdd avdd
}

# The NMOS replica's sources take the even strips, the outer ones included, so
# that its two end strips carry one finger each.
set bottom_row {
    mos xbn1    10 2   1  vbn    vbn    vss  vss
    mos xbn3    5  2   1  vcp    vbn    vss  vss
    mos xbn2    1  4   1  vcn    vcn    vss  vss
    mos xqnt    10 2   3  qsn    vbn    vss  vss
    mos xrnt    10 2   3  rsn    vbn    vss  vss

    mos xrnl1   4  0.5 1  rnl1   rnl1   vss  vss
    mos xrnl1m  4  0.5 1  gp     rnl1   vss  vss
    mos xrnl2   4  0.5 1  rnl2   rnl2   vss  vss
    mos xrnl2m  4  0.5 1  rpl    rnl2   vss  vss
    mos xrn2    10 1   1  gp     out    rsn  vss
    mos xrn1    10 1   1  rpl    dn     rsn  vss

    under xcp1_1 xrepn
    mos xdrn1   10 0.5 1  vss    vss    vss  vss
    mos xrepn   10 0.5 12 kelvin_n ngate dn  vss
    mos xdrn2   10 0.5 1  vss    vss    vss  vss
    mos xfloorn 10 2   8  dn     vbn    vss  vss

    mos xcn1_1  10 0.5 2  dp     vcn    an1  vss
    mos xdmn1   10 1.8 1  vss    vss    vss  vss
    mos xmn1a   10 1.8 9  an1    gn     vss  vss
    mos xmn2a   10 1.8 9  an2    gno    vss  vss
    mos xcn2    10 0.5 4  isense vcn    an2  vss
    mos xmn2b   10 1.8 9  an2    gno    vss  vss
    mos xmn1b   10 1.8 9  an1    gn     vss  vss
    mos xdmn2   10 1.8 1  vss    vss    vss  vss
    mos xcn1_2  10 0.5 2  dp     vcn    an1  vss

    mos xqnl1   4  0.5 1  qnl1   qnl1   vss  vss
    mos xqnl2   4  0.5 1  gn     qnl1   vss  vss
    mos xqn2    10 1   1  qpl2   out    qsn  vss
    mos xqn1    10 1   1  qpl1   dp     qsn  vss
    res xrzp    1  1      zp dn
    res xrzn    1  1      zn dp
    res xrfp    0.5 9.6   gp gpo
    res xrfn    0.5 4.6   gn gno
}

# Supply labels in the middle of each fold mirror
set supply_label [dict create avdd {xmp2b xmp2c} vss {xmn2a xmn2b}]

# GEOMETRY
proc snap {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias are painted after all wires, so no later wire covers them
set cuts {}
proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

array set pins {}
proc pin {net x start layer width} {
    global pins
    lappend pins($net) [list $x $start $layer $width]
}

proc kind_of {row} {return [expr {$row eq "top" ? "pmos" : "nmos"}]}
proc supply_of {row} {return [expr {$row eq "top" ? "avdd" : "vss"}]}
proc margin_of {row} {return [expr {$row eq "top" ? 0.77 : 0.46}]}

proc item_width {row item} {
    lassign $item type name a b c
    switch $type {
        mos {return [expr {2.0 * ($c * ($b + 0.38) / 2.0 + 0.51 + [margin_of $row])}]}
        res {return [expr {$a + 2.04}]}
        cap {return [expr {$a + 1.2}]}
    }
}

# Wells of one net may touch; wells of different nets keep 2 um, for the 1.8 um
# of p-well that must part them.
proc well_of {row item} {
    lassign $item type
    if {$type eq "cap"} {return cap}
    if {$row eq "bottom"} {return nmos}
    return [lindex $item 8]
}

proc gap {last well} {
    if {$last eq ""} {return 0.0}
    if {$well eq "nmos" && $last eq "nmos"} {return 0.3}
    if {$well eq $last && $well ne "cap"} {return 0.0}
    return 2.0
}

# PLACEMENT
# Left edge of every item by name, filled from START
proc place {row items start} {
    global left
    set cursor $start
    set last ""
    for {set i 0} {$i < [llength $items]} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] eq "under"} {
            lassign $item - anchor target
            set trial $cursor
            set trial_last $last
            for {set j [expr {$i + 1}]} {$j < [llength $items]} {incr j} {
                set next [lindex $items $j]
                set at [expr {$trial + [gap $trial_last [well_of $row $next]]}]
                set width [item_width $row $next]
                if {[lindex $next 1] eq $target} break
                set trial [expr {$at + $width}]
                set trial_last [well_of $row $next]
            }
            set shift [expr {[centre $anchor] - $at - $width / 2.0}]
            if {$shift > 0} {set cursor [expr {$cursor + $shift}]}
            continue
        }
        set well [well_of $row $item]
        set at [expr {$cursor + [gap $last $well]}]
        dict set left [lindex $item 1] [list $at [item_width $row $item]]
        set cursor [expr {$at + [item_width $row $item]}]
        set last $well
    }
}

proc centre {name} {
    global left
    lassign [dict get $left $name] at width
    return [expr {$at + $width / 2.0}]
}

proc table {text} {
    set items {}
    foreach line [split $text \n] {
        if {[llength $line]} {lappend items $line}
    }
    return $items
}

set top_items [table $top_row]
set bottom_items [table $bottom_row]
set left [dict create]
place top $top_items 0.0
set caps_right 0.0
foreach item $top_items {
    if {[lindex $item 0] eq "cap"} {
        lassign [dict get $left [lindex $item 1]] at width
        set caps_right [expr {$at + $width}]
    }
}
place bottom $bottom_items [expr {$caps_right + 2.0}]

# Fingers of a row face the channel from the same line: its diffusion edge
proc near_edge {row} {
    global channel_bottom
    return [expr {$row eq "top" ? 0.59 : $channel_bottom - 1.59}]
}
proc side_of {row} {return [expr {$row eq "top" ? -1.0 : 1.0}]}

# BANDS
# One metal2 band a row, from the fingers' channel-side ends to the spine past
# the widest device's far ring. The islands, the resistors and the room for
# the via1 columns of signal current are cut out of it before anything else is
# drawn.
foreach {row items} [list top $top_items bottom $bottom_items] {
    set side [side_of $row]
    set near [near_edge $row]
    set widest 0.0
    set x1 ""
    foreach item $items {
        lassign $item type name w
        if {$type eq "mos"} {
            set widest [expr {max($widest, $w)}]
        }
        if {$type in {mos res}} {
            lassign [dict get $left $name] at width
            if {$x1 eq ""} {set x1 $at}
            set x2 [expr {$at + $width}]
        }
    }
    set edge [expr {$near - $side * $band_edge}]
    set spine_in [expr {$near - $side * ($widest + 1.3)}]
    set spine_out [expr {$spine_in - $side * $spine_height}]
    rect metal2 $x1 $edge $x2 $spine_out
    rect metal3 $x1 $spine_in $x2 $spine_out
    rect metal4 $x1 $spine_in $x2 $spine_out
    set inset [expr {-$side * 0.1}]
    set label [supply_of $row]
    set pair [dict get $supply_label $label]
    set label_x($label) [expr {([centre [lindex $pair 0]] + [centre [lindex $pair 1]]) / 2.0}]
    set label_y($label) [expr {($spine_in + $spine_out) / 2.0}]
    foreach {from to} [list [expr {$x1 + 0.1}] [expr {$label_x($label) - 0.4}] \
            [expr {$label_x($label) + 0.4}] [expr {$x2 - 0.1}]] {
        cut via2 $from [expr {$spine_in + $inset}] $to [expr {$spine_out - $inset}]
        cut via3 $from [expr {$spine_in + $inset}] $to [expr {$spine_out - $inset}]
    }

    foreach item $items {
        lassign $item type name w l nf outer gate inner
        if {$type eq "mos" && ($outer in $kelvin || $inner in $kelvin)} {
            set cx [centre $name]
            set half [expr {$nf * ($l + 0.38) / 2.0 + 0.9}]
            box values [snap [expr {$cx - $half}]] [snap [expr {min($edge, $near - $side * ($w + 0.45))}]] \
                [snap [expr {$cx + $half}]] [snap [expr {max($edge, $near - $side * ($w + 0.45))}]]
            erase metal2
        } elseif {$type eq "mos" && ($outer in $signal || $inner in $signal)} {
            set cx [centre $name]
            set half [expr {$nf * ($l + 0.38) / 2.0 + 0.45}]
            set deep [expr {$near - $side * $long_edge}]
            box values [snap [expr {$cx - $half}]] [snap [expr {min($edge, $deep)}]] \
                [snap [expr {$cx + $half}]] [snap [expr {max($edge, $deep)}]]
            erase metal2
        }
        if {$type eq "res"} {
            lassign [dict get $left $name] at width
            set ring [expr {$l / 2.0 + 0.99}]
            box values [snap [expr {$at - 0.2}]] [snap [expr {$channel_bottom - 1.0 - 2.0 * $ring + 0.08}]] \
                [snap [expr {$at + $width + 0.2}]] [snap $edge]
            erase metal2
        }
    }
}

# TRANSISTORS
# Strap widths of one device, widened where there is room: pairs closer than
# their half widths and 0.25 um shrink, the wider one first.
proc fit {straps} {
    set straps [lsort -real -index 0 $straps]
    for {set pass 0} {$pass < 2} {incr pass} {
        for {set i 1} {$i < [llength $straps]} {incr i} {
            lassign [lindex $straps [expr {$i - 1}]] xa wa
            lassign [lindex $straps $i] xb wb
            set room [expr {$xb - $xa - 0.25}]
            if {($wa + $wb) / 2.0 <= $room} continue
            if {$wa >= $wb} {
                set wa [expr {max(0.2, 2.0 * $room - $wb)}]
            } else {
                set wb [expr {max(0.2, 2.0 * $room - $wa)}]
            }
            lset straps [expr {$i - 1}] 1 $wa
            lset straps $i 1 $wb
        }
    }
    return $straps
}

# An NMOS terminal climbs on metal2 past its ring and changes to metal4 there,
# through a metal3 pad long enough for the minimum area.
proc riser {net x start width} {
    global channel_bottom bottom_tracks
    if {$net in $bottom_tracks} {
        pin $net $x $start m2 $width
        return
    }
    set turn [expr {$channel_bottom - 0.7}]
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] $start [expr {$x + $half}] [expr {$turn + 0.37}]
    rect metal3 [expr {$x - $half}] [expr {$turn - 0.37}] [expr {$x + $half}] [expr {$turn + 0.37}]
    cut via2 [expr {$x - $half}] [expr {$turn - 0.32}] [expr {$x + $half}] [expr {$turn + 0.32}]
    cut via3 [expr {$x - $half}] [expr {$turn - 0.32}] [expr {$x + $half}] [expr {$turn + 0.32}]
    pin $net $x $turn m4 $width
}

proc terminal {row net x start width} {
    if {$row eq "top"} {
        pin $net $x $start m2 $width
    } else {
        riser $net $x $start $width
    }
}

# One generated transistor in its own tap ring (the bulk terminal), strips
# alternating between OUTER and INNER from the left, gates joined by the kit's
# bars. The generator draws no vias on the strips: every lead is drawn here.
proc mos {row name w l nf outer gate inner bulk} {
    global kelvin signal band_edge long_edge label_x label_y
    set supply [supply_of $row]
    set margin [margin_of $row]
    set side [side_of $row]
    set near [near_edge $row]
    set far [expr {$near - $side * $w}]
    set pitch [expr {$l + 0.38}]
    set ring [expr {$nf * $pitch / 2.0 + 0.51}]
    set cx [centre $name]
    set cy [expr {($near + $far) / 2.0}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    box values [snap [expr {$cx - $ring}]] [snap [expr {$cy - $w / 2.0 - 0.59}]] \
        [snap [expr {$cx - $ring}]] [snap [expr {$cy - $w / 2.0 - 0.59}]]
    magic::gencell sg13g2::sg13_hv_[kind_of $row] $name w $w l $l nf $nf guard 1 conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0

    set band $supply
    foreach net [list $outer $inner] {
        if {$net in $kelvin} {set band $net}
    }
    set island [expr {$band ne $supply}]
    set long [expr {$outer in $signal || $inner in $signal}]
    set edge [expr {$near - $side * ($island || $long ? $long_edge : $band_edge)}]
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $inner : $outer}]
    }

    # gate strap above a band strip where there is one inside the device
    set banded {}
    for {set k 1} {$k < $nf} {incr k} {
        if {[lindex $nets $k] eq $band} {lappend banded $k}
    }
    set gy [expr {$near + $side * 0.22}]
    if {[llength $banded]} {
        set gx [expr {$x0 + [lindex $banded [expr {[llength $banded] / 2}]] * $pitch}]
    } else {
        set gx [expr {$x0 + $pitch / 2.0}]
    }
    set rx [expr {$cx + $ring}]
    set ry [expr {$near + $side * 0.59}]

    # straps to the channel and their widths
    set straps {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        if {$net eq $band} continue
        set wanted [expr {$island ? 0.64 : 0.2}]
        lappend straps [list [expr {$x0 + $k * $pitch}] $wanted $net strip]
    }
    if {$gate ne $band} {lappend straps [list $gx 0.2 $gate gate]}
    if {$bulk ne $supply} {lappend straps [list $rx 0.2 $bulk bulk]}
    set straps [fit $straps]

    # gate bar on the channel side, tied to the ring in a dummy
    rect metal1 $x0 [expr {$gy - 0.105}] [expr {$x0 + $nf * $pitch}] [expr {$gy + 0.105}]
    if {$gate eq $band} {
        rect metal1 $x0 $gy [expr {$x0 + $nf * $pitch}] [expr {$near + $side * 0.67}]
    }

    # bulk to the band through a via1 row on the ring's far side, which is
    # widened outwards because the gate bar leaves no room inwards
    if {$bulk eq $supply} {
        set ring_far [expr {$far - $side * 0.51}]
        rect metal1 [expr {$cx - $ring + 0.08}] $ring_far [expr {$cx + $ring - 0.08}] [expr {$ring_far - $side * 0.3}]
        cut via1 [expr {$cx - $ring + 0.3}] [expr {$ring_far - $side * 0.05}] \
            [expr {$cx + $ring - 0.3}] [expr {$ring_far - $side * 0.25}]
    }

    # band strips: a via1 column along the strip, two wide where both
    # neighbours leave for the channel. On an island the columns run the whole
    # strip, and metal2 fingers reach them between the drains' straps.
    set top [expr {$island ? $near - $side * 0.37 : $edge}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {[lindex $nets $k] ne $band} continue
        set x [expr {$x0 + $k * $pitch}]
        set double [expr {$k > 0 && $k < $nf && [lindex $nets [expr {$k - 1}]] ne $band
            && [lindex $nets [expr {$k + 1}]] ne $band}]
        set half [expr {$double ? 0.31 : 0.1}]
        set metal [expr {$half + 0.05}]
        rect metal1 [expr {$x - $metal}] [expr {$far + $side * 0.07}] [expr {$x + $metal}] [expr {$top - $side * 0.05}]
        cut via1 [expr {$x - $half}] [expr {$far + $side * 0.08}] [expr {$x + $half}] [expr {$top - $side * 0.06}]
        if {$island} {
            set finger [expr {$half + 0.01}]
            rect metal2 [expr {$x - $finger}] $edge [expr {$x + $finger}] $top
        }
    }

    # island over the replica's sources, the Kelvin pin itself
    if {$island} {
        set x1 [expr {$x0 - 0.3}]
        set x2 [expr {$x0 + $nf * $pitch + 0.3}]
        set y1 [expr {$far + $side * 0.02}]
        rect metal2 $x1 $y1 $x2 $edge
        rect metal3 $x1 $y1 $x2 $edge
        rect metal4 $x1 $y1 $x2 $edge
        foreach {from to} [list [expr {$x1 + 0.1}] [expr {$cx - 0.4}] [expr {$cx + 0.4}] [expr {$x2 - 0.1}]] {
            cut via2 $from [expr {$y1 + $side * 0.1}] $to [expr {$edge - $side * 0.1}]
            cut via3 $from [expr {$y1 + $side * 0.1}] $to [expr {$edge - $side * 0.1}]
        }
        set label_x($band) $cx
        set label_y($band) [expr {($y1 + $edge) / 2.0}]
    }

    # leads to the channel. Strips of signal current leave through a via1
    # column over the last micron of the strip, the rest through one cut.
    foreach strap $straps {
        lassign $strap x width net what
        set half [expr {$width / 2.0}]
        switch $what {
            strip {
                set end [expr {$near - $side * ($net in $signal ? 1.22 : 0.37)}]
                cut via1 [expr {$x - 0.1}] [expr {$near - $side * 0.12}] [expr {$x + 0.1}] [expr {$end + $side * 0.05}]
                terminal $row $net $x $end $width
            }
            gate {
                cut via1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
                terminal $row $net $x [expr {$gy - $side * 0.15}] $width
            }
            bulk {
                square metal1 $x $ry 0.15
                cut via1 [expr {$x - 0.1}] [expr {$ry - 0.1}] [expr {$x + 0.1}] [expr {$ry + 0.1}]
                terminal $row $net $x [expr {$ry - $side * 0.15}] $width
            }
        }
    }
}

# rppd in the NMOS row. Its lower end comes round the body on metal2, and its
# ring meets the band through a via1 row on its lower side.
proc resistor {name w l upper lower} {
    global channel_bottom
    lassign [dict get $::left $name] at width
    set half_x [expr {$w / 2.0 + 0.56}]
    set ring [expr {$l / 2.0 + 0.99}]
    set cy [expr {$channel_bottom - 1.0 - $ring}]
    box values [snap [expr {$at + 0.46}]] [snap [expr {$cy - $ring}]] [snap [expr {$at + 0.46}]] [snap [expr {$cy - $ring}]]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    set cx [expr {$at + 0.46 + $half_x}]
    set half [expr {$l / 2.0 + 0.28}]
    riser $upper $cx [expr {$cy + $half}] 0.2

    set side [expr {$cx + $w / 2.0 + 0.3}]
    rect metal2 [expr {$cx - 0.1}] [expr {$cy - $half - 0.1}] [expr {$side + 0.1}] [expr {$cy - $half + 0.1}]
    riser $lower $side [expr {$cy - $half - 0.1}] 0.2

    set ring_low [expr {$cy - $ring + 0.08}]
    rect metal1 [expr {$cx - $half_x + 0.08}] $ring_low [expr {$cx + $half_x - 0.08}] [expr {$ring_low - 0.3}]
    cut via1 [expr {$cx - $half_x + 0.3}] [expr {$ring_low - 0.05}] [expr {$cx + $half_x - 0.3}] [expr {$ring_low - 0.25}]
}

# MIM capacitor beside the PMOS row, top plate first. Both plates come down to
# metal4 above the channel, the top plate through a TopMetal1 strip and TopVia1.
proc capacitor {name side top bottom} {
    lassign [dict get $::left $name] at width
    box values [snap $at] 0 [snap $at] 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set cx [expr {$at + $side / 2.0 + 0.6}]
    set cy [expr {$side / 2.0 + 0.6}]

    set tx [expr {$cx - $side / 4.0}]
    rect metal6 [expr {$tx - 0.82}] $cy [expr {$tx + 0.82}] -3.0
    rect metal5 [expr {$tx - 0.5}] -1.7 [expr {$tx + 0.5}] -3.4
    square via5 $tx -2.2 0.31
    square via4 $tx -3.15 0.1
    pin $top $tx -3.15 m4 0.2

    set bx [expr {$cx + $side / 4.0}]
    rect metal5 [expr {$bx - 0.15}] 0.3 [expr {$bx + 0.15}] -0.6
    square via4 $bx -0.45 0.1
    pin $bottom $bx -0.45 m4 0.2
}

foreach {row items} [list top $top_items bottom $bottom_items] {
    foreach item $items {
        lassign $item type name a b c d e f g
        switch $type {
            mos {mos $row $name $a $b $c $d $e $f $g}
            res {resistor $name $a $b $c $d}
            cap {capacitor $name $a $b $c}
        }
    }
}

# CHANNEL
# Nets of signal current take the outer tracks, and the others are packed onto
# tracks by their horizontal extent, the wide ones first.
set spans {}
foreach net [array names pins] {
    set xs {}
    foreach item $pins($net) {lappend xs [lindex $item 0]}
    set width [expr {$net in $signal ? 1.0 : 0.3}]
    lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $width]
}
set edges [concat $top_tracks $bottom_tracks]
set ordered {}
foreach net $edges {
    lappend ordered {*}[lsearch -all -inline -index 0 $spans $net]
}
set spans [lsearch -all -inline -not -regexp -index 0 $spans "^([join $edges |])\$"]
lappend ordered {*}[lsort -real -index 1 [lsearch -all -inline -real -index 3 $spans 1.0]]
lappend ordered {*}[lsort -real -index 1 [lsearch -all -inline -real -not -index 3 $spans 1.0]]

set top $channel_top
set floor [expr {$channel_bottom + 0.4}]
set tracks {}
foreach span $ordered {
    lassign $span net xmin xmax width
    set placed 0
    if {$net in $edges} {
        if {$net in $top_tracks} {
            set y [expr {$top - $width / 2.0}]
            set top [expr {$top - $width - 0.4}]
        } else {
            set y [expr {$floor + $width / 2.0}]
            set floor [expr {$floor + $width + 0.4}]
        }
        set placed 1
    }
    for {set index 0} {!$placed && $index < [llength $tracks]} {incr index} {
        lassign [lindex $tracks $index] y end trackwidth
        if {$trackwidth == $width && $end + 2.3 < $xmin} {
            lset tracks $index [list $y $xmax $width]
            set placed 1
        }
    }
    if {!$placed} {
        set y [expr {$top - $width / 2.0}]
        set top [expr {$top - $width - 0.4}]
        lappend tracks [list $y $xmax $width]
    }
    set track_of($net) [list $y $width $xmin]
    set xmin [expr {$xmin - 1.0}]
    set xmax [expr {$xmax + 0.7}]
    rect metal3 $xmin [expr {$y - $width / 2.0}] $xmax [expr {$y + $width / 2.0}]
}
if {$top < $floor - 0.4} {
    error "the channel needs [expr {$floor - 0.4 - $top}] um more"
}

# STRAPS
foreach net [array names pins] {
    lassign $track_of($net) y trackwidth
    set reach [expr {$trackwidth / 2.0}]
    foreach item $pins($net) {
        lassign $item x start layer width
        set half [expr {$width / 2.0}]
        set down [expr {$y < $start ? -1.0 : 1.0}]
        if {$layer eq "m2"} {
            rect metal2 [expr {$x - $half}] $start [expr {$x + $half}] [expr {$y + $down * $reach}]
            set via via2
        } else {
            rect metal4 [expr {$x - $half}] [expr {$start - $down * 0.37}] [expr {$x + $half}] [expr {$y + $down * $reach}]
            set via via3
        }
        cut $via [expr {$x - $half}] [expr {$y - $reach + 0.05}] [expr {$x + $half}] [expr {$y + $reach - 0.05}]
    }
}

foreach item $cuts {
    rect {*}$item
}

# PORTS
# Signal ports at the left end of their channel tracks, the supplies on their
# spines in the middle of each fold mirror, the Kelvin pins on metal2 in the
# middle of their islands. Each label sits clear of the via arrays.
set order 1
foreach port {pgate ngate out isense ib_smp kelvin_p kelvin_n avdd vss} {
    if {[info exists pins($port)]} {
        lassign $track_of($port) y width xmin
        set x [expr {$xmin - 0.75}]
    } else {
        set x $label_x($port)
        set y $label_y($port)
    }
    set layer [expr {$port in $kelvin ? "metal2" : "metal3"}]
    square $layer $x $y 0.15
    label $port c $layer
    findlabel $port
    port make $order
    incr order
}

select top cell
gds write current_sampler

# EXTBLOCK
# Magic leaves EXTBlock (111/0) out of its GDS, and without it the kit's LVS
# sees no rppd. It is added over each resistor's poly, grown by 0.18 um as the
# kit's own output rule does.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import klayout.db as db
layout = db.Layout()
layout.read("current_sampler.gds")
poly = layout.layer(5, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        area = db.Region(cell.shapes(poly)).bbox()
        cell.shapes(block).insert(area.enlarged(180, 180))
layout.write("current_sampler.gds")
}
quit -noprompt
