units microns
foreach old [glob -nocomplain *.mag] {file delete $old}
cellname rename (UNNAMED) switching_stage

# FLOOR PLAN
# Drivers at the left: PMOS above and NMOS below a channel in which every net has
# one horizontal metal3 track, as in the sampler. The power switches stand to their
# right, PMOS rows above the channel's height and NMOS rows below it, and the
# decoupling array to the right of the switches. pvdd, pvss and sw are collected on
# TopMetal1 stripes over the arrays and on TopMetal2 plates above them.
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

# Cuts are painted after every wire, lowest first, so that no later wire replaces one.
set cuts {}
proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc cutsquare {layer x y half} {
    cut $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

array set pins {}
proc pin {net x start layer} {
    global pins
    lappend pins($net) [list $x $start $layer]
}

# Next free x in a driver row. Wells of one net may touch; wells of different nets
# keep 2 um.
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
    cutsquare via2 $x $turn 0.1
    cutsquare via3 $x $turn 0.1
    pin $net $x $turn m4
}

# DRIVER DEVICES
# One generated transistor in its own tap ring (the bulk terminal), fingers
# alternating drain and source from the left, gates joined by the kit's bars. Each
# finger and the gate go straight to the channel. The gate strap leaves between the
# first two fingers. At the 0.78 um pitch of a 0.4 um PMOS three centred straps
# leave 0.19 um gaps against the 0.21 um of M2.b, so there the straps of those two
# fingers stand 30 nm aside and overlap the kit's finger metal by 0.4 um, which
# keeps their jogs apart (M2.a).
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

    set terminals {}
    for {set k 0} {$k <= $nf} {incr k} {
        set shift 0.0
        set inset 0.1
        if {$pitch < 0.82 && $k < 2} {
            set shift [expr {$k == 0 ? -0.03 : 0.03}]
            set inset 0.4
        }
        lappend terminals [expr {$k % 2 ? $source : $drain}] [expr {$x0 + $k * $pitch + $shift}] \
            [expr {$cy + $side * ($w / 2.0 - $inset)}]
    }

    # gate bar on the channel side, widened for a via between the first two fingers
    set gy [expr {$cy + $side * ($w / 2.0 + 0.22)}]
    rect metal1 $x0 [expr {$gy - 0.105}] [expr {$x0 + $nf * $pitch}] [expr {$gy + 0.105}]
    set gx [expr {$x0 + $pitch / 2.0}]
    cutsquare via1 $gx $gy 0.1
    lappend terminals $gate $gx [expr {$gy - $side * 0.15}]

    # bulk from the ring's corner on the channel side
    set rx [expr {$cx + $ring}]
    set ry [expr {$cy + $side * ($w / 2.0 + 0.59)}]
    square metal1 $rx $ry 0.15
    cutsquare via1 $rx $ry 0.1
    lappend terminals $bulk $rx [expr {$ry - $side * 0.15}]

    foreach {net x start} $terminals {
        if {$kind eq "pmos"} {
            pin $net $x $start m2
        } else {
            riser $net $x $start
        }
    }
}

# MIM capacitor in the PMOS row, top plate first. Both plates come down to metal4
# above the channel, the top plate through a TopMetal1 strip and TopVia1.
proc capacitor {name side top bottom} {
    set left [advance top cap [expr {$side + 1.2}]]
    box values [snap $left] 0 [snap $left] 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set cx [expr {$left + $side / 2.0 + 0.6}]
    set cy [expr {$side / 2.0 + 0.6}]

    set tx [expr {$cx - $side / 4.0}]
    rect metal6 [expr {$tx - 0.82}] $cy [expr {$tx + 0.82}] -3.0
    rect metal5 [expr {$tx - 0.5}] -1.7 [expr {$tx + 0.5}] -3.4
    cutsquare via5 $tx -2.2 0.31
    cutsquare via4 $tx -3.15 0.1
    pin $top $tx -3.15 m4

    set bx [expr {$cx + $side / 4.0}]
    rect metal5 [expr {$bx - 0.15}] 0.3 [expr {$bx + 0.15}] -0.6
    cutsquare via4 $bx -0.45 0.1
    pin $bottom $bx -0.45 m4
}

# MILLER CAPACITOR
foreach k {1 2 3 4} {
    capacitor xcmil_$k 30 sw pgate
}
set cursor(bottom) [expr {$cursor(top) + 2.0}]

# PMOS DRIVER ROW
# non-overlap and sense
mos xpsp1 pmos 6 0.4 2 p_start pwm pvdd pvdd
mos xpsp2 pmos 6 0.4 2 p_start n_off pvdd pvdd
mos xnsp1 pmos 8 0.4 2 n_mid pwm pvdd pvdd
mos xnsp2 pmos 8 0.4 2 n_start p_on n_mid pvdd
mos xnoffp pmos 1 0.8 1 n_off ngate pvdd pvdd
mos xponp pmos 10 0.4 2 p_on pgate pvdd pvdd
mos xswp pmos 6 0.4 1 sw_low pwm pvdd pvdd
mos xfap pmos 12 0.4 1 n_fast sw_low pvdd pvdd

# NMOS gate drive
mos xnd1p pmos 10 0.4 12 n_hold n_start pvdd pvdd
mos xnd1q pmos 10 0.4 12 n_buf sw_low n_hold pvdd
mos xnd2p pmos 6 0.4 1 ngate n_buf pvdd pvdd
mos xnd3p pmos 10 0.4 2 ngate n_fast pvdd pvdd

# PMOS gate drive, nearest the switches
mos xpd1p pmos 10 0.4 10 p_buf p_start pvdd pvdd
mos xpfs pmos 10 0.4 30 p_fast p_buf pvdd pvdd
mos xphs pmos 10 0.4 40 p_help p_buf pvdd pvdd
mos xphd pmos 10 0.4 50 pgate pgate p_help pvdd
mos xpd2p pmos 10 0.4 6 pgate p_buf pvdd pvdd
mos xpcl pmos 10 0.4 20 pgate n_fast pvdd pvdd
mos xpcl2 pmos 10 0.4 20 pgate n_buf pvdd pvdd

# NMOS DRIVER ROW
mos xpsn1 nmos 8 0.45 2 p_start pwm p_mid pvss
mos xpsn2 nmos 8 0.45 2 p_mid n_off pvss pvss
mos xnsn1 nmos 4 0.45 1 n_start pwm pvss pvss
mos xnsn2 nmos 4 0.45 1 n_start p_on pvss pvss
mos xnoffn nmos 4 0.45 1 n_off ngate pvss pvss
mos xponn nmos 0.6 2 1 p_on pgate pvss pvss
mos xswn nmos 12 0.45 2 sw_low sw pvss pvss
mos xswq nmos 4 0.45 1 sw_low pwm pvss pvss
mos xfan nmos 6 0.45 1 n_fast sw_low pvss pvss
mos xnd1n nmos [expr {25.0 / 3}] 0.45 3 n_buf n_start pvss pvss
mos xnd1s nmos [expr {25.0 / 3}] 0.45 3 n_buf sw_low pvss pvss
mos xnd2n nmos 10 0.45 10 ngate n_buf pvss pvss
mos xpd1n nmos 10 0.45 4 p_buf p_start pvss pvss
mos xpd2n nmos 10 0.45 3 pgate p_buf pvss pvss
mos xpfn nmos 10 0.45 60 p_fast pvdd pgate pvss

# SWITCH ARRAY PLACES
set driverEnd [expr {max($cursor(top), $cursor(bottom)) + 2.0}]
set pvddStackX [expr {$driverEnd + 3.0}]
set pvssStackX [expr {$driverEnd + 9.0}]
set pgateBusX [expr {$driverEnd + 15.0}]
set ngateBusX [expr {$driverEnd + 17.0}]
set switchLeft [expr {$driverEnd + 20.0}]  ;# left ring centre of both switch arrays
set stripePitch 16.0
set swStackX [expr {$switchLeft + 4.0}]

# CHANNEL
# Nets are packed onto tracks by their horizontal extent, the wide nets first.
# The nets that leave the drivers run on to the switch array.
array set reach [list pvdd $pvddStackX pvss $pvssStackX pgate $pgateBusX ngate $ngateBusX sw $swStackX]
set wide {pvdd pvss pgate ngate sw}
set spans {}
foreach net [array names pins] {
    set xs {}
    foreach item $pins($net) {lappend xs [lindex $item 0]}
    if {[info exists reach($net)]} {lappend xs $reach($net)}
    lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set ordered {}
foreach net $wide {
    lappend ordered {*}[lsearch -all -inline -index 0 $spans $net]
}
lappend ordered {*}[lsort -real -index 1 [lsearch -all -inline -not -regexp -index 0 $spans "^([join $wide |])\$"]]

set top $channel_top
set tracks {}
foreach span $ordered {
    lassign $span net xmin xmax
    set width [expr {$net in $wide ? 1.0 : 0.3}]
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
    set trackWidth($net) $width
    set trackLeft($net) [expr {$xmin - 0.3}]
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
            cutsquare via2 $x $y 0.1
        } else {
            rect metal4 [expr {$x - 0.1}] [expr {$start - 0.15 * ($y > $start ? 1 : -1)}] \
                [expr {$x + 0.1}] [expr {$y + 0.15 * ($y > $start ? 1 : -1)}]
            cutsquare via3 $x $y 0.1
        }
    }
}

# POWER SWITCHES
# Rows of the schematic's 10 um fingers in shared tap rings. Each row has a source
# strap over the lower half of its fingers and a drain strap (sw) over the upper
# half on metal2, and gate straps over both gate bars that run out to a metal2 bus
# at the left. The source strap crosses the ring at the right end, where it takes
# the bulk.
set rowPitch 11.18
proc switchrow {name kind l nf y0 gate source busX} {
    global switchLeft
    set pitch [expr {$l + 0.38}]
    box values [snap $switchLeft] [snap $y0] [snap $switchLeft] [snap $y0]
    magic::gencell sg13g2::sg13_hv_$kind $name w 10 l $l nf $nf guard 1 conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0
    set x0 [expr {$switchLeft + 0.51}]
    set xlast [expr {$x0 + $nf * $pitch}]
    set ringRight [expr {$xlast + 0.51}]

    # source and drain
    rect metal2 [expr {$x0 - 0.2}] [expr {$y0 + 1.2}] [expr {$ringRight + 0.3}] [expr {$y0 + 5.2}]
    rect metal2 [expr {$x0 - 0.2}] [expr {$y0 + 6.0}] [expr {$xlast + 0.2}] [expr {$y0 + 10.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2} {
            cut via1 [expr {$x - 0.1}] [expr {$y0 + 1.3}] [expr {$x + 0.1}] [expr {$y0 + 5.1}]
        } else {
            cut via1 [expr {$x - 0.1}] [expr {$y0 + 6.1}] [expr {$x + 0.1}] [expr {$y0 + 9.9}]
        }
    }
    rect metal1 [expr {$ringRight - 0.15}] [expr {$y0 + 1.25}] [expr {$ringRight + 0.15}] [expr {$y0 + 5.15}]
    cut via1 [expr {$ringRight - 0.1}] [expr {$y0 + 1.3}] [expr {$ringRight + 0.1}] [expr {$y0 + 5.1}]

    # gates
    foreach gy [list [expr {$y0 + 0.37}] [expr {$y0 + 10.81}]] {
        rect metal1 $x0 [expr {$gy - 0.105}] $xlast [expr {$gy + 0.105}]
        rect metal2 [expr {$busX - 0.5}] [expr {$gy - 0.15}] [expr {$xlast + 0.2}] [expr {$gy + 0.15}]
        for {set k 0} {$k < $nf} {incr k 4} {
            cutsquare via1 [expr {$x0 + ($k + 0.5) * $pitch}] $gy 0.1
        }
    }
    return [list $x0 [expr {$xlast + 0.2}] [expr {$ringRight + 0.3}]]
}

# Metal3 to metal5 where a TopMetal1 stripe crosses a strap of its own net, and
# TopVia1 up to the stripe
proc stack {x1 y1 x2 y2} {
    foreach layer {metal3 metal4 metal5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer {via2 via3 via4} {
        cut $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    cut via5 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
}

# Stripes alternate sw and the row's supply, 6 um wide on a 16 um pitch
proc stripes {first last} {
    global switchLeft stripePitch
    set found {}
    for {set x [expr {$switchLeft + 1.0 + $first}]} {$x + 6.0 <= $switchLeft + $last} {set x [expr {$x + $stripePitch}]} {
        lappend found $x
    }
    return $found
}
set swStripes [stripes 0.0 80.0]
set supplyStripes [stripes 8.0 80.0]

proc crossings {x0 drainEnd sourceEnd y0} {
    global swStripes supplyStripes
    foreach x $swStripes {
        set x2 [expr {min($x + 6.0, $drainEnd)}]
        if {$x2 - $x >= 2.0} {stack $x [expr {$y0 + 6.0}] $x2 [expr {$y0 + 10.0}]}
    }
    foreach x $supplyStripes {
        set x2 [expr {min($x + 6.0, $sourceEnd)}]
        if {$x2 - $x >= 2.0} {stack $x [expr {$y0 + 1.2}] $x2 [expr {$y0 + 5.2}]}
    }
}

set pmosRows 8
set nmosRows 3
for {set k 0} {$k < $pmosRows} {incr k} {
    set y0 [expr {$k * $rowPitch}]
    lassign [switchrow xpsw_[expr {$k + 1}] pmos 0.4 100 $y0 pgate pvdd $pgateBusX] x0 drainEnd sourceEnd
    crossings $x0 $drainEnd $sourceEnd $y0
}
set pmosTop [expr {$pmosRows * $rowPitch}]
for {set k 0} {$k < $nmosRows} {incr k} {
    set y0 [expr {$channel_bottom - 1.0 - ($k + 1) * $rowPitch}]
    lassign [switchrow xnsw_[expr {$k + 1}] nmos 0.45 80 $y0 ngate pvss $ngateBusX] x0 drainEnd sourceEnd
    crossings $x0 $drainEnd $sourceEnd $y0
}
set nmosBottom [expr {$channel_bottom - 1.0 - $nmosRows * $rowPitch}]
set switchRight [expr {$switchLeft + 100 * 0.78 + 1.02}]

# gate buses
rect metal2 [expr {$pgateBusX - 0.5}] [expr {$row(pgate) - 0.5}] [expr {$pgateBusX + 0.5}] [expr {$pmosTop - 0.22}]
cut via2 [expr {$pgateBusX - 0.4}] [expr {$row(pgate) - 0.4}] [expr {$pgateBusX + 0.4}] [expr {$row(pgate) + 0.4}]
rect metal2 [expr {$ngateBusX - 0.5}] [expr {$nmosBottom + 0.22}] [expr {$ngateBusX + 0.5}] [expr {$row(ngate) + 0.5}]
cut via2 [expr {$ngateBusX - 0.4}] [expr {$row(ngate) - 0.4}] [expr {$ngateBusX + 0.4}] [expr {$row(ngate) + 0.4}]

# DECOUPLING
# 680 copies of one generated 10 x 10 um NMOS in 17 rows of 40, rings shared. pvss
# runs on a metal2 strap across the middle of each row, which takes both diffusions
# and the rings; pvdd on metal2 straps over the gate bars between the rows. Each
# column has a metal3 stripe of each net and, over it, a TopMetal1 stripe that meets
# the TopMetal2 plate of its net.
set decapColumns 40
set decapRows 17
set decapPitchX 11.4
set decapLeft [expr {$switchRight + 6.0}]
set decapBottom [expr {-12.0 - $decapRows * $rowPitch / 2.0}]
set decapRight [expr {$decapLeft + $decapColumns * $decapPitchX}]
set decapTop [expr {$decapBottom + $decapRows * $rowPitch}]
set count 0
set decapCell ""
for {set r 0} {$r < $decapRows} {incr r} {
    set yl [expr {$decapBottom + $r * $rowPitch}]
    for {set c 0} {$c < $decapColumns} {incr c} {
        set xl [expr {$decapLeft + $c * $decapPitchX}]
        incr count
        box values [snap $xl] [snap $yl] [snap $xl] [snap $yl]
        if {$decapCell eq ""} {
            magic::gencell sg13g2::sg13_hv_nmos xdecap_$count w 10 l 10 nf 1 guard 1 conn_gates 1 \
                viagate 0 viasrc 0 viadrn 0
            set decapCell [instance list celldef xdecap_$count]
        } else {
            getcell $decapCell
            identify xdecap_$count
        }
        foreach x [list [expr {$xl + 0.51}] [expr {$xl + 10.89}]] {
            cut via1 [expr {$x - 0.1}] [expr {$yl + 3.5}] [expr {$x + 0.1}] [expr {$yl + 7.7}]
        }
        foreach gy [list [expr {$yl + 0.37}] [expr {$yl + 10.81}]] {
            rect metal1 [expr {$xl + 0.51}] [expr {$gy - 0.105}] [expr {$xl + 10.89}] [expr {$gy + 0.105}]
            foreach dx {1.5 3.5 5.5 7.5 9.5} {
                cutsquare via1 [expr {$xl + $dx}] $gy 0.1
            }
        }
    }
    for {set c 0} {$c <= $decapColumns} {incr c} {
        set xb [expr {$decapLeft + $c * $decapPitchX}]
        rect metal1 [expr {$xb - 0.15}] [expr {$yl + 3.45}] [expr {$xb + 0.15}] [expr {$yl + 7.75}]
        cut via1 [expr {$xb - 0.1}] [expr {$yl + 3.5}] [expr {$xb + 0.1}] [expr {$yl + 7.7}]
    }
    rect metal2 [expr {$decapLeft - 0.3}] [expr {$yl + 3.4}] [expr {$decapRight + 0.3}] [expr {$yl + 7.8}]
    rect metal2 [expr {$decapLeft}] [expr {$yl + 0.22}] [expr {$decapRight}] [expr {$yl + 0.52}]
    rect metal2 [expr {$decapLeft}] [expr {$yl + 10.66}] [expr {$decapRight}] [expr {$yl + 10.96}]
    if {$r + 1 < $decapRows} {
        rect metal2 [expr {$decapLeft}] [expr {$yl + 10.66}] [expr {$decapRight}] [expr {$yl + 11.70}]
    }
}

set decapStripes {}
for {set c 0} {$c < $decapColumns} {incr c} {
    set xl [expr {$decapLeft + $c * $decapPitchX}]
    foreach {net offset} {pvdd 2.0 pvss 7.4} {
        set x1 [expr {$xl + $offset}]
        set x2 [expr {$x1 + 2.0}]
        rect metal3 $x1 [expr {$decapBottom - 0.3}] $x2 [expr {$decapTop + 0.3}]
        rect metal6 $x1 [expr {$decapBottom - 0.3}] $x2 [expr {$decapTop + 0.3}]
        for {set r 0} {$r < $decapRows} {incr r} {
            set yl [expr {$decapBottom + $r * $rowPitch}]
            if {$net eq "pvss"} {
                cut via2 [expr {$x1 + 0.1}] [expr {$yl + 3.5}] [expr {$x2 - 0.1}] [expr {$yl + 7.7}]
            } else {
                set top [expr {$r + 1 < $decapRows ? $yl + 11.6 : $yl + 10.91}]
                cut via2 [expr {$x1 + 0.1}] [expr {$yl + 10.71}] [expr {$x2 - 0.1}] $top
                if {$r == 0} {
                    cut via2 [expr {$x1 + 0.1}] [expr {$yl + 0.27}] [expr {$x2 - 0.1}] [expr {$yl + 0.47}]
                }
            }
            set y1 [expr {$yl + 4.6}]
            set y2 [expr {$yl + 6.6}]
            rect metal4 $x1 $y1 $x2 $y2
            rect metal5 $x1 $y1 $x2 $y2
            cut via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
            cut via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
            cut via5 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
        }
        lappend decapStripes $net [expr {$x1 + 0.05}] [expr {$x2 - 0.05}]
    }
}

# TOP METALS
# TopMetal1 stripes over the switches: sw from the lowest NMOS row to the highest
# PMOS row, pvdd over the PMOS rows and pvss over the NMOS rows. TopMetal2 carries
# pvdd above the channel's height, pvss below it and sw in a band between them over
# the switches, with a pvss strip beside the band over the decoupling array. The
# plates reach over the decoupling array and meet the others through its stripes.
# Lines of TopMetal2 wider than 5 um that run side by side for more than 50 um keep
# 5 um between them (TM2.bR), so the band and the plates stand 5 um apart.
set topSpace 5.0
set pvddPlateBottom -1.0
set pvssPlateTop [expr {$channel_bottom - 0.5}]
set swBandBottom [expr {$pvssPlateTop + $topSpace}]
set swBandTop [expr {$pvddPlateBottom - $topSpace}]
set plateTop [expr {max($pmosTop, $decapTop) + 1.0}]
set plateBottom [expr {min($nmosBottom, $decapBottom) - 1.0}]

# TopMetal2 wider than 30 um needs slits (Slt.c), so each plate is drawn as strips
# of at most 28 um with 5 um between them (TM2.bR), and TopVia2 lands only under a
# strip. A plate returns its strips, lowest first.
array set strips {}
proc plate {net x1 y1 x2 y2} {
    global strips topSpace
    set count [expr {int(ceil(($y2 - $y1 + $topSpace) / (28.0 + $topSpace)))}]
    set height [expr {($y2 - $y1 - ($count - 1) * $topSpace) / $count}]
    set drawn {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {$y1 + $k * ($height + $topSpace)}]
        rect metal7 $x1 $low $x2 [expr {$low + $height}]
        lappend drawn [list $x1 $low $x2 [expr {$low + $height}]]
    }
    lappend strips($net) {*}$drawn
    return $drawn
}
proc topvia2 {net x1 y1 x2 y2} {
    global strips
    foreach strip $strips($net) {
        lassign $strip left low right high
        if {$x1 < $left || $x2 > $right} continue
        set bottom [expr {max($y1, $low)}]
        set top [expr {min($y2, $high)}]
        if {$top - $bottom >= 1.9} {cut via6 $x1 $bottom $x2 $top}
    }
}
# Each pin sits on the strip nearest the channel over its own switch rows: sw on
# its band, pvdd on the lowest strip of its plate, pvss on the highest of its
# lower plate.
set pinStrip(sw) [lindex [plate sw [expr {$switchLeft - 1.0}] $swBandBottom [expr {$switchRight + 1.0}] $swBandTop] 0]
set pinStrip(pvdd) [lindex [plate pvdd $driverEnd $pvddPlateBottom [expr {$decapRight + 1.0}] $plateTop] 0]
set pinStrip(pvss) [lindex [plate pvss $driverEnd $plateBottom [expr {$decapRight + 1.0}] $pvssPlateTop] end]
plate pvss [expr {$decapLeft - 1.0}] $swBandBottom [expr {$decapRight + 1.0}] $swBandTop

foreach x $swStripes {
    rect metal6 $x [expr {$nmosBottom - 0.3}] [expr {$x + 6.0}] [expr {$pmosTop + 0.3}]
    topvia2 sw [expr {$x + 0.5}] [expr {$swBandBottom + 0.5}] [expr {$x + 5.5}] [expr {$swBandTop - 0.5}]
}
foreach x $supplyStripes {
    rect metal6 $x -0.5 [expr {$x + 6.0}] [expr {$pmosTop + 0.3}]
    topvia2 pvdd [expr {$x + 0.5}] [expr {$pvddPlateBottom + 0.5}] [expr {$x + 5.5}] [expr {$pmosTop - 0.5}]
    if {$x + 6.0 <= $switchLeft + 67.4} {
        rect metal6 $x [expr {$nmosBottom - 0.3}] [expr {$x + 6.0}] [expr {$channel_bottom - 0.5}]
        topvia2 pvss [expr {$x + 0.5}] [expr {$nmosBottom + 0.5}] [expr {$x + 5.5}] [expr {$pvssPlateTop - 0.5}]
    }
}
foreach {net x1 x2} $decapStripes {
    topvia2 $net $x1 $decapBottom $x2 $decapTop
}

# sw from the channel to its first stripe
set y $row(sw)
rect metal4 [expr {$swStackX - 2.0}] [expr {$y - 0.5}] [expr {$swStackX + 2.0}] [expr {$y + 0.5}]
rect metal5 [expr {$swStackX - 2.0}] [expr {$y - 0.5}] [expr {$swStackX + 2.0}] [expr {$y + 0.5}]
cut via3 [expr {$swStackX - 1.9}] [expr {$y - 0.4}] [expr {$swStackX + 1.9}] [expr {$y + 0.4}]
cut via4 [expr {$swStackX - 1.9}] [expr {$y - 0.4}] [expr {$swStackX + 1.9}] [expr {$y + 0.4}]
cut via5 [expr {$swStackX - 1.5}] [expr {$y - 0.31}] [expr {$swStackX + 1.5}] [expr {$y + 0.31}]
rect metal3 [expr {$swStackX - 2.0}] [expr {$y - 0.5}] [expr {$swStackX + 2.0}] [expr {$y + 0.5}]

# driver supplies up to TopMetal2, each on a tongue of its plate
foreach {net x} [list pvdd $pvddStackX pvss $pvssStackX] {
    set y $row($net)
    foreach layer {metal4 metal5} {
        rect $layer [expr {$x - 1.5}] [expr {$y - 0.5}] [expr {$x + 1.5}] [expr {$y + 0.5}]
    }
    rect metal6 [expr {$x - 1.5}] [expr {$y - 1.0}] [expr {$x + 1.5}] [expr {$y + 1.0}]
    cut via3 [expr {$x - 1.4}] [expr {$y - 0.4}] [expr {$x + 1.4}] [expr {$y + 0.4}]
    cut via4 [expr {$x - 1.4}] [expr {$y - 0.4}] [expr {$x + 1.4}] [expr {$y + 0.4}]
    cut via5 [expr {$x - 1.0}] [expr {$y - 0.31}] [expr {$x + 1.0}] [expr {$y + 0.31}]
    cut via6 [expr {$x - 1.45}] [expr {$y - 0.95}] [expr {$x + 1.45}] [expr {$y + 0.95}]
    if {$net eq "pvdd"} {
        rect metal7 [expr {$x - 1.5}] [expr {$y - 1.0}] [expr {$x + 1.5}] $pvddPlateBottom
    } else {
        rect metal7 [expr {$x - 1.5}] $pvssPlateTop [expr {$x + 1.5}] [expr {$y + 1.0}]
    }
}

foreach layer {via1 via2 via3 via4 via5 via6} {
    foreach item $cuts {
        lassign $item kind x1 y1 x2 y2
        if {$kind eq $layer} {rect $layer $x1 $y1 $x2 $y2}
    }
}

# PORTS
set x $trackLeft(pwm)
rect metal3 [expr {$x + 0.05}] [expr {$row(pwm) - 0.15}] [expr {$x + 0.35}] [expr {$row(pwm) + 0.15}]
box values [snap [expr {$x + 0.05}]] [snap [expr {$row(pwm) - 0.15}]] [snap [expr {$x + 0.35}]] [snap [expr {$row(pwm) + 0.15}]]
label pwm c metal3
findlabel pwm
port make 1
set order 2
foreach net {sw pvdd pvss} {
    lassign $pinStrip($net) left low right high
    square metal7 [expr {$switchLeft + 40.0}] [expr {($low + $high) / 2.0}] 1.0
    label $net c metal7
    findlabel $net
    port make $order
    incr order
}

select top cell
puts "switching_stage [box values]"
gds write switching_stage
quit -noprompt
