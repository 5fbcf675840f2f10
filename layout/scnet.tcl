source [file join [file dirname [info script]] draw.tcl]
set ::tp 0.7   ;# pitch of the Metal4 tracks and the Metal3 edge lines (0.3 wide, 0.4 apart)

array set ::partner {
    tpp tpn spp spn vinn vinp inp inn outp outn lxp lxn grp_p grp_n grn_p grn_n
}
foreach {a b} [array get ::partner] { set ::partner($b) $a }
proc mirror_net {n} { return [expr {[info exists ::partner($n)] ? $::partner($n) : $n}] }
proc mirror_name {n} {
    if {[regsub {_p([0-9]?)$} $n {_n\1} m]} { return $m }
    if {[regsub {_n([0-9]?)$} $n {_p\1} m]} { return $m }
    return $n
}

# ---------------------------------------------------------------------------------------------
# Capacitor array: unit 25.77 um square (1 pF), 2 um apart; Cx two 19.35 x 25.77 um units (the
# generator draws a cap_cmim up to 30 um a side, so the schematic's Cx is two units in parallel)
# ---------------------------------------------------------------------------------------------
set ::wu 25.77; set ::su [expr {$::wu + 1.2}]; set ::cgap 2.0
set ::pu [expr {$::su + $::cgap}]
set ::wx 19.35; set ::sx [expr {$::wx + 1.2}]
proc ucenter {k} { return [expr {-($::cgap / 2.0 + $::su / 2.0 + ($k - 1) * $::pu)}] }
set xcx2 [expr {[ucenter 4] - $::su / 2.0 - $::cgap - $::sx / 2.0}]
set xcx1 [expr {$xcx2 - $::sx - $::cgap}]
set xcx [expr {($xcx1 + $xcx2) / 2.0}]

# name, width, centre x, top net, bottom net, top tab x, bottom tab x, both tabs down (Cx)
# Ci's top plates tab out towards Cs, so the summing-node track between them is short.
set hs [expr {$::su / 2.0}]
set ::caplist {}
foreach c [list \
    [list XCi_p2 $::wu [ucenter 1] vinn outp [expr {[ucenter 1] - $hs + 1.6}] [expr {[ucenter 1] - $hs + 1.0}] 0] \
    [list XCs_p  $::wu [ucenter 2] tpp  spp  [ucenter 2] [ucenter 2] 0] \
    [list XCi_p1 $::wu [ucenter 3] vinn outp [expr {[ucenter 3] + $hs - 1.6}] [ucenter 3] 0] \
    [list XCd_p  $::wu [ucenter 4] vss  vss  [ucenter 4] [ucenter 4] 0] \
    [list XCx_p1 $::wx $xcx1 outp lxp [expr {$xcx1 - $::sx / 2.0 + 1.6}] [expr {$xcx1 + $::sx / 2.0 - 1.0}] 1] \
    [list XCx_p2 $::wx $xcx2 outp lxp [expr {$xcx2 + $::sx / 2.0 - 1.6}] [expr {$xcx2 - $::sx / 2.0 + 1.0}] 1]] {
    lappend ::caplist $c
    lassign $c name w x top bot xt xb down
    lappend ::caplist [list [mirror_name $name] $w [expr {-$x}] [mirror_net $top] [mirror_net $bot] \
        [expr {-$xt}] [expr {-$xb}] $down]
}

# ---------------------------------------------------------------------------------------------
# Devices: clusters placed about a centre x, the p side's mirrored to -x in reverse order.
# Item: NAME TYPE WELL W L NF D G S (W of one finger), or {gap G}. PMOS bodies on WELL's net.
# ---------------------------------------------------------------------------------------------
array set ::rowsd {U C_U L1 C_L LG G_L}   ;# channel of the source/drain terminals
array set ::rowg {U G_U L1 G_L LG G_L}    ;# channel of the gates
array set ::rowtap {U C_U L1 C_L LG G_L}
foreach rw {U L1 LG} { set ::rowdevs($rw) {} }
set ::ndev 0

proc item_width {it} {
    if {[lindex $it 0] eq "gap"} { return [lindex $it 1] }
    lassign $it name type well w l nf
    return [expr {[mos_width $l $nf] + $::fg}]
}
proc cluster {rw xc items} {
    set total 0
    foreach it $items { set total [expr {$total + [item_width $it]}] }
    set x [expr {$xc - ($total - $::fg) / 2.0}]
    foreach it $items {
        if {[lindex $it 0] ne "gap"} { lappend ::rowdevs($rw) [concat [list $x] $it] }
        set x [expr {$x + [item_width $it]}]
    }
}
proc pair {rw xc items} {
    cluster $rw $xc $items
    set m {}
    foreach it [lreverse $items] {
        if {[lindex $it 0] eq "gap"} { lappend m $it; continue }
        lassign $it name type well w l nf d g s
        lappend m [list [mirror_name $name] $type $well $w $l $nf [mirror_net $d] [mirror_net $g] [mirror_net $s]]
    }
    cluster $rw [expr {-$xc}] $m
}

# ---- U: over Cs, PMOS (ssm 10u, scm 10u, tin 18u, top-plate tie 0.5u)
# the leading gap matches the tie's width, so the switches keep their place over Cs
pair U [ucenter 2] {
    {gap 4.21}
    {Xtin_n  pmos vdda 3   0.13 6 vinn rstbi vcmi}
    {Xssm_p  pmos vdda 2.5 0.13 4 vinn p2b   tpp}
    {Xscm_p  pmos vdda 2.5 0.13 4 tpp  p1b   vcmi}
    {gap 1}
    {XPt_p   pmos vdda 0.5 0.13 1 tpp  rstbi vcmi}
}
# ---- L1: sampling-phase load under Cx, output ties under Ci_p1, plate switches under Cs
pair L1 $xcx {
    {XPr_p   pmos vdda 0.5 0.13 1 lxp rstbi vcmi}
    {XP1_p   pmos vdda 3   0.13 2 lxp p1b   vcmi}
}
pair L1 [ucenter 3] {
    {XtoutP_p pmos vdda 3   0.3 12 outp rstbi vcmo}
    {gap 3}
    {XtoutN_p nmos vss  3.5 0.3 8  outp rsti  vcmo}
}
pair L1 [ucenter 2] {
    {XsinN_p nmos vss  2   0.3  8 spp p1d   inp}
    {Xsrn_p  nmos vss  3   0.3  4 spp grn_p vrefn}
    {gap 3}
    {XsinP_p pmos vdda 2.5 0.3  8 spp p1db  inp}
    {Xsrp_p  pmos vdda 4   0.13 4 spp grp_p vrefp}
}
# ---- LG: the VDDD logic, L = 0.13 um: reference gates a side, latch and rst buffers between.
# 0.6 um right of the axis, where its drops miss L1's gate drops in G_L (checked below).
cluster LG 0.6 {
    {XgrpN1_p nmos vss  0.6 0.13 1 grp_p    p2d   grp_p.n1}
    {XgrpN2_p nmos vss  0.6 0.13 1 grp_p.n1 q     vss}
    {XgrnN1_p nmos vss  0.6 0.13 1 grn_p    p2db  vss}
    {XgrnN2_p nmos vss  0.6 0.13 1 grn_p    q     vss}
    {gap 3}
    {XgrpP1_p pmos vddd 0.6 0.13 1 grp_p    p2d   vddd}
    {XgrpP2_p pmos vddd 0.6 0.13 1 grp_p    q     vddd}
    {XgrnP1_p pmos vddd 1.2 0.13 1 grn_p.n1 p2db  vddd}
    {XgrnP2_p pmos vddd 1.2 0.13 1 grn_p    q     grn_p.n1}
    {gap 3}
    {Xrb1N    nmos vss  1   0.13 1 rstbi    rst   vss}
    {Xrb2N    nmos vss  1   0.13 1 rsti     rstbi vss}
    {XlgN1    nmos vss  0.6 0.13 1 lg       p1b   lg.n1}
    {XlgN2    nmos vss  0.6 0.13 1 lg.n1    rstbi vss}
    {XlgbN    nmos vss  0.3 0.13 1 lgb      lg    vss}
    {Xld0N    nmos vss  0.3 0.13 1 db0      dfb   vss}
    {XlN1     nmos vss  0.3 0.13 1 db0      lg    lm}
    {XlqN     nmos vss  0.3 0.13 1 q        lm    vss}
    {XlfN     nmos vss  0.3 0.13 1 lf       q     vss}
    {XlN2     nmos vss  0.3 0.13 1 lf       lgb   lm}
    {XlqbN    nmos vss  0.3 0.13 1 qb       q     vss}
    {gap 3}
    {Xrb1P    pmos vddd 2   0.13 1 rstbi    rst   vddd}
    {Xrb2P    pmos vddd 2   0.13 1 rsti     rstbi vddd}
    {XlgP1    pmos vddd 0.6 0.13 1 lg       p1b   vddd}
    {XlgP2    pmos vddd 0.6 0.13 1 lg       rstbi vddd}
    {XlgbP    pmos vddd 0.5 0.13 1 lgb      lg    vddd}
    {Xld0P    pmos vddd 0.5 0.13 1 db0      dfb   vddd}
    {XlP1     pmos vddd 0.5 0.13 1 db0      lgb   lm}
    {XlqP     pmos vddd 0.5 0.13 1 q        lm    vddd}
    {XlfP     pmos vddd 0.5 0.13 1 lf       q     vddd}
    {XlP2     pmos vddd 0.5 0.13 1 lf       lg    lm}
    {XlqbP    pmos vddd 0.5 0.13 1 qb       q     vddd}
    {XgrnP2_n pmos vddd 1.2 0.13 1 grn_n    qb    grn_n.n1}
    {XgrnP1_n pmos vddd 1.2 0.13 1 grn_n.n1 p2db  vddd}
    {XgrpP2_n pmos vddd 0.6 0.13 1 grp_n    qb    vddd}
    {XgrpP1_n pmos vddd 0.6 0.13 1 grp_n    p2d   vddd}
    {gap 3}
    {XgrnN2_n nmos vss  0.6 0.13 1 grn_n    qb    vss}
    {XgrnN1_n nmos vss  0.6 0.13 1 grn_n    p2db  vss}
    {XgrpN2_n nmos vss  0.6 0.13 1 grp_n.n1 qb    vss}
    {XgrpN1_n nmos vss  0.6 0.13 1 grp_n    p2d   grp_n.n1}
}

# ---------------------------------------------------------------------------------------------
# Channels: track order from the top, a p net and its partner on one entry. A p net and its
# partner share a track height where their spans do not meet; ports and the nets of more than
# one channel run on Metal3 edge lines.
# ---------------------------------------------------------------------------------------------
set ::chorder(G_U) {p1b p2b rstbi}
set ::chorder(C_U) {vcmi vdda {tpp tpn} {vinn vinp} vss}
set ::chorder(C_L) {{spp spn} {outp outn} {lxp lxn} vss vdda {inp inn} vrefp vrefn vcmo vcmi}
set ::chorder(G_L) {p1d p1db p1b rstbi rsti {grp_p grp_n} {grn_p grn_n} vss vddd p2d p2db q qb
    lg lgb lm lf db0 dfb rst lg.n1 {grp_p.n1 grp_n.n1} {grn_p.n1 grn_n.n1}}

# Ports in the schematic's order; edge lines left (L), right (R) or both (B), innermost first.
# vinp/vinn are labelled on their own tracks: the summing nodes stay short.
set ::ports {inp inn vinp vinn outp outn vcmi vcmo vrefp vrefn dfb p1 p1b p1d p1db p2 p2b p2d p2db
    rst vdda vddd vss}
set ::localports {vinp vinn}
set ::ledge {outp inp vss vdda vcmi vcmo vrefp vrefn vddd rstbi p1b p2b p1d p1db dfb p2d p1}
set ::redge {outn inn vss vdda vcmi vcmo vrefp vrefn vddd rstbi p1b p2b p1d p1db rst p2db p2}
set ::wide {outp inp outn inn}   ;# edge lines at twice the pitch
set ::labels {tpp tpn spp spn lxp lxn}   ;# inner nets that the benches probe

# ---------------------------------------------------------------------------------------------
# Drops (x only, before the bands are stacked)
# ---------------------------------------------------------------------------------------------
set ::drops {}   ;# {net channel x kind ref}: kind s d g tap cap
proc mos_xs {l nf col0} {
    set coln [expr {$col0 + $nf * [pitch $l]}]
    return [list [expr {$col0-0.75}] [expr {$coln+0.5}] [expr {($col0 + $coln) / 2.0 - 0.25}]]
}
# well and tap groups of a row: consecutive devices of one type and well, split at gaps over 8 um
foreach rw {U L1 LG} {
    set ::rowdevs($rw) [lsort -real -index 0 $::rowdevs($rw)]
    set ::groups($rw) {}
    set cur {}; set prevx {}
    foreach dv $::rowdevs($rw) {
        lassign $dv x name type well w l nf dn gn sn
        set xr [expr {$x + [mos_width $l $nf]}]
        if {$cur ne "" && ([lindex $cur 0] ne "$type $well" || $x - $prevx > 8.0)} {
            lappend ::groups($rw) $cur; set cur {}
        }
        if {$cur eq ""} { set cur [list "$type $well" $x $xr] } else { lset cur 2 $xr }
        set prevx $xr
        lassign [mos_xs $l $nf [expr {$x + $::fl}]] xs xd xg
        lappend ::drops [list $sn $::rowsd($rw) $xs s $name] [list $dn $::rowsd($rw) $xd d $name] \
            [list $gn $::rowg($rw) $xg g $name]
        incr ::ndev
    }
    lappend ::groups($rw) $cur
    foreach gp $::groups($rw) {
        lassign $gp tw xl xr
        lassign $tw type well
        lappend ::drops [list $well $::rowtap($rw) [expr {$xl - 0.6 - 0.35}] tap $rw]
    }
}
foreach c $::caplist {
    lassign $c name w x top bot xt xb down
    lappend ::drops [list $top [expr {$down ? "C_L" : "C_U"}] $xt cap $name] [list $bot C_L $xb cap $name]
}

# nets of each channel, edge nets and the content's extent
set ::xmin 0; set ::xmax 0
foreach rw {U L1 LG} {
    foreach gp $::groups($rw) {
        set ::xmin [expr {min($::xmin, [lindex $gp 1] - 1.6)}]
        set ::xmax [expr {max($::xmax, [lindex $gp 2] + 0.6)}]
    }
}
foreach c $::caplist {
    set hw [expr {([lindex $c 1] + 1.2) / 2.0}]
    set ::xmin [expr {min($::xmin, [lindex $c 2] - $hw)}]
    set ::xmax [expr {max($::xmax, [lindex $c 2] + $hw)}]
}
set ::allnets {}
foreach dp $::drops {
    lassign $dp n ch
    if {![info exists ::netch($n)] || $ch ni $::netch($n)} { lappend ::netch($n) $ch }
    if {$n ni $::allnets} { lappend ::allnets $n }
}
foreach n $::allnets {
    set ::edge($n) ""
    if {$n in $::ledge} { append ::edge($n) L }
    if {$n in $::redge} { append ::edge($n) R }
    if {([llength $::netch($n)] > 1 || ($n in $::ports && $n ni $::localports)) && $::edge($n) eq ""} {
        puts stderr "scnet.tcl: net $n needs an edge line"; exit 1
    }
}
foreach p $::ports {
    if {$p ni $::allnets && $p ni $::ledge && $p ni $::redge} { puts stderr "scnet.tcl: port $p placed nowhere"; exit 1 }
}
# edge line x positions
set kl [expr {$::xmin - 0.8}]; set kr [expr {$::xmax + 0.8}]
foreach n $::ledge {
    set pt [expr {$n in $::wide ? 2 * $::tp : $::tp}]
    set kl [expr {$kl - $pt}]; set ::exl($n) [expr {$kl + $pt - $::tp}]
}
foreach n $::redge {
    set pt [expr {$n in $::wide ? 2 * $::tp : $::tp}]
    set kr [expr {$kr + $pt}]; set ::exr($n) [expr {$kr - $pt + $::tp}]
}
# span of a net's track in a channel: its drops and its edge lines
proc span {n ch} {
    set xs {}
    foreach dp $::drops { lassign $dp dn dc x; if {$dn eq $n && $dc eq $ch} { lappend xs $x } }
    if {[info exists ::exl($n)]} { lappend xs $::exl($n) }
    if {[info exists ::exr($n)]} { lappend xs $::exr($n) }
    if {$xs eq ""} { return "" }
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}
# tracks of each channel: an entry of two nets shares one height when their spans are 1 um apart
foreach ch {G_U C_U C_L G_L} {
    set k 0
    set listed {}
    foreach e $::chorder($ch) {
        set present {}
        foreach n $e { if {$ch in [expr {[info exists ::netch($n)] ? $::netch($n) : {}}]} { lappend present $n } }
        lappend listed {*}$e
        if {$present eq ""} { continue }
        if {[llength $present] == 2} {
            lassign [span [lindex $present 0] $ch] a1 a2
            lassign [span [lindex $present 1] $ch] b1 b2
            if {$a2 + 1.0 < $b1 || $b2 + 1.0 < $a1} {
                foreach n $present { set ::track($n,$ch) $k }
                incr k; continue
            }
        }
        foreach n $present { set ::track($n,$ch) $k; incr k }
    }
    set ::ntr($ch) $k
    foreach dp $::drops {
        lassign $dp n dc
        if {$dc eq $ch && $n ni $listed} { puts stderr "scnet.tcl: net $n has no track in $ch"; exit 1 }
    }
}

# ---------------------------------------------------------------------------------------------
# Bands stacked from the top (y = 0)
# ---------------------------------------------------------------------------------------------
proc channel_at {ch top} {
    set ::chtop($ch) $top
    return [expr {$top - 0.3 - $::tp * $::ntr($ch)}]
}
proc wmax {rw} {
    set m 0
    foreach dv $::rowdevs($rw) { set m [expr {max($m, [lindex $dv 4])}] }
    return $m
}
proc row_at {rw top} {
    set ::rowtop($rw) $top
    set ::rowdb($rw) [expr {$top - 1.2 - [wmax $rw]}]
    return [expr {$::rowdb($rw) - 1.45}]
}
proc tracky {n ch} { return [expr {$::chtop($ch) - 0.3 - $::tp * $::track($n,$ch)}] }

set y [channel_at G_U 0.0]
set y [row_at U $y]
set y [channel_at C_U $y]
# the units' top edge: the lowest C_U track 4 um above it, clear of the top plates' tabs
set ::capy [expr {$y + 0.55 - 4.0}]
set ::capy0 [expr {$::capy - $::su}]
set ::capyc [expr {$::capy - $::su / 2.0}]
# C_L's highest track 0.3 um under Cx's downward top-plate tabs
set y [expr {$::capy0 - 4.05}]
set y [channel_at C_L $y]
set y [row_at L1 $y]
set y [channel_at G_L $y]
set ybottom [row_at LG $y]

# ---------------------------------------------------------------------------------------------
# Drawing: devices, wells and taps, capacitors
# ---------------------------------------------------------------------------------------------
load scnet
box 0 0 0 0
set ::m3 {}   ;# Metal3 drops {net channel x y_from}
foreach rw {U L1 LG} {
    set db $::rowdb($rw)
    set ytop $::rowtop($rw)
    foreach dv $::rowdevs($rw) {
        lassign $dv x name type well w l nf dn gn sn
        lassign [mos_wired $type $name $w $l $nf [expr {$x + $::fl}] $db] sp dp gp
        lappend ::m3 [list $sn $::rowsd($rw) {*}$sp $name] [list $dn $::rowsd($rw) {*}$dp $name] \
            [list $gn $::rowg($rw) {*}$gp $name]
    }
    set tapy [expr {$ytop - 0.2}]
    foreach gp $::groups($rw) {
        lassign $gp tw xl xr
        lassign $tw type well
        set t0 [expr {$xl - 0.6}]; set t1 [expr {$xr + 0.3}]
        if {$type eq "pmos"} {
            r nwell [expr {$xl - 0.9}] [expr {$db - 0.45}] [expr {$xr + 0.6}] [expr {$ytop + 0.2}]
        }
        lappend ::m3 [list $well $::rowtap($rw) [tap_strip $type $t0 $t1 $tapy] $tapy tap]
    }
}

# A unit w wide and 25.77 um tall, centred at x, yc; the top plate's tab (TopMetal1, via5 to a
# Metal5 pad off the bottom plate, via4, via3) and the bottom plate's (Metal5, via4, via3) out of
# the top edge (dir 1) or the bottom edge (dir -1).
proc mim {name w x yc top bot xt xb tdir bdir} {
    set sx [expr {$w + 1.2}]; set s $::su
    set ll [list [expr {$x - $sx/2.0}] [expr {$yc - $s/2.0}]]
    box_um {*}$ll {*}$ll
    magic::gencell sg13g2::cap_cmim $name w $w l $::wu
    select cell $name
    lassign [box values] bx1 by1
    if {abs($bx1 - [lindex $ll 0]) > 0.003 || abs($by1 - [lindex $ll 1]) > 0.003} {
        puts stderr "scnet.tcl: $name placed at $bx1 $by1, expected $ll"; exit 1
    }
    select clear
    set ye [expr {$yc + $tdir * $s / 2.0}]
    set d $tdir
    r metal6 [expr {$xt-1.0}] [expr {$ye-2.5*$d}] [expr {$xt+1.0}] [expr {$ye+3.6*$d}]
    r metal5 [expr {$xt-0.6}] [expr {$ye+1.4*$d}] [expr {$xt+0.6}] [expr {$ye+3.3*$d}]
    via via5 $xt [expr {$ye+2.4*$d}] 0.45
    via via4 $xt [expr {$ye+1.7*$d}]
    r metal4 [expr {$xt-0.3}] [expr {$ye+1.5*$d}] [expr {$xt+0.3}] [expr {$ye+2.6*$d}]
    via via3 $xt [expr {$ye+2.3*$d}]
    lappend ::m3 [list $top [expr {$tdir > 0 ? "C_U" : "C_L"}] $xt [expr {$ye+2.3*$d}] $name]
    set ye [expr {$yc + $bdir * $s / 2.0}]
    set d $bdir
    r metal5 [expr {$xb-0.3}] [expr {$ye-0.2*$d}] [expr {$xb+0.3}] [expr {$ye+0.8*$d}]
    via via4 $xb [expr {$ye+0.5*$d}]
    r metal4 [expr {$xb-0.3}] [expr {$ye+0.3*$d}] [expr {$xb+0.3}] [expr {$ye+1.5*$d}]
    via via3 $xb [expr {$ye+1.2*$d}]
    lappend ::m3 [list $bot C_L $xb [expr {$ye+1.2*$d}] $name]
}
foreach c $::caplist {
    lassign $c name w x top bot xt xb down
    mim $name $w $x $::capyc $top $bot $xt $xb [expr {$down ? -1 : 1}] -1
}

# ---------------------------------------------------------------------------------------------
# Wiring: drops, tracks, edge lines
# ---------------------------------------------------------------------------------------------
# Metal3 drops of other nets must keep 0.21 um apart where they pass the same heights
set segs {}
foreach dp $::m3 {
    lassign $dp n ch x y ref
    set ty [tracky $n $ch]
    lappend segs [list $n $ch $x [expr {min($y,$ty)-0.15}] [expr {max($y,$ty)+0.15}] $ref]
}
set meet 0
foreach a $segs {
    lassign $a na ca xa ya1 ya2 ra
    foreach b $segs {
        lassign $b nb cb xb yb1 yb2 rb
        # drops of one net on one track either coincide or keep their via3s apart
        if {$na eq $nb && $ca eq $cb && abs($xa - $xb) > 0.001 && abs($xa - $xb) < 0.6} {
            puts stderr [format "scnet.tcl: two drops of %s (%s, %s) %.2f um apart in %s" $na $ra $rb [expr {abs($xa-$xb)}] $ca]
            set meet 1
        }
        if {$na eq $nb || abs($xa - $xb) >= 0.51 || $ya2 + 0.21 <= $yb1 || $yb2 + 0.21 <= $ya1} { continue }
        puts stderr [format "scnet.tcl: drops of %s (%s) and %s (%s) meet at x %.2f / %.2f in %s" $na $ra $nb $rb $xa $xb $ca]
        set meet 1
    }
}
if {$meet} { exit 1 }
foreach dp $::m3 {
    lassign $dp n ch x y
    set ty [tracky $n $ch]
    r metal3 [expr {$x-0.15}] [expr {min($y,$ty)-0.15}] [expr {$x+0.15}] [expr {max($y,$ty)+0.15}]
    via via3 $x $ty
}
foreach ch {G_U C_U C_L G_L} {
    foreach n $::allnets {
        if {![info exists ::track($n,$ch)]} { continue }
        lassign [span $n $ch] x1 x2
        set ty [tracky $n $ch]
        r metal4 [expr {$x1-0.15}] [expr {$ty-0.15}] [expr {$x2+0.15}] [expr {$ty+0.15}]
    }
}
set ::ytop 0.0
foreach n [lsort -unique [concat $::ledge $::redge]] {
    set ys {}
    if {[info exists ::netch($n)]} { foreach ch $::netch($n) { lappend ys [tracky $n $ch] } }
    if {$ys eq ""} {
        # a port that no device uses (the phase bus's p1 and p2): a stub at the top
        set y1 [expr {$::ytop - 2.0}]; set y2 $::ytop
    } else {
        set ys [lsort -real $ys]
        set y1 [expr {[lindex $ys 0] - 0.15}]; set y2 [expr {[lindex $ys end] + 1.0}]
        if {$y2 - $y1 < 2.0} { set y1 [expr {$y2 - 2.0}] }
    }
    set ::ey($n) $y2
    foreach arr {exl exr} {
        if {![info exists ::${arr}($n)]} { continue }
        set x [set ::${arr}($n)]
        r metal3 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
        foreach y $ys { via via3 $x $y }
    }
}

# ---------------------------------------------------------------------------------------------
# Labels: ports on their edge lines (the summing nodes on their tracks), probed nets on tracks
# ---------------------------------------------------------------------------------------------
set pidx 0
foreach n $::ports {
    incr pidx
    if {$n in $::localports} {
        set ch C_U
        lassign [span $n $ch] x1 x2
        set x [expr {abs($x1) < abs($x2) ? $x1 : $x2}]
        set y [tracky $n $ch]
        box_um [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
        label $n FreeSans 0.2 0 0 0 c metal4
    } else {
        set x [expr {[info exists ::exl($n)] ? $::exl($n) : $::exr($n)}]
        set y [expr {$::ey($n) - 0.3}]
        box_um [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
        label $n FreeSans 0.2 0 0 0 c metal3
    }
    port make $pidx
}
foreach n $::labels {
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
# first-order sensitivity of Cs/Ci to a linear gradient: (Cs/Ci)' / (Cs/Ci) = g (x_Cs - mean x_Ci)
# (every unit's centre is on one row: y is the same for all)
foreach c $::caplist { set ::capc(x,[lindex $c 0]) [lindex $c 2]; set ::capc(y,[lindex $c 0]) $::capyc }
foreach a {x y} {
    foreach sd {p n} {
        set g($a,$sd) [expr {$::capc($a,XCs_$sd) - ($::capc($a,XCi_${sd}1) + $::capc($a,XCi_${sd}2)) / 2.0}]
        puts [format "ratio_%s_gradient_%s_um = %.3f" $sd $a $g($a,$sd)]
    }
    puts [format "ratio_pn_gradient_%s_um = %.3f" $a [expr {$g($a,p) - $g($a,n)}]]
}
puts [format "sides_centroid_offset_x_um = %.3f" [expr {$::capc(x,XCs_n) - $::capc(x,XCs_p)}]]
puts [format "scnet_width_um = %.2f" [expr {$cx2 - $cx1}]]
puts [format "scnet_height_um = %.2f" [expr {$cy2 - $cy1}]]
puts [format "scnet_area_um2 = %.1f" [expr {($cx2 - $cx1) * ($cy2 - $cy1)}]]
puts "devices_placed = $::ndev"

set out [expr {[info exists env(SCNET_GDS)] ? $env(SCNET_GDS) : "build/layout/scnet.gds"}]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
