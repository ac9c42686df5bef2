# saith_core: the drawn core of SAITH (SAITH architecture, sections 3, 4 and 11): the divider with
# its hysteresis switch, the pnp sensors of V_D and V_W and their comparators, from the sky130A
# kit's own devices.
# Run by make in build/layout/core:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/saith_core.tcl
# Writes saith_core.gds (and the .mag cells) and prints each divider group's centroid offset.
# Ports, in the order of spice/saith_core.spice: VDD VSS EN I_D I_BP VA HYST TRIP I_W I_BP2 WTRIP.

source [file join [file dirname [info script]] draw.tcl]

# saith_div: the divider's 100 res_high_po_1p41 units in one common-centroid array, and the
# hysteresis switch MSW; draw_saith_div draws the cell, its own helpers are prefixed div_.
# Ports, in the schematic's order: VA TAP HYST VSS.

# Group of each unit position, top row first. T = R_top (VA-H, 44), H = R_hyst (H-TAP, 13),
# B = R_bot (TAP-VSS, 43), D = dummy (ends and body on VSS): a ring of D on every edge.
# The active rows are point-symmetric about the centre (row i reversed is row 3-i), so each
# group's centroid is the centre but for one H/B pair beside it. All wiring follows this table.
set ::div_table {
    DDDDDDDDDDDDDDDDDDDDDDDDDDD
    DBTBTHBTBTBTBHTBTBTBTHBTBTD
    DTBTBTBTBHTBTBBTHBTBTBTHBTD
    DTBHTBTBTBHTBHTBTHBTBTBTBTD
    DTBTBHTBTBTBTHBTBTBTBHTBTBD
    DDDDDDDDDDDDDDDDDDDDDDDDDDD
}

# Pitch 2.0 x 17.0 um: unit 1.41 x 16.16 um, gaps 0.59 and 0.84 (poly resistors need 0.48).
set ::div_px 2.0
set ::div_py 17.0
set ::div_x0 5.0        ;# centre of column 0: room for four edge trunks and the VA lead
set ::div_y0 11.08      ;# centre of row 0: above the VSS rail and the VA/TAP leads
# Metal2 tracks across each row's end pads, one a group, offset from the unit centre:
# a unit joins its group by one via1 on its own pad (no risers needed).
array set ::div_trk {T 7.75 H 7.25 B 6.75 D 6.25}
# Metal3 trunks beside the array, one a group on each edge, 0.9 um pitch (0.4 wide, 0.5 gap).
array set ::div_tk {D 0 T 1 H 2 B 3}
set ::div_ybus 2.0      ;# VA (left) and TAP (right) leads, metal2

proc div_h {layer y x1 x2 w} { hwire $layer $x1 $x2 $y $w }

proc div_X {c} { global div_x0 div_px; return [expr {$div_x0 + $c*$div_px}] }
proc div_Y {r} { global div_y0 div_py; return [expr {$div_y0 + $r*$div_py}] }
proc div_rows {} { global div_table; return [lreverse $div_table] }   ;# row 0 at the bottom
proc div_ty {r side g} {
    global div_trk
    if {$side eq "top"} { return [expr {[div_Y $r] + $div_trk($g)}] }
    return [expr {[div_Y $r] - $div_trk($g)}]
}
proc div_tx {g edge} {
    global div_tk
    set nc [string length [lindex [div_rows] 0]]
    if {$edge eq "L"} { return [expr {[div_X 0] - 1.5 - 0.9*$div_tk($g)}] }
    return [expr {[div_X [expr {$nc-1}]] + 1.5 + 0.9*$div_tk($g)}]
}
proc div_opp {side} { if {$side eq "top"} { return bot }; return top }
proc div_trunk {x y1 y2} { vwire metal3 $x [expr {min($y1,$y2)-0.2}] [expr {max($y1,$y2)+0.2}] 0.4 }
proc div_track {y x1 x2} { div_h metal2 $y [expr {min($x1,$x2)-0.2}] [expr {max($x1,$x2)+0.2}] 0.3 }

# Chain group g in series: rows bottom-up, each row in alternate direction (a snake), links
# alternating between the top and bottom pads of the row; a row's exit meets the next row's
# entry on g's trunk at the edge where the row ends. The chain starts on edge e0 at the lead
# ybot and ends on the top line ytop. Returns the edge where it ends.
proc div_chain {g e0 ybot ytop} {
    set yprev $ybot
    set edge $e0
    via2 [div_tx $g $e0] $ybot
    set r 0
    foreach row [div_rows] {
        set cols {}
        for {set c 0} {$c < [string length $row]} {incr c} {
            if {[string index $row $c] eq $g} { lappend cols $c }
        }
        if {[llength $cols] > 0} {
            if {$edge eq "R"} { set cols [lreverse $cols]; set eout L } else { set eout R }
            # entry: trunk up from the previous exit, track in to the first unit's bottom pad
            set side bot
            set y [div_ty $r $side $g]
            div_trunk [div_tx $g $edge] $yprev $y
            via2 [div_tx $g $edge] $y
            div_track $y [div_tx $g $edge] [div_X [lindex $cols 0]]
            set n [llength $cols]
            for {set i 0} {$i < $n} {incr i} {
                set x [div_X [lindex $cols $i]]
                via1 $x [div_ty $r $side $g]
                set side [div_opp $side]
                via1 $x [div_ty $r $side $g]
                if {$i < $n-1} {
                    div_track [div_ty $r $side $g] $x [div_X [lindex $cols [expr {$i+1}]]]
                }
            }
            # exit: track out from the last unit to the trunk on the far edge
            set y [div_ty $r $side $g]
            div_track $y $x [div_tx $g $eout]
            via2 [div_tx $g $eout] $y
            set yprev $y
            set edge $eout
        }
        incr r
    }
    div_trunk [div_tx $g $edge] $yprev $ytop
    via2 [div_tx $g $edge] $ytop
    return $edge
}

# Print each group's centroid offset from the array centre, in um and in unit pitches.
proc div_centroids {} {
    global div_px div_py
    set rows [div_rows]
    set nr [llength $rows]
    set nc [string length [lindex $rows 0]]
    set xc [expr {([div_X 0] + [div_X [expr {$nc-1}]])/2.0}]
    set yc [expr {([div_Y 0] + [div_Y [expr {$nr-1}]])/2.0}]
    foreach g {T H B D} {
        set n 0; set sx 0.0; set sy 0.0
        for {set r 0} {$r < $nr} {incr r} {
            for {set c 0} {$c < $nc} {incr c} {
                if {[string index [lindex $rows $r] $c] eq $g} {
                    incr n
                    set sx [expr {$sx + [div_X $c]}]
                    set sy [expr {$sy + [div_Y $r]}]
                }
            }
        }
        set dx [expr {$sx/$n - $xc}]
        set dy [expr {$sy/$n - $yc}]
        puts [format "centroid %s: %3d units, dx %+.3f um (%+.3f px), dy %+.3f um (%+.3f py)" \
            $g $n $dx [expr {$dx/$div_px}] $dy [expr {$dy/$div_py}]]
    }
}

proc draw_saith_div {} {
    global div_px div_py div_ybus div_tk
    load saith_div
    set rows [div_rows]
    set nr [llength $rows]
    set nc [string length [lindex $rows 0]]

    # Outline: left edge x = 0, VSS rail along y = 0; top lines above the last row.
    set xH   [expr {[div_tx B R] + 0.9}]            ;# H riser to the switch, outside the trunks
    set xm   [expr {$xH + 1.9}]                     ;# switch centre
    set xe   [expr {$xm + 1.5}]                     ;# right edge
    set ya   [expr {[div_Y [expr {$nr-1}]] + 8.08}] ;# top of the array
    set yHl  [expr {$ya + 0.9}]                     ;# H line (top ends of R_top and R_hyst)
    set yVl  [expr {$yHl + 1.0}]                    ;# VSS line (top end of R_bot, dummy trunks)

    # Units: one gencell of the kit, placed at every table position (each its own device).
    at 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 div_u w 1.41 l 12 guard 0
    set ucell [lsearch -inline -glob [cellname list children saith_div] sky130_fd_pr__res_high_po_1p41*]
    select cell div_u
    delete
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set g [string index [lindex $rows $r] $c]
            set x [expr {[div_X $c] - 0.705}]
            set y [expr {[div_Y $r] - 8.08}]
            at $x $y $x $y
            getcell $ucell
            identify R${g}_${r}_${c}
        }
    }

    # Chains: bottom ends on the leads (VA on the left, TAP on the right), top ends on the lines.
    div_chain T L $div_ybus $yHl
    div_chain H R $div_ybus $yHl
    div_chain B R $div_ybus $yVl

    # Dummies: full-width D tracks on both pads of every row, to the VSS trunks on both edges.
    foreach e {L R} {
        div_trunk [div_tx D $e] 0.6 $yVl
        via2 [div_tx D $e] $yVl
        via2 [div_tx D $e] 0.85
        via1 [div_tx D $e] 0.3
        vwire metal2 [div_tx D $e] 0.1 1.1 0.4
    }
    for {set r 0} {$r < $nr} {incr r} {
        foreach side {top bot} {
            set y [div_ty $r $side D]
            div_track $y [div_tx D L] [div_tx D R]
            via2 [div_tx D L] $y
            via2 [div_tx D R] $y
            for {set c 0} {$c < $nc} {incr c} {
                if {[string index [lindex $rows $r] $c] eq "D"} { via1 [div_X $c] $y }
            }
        }
    }

    # Top lines (metal2): H joins R_top and R_hyst; VSS closes R_bot and the dummy trunks.
    div_h metal2 $yHl [expr {[div_tx B L] - 0.2}] [expr {$xH + 0.2}] 0.4
    div_h metal2 $yVl [expr {[div_tx B L] - 0.2}] [expr {[div_tx B R] + 0.2}] 0.4

    # Leads (metal2): VA to the left edge; TAP from the R_hyst/R_bot trunks to MSW and the right edge.
    div_h metal2 $div_ybus 0 [expr {[div_tx T L] + 0.2}] 0.4
    div_h metal2 $div_ybus [expr {[div_tx H R] - 0.2}] $xe 0.4

    # VSS rail: metal1 on a substrate tap strip, the whole width (the body of every unit and of MSW).
    rect psubdiff 0.3 0.3 [expr {$xe-0.3}] 0.9
    rect psubdiffcont 0.5 0.515 [expr {$xe-0.5}] 0.685
    rect locali 0.3 0.43 [expr {$xe-0.3}] 0.77
    rect viali 0.5 0.515 [expr {$xe-0.5}] 0.685
    rect metal1 0 0 $xe 1.2

    # MSW, nfet_01v8 W 8 L 0.15, one finger (R_on 250 ohm tt): drain H on the left, source TAP on
    # the right, gate contact on top towards HYST, so that TAP stays low and away from HYST.
    set ym 7.4
    at [expr {$xm-0.365}] [expr {$ym-4.285}] [expr {$xm-0.365}] [expr {$ym-4.285}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 MSW w 8 l 0.15 nf 1 guard 0 botc 0
    # drain: H riser (metal3) from the H line, via2 and via1 to a metal1 strap onto the drain stripe
    set yd [expr {$ym + 1.0}]
    div_trunk $xH $yd $yHl
    via2 $xH $yHl
    via2 $xH $yd
    div_h metal2 $yd [expr {$xH - 0.2}] [expr {$xH + 0.8}] 0.4
    via1 [expr {$xH + 0.6}] $yd
    div_h metal1 $yd [expr {$xH + 0.4}] [expr {$xm - 0.2}] 0.4
    # source: metal1 down from the source stripe to the TAP lead
    set ys [expr {$ym - 4.155}]
    rect metal1 [expr {$xm + 0.105}] [expr {$div_ybus - 0.2}] [expr {$xm + 0.6}] [expr {$ys + 0.6}]
    via1 [expr {$xm + 0.35}] $div_ybus
    # gate: metal1 up from the gate contact and out to the right edge
    set yg [expr {$ym + 4.12}]
    rect metal1 [expr {$xm - 0.145}] [expr {$yg - 0.1}] [expr {$xm + 0.145}] [expr {$yg + 1.0}]
    div_h metal1 [expr {$yg + 0.85}] [expr {$xm - 0.145}] $xe 0.3

    # Ports on metal, in the schematic's order.
    rect metal2 0 [expr {$div_ybus - 0.2}] 0.4 [expr {$div_ybus + 0.2}]
    label VA center metal2
    port make 1
    rect metal2 [expr {$xe - 0.4}] [expr {$div_ybus - 0.2}] $xe [expr {$div_ybus + 0.2}]
    label TAP center metal2
    port make 2
    rect metal1 [expr {$xe - 0.4}] [expr {$yg + 0.7}] $xe [expr {$yg + 1.0}]
    label HYST center metal1
    port make 3
    at 0 0 $xe 1.2
    label VSS center metal1
    port make 4
    # H is no port, but labelled so that benches can probe it on the extracted netlist.
    at [expr {[div_tx B L] - 0.2}] [expr {$yHl - 0.2}] [expr {[div_tx B L] + 0.4}] [expr {$yHl + 0.2}]
    label H center metal2

    div_centroids
    select top cell
}

# saith_comp layout: PMOS-input two-stage comparator of SAITH (cells/saith_comp.sch).
# Magic Tcl, sky130A. proc draw_saith_comp draws cell saith_comp with its lower-left corner at (0,0).
# Floorplan (um, 56 x 34.6): input pair over the load mirror on the left, VD and TAP entering
# from the left edge on their own metal2 runs above the pair; bias mirror, clamps, second stage
# and inverters on the right, EN and TRIP on the right edge, I_BP on the top edge. VSS metal1
# rail along the bottom (substrate tap under it), VDD metal1 rail along the top (n-well tap
# under it). Long horizontal runs are metal2, drops metal1.








proc draw_saith_comp {} {
    set ::mos_parent saith_comp
    load saith_comp -force
    set W 56.0          ;# cell width
    set H 34.6          ;# cell height: VDD rail top edge
    set XC 16.5         ;# axis of the input pair and of the load mirror
    set yP 25.0         ;# input pair diffusion centre (W 12)
    set yU 30.5         ;# right-hand PMOS row diffusion centre
    set yL 3.2          ;# right-hand NMOS row diffusion centre

    # ---- rails: VSS metal1 along the bottom over a substrate tap, VDD metal1 along the top over an n-well tap
    rect metal1 0 0 $W 0.8
    tap p 0.3 0.15 [expr {$W - 0.3}] 0.65
    rect metal1 0 [expr {$H - 0.8}] $W $H
    rect nwell 2.0 17.4 29.7 $H          ;# input pair well (M1/M2 bodies are VDD)
    rect nwell 29.5 28.5 $W $H           ;# right-hand PMOS well
    tap n 2.8 [expr {$H - 0.7}] [expr {$W - 0.3}] [expr {$H - 0.2}]
    # well taps beside and under the pair (latch-up: every p-diffusion within 15 um of a tap);
    # the one under the pair is strapped in local interconnect only, under the pair's metal1 drops
    tap n 2.3 17.7 2.8 [expr {$H - 0.2}]
    rect nsd 2.8 17.7 29.3 18.2
    rect nsc 3.05 17.865 29.05 18.035
    rect locali 2.4 17.785 29.13 18.115

    # ---- sensitive inputs first: VD and TAP on their own metal2 runs from the left edge to the
    # pair's gates, above the pair and far from TRIP, EN and the inverters
    set yVD 32.1; set yTAP 32.9
    hrun 0 [expr {$XC + 6.8}] $yVD                      ;# VD to the A (M1) gates
    hrun 0 [expr {$XC + 2.4}] $yTAP                     ;# TAP to the B (M2) gates

    # ---- load mirror M3/M4: four nfet 2/12 fingers a device, two columns of four rows,
    # A (M3) and B (M4) cross-coupled (col 1 bottom-up D B A D, col 2 D A B D): common centroid,
    # a dummy at both ends of each column. Sources on the outer ends, drains face the axis.
    set rows {2.6 6.0 9.4 12.8}
    set c1 [expr {$XC - 8.26}]
    set c2 [expr {$XC + 8.26}]
    set xn1 [expr {$XC - 1.4}]                ;# n1 metal2 riser (clear of the short n2 bus)
    set xn2 $XC                               ;# n2 metal2 riser
    rect metal1 1.0 0 1.5 14.5           ;# VSS bars with substrate taps, beside the mirror
    tap p 1.0 1.0 1.5 14.0
    rect metal1 31.5 0 32.0 14.5
    tap p 31.5 1.0 32.0 14.0
    set k 0
    foreach y $rows r1 {D B A D} r2 {D A B D} {
        incr k
        set a [mos XLD1_$k nfet_01v8 2 12 $c1 $y top]
        set b [mos XLD2_$k nfet_01v8 2 12 $c2 $y top]
        # sources (outer columns) to the VSS bars
        rect metal1 1.0 [expr {$y - 0.15}] [lindex [dict get $a S] 2] [expr {$y + 0.15}]
        rect metal1 [lindex [dict get $b D] 0] [expr {$y - 0.15}] 32.0 [expr {$y + 0.15}]
        set ga [dict get $a G]; set gb [dict get $b G]
        if {$r1 eq "D"} {
            # dummies: drain bridged to the gate pad, gate pad to the VSS bar
            set da [dict get $a D]; set sb [dict get $b S]
            rect metal1 [expr {[lindex $ga 2] - 0.1}] $y [lindex $da 2] [lindex $ga 3]
            rect metal1 1.0 [lindex $ga 1] [expr {[lindex $ga 0] + 0.1}] [lindex $ga 3]
            rect metal1 [lindex $sb 0] $y [expr {[lindex $gb 0] + 0.1}] [lindex $gb 3]
            rect metal1 [expr {[lindex $gb 2] - 0.1}] [lindex $gb 1] 32.0 [lindex $gb 3]
            continue
        }
        # gates of M3 and M4 to n1 (M3 is the diode)
        set yg [cy $ga]
        rect metal1 [expr {[lindex $ga 2] - 0.1}] [lindex $ga 1] [expr {$xn1 + 0.2}] [lindex $ga 3]
        rect metal1 [expr {$xn1 - 0.2}] [lindex $gb 1] [expr {[lindex $gb 0] + 0.1}] [lindex $gb 3]
        pad1 $xn1 $yg
        # drains: column 1 jogs above the middle, column 2 below, so they never meet
        set da [dict get $a D]; set db [dict get $b S]
        set x1 [expr {$r1 eq "A" ? $xn1 : $xn2}]
        set x2 [expr {$r2 eq "A" ? $xn1 : $xn2}]
        rect metal1 [lindex $da 0] [expr {$y + 0.35}] [expr {$x1 + 0.2}] [expr {$y + 0.65}]
        pad1 $x1 [expr {$y + 0.5}]
        rect metal1 [expr {$x2 - 0.2}] [expr {$y - 0.65}] [lindex $db 2] [expr {$y - 0.35}]
        pad1 $x2 [expr {$y - 0.5}]
    }
    rect metal2 [expr {$xn1 - 0.2}] 5.3 [expr {$xn1 + 0.2}] 17.5    ;# n1 riser up to the n1 bus
    rect metal2 [expr {$xn2 - 0.2}] 5.3 [expr {$xn2 + 0.2}] 16.7    ;# n2 riser up to the n2 bus

    # ---- input pair M1/M2: two pfet_01v8_lvt 12/3 fingers a device in one row, D A B B A D
    # (A = M1, B = M2; common centroid on XC, a dummy at each end). Buses under the row:
    # tail 18.1, n1 17.3, n2 16.5 (n2 only between the two B fingers); gates above: VD 32.1, TAP 32.9.
    set yT 18.1; set yN1 17.3; set yN2 16.5
    # finger: role, net of the left contact column, net of the right one
    set fingers {{D VDD VDD} {A tail n1} {B tail n2} {B n2 tail} {A n1 tail} {D VDD VDD}}
    set busy [dict create tail $yT n1 $yN1 n2 $yN2]
    for {set k 0} {$k < 6} {incr k} {
        lassign [lindex $fingers $k] role nl nr
        set x [expr {$XC + ($k - 2.5) * 4.4}]
        set m [mos XIN_$k pfet_01v8_lvt 12 3 $x $yP top]
        set g [dict get $m G]
        if {$role eq "D"} {
            # dummy: both contacts and the gate to the VDD rail
            rect metal1 [lindex [dict get $m S] 0] [expr {$yP + 5.5}] [lindex [dict get $m D] 2] [lindex $g 3]
            vdrop $x [lindex $g 1] [expr {$H - 0.4}]
            continue
        }
        foreach t {S D} net [list $nl $nr] {
            set c [dict get $m $t]
            set xc [cx $c]
            set yb [dict get $busy $net]
            rect metal1 [lindex $c 0] [expr {$yb - 0.1}] [lindex $c 2] [lindex $c 1]
            pad1 $xc $yb
        }
        set yg [expr {$role eq "A" ? $yVD : $yTAP}]
        vdrop $x [lindex $g 1] [expr {$yg + 0.2}]
        pad1 $x $yg
    }
    hrun [expr {$XC - 8.445}] 36.1 $yT                  ;# tail, on to MB1 and MC1
    hrun [expr {$XC - 5.155}] 38.6 $yN1                 ;# n1, on to MC2
    hrun [expr {$XC - 0.755}] [expr {$XC + 0.755}] $yN2 ;# n2 between the B fingers

    # ---- right-hand side: lines (metal2) between the NMOS row (bottom) and the PMOS row (top)
    set ly(n2) 15.3; set ly(ENB) 20.0; set ly(out2) 21.0; set ly(o1) 22.0
    set ly(TRIP) 23.0; set ly(EN) 24.0; set ly(I_BP) 25.0
    hrun [expr {$XC - 0.2}] 42.4 $ly(n2)                 ;# n2 from its riser to MC3 and M5
    hrun 34.5 48.6 $ly(ENB)
    hrun 42.8 50.6 $ly(out2)
    hrun 51.5 53.6 $ly(o1)
    hrun 54.1 $W $ly(TRIP)
    hrun 44.4 $W $ly(EN)
    hrun 33.8 45.95 $ly(I_BP)

    # PMOS row (gate contacts below, sources up to the VDD rail): name model w l x gate-net drain-net
    set prow {
        {XMB1 pfet_01v8 2 2 34.0 I_BP tail}
        {XMB0 pfet_01v8 2 2 37.6 I_BP I_BP}
        {XMB2 pfet_01v8 2 2 41.2 I_BP out2}
        {XMC0 pfet_01v8 0.42 0.5 44.6 EN I_BP}
        {XMEP pfet_01v8 0.42 0.15 47.4 EN ENB}
        {XMI1P pfet_01v8 0.42 1 50.4 out2 o1}
        {XMI2P pfet_01v8 1 0.15 53.4 o1 TRIP}
    }
    set ly(tail) $yT; set ly(n1) $yN1
    foreach d $prow {
        lassign $d name model w l x gn dn
        set m [mos $name $model $w $l $x $yU bot]
        set s [dict get $m S]; set dd [dict get $m D]; set g [dict get $m G]
        rect metal1 [lindex $s 0] [lindex $s 3] [lindex $s 2] [expr {$H - 0.4}]
        vdrop $x [expr {$ly($gn) - 0.2}] [lindex $g 3]
        pad1 $x $ly($gn)
        # drain: jog right clear of the gate, then down to its line
        set xd [expr {[lindex $dd 2] + 0.6}]
        rect metal1 [lindex $dd 0] [expr {$yU - 0.15}] [expr {$xd + 0.15}] [expr {$yU + 0.15}]
        vdrop $xd [expr {$ly($dn) - 0.2}] [expr {$yU + 0.15}]
        pad1 $xd $ly($dn)
    }

    # NMOS row (gate contacts above, sources down to the VSS rail)
    set nrow {
        {XMC1 nfet_01v8 0.42 0.5 34.75 ENB tail}
        {XMC2 nfet_01v8 0.42 0.5 37.2 ENB n1}
        {XMC3 nfet_01v8 0.42 0.5 39.6 ENB n2}
        {XM5 nfet_01v8 1 1.5 42.2 n2 out2}
        {XMC4 nfet_01v8 0.42 0.5 44.8 ENB out2}
        {XMEN nfet_01v8 0.42 0.15 47.4 EN ENB}
        {XMI1N nfet_01v8 0.42 1 50.4 out2 o1}
        {XMI2N nfet_01v8 0.5 0.15 53.4 o1 TRIP}
    }
    foreach d $nrow {
        lassign $d name model w l x gn dn
        set m [mos $name $model $w $l $x $yL top]
        set s [dict get $m S]; set dd [dict get $m D]; set g [dict get $m G]
        rect metal1 [lindex $s 0] 0.4 [lindex $s 2] [lindex $s 1]
        vdrop $x [lindex $g 1] [expr {$ly($gn) + 0.2}]
        pad1 $x $ly($gn)
        set xd [expr {[lindex $dd 2] + 0.6}]
        rect metal1 [lindex $dd 0] [expr {$yL - 0.15}] [expr {$xd + 0.15}] [expr {$yL + 0.15}]
        vdrop $xd [expr {$yL - 0.15}] [expr {$ly($dn) + 0.2}]
        pad1 $xd $ly($dn)
    }

    # ---- ports, in the schematic's order (VDD VSS EN I_BP VD TAP TRIP)
    pin VDD metal1 0 [expr {$H - 0.8}] $W $H
    pin VSS metal1 0 0 $W 0.8
    pin EN metal2 [expr {$W - 0.6}] [expr {$ly(EN) - 0.2}] $W [expr {$ly(EN) + 0.2}]
    rect metal2 35.9 $ly(I_BP) 36.3 $H                   ;# I_BP up to the top edge
    pin I_BP metal2 35.9 [expr {$H - 0.6}] 36.3 $H
    pin VD metal2 0 [expr {$yVD - 0.2}] 0.6 [expr {$yVD + 0.2}]
    pin TAP metal2 0 [expr {$yTAP - 0.2}] 0.6 [expr {$yTAP + 0.2}]
    pin TRIP metal2 [expr {$W - 0.6}] [expr {$ly(TRIP) - 0.2}] $W [expr {$ly(TRIP) + 0.2}]
    select top cell
}

# ---- saith_core: the divider on the left, the two pnps beside it, the comparators on the right,
# the WARN comparator (the same cell) over the main one
# Nets between the blocks (um): TAP leaves the divider at y 2 and climbs a metal3 riser beside it
# to both comparators' TAP inputs (y 32.9 and 68.9); V_D goes from the lower pnp's emitter on
# metal2 round the upper pnp to the main comparator's VD input at y 32.1, below TAP; V_W climbs
# from the upper pnp's emitter on metal3 to the WARN comparator's VD input at y 68.1, below its
# TAP. V_D and V_W also climb on metal3 to their ports at the top of the WARN comparator, where
# the reference's mirror feeds them; each crosses the two TAP branches at right angles, and
# they never cross each other. HYST crosses the TAP riser once, at right angles, on metal2
# against metal3, then leaves at the bottom.

proc draw_saith_core {} {
    draw_saith_div                  ;# (0, 0) to (65.5, 106.26)
    draw_saith_comp                 ;# (0, 0) to (56.0, 34.6)
    load saith_core
    set xc 77.0                     ;# comparators' left edge
    set yw 36.0                     ;# WARN comparator's bottom: a 1.4 um channel for I_BP
    set xq 68.0; set yq 17.0        ;# lower pnp's lower-left corner (a 6.7 um square), V_D
    set yq2 25.2                    ;# upper pnp, V_W: the same cell, 1.5 um above
    set yt [expr {$yw + 34.6}]      ;# top of the WARN comparator: the ports fed from above
    place saith_div xdiv 0 0
    place saith_comp xcomp $xc 0
    place saith_comp xwcomp $xc $yw

    # Sensors: the kit's pnp_05v5 W3p40L3p40 cell twice, one over the other; base (n-well ring)
    # and collector (substrate ring) strapped on their left sides to a metal1 bar down to the
    # VSS rail.
    foreach name {xq1 xq2} y [list $yq $yq2] {
        at $xq $y $xq $y
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        for {set k 1.0} {$k < 5.6} {set k [expr {$k + 0.5}]} {
            rect mcon [expr {$xq + 0.29}] [expr {$y + $k}] [expr {$xq + 0.46}] [expr {$y + $k + 0.17}]
            rect mcon [expr {$xq + 1.04}] [expr {$y + $k}] [expr {$xq + 1.21}] [expr {$y + $k + 0.17}]
        }
    }
    rect metal1 [expr {$xq + 0.2}] 0 [expr {$xq + 1.3}] [expr {$yq2 + 5.75}]

    # VSS: the rail across the gap between the divider (1.2 um high) and the comparator (0.8 um)
    rect metal1 65.0 0 [expr {$xc + 0.5}] 0.8

    # V_D: the lower emitter (metal1, centre xq + 3.35) on metal2 right, past the upper pnp, up to
    # the main comparator's VD input; and left to its metal3 riser up to the I_D port
    set xv [expr {$xq + 3.35}]
    set yv [expr {$yq + 3.35}]
    set xj 75.9                     ;# V_D's column between the pnps and the comparators
    set xD 69.6                     ;# V_D's riser
    via1 $xv $yv
    rect metal2 [expr {$xD - 0.2}] [expr {$yv - 0.2}] [expr {$xj + 0.2}] [expr {$yv + 0.2}]
    rect metal2 [expr {$xj - 0.2}] [expr {$yv - 0.2}] [expr {$xj + 0.2}] 32.3
    rect metal2 [expr {$xj - 0.2}] 31.9 [expr {$xc + 0.6}] 32.3
    pad2 $xD $yv
    vwire metal3 $xD [expr {$yv - 0.2}] $yt 0.4

    # V_W: the upper emitter up a metal3 riser to the I_W port, into the WARN comparator at y 68.1
    set yv2 [expr {$yq2 + 3.35}]
    pad1 $xv $yv2
    pad2 $xv $yv2
    vwire metal3 $xv [expr {$yv2 - 0.2}] $yt 0.4
    set yVW [expr {$yw + 32.1}]
    pad2 $xv $yVW
    rect metal2 [expr {$xv - 0.2}] [expr {$yVW - 0.2}] [expr {$xc + 0.6}] [expr {$yVW + 0.2}]

    # TAP: divider's lead (metal2, y 2) to a metal3 riser at x 66.5, then metal2 into both
    # comparators (y 32.9 and 68.9)
    rect metal2 65.0 1.8 66.8 2.2
    rect via2 66.36 1.86 66.64 2.14
    set yTW [expr {$yw + 32.9}]
    rect metal3 66.3 1.7 66.7 [expr {$yTW + 0.2}]
    foreach y [list 32.9 $yTW] {
        rect via2 66.36 [expr {$y - 0.14}] 66.64 [expr {$y + 0.14}]
        rect metal2 66.2 [expr {$y - 0.2}] [expr {$xc + 0.6}] [expr {$y + 0.2}]
    }

    # HYST: divider's pin (metal1, right edge, y 12.37) over to x 75.5 on metal2, down to the bottom edge
    rect metal1 65.0 12.22 66.0 12.52
    rect metal1 65.5 12.12 66.0 12.62
    rect via1 65.62 12.24 65.88 12.5
    rect metal2 65.55 12.17 75.7 12.57
    rect metal2 75.3 0 75.7 12.57

    # WARN comparator's supplies and EN, on metal3 over the comparators: VDD rail to VDD rail,
    # VSS rail to VSS rail, EN pin to EN pin
    foreach {x y1 y2} [list [expr {$xc + 5.0}] 34.2 [expr {$yt - 0.4}] [expr {$xc + 30.0}] 0.4 [expr {$yw + 0.4}]] {
        vwire metal3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
        foreach y [list $y1 $y2] { pad1 $x $y; pad2 $x $y }
    }
    set xe [expr {$xc + 55.7}]
    vwire metal3 $xe 23.8 [expr {$yw + 24.2}] 0.4
    pad2 $xe 24.0
    pad2 $xe [expr {$yw + 24.0}]

    # I_BP: the main comparator's pin (top edge) through the channel, then up over the WARN
    # comparator on metal3 to the top, beside I_BP2
    set xb [expr {$xc + 36.1}]
    set xB [expr {$xc + 38.6}]
    set yb [expr {34.6 + 0.7}]
    rect metal2 [expr {$xb - 0.2}] 34.0 [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    rect metal2 [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xB + 0.2}] [expr {$yb + 0.2}]
    pad2 $xB $yb
    vwire metal3 $xB [expr {$yb - 0.2}] $yt 0.4

    # Ports on metal in the top cell, in the schematic's order:
    # VDD VSS EN I_D I_BP VA HYST TRIP I_W I_BP2 WTRIP
    pin VDD metal1 $xc 33.8 [expr {$xc + 56.0}] 34.6
    pin VSS metal1 0 0 [expr {$xc + 56.0}] 0.8
    pin EN metal2 [expr {$xc + 55.4}] 23.8 [expr {$xc + 56.0}] 24.2
    pin I_D metal3 [expr {$xD - 0.2}] [expr {$yt - 0.4}] [expr {$xD + 0.2}] $yt
    pin I_BP metal3 [expr {$xB - 0.2}] [expr {$yt - 0.4}] [expr {$xB + 0.2}] $yt
    pin VA metal2 0 1.8 0.4 2.2
    pin HYST metal2 75.3 0 75.7 0.4
    pin TRIP metal2 [expr {$xc + 55.4}] 22.8 [expr {$xc + 56.0}] 23.2
    pin I_W metal3 [expr {$xv - 0.2}] [expr {$yt - 0.4}] [expr {$xv + 0.2}] $yt
    pin I_BP2 metal2 [expr {$xb - 0.2}] [expr {$yt - 0.6}] [expr {$xb + 0.2}] $yt
    pin WTRIP metal2 [expr {$xc + 55.4}] [expr {$yw + 22.8}] [expr {$xc + 56.0}] [expr {$yw + 23.2}]
    select top cell
}

draw_saith_core
writeall force
gds write saith_core.gds
select top cell
puts [format "saith_core: %.2f x %.2f um" {*}[lmap v [lrange [box values] 2 3] {expr {$v * 0.005}}]]
quit -noprompt
