source [file join [file dirname [info script]] draw.tcl]
source build/layout/ports.tcl

# ---------------------------------------------------------------------------------------------
# Blocks: scnet along the bottom, the core mirrored above it with bias on its right, clkgen and
# the sequencer on its left; the channel G1 between scnet and the rest, G2 between clkgen and
# the sequencer
# ---------------------------------------------------------------------------------------------
set seqgds build/rtl/flow/results/ihp-sg13g2/wake_seq/base/6_final.gds
gds readonly true
foreach cell {scnet core bias clkgen} { gds read build/layout/$cell.gds }
gds read $seqgds
load integrator

set ::margin 2.0
set ::g1h 30.0
proc bb {cell i} { return [lindex $::bbox($cell) $i] }

# clkgen at the left edge; four columns east of it carry rst, pd and its supplies down to G1
set cgx [expr {$::margin - [bb clkgen 0]}]
set cgright [expr {$cgx + [bb clkgen 2]}]
set i 0
foreach n {vss vddd pd rst} { set ecol($n) [expr {$cgright + 1.0 + 0.7 * $i}]; incr i }
# scnet's origin: a margin in from the bottom and left edges, or further right so that the core
# (mirrored: its right edge comes left) clears the columns
set sx [expr {max($::margin - [bb scnet 0], $ecol(rst) + 1.5 + [bb core 2])}]
set sy [expr {$::margin - [bb scnet 1]}]
set ::ytop_sc [expr {$sy + [bb scnet 3]}]
set g1top [expr {$::ytop_sc + $::g1h}]
# core mirrored (x -> -x) about scnet's axis, so that its inp line lands over scnet's vinp track
# and inn over vinn; the outputs cross once in the channel instead
set cy [expr {$g1top - [bb core 1]}]
set cgy [expr {$g1top - [bb clkgen 1]}]

proc place {cell orient x y} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [q $x]um [q $y]um
    } else {
        getcell $cell $orient child 0 0 parent [q $x]um [q $y]um
    }
    set ::tf($cell) [list $orient $x $y]
}
place scnet "" $sx $sy
place core h $sx $cy
place clkgen "" $cgx $cgy

# a block's port shape in the macro's coordinates: {layer x1 y1 x2 y2}
proc pin {cell port} {
    lassign $::pin($cell,$port) layer x1 y1 x2 y2
    lassign $::tf($cell) orient dx dy
    if {$orient eq "h"} {
        return [list $layer [expr {$dx - $x2}] [expr {$dy + $y1}] [expr {$dx - $x1}] [expr {$dy + $y2}]]
    }
    return [list $layer [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x2}] [expr {$dy + $y2}]]
}

# ---------------------------------------------------------------------------------------------
# Straps: Metal3 risers in the blocks' own edge-line columns, Metal4 tracks across the channel
# ---------------------------------------------------------------------------------------------
# A riser continues a port's Metal3 line to height y. Every column of a block's edge lines is
# free of other Metal3 out to the block's edge, so no riser meets another net's Metal3.
proc riser {cell port y} {
    lassign [pin $cell $port] layer x1 y1 x2 y2
    if {$layer ne "metal3"} { puts stderr "integrator.tcl: $cell $port is on $layer, not metal3"; exit 1 }
    set x [expr {($x1 + $x2) / 2.0}]
    r metal3 [expr {$x-0.15}] [expr {min($y1, $y-0.15)}] [expr {$x+0.15}] [expr {max($y2, $y+0.15)}]
    return $x
}
# a track: Metal4 at height y through the risers' columns, a via3 on each, out to the macro's
# edge where an end is a pin
proc track {y xs ends {w 0.3}} {
    set all [lsort -real [concat $xs $ends]]
    set h [expr {$w / 2.0}]
    set x1 [expr {[lindex $all 0] in $ends ? [lindex $all 0] : [lindex $all 0] - 0.15}]
    r metal4 $x1 [expr {$y-$h}] [expr {[lindex $all end]+0.15}] [expr {$y+$h}]
    foreach x $xs { via via3 $x $y }
}

# Channel tracks from scnet up: the outputs, the common-mode nets, a grounded line between them
# and the phases (they run side by side over the channel's width), then the phases.
set ::ty [expr {$::ytop_sc + 3.0}]
proc next_track {{pitch 0.7}} { set y $::ty; set ::ty [expr {$::ty + $pitch}]; return $y }

# summing nodes: the core's inp/inn line straight down its column to the channel's floor, then
# Metal5 down over scnet's top rows to its vinp/vinn track; no track of the channel runs below
set ys [expr {$::ytop_sc + 1.5}]
foreach {cp sp} {inp vinp inn vinn} {
    set x [riser core $cp $ys]
    lassign [pin scnet $sp] layer tx1 ty1 tx2 ty2
    if {$x < $tx1 + 0.3 || $x > $tx2 - 0.3} { puts stderr "integrator.tcl: core $cp misses scnet $sp"; exit 1 }
    set yt [expr {($ty1 + $ty2) / 2.0}]
    via via3 $x $ys
    r metal4 [expr {$x-0.15}] [expr {$ys-0.65}] [expr {$x+0.15}] [expr {$ys+0.15}]
    via via4 $x [expr {$ys-0.5}]
    r metal5 [expr {$x-0.15}] [expr {$yt-0.15}] [expr {$x+0.15}] [expr {$ys-0.35}]
    via via4 $x $yt
}

# a Metal3 column between two heights, the via's half width beyond each
proc column {x ya yb} { r metal3 [expr {$x-0.15}] [expr {min($ya,$yb)-0.15}] [expr {$x+0.15}] [expr {max($ya,$yb)+0.15}] }
# a pin on Metal4 that ends at its block's west or east edge: carried out to column x, then
# down or up on Metal3 to height y
proc stub {cell port x y} {
    lassign [pin $cell $port] layer x1 y1 x2 y2
    if {$layer ne "metal4"} { puts stderr "integrator.tcl: $cell $port is on $layer, not metal4"; exit 1 }
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x < $x1} { r metal4 [expr {$x-0.15}] $y1 [expr {$x1+0.5}] $y2 } \
    else { r metal4 [expr {$x2-0.5}] $y1 [expr {$x+0.15}] $y2 }
    via via3 $x $yc
    column $x $yc $y
    return $x
}
# a sequencer pin or strap on Metal2 at the die's south edge: Metal2 down to a via2 under the
# die, Metal3 from there to height y
proc drop {cell port y} {
    lassign [pin $cell $port] layer x1 y1 x2 y2
    if {$layer ne "metal2"} { puts stderr "integrator.tcl: $cell $port is on $layer, not metal2"; exit 1 }
    set x [expr {($x1 + $x2) / 2.0}]
    set yp [expr {$y1 - 1.0}]
    r metal2 $x1 [expr {$yp-0.15}] $x2 [expr {$y1+0.5}]
    via via2 $x $yp
    column $x $yp $y
    return $x
}
# one channel track: a net's endpoints, each {cell port} (a Metal3 line, or a Metal2 pin of the
# sequencer), {cell port x} (a Metal4 pin carried to column x), {col x} (a column drawn apart)
# or {edge x} (the macro's edge, a pin there)
proc net_track {pitch width args} {
    set y [next_track $pitch]
    set xs {}; set ends {}
    foreach e $args {
        if {[lindex $e 0] eq "col"} { lappend xs [lindex $e 1]; continue }
        if {[lindex $e 0] eq "edge"} { lappend ends [lindex $e 1]; continue }
        if {[llength $e] == 3} { lappend xs [stub {*}$e $y]; continue }
        if {[lindex [pin {*}$e] 0] eq "metal2"} { lappend xs [drop {*}$e $y] } else { lappend xs [riser {*}$e $y] }
    }
    track $y $xs $ends $width
    return $y
}


# bias right of the core; its west pins reach the channel down columns in the gap between them
set bx [expr {$sx - [lindex $::bbox(core) 0] + 8.5}]
place bias "" $bx [expr {$::ytop_sc + $::g1h}]
set i 0
foreach p {vss vbn ibias pd vbcp ibcm vbcn vdda} { set col($p) [expr {$bx - 1.0 - 0.7 * $i}]; incr i }

net_track 1.4 0.3 {scnet outp} {core outp}
net_track 1.4 0.3 {scnet outn} {core outn}
net_track 1.4 0.3 {scnet vcmo} {core vcmo}
net_track 0.7 0.3 {core vcmfb} {core vcmg}
net_track 0.7 0.3 {core vbn} [list bias vbn $col(vbn)]
net_track 0.7 0.3 {core vbcp} [list bias vbcp $col(vbcp)]
net_track 0.7 0.3 {core vbcn} [list bias vbcn $col(vbcn)]
net_track 0.7 0.3 {core ibcm} [list bias ibcm $col(ibcm)]
next_track 0.65
net_track 1.3 1.0 {scnet vdda} {core vdda} [list bias vdda $col(vdda)]
# the grounded line between the analog tracks below and the phases above
set g1(vss) [net_track 1.3 1.0 {scnet vss} {core vss} [list bias vss $col(vss)] [list col $ecol(vss)]]
next_track 0.65
set g1(pd) [net_track 0.7 0.3 {core pd} [list bias pd $col(pd)] [list col $ecol(pd)]]
set g1(rst) [net_track 0.7 0.3 {core rst} {scnet rst} [list col $ecol(rst)]]
net_track 0.7 0.3 {core c1} {clkgen c1}
net_track 0.7 0.3 {core c1b} {clkgen c1b}
net_track 0.7 0.3 {core c2} {clkgen c2}
net_track 0.7 0.3 {core c2b} {clkgen c2b}
foreach p {p1 p1b p1d p1db p2 p2b p2d p2db} { net_track 0.7 0.3 [list scnet $p] [list clkgen $p] }
next_track 0.65
set g1(vddd) [net_track 1.3 1.0 {scnet vddd} [list col $ecol(vddd)]]
if {$::ty > $g1top - 1.0} { puts stderr "integrator.tcl: G1 holds no more tracks ($::ty against $g1top)"; exit 1 }
puts [format "channel_g1_free_um = %.2f" [expr {$g1top - $::ty}]]

# clkgen's supply rails out to their columns
foreach n {vss vddd} { stub clkgen $n $ecol($n) $g1($n) }

# G2 above clkgen: the sequencer's pins and straps, clkgen's inputs, the columns down to G1 and
# the left edge's pins
set ::ty [expr {$cgy + [bb clkgen 3] + 1.5}]
place wake_seq "" [expr {$::margin + 8.0}] [expr {$::ty + 7.5 - [bb wake_seq 1]}]
set g2(vss) [net_track 1.3 1.0 {wake_seq VSS} [list col $ecol(vss)]]
set g2(vddd) [net_track 1.3 1.0 {wake_seq VDD} [list col $ecol(vddd)]]
next_track 0.65
set g2(rst) [net_track 0.7 0.3 {wake_seq rst} {clkgen rst} [list col $ecol(rst)]]
set g2(pd) [net_track 0.7 0.3 {wake_seq pd} {clkgen pd} [list col $ecol(pd)] {edge 0}]
set g2(clk) [net_track 0.7 0.3 {wake_seq clk} {clkgen clk} {edge 0}]
set g2(ready) [net_track 0.7 0.3 {wake_seq ready} {edge 0}]
foreach n {vss vddd pd rst} { column $ecol($n) $g1($n) $g2($n) }

# ---------------------------------------------------------------------------------------------
# Pins: the analog and supply pins on the bottom edge, scnet's lines carried down to it
# ---------------------------------------------------------------------------------------------
set pidx 0
array set ::use {vdda power vddd power vss ground clk clock}
array set ::class {dfb input clk input pd input ready output}
proc pin_label {name x1 y1 x2 y2 layer} {
    box_um $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    incr ::pidx
    port make $::pidx
    port use [expr {[info exists ::use($name)] ? $::use($name) : "signal"}]
    port class [expr {[info exists ::class($name)] ? $::class($name) : "inout"}]
}
proc bottom_pin {name cell port} {
    set x [riser $cell $port 0.15]
    pin_label $name [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.6 metal3
}
foreach {name cell port} {
    inp scnet inp inn scnet inn outp scnet outp outn scnet outn vcmi scnet vcmi vcmo scnet vcmo
    vrefp scnet vrefp vrefn scnet vrefn dfb scnet dfb vdda scnet vdda vss scnet vss vddd scnet vddd
} { bottom_pin $name $cell $port }

# IBIAS on the top edge, up the column beside the bias block
set ::ymax [expr {max([lindex [pin core vdda] 4], $::ytop_sc)}]
foreach cell [array names ::tf] {
    lassign $::tf($cell) o dx dy
    set ::ymax [expr {max($::ymax, $dy + [lindex $::bbox($cell) 3])}]
}
set ::ymax [expr {$::ymax + $::margin}]
proc top_pin {name cell port x} {
    set x [stub $cell $port $x [expr {$::ymax - 0.15}]]
    pin_label $name [expr {$x-0.15}] [expr {$::ymax-0.6}] [expr {$x+0.15}] $::ymax metal3
}
top_pin ibias bias ibias $col(ibias)

# CLK, PD and READY on the left edge, at the ends of their G2 tracks
foreach n {clk pd ready} { pin_label $n 0 [expr {$g2($n)-0.15}] 0.6 [expr {$g2($n)+0.15}] metal4 }

# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------
# outline: the margin round every block, the pins on its edge
set width [expr {$sx + [bb scnet 2] + $::margin}]
box_um 0 0 $width $::ymax
property FIXED_BBOX [box values]
puts [format "macro_width_um = %.2f" $width]
puts [format "macro_height_um = %.2f" $::ymax]
puts [format "macro_area_um2 = %.0f" [expr {$width * $::ymax}]]

set out [expr {[info exists env(MACRO_GDS)] ? $env(MACRO_GDS) : "build/layout/integrator.gds"}]
gds write $out
lef write [file rootname $out].lef -hide
quit -noprompt
