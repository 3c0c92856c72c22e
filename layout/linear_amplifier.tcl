units microns
foreach old [glob -nocomplain *.mag] {file delete $old}
cellname rename (UNNAMED) linear_amplifier

# FLOOR PLAN
# Three bands, bottom up. The output pair with its supply and out buses along
# the bottom edge, which faces the sampler. Above it the rest of the amplifier,
# drawn as the sampler is: PMOS above and NMOS below a channel in which every net
# has one horizontal metal3 track, metal2 straps down from the PMOS row and
# metal4 straps up from the NMOS row. The snubber at the top edge.
set channel_top -3.6
set channel_bottom -19.6  ;# upper tap rings of the NMOS row at channel_bottom - 1
set column_width 18.0     ;# left end of the NMOS row, kept free for the risers

proc snap {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias wider than one cut are painted after all wires, so no later wire covers them
set cuts {}
proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

# A stack from metal FROM up to metal TO over one rectangle, each metal grown
# by its via enclosure
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        set grow [expr {$level >= 6 ? 0.6 : 0.1}]
        rect metal$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        if {$level < $to} {cut via$level $x1 $y1 $x2 $y2}
    }
}

array set pins {}
proc pin {net x start layer} {
    global pins
    lappend pins($net) [list $x $start $layer]
}

# Next free x in a row. Wells of one net may touch; wells of different nets
# keep 2 um, for the 1.8 um of p-well that must part them.
array set cursor [list top 0.0 bottom $column_width]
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

    # At l = 0.4 um the gate strap leaves no room for straps on both its sides,
    # so a single finger's drain and source step out of the ring on metal2 first.
    set terminals {}
    if {$pitch < 0.83 && $nf == 1} {
        rect metal2 [expr {$x0 - 1.1}] [expr {$cy - 0.1}] [expr {$x0 + 0.1}] [expr {$cy + 0.1}]
        rect metal2 [expr {$x0 + $pitch - 0.1}] [expr {$cy - 0.1}] [expr {$x0 + $pitch + 1.1}] [expr {$cy + 0.1}]
        lappend terminals $drain [expr {$x0 - 1.0}] $cy $source [expr {$x0 + $pitch + 1.0}] $cy
    } else {
        for {set k 0} {$k <= $nf} {incr k} {
            lappend terminals [expr {$k % 2 ? $source : $drain}] [expr {$x0 + $k * $pitch}] \
                [expr {$cy + $side * ($w / 2.0 - 0.03)}]
        }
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
    set half_x [expr {$w / 2.0 + 0.56}]
    set left [advance bottom nmos [expr {2.0 * $half_x + 0.92}]]
    set ring [expr {$l / 2.0 + 0.99}]
    set cy [expr {$channel_bottom - 1.0 - $ring}]
    box values [snap [expr {$left + 0.46}]] [snap [expr {$cy - $ring}]] [snap [expr {$left + 0.46}]] [snap [expr {$cy - $ring}]]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    set cx [expr {$left + 0.46 + $half_x}]
    set half [expr {$l / 2.0 + 0.28}]
    riser $upper $cx [expr {$cy + $half}]

    set side [expr {$cx + $w / 2.0 + 0.3}]
    rect metal2 [expr {$cx - 0.1}] [expr {$cy - $half - 0.1}] [expr {$side + 0.1}] [expr {$cy - $half + 0.1}]
    riser $lower $side [expr {$cy - $half - 0.1}]

    set rx [expr {$cx - $half_x}]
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

# PMOS ROW
# The class-AB control stands at the left end, above the risers of the output gates.
mos xm25 pmos 10 0.5 8 ngate vabp pgate avdd
mos xsp pmos 10 0.4 1 pgate en avdd avdd
mos xmb12 pmos 8 0.5 4 vabp vabp midp avdd
mos xmb13 pmos 7.335 0.5 3 midp midp avdd avdd
mos xsabp pmos 2 0.4 1 vabp en avdd avdd
mos xmb8 pmos 8 1 2 vabn ib_amp avdd avdd
mos xmb1 pmos 8 1 1 ib_amp ib_amp avdd avdd
mos xmb2 pmos 8 1 2 nref ib_amp avdd avdd
mos xmb4 pmos 8 1 1 vcn ib_amp avdd avdd
mos xmb7 pmos 4 2 1 vcp vcp avdd avdd
mos xmr pmos 10 1 4 nrep nrep avdd avdd
mos xsrep pmos 1 0.4 1 nrep en avdd avdd

# summing-stage mirrors, interdigitated between dummies
mos dummy_1 pmos 10 1 1 avdd avdd avdd avdd
mos xm15_1 pmos 10 1 6 sp1 ib_amp avdd avdd
mos xm16_1 pmos 10 1 6 sp2 ib_amp avdd avdd
mos xm15b_1 pmos 10 1 8 sp1 nrep avdd avdd
mos xm16b_1 pmos 10 1 8 sp2 nrep avdd avdd
mos xm16b_2 pmos 10 1 8 sp2 nrep avdd avdd
mos xm15b_2 pmos 10 1 8 sp1 nrep avdd avdd
mos xm16_2 pmos 10 1 5 sp2 ib_amp avdd avdd
mos xm15_2 pmos 10 1 5 sp1 ib_amp avdd avdd
mos dummy_2 pmos 10 1 1 avdd avdd avdd avdd
mos xssp1 pmos 1 0.4 1 sp1 en avdd avdd
mos xssp2 pmos 1 0.4 1 sp2 en avdd avdd
mos xm17 pmos 10 0.5 12 nleft vcp sp1 avdd
mos xm18 pmos 10 0.5 12 pgate vcp sp2 avdd

# PMOS input pair, common centroid in its own well between dummies
mos xmtp pmos 10 1 32 ptail ib_amp avdd avdd
mos dummy_3 pmos 10 0.5 1 ptail ptail ptail ptail
mos xm3_1 pmos 10 0.5 30 sn1 inn ptail ptail
mos xm4_1 pmos 10 0.5 30 sn2 inp ptail ptail
mos xm4_2 pmos 10 0.5 30 sn2 inp ptail ptail
mos xm3_2 pmos 10 0.5 30 sn1 inn ptail ptail
mos dummy_4 pmos 10 0.5 1 ptail ptail ptail ptail
mos xgs pmos 10 0.5 4 gsd vgs ptail ptail
mos xgsd pmos 2 1 1 vgs vgs avdd avdd
mos xsgs pmos 1 0.4 1 vgs en avdd avdd
mos xstail pmos 1 0.4 1 ntail en avdd avdd

# Miller capacitors at the right end, top plates on out
capacitor xccp 20 out cp1
capacitor xccn_1 27 out cn1
capacitor xccn_2 27 out cn1
capacitor xccn_3 27 out cn1
capacitor xccn_4 27 out cn1

# NMOS ROW
mos xm26 nmos 10 0.5 4 pgate vabn ngate vss
mos xsn nmos 5 0.45 1 ngate en_b vss vss
mos xmb9 nmos 8 0.5 2 vabn vabn midn vss
mos xmb10 nmos 7.335 0.5 3 midn midn vss vss
mos xsabn nmos 1 0.45 1 vabn en_b vss vss
mos xdis nmos 10 0.45 8 out en_b vss vss
mos xmb3 nmos 4 1 1 nref nref vss vss
mos xmb11 nmos 4 1 1 vabp nref vss vss
mos xmb6 nmos 2 1 1 vcp nref vss vss
mos xmb5 nmos 1 2 1 vcn vcn vss vss
mos xsref nmos 1 0.45 1 nref en_b vss vss
mos xgsn nmos 1 1 1 vgs nref vss vss
mos xgm1 nmos 10 1 1 gsd gsd vss vss
mos xgm2 nmos 10 1 1 ntail gsd vss vss

# fold mirror, common centroid between dummies
mos dummy_5 nmos 10 1 1 vss vss vss vss
mos xm19_1 nmos 10 1 8 sn1 nleft vss vss
mos xm20_1 nmos 10 1 8 sn2 nleft vss vss
mos xm20_2 nmos 10 1 8 sn2 nleft vss vss
mos xm19_2 nmos 10 1 8 sn1 nleft vss vss
mos dummy_6 nmos 10 1 1 vss vss vss vss
mos xm21 nmos 10 0.5 6 nleft vcn sn1 vss
mos xm22 nmos 10 0.5 6 ngate vcn sn2 vss

# NMOS input pair and its current copy, common centroid between dummies
mos xmtn nmos 10 1 9 ntail nref vss vss
mos xm0a nmos 10 0.5 5 nrep inn ntail vss
mos dummy_7 nmos 10 0.5 1 vss vss vss vss
mos xm1_1 nmos 10 0.5 20 sp1 inn ntail vss
mos xm2_1 nmos 10 0.5 20 sp2 inp ntail vss
mos xm2_2 nmos 10 0.5 20 sp2 inp ntail vss
mos xm1_2 nmos 10 0.5 20 sp1 inn ntail vss
mos dummy_8 nmos 10 0.5 1 vss vss vss vss
mos xm0b nmos 10 0.5 5 nrep inp ntail vss

# nulling resistors below the Miller capacitors
resistor xrcp 2 1 cp1 pgate
resistor xrcn 2 1 cn1 ngate

set band_right [expr {max($cursor(top), $cursor(bottom))}]

# OUTPUT PAIR
# Ten instances a side of the sampler's replica finger (10 um at 0.5 um, gates
# upright as in the sampler), PMOS above NMOS with the three buses between them.
# Drains and sources leave towards the buses on straps 0.5 um wide, sources
# landing on the nearer supply bus and drains passing under it to out, each on
# the edge of its bus where it enters. Each gate is taken from every finger on
# the far side of its row.
set output_left [expr {$column_width + 2.0}]
set output_pitch 15.76  ;# n-wells of the PMOS row just touch
set output_count 10
set bus_width 12.0
set bus_gap 0.6
set output_right [expr {$output_left + $output_count * $output_pitch}]

set section_top [expr {$channel_bottom - 1.0 - 10.0 - 1.18 - 3.0}]
set gate_p [expr {$section_top - 0.5}]
set row_p [expr {$gate_p - 6.0}]
set avdd_top [expr {$row_p - 6.8}]
set avdd_bottom [expr {$avdd_top - $bus_width}]
set out_top [expr {$avdd_bottom - $bus_gap}]
set out_bottom [expr {$out_top - $bus_width}]
set vss_top [expr {$out_bottom - $bus_gap}]
set vss_bottom [expr {$vss_top - $bus_width}]
set row_n [expr {$vss_bottom - 6.8}]
set gate_n [expr {$row_n - 6.0}]

# side is +1 where the straps leave upwards (NMOS), -1 downwards (PMOS)
proc output_device {name kind cx cy side near far} {
    global bus_width
    set land [expr {$bus_width / 2.0 - 1.3}]  ;# via2 stops short of the via3 and via4 rows
    set pitch 0.88
    set x0 [expr {$cx - 6.6}]
    box values [snap [expr {$cx - 7.11}]] [snap [expr {$cy - 5.59}]] [snap [expr {$cx - 7.11}]] [snap [expr {$cy - 5.59}]]
    magic::gencell sg13g2::sg13_hv_$kind $name w 10 l 0.5 nf 15 guard 1 conn_gates 1 viagate 0

    # gates from every finger on the far side
    set gy [expr {$cy - $side * 5.22}]
    set line [expr {$cy - $side * 6.0}]
    rect metal1 $x0 [expr {$gy - 0.105}] [expr {$x0 + 15 * $pitch}] [expr {$gy + 0.105}]
    for {set j 0} {$j < 15} {incr j} {
        set gx [expr {$x0 + ($j + 0.5) * $pitch}]
        square via1 $gx $gy 0.1
        rect metal2 [expr {$gx - 0.1}] [expr {$gy + $side * 0.15}] [expr {$gx + 0.1}] $line
    }

    # drain (even) and source (odd) straps, widened where they carry the finger current
    set inner [expr {$cy - $side * 4.6}]
    for {set k 0} {$k <= 15} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set right [expr {$k == 15 ? 0.1 : 0.25}]
        set left [expr {$k == 15 ? 0.3 : 0.25}]
        if {$k % 2} {
            lassign $near y1 y2
        } else {
            lassign $far y1 y2
        }
        set edge [expr {$side > 0 ? min($y1, $y2) : max($y1, $y2)}]
        rect metal2 [expr {$x - $left}] $inner [expr {$x + $right}] [expr {$edge + $side * ($land + 0.1)}]
        cut via2 [expr {$x - $left + 0.05}] [expr {$edge + $side * 0.2}] [expr {$x + $right - 0.05}] [expr {$edge + $side * $land}]
    }

    # ring to the nearer bus
    set rx [expr {$cx + 7.11}]
    set ry [expr {$cy + $side * 5.59}]
    square metal1 $rx $ry 0.15
    square via1 $rx $ry 0.1
    lassign $near y1 y2
    set edge [expr {$side > 0 ? min($y1, $y2) : max($y1, $y2)}]
    rect metal2 [expr {$rx - 0.15}] [expr {$ry - $side * 0.15}] [expr {$rx + 0.15}] [expr {$edge + $side * 1.1}]
    cut via2 [expr {$rx - 0.1}] [expr {$edge + $side * 0.2}] [expr {$rx + 0.1}] [expr {$edge + $side * 1.0}]
}

for {set i 0} {$i < $output_count} {incr i} {
    set cx [expr {$output_left + ($i + 0.5) * $output_pitch}]
    output_device xmop[expr {$i + 1}] pmos $cx $row_p -1 [list $avdd_top $avdd_bottom] [list $out_top $out_bottom]
    output_device xmon[expr {$i + 1}] nmos $cx $row_n 1 [list $vss_bottom $vss_top] [list $out_bottom $out_top]
}

# gate lines
rect metal2 [expr {$output_left - 10.0}] [expr {$gate_p - 0.3}] [expr {$output_right - 1.0}] [expr {$gate_p + 0.3}]
rect metal2 [expr {$output_left - 19.0}] [expr {$gate_n - 0.3}] [expr {$output_right - 1.0}] [expr {$gate_n + 0.3}]

# buses, metal3 to metal5. Straps land on metal3 from the bus edges, and the
# middle of each bus carries the via3 and via4 rows.
foreach {net top bottom} [list avdd $avdd_top $avdd_bottom out $out_top $out_bottom vss $vss_top $vss_bottom] {
    set left [expr {$output_left - 0.5}]
    set right [expr {$output_right + 0.5}]
    foreach layer {metal3 metal4 metal5} {
        rect $layer $left $bottom $right $top
    }
    set middle [expr {($top + $bottom) / 2.0}]
    cut via3 [expr {$left + 0.3}] [expr {$middle - 1.2}] [expr {$right - 0.3}] [expr {$middle - 0.2}]
    cut via4 [expr {$left + 0.3}] [expr {$middle + 0.2}] [expr {$right - 0.3}] [expr {$middle + 1.2}]
    set bus($net) [list $bottom $top $middle]
}

# RISERS
# The output gates and the three buses reach the channel on metal4 through the
# free left end of the NMOS row. The buses' metal3 runs left to each riser.
set riser_x [dict create ngate 1.5 vss 4.5 out 8.5 avdd 12.0 pgate 16.0]
set riser_w [dict create ngate 0.3 vss 2.0 out 1.0 avdd 2.0 pgate 0.3]
foreach net {vss out avdd} {
    lassign $bus($net) bottom top middle
    set x [dict get $riser_x $net]
    set half [expr {[dict get $riser_w $net] / 2.0}]
    rect metal3 [expr {$x - $half - 0.3}] [expr {$middle - 1.5}] $output_left [expr {$middle + 1.5}]
    cut via3 [expr {$x - $half}] [expr {$middle - 1.2}] [expr {$x + $half}] [expr {$middle + 1.2}]
    pin $net $x [expr {$middle - 1.5}] riser
}
foreach {net y} [list ngate $gate_n pgate $gate_p] {
    set x [dict get $riser_x $net]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    square via2 $x $y 0.1
    square via3 $x $y 0.1
    pin $net $x $y riser
}

# SNUBBER
# 151 MIM units of 30 um on a 33.2 um grid, bottom plates joined on metal5 and
# top plates on TopMetal1 through bridges between neighbours. xzr sits under the
# first column, fed from the out bus by a TopMetal2 trunk, and a second trunk
# takes vss from the bottom plates back to the vss bus.
set columns [expr {int(floor(($band_right - $output_left) / 33.2))}]
set unit_pitch 33.2
set array_left $output_left
set resistor_y 42.0
set array_bottom [expr {$resistor_y + 10.0}]
set count 151
for {set index 0} {$index < $count} {incr index} {
    set column [expr {$index % $columns}]
    set line [expr {$index / $columns}]
    set x [expr {$array_left + $column * $unit_pitch}]
    set y [expr {$array_bottom + $line * $unit_pitch}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::cap_cmim xzc_[expr {$index + 1}] w 30 l 30
    set centre_x [expr {$x + 15.6}]
    set centre_y [expr {$y + 15.6}]
    if {$column > 0} {
        rect metal5 [expr {$x - 2.5}] [expr {$centre_y - 3.0}] [expr {$x + 0.5}] [expr {$centre_y + 3.0}]
        rect metal6 [expr {$x - 3.0}] [expr {$centre_y - 3.0}] [expr {$x + 1.0}] [expr {$centre_y + 3.0}]
    }
    if {$line > 0} {
        rect metal5 [expr {$centre_x - 3.0}] [expr {$y - 2.5}] [expr {$centre_x + 3.0}] [expr {$y + 0.5}]
        rect metal6 [expr {$centre_x - 3.0}] [expr {$y - 3.0}] [expr {$centre_x + 3.0}] [expr {$y + 1.0}]
    }
}

# snubber resistor, out on its lower bar and zn on its upper bar
set zr_x [expr {$array_left + 15.6}]
box values [snap [expr {$zr_x - 15.56}]] [snap [expr {$resistor_y - 1.74}]] [snap [expr {$zr_x - 15.56}]] [snap [expr {$resistor_y - 1.74}]]
magic::gencell sg13g2::rppd xzr w 30 l 1.5 bar 0
set bar_low [expr {$resistor_y - 0.99}]
set bar_high [expr {$resistor_y + 0.99}]
rect metal3 [expr {$zr_x - 14.9}] [expr {$bar_low - 5.0}] [expr {$zr_x + 14.9}] [expr {$bar_low + 0.18}]
cut via2 [expr {$zr_x - 14.7}] [expr {$bar_low - 0.1}] [expr {$zr_x + 14.7}] [expr {$bar_low + 0.1}]
stack 3 7 [expr {$zr_x - 12.0}] [expr {$bar_low - 4.2}] [expr {$zr_x + 12.0}] [expr {$bar_low - 1.8}]
rect metal3 [expr {$zr_x - 14.9}] [expr {$bar_high - 0.18}] [expr {$zr_x + 14.9}] [expr {$bar_high + 5.0}]
cut via2 [expr {$zr_x - 14.7}] [expr {$bar_high - 0.1}] [expr {$zr_x + 14.7}] [expr {$bar_high + 0.1}]
stack 3 6 [expr {$zr_x - 12.0}] [expr {$bar_high + 1.8}] [expr {$zr_x + 12.0}] [expr {$bar_high + 4.2}]
rect metal6 [expr {$zr_x - 3.0}] [expr {$bar_high + 2.0}] [expr {$zr_x + 3.0}] [expr {$array_bottom + 2.0}]

# its ring and the bottom plates to the vss trunk under the second column
set vss_x [expr {$array_left + $unit_pitch + 15.6}]
square metal1 [expr {$zr_x + 15.56}] $resistor_y 0.15
square via1 [expr {$zr_x + 15.56}] $resistor_y 0.1
rect metal2 [expr {$zr_x + 15.4}] [expr {$resistor_y - 0.15}] [expr {$zr_x + 18.5}] [expr {$resistor_y + 0.15}]
stack 2 5 [expr {$zr_x + 17.5}] [expr {$resistor_y - 0.5}] [expr {$zr_x + 18.5}] [expr {$resistor_y + 0.5}]
rect metal5 [expr {$zr_x + 17.4}] [expr {$resistor_y - 1.5}] [expr {$vss_x + 3.0}] [expr {$resistor_y + 1.5}]
rect metal5 [expr {$vss_x - 3.0}] [expr {$resistor_y - 4.0}] [expr {$vss_x + 3.0}] [expr {$array_bottom + 1.0}]
stack 5 7 [expr {$vss_x - 2.0}] [expr {$resistor_y - 3.5}] [expr {$vss_x + 2.0}] [expr {$resistor_y - 1.5}]

# trunks down to the output buses
foreach {net x} [list out $zr_x vss $vss_x] {
    lassign $bus($net) bottom top middle
    stack 5 7 [expr {$x - 2.0}] [expr {$middle - 1.5}] [expr {$x + 2.0}] [expr {$middle + 1.5}]
    set end [expr {$net eq "out" ? $bar_low - 1.8 : $resistor_y - 1.5}]
    rect metal7 [expr {$x - 3.0}] [expr {$middle - 2.1}] [expr {$x + 3.0}] [expr {$end + 0.6}]
}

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
puts "channel: [expr {$channel_top - $top}] um of [expr {$channel_top - $channel_bottom}] um used"

# STRAPS
foreach net [array names pins] {
    set y $row($net)
    foreach item $pins($net) {
        lassign $item x start layer
        if {$layer eq "m2"} {
            rect metal2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] [expr {$y - 0.15}]
            square via2 $x $y 0.1
        } elseif {$layer eq "riser"} {
            set half [expr {[dict get $riser_w $net] / 2.0}]
            rect metal4 [expr {$x - $half}] [expr {$start - 0.3}] [expr {$x + $half}] [expr {$y + 0.15}]
            square via3 $x $y 0.1
        } else {
            rect metal4 [expr {$x - 0.1}] [expr {$start - 0.15 * ($y > $start ? 1 : -1)}] \
                [expr {$x + 0.1}] [expr {$y + 0.15 * ($y > $start ? 1 : -1)}]
            square via3 $x $y 0.1
        }
    }
}

foreach item $cuts {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# PORTS
# Signal ports on their channel tracks, out and the supplies in the middle of
# their buses, where the top level joins them.
set centre [expr {($output_left + $output_right) / 2.0}]
set order 1
foreach port {inp inn out pgate ngate ib_amp en en_b avdd vss} {
    if {$port in {out avdd vss}} {
        lassign $bus($port) bottom top middle
        rect metal3 [expr {$centre - 0.5}] [expr {$bottom + 0.2}] [expr {$centre + 0.5}] [expr {$bottom + 1.2}]
    } else {
        set x [lindex $pins($port) 0 0]
        square metal3 $x $row($port) 0.15
    }
    label $port c metal3
    findlabel $port
    port make $order
    incr order
}

select top cell
puts "linear_amplifier [box values]"
gds write linear_amplifier

# EXTBLOCK
# Magic leaves EXTBlock (111/0) out of its GDS, and without it the kit's LVS
# sees no rppd. It is added over each resistor's poly, grown by 0.18 um as the
# kit's own output rule does.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import klayout.db as db
layout = db.Layout()
layout.read("linear_amplifier.gds")
poly = layout.layer(5, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        area = db.Region(cell.shapes(poly)).bbox()
        cell.shapes(block).insert(area.enlarged(180, 180))
layout.write("linear_amplifier.gds")
}
quit -noprompt
