# core.tcl: the drawn core of the integrator (ota + cmfb + the vbcm replica), Magic Tcl on the
# kit's device generators (IHP SG13G2). Built by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes build/layout/core.gds and prints the core's size. signoff's DRC and LVS are the judges;
# layout/kit_rules.py measures the tie distance and the space beside wide lines.
#
# Plan (architecture, section Drawn core). Rows of devices, top to bottom, the p side of the
# differential circuit left of the axis x = 0 and the n side mirrored to its right:
#   R1  PMOS cascodes KA, KA2, KD                         (nwell, n-tap strip)
#   R2  PMOS NCA: A, A' and D interdigitated on one gate line
#   R3  PMOS NCA: B and C, the PD clamps of gp and the PD inverter's PMOS
#   R4  NMOS NCAs, their cascodes and PD clamps          (p-tap strip in every NMOS row)
#   R5  the two CM devices and the vbcm replica interdigitated on the axis, its cascode, PD devices
#   R6  input pair, fingers A B B A between dummies     } common centroid: each device has two
#   R7  input pair, fingers B A A B between dummies     } fingers in each row, diagonally paired
#   R8  tail and its cascode on the axis
#   R9  CMFB PMOS switches; R10 CMFB NMOS switches
#   R11 CMFB capacitors Cc and Cr, equal cap_cmim units a side, symmetric about the axis
# Wiring is one fixed scheme, no search: each device's sources are strapped on Metal1 and its
# drains on Metal2 under it, its gates on the generator's strap above it; every terminal drops
# on Metal3 into the channel under its row, where each net has one Metal4 track; a net that
# appears in more than one channel, or is a port, joins its tracks with a Metal3 line at the
# block's left or right edge, where the port is labelled. The NCA gate nets join theirs on a
# Metal5 spine beside the axis instead.

source [file join [file dirname [info script]] draw.tcl]
set ::tp 0.7   ;# pitch of the Metal4 tracks and the Metal3 edge lines (0.3 wide, 0.4 apart)

# ---------------------------------------------------------------------------------------------
# Devices. dev ROW NAME TYPE W L NF D G S: W is the width of one finger; the fingers of a
# schematic device may be split over several generated units (their widths add up in LVS).
# Bulk: PMOS on vdda (the row's nwell), NMOS on vss (the substrate).
# ---------------------------------------------------------------------------------------------
set ::rowlist {}
proc row {name type} { lappend ::rowlist $name; set ::rowtype($name) $type; set ::rowdevs($name) {} }
proc dev {row name w l nf d g s} {
    lappend ::rowdevs($row) [list $name $w $l $nf $d $g $s]
}
proc gap {row g} { lappend ::rowdevs($row) [list _gap $g] }

# a device's footprint (draw.tcl's mos_width) and the space to the next
proc fpw {d} {
    if {[lindex $d 0] eq "_gap"} { return [lindex $d 1] }
    lassign $d name w l nf
    return [expr {[mos_width $l $nf] + $::fg}]
}

# ---- R1: PMOS cascodes on vbcp, 4 um fingers, L 0.4 (ota: KA 32u, KA2 16u, KD 32u a side)
row R1 pmos
dev R1 XPKAp  4 0.4 8 gp_p vbcp da_p
dev R1 XPKA2p 4 0.4 4 gn_n vbcp dc_p
dev R1 XPKDp  4 0.4 8 outp vbcp do_p
gap R1 0.6
dev R1 XPKDn  4 0.4 8 outn vbcp do_n
dev R1 XPKA2n 4 0.4 4 gn_p vbcp dc_n
dev R1 XPKAn  4 0.4 8 gp_n vbcp da_n
# ---- R2: NCA A (16u), A' (8u) and D (8u) a side, 2 um fingers, units of 4: A D A A' / A' A D A
row R2 pmos
dev R2 XPAp_1  2 0.3 4 da_p gp_p yp_p
dev R2 XPDp    2 0.3 4 do_p gp_p vdda
dev R2 XPAp_2  2 0.3 4 da_p gp_p yp_p
dev R2 XPA2p   2 0.3 4 dc_p gp_p yp_p
gap R2 0.6
dev R2 XPA2n   2 0.3 4 dc_n gp_n yp_n
dev R2 XPAn_2  2 0.3 4 da_n gp_n yp_n
dev R2 XPDn    2 0.3 4 do_n gp_n vdda
dev R2 XPAn_1  2 0.3 4 da_n gp_n yp_n
# ---- R3: NCA B (18u) and C (6u), 2 um fingers; PD clamps of gp (0.5u/0.13u), PD inverter PMOS
row R3 pmos
dev R3 XCLpp  0.5 0.13 1 gp_p pdb vdda
dev R3 XPBp   2 0.3 9 yp_p gp_n vdda
dev R3 XPCp   2 0.3 3 yp_p gp_p vdda
dev R3 XIpdP  0.6 0.13 1 pdb pd vdda
dev R3 XPCn   2 0.3 3 yp_n gp_n vdda
dev R3 XPBn   2 0.3 9 yp_n gp_p vdda
dev R3 XCLpn  0.5 0.13 1 gp_n pdb vdda
# ---- R4: NMOS NCAs a side: KA 6u/0.6, A 4u, B 3u, C 1u, D 2u (1 um fingers), KD 8u/0.6; PD clamps
row R4 nmos
dev R4 XCLnp  0.5 0.13 1 gn_p pd vss
dev R4 XNKAp  2 0.6 3 gn_p vbcn dna_p
dev R4 XNAp   1 0.3 4 dna_p gn_p yn_p
dev R4 XNBp   1 0.3 3 yn_p gn_n vss
dev R4 XNCp   1 0.3 1 yn_p gn_p vss
dev R4 XNDp   1 0.3 2 dno_p gn_p vss
dev R4 XNKDp  2 0.6 4 outp vbcn dno_p
gap R4 0.6
dev R4 XNKDn  2 0.6 4 outn vbcn dno_n
dev R4 XNDn   1 0.3 2 dno_n gn_n vss
dev R4 XNCn   1 0.3 1 yn_n gn_n vss
dev R4 XNBn   1 0.3 3 yn_n gn_p vss
dev R4 XNAn   1 0.3 4 dna_n gn_n yn_n
dev R4 XNKAn  2 0.6 3 gn_n vbcn dna_n
dev R4 XCLnn  0.5 0.13 1 gn_n pd vss
# ---- R5: CM devices (10u/1u a side) and the replica (8.9u/1u) interdigitated about the axis,
# two-finger units: CMp R CMn | CMn R CMp; the replica's cascode and PD devices beside
row R5 nmos
dev R5 XIpdN  0.5 0.13 1 pdb pd vss
dev R5 XRK    1.6 0.6 2 ibcm vbcn rd
dev R5 XNCMp_1 2.5 1 2 dno_p vcmg vss
dev R5 XR_1    2.225 1 2 rd ibcm vss
dev R5 XNCMn_1 2.5 1 2 dno_n vcmg vss
dev R5 XNCMn_2 2.5 1 2 dno_n vcmg vss
dev R5 XR_2    2.225 1 2 rd ibcm vss
dev R5 XNCMp_2 2.5 1 2 dno_p vcmg vss
dev R5 XRpd   0.5 0.13 1 ibcm pd vss
# ---- R6, R7: input pair (8u/0.3u each, four 2 um fingers), A = XM1 (inp), B = XM2 (inn);
# dummies (gate, source and drain on vss) at both ends of each row
row R6 nmos
dev R6 XDM_1  2 0.3 1 vss vss vss
dev R6 XM1_1  2 0.3 1 gp_p inp tail
dev R6 XM2_1  2 0.3 1 gp_n inn tail
dev R6 XM2_2  2 0.3 1 gp_n inn tail
dev R6 XM1_2  2 0.3 1 gp_p inp tail
dev R6 XDM_2  2 0.3 1 vss vss vss
row R7 nmos
dev R7 XDM_3  2 0.3 1 vss vss vss
dev R7 XM2_3  2 0.3 1 gp_n inn tail
dev R7 XM1_3  2 0.3 1 gp_p inp tail
dev R7 XM1_4  2 0.3 1 gp_p inp tail
dev R7 XM2_4  2 0.3 1 gp_n inn tail
dev R7 XDM_4  2 0.3 1 vss vss vss
# ---- R8: tail 20u/2u and its cascode 20u/0.5u, five 4 um fingers each, on the axis
row R8 nmos
dev R8 XMTK   4 0.5 5 tail vbcn tailc
dev R8 XMT    4 2 5 tailc vbn vss
# ---- R9: CMFB PMOS switches (3u/0.3u) of the c1b / c2b halves of the TGs
row R9 pmos
dev R9 XP1ap  3 0.3 1 arp c1b vcmo
dev R9 XP2ap  3 0.3 1 arp c2b outp
gap R9 0.6
dev R9 XP2an  3 0.3 1 arn c2b outn
dev R9 XP1an  3 0.3 1 arn c1b vcmo
# ---- R10: CMFB NMOS switches (1u/0.3u), the c2 dummies on vcmfb (0.2u/0.3u) and the rst tie of
# vcmfb (2u/0.3u)
row R10 nmos
dev R10 XN1bp  1 0.3 1 brp c1 ibcm
dev R10 XN2bp  1 0.3 1 brp c2 vcmfb
dev R10 XN2dp  0.2 0.3 1 vcmfb c2b vcmfb
dev R10 XN1ap  1 0.3 1 arp c1 vcmo
dev R10 XN2ap  1 0.3 1 arp c2 outp
dev R10 XNrs   2 0.3 1 vcmfb rst ibcm
dev R10 XN2an  1 0.3 1 arn c2 outn
dev R10 XN1an  1 0.3 1 arn c1 vcmo
dev R10 XN2dn  0.2 0.3 1 vcmfb c2b vcmfb
dev R10 XN2bn  1 0.3 1 brn c2 vcmfb
dev R10 XN1bn  1 0.3 1 brn c1 ibcm
# The dummies' drains join their sources at the device and share their drop, so that each dummy
# has one vcmfb drop beside its c2b drop, as each switch has beside its c2 drop.
set ::tied {XN2dp XN2dn}

# CMFB capacitors, below R10: name, side (um), top plate net, bottom plate net; left to right
set ::caps {
    {XCcp 8.8 vcmfb outp}
    {XCrp 9.9 brp arp}
    {XCrn 9.9 brn arn}
    {XCcn 8.8 vcmfb outn}
}

# Ports: left or right edge (the p side's nets left, the n side's right, shared ones balanced)
set ::ports {inp inn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmg vdda vss}
array set ::edge {
    inp L outp L vbcp L vbn L pd L c1 L c1b L vcmo L vdda L rst L
    inn R outn R vbcn R ibcm R c2 R c2b R vss R
    yp_p L da_p L dc_p L do_p L dna_p L yn_p L dno_p L arp L brp L
    yp_n R da_n R dc_n R do_n R dna_n R yn_n R dno_n R arn R brn R
    tail B tailc B pdb L rd B vcmfb B vcmg B
}
# B: the nets common to both sides run to both edges, so that the channels stay mirror-symmetric
# and each side's signals see the same neighbours

# The NCA gate nets run no edge line: their tracks end at a Metal5 spine at this x, beside the
# axis, which joins them. Their capacitance sets the loop's second pole, and the edge lines and
# full-width tracks had given gp_p/gp_n about 80 fF each. Each spine lies among its net's drops,
# so that its tracks hardly reach beyond them.
array set ::spine {gp_p -3.5 gp_n 3.5 gn_n -9.29 gn_p 14.01}

# Track order in a channel (and edge lines on a side), so that the coupling between lines is
# symmetric and away from the clocks: the p side's signals, then the signals common to both sides,
# then the n side's in mirror order (each p net's neighbours mirror its partner's); then vss and
# vdda, the inputs, the other supply and bias lines, which shield the signals from the clocks and
# PD lines that come last.
set ::supplies {vss vdda vcmo vbcn vbcp vbn ibcm}
set ::clocks {c1 c1b c2 c2b rst pd pdb}
proc partner {n} {
    if {[regexp {^(.*)_p$} $n -> b]} { return ${b}_n }
    if {[regexp {^(.*)_n$} $n -> b]} { return ${b}_p }
    array set m {outp outn outn outp inp inn inn inp arp arn arn arp brp brn brn brp}
    if {[info exists m($n)]} { return $m($n) }
    return ""
}
proc side {n} {
    if {[regexp {_p$} $n] || $n in {outp inp arp brp}} { return p }
    if {[regexp {_n$} $n] || $n in {outn inn arn brn}} { return n }
    return c
}
proc order_nets {nets} {
    set ps {}; set cs {}; set ns {}; set sup {}; set clk {}; set ins {}
    foreach n $nets {
        if {$n in $::supplies} { lappend sup $n } elseif {$n in $::clocks} { lappend clk $n } \
        elseif {$n in {inp inn}} { lappend ins $n } \
        else { switch [side $n] { p { lappend ps $n } c { lappend cs $n } n { lappend ns $n } } }
    }
    set ps [lsort $ps]
    set nord {}
    foreach n [lreverse $ps] { if {[partner $n] in $ns} { lappend nord [partner $n] } }
    foreach n [lsort $ns] { if {$n ni $nord} { lappend nord $n } }
    # the inputs behind vss or vdda, away from the NCA gates that the pair drives
    set sorder {}
    foreach n {vss vdda} { if {$n in $sup} { lappend sorder $n } }
    lappend sorder {*}[lsort $ins]
    foreach n $::supplies { if {$n in $sup && $n ni {vss vdda}} { lappend sorder $n } }
    set corder {}
    foreach n $::clocks { if {$n in $clk} { lappend corder $n } }
    return [concat $ps [lsort $cs] $nord $sorder $corder]
}

# ---------------------------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------------------------
load core
box 0 0 0 0

set ::drops {}      ;# {net channel x y_from}
set ::xmin 0; set ::xmax 0
set ::ndev 0

set y_top 0.0
set chan 0
foreach rw $::rowlist {
    set type $::rowtype($rw)
    set devs $::rowdevs($rw)
    set wmax 0; set total 0
    foreach d $devs {
        set total [expr {$total + [fpw $d]}]
        if {[lindex $d 0] ne "_gap" && [lindex $d 1] > $wmax} { set wmax [lindex $d 1] }
    }
    set total [expr {$total - $::fg}]
    set x [expr {-$total / 2.0}]
    set xl $x; set xr [expr {$x + $total}]
    # tap strip at the top of the row, the tallest device's diffusion 1.2 um under it
    set tapy [expr {$y_top - 0.2}]
    set db [expr {$y_top - 1.2 - $wmax}]
    incr chan
    set ::rowchan($rw) $chan
    foreach d $devs {
        if {[lindex $d 0] eq "_gap"} { set x [expr {$x + [lindex $d 1]}]; continue }
        lassign $d name w l nf dn gn sn
        set col0 [expr {$x + $::fl}]
        set tie [expr {$name in $::tied}]
        lassign [mos_wired $type $name $w $l $nf $col0 $db $tie] sv dv gv
        incr ::ndev
        lappend ::drops [list $sn $chan {*}$sv] [list $gn $chan {*}$gv]
        if {!$tie} { lappend ::drops [list $dn $chan {*}$dv] }
        set x [expr {$x + [fpw $d]}]
    }
    # well and tap strip: n-tap in the nwell for PMOS rows (vdda), p-tap for NMOS rows (vss)
    set t0 [expr {$xl - 0.6}]; set t1 [expr {$xr + 0.3}]
    if {$type eq "pmos"} {
        r nwell [expr {$xl - 0.9}] [expr {$db - 0.45}] [expr {$xr + 0.6}] [expr {$y_top + 0.2}]
        set tnet vdda
    } else {
        set tnet vss
    }
    # the strip's via pair at its left end, left of every device of the row
    lappend ::drops [list $tnet $chan [tap_strip $type $t0 $t1 $tapy] $tapy]
    set ::rowspan($rw) [list [expr {$t0-1.0}] $t1]
    if {$t0 - 1.0 < $::xmin} { set ::xmin [expr {$t0 - 1.0}] }
    if {$xr + 0.9 > $::xmax} { set ::xmax [expr {$xr + 0.9}] }
    # channel under the row: one track a net, in order of first appearance
    set ::chtop($chan) [expr {$db - 1.45}]
    set nets {}
    foreach dp $::drops {
        lassign $dp n c
        if {$c == $chan && [lsearch -exact $nets $n] < 0} { lappend nets $n }
    }
    set ::chnets($chan) [order_nets $nets]
    set ::chspan($chan) $::rowspan($rw)
    set ntr [llength $::chnets($chan)]
    puts [format "row %-3s diffusion bottom %8.3f, channel %8.3f to %8.3f, %d tracks, x %.2f to %.2f" \
        $rw $db $::chtop($chan) [expr {$::chtop($chan) - 0.3 - $::tp * $ntr}] $ntr $xl $xr]
    set y_top [expr {$::chtop($chan) - 0.3 - $::tp * $ntr}]
}

# ---- CMFB capacitors: their plates rise into the last row's channel
# a channel of their own, under the last row's, so that their risers cross no row's drops
incr chan
set lastchan $chan
set ::chtop($lastchan) [expr {$y_top - 0.3}]
set nets {}
foreach c $::caps {
    foreach n [lrange $c 2 3] { if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
}
set ::chnets($lastchan) [order_nets $nets]
set y_top [expr {$::chtop($lastchan) - 0.3 - $::tp * [llength $::chnets($lastchan)]}]
set sides 0.0
foreach c $::caps { set sides [expr {$sides + [lindex $c 1] + 1.2 + 2.0}] }
set x [expr {-($sides - 2.0) / 2.0}]
set capy [expr {$y_top - 3.0}]
foreach c $::caps {
    lassign $c name w top bot
    set s [expr {$w + 1.2}]
    box_um $x [expr {$capy - $s}] $x [expr {$capy - $s}]
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    set y0 [expr {$capy - $s}]
    # bottom plate (Metal5): a tab up, via4, Metal4, via3, then Metal3 up to the channel
    set xb [expr {$x + 1.0}]
    r metal5 [expr {$xb-0.3}] [expr {$capy-0.2}] [expr {$xb+0.3}] [expr {$capy+0.8}]
    via via4 $xb [expr {$capy+0.5}]
    r metal4 [expr {$xb-0.3}] [expr {$capy+0.3}] [expr {$xb+0.3}] [expr {$capy+1.5}]
    via via3 $xb [expr {$capy+1.2}]
    lappend ::drops [list $bot $lastchan $xb [expr {$capy+1.2}]]
    # top plate (TopMetal1 through the cap's contact): a wide tab up, via5 to a Metal5 pad away
    # from the bottom plate, via4, via3, Metal3 up
    set xt [expr {$x + $s - 1.6}]
    r metal6 [expr {$xt-1.0}] [expr {$capy-2.5}] [expr {$xt+1.0}] [expr {$capy+3.6}]
    r metal5 [expr {$xt-0.6}] [expr {$capy+1.4}] [expr {$xt+0.6}] [expr {$capy+3.3}]
    via via5 $xt [expr {$capy+2.4}] 0.45
    via via4 $xt [expr {$capy+1.7}]
    r metal4 [expr {$xt-0.3}] [expr {$capy+1.5}] [expr {$xt+0.3}] [expr {$capy+2.6}]
    via via3 $xt [expr {$capy+2.3}]
    lappend ::drops [list $top $lastchan $xt [expr {$capy+2.3}]]
    set x [expr {$x + $s + 2.0}]
}
set ::chspan($lastchan) [list [expr {-($sides - 2.0) / 2.0}] [expr {$x - 2.0}]]
if {$x - 2.0 > $::xmax} { set ::xmax [expr {$x - 2.0}] }
if {-($sides - 2.0) / 2.0 < $::xmin} { set ::xmin [expr {-($sides - 2.0) / 2.0}] }

# ---------------------------------------------------------------------------------------------
# Wiring: drops, tracks, edge lines
# ---------------------------------------------------------------------------------------------
proc tracky {net c} {
    set k [lsearch -exact $::chnets($c) $net]
    return [expr {$::chtop($c) - 0.3 - $::tp * $k}]
}
# nets that need an edge line: ports, and nets in more than one channel
set ::nets {}
foreach dp $::drops { lassign $dp n c; if {[lsearch -exact $::nets $n] < 0} { lappend ::nets $n } }
foreach n $::nets {
    set cs {}
    foreach dp $::drops { lassign $dp dn c; if {$dn eq $n && [lsearch $cs $c] < 0} { lappend cs $c } }
    set ::netch($n) [lsort -integer $cs]
}
set edgenets {}
foreach n $::nets {
    if {[info exists ::spine($n)]} {
        if {[llength $::netch($n)] < 2 || $n in $::ports} { puts stderr "core.tcl: spine net $n must be internal, in two channels or more"; exit 1 }
        set ::ex($n) [list $::spine($n)]
        continue
    }
    if {[llength $::netch($n)] > 1 || [lsearch -exact $::ports $n] >= 0} { lappend edgenets $n }
}
# innermost first: on the left the p side's order, on the right its mirror (order_nets)
set left {}; set right {}
foreach n $edgenets {
    if {![info exists ::edge($n)]} { puts stderr "core.tcl: net $n needs an edge (L or R)"; exit 1 }
    if {$::edge($n) in {L B}} { lappend left $n }
    if {$::edge($n) in {R B}} { lappend right $n }
}
# On each side: the signals, the side's common nets, vss and vdda, then the input (kept away from
# the internal nodes and the output behind the two supply lines), the other supplies and bias
# lines, the clocks outermost. The right side mirrors the left by partner.
proc edge_order {nets} {
    set o [order_nets $nets]
    set sig {}; set inl {}; set sh {}; set rest {}
    foreach n $o {
        if {$n in {inp inn}} { lappend inl $n } elseif {$n in {vss vdda}} { lappend sh $n } \
        elseif {$n in $::supplies || $n in $::clocks} { lappend rest $n } else { lappend sig $n }
    }
    return [list $sig $sh $inl $rest]
}
lassign [edge_order $left] lsig lsh lin lrest
lassign [edge_order $right] rsig rsh rin rrest
set rs {}
foreach n $lsig {
    if {[partner $n] in $rsig} { lappend rs [partner $n] } elseif {[side $n] eq "c" && $n in $rsig} { lappend rs $n }
}
foreach n $rsig { if {$n ni $rs} { lappend rs $n } }
set ledge [concat $lsig $lsh $lin $lrest]
set redge [concat $rs $rsh $rin $rrest]
set edgenets [lsort -unique [concat $ledge $redge]]
# wider pitch beside the signals and the input: less coupling along the long edge lines
foreach n [concat $lsig $lin $rsig $rin] { set ::epitch($n) [expr {2 * $::tp}] }
foreach p $::ports {
    if {[lsearch -exact $::nets $p] < 0} { puts stderr "core.tcl: port $p has no device"; exit 1 }
}
set kl [expr {$::xmin - 0.8}]; set kr [expr {$::xmax + 0.8}]
foreach n $ledge {
    set pt [expr {[info exists ::epitch($n)] ? $::epitch($n) : $::tp}]
    set kl [expr {$kl - $pt}]; lappend ::ex($n) [expr {$kl + $pt - $::tp}]
}
foreach n $redge {
    set pt [expr {[info exists ::epitch($n)] ? $::epitch($n) : $::tp}]
    set kr [expr {$kr + $pt}]; lappend ::ex($n) [expr {$kr - $pt + $::tp}]
}
# drops: Metal3 from the via2 (or the cap's via3) down or up to the net's track, via3 there
foreach dp $::drops {
    lassign $dp n c x y
    set ty [tracky $n $c]
    r metal3 [expr {$x-0.15}] [expr {min($y,$ty)-0.15}] [expr {$x+0.15}] [expr {max($y,$ty)+0.15}]
    via via3 $x $ty
}
# tracks: Metal4 over the span of the net's drops in the channel, out to its edge line
foreach c [array names ::chnets] {
    foreach n $::chnets($c) {
        set xs {}
        foreach dp $::drops { lassign $dp dn dc x; if {$dn eq $n && $dc == $c} { lappend xs $x } }
        if {[info exists ::ex($n)]} { lappend xs {*}$::ex($n) }
        # vss and vdda run the channel's whole width: they shield the signals from the clocks
        if {$n in {vss vdda}} { lappend xs {*}$::chspan($c) }
        set xs [lsort -real $xs]
        set ty [tracky $n $c]
        r metal4 [expr {[lindex $xs 0]-0.15}] [expr {$ty-0.15}] [expr {[lindex $xs end]+0.15}] [expr {$ty+0.15}]
    }
}
# edge lines: Metal3 through every track of the net, via3 on each; ports labelled on them
set pidx 0
foreach n $edgenets {
    set ys {}
    foreach c $::netch($n) { lappend ys [tracky $n $c] }
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - 0.15}]; set y2 [expr {[lindex $ys end] + 1.0}]
    if {$y2 - $y1 < 2.0} { set y1 [expr {$y2 - 2.0}] }
    foreach x $::ex($n) {
        r metal3 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
        foreach y $ys { via via3 $x $y }
    }
}
# spines: Metal5 through every track of the net, via4 on each
foreach n [lsort [array names ::spine]] {
    set x $::spine($n)
    set ys [lsort -real [lmap c $::netch($n) {tracky $n $c}]]
    r metal5 [expr {$x-0.15}] [expr {[lindex $ys 0]-0.15}] [expr {$x+0.15}] [expr {[lindex $ys end]+0.15}]
    foreach y $ys { via via4 $x $y }
}
foreach n $::ports {
    set ys {}
    foreach c $::netch($n) { lappend ys [tracky $n $c] }
    set y [expr {[lindex [lsort -real $ys] end] + 0.7}]
    set x [lindex $::ex($n) end]
    box_um [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    label $n FreeSans 0.2 0 0 0 c metal3
    incr pidx
    port make $pidx
}

# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------
select top cell
lassign [box values] cx1 cy1 cx2 cy2
set area [expr {($cx2 - $cx1) * ($cy2 - $cy1)}]
puts [format "core_width_um = %.2f" [expr {$cx2 - $cx1}]]
puts [format "core_height_um = %.2f" [expr {$cy2 - $cy1}]]
puts [format "core_area_um2 = %.1f" $area]
puts "devices_placed = $::ndev"

set out [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/layout/core.gds"}]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
