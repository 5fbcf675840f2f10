source [file join [file dirname [info script]] draw.tcl]
source build/layout/ports.tcl

# ---------------------------------------------------------------------------------------------
# Blocks: scnet at the bottom, the core mirrored above it, the channel between them
# ---------------------------------------------------------------------------------------------
gds readonly true
foreach cell {scnet core} { gds read build/layout/$cell.gds }
load integrator

set ::margin 2.0
set ::g1h 30.0                                      ;# channel between scnet and the core

# scnet's local origin: its bottom and left edges one margin in from the macro's
set sx [expr {$::margin - [lindex $::bbox(scnet) 0]}]
set sy [expr {$::margin - [lindex $::bbox(scnet) 1]}]
set ::ytop_sc [expr {$sy + [lindex $::bbox(scnet) 3]}]
# core mirrored (x -> -x) about scnet's axis, so that its inp line lands over scnet's vinp track
# and inn over vinn; the outputs cross once in the channel instead
set cy [expr {$::ytop_sc + $::g1h - [lindex $::bbox(core) 1]}]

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

# a block's port shape in the macro's coordinates: {layer x1 y1 x2 y2}
proc pin {cell port} {
    lassign $::pin($cell,$port) layer x1 y1 x2 y2
    lassign $::tf($cell) orient dx dy
    if {$orient eq "h"} {
        return [list $layer [expr {$dx - $x2}] [expr {$dy + $y1}] [expr {$dx - $x1}] [expr {$dy + $y2}]]
    }
    return [list $layer [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x2}] [expr {$dy + $y2}]]
}
proc pinx {cell port} { lassign [pin $cell $port] l x1 y1 x2 y2; return [expr {($x1 + $x2) / 2.0}] }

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
# a track: Metal4 at height y through the risers' columns, a via3 on each
proc track {y xs {w 0.3}} {
    set xs [lsort -real $xs]
    set h [expr {$w / 2.0}]
    r metal4 [expr {[lindex $xs 0]-0.15}] [expr {$y-$h}] [expr {[lindex $xs end]+0.15}] [expr {$y+$h}]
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

set y [next_track 1.4]
track $y [list [riser scnet outp $y] [riser core outp $y]]
set y [next_track 1.4]
track $y [list [riser scnet outn $y] [riser core outn $y]]
set y [next_track 1.4]
track $y [list [riser scnet vcmo $y] [riser core vcmo $y]]
set y [next_track]
track $y [list [riser core vcmfb $y] [riser core vcmg $y]]
set y [next_track 2.0]
set y [next_track 2.0]
track $y [list [riser scnet vdda $y] [riser core vdda $y]] 1.0
set y [next_track 2.0]
track $y [list [riser scnet vss $y] [riser core vss $y]] 1.0

# ---------------------------------------------------------------------------------------------
# Pins: the analog and supply pins on the bottom edge, scnet's lines carried down to it
# ---------------------------------------------------------------------------------------------
set pidx 0
proc bottom_pin {name cell port} {
    set x [riser $cell $port 0.0]
    box_um [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.6
    label $name FreeSans 0.2 0 0 0 c metal3
    incr ::pidx
    port make $::pidx
}
foreach {name cell port} {
    inp scnet inp inn scnet inn outp scnet outp outn scnet outn vcmi scnet vcmi vcmo scnet vcmo
    vrefp scnet vrefp vrefn scnet vrefn dfb scnet dfb vdda scnet vdda vss scnet vss vddd scnet vddd
} { bottom_pin $name $cell $port }

# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "macro_width_um = %.2f" [expr {$x2 - $x1 + $::margin}]]
puts [format "macro_height_um = %.2f" [expr {$y2 - $y1 + $::margin}]]

set out [expr {[info exists env(MACRO_GDS)] ? $env(MACRO_GDS) : "build/layout/integrator.gds"}]
gds write $out
quit -noprompt
