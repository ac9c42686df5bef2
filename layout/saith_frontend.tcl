# saith_bias and saith_buf: the current reference and the bandgap buffer of SAITH (SAITH
# architecture, sections 3 to 5), drawn from the sky130A kit's own devices, each its own cell.
# Run by make in build/layout/frontend:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/saith_frontend.tcl
# Writes saith_bias.gds and saith_buf.gds there and prints the reference's mirror centroids.

source [file join [file dirname [info script]] draw.tcl]

# saith_bias layout: the beta-multiplier current reference of SAITH with its start-up
# (cells/saith_bias.sch; SAITH architecture, sections 4 and 5). Magic Tcl, sky130A.
# proc draw_saith_bias draws cell saith_bias with its lower-left corner at (0,0); helpers bias_*.
# Ports, in the schematic's order: VDD VSS EN I_D I_BN I_BP I_W I_BP2 WHYST.
# Floorplan (um, 90 x 44): the four L=37 resistors stand on the left (they set the height),
# then five metal3 risers (VBP VBN I_D I_BN I_W) joining every row; the PMOS mirror array (3 rows)
# on top, the 10/2 NMOS row (ratio pair, MBP and MBP2) below it, the start-up and enable devices
# at the lower right, and right of them the WHYST inverter and the I_W steering switches. VSS
# metal1 rail along the bottom, VDD metal1 rail along the top; signal ports on the right edge.
# Rows: metal2 tracks, metal1 stubs; risers and drops: metal3.

# PMOS mirror units (pfet 1/4), top row first. R = M3 (diode, VBP), M = M4 (VBN), D = MD (I_D),
# N = MBN (I_BN), X = MXP (start-up sense), W = MW (I_W), H = MWH (the steered I_W unit, drain
# WSW), E = dummy (all terminals VDD). The outer rows are each other's reverse (H standing for
# W) and the middle row is a palindrome but for the D/X pair at its centre, so every group's
# centroid is the array's centre (MD off by 1/9 of half a pitch; I_W's four units exactly).
set ::bias_ptable {
    EDRWMDNRMDHRME
    ERDEMNDXNMEDRE
    EMRWDMRNDMWRDE
}
# NMOS 10/2 row, left to right: M2 x 8 around M1 (2 = M2, 1 = M1), MBP (P) and MBP2 (Q)
# beyond the ratio pair's right dummy, E = dummy (all terminals VSS). MBP2 stands where MBP's
# right dummy was: the start-up stack leaves no room for another column.
set ::bias_ntable {E 2 2 2 2 1 2 2 2 2 E P Q}
# Resistor row, left to right: a dummy at both ends.
set ::bias_rtable {E R4 R3 R2 R1 E}

set ::bias_W 90.0              ;# cell width
set ::bias_H 44.0              ;# cell height (the resistors' 41.2 um and the two rails)
# PMOS array: pitch 5.0 x 7.0 (unit diffusion 4.58 x 1; metal1 stubs 0.7 apart between units)
set ::bias_px 5.0
set ::bias_py 7.0
set ::bias_xp0 17.5            ;# centre of array column 0
set ::bias_yp2 41.7            ;# diffusion centre of the top row
# a row's drain tracks (metal2) below its units, 0.6 apart: offset from the diffusion centre;
# X (middle row) and WSW (top row) share the lowest
array set ::bias_ptk {VBP -1.1 VBN -1.7 I_D -2.3 I_BN -2.9 I_W -3.5 X -4.1 WSW -4.1}
array set ::bias_pnet {R VBP M VBN D I_D N I_BN X X W I_W H WSW}
# NMOS row: pitch 3.3 (diffusion 2.58); tracks below the row, the gate track above
set ::bias_xn0 17.0
set ::bias_yn 9.55
array set ::bias_ntk {NR 1.6 VBP 2.35 VBN 3.1 I_BP 3.85 I_BP2 4.6}
set ::bias_ygn 15.2
# metal3 risers beside the arrays, one a net
array set ::bias_rx {VBP 10.6 VBN 11.5 I_D 12.4 I_BN 13.3 I_W 14.2}
# resistors: centres 1.5 apart (0.69 bodies, 0.81 gaps), bottom heads at y 1.3
set ::bias_xr0 1.2
set ::bias_yr0 1.3
# start-up lines (metal2), under the start-up PMOS and above the start-up NMOS; right of them,
# at the same heights, the lines of the WHYST inverter and the I_W steering switches
array set ::bias_sl {VBP 11.2 VBN 11.95 X 12.7 ENB 13.45 EN 14.2 WSW 11.2 WHYST 11.95 WHYSTB 12.7 IW 13.45}

# ---- small drawing helpers
# metal1 stub (0.3 wide) from a terminal at x down or up to y, with a via1 there
proc bias_stub {x yt y} { vwire metal1 $x $yt $y 0.3; pad1 $x $y }

# ---- devices from the kit's generator
# bias_dev makes one device cell for a parameter set (once) and notes, in internal units,
# its bounding box, its diffusion (a resistor: its contact heads' span) and its gate contact
# (a resistor: its body). Returns the key for bias_put.
proc bias_dev {model args} {
    global bias_geo bias_top
    set key "$model $args"
    if {[info exists bias_geo($key)]} { return $key }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model bias_tmp {*}$args
    set def [instance list celldef bias_tmp]
    select cell bias_tmp
    delete
    load $def
    select top cell
    set bb [box values]
    switch -glob $model {
        p* { set dl pdiff; set gl polycont }
        n* { set dl ndiff; set gl polycont }
        default { set dl xpolycontact; set gl ppolyres }
    }
    select area $dl
    set db [select bbox]
    select clear
    box values {*}$bb
    select area $gl
    set pb [select bbox]
    select clear
    load $bias_top
    set bias_geo($key) [list $def $bb $db $pb]
    return $key
}

# Place one device of key as instance name with its diffusion (a resistor: its body) centred
# on (cx, cy). Returns its terminals in um: a MOS {S {x1 y1 x2 y2} D {..} G {..}} (S the left
# contact column, D the right one, G the gate pad); a resistor {B {..} T {..}}, the bottom and
# top heads' metal1.
proc bias_put {key name cx cy} {
    global bias_geo
    lassign $bias_geo($key) def bb db pb
    lassign [centre_on $bb $db $cx $cy] u v ox oy
    box $u $v $u $v
    getcell $def
    identify $name
    set db [shifted $db $ox $oy]
    set pb [shifted $pb $ox $oy]
    if {[string match *res* $key]} {
        # heads: metal1 0.05 inside the contact poly, from its ends to the body
        lassign $db dx1 dy1 dx2 dy2
        lassign $pb - py1 - py2
        return [dict create \
            B [list [expr {$dx1+0.05}] [expr {$dy1+0.03}] [expr {$dx2-0.05}] [expr {$py1-0.03}]] \
            T [list [expr {$dx1+0.05}] [expr {$py2+0.03}] [expr {$dx2-0.05}] [expr {$dy2-0.03}]]]
    }
    return [mos_terms $db $pb]
}

# A dummy MOS: metal1 over both contact columns and the gate pad (all one net).
proc bias_dummy {m} {
    lassign [dict get $m S] sx1 sy1
    lassign [dict get $m D] - - dx2 dy2
    lassign [dict get $m G] - gy1 - gy2
    rect metal1 $sx1 [expr {min($sy1, $gy1)}] $dx2 [expr {max($dy2, $gy2)}]
}

# A start-up MOS: gate pad straight to its line; drain jogs 0.6 clear of the gate, then to
# its line (as the comparator's small devices). Returns the terminals.
proc bias_small {name key x y gnet dnet} {
    global bias_sl
    set m [bias_put $key $name $x $y]
    set g [dict get $m G]
    bias_stub $x [cy $g] $bias_sl($gnet)
    if {$dnet ne ""} {
        set d [dict get $m D]
        set xd [expr {[lindex $d 2] + 0.6}]
        hwire metal1 [lindex $d 0] [expr {$xd + 0.15}] $y 0.3
        bias_stub $xd $y $bias_sl($dnet)
    }
    return $m
}

# Print each mirror group's centroid offset from its array's centre, in um.
proc bias_centroids {} {
    global bias_ptable bias_ntable bias_px bias_py
    set rows $bias_ptable
    set nc [string length [lindex $rows 0]]
    foreach g {R M D N X W H WH} {
        set n 0; set sx 0.0; set sy 0.0
        for {set r 0} {$r < 3} {incr r} {
            for {set c 0} {$c < $nc} {incr c} {
                if {[string first [string index [lindex $rows $r] $c] $g] >= 0} {
                    incr n; set sx [expr {$sx + $c}]; set sy [expr {$sy - $r}]
                }
            }
        }
        puts [format "centroid pmos %s: %2d units, dx %+.3f um, dy %+.3f um" $g $n \
            [expr {($sx/$n - ($nc-1)/2.0) * $bias_px}] [expr {($sy/$n + 1.0) * $bias_py}]]
    }
    set nc [llength $bias_ntable]
    foreach g {2 1} {
        set n 0; set sx 0.0
        for {set c 0} {$c < 11} {incr c} {
            if {[lindex $bias_ntable $c] eq $g} { incr n; set sx [expr {$sx + $c}] }
        }
        puts [format "centroid nmos %s: %2d units, dx %+.3f um (about the pair's dummies)" $g $n \
            [expr {($sx/$n - 5.0) * 3.3}]]
    }
}

proc draw_saith_bias {} {
    global bias_top bias_W bias_H bias_ptable bias_ntable bias_rtable bias_px bias_py bias_xp0
    global bias_yp2 bias_ptk bias_pnet bias_xn0 bias_yn bias_ntk bias_ygn bias_rx bias_xr0
    global bias_yr0 bias_sl
    set bias_top saith_bias
    load saith_bias -force
    set W $bias_W; set H $bias_H

    # ---- rails: VSS metal1 on a substrate tap along the bottom, VDD metal1 along the top
    # (n-well tap under it over the PMOS array)
    rect metal1 0 0 $W 0.8
    tap p 0.3 0.15 [expr {$W - 0.3}] 0.65
    rect metal1 0 [expr {$H - 0.8}] $W $H

    # ---- resistors: res_high_po_0p69 L=37, one row, a dummy at both ends; series chain
    # NR - R1 - R2 - R3 - R4 - VSS, linked alternately at the top and bottom heads
    set kr [bias_dev res_high_po_0p69 w 0.69 l 37 guard 0]
    set k 0
    foreach g $bias_rtable {
        set x [expr {$bias_xr0 + 1.5 * $k}]
        set rr($g,$k) [bias_put $kr X${g}_$k $x [expr {$bias_yr0 + 20.58}]]
        set xr($k) $x
        incr k
    }
    lassign [dict get $rr(R4,1) B] - by1
    set yb [cy [dict get $rr(R4,1) B]]
    set yt [cy [dict get $rr(R4,1) T]]
    rect metal1 [expr {$xr(1) - 0.3}] 0.4 [expr {$xr(1) + 0.3}] [expr {$by1 + 0.2}]  ;# R4 to VSS
    hwire metal1 [expr {$xr(2) - 0.295}] [expr {$xr(3) + 0.295}] $yb 0.6          ;# R3-R2
    hwire metal1 [expr {$xr(1) - 0.295}] [expr {$xr(2) + 0.295}] $yt 0.6          ;# R4-R3
    hwire metal1 [expr {$xr(3) - 0.295}] [expr {$xr(4) + 0.295}] $yt 0.6          ;# R2-R1
    pad1 $xr(4) $bias_ntk(NR)                                                   ;# R1 to NR
    # dummies: both heads to a VSS strap outside the row
    foreach kd {0 5} xs [list [expr {$xr(0) - 0.8}] [expr {$xr(5) + 0.8}]] {
        rect metal1 [expr {$xr($kd) - 0.3}] 0.4 [expr {$xr($kd) + 0.3}] [expr {$by1 + 0.2}]
        vwire metal1 $xs 0.4 [expr {$yt + 0.3}] 0.3
        hwire metal1 $xs $xr($kd) $yt 0.6
    }

    # ---- PMOS mirror array: pfet 1/4 units, gate contacts on top (to the row's VBP gate
    # track), drains down to the row's tracks, sources down to the VDD strip under each row
    set kp [bias_dev pfet_01v8 w 1 l 4 nf 1 guard 0 topc 1 botc 0]
    set nc [string length [lindex $bias_ptable 0]]
    set xl [expr {$bias_xp0 - 3.2}]; set xe [expr {$bias_xp0 + ($nc - 1) * $bias_px + 3.2}]
    rect nwell [expr {$xl - 0.3}] [expr {$bias_yp2 - 2*$bias_py - 5.5}] [expr {$xe + 0.3}] $H
    tap n [expr {$xl + 0.2}] [expr {$H - 0.7}] [expr {$xe - 0.2}] [expr {$H - 0.2}]
    for {set r 0} {$r < 3} {incr r} {
        set y [expr {$bias_yp2 - $r * $bias_py}]
        set yg [expr {$y + 1.05}]
        set yv [expr {$y - 4.9}]
        # VDD strip on an n-well tap, and the tracks (metal2) from the risers across the row
        rect metal1 $xl [expr {$yv - 0.3}] $xe [expr {$yv + 0.3}]
        tap n [expr {$xl + 0.2}] [expr {$yv - 0.25}] [expr {$xe - 0.2}] [expr {$yv + 0.25}]
        hwire metal2 [expr {$bias_rx(VBP) - 0.2}] $xe $yg 0.4
        pad2 $bias_rx(VBP) $yg
        foreach net {VBP VBN I_D I_BN I_W} {
            set ty [expr {$y + $bias_ptk($net)}]
            set x2 [expr {($r == 2 && $net in {I_D I_BN I_W}) ? $W : $xe}]
            hwire metal2 [expr {$bias_rx($net) - 0.2}] $x2 $ty 0.4
            pad2 $bias_rx($net) $ty
        }
        for {set c 0} {$c < $nc} {incr c} {
            set g [string index [lindex $bias_ptable $r] $c]
            set x [expr {$bias_xp0 + $c * $bias_px}]
            set m [bias_put $kp XP${g}_${r}_$c $x $y]
            set s [dict get $m S]; set d [dict get $m D]
            vwire metal1 [cx $s] [expr {$yv + 0.2}] [expr {[lindex $s 1] + 0.1}] 0.3
            if {$g eq "E"} { bias_dummy $m; continue }
            vwire metal1 $x [lindex [dict get $m G] 1] $yg 0.4
            pad1 $x $yg
            bias_stub [cx $d] [expr {[lindex $d 1] + 0.1}] [expr {$y + $bias_ptk($bias_pnet($g))}]
            if {$g eq "X"} { set xX $x }
            if {$g eq "H"} { set xH $x; set yH $y }
        }
    }
    # X track: in the middle row only, from MXP to the start-up drop
    set yX [expr {$bias_yp2 - $bias_py + $bias_ptk(X)}]
    hwire metal2 [expr {$xX + 1.9}] 60.5 $yX 0.4
    # VDD: the strips joined to the top rail at both ends of the array
    set yv0 [expr {$bias_yp2 - 2*$bias_py - 4.9}]
    rect metal1 [expr {$xl - 0.5}] [expr {$yv0 - 0.3}] $xl $H
    rect metal1 $xe [expr {$yv0 - 0.3}] [expr {$xe + 0.5}] $H
    # risers (metal3) joining the rows' tracks and the NMOS row's
    set y0 [expr {$bias_yp2 - 2*$bias_py}]
    vwire metal3 $bias_rx(VBP) [expr {$bias_ntk(VBP) - 0.2}] [expr {$bias_yp2 + 1.25}] 0.4
    vwire metal3 $bias_rx(VBN) [expr {$bias_ntk(VBN) - 0.2}] [expr {$bias_yp2 + $bias_ptk(VBN) + 0.2}] 0.4
    foreach net {I_D I_BN I_W} {
        vwire metal3 $bias_rx($net) [expr {$y0 + $bias_ptk($net) - 0.2}] [expr {$bias_yp2 + $bias_ptk($net) + 0.2}] 0.4
    }

    # ---- NMOS row: nfet 10/2, gate contacts on top (to the VBN gate track), sources and
    # drains down to the tracks under the row or to the VSS rail
    set kn [bias_dev nfet_01v8 w 10 l 2 nf 1 guard 0 topc 1 botc 0]
    set nn [llength $bias_ntable]
    set xne [expr {$bias_xn0 + ($nn - 1) * 3.3}]
    hwire metal2 [expr {$bias_rx(VBN) - 0.2}] [expr {$xne + 0.2}] $bias_ygn 0.4
    pad2 $bias_rx(VBN) $bias_ygn
    hwire metal2 [expr {$xr(4) - 0.2}] [expr {$bias_xn0 + 9 * 3.3 - 0.9}] $bias_ntk(NR) 0.4
    hwire metal2 [expr {$bias_rx(VBP) - 0.2}] [expr {$bias_xn0 + 9 * 3.3 + 1.35}] $bias_ntk(VBP) 0.4
    pad2 $bias_rx(VBP) $bias_ntk(VBP)
    hwire metal2 [expr {$bias_rx(VBN) - 0.2}] [expr {$bias_xn0 + 5 * 3.3 + 1.35}] $bias_ntk(VBN) 0.4
    pad2 $bias_rx(VBN) $bias_ntk(VBN)
    hwire metal2 [expr {$bias_xn0 + 11 * 3.3 + 0.95}] $W $bias_ntk(I_BP) 0.4
    hwire metal2 [expr {$bias_xn0 + 12 * 3.3 + 0.95}] $W $bias_ntk(I_BP2) 0.4
    # substrate tap above the row, strapped to the VSS rail at its left end
    tap p [expr {$bias_xn0 - 2.0}] 15.85 [expr {$xne + 1.0}] 16.35
    rect metal1 [expr {$bias_xn0 - 2.0}] 0.4 [expr {$bias_xn0 - 1.6}] 16.35
    for {set j 0} {$j < $nn} {incr j} {
        set g [lindex $bias_ntable $j]
        set x [expr {$bias_xn0 + $j * 3.3}]
        set m [bias_put $kn XN${g}_$j $x $bias_yn]
        set s [dict get $m S]; set d [dict get $m D]
        set ys [expr {[lindex $s 1] + 0.1}]
        switch $g {
            E { bias_dummy $m; vwire metal1 [cx $s] 0.4 $ys 0.3; continue }
            2 { bias_stub [cx $s] $ys $bias_ntk(NR); bias_stub [cx $d] $ys $bias_ntk(VBP) }
            1 { vwire metal1 [cx $s] 0.4 $ys 0.3; bias_stub [cx $d] $ys $bias_ntk(VBN) }
            P { vwire metal1 [cx $s] 0.4 $ys 0.3; bias_stub [cx $d] $ys $bias_ntk(I_BP) }
            Q { vwire metal1 [cx $s] 0.4 $ys 0.3; bias_stub [cx $d] $ys $bias_ntk(I_BP2) }
        }
        vwire metal1 $x [lindex [dict get $m G] 1] $bias_ygn 0.4
        pad1 $x $bias_ygn
    }

    # ---- start-up and enable (lower right): lines (metal2) between the NMOS below and the
    # PMOS above; VBP, VBN and X dropped on metal3 from the array's bottom and middle rows
    foreach net {VBP VBN X ENB EN} x1 {58.3 59.2 60.1 65.2 61.8} x2 [list 66.7 77.6 72.6 76.6 $W] {
        hwire metal2 $x1 $x2 $bias_sl($net) 0.4
    }
    foreach net {VBP VBN X} xd {58.5 59.4 60.3} {
        set ty [expr {$net eq "X" ? $yX : $y0 + $bias_ptk($net)}]
        vwire metal3 $xd [expr {$bias_sl($net) - 0.2}] [expr {$ty + 0.2}] 0.4
        pad2 $xd $bias_sl($net)
        pad2 $xd $ty
    }
    # MXN: three nfet 0.42/10 stacked, in series X - net2 - net3 - VBN; gates (VBP) joined by
    # one metal1 line over their channels; the chain's links on straps clear of the gate pads
    set kx [bias_dev nfet_01v8 w 0.42 l 10 nf 1 guard 0 topc 1 botc 0]
    set xm 66.5
    foreach i {0 1 2} y {9.2 7.2 5.2} { set mx($i) [bias_put $kx XMXN_$i $xm $y]; set ym($i) $y }
    set xL [expr {[lindex [dict get $mx(0) S] 0] - 0.6}]
    set xR [expr {[lindex [dict get $mx(0) D] 2] + 0.6}]
    vwire metal1 $xm [lindex [dict get $mx(2) G] 1] $bias_sl(VBP) 0.3
    pad1 $xm $bias_sl(VBP)
    foreach i {0 1} { hwire metal1 [expr {$xL - 0.15}] [lindex [dict get $mx($i) S] 2] $ym($i) 0.3 }
    vwire metal1 $xL [expr {$ym(1) - 0.15}] [expr {$ym(0) + 0.15}] 0.3                 ;# net2
    foreach i {1 2} { hwire metal1 [lindex [dict get $mx($i) D] 0] [expr {$xR + 0.15}] $ym($i) 0.3 }
    vwire metal1 $xR [expr {$ym(2) - 0.15}] [expr {$ym(1) + 0.15}] 0.3                 ;# net3
    hwire metal1 [lindex [dict get $mx(0) D] 0] [expr {$xR + 0.15}] $ym(0) 0.3
    bias_stub $xR [expr {$ym(0) - 0.15}] $bias_sl(X)                                      ;# X
    set xV [expr {$xL - 0.6}]
    hwire metal1 [expr {$xV - 0.15}] [lindex [dict get $mx(2) S] 2] $ym(2) 0.3
    bias_stub $xV [expr {$ym(2) - 0.15}] $bias_sl(VBN)                                    ;# VBN
    # MIN (EN inverter) and MCN (VBN clamp): sources down to the VSS rail
    foreach {name w x gnet dnet} {XMIN 0.42 74.2 EN ENB XMCN 0.42 76.4 ENB VBN} {
        set m [bias_small $name [bias_dev nfet_01v8 w $w l 0.15 nf 1 guard 0 topc 1 botc 0] $x 5.2 $gnet $dnet]
        set s [dict get $m S]
        vwire metal1 [cx $s] 0.4 [expr {[lindex $s 1] + 0.1}] 0.3
    }
    # PMOS (own n-well joined to the array's): MCP, MIP, ME, MS; sources up to the array's
    # bottom VDD strip but MS's, which takes ME's drain (net4) on a metal1 bridge
    set yu 20.0
    rect nwell 60.9 17.8 71.8 [expr {$yv0 + 0.3}]
    set mp {}
    foreach {name w l x gnet dnet} {XMCP 0.42 0.15 62.0 EN VBP XMIP 0.84 0.15 64.5 EN ENB
                                     XME 2 0.15 67.0 ENB {} XMS 2 1 69.5 X VBN} {
        set key [bias_dev pfet_01v8 w $w l $l nf 1 guard 0 topc 0 botc 1]
        dict set mp $name [bias_small $name $key $x $yu $gnet $dnet]
        set s [dict get $mp $name S]
        if {$name ne "XMS"} { vwire metal1 [cx $s] [expr {[lindex $s 3] - 0.1}] [expr {$yv0 + 0.1}] 0.3 }
    }
    hwire metal1 [lindex [dict get $mp XME D] 0] [lindex [dict get $mp XMS S] 2] $yu 0.3

    # ---- WHYST inverter and I_W steering (right of the start-up): MHN below the lines, MHP,
    # MSWV and MSWI above them in an n-well joined to the array's; MWH's drain (WSW) comes down
    # from the top row on metal3, I_W goes up to the bottom row's I_W track on metal3
    set xIW 87.2; set xWS 88.4
    hwire metal2 79.4 $W $bias_sl(WHYST) 0.4
    hwire metal2 80.4 85.6 $bias_sl(WHYSTB) 0.4
    hwire metal2 81.2 [expr {$xWS + 0.2}] $bias_sl(WSW) 0.4
    rect nwell 78.6 17.8 87.0 [expr {$yv0 + 0.3}]
    set m [bias_small XMHN [bias_dev nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0] 79.6 5.2 WHYST WHYSTB]
    vwire metal1 [cx [dict get $m S]] 0.4 [expr {[lindex [dict get $m S] 1] + 0.1}] 0.3
    set m [bias_small XMHP [bias_dev pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1] 79.6 $yu WHYST WHYSTB]
    set s [dict get $m S]
    vwire metal1 [cx $s] [expr {[lindex $s 3] - 0.1}] [expr {$yv0 + 0.1}] 0.3
    # the switches: source (left) jogs left clear of the gate pad, down to WSW; MSWV's drain to
    # the VSS rail, MSWI's to I_W
    set ksw [bias_dev pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1]
    foreach {name x gnet dnet} {XMSWV 82.4 WHYSTB {} XMSWI 85.2 WHYST IW} {
        set m [bias_small $name $ksw $x $yu $gnet $dnet]
        set s [dict get $m S]
        set xs [expr {[lindex $s 0] - 0.45}]
        hwire metal1 [expr {$xs - 0.15}] [lindex $s 2] $yu 0.3
        bias_stub $xs [expr {$yu + 0.15}] $bias_sl(WSW)
        set xd [expr {[lindex [dict get $m D] 2] + 0.6}]
        if {$dnet eq ""} {
            hwire metal1 [lindex [dict get $m D] 0] [expr {$xd + 0.15}] $yu 0.3
            vwire metal1 $xd 0.4 [expr {$yu + 0.15}] 0.3
        } else {
            hwire metal2 [expr {$xd - 0.2}] [expr {$xIW + 0.2}] $bias_sl(IW) 0.4
        }
    }
    set yIW [expr {$y0 + $bias_ptk(I_W)}]
    vwire metal3 $xIW [expr {$bias_sl(IW) - 0.2}] [expr {$yIW + 0.2}] 0.4
    pad2 $xIW $bias_sl(IW)
    pad2 $xIW $yIW
    # WSW: MWH's drain along the top row's lowest track, past the array, down to the switches
    set yWS [expr {$yH + $bias_ptk(WSW)}]
    hwire metal2 [expr {$xH + 1.9}] [expr {$xWS + 0.2}] $yWS 0.4
    vwire metal3 $xWS [expr {$bias_sl(WSW) - 0.2}] [expr {$yWS + 0.2}] 0.4
    pad2 $xWS $bias_sl(WSW)
    pad2 $xWS $yWS

    # ---- ports on metal, in the schematic's order (VDD VSS EN I_D I_BN I_BP I_W I_BP2 WHYST)
    pin VDD metal1 0 [expr {$H - 0.8}] $W $H
    pin VSS metal1 0 0 $W 0.8
    pin EN metal2 [expr {$W - 0.6}] [expr {$bias_sl(EN) - 0.2}] $W [expr {$bias_sl(EN) + 0.2}]
    foreach net {I_D I_BN} {
        set ty [expr {$y0 + $bias_ptk($net)}]
        pin $net metal2 [expr {$W - 0.6}] [expr {$ty - 0.2}] $W [expr {$ty + 0.2}]
    }
    pin I_BP metal2 [expr {$W - 0.6}] [expr {$bias_ntk(I_BP) - 0.2}] $W [expr {$bias_ntk(I_BP) + 0.2}]
    pin I_W metal2 [expr {$W - 0.6}] [expr {$yIW - 0.2}] $W [expr {$yIW + 0.2}]
    foreach net {I_BP2 WHYST} y [list $bias_ntk(I_BP2) $bias_sl(WHYST)] {
        pin $net metal2 [expr {$W - 0.6}] [expr {$y - 0.2}] $W [expr {$y + 0.2}]
    }
    # inner nets labelled (no ports) for probes on the extracted netlist
    foreach net {VBP VBN} {
        at [expr {$bias_rx($net) - 0.2}] 20.0 [expr {$bias_rx($net) + 0.2}] 20.4
        label $net center metal3
    }
    at [expr {$xWS - 0.2}] 20.0 [expr {$xWS + 0.2}] 20.4
    label WSW center metal3
    bias_centroids
    select top cell
}

# saith_buf layout: bandgap buffer of SAITH (cells/saith_buf.sch): NMOS 5T OTA, PMOS common-source
# output M6, Miller CC with nulling RZ. Magic Tcl, sky130A. proc draw_saith_buf draws cell saith_buf
# with its lower-left corner at (0,0); its own helpers are prefixed buf_.
# Floorplan (um, 83 x 30): OTA on the left (tail row over the VSS rail, input pair above it, PMOS
# mirror, M6 and the enable clamps in the n-well under the VDD rail), then RZ (a 4-leg serpentine)
# and CC on the right. Horizontal runs are metal2, vertical drops metal1; VA leaves on the right.
# Ports, in the schematic's order: VDD VSS EN I_BN VBG VFB VA.

# via3 (0.32 drawn) with 0.5 um metal3 and metal4 landing pads
proc buf_via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Small clamp (gate contact on top): source jogs left to a metal1 riser up to the VDD rail (pfet)
# or drops to the VSS rail (nfet); the gate rises to yg (EN line, via1) unless yg is "".
# Returns the terminals as mos does.
proc buf_clamp {name model w cx cy yg} {
    global buf_H
    set m [mos $name $model $w 0.15 $cx $cy top]
    set s [dict get $m S]; set g [dict get $m G]
    if {[string match p* $model]} {
        rect metal1 [expr {$cx - 0.9}] [expr {$cy - 0.15}] [lindex $s 2] [expr {$cy + 0.15}]
        vdrop [expr {$cx - 0.75}] [expr {$cy - 0.15}] [expr {$buf_H - 0.4}]
    } else {
        rect metal1 [lindex $s 0] 0.4 [lindex $s 2] [lindex $s 3]
    }
    if {$yg ne ""} {
        vdrop $cx [lindex $g 1] [expr {$yg + 0.2}]
        pad1 $cx $yg
    }
    return $m
}

proc draw_saith_buf {} {
    global buf_H
    set ::mos_parent saith_buf
    load saith_buf -force
    set W 83.0          ;# cell width
    set H 30.0          ;# cell height: VDD rail top edge
    set buf_H $H
    set XC 25.9         ;# axis of the tail row, the input pair and the mirror
    set yT 2.2          ;# tail row diffusion centre (nfet 2/4)
    set y2 4.4; set y1 5.2; set y3 6.0   ;# buses under the pair: net2 (tail), net1, net3 (o1)
    set yP 9.3          ;# input pair diffusion centre (nfet 5/2 fingers)
    set yFB 12.9; set yBG 13.7           ;# pair gate lines: VFB (M1, to the right edge), VBG (M2, left)
    set yM 16.8         ;# PMOS mirror diffusion centre (lvt 2/4); M6 shares its bottom edge
    set yS 20.5         ;# small PMOS clamps
    set yE 28.3         ;# EN line under the VDD rail
    set xN1 [expr {$XC - 18.8}]   ;# net1 riser, left of the pair
    set xN3 [expr {$XC + 18.8}]   ;# net3 riser, right of the pair
    set xEN 0.6; set xENB 3.6     ;# EN and ENB tracks in the left strip

    # ---- rails: VSS metal1 along the bottom over a substrate tap, VDD metal1 along the top over an
    # n-well tap; one n-well (VDD) for every PMOS
    rect metal1 0 0 $W 0.8
    tap p 0.3 0.15 [expr {$W - 0.3}] 0.65
    rect metal1 0 [expr {$H - 0.8}] $W $H
    set XW [expr {$XC + 19.7}]
    rect nwell 0.2 14.3 $XW $H
    tap n 0.5 [expr {$H - 0.7}] [expr {$XW - 0.3}] [expr {$H - 0.2}]

    # ---- tail row: D T T B T T D, seven identical nfet 2/4 units (MT x4, MB in the middle so the
    # mirror ratio sees one gradient, a dummy at each end). Gates on top, joined by the I_BN line.
    set k 0
    set yI 0
    foreach role {D T T B T T D} {
        set c [expr {$XC + ($k - 3) * 5.6}]
        set name [expr {$role eq "D" ? "XDT_$k" : ($role eq "B" ? "XMB" : "XMT_$k")}]
        set m [mos $name nfet_01v8 2 4 $c $yT top]
        set s [dict get $m S]; set d [dict get $m D]; set g [dict get $m G]
        set yI [cy $g]
        rect metal1 [lindex $s 0] 0.4 [lindex $s 2] [lindex $s 1]          ;# source to VSS
        switch $role {
            D { rect metal1 [expr {[lindex $g 2] - 0.1}] [expr {[lindex $d 3] - 0.2}] [lindex $d 2] [lindex $g 3]
                rect metal1 [lindex $d 0] 0.4 [lindex $d 2] [lindex $d 1] }
            B { rect metal1 [expr {[lindex $g 2] - 0.1}] [expr {[lindex $d 3] - 0.2}] [lindex $d 2] [lindex $g 3]
                pad1 $c $yI }
            T { pad1 $c $yI
                # drain: jog right into the gap, riser up to the net2 bus
                rect metal1 [lindex $d 0] [expr {$yT - 0.15}] [expr {$c + 2.95}] [expr {$yT + 0.15}]
                vdrop [expr {$c + 2.8}] [expr {$yT - 0.15}] [expr {$y2 + 0.2}]
                pad1 [expr {$c + 2.8}] $y2 }
        }
        incr k
    }
    hrun 0 [expr {$XC + 11.4}] $yI                                  ;# I_BN line to the left edge

    # ---- input pair: M1 (A) and M2 (B) as four nfet 5/2 fingers each, D A B B A A B B A D: common
    # centroid on XC, a dummy at each end; each device has two fingers of each orientation.
    # W 5 fingers (not 10) keep the row low: all of it within 15 um of the VSS tap (LU.3).
    # Left half: source (net2) on the left column; right half: source on the right column.
    set fingers {D A B B A A B B A D}
    set nA 0; set nB 0
    set xs {}; set xa {}; set xb {}
    for {set k 0} {$k < 10} {incr k} {
        set role [lindex $fingers $k]
        set x [expr {$XC + ($k - 4.5) * 3.6}]
        switch $role { A { incr nA; set name XM1_$nA } B { incr nB; set name XM2_$nB } D { set name XDP_$k } }
        set m [mos $name nfet_01v8 5 2 $x $yP top]
        set s [dict get $m S]; set d [dict get $m D]; set g [dict get $m G]
        if {$role eq "D"} {
            # dummy: both columns and the gate bridged on top, dropped to the tail dummy's gate (VSS)
            rect metal1 [lindex $s 0] [expr {[lindex $s 3] - 0.3}] [lindex $d 2] [lindex $g 3]
            set t [expr {$k == 0 ? $s : $d}]
            rect metal1 [lindex $t 0] [expr {$yI - 0.1}] [lindex $t 2] [lindex $t 1]
            continue
        }
        set drn [expr {$role eq "A" ? $y1 : $y3}]
        if {$k < 5} { set cols [list $s $y2 $d $drn] } else { set cols [list $s $drn $d $y2] }
        foreach {t yb} $cols {
            set xc [cx $t]
            rect metal1 [lindex $t 0] [expr {$yb - 0.1}] [lindex $t 2] [lindex $t 1]
            pad1 $xc $yb
            if {$yb == $y2} { lappend xs $xc } elseif {$yb == $y1} { lappend xa $xc } else { lappend xb $xc }
        }
        set yg [expr {$role eq "A" ? $yFB : $yBG}]
        vdrop $x [lindex $g 3] [expr {$yg + 0.2}]
        pad1 $x $yg
    }
    hrun [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$XC + 14.0}] $y2      ;# net2
    hrun [expr {$xN1 - 0.2}] [expr {[tcl::mathfunc::max {*}$xa] + 0.2}] $y1      ;# net1
    hrun [expr {$XC - 12.6}] $W $yFB                                             ;# VFB to the right edge
    hrun 0 [expr {$XC + 9.2}] $yBG                                               ;# VBG to the left edge

    # ---- PMOS mirror: D M3 M4 D, pfet_01v8_lvt 2/4 side by side, mirrored about XC (drains face
    # the axis), a dummy at each end. Gates at the bottom on the net1 line, sources up to VDD.
    set yG 0
    set k 0
    foreach role {D M3 M4 D} {
        set c [expr {$XC + ($k - 1.5) * 5.6}]
        set name [expr {$role eq "D" ? "XDM_$k" : "X$role"}]
        set m [mos $name pfet_01v8_lvt 2 4 $c $yM bot]
        set s [dict get $m S]; set d [dict get $m D]; set g [dict get $m G]
        set yG [cy $g]
        switch $role {
            D  { rect metal1 [expr {[lindex $g 2] - 0.1}] [lindex $g 1] [lindex $d 2] [expr {[lindex $d 1] + 0.2}]
                 foreach t [list $s $d] { rect metal1 [lindex $t 0] [lindex $t 3] [lindex $t 2] [expr {$H - 0.4}] } }
            M3 { rect metal1 [expr {[lindex $g 2] - 0.1}] [lindex $g 1] [lindex $d 2] [expr {[lindex $d 1] + 0.2}]
                 rect metal1 [lindex $s 0] [lindex $s 3] [lindex $s 2] [expr {$H - 0.4}]
                 pad1 $c $yG }
            M4 { rect metal1 [lindex $d 0] [lindex $d 3] [lindex $d 2] [expr {$H - 0.4}]
                 pad1 $c $yG
                 set x4 [cx $s]
                 rect metal1 [expr {$x4 - 0.2}] [expr {$yM - 0.2}] [expr {$x4 + 0.2}] [expr {$yM + 0.2}]
                 pad1 $x4 $yM
                 # drain: net3 line to its riser
                 hrun [expr {$x4 - 0.2}] [expr {$xN3 + 0.2}] $yM }
        }
        incr k
    }
    hrun [expr {$xN1 - 0.2}] [expr {$XC + 3.0}] $yG                 ;# net1 line: M3/M4 gates

    # ---- M6: pfet_01v8_lvt 9.4/4 right of the mirror, gate at the bottom from the net3 riser,
    # source up to VDD, drain to VA: via1 and via2 up to a metal3 run onto CC's bottom plate.
    set x6 [expr {$XC + 14.5}]
    set y6 [expr {$yM - 1.0 + 4.7}]
    set m [mos XM6 pfet_01v8_lvt 9.4 4 $x6 $y6 bot]
    set s [dict get $m S]; set d [dict get $m D]; set g [dict get $m G]
    rect metal1 [lindex $s 0] [lindex $s 3] [lindex $s 2] [expr {$H - 0.4}]
    rect metal1 [expr {[lindex $g 2] - 0.1}] [lindex $g 1] [expr {$xN3 + 0.15}] [lindex $g 3]
    set yVA 23.5
    set xd [cx $d]
    pad1 $xd $yVA
    hrun [expr {$xd - 0.2}] [expr {$xd + 1.1}] $yVA
    pad2 [expr {$xd + 0.9}] $yVA

    # ---- risers: net1 (M1 drains to M3/M4 gates and MCG) and net3 (M2 drains to M4, M6, MCO, RZ)
    vdrop $xN1 [expr {$y1 - 0.2}] [expr {$yS - 0.1}]
    pad1 $xN1 $y1
    pad1 $xN1 $yG
    vdrop $xN3 [expr {$y3 - 0.2}] [expr {$yS - 0.1}]
    pad1 $xN3 $y3
    pad1 $xN3 $yM

    # ---- enable clamps: MCG (net1) and MCO (net3) sit on their risers, drain column on the riser;
    # the EN inverter (MIP, MIN) and MCB (I_BN) in the left strip, MIN and MCB on the VSS rail.
    foreach {name x} [list XMCG $xN1 XMCO $xN3] {
        buf_clamp $name pfet_01v8 0.42 [expr {$x - 0.22}] $yS $yE
    }
    hrun 0 [expr {$xN3 - 0.02}] $yE                                  ;# EN line
    set m [buf_clamp XMIP pfet_01v8 0.84 2.6 $yS $yE]
    set d [dict get $m D]
    rect metal1 [lindex $d 0] [expr {$yS - 0.15}] [expr {$xENB + 0.15}] [expr {$yS + 0.15}]
    vdrop $xENB [expr {$yT - 0.15}] [expr {$yS + 0.15}]             ;# ENB track
    vdrop $xEN [expr {$yT + 0.3}] [expr {$yE + 0.2}]                ;# EN track
    pad1 $xEN $yE
    set m [buf_clamp XMIN nfet_01v8 0.42 1.6 $yT ""]
    set d [dict get $m D]; set g [dict get $m G]
    rect metal1 [expr {$xEN - 0.15}] [lindex $g 1] [expr {[lindex $g 0] + 0.1}] [lindex $g 3]
    rect metal1 [lindex $d 0] [expr {$yT - 0.15}] [expr {$xENB + 0.15}] [expr {$yT + 0.15}]
    set m [buf_clamp XMCB nfet_01v8 0.42 5.0 $yT ""]
    set d [dict get $m D]; set g [dict get $m G]
    rect metal1 [expr {$xENB - 0.15}] [lindex $g 1] [expr {[lindex $g 0] + 0.1}] [lindex $g 3]
    rect metal1 [lindex $d 0] [expr {$yT - 0.15}] 6.05 [expr {$yT + 0.15}]
    vdrop 5.9 [expr {$yT - 0.15}] [expr {$yI + 0.2}]
    pad1 5.9 $yI

    # ---- RZ: res_high_po_0p35, 4-leg generator serpentine (one device: the generator's l 13.94
    # gives 4 legs and 3 bends, 52 um), on the substrate beside the well; both ends at the bottom:
    # net3 on the left, net4 (to CC's top plate) on the right, where the 0p69 one had it.
    set xr [expr {$XC + 22.19}]; set yr 1.4
    set wr 0.35
    at $xr $yr $xr $yr
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRZ w $wr l 13.94 nx 4 snake 1 guard 0
    set def [instance list celldef XRZ]
    load $def
    select top cell
    set rb [lmap v [box values] {expr {$v * 0.005}}]
    select area xpolycontact
    set cb [lmap v [select bbox] {expr {$v * 0.005}}]
    select clear
    load $::mos_parent
    # the generator leaves the end contacts without mcon and metal1 in snake mode: add li, mcon,
    # metal1 over each (cb spans both contacts)
    set cy1 [expr {$yr + [lindex $cb 1] - [lindex $rb 1]}]
    set cy2 [expr {$yr + [lindex $cb 3] - [lindex $rb 1]}]
    set rx {}
    foreach cx1 [list [expr {$xr + [lindex $cb 0] - [lindex $rb 0]}] [expr {$xr + [lindex $cb 2] - [lindex $rb 0] - $wr}]] {
        set cx2 [expr {$cx1 + $wr}]
        rect locali $cx1 $cy1 $cx2 $cy2
        rect mcon [expr {$cx1 + 0.08}] [expr {$cy1 + 0.085}] [expr {$cx2 - 0.08}] [expr {$cy2 - 0.085}]
        rect metal1 [expr {$cx1 + 0.05}] $cy1 [expr {$cx2 - 0.05}] $cy2
        lappend rx [expr {($cx1 + $cx2) / 2.0}]
    }
    lassign $rx xrl xrr
    hrun [tcl::mathfunc::min {*}$xb] [expr {$xrl + 0.2}] $y3        ;# net3 bus, on to RZ
    vdrop $xrl [expr {$cy2 - 0.3}] [expr {$y3 + 0.2}]
    pad1 $xrl $y3

    # ---- CC: cap_mim_m3_1 27 x 27 (metal3 bottom plate = VA, metal4 top plate = net4), left of
    # the right edge; 1.5 um from RZ's net4 metal3 (capm.11 asks 1.34 from unrelated metal3).
    set xc 52.6; set yc 1.3
    at $xc $yc $xc $yc
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC w 27 l 27
    # net4: RZ's right end up through via1, via2, via3 to a metal4 strap onto the top plate
    set ya [expr {$cy1 + 0.35}]
    pad1 $xrr $ya
    rect metal2 [expr {$xrr - 0.2}] [expr {$ya - 0.2}] [expr {$xrr + 0.2}] [expr {$ya + 0.9}]
    pad2 $xrr [expr {$ya + 0.7}]
    rect metal3 [expr {$xrr - 0.2}] [expr {$ya + 0.5}] [expr {$xrr + 0.25}] [expr {$ya + 1.7}]
    buf_via3 $xrr [expr {$ya + 1.45}]
    rect metal4 [expr {$xrr - 0.25}] [expr {$ya + 1.2}] [expr {$xc + 1.5}] [expr {$ya + 1.9}]
    # VA: M6's metal3 run onto the bottom plate's left edge; out on metal2 at the right edge
    rect metal3 [expr {$xd + 0.7}] [expr {$yVA - 0.3}] [expr {$xc + 0.1}] [expr {$yVA + 0.3}]
    set xe [expr {$xc + 28.86}]
    rect metal3 [expr {$xe - 0.1}] 1.6 [expr {$W - 0.6}] 2.4
    pad2 [expr {$W - 0.8}] 2.0

    # ---- ports, in the schematic's order (VDD VSS EN I_BN VBG VFB VA)
    pin VDD metal1 0 [expr {$H - 0.8}] $W $H
    pin VSS metal1 0 0 $W 0.8
    pin EN metal2 0 [expr {$yE - 0.2}] 0.6 [expr {$yE + 0.2}]
    pin I_BN metal2 0 [expr {$yI - 0.2}] 0.6 [expr {$yI + 0.2}]
    pin VBG metal2 0 [expr {$yBG - 0.2}] 0.6 [expr {$yBG + 0.2}]
    pin VFB metal2 [expr {$W - 0.6}] [expr {$yFB - 0.2}] $W [expr {$yFB + 0.2}]
    pin VA metal2 [expr {$W - 1.0}] 1.8 $W 2.2
    select top cell
}

draw_saith_bias
writeall force
gds write saith_bias.gds
select top cell
puts [format "saith_bias: %.2f x %.2f um" {*}[lmap v [lrange [box values] 2 3] {expr {$v * 0.005}}]]
draw_saith_buf
writeall force
gds write saith_buf.gds
select top cell
puts [format "saith_buf: %.2f x %.2f um" {*}[lmap v [lrange [box values] 2 3] {expr {$v * 0.005}}]]
quit -noprompt
