set um 0.005   ;# Magic's internal unit here, in um

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc box_um {x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box_um $x1 $y1 $x2 $y2
    paint $layer
}
# a via (0.3 um square, Magic cuts it to the kit's size) centred on x, y
proc via {type x y {h 0.15}} { r $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# overhang of a narrow finger's contact diffusion beyond its channel (0.3 um at least)
proc dogbone {w} { return [expr {$w < 0.3 ? (0.3 - $w) / 2.0 : 0.0}] }

# generated device at col0 / db (first finger column's centre, bottom of the diffusion)
proc place_mos {type name w l nf col0 db} {
    # the generator's cell: bounding box 0.15 um left of the first column for NMOS (0.46 with
    # the nwell of a PMOS), 0.18 um under the diffusion (0.31 with the nwell)
    if {$type eq "nmos"} { set ox 0.15; set oy 0.18 } else { set ox 0.46; set oy 0.31 }
    box_um [expr {$col0 - $ox}] [expr {$db - $oy}] [expr {$col0 - $ox}] [expr {$db - $oy}]
    # Under 0.3 um the diffusion widens at its contacts, and the generator leaves its gate
    # contact's Metal1 0.13 um from theirs (M1.b): the gate contact moves out by the overhang.
    set lift {}
    if {[dogbone $w] > 0} { set lift [list gate_to_polycont [expr {0.22 + [dogbone $w]}]] }
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 full_metal 1 \
        conn_gates 1 botc 0 topc 1 viagate 0 {*}$lift
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    if {abs($bx1 - ($col0 - $ox)) > 0.003 || abs($by1 - ($db - $oy)) > 0.003} {
        puts stderr "draw.tcl: $name placed at $bx1 $by1, expected [expr {$col0-$ox}] [expr {$db-$oy}]"
        exit 1
    }
    select clear
}

# Footprint of a device around its fingers: left 1.45 um (the source rail's via pair), right
# 0.85 um (the drain rail's via), 0.4 um between devices.
set ::fl 1.45; set ::fr 0.85; set ::fg 0.4
proc pitch {l} { return [expr {$l + 0.38}] }
proc mos_width {l nf} { return [expr {$::fl + $nf * [pitch $l] + $::fr}] }

# A generated device with its rails: sources (even columns) strapped on Metal1 to a rail under
# the fingers, drains (odd columns) on Metal2 to a second rail, gates on the generator's strap
# above. Returns the via2 of each terminal: {source x y} {drain x y} {gate x y}. With tie 1 (a
# dummy whose drain is its source) the drain rail runs left to the source's via pair instead of
# ending in a via2 of its own, and the drain's via2 is the source's.
proc mos_wired {type name w l nf col0 db {tie 0}} {
    set p [pitch $l]
    set coln [expr {$col0 + $nf * $p}]
    set dt [expr {$db + $w}]
    place_mos $type $name $w $l $nf $col0 $db
    # sources: Metal1 down to the source rail
    for {set i 0} {$i <= $nf} {incr i 2} {
        set cx [expr {$col0 + $i * $p}]
        r metal1 [expr {$cx-0.13}] [expr {$db-0.6}] [expr {$cx+0.13}] [expr {$db+0.1}]
        # the generator's Metal2 on the column, lengthened to the minimum area
        r metal2 [expr {$cx-0.1}] [expr {$db - ($w < 0.5 ? 0.6 : 0.28)}] [expr {$cx+0.1}] [expr {$db+0.2}]
    }
    r metal1 [expr {$col0-1.3}] [expr {$db-0.6}] [expr {$col0+0.13}] [expr {$db-0.3}]
    if {$nf > 1} { r metal1 $col0 [expr {$db-0.6}] [expr {$coln - ($nf % 2) * $p + 0.13}] [expr {$db-0.3}] }
    r metal2 [expr {$col0-1.3}] [expr {$db-0.6}] [expr {$col0-0.6}] [expr {$db-0.3}]
    via via1 [expr {$col0-1.15}] [expr {$db-0.45}]
    via via2 [expr {$col0-0.75}] [expr {$db-0.45}]
    # drains: Metal2 down to the drain rail, via2 right of the fingers
    for {set i 1} {$i <= $nf} {incr i 2} {
        set cx [expr {$col0 + $i * $p}]
        r metal2 [expr {$cx-0.1}] [expr {$db-1.15}] [expr {$cx+0.1}] [expr {$db+0.2}]
        # a narrow finger's drain Metal1 is under its minimum area: widened over the diffusion
        if {$w < 0.5} { r metal1 [expr {$cx-0.15}] [expr {$db-0.12}] [expr {$cx+0.15}] [expr {$dt-0.105}] }
    }
    if {$tie} {
        r metal2 [expr {$col0-1.3}] [expr {$db-1.15}] [expr {$coln+0.1}] [expr {$db-0.85}]
        r metal2 [expr {$col0-1.3}] [expr {$db-1.15}] [expr {$col0-1.0}] [expr {$db-0.3}]
        set dvia [list [expr {$col0-0.75}] [expr {$db-0.45}]]
    } else {
        r metal2 [expr {$col0 + $p - 0.13}] [expr {$db-1.15}] [expr {$coln+0.7}] [expr {$db-0.85}]
        via via2 [expr {$coln+0.5}] [expr {$db-1.0}]
        set dvia [list [expr {$coln+0.5}] [expr {$db-1.0}]]
    }
    # gates: the generator's Metal1 strap, widened upwards for a via1, Metal2 and a via2 in its
    # middle (the generator's own gate vias sit too close to its column Metal2). On a finger
    # under 0.5 um the column Metal1 overhangs the diffusion: the strap starts 0.02 um higher.
    set gx [expr {($col0 + $coln) / 2.0}]
    set gt [expr {$dt + [dogbone $w]}]
    set gb [expr {$gt + ($w < 0.5 ? 0.135 : 0.115)}]
    r metal1 [expr {min($col0, $gx-0.45)}] $gb [expr {max($coln, $gx+0.45)}] [expr {$gt+0.6}]
    r metal2 [expr {$gx-0.4}] [expr {$gt+0.27}] [expr {$gx+0.4}] [expr {$gt+0.57}]
    via via1 [expr {$gx+0.25}] [expr {$gt+0.42}]
    via via2 [expr {$gx-0.25}] [expr {$gt+0.42}]
    return [list [list [expr {$col0-0.75}] [expr {$db-0.45}]] $dvia [list [expr {$gx-0.25}] [expr {$gt+0.42}]]]
}

# A row's tap strip from t0 to t1 at height y (n-tap for a PMOS row, p-tap for an NMOS row), its
# Metal1, and a via pair at its left end; returns the x of the via2 there
proc tap_strip {type t0 t1 y} {
    if {$type eq "pmos"} {
        r nsd $t0 [expr {$y-0.15}] $t1 [expr {$y+0.15}]
        r nsc [expr {$t0+0.07}] [expr {$y-0.08}] [expr {$t1-0.07}] [expr {$y+0.08}]
    } else {
        r psd $t0 [expr {$y-0.15}] $t1 [expr {$y+0.15}]
        r psc [expr {$t0+0.07}] [expr {$y-0.08}] [expr {$t1-0.07}] [expr {$y+0.08}]
    }
    r metal1 [expr {$t0+0.02}] [expr {$y-0.13}] [expr {$t1-0.02}] [expr {$y+0.13}]
    r metal1 [expr {$t0-1.0}] [expr {$y-0.15}] [expr {$t0+0.3}] [expr {$y+0.15}]
    r metal2 [expr {$t0-1.0}] [expr {$y-0.15}] [expr {$t0-0.2}] [expr {$y+0.15}]
    via via1 [expr {$t0-0.85}] $y
    via via2 [expr {$t0-0.35}] $y
    return [expr {$t0-0.35}]
}
