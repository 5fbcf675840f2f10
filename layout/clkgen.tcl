source [file join [file dirname [info script]] draw.tcl]
set ::tp 0.7   ;# pitch of the Metal4 tracks and the Metal3 edge lines

# Branch 2 is branch 1's mirror image about x = 0, device for device, so that the two
# non-overlaps see the same wiring.
proc mirror_net {n} {
    array set swap {clkb clki clki clkb}
    if {[info exists swap($n)]} { return $swap($n) }
    return [string map {1 2 2 1} $n]
}
proc mirror_name {n} { return [regsub {_1$} $n {_2}] }

# ---------------------------------------------------------------------------------------------
# Slots: a PMOS over an NMOS (either may be "-"), their gate drops on one x.
# Device: NAME W L NF D G S (W of one finger). PMOS bodies on vddd, NMOS on vss.
# ---------------------------------------------------------------------------------------------
proc dev_width {d} {
    if {$d eq "-"} { return 0 }
    lassign $d name w l nf
    return [mos_width $l $nf]
}
proc slot_width {s} { return [expr {max([dev_width [lindex $s 0]], [dev_width [lindex $s 1]]) + $::fg}] }
proc mirror_dev {d} {
    if {$d eq "-"} { return "-" }
    lassign $d name w l nf dn gn sn
    set m [list [mirror_name $name] $w $l $nf [mirror_net $dn] [mirror_net $gn] [mirror_net $sn]]
    if {[info exists ::resize([mirror_name $name])]} { lassign $::resize([mirror_name $name]) w nf; lset m 1 $w; lset m 3 $nf }
    return $m
}

# branch 2's p2b, p2db and p2d drivers are smaller than branch 1's (p2db/p2d in the same two
# fingers, narrower)
array set ::resize {
    g1bP1_2 {1 1} g1bP2_2 {1 1} g1bN1_2 {1 1} g1bN2_2 {1 1}
    g1dbP1_2 {0.6 2} g1dbP2_2 {0.6 2} g1dbN1_2 {0.6 2} g1dbN2_2 {0.6 2} g1dP_2 {0.6 2} g1dN_2 {0.4 2}
}

# ---- A: NOR3 (series PMOS, a2d next to the output), Dno's driver, the idle NOR2 and inverter
set ::slots(A) {
    {{norP3_1 1.2 0.13 1 a1 a2d n3b1}     {norN1_1 0.4 0.13 1 a1 a2d vss}}
    {{norP2_1 1.2 0.13 1 n3b1 clkb n3a1}  {norN2_1 0.4 0.13 1 a1 clkb vss}}
    {{norP1_1 1.2 0.13 1 n3a1 pd vddd}    {norN3_1 0.4 0.13 1 a1 pd vss}}
    {{noDrvP_1 1 0.2 1 dno1 a1 vddd}      {noDrvN_1 0.5 0.13 1 dno1 a1 vss}}
    {{idP1_1 0.8 0.13 1 nid1 a1d vddd}    {idN2_1 0.3 0.13 1 ina1 a1d vss}}
    {{idP2_1 0.8 0.13 1 ina1 a1x nid1}    {idN1_1 0.3 0.13 1 ina1 a1x vss}}
    {{idbP_1 0.5 0.2 1 ina1b ina1 vddd}   {idbN_1 0.3 0.13 1 ina1b ina1 vss}}
}
# the two clock inverters on the axis
set ::center {
    {{clkP 0.8 0.2 1 clkb clk vddd}   {clkN 0.5 0.13 1 clkb clk vss}}
    {{clk2P 0.8 0.2 1 clki clkb vddd} {clk2N 0.5 0.13 1 clki clkb vss}}
}
# ---- B: Dlag's receiver, the latch, the c phases. The latch's pass devices XPi and XNi sit
# alone: beside their twins their gate and terminal drops would ask for track orders that cross.
set ::slots(B) {
    {{lagRcvP_1 0.5 0.2 1 blag1 nlag1 vddd} {lagRcvN_1 0.3 0.13 1 blag1 nlag1 vss}}
    {{lagShpP_1 0.5 0.2 1 slag1 blag1 vddd} {lagShpN_1 0.3 0.13 1 slag1 blag1 vss}}
    {{lagOutP_1 0.8 0.2 1 a1d slag1 vddd}   {lagOutN_1 0.5 0.13 1 a1d slag1 vss}}
    {{latPi_1 0.5 0.13 1 rst ina1b m1}      -}
    {{latPk_1 0.5 0.13 1 k1 ina1 m1}        {latNk_1 0.3 0.13 1 k1 ina1b m1}}
    {-                                      {latNi_1 0.3 0.13 1 rst ina1 m1}}
    {{latOP_1 0.5 0.2 1 en1 m1 vddd}        {latON_1 0.3 0.13 1 en1 m1 vss}}
    {{latKP_1 0.5 0.2 1 k1 en1 vddd}        {latKN_1 0.3 0.13 1 k1 en1 vss}}
    {{c1bP_1 0.8 0.2 1 c1b a1x vddd}        {c1bN_1 0.5 0.13 1 c1b a1x vss}}
    {{c1P_1 0.8 0.2 1 c1 c1b vddd}          {c1N_1 0.5 0.13 1 c1 c1b vss}}
}
# ---- C: Dno's receiver, Dlag's driver, the p gates (p1db/p1d in two fingers)
set ::slots(C) {
    {{noRcvP_1 0.5 0.2 1 bno1 nno1 vddd}  {noRcvN_1 0.3 0.13 1 bno1 nno1 vss}}
    {{noShpP_1 0.5 0.2 1 sno1 bno1 vddd}  {noShpN_1 0.3 0.13 1 sno1 bno1 vss}}
    {{noOutP_1 0.8 0.2 1 a1x sno1 vddd}   {noOutN_1 0.5 0.13 1 a1x sno1 vss}}
    {{lagDrvP_1 1 0.2 1 dlag1 a1x vddd}   {lagDrvN_1 0.5 0.13 1 dlag1 a1x vss}}
    {{g1bP1_1 1.2 0.13 1 p1b a1x vddd}    {g1bN1_1 1.2 0.13 1 p1b a1x x1b}}
    {{g1bP2_1 1.2 0.13 1 p1b en1 vddd}    {g1bN2_1 1.2 0.13 1 x1b en1 vss}}
    {{g1P_1 0.8 0.2 1 p1 p1b vddd}        {g1N_1 0.5 0.13 1 p1 p1b vss}}
    {{g1dbP1_1 1 0.13 2 p1db a1d vddd}    {g1dbN1_1 1 0.13 2 p1db a1d x1db}}
    {{g1dbP2_1 1 0.13 2 p1db en1 vddd}    {g1dbN2_1 1 0.13 2 x1db en1 vss}}
    {{g1dP_1 1.25 0.2 2 p1d p1db vddd}    {g1dN_1 0.75 0.13 2 p1d p1db vss}}
}

# ---- x plan: the axis cluster, resistor columns, capacitor column, then the rows
set ::xrno 6.0        ;# Rno's centre, |x|
set ::xrlag 7.5       ;# Rlag's centre
set ::xcap 9.0        ;# inner edge of the capacitors (9.3 um units)
set ::xrow 20.8       ;# inner end of the rows
set ::wcap 8.1
set ::scap [expr {$::wcap + 1.2}]
# output pins on the south edge, in this order, 0.7 um apart about the axis
set ::south {p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b}
set k 0
foreach n $::south { set ::pinx($n) [expr {($k - 5.5) * $::tp}]; incr k }
set ::north {clk pd rst}
set ::ports {clk pd rst p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b vddd vss}

# ---------------------------------------------------------------------------------------------
# Placement in x: each device gets col0 (its first finger column); drops (net, channel, x, row
# side: P above the channel, N below) are collected for the track plan.
# ---------------------------------------------------------------------------------------------
set ::devs {}    ;# {row P|N name w l nf d g s col0}
proc put_slot {rw x s} {
    set W [slot_width $s]
    foreach d $s side {P N} {
        if {$d eq "-"} { continue }
        set col0 [expr {$x + $::fl + ($W - $::fg - [dev_width $d]) / 2.0}]
        lappend ::devs [concat [list $rw $side] $d [list $col0]]
    }
    return [expr {$x + $W}]
}
set ::rowext {}
foreach rw {A B C} {
    set left {}
    set x [expr {-$::xrow}]
    foreach s $::slots($rw) { set x [expr {$x - [slot_width $s]}]; set left [linsert $left 0 $s] }
    set x0 $x
    foreach s $left { set x [put_slot $rw $x $s] }
    lappend ::rowext [list $rw L $x0 [expr {$x - $::fg}]]
    set x $::xrow
    foreach s $::slots($rw) { set x [put_slot $rw $x [list [mirror_dev [lindex $s 0]] [mirror_dev [lindex $s 1]]]] }
    lappend ::rowext [list $rw R $::xrow [expr {$x - $::fg}]]
}
set w 0
foreach s $::center { set w [expr {$w + [slot_width $s]}] }
set x [expr {-($w - $::fg) / 2.0}]
set x0 $x
foreach s $::center { set x [put_slot A $x $s] }
lappend ::rowext [list A M $x0 [expr {$x - $::fg}]]

# drops of the devices: x of the via2 of each terminal (draw.tcl's mos_wired)
set ::drops {}   ;# {net channel x side ref}
foreach dv $::devs {
    lassign $dv rw side name w l nf dn gn sn col0
    set coln [expr {$col0 + $nf * [pitch $l]}]
    lappend ::drops [list $sn $rw [expr {$col0-0.75}] $side $name] [list $dn $rw [expr {$coln+0.5}] $side $name] \
        [list $gn $rw [expr {($col0 + $coln) / 2.0 - 0.25}] $side $name]
}
# well taps: one strip a group (a side's devices of one type in a row), its via left of the group
foreach ext $::rowext {
    lassign $ext rw part xl xr
    lappend ::drops [list vddd $rw [expr {$xl - 0.95}] P tap] [list vss $rw [expr {$xl - 0.95}] N tap]
}
# resistors and capacitors: Rno from dno (A) to nno (C), Rlag from dlag (C) to nlag (B); each
# capacitor's top plate on its RC node, its bottom plate (Metal5) on vss, tabs down into the channel
foreach sd {1 -1} b [list 1 2] {
    set xno [expr {-$sd * $::xrno}]; set xlag [expr {-$sd * $::xrlag}]
    lappend ::drops [list dno$b A $xno R Rno$b] [list nno$b C $xno R Rno$b]
    lappend ::drops [list nlag$b B $xlag R Rlag$b] [list dlag$b C $xlag R Rlag$b]
    set xc0 [expr {$sd > 0 ? -$::xcap - $::scap : $::xcap}]
    set ::capx(no$b) $xc0; set ::capx(lag$b) $xc0
    # top plate tab on the axis side, bottom plate tab outside
    set xt [expr {$sd > 0 ? $xc0 + $::scap - 1.6 : $xc0 + 1.6}]
    set xb [expr {$sd > 0 ? $xc0 + 1.0 : $xc0 + $::scap - 1.0}]
    set ::captab(no$b) [list $xt $xb]; set ::captab(lag$b) [list $xt $xb]
    lappend ::drops [list nno$b C $xt R Cno$b] [list vss C $xb R Cno$b]
    lappend ::drops [list nlag$b B $xt R Clag$b] [list vss B $xb R Clag$b]
}
# output pins: stubs from the net's track down to the south edge
foreach n $::south {
    foreach dp $::drops { lassign $dp dn ch; if {$dn eq $n} { set ::outch($n) $ch; break } }
    lappend ::drops [list $n $::outch($n) $::pinx($n) S pin]
}

# ---------------------------------------------------------------------------------------------
# Vertical joins, x only. A branch's net in more than one channel gets a Metal5 spine among its
# drops (via4 on each of its tracks), so that its tracks stay short; the north ports, vss and
# vddd get Metal3 edge lines, vss and vddd outermost on both sides, so that their channel tracks
# run the block's full width.
# ---------------------------------------------------------------------------------------------
set ::xmin 0; set ::xmax 0
foreach ext $::rowext {
    lassign $ext rw part xl xr
    set ::xmin [expr {min($::xmin, $xl - 1.6)}]; set ::xmax [expr {max($::xmax, $xr + 0.6)}]
}
set ::allnets {}
foreach dp $::drops {
    lassign $dp n ch
    if {![info exists ::netch($n)]} { set ::netch($n) {}; lappend ::allnets $n }
    if {$ch ni $::netch($n)} { lappend ::netch($n) $ch }
}
set taken {}
foreach n $::allnets {
    if {$n in {vss vddd} || $n in $::north || [llength $::netch($n)] < 2} { continue }
    if {![string match *1* $n]} {
        if {![string match *2* $n]} { puts stderr "clkgen.tcl: net $n needs a join but has no side"; exit 1 }
        continue
    }
    # branch 1's own drops (x < 0): their mean, moved clear of the net's drops and other spines
    set xs {}
    foreach dp $::drops { lassign $dp dn dc x; if {$dn eq $n && $x < -$::xrow + 1} { lappend xs $x } }
    set x [expr {([tcl::mathop::+ {*}$xs]) / [llength $xs]}]
    set best ""
    foreach d {0 0.35 -0.35 0.7 -0.7 1.05 -1.05 1.4 -1.4 1.75 -1.75 2.1 -2.1} {
        set c [expr {$x + $d}]
        set ok 1
        foreach dp $::drops { lassign $dp dn dc xd; if {$dn eq $n && abs($xd - $c) < 0.5} { set ok 0 } }
        foreach t $taken { if {abs($t - $c) < 0.7} { set ok 0 } }
        if {$ok} { set best $c; break }
    }
    if {$best eq ""} { puts stderr "clkgen.tcl: no spine place for $n"; exit 1 }
    lappend taken $best
    set ::spine($n) $best
    set ::spine([mirror_net $n]) [expr {-$best}]
}
set ledge [concat $::north vss vddd]
set redge {vss vddd}
set kl [expr {$::xmin - 0.8}]; set kr [expr {$::xmax + 0.8}]
foreach n $ledge { set kl [expr {$kl - $::tp}]; set ::exl($n) [expr {$kl + $::tp}] }
foreach n $redge { set kr [expr {$kr + $::tp}]; set ::exr($n) [expr {$kr - $::tp}] }
set ::xleft [expr {$::exl(vddd) - 0.15}]; set ::xright [expr {$::exr(vddd) + 0.15}]

proc span {n ch} {
    if {$n in {vss vddd}} { return [list [expr {$::xleft + 0.15}] [expr {$::xright - 0.15}]] }
    set xs {}
    foreach dp $::drops { lassign $dp dn dc x; if {$dn eq $n && $dc eq $ch} { lappend xs $x } }
    if {[info exists ::exl($n)]} { lappend xs $::exl($n) }
    if {[info exists ::exr($n)]} { lappend xs $::exr($n) }
    if {[info exists ::spine($n)]} { lappend xs $::spine($n) }
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}

# ---------------------------------------------------------------------------------------------
# Tracks. Where a PMOS drop (from above) and an NMOS drop (from below) of two nets meet in x, the
# PMOS's net must run above. Order: vddd, nets of the PMOS only, shared nets, nets of the NMOS
# only, vss, refined by those constraints; a net and its mirror share a height where their spans
# are 1 um apart.
# ---------------------------------------------------------------------------------------------
proc entry_of {n entries} { set i 0; foreach e $entries { if {$n in $e} { return $i }; incr i }; return -1 }
foreach ch {A B C} {
    set nets {}
    foreach n $::allnets { if {$ch in $::netch($n)} { lappend nets $n } }
    foreach n $nets { set hasP($n) 0; set hasN($n) 0 }
    foreach dp $::drops {
        lassign $dp n dc x side
        if {$dc ne $ch} { continue }
        if {$side eq "P"} { set hasP($n) 1 } elseif {$side eq "N"} { set hasN($n) 1 }
    }
    set rank {}
    foreach n $nets {
        set r [expr {$n eq "vddd" ? 0 : ($n eq "vss" ? 4 : ($hasP($n) && !$hasN($n) ? 1 : (!$hasP($n) && $hasN($n) ? 3 : 2)))}]
        lappend rank [list $n $r [lsearch $nets $n]]
    }
    set order [lmap e [lsort -integer -index 1 [lsort -integer -index 2 $rank]] {lindex $e 0}]
    # entries: a net with its mirror where their spans are apart
    set entries {}; set done {}
    foreach n $order {
        if {$n in $done} { continue }
        set m [mirror_net $n]
        lappend done $n
        if {$m ne $n && $m in $nets && $m ni $done} {
            lassign [span $n $ch] a1 a2; lassign [span $m $ch] b1 b2
            if {$a2 + 1.0 < $b1 || $b2 + 1.0 < $a1} { lappend entries [list $n $m]; lappend done $m; continue }
        }
        lappend entries [list $n]
    }
    # constraints: entry above entry
    set above {}
    foreach p $::drops {
        lassign $p np cp xp sp
        if {$cp ne $ch || $sp ne "P"} { continue }
        foreach q $::drops {
            lassign $q nq cq xq sq
            if {$cq ne $ch || $sq ne "N" || $nq eq $np || abs($xp - $xq) >= 0.6} { continue }
            lappend above [list $np $nq]
        }
    }
    set deps {}
    foreach c $above {
        lassign $c u v
        set eu [entry_of $u $entries]; set ev [entry_of $v $entries]
        if {$eu == $ev} { puts stderr "clkgen.tcl: $u over $v in channel $ch, one track"; exit 1 }
        lappend deps [list $eu $ev]
    }
    # topological order, earliest entry first among the free ones
    set placed {}
    while {[llength $placed] < [llength $entries]} {
        set pick -1
        for {set i 0} {$i < [llength $entries]} {incr i} {
            if {$i in $placed} { continue }
            set free 1
            foreach d $deps { lassign $d eu ev; if {$ev == $i && $eu ni $placed} { set free 0; break } }
            if {$free} { set pick $i; break }
        }
        if {$pick < 0} { puts stderr "clkgen.tcl: track order in channel $ch has a cycle: $above"; exit 1 }
        lappend placed $pick
    }
    set k 0
    foreach i $placed { foreach n [lindex $entries $i] { set ::track($n,$ch) $k }; incr k }
    set ::ntr($ch) $k
}

# ---------------------------------------------------------------------------------------------
# Bands stacked from the top (y = 0), the gaps between row pairs set so that each resistor's RC
# end lands on its channel and its driven end reaches the other (any rest is a Metal3 drop on the
# driven node).
# ---------------------------------------------------------------------------------------------
proc wmax {rw side} {
    set m 0
    foreach dv $::devs { if {[lindex $dv 0] eq $rw && [lindex $dv 1] eq $side} { set m [expr {max($m, [lindex $dv 3])}] } }
    return $m
}
proc stack {gab gbc} {
    set y 0.0
    foreach rw {A B C} gap [list 0 $gab $gbc] {
        set y [expr {$y - $gap}]
        set ::rowy($rw,P) $y
        set ::rowdb($rw,P) [expr {$y - 1.2 - [wmax $rw P]}]
        set ::chtop($rw) [expr {$::rowdb($rw,P) - 1.45}]
        set y [expr {$::chtop($rw) - 0.3 - $::tp * $::ntr($rw)}]
        set ::rowy($rw,N) $y
        set ::rowdb($rw,N) [expr {$y - 1.2 - [wmax $rw N]}]
        set y [expr {$::rowdb($rw,N) - 1.45}]
    }
    set ::ybottom $y
}
proc tracky {n ch} { return [expr {$::chtop($ch) - 0.3 - $::tp * $::track($n,$ch)}] }
# rppd of length l placed by its lower left corner: its heads' Metal2 centres at y0 + 0.19 and
# y0 + l + 0.67; the via2 of a head 0.6 um outside it
set ::lno 32.0; set ::llag 13.5
proc res_y0 {} {
    # Rno: the via2 under its lower head (nno) 0.8 um under the nno track
    set ::y0no [expr {[tracky nno1 C] - 0.8 + 0.6 - 0.19}]
    set ::vno_top [expr {$::y0no + $::lno + 0.67 + 0.6}]
    # Rlag: the via2 over its upper head (nlag) 0.8 um under the nlag track
    set ::y0lag [expr {[tracky nlag1 B] - 0.8 - 0.6 - $::llag - 0.67}]
    set ::vlag_bot [expr {$::y0lag + 0.19 - 0.6}]
}
stack 0.6 0.6
res_y0
# Rlag's driven end within 0.8 um under the dlag track at most; Rno's driven end under the dno track
set gbc [expr {0.6 + max(0.0, ([tracky dlag1 C] - 0.8) - $::vlag_bot)}]
stack 0.6 $gbc
# Cno (above channel C) clear of Clag's tabs (under channel B)
set short [expr {16.2 - ($::chtop(B) - $::chtop(C))}]
if {$short > 0} { set gbc [expr {$gbc + $short}]; stack 0.6 $gbc }
res_y0
set gab [expr {0.6 + max(0.0, $::vno_top - ([tracky dno1 A] - 0.8))}]
stack $gab $gbc
res_y0
set ::ybottom [expr {min($::ybottom, $::y0no - 1.0, $::vlag_bot - 0.5) - 0.3}]
set ::ytopblock 0.6
puts [format "gaps between row pairs: %.2f %.2f um" $gab $gbc]

# ---------------------------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------------------------
load clkgen
box 0 0 0 0
set ::ndev 0
set ::m3 {}    ;# vertical Metal3 {net x y1 y2 ref}, y1 < y2
set ::v3 {}    ;# via3 {net channel x}
proc drop {n ch x y ref} {
    set ty [tracky $n $ch]
    lappend ::m3 [list $n $x [expr {min($y,$ty)}] [expr {max($y,$ty)}] $ref $ch]
}
foreach dv $::devs {
    lassign $dv rw side name w l nf dn gn sn col0
    set type [expr {$side eq "P" ? "pmos" : "nmos"}]
    lassign [mos_wired $type $name $w $l $nf $col0 $::rowdb($rw,$side)] sp dp gp
    incr ::ndev
    foreach n [list $sn $dn $gn] v [list $sp $dp $gp] { drop $n $rw {*}$v $name }
}
# wells and taps
foreach ext $::rowext {
    lassign $ext rw part xl xr
    foreach side {P N} {
        set ytop $::rowy($rw,$side); set db $::rowdb($rw,$side)
        set tapy [expr {$ytop - 0.2}]
        set t0 [expr {$xl - 0.6}]; set t1 [expr {$xr + 0.3}]
        if {$side eq "P"} {
            r nwell [expr {$xl - 0.9}] [expr {$db - 0.45}] [expr {$xr + 0.6}] [expr {$ytop + 0.2}]
            set net vddd
        } else {
            set net vss
        }
        drop $net $rw [tap_strip [expr {$side eq "P" ? "pmos" : "nmos"}] $t0 $t1 $tapy] $tapy tap
    }
}

# resistors: the generator's heads carry via1 and Metal2; a Metal2 tab outwards takes the via2
proc rppd_at {name x y0 l} {
    box_um [expr {$x - 0.25}] $y0 [expr {$x - 0.25}] $y0
    magic::gencell sg13g2::rppd $name w 0.5 l $l bar 0 guard 0
    select cell $name
    lassign [box values] bx1 by1
    if {abs($bx1 - ($x - 0.25)) > 0.003 || abs($by1 - $y0) > 0.003} {
        puts stderr "clkgen.tcl: $name placed at $bx1 $by1"; exit 1
    }
    select clear
    set yb [expr {$y0 + 0.19}]; set yt [expr {$y0 + $l + 0.67}]
    r metal2 [expr {$x-0.18}] [expr {$yb-0.8}] [expr {$x+0.18}] [expr {$yb+0.18}]
    via via2 $x [expr {$yb-0.6}]
    r metal2 [expr {$x-0.18}] [expr {$yt-0.18}] [expr {$x+0.18}] [expr {$yt+0.8}]
    via via2 $x [expr {$yt+0.6}]
    return [list [expr {$yb-0.6}] [expr {$yt+0.6}]]
}
# a 100 fF unit with both tabs out of its lower edge (as scnet.tcl's units)
proc mim_down {name x0 y0 top xt xb ch} {
    box_um $x0 $y0 $x0 $y0
    magic::gencell sg13g2::cap_cmim $name w $::wcap l $::wcap
    set ye $y0
    r metal6 [expr {$xt-1.0}] [expr {$ye+2.5}] [expr {$xt+1.0}] [expr {$ye-3.6}]
    r metal5 [expr {$xt-0.6}] [expr {$ye-1.4}] [expr {$xt+0.6}] [expr {$ye-3.3}]
    via via5 $xt [expr {$ye-2.4}] 0.45
    via via4 $xt [expr {$ye-1.7}]
    r metal4 [expr {$xt-0.3}] [expr {$ye-1.5}] [expr {$xt+0.3}] [expr {$ye-2.6}]
    via via3 $xt [expr {$ye-2.3}]
    drop $top $ch $xt [expr {$ye-2.3}] $name
    r metal5 [expr {$xb-0.3}] [expr {$ye+0.2}] [expr {$xb+0.3}] [expr {$ye-0.8}]
    via via4 $xb [expr {$ye-0.5}]
    r metal4 [expr {$xb-0.3}] [expr {$ye-0.3}] [expr {$xb+0.3}] [expr {$ye-1.5}]
    via via3 $xb [expr {$ye-1.2}]
    drop vss $ch $xb [expr {$ye-1.2}] $name
}
foreach sd {1 -1} b {1 2} {
    set xno [expr {-$sd * $::xrno}]; set xlag [expr {-$sd * $::xrlag}]
    lassign [rppd_at XRno$b $xno $::y0no $::lno] v1 v2
    drop nno$b C $xno $v1 XRno$b
    drop dno$b A $xno $v2 XRno$b
    lassign [rppd_at XRlag$b $xlag $::y0lag $::llag] v1 v2
    drop dlag$b C $xlag $v1 XRlag$b
    drop nlag$b B $xlag $v2 XRlag$b
    lassign $::captab(no$b) xt xb
    mim_down XCno$b $::capx(no$b) [expr {$::chtop(C) + 3.0}] nno$b $xt $xb C
    mim_down XClag$b $::capx(lag$b) [expr {$::chtop(B) + 3.0}] nlag$b $xt $xb B
}
# output stubs to the south edge
foreach n $::south {
    set ty [tracky $n $::outch($n)]
    lappend ::m3 [list $n $::pinx($n) $::ybottom $ty pin $::outch($n)]
}
# edge lines: through every track of the net; the north ports' up to the north edge
foreach n [lsort -unique [concat [array names ::exl] [array names ::exr]]] {
    set ys [lsort -real [lmap ch $::netch($n) {tracky $n $ch}]]
    set y1 [lindex $ys 0]; set y2 [lindex $ys end]
    if {$n in $::north} { set y2 [expr {$::ytopblock - 0.15}] }
    foreach arr {exl exr} {
        if {![info exists ::${arr}($n)]} { continue }
        set x [set ::${arr}($n)]
        foreach ch $::netch($n) { lappend ::m3 [list $n $x [tracky $n $ch] [tracky $n $ch] edge $ch] }
        lappend ::m3 [list $n $x $y1 $y2 edge ""]
    }
}

# spines: Metal5 through every track of the net, via4 on each
foreach n [lsort [array names ::spine]] {
    set x $::spine($n)
    set ys [lsort -real [lmap ch $::netch($n) {tracky $n $ch}]]
    r metal5 [expr {$x-0.15}] [expr {[lindex $ys 0]-0.15}] [expr {$x+0.15}] [expr {[lindex $ys end]+0.15}]
    foreach y $ys { via via4 $x $y }
}

# Metal3 of two nets keeps 0.21 um apart; drops of one net on one track share a via3 when
# closer than 0.6 um (their Metal3 is widened to it)
set meet 0
foreach a $::m3 {
    lassign $a na xa ya1 ya2 ra
    foreach b $::m3 {
        lassign $b nb xb yb1 yb2 rb
        if {$na eq $nb || abs($xa - $xb) >= 0.51 || $ya2 + 0.15 + 0.21 <= $yb1 - 0.15 || $yb2 + 0.15 + 0.21 <= $ya1 - 0.15} { continue }
        puts stderr [format "clkgen.tcl: Metal3 of %s (%s) and %s (%s) meet at x %.3f / %.3f, y %.2f..%.2f / %.2f..%.2f" \
            $na $ra $nb $rb $xa $xb $ya1 $ya2 $yb1 $yb2]
        set meet 1
    }
}
if {$meet} { exit 1 }
foreach s $::m3 {
    lassign $s n x y1 y2 ref ch
    set x3 $x
    if {$ch ne ""} {
        set ty [tracky $n $ch]
        set key "$n,$ch"
        if {![info exists ::vias($key)]} { set ::vias($key) {} }
        foreach v $::vias($key) { if {abs($v - $x) < 0.6} { set x3 $v; break } }
        if {$x3 == $x && $x ni $::vias($key)} { lappend ::vias($key) $x; via via3 $x $ty }
    }
    r metal3 [expr {min($x,$x3)-0.15}] [expr {$y1-0.15}] [expr {max($x,$x3)+0.15}] [expr {$y2+0.15}]
}
# tracks: Metal4 over each net's span
foreach ch {A B C} {
    foreach n $::allnets {
        if {![info exists ::track($n,$ch)]} { continue }
        lassign [span $n $ch] x1 x2
        set ty [tracky $n $ch]
        r metal4 [expr {$x1-0.15}] [expr {$ty-0.15}] [expr {$x2+0.15}] [expr {$ty+0.15}]
    }
}

# ---------------------------------------------------------------------------------------------
# Labels: the inputs at the north ends of their edge lines, the outputs at the south ends of
# their stubs, vddd and vss on channel A's full-width tracks at the west edge
# ---------------------------------------------------------------------------------------------
set pidx 0
foreach n $::ports {
    incr pidx
    if {$n in $::north} {
        set x $::exl($n); set y [expr {$::ytopblock - 0.3}]; set layer metal3
    } elseif {$n in $::south} {
        set x $::pinx($n); set y [expr {$::ybottom + 0.15}]; set layer metal3
    } else {
        set x [expr {$::xleft + 0.3}]; set y [tracky $n A]; set layer metal4
    }
    box_um [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    label $n FreeSans 0.2 0 0 0 c $layer
    port make $pidx
}
# the RC nodes, for probing
foreach n {nno1 nno2 nlag1 nlag2} {
    set ch [lindex $::netch($n) 0]
    lassign [span $n $ch] x1 x2
    set y [tracky $n $ch]
    box_um [expr {$x1-0.15}] [expr {$y-0.15}] [expr {$x1+0.15}] [expr {$y+0.15}]
    label $n FreeSans 0.2 0 0 0 c metal4
}

# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------
select top cell
lassign [box values] cx1 cy1 cx2 cy2
puts [format "clkgen_bbox_um = %.2f %.2f %.2f %.2f" $cx1 $cy1 $cx2 $cy2]
foreach n $::north { puts [format "pin %s metal3 north x = %.2f" $n $::exl($n)] }
foreach n $::south { puts [format "pin %s metal3 south x = %.2f" $n $::pinx($n)] }
foreach n {vddd vss} { puts [format "pin %s metal4 west-east y = %.2f" $n [tracky $n A]] }
puts [format "clkgen_width_um = %.2f" [expr {$cx2 - $cx1}]]
puts [format "clkgen_height_um = %.2f" [expr {$cy2 - $cy1}]]
puts [format "clkgen_area_um2 = %.1f" [expr {($cx2 - $cx1) * ($cy2 - $cy1)}]]
puts "devices_placed = $::ndev"

set out [expr {[info exists env(CLKGEN_GDS)] ? $env(CLKGEN_GDS) : "build/layout/clkgen.gds"}]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
