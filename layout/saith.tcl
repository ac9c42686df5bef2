# SAITH macro: the four blocks placed and wired as one hard macro, its GDS and LEF

source [file join [file dirname [info script]] draw.tcl]
set build [file normalize [file join [file dirname [info script]] .. build]]
units microns

# ---- helpers

# via3, and a metal1-to-metal4 stack
proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc stack {x y} { pad1 $x $y; pad2 $x $y; via3 $x $y }
# wires between centre points, grown by w/2 at their ends so that corners join square
proc hseg {layer x1 x2 y w} { hwire $layer [expr {min($x1,$x2) - $w/2.0}] [expr {max($x1,$x2) + $w/2.0}] $y $w }
proc vseg {layer x y1 y2 w} { vwire $layer $x [expr {min($y1,$y2) - $w/2.0}] [expr {max($y1,$y2) + $w/2.0}] $w }

# cell boxes and label centres
# A cell with a fixed box (the flow's die) is placed by that box, not by its paint.
proc bbox {cell} {
    load $cell
    select top cell
    set b [box values]
    select clear
    if {![catch {property FIXED_BBOX} f] && [llength $f] == 4} { set b $f }
    load saith
    return $b
}
proc pinxy {cell name} {
    load $cell
    box values 0 0 0 0
    if {[catch {findlabel $name}] || [box values] eq {0 0 0 0}} { error "saith: no label $name in $cell" }
    lassign [box values] x1 y1 x2 y2
    load saith
    return [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
}

# placement, box corner at (px, py); 90h is the mirror in the 135-degree line
proc placed {cell inst o px py} {
    set b [bbox $cell]
    at $px $py $px $py
    getcell $cell $o
    identify $inst
    set ::pl($inst) [list $cell $o $px $py $b]
}
# a point of the instance's cell, in the macro
proc xf {inst x y} {
    lassign $::pl($inst) cell o px py b
    lassign $b llx lly urx ury
    switch -- $o {
        0       { return [list [expr {$px + $x - $llx}] [expr {$py + $y - $lly}]] }
        90h     { return [list [expr {$px + $ury - $y}] [expr {$py + $urx - $x}]] }
        180     { return [list [expr {$px + $urx - $x}] [expr {$py + $ury - $y}]] }
        default { error "saith: no transform for orientation $o" }
    }
}
proc pin_at {inst name} { return [xf $inst {*}[pinxy [lindex $::pl($inst) 0] $name]] }

# read the cells
# The core and the sequencer are read read-only, so that Magic does not redraw the kit's pnp
# cell. The reference's and the buffer's device cells are renamed, because gencell's names
# repeat across the analog GDS.
foreach cell {saith_bias saith_buf} {
    gds readonly false
    gds read $build/layout/$cell.gds
    foreach child [cellname list children $cell] { cellname rename $child ${cell}_$child }
}
gds readonly true
gds read $build/layout/saith_core.gds
gds read $build/seq/saith_seq.gds
load saith -force

# ---- sizes (from the GDS)
lassign [bbox saith_buf]  - - bufW bufH       ;# placed 90h: bufH wide, bufW high
lassign [bbox saith_bias] - - biasW biasH     ;# placed 180
lassign [bbox saith_core] - - coreW coreH
lassign [bbox saith_div]  - - divW -
lassign [bbox saith_seq] - - seqW seqH        ;# the flow's die

# ---- floorplan
set ringW 0.6                                 ;# tap ring width
set xRing 1.0; set yRing 2.2                  ;# ring's left and bottom sides
set yHyst 1.0                                 ;# HYST, under the ring
set yEn [expr {$yRing + $ringW + 1.1}]        ;# EN bus, inside the ring
set xEn [expr {$xRing + $ringW + 1.0}]        ;# EN riser on the left
set bx  [expr {$xEn + 1.0}]                   ;# buffer
set cx  [expr {$bx + $bufH + 2.0}]            ;# core
set cy  [expr {$yEn + 1.1}]
set by  [expr {$cy + 3.0}]                    ;# buffer above the VA line
set xSpine [expr {$cx + $coreW + 1.5}]        ;# EN spine right of the core
set xRingR [expr {$xSpine + 1.5}]             ;# ring's lower right side
set xr2 [expr {$xRingR + $ringW}]

# columns between the ring and the sequencer, left to right
set xJogWT [expr {$xr2 + 0.8}]                ;# WTRIP
set xJogT  [expr {$xJogWT + 0.9}]             ;# TRIP
set xJogH  [expr {$xJogT + 0.9}]              ;# HYST
set xJogWH [expr {$xJogH + 0.9}]              ;# WHYST
set xJogE  [expr {$xJogWH + 0.9}]             ;# EN, on to the reference
set sx  [expr {$xJogE + 0.9}]                 ;# sequencer's die origin
set W   [expr {$sx + $seqW}]

# ---- place the core and the sequencer
placed saith_core xcore 0 $cx $cy
lassign [pin_at xcore I_D] xID yPort
lassign [pin_at xcore I_W] xIW
set yPortTop [expr {$yPort + 0.2}]            ;# top of the WARN comparator's ports
set sy [expr {[lindex [pin_at xcore TRIP] 1] - [lindex [pinxy saith_seq trip] 1]}]   ;# TRIP level
placed saith_seq xseq 0 $sx $sy
set ySeqTop [expr {$sy + $seqH}]

# columns left of the reference: I_BN, shields round V_D and V_W, I_BP2, I_BP, EN, WHYST
set xShL [expr {$xID - 0.9}]
set xShM [expr {($xID + $xIW) / 2.0}]
set xShR [expr {$xIW + 0.9}]
set xBN  [expr {$xShL - 0.9}]
set xBP2 [expr {$xShR + 0.95}]
set xBP  [expr {$xBP2 + 0.8}]
set xEnR [expr {$xBP + 0.8}]
set xWhR [expr {$xEnR + 0.8}]
set rx   [expr {$xWhR + 1.0}]                 ;# reference's left edge

# channel over the WARN comparator
set yBP2 [expr {$yPortTop + 1.0}]
set yBP  [expr {$yPortTop + 2.0}]
set rb   [expr {$yPortTop + 3.0}]

# The reference is turned 180 degrees, so that its pins face the core's ports and its EN and
# WHYST pins lie between I_BP2 above and the current pins below. EN and WHYST then come down
# from above, crossing only the bias stubs and never V_D or V_W. The price is that V_D's stub
# crosses V_W's column once, on metal2 over metal3.
placed saith_bias xbias 180 $rx $rb
set biasTop [expr {$rb + $biasH}]
if {$rx < $cx + $divW + 3.0} { error "saith: the reference overlaps the divider" }
if {$rx + $biasW > $W - 3.0} { error "saith: no room right of the reference" }
placed saith_buf xbuf 90h $bx $by
set bufTop [expr {$by + $bufW}]

# EN and WHYST round the reference's right end and over its top, outside the ring, which
# runs between them and the reference; only their last drops to the pins are inside
set yEnS  [expr {$ySeqTop + 1.0}]
set yWhS  [expr {$ySeqTop + 1.9}]
set yStep [expr {$ySeqTop + 3.0}]             ;# ring's step between sequencer and reference
if {$yStep + $ringW + 1.0 > $rb} { error "saith: no room for the ring under the reference" }
set xRU  [expr {$rx + $biasW + 1.2}]          ;# ring's upper right side
set xRU2 [expr {$xRU + $ringW}]
set yRingT [expr {$biasTop + 1.0}]
set xWhC [expr {$xRU2 + 1.0}]
set xEnC [expr {$xWhC + 0.9}]
if {$xEnC > $W - 0.6} { error "saith: no room for EN and WHYST right of the reference" }
set yWhT [expr {$yRingT + $ringW + 1.0}]
set yEnT [expr {$yWhT + 0.9}]
set yVdd [expr {$yEnT + 1.0}]                 ;# VDD bus
set H      [expr {$yVdd + 1.0}]

# ---- tap ring (VSS), stepping up over the sequencer
proc ring_side {x1 y1 x2 y2} {
    tap p $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} { rect metal1 $x1 [expr {$y1-0.1}] $x2 [expr {$y2+0.1}] } \
    else { rect metal1 [expr {$x1-0.1}] $y1 [expr {$x2+0.1}] $y2 }
}
ring_side $xRing $yRing $xr2 [expr {$yRing + $ringW}]
ring_side $xRing $yRing [expr {$xRing + $ringW}] [expr {$yRingT + $ringW}]
ring_side $xRing $yRingT $xRU2 [expr {$yRingT + $ringW}]
ring_side $xRingR $yRing $xr2 [expr {$yStep + $ringW}]
ring_side $xRingR $yStep $xRU2 [expr {$yStep + $ringW}]
ring_side $xRU $yStep $xRU2 [expr {$yRingT + $ringW}]

# nearest stripe of a net to x
proc nearest {net x} {
    set best {}
    foreach s $::stripes {
        if {[lindex $s 0] eq $net && ($best eq {} || abs([lindex $s 1] - $x) < abs($best - $x))} {
            set best [lindex $s 1]
        }
    }
    return $best
}
# whether x keeps 1 um from every x in the list
proc clear_of {x xs} {
    foreach other $xs { if {abs($x - $other) < 1.0} { return 0 } }
    return 1
}

# ---- supply stripes (metal4, 1.6 wide) on the sequencer's straps' x grid
set xSS [lindex [xf xseq {*}[pinxy saith_seq VSS]] 0]
set xSD [lindex [xf xseq {*}[pinxy saith_seq VDD]] 0]
set stripes {}
foreach {net x} [list VSS $xSS VDD $xSD] {
    while {$x - 0.8 > 1.0} {
        if {$x + 0.8 < $W - 0.5} { lappend stripes [list $net $x] }
        set x [expr {$x - 27.14}]
    }
}

# stacks onto the comparators' and the reference's rails, clear of their straps and ports
set compX1 [expr {$cx + 77.6}]; set compX2 [expr {$cx + $coreW - 0.6}]
set coreBusy [lmap x {82.0 107.0 113.1 114.3 115.6 132.7} { expr {$cx + $x} }]
set biasBusy [list [expr {$rx + 79.4}]]
set ySsCore [expr {$cy + 0.4}]                ;# core's bottom rail
set yVddComp [lindex [pinxy saith_core VDD] 1]
set yVddMain [expr {$cy + $yVddComp}]         ;# main comparator's top rail
set yVddWarn [expr {$yPortTop - 0.4}]         ;# WARN comparator's top rail
foreach s $stripes {
    lassign $s net x
    # none over the buffer (its MIM capacitor's top plate is metal4)
    set y1 [expr {($x + 0.8 > $bx - 0.5 && $x - 0.8 < $bx + $bufH + 0.5) ? $bufTop + 0.6 : 0.0}]
    set sy1($x) $y1
    rect metal4 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $H
    set onComp [expr {$x > $compX1 && $x < $compX2 && [clear_of $x $coreBusy]}]
    set onBias [expr {$x > $rx + 1.5 && $x < $rx + $biasW - 1.5 && [clear_of $x $biasBusy]}]
    if {$net eq "VSS"} {
        if {$x < $xRU2 - 0.6 && [clear_of $x [list $xEnR $xWhR]]} { stack $x [expr {$yRingT + 0.3}] }   ;# the ring
        if {$onComp} { stack $x $ySsCore }
        if {$onBias} { stack $x [expr {$biasTop - 0.4}] }
    } else {
        via3 $x $yVdd                                                    ;# VDD bus
        if {$onComp} { stack $x $yVddMain; stack $x $yVddWarn }
        if {$onBias} { stack $x [expr {$rb + 0.4}] }
    }
}
set xs [lsort -real [lmap s $stripes {lindex $s 1}]]
hwire metal3 [lindex $xs 0] [lindex $xs end] $yVdd 0.8

# buffer rails to the nearest stripes, VSS also onto the core's rail
foreach {net xr dy} [list VDD [expr {$bx + 0.4}] 1.2 VSS [expr {$bx + $bufH - 0.4}] 2.2] {
    set y [expr {$bufTop + $dy}]
    rect metal1 [expr {$xr - 0.4}] $bufTop [expr {$xr + 0.4}] [expr {$y + 0.4}]
    pad1 $xr $y; pad2 $xr $y
    set xs [nearest $net $xr]
    hseg metal3 $xr $xs $y 0.4
    via3 $xs $y
}
rect metal1 [expr {$bx + $bufH - 0.8}] $cy [expr {$bx + $bufH}] $by
rect metal1 [expr {$bx + $bufH - 0.8}] $cy [expr {$cx + 0.5}] [expr {$cy + 0.8}]

# ---- VA
lassign [pin_at xcore VA] xva yva
foreach p {VA VFB} {
    lassign [pin_at xbuf $p] x y
    vseg metal2 $x $yva $y 0.4
}
hseg metal2 [lindex [pin_at xbuf VFB] 0] $xva $yva 0.4

# ---- V_D and V_W
lassign [pin_at xbias I_D] - yD
lassign [pin_at xbias I_W] - yW
lassign [pin_at xbias I_BN] - yBN
if {!($yD < $yBN && $yBN < $yW)} { error "saith: the reference's current pins are not in the order I_D, I_BN, I_W" }
set yShLo [expr {$yD - 0.8}]
set yShHi [expr {$yW + 0.8}]
set yBot  [expr {$yPortTop + 0.4}]
foreach {x y} [list $xID $yD $xIW $yW] {
    vseg metal3 $x $yPort $y 0.4
    pad2 $x $y
    hseg metal2 $x [expr {$rx + 0.3}] $y 0.4
}

# VSS shields, the left one up to the ring
vseg metal3 $xShL $yBot $yRingT 0.4
vseg metal3 $xShM $yBot $yShLo 0.4
vseg metal3 $xShR $yBot $yShHi 0.4
foreach y [list $yShLo $yShHi] {
    hseg metal2 $xShL [expr {$rx - 0.8}] $y 0.4
    pad2 $xShL $y; pad2 $xShR $y
}
pad2 $xShM $yShLo
pad2 $xShL [expr {$yRingT + 0.3}]; pad1 $xShL [expr {$yRingT + 0.3}]

# ---- I_BN over the divider to the buffer
set yBNT [expr {$cy + $coreH + 1.2}]
hseg metal2 $xBN [expr {$rx + 0.3}] $yBN 0.4
pad2 $xBN $yBN
vseg metal3 $xBN $yBN $yBNT 0.4
lassign [pin_at xbuf I_BN] xbn ybn
hseg metal3 $xbn $xBN $yBNT 0.4
pad2 $xbn $yBNT
vseg metal2 $xbn $ybn $yBNT 0.4

# ---- I_BP2 and I_BP along the channel
foreach {net xc yc} [list I_BP2 $xBP2 $yBP2 I_BP $xBP $yBP] {
    lassign [pin_at xbias $net] - y
    lassign [pin_at xcore $net] xp
    hseg metal2 $xc [expr {$rx + 0.3}] $y 0.4
    pad2 $xc $y
    vseg metal3 $xc $yc $y 0.4
    pad2 $xc $yc
    hseg metal2 $xc $xp $yc 0.4
}
vseg metal2 [lindex [pin_at xcore I_BP2] 0] $yPort $yBP2 0.4
lassign [pin_at xcore I_BP] xp
pad2 $xp $yBP
vseg metal3 $xp $yPort $yBP 0.4

# ---- EN: buffer, bottom bus, spine to the core and the sequencer, round to the reference
set yEnPin [expr {$bufTop + 3.2}]
lassign [pin_at xbuf EN] xbe ybe
hseg metal3 0.2 $xbe $yEnPin 0.4
pad2 $xbe $yEnPin
vseg metal2 $xbe $ybe $yEnPin 0.4
vseg metal3 $xEn $yEn $yEnPin 0.4
hseg metal3 $xEn $xSpine $yEn 0.4
lassign [pin_at xcore EN] xce yce
vseg metal3 $xSpine $yEn $yce 0.4
hseg metal2 $xce $xSpine $yce 0.4
pad2 $xSpine $yce
lassign [pin_at xseq en] xse yse
hseg metal3 $xSpine [expr {$xse + 0.4}] $yse 0.4
lassign [pin_at xbias EN] - yEnB
set enPath [list $xJogE $yse $xJogE $yEnS $xEnC $yEnS $xEnC $yEnT $xEnR $yEnT $xEnR $yEnB]

# EN's long metal3 reaches gates only, so it carries the kit's antenna diode (pw2nd_05v5,
# 1 x 1 um) under the buffer.
set xa [expr {$bx + 2.0}]; set ya [expr {$yEn + 1.2}]
at $xa $ya $xa $ya
magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 XDant w 1 l 1
select cell XDant
lassign [box values] d1 d2 d3 d4
select clear
set xa [expr {($d1 + $d3) / 2.0}]; set ya [expr {($d2 + $d4) / 2.0}]
pad1 $xa $ya; pad2 $xa $ya
vseg metal3 $xa $yEn $ya 0.4

# ---- WHYST, inside EN
lassign [pin_at xseq whyst] xsw ysw
hseg metal3 $xJogWH [expr {$xsw + 0.4}] $ysw 0.4
lassign [pin_at xbias WHYST] - yWhB
set whystPath [list $xJogWH $ysw $xJogWH $yWhS $xWhC $yWhS $xWhC $yWhT $xWhR $yWhT $xWhR $yWhB]

# EN's and WHYST's paths
foreach path [list $enPath $whystPath] {
    lassign $path x0 y0 x1 y1 x2 y2 x3 y3 x4 y4 x5 y5
    pad2 $x0 $y0
    vseg metal2 $x0 $y0 $y1 0.4
    pad2 $x1 $y1
    hseg metal3 $x1 $x2 $y1 0.4
    pad2 $x2 $y2
    vseg metal2 $x2 $y2 $y3 0.4
    pad2 $x3 $y3
    hseg metal3 $x3 $x4 $y3 0.4
    vseg metal3 $x4 $y4 $y5 0.4
    pad2 $x5 $y5
    hseg metal2 $x5 [expr {$rx + 0.3}] $y5 0.4
}

# ---- VBG
set yVbgPin [expr {$bufTop + 4.4}]
lassign [pin_at xbuf VBG] xbg ybg
vseg metal2 $xbg $ybg $yVbgPin 0.4
pad2 $xbg $yVbgPin
hseg metal3 0.2 $xbg $yVbgPin 0.4

# ---- TRIP, WTRIP and HYST, a column each between the ring and the sequencer
foreach {net pin xj} [list TRIP trip $xJogT WTRIP wtrip $xJogWT] {
    lassign [pin_at xseq $pin] xs ys
    lassign [pin_at xcore $net] xc yc
    hseg metal2 $xc $xj $yc 0.4
    vseg metal2 $xj $yc $ys 0.4
    pad2 $xj $ys
    hseg metal3 $xj [expr {$xs + 0.4}] $ys 0.4
}
# HYST round under the ring
lassign [pin_at xseq hyst] xsh ysh
lassign [pin_at xcore HYST] xch ych
hseg metal3 $xJogH [expr {$xsh + 0.4}] $ysh 0.4
pad2 $xJogH $ysh
vseg metal2 $xJogH $yHyst $ysh 0.4
pad2 $xJogH $yHyst
hseg metal3 $xch $xJogH $yHyst 0.4
pad2 $xch $yHyst
vseg metal2 $xch $yHyst $ych 0.4

# ---- pins, in the order of spice/saith.spice
# Supply pins cover whole stripes, so that an SoC's grid may drop vias anywhere on them.
foreach net {VDD VSS} idx {1 2} {
    foreach s $stripes {
        if {[lindex $s 0] ne $net} continue
        set x [lindex $s 1]
        at [expr {$x - 0.8}] $sy1($x) [expr {$x + 0.8}] $H
        label $net center metal4
        port make $idx
    }
}
at 0 [expr {$yEnPin - 0.2}] 1.0 [expr {$yEnPin + 0.2}]
label EN center metal3
port make 3
foreach {name p idx} {CLK clk 4 TFORCE tforce 6 FLAG flag 7 READY ready 8 WARN warn 9} {
    lassign [pin_at xseq $p] x y
    rect metal3 [expr {$W - 1.0}] [expr {$y - 0.2}] $W [expr {$y + 0.2}]
    label $name center metal3
    port make $idx
}
at 0 [expr {$yVbgPin - 0.2}] 1.0 [expr {$yVbgPin + 0.2}]
label VBG center metal3
port make 5
# probe labels
foreach {net inst p} {TRIP xcore TRIP HYST xcore HYST WTRIP xcore WTRIP} {
    lassign [pin_at $inst $p] x y
    at [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net center metal2
}
lassign [pin_at xbias WHYST] x y
at [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x - 0.2}] [expr {$y + 0.2}]
label WHYST center metal2

# ---- write, check and report
load saith
select top cell
lassign [box values] mx1 my1 mx2 my2
gds write saith.gds

# no metal5 (72/*) or via4 (71/44)
proc gds_layers {file} {
    set f [open $file rb]; set data [read $f]; close $f
    set used {}; set i 0; set n [string length $data]; set layer -1
    while {$i + 4 <= $n} {
        binary scan $data @${i}Sucuc len rec dt
        if {$len < 4} break
        if {$rec == 0x0D} { binary scan $data @[expr {$i+4}]S layer }
        if {($rec == 0x0E || $rec == 0x16) && $layer >= 0} {
            binary scan $data @[expr {$i+4}]S d
            dict set used "$layer/$d" 1
        }
        incr i $len
    }
    return [dict keys $used]
}
set bad [lsearch -all -inline -regexp [gds_layers saith.gds] {^(72/\d+|71/44)$}]
if {[llength $bad]} { error "saith: metal5 in saith.gds: $bad" }
puts [format "saith: %.2f x %.2f um, %.0f um2 (no metal5)" [expr {$mx2 - $mx1}] [expr {$my2 - $my1}] \
    [expr {($mx2 - $mx1) * ($my2 - $my1)}]]

# antenna check
extract do local
extract all
feedback clear
antennacheck debug
antennacheck
set nviol [feedback count]
puts "saith: antenna check: $nviol violations"
if {$nviol > 0} {
    for {set i 1} {$i <= $nviol} {incr i} { feedback find $i; puts "saith: antenna violation at [box values]" }
    error "saith: antenna violations"
}

# LEF
# lef write -hide leaves metal4 open between the stripes, so obsm4 (locked in the kit's tech
# file) is unlocked and painted over the macro. It goes last because it replaces the metal4
# under it, which the GDS and the antenna check must still see.
tech unlock obsm4
select top cell
paint obsm4
lef write saith -hide
quit -noprompt
