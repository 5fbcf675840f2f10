source [file join [file dirname [info script]] draw.tcl]
set ::tp 0.7   ;# pitch of the Metal4 tracks and the Metal3 edge lines (0.3 wide, 0.4 apart)

# ---------------------------------------------------------------------------------------------
# Devices: NAME W L NF D G S (W of one finger) or {gap G}, from the west. PMOS bodies on vdda
# (the row's nwell), NMOS on vss.
# ---------------------------------------------------------------------------------------------
set ::rowlist {}
proc row {name type items} {
    lappend ::rowlist $name
    set ::rowtype($name) $type
    set ::rowitems($name) $items
}

# ---- R1: PMOS mirrors, 2 um halves, one centroid for all four: PM1 PM0 PM3 PM2 | PM2 PM3 PM0 PM1
row R1 pmos {
    {XPMd_1 2 1 1 vdda vdda vdda}
    {XPM1_1 2 1 1 vbcn vpm  vdda}
    {XPM0_1 2 1 1 vpm  vpm  vdda}
    {XPM3_1 2 1 1 vpc  vpc  vdda}
    {XPM2_1 2 1 1 ibcm vpc  vdda}
    {XPM2_2 2 1 1 ibcm vpc  vdda}
    {XPM3_2 2 1 1 vpc  vpc  vdda}
    {XPM0_2 2 1 1 vpm  vpm  vdda}
    {XPM1_2 2 1 1 vbcn vpm  vdda}
    {XPMd_2 2 1 1 vdda vdda vdda}
}
# ---- R2: PMOS PD clamps and the PD inverter at the west edge; the vbcp stack
row R2 pmos {
    {XIpdP   0.6 0.13 1 pdb  pd   vdda}
    {XPDvpm  0.5 0.13 1 vpm  pdb  vdda}
    {XPDvpc  0.5 0.13 1 vpc  pdb  vdda}
    {XPDvbcp 0.5 0.13 1 vbcp pdb  vdda}
    {gap 1}
    {XPCR    3.5 0.4  1 vbcp vbcp xp}
    {XPTR    0.4 0.3  1 xp   vbcp vdda}
}
# ---- R3: NMOS PD devices and the IBIAS switch at the west edge; the vbcn stack, and the tail
# copy's cascode over the tail copy
row R3 nmos {
    {XIpdN   0.3 0.13 1 pdb   pd   vss}
    {XPDvbn  0.5 0.13 1 vbn   pd   vss}
    {XPDvbcn 0.5 0.13 1 vbcn  pd   vss}
    {XSW     2   0.13 1 ibias pdb  vbn}
    {gap 1}
    {XNTR    0.2 0.5  1 xn    vbcn vss}
    {XNCR    0.8 0.6  1 vbcn  vbcn xn}
    {XNT2K   4   0.5  1 vpc   vbcn xt2}
}
# ---- R4: the devices on vbn, whole fingers (the diode and the tail copy are the tail's 4u/2u
# finger), the diode and the tail copy in the middle, dummies at both ends
row R4 nmos {
    {XNMd_1 2 4 1 vss  vss vss}
    {XNM1   2 4 1 vpm  vbn vss}
    {XND    4 2 1 vbn  vbn vss}
    {XNT2   4 2 1 xt2  vbn vss}
    {XNM2   2 4 1 vbcp vbn vss}
    {XNMd_2 2 4 1 vss  vss vss}
}

# Ports in the schematic's order. Signal ports leave at the west edge on their track in the
# channel named here; vdda and vss are the rails at the north and south edges.
set ::ports {ibias pd vbn vbcn vbcp ibcm vdda vss}
array set ::pinrow {ibias R3 pd R2 vbn R4 vbcn R1 vbcp R2 ibcm R1}
# West edge lines of the nets in more than one channel, innermost first: internal nets, then the
# ports (ibias and ibcm have one channel, and their tracks alone reach the edge); the rails' lines
# at the east
set ::wedge {xt2 vpc vpm pdb pd vbn vbcn vbcp}
set ::eedge {vdda vss}
# Track order in a channel: signals first, then the rails, PD lines last
set ::trackorder {vbn vbcn vbcp ibcm vpm vpc xt2 xn xp ibias vdda vss pd pdb}

# ---------------------------------------------------------------------------------------------
# Plan: rows, channels and edge lines, so that the block's lower left corner is at 0, 0
# ---------------------------------------------------------------------------------------------
proc item_width {it} {
    if {[lindex $it 0] eq "gap"} { return [lindex $it 1] }
    lassign $it name w l nf
    return [expr {[mos_width $l $nf] + $::fg}]
}
proc row_width {rw} {
    set t 0
    foreach it $::rowitems($rw) { set t [expr {$t + [item_width $it]}] }
    return [expr {$t - $::fg}]
}
set ::rowlen 0
foreach rw $::rowlist { set ::rowlen [expr {max($::rowlen, [row_width $rw])}] }

# nets of each row's channel: drops of sources, drains, gates and the tap strip
foreach rw $::rowlist {
    set nets [expr {$::rowtype($rw) eq "pmos" ? "vdda" : "vss"}]
    foreach it $::rowitems($rw) {
        if {[lindex $it 0] eq "gap"} { continue }
        foreach n [lrange $it 4 6] { if {$n ni $nets} { lappend nets $n } }
    }
    set ::chnets($rw) {}
    foreach n $::trackorder { if {$n in $nets} { lappend ::chnets($rw) $n } }
    foreach n $nets {
        if {$n ni $::trackorder} { puts stderr "bias.tcl: net $n has no track order"; exit 1 }
        lappend ::netrows($n) $rw
    }
}
foreach n [array names ::netrows] {
    set single [expr {[llength $::netrows($n)] == 1 && [info exists ::pinrow($n)]}]
    if {([llength $::netrows($n)] > 1 || ($n in $::ports && !$single)) && $n ni $::wedge && $n ni $::eedge} {
        puts stderr "bias.tcl: net $n needs an edge line"; exit 1
    }
}

# x: west edge lines, the tap strips' via pairs 1.6 um left of the rows, rows from x0
set nw [llength $::wedge]
set ::x0 [expr {0.15 + ($nw - 1) * $::tp + 0.8 + 1.6}]
for {set k 0} {$k < $nw} {incr k} {
    set ::ex([lindex $::wedge $k]) [expr {$::x0 - 1.6 - 0.8 - $k * $::tp}]
}
set ::xr [expr {$::x0 + $::rowlen}]
set k 0
foreach n $::eedge { set ::ex($n) [expr {$::xr + 0.9 + 0.8 + $k * $::tp}]; incr k }
set ::xwest 0.0
set ::xeast [expr {$::ex([lindex $::eedge end]) + 0.15}]

# y from the top: vdda rail, rows each with the channel under it, vss rail
proc plan {ytop} {
    set ::railn [list [expr {$ytop - 1.0}] $ytop]
    set y [expr {$ytop - 1.4}]
    foreach rw $::rowlist {
        set wmax 0
        foreach it $::rowitems($rw) {
            if {[lindex $it 0] ne "gap"} { set wmax [expr {max($wmax, [lindex $it 1])}] }
        }
        set ::rowtop($rw) $y
        set ::rowdb($rw) [expr {$y - 1.2 - $wmax}]
        set ::chtop($rw) [expr {$::rowdb($rw) - 1.45}]
        set y [expr {$::chtop($rw) - 0.3 - $::tp * [llength $::chnets($rw)]}]
    }
    set ::rails [list [expr {$y - 1.0}] $y]
    return [expr {$y - 1.0}]
}
plan [expr {-[plan 0.0]}]
proc tracky {n rw} {
    set k [lsearch -exact $::chnets($rw) $n]
    return [expr {$::chtop($rw) - 0.3 - $::tp * $k}]
}

# ---------------------------------------------------------------------------------------------
# Drawing: devices, wells and tap strips
# ---------------------------------------------------------------------------------------------
load bias
box 0 0 0 0
set ::drops {}   ;# {net row x y}
set ::ndev 0
foreach rw $::rowlist {
    set type $::rowtype($rw)
    set db $::rowdb($rw)
    set x $::x0
    foreach it $::rowitems($rw) {
        if {[lindex $it 0] eq "gap"} { set x [expr {$x + [lindex $it 1]}]; continue }
        lassign $it name w l nf dn gn sn
        lassign [mos_wired $type $name $w $l $nf [expr {$x + $::fl}] $db] sv dv gv
        lappend ::drops [list $sn $rw {*}$sv] [list $dn $rw {*}$dv] [list $gn $rw {*}$gv]
        set ::devx($name) [expr {$x + [mos_width $l $nf] / 2.0}]
        incr ::ndev
        set x [expr {$x + [item_width $it]}]
    }
    # well and tap strip over the whole row: n-tap on vdda in the nwell, p-tap on vss
    set xl $::x0; set xr $::xr
    set tapy [expr {$::rowtop($rw) - 0.2}]
    set t0 [expr {$xl - 0.6}]; set t1 [expr {$xr + 0.3}]
    if {$type eq "pmos"} {
        r nwell [expr {$xl - 0.9}] [expr {$db - 0.45}] [expr {$xr + 0.6}] [expr {$::rowtop($rw) + 0.2}]
        set tnet vdda
    } else {
        set tnet vss
    }
    lappend ::drops [list $tnet $rw [tap_strip $type $t0 $t1 $tapy] $tapy]
}

# ---------------------------------------------------------------------------------------------
# Wiring: drops, tracks, edge lines, rails
# ---------------------------------------------------------------------------------------------
foreach dp $::drops {
    lassign $dp n rw x y
    set ty [tracky $n $rw]
    r metal3 [expr {$x-0.15}] [expr {min($y,$ty)-0.15}] [expr {$x+0.15}] [expr {max($y,$ty)+0.15}]
    via via3 $x $ty
}
# tracks over their drops, out to the edge line; a port's track in its pin row on to the west
# edge; vdda and vss across the whole channel
foreach rw $::rowlist {
    foreach n $::chnets($rw) {
        set xs {}
        foreach dp $::drops { lassign $dp dn drw x; if {$dn eq $n && $drw eq $rw} { lappend xs $x } }
        if {[info exists ::ex($n)]} { lappend xs $::ex($n) }
        if {$n in {vdda vss}} { lappend xs [expr {$::x0 - 1.45}] }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        if {[info exists ::pinrow($n)] && $::pinrow($n) eq $rw} { set x1 $::xwest }
        set ty [tracky $n $rw]
        r metal4 $x1 [expr {$ty-0.15}] [expr {[lindex $xs end]+0.15}] [expr {$ty+0.15}]
    }
}
foreach n [concat $::wedge $::eedge] {
    set ys {}
    foreach rw $::netrows($n) { lappend ys [tracky $n $rw] }
    if {$n eq "vdda"} { lappend ys [expr {[lindex $::railn 0] + 0.5}] }
    if {$n eq "vss"} { lappend ys [expr {[lindex $::rails 0] + 0.5}] }
    set ys [lsort -real $ys]
    set x $::ex($n)
    r metal3 [expr {$x-0.15}] [expr {[lindex $ys 0]-0.15}] [expr {$x+0.15}] [expr {[lindex $ys end]+0.15}]
    foreach y $ys { via via3 $x $y }
}
r metal4 $::xwest {*}[lindex $::railn 0] $::xeast [lindex $::railn 1]
r metal4 $::xwest [lindex $::rails 0] $::xeast [lindex $::rails 1]

# ---------------------------------------------------------------------------------------------
# Labels: signal ports at the west end of their tracks, the rails over their length
# ---------------------------------------------------------------------------------------------
set pidx 0
foreach n $::ports {
    incr pidx
    if {$n eq "vdda"} {
        box_um $::xwest [lindex $::railn 0] $::xeast [lindex $::railn 1]
    } elseif {$n eq "vss"} {
        box_um $::xwest [lindex $::rails 0] $::xeast [lindex $::rails 1]
    } else {
        set y [tracky $n $::pinrow($n)]
        set ::piny($n) $y
        box_um $::xwest [expr {$y-0.15}] [expr {$::xwest+0.3}] [expr {$y+0.15}]
    }
    label $n FreeSans 0.2 0 0 0 c metal4
    port make $pidx
}

# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------
select top cell
lassign [box values] cx1 cy1 cx2 cy2
puts [format "bias_origin_um = %.3f %.3f" $cx1 $cy1]
puts [format "bias_width_um = %.2f" [expr {$cx2 - $cx1}]]
puts [format "bias_height_um = %.2f" [expr {$cy2 - $cy1}]]
puts [format "bias_area_um2 = %.1f" [expr {($cx2 - $cx1) * ($cy2 - $cy1)}]]
foreach n {ibias pd vbn vbcn vbcp ibcm} { puts [format "pin_%s_y_um = %.3f" $n $::piny($n)] }
puts [format "rail_vdda_um = %.3f %.3f" {*}$::railn]
puts [format "rail_vss_um = %.3f %.3f" {*}[lmap v $::rails {expr {abs($v) < 1e-6 ? 0.0 : $v}}]]
# distance in x between the centroids of each matched pair: zero for a common centroid
foreach {a b} {XPM0 XPM1 XPM3 XPM2} {
    puts [format "centroid_%s_%s_um = %.3f" [string tolower $a] [string tolower $b] \
        [expr {($::devx(${a}_1) + $::devx(${a}_2) - $::devx(${b}_1) - $::devx(${b}_2)) / 2.0}]]
}
puts [format "centroid_xnd_xnt2_um = %.3f" [expr {$::devx(XNT2) - $::devx(XND)}]]
puts "devices_placed = $::ndev"

set out [expr {[info exists env(BIAS_GDS)] ? $env(BIAS_GDS) : "build/layout/bias.gds"}]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
