units microns
foreach old [glob -nocomplain *.mag] {file delete $old}
cellname rename (UNNAMED) current_sampler

# FLOOR PLAN
# PMOS above and NMOS below a channel in which every net has one horizontal
# metal3 track. Each terminal gets one straight vertical strap to its track:
# metal2 down from the PMOS row, metal4 up from the NMOS row, so straps of the
# two rows never meet. The PMOS row's lower tap rings are centred on y = 0.
set channel_top -3.6
set channel_bottom -24.0  ;# upper tap rings of the NMOS row at channel_bottom - 1

proc snap {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

array set pins {}
proc pin {net x start layer} {
    global pins
    lappend pins($net) [list $x $start $layer]
}

# Next free x in a row. Wells of one net may touch; wells of different nets
# keep 2 um, for the 1.8 um of p-well that must part them.
array set cursor {top 0.0 bottom 0.0}
array set last {top "" bottom ""}
proc advance {row well width} {
    global cursor last
    if {$last($row) eq ""} {
        set gap 0.0
    } elseif {$well eq "nmos" && $last($row) eq "nmos"} {
        set gap 0.3
    } elseif {$well eq $last($row) && $well ne "cap"} {
        set gap 0.0
    } else {
        set gap 2.0
    }
    set left [expr {$cursor($row) + $gap}]
    set cursor($row) [expr {$left + $width}]
    set last($row) $well
    return $left
}

# An NMOS terminal climbs on metal2 past its ring and changes to metal4 there,
# through a metal3 pad long enough for the minimum area.
proc riser {net x start} {
    global channel_bottom
    set turn [expr {$channel_bottom - 0.7}]
    rect metal2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] [expr {$turn + 0.37}]
    rect metal3 [expr {$x - 0.1}] [expr {$turn - 0.37}] [expr {$x + 0.1}] [expr {$turn + 0.37}]
    square via2 $x $turn 0.1
    square via3 $x $turn 0.1
    pin $net $x $turn m4
}

# One generated transistor in its own tap ring (the bulk terminal), fingers
# alternating drain and source from the left, gates joined by the kit's bars.
proc mos {name kind w l nf drain gate source bulk} {
    global channel_bottom
    set margin [expr {$kind eq "pmos" ? 0.77 : 0.46}]
    set pitch [expr {$l + 0.38}]
    set ring [expr {$nf * $pitch / 2.0 + 0.51}]
    if {$kind eq "pmos"} {
        set left [advance top $bulk [expr {2.0 * ($ring + $margin)}]]
        set base 0.0
        set cy [expr {$w / 2.0 + 0.59}]
        set side -1.0
    } else {
        set left [advance bottom nmos [expr {2.0 * ($ring + $margin)}]]
        set base [expr {$channel_bottom - 1.0 - $w - 1.18}]
        set cy [expr {$base + $w / 2.0 + 0.59}]
        set side 1.0
    }
    box values [snap [expr {$left + $margin}]] [snap $base] [snap [expr {$left + $margin}]] [snap $base]
    magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf $nf guard 1 conn_gates 1 viagate 0
    set cx [expr {$left + $margin + $ring}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]

    # gate bar on the channel side, widened for a via on the first finger
    set gy [expr {$cy + $side * ($w / 2.0 + 0.22)}]
    rect metal1 $x0 [expr {$gy - 0.105}] [expr {$x0 + $nf * $pitch}] [expr {$gy + 0.105}]
    set gx [expr {$x0 + $pitch / 2.0}]
    square via1 $gx $gy 0.1

    # bulk from the ring's corner on the channel side
    set rx [expr {$cx + $ring}]
    set ry [expr {$cy + $side * ($w / 2.0 + 0.59)}]
    square metal1 $rx $ry 0.15
    square via1 $rx $ry 0.1

    set terminals {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend terminals [expr {$k % 2 ? $source : $drain}] [expr {$x0 + $k * $pitch}] \
            [expr {$cy + $side * ($w / 2.0 - 0.03)}]
    }
    lappend terminals $gate $gx [expr {$gy - $side * 0.15}] $bulk $rx [expr {$ry - $side * 0.15}]
    foreach {net x start} $terminals {
        if {$kind eq "pmos"} {
            pin $net $x $start m2
        } else {
            riser $net $x $start
        }
    }
}

# rppd in the NMOS row. Its lower end comes round the body on metal2.
proc resistor {name w l upper lower} {
    global channel_bottom
    set left [advance bottom nmos 3.04]
    set ring [expr {$l / 2.0 + 0.99}]
    set cy [expr {$channel_bottom - 1.0 - $ring}]
    box values [snap [expr {$left + 0.46}]] [snap [expr {$cy - $ring}]] [snap [expr {$left + 0.46}]] [snap [expr {$cy - $ring}]]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    set cx [expr {$left + 1.52}]
    set half [expr {$l / 2.0 + 0.28}]
    riser $upper $cx [expr {$cy + $half}]

    set side [expr {$cx + 0.75}]
    rect metal2 [expr {$cx - 0.1}] [expr {$cy - $half - 0.1}] [expr {$side + 0.1}] [expr {$cy - $half + 0.1}]
    riser $lower $side [expr {$cy - $half - 0.1}]

    set rx [expr {$cx - 1.06}]
    set ry [expr {$cy + $ring}]
    square metal1 $rx $ry 0.15
    square via1 $rx $ry 0.1
    riser vss $rx [expr {$ry - 0.15}]
}

# MIM capacitor beside the PMOS row, top plate first. Both plates come down to
# metal4 above the channel, the top plate through a TopMetal1 strip and TopVia1.
proc capacitor {name side top bottom} {
    set left [advance top cap [expr {$side + 1.2}]]
    box values [snap $left] 0 [snap $left] 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set cx [expr {$left + $side / 2.0 + 0.6}]
    set cy [expr {$side / 2.0 + 0.6}]

    set tx [expr {$cx - $side / 4.0}]
    rect metal6 [expr {$tx - 0.82}] $cy [expr {$tx + 0.82}] -3.0
    rect metal5 [expr {$tx - 0.5}] -1.7 [expr {$tx + 0.5}] -3.4
    square via5 $tx -2.2 0.31
    square via4 $tx -3.15 0.1
    pin $top $tx -3.15 m4

    set bx [expr {$cx + $side / 4.0}]
    rect metal5 [expr {$bx - 0.15}] 0.3 [expr {$bx + 0.15}] -0.6
    square via4 $bx -0.45 0.1
    pin $bottom $bx -0.45 m4
}

# COMPENSATION
# The capacitors stand at the left edge, clear of both rows, because their
# plates reach the channel on metal4 as the NMOS straps do.
capacitor xccn 28 gn zn
capacitor xccp1 27 gp zp
capacitor xccp2 27 gp zp
set cursor(bottom) [expr {$cursor(top) + 2.0}]

# PMOS ROW
mos xbp0 pmos 10 2 4 ib_smp ib_smp avdd avdd
mos xbp1 pmos 10 2 4 vbn ib_smp avdd avdd
mos xbp2 pmos 10 2 2 vcn ib_smp avdd avdd
mos xbp3 pmos 2 2.4 1 vcp vcp avdd avdd
mos xqpt pmos 10 2 4 qsp ib_smp avdd avdd
mos xrpt pmos 10 2 4 rsp ib_smp avdd avdd

# fold mirror, common centroid between dummies, and its drain holds
mos xdmp1 pmos 10 0.8 1 avdd avdd avdd avdd
mos xmp1a pmos 10 0.8 4 ap1 gp avdd avdd
mos xmp1b pmos 10 0.8 4 ap1 gp avdd avdd
mos xmp2a pmos 10 0.8 4 ap2 gp avdd avdd
mos xmp1c pmos 10 0.8 4 ap1 gp avdd avdd
mos xmp1d pmos 10 0.8 4 ap1 gp avdd avdd
mos xmp2b pmos 10 0.8 4 ap2 gp avdd avdd
mos xmp2c pmos 10 0.8 4 ap2 gp avdd avdd
mos xmp1e pmos 10 0.8 4 ap1 gp avdd avdd
mos xmp1f pmos 10 0.8 4 ap1 gp avdd avdd
mos xmp2d pmos 10 0.8 4 ap2 gp avdd avdd
mos xmp1g pmos 10 0.8 4 ap1 gp avdd avdd
mos xmp1h pmos 10 0.8 4 ap1 gp avdd avdd
mos xdmp2 pmos 10 0.8 1 avdd avdd avdd avdd
mos xcp2 pmos 10 0.5 10 isense vcp ap2 ap2
mos xcp1 pmos 10 0.5 20 dn vcp ap1 ap1

# NMOS replica's equaliser, PMOS half
mos xrpl1 pmos 10 0.5 1 rpl rpl avdd avdd
mos xrpl2 pmos 10 0.5 1 gp rpl avdd avdd
mos xrp2 pmos 10 1 2 rnl2 out rsp rsp
mos xrp1 pmos 10 1 2 rnl1 dn rsp rsp

# PMOS replica's equaliser
mos xqpl1 pmos 10 0.5 1 qpl1 qpl1 avdd avdd
mos xqpl1m pmos 10 0.5 1 gn qpl1 avdd avdd
mos xqpl2 pmos 10 0.5 1 qpl2 qpl2 avdd avdd
mos xqpl2m pmos 10 0.5 1 qnl1 qpl2 avdd avdd
mos xqp2 pmos 10 1 2 gn out qsp qsp
mos xqp1 pmos 10 1 2 qnl1 dp qsp qsp

# PMOS replica between dummies, and its floor
mos xfloorp pmos 10 2 8 dp ib_smp avdd avdd
mos xdrp1 pmos 10 0.5 1 avdd avdd avdd avdd
mos xrepp pmos 10 0.5 3 dp pgate avdd avdd
mos xdrp2 pmos 10 0.5 1 avdd avdd avdd avdd

# NMOS ROW
mos xbn1 nmos 10 2 1 vbn vbn vss vss
mos xbn3 nmos 5 2 1 vcp vbn vss vss
mos xbn2 nmos 1 4 1 vcn vcn vss vss
mos xqnt nmos 10 2 1 qsn vbn vss vss
mos xrnt nmos 10 2 1 rsn vbn vss vss

# NMOS replica's equaliser, NMOS half
mos xrnl1 nmos 4 0.5 1 rnl1 rnl1 vss vss
mos xrnl1m nmos 4 0.5 1 gp rnl1 vss vss
mos xrnl2 nmos 4 0.5 1 rnl2 rnl2 vss vss
mos xrnl2m nmos 4 0.5 1 rpl rnl2 vss vss
mos xrn2 nmos 10 1 1 gp out rsn vss
mos xrn1 nmos 10 1 1 rpl dn rsn vss

# NMOS replica between dummies, and its floor
mos xdrn1 nmos 10 0.5 1 vss vss vss vss
mos xrepn nmos 10 0.5 6 dn ngate vss vss
mos xdrn2 nmos 10 0.5 1 vss vss vss vss
mos xfloorn nmos 10 2 4 dn vbn vss vss

# fold mirror, common centroid between dummies, and its drain holds
mos xdmn1 nmos 10 1.2 1 vss vss vss vss
mos xmn1a nmos 10 1.2 6 an1 gn vss vss
mos xmn2a nmos 10 1.2 6 an2 gn vss vss
mos xmn2b nmos 10 1.2 6 an2 gn vss vss
mos xmn1b nmos 10 1.2 6 an1 gn vss vss
mos xdmn2 nmos 10 1.2 1 vss vss vss vss
mos xcn2 nmos 10 0.5 4 isense vcn an2 vss
mos xcn1 nmos 10 0.5 4 dp vcn an1 vss

# PMOS replica's equaliser, NMOS half
mos xqnl1 nmos 4 0.5 1 qnl1 qnl1 vss vss
mos xqnl2 nmos 4 0.5 1 gn qnl1 vss vss
mos xqn2 nmos 10 1 1 qpl2 out qsn vss
mos xqn1 nmos 10 1 1 qpl1 dp qsn vss

# nulling resistors at the right edge
resistor xrzp 1 1 zp dn
resistor xrzn 1 1 zn dp

# CHANNEL
# Nets are packed onto tracks by their horizontal extent, the wide rails first.
set spans {}
foreach net [array names pins] {
    set xs {}
    foreach item $pins($net) {lappend xs [lindex $item 0]}
    lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set ordered [concat \
    [lsearch -all -inline -index 0 $spans avdd] \
    [lsearch -all -inline -index 0 $spans vss] \
    [lsort -real -index 1 [lsearch -all -inline -not -regexp -index 0 $spans {^(avdd|vss)$}]]]

set top $channel_top
set tracks {}
foreach span $ordered {
    lassign $span net xmin xmax
    set width [expr {$net in {avdd vss} ? 1.0 : 0.3}]
    set placed 0
    for {set index 0} {$index < [llength $tracks]} {incr index} {
        lassign [lindex $tracks $index] y end trackwidth
        if {$trackwidth == $width && $end + 1.0 < $xmin} {
            lset tracks $index [list $y $xmax $width]
            set placed 1
            break
        }
    }
    if {!$placed} {
        set y [expr {$top - $width / 2.0}]
        set top [expr {$top - $width - 0.4}]
        lappend tracks [list $y $xmax $width]
    }
    set row($net) $y
    rect metal3 [expr {$xmin - 0.3}] [expr {$y - $width / 2.0}] [expr {$xmax + 0.3}] [expr {$y + $width / 2.0}]
}
if {$top < $channel_bottom} {
    error "the channel needs [expr {$channel_top - $top}] um"
}

# STRAPS
foreach net [array names pins] {
    set y $row($net)
    foreach item $pins($net) {
        lassign $item x start layer
        if {$layer eq "m2"} {
            rect metal2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] [expr {$y - 0.15}]
            square via2 $x $y 0.1
        } else {
            rect metal4 [expr {$x - 0.1}] [expr {$start - 0.15 * ($y > $start ? 1 : -1)}] \
                [expr {$x + 0.1}] [expr {$y + 0.15 * ($y > $start ? 1 : -1)}]
            square via3 $x $y 0.1
        }
    }
}

# PORTS
set order 1
foreach port {pgate ngate out isense ib_smp avdd vss} {
    set x [lindex $pins($port) 0 0]
    square metal3 $x $row($port) 0.15
    label $port c metal3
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
