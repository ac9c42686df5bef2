# SAITH macro: the four blocks placed and wired as one hard macro, its GDS and LEF

source [file join [file dirname [info script]] draw.tcl]
set build [file normalize [file join [file dirname [info script]] .. build]]
units microns

# ---- helpers

# via3 with 0.5 um pads; a metal1-to-metal4 stack
proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc stack {x y} { pad1 $x $y; pad2 $x $y; via3 $x $y }
# a wire of width w between two centre points, grown by w/2 at its ends so that corners join square
proc hseg {layer x1 x2 y w} { hwire $layer [expr {min($x1,$x2) - $w/2.0}] [expr {max($x1,$x2) + $w/2.0}] $y $w }
proc vseg {layer x y1 y2 w} { vwire $layer $x [expr {min($y1,$y2) - $w/2.0}] [expr {max($y1,$y2) + $w/2.0}] $w }

# a cell's bounding box (its own um) and a label's centre in it; both return to the macro
# (a cell with a fixed box, as the flow's die boundary gives, is placed by that box)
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

# Placement: cell placed with orientation o (0, or 90h: the mirror in the 135-degree line,
# x' = -y, y' = -x) and its box's lower-left corner at (px, py); ::pl(name) holds all that.
proc placed {cell inst o px py} {
    set b [bbox $cell]
    at $px $py $px $py
    getcell $cell $o
    identify $inst
    set ::pl($inst) [list $cell $o $px $py $b]
}
# a point (x, y) of the instance's cell, in the macro
proc xf {inst x y} {
    lassign $::pl($inst) cell o px py b
    lassign $b llx lly urx ury
    if {$o eq "0"} { return [list [expr {$px + $x - $llx}] [expr {$py + $y - $lly}]] }
    return [list [expr {$px + $ury - $y}] [expr {$py + $urx - $x}]]
}
proc pin_at {inst name} { return [xf $inst {*}[pinxy [lindex $::pl($inst) 0] $name]] }

# Read the cells. The core and the sequencer are read-only (written back as they are: the
# core holds the kit's pnp cell, which Magic would redraw); the reference and the buffer are
# read afresh, and their device cells renamed, since gencell names repeat across the three
# analog GDS (sky130_fd_pr__nfet_01v8_QZED9V, ...).
foreach cell {saith_bias saith_buf} {
    gds readonly false
    gds read $build/layout/$cell.gds
    foreach child [cellname list children $cell] { cellname rename $child ${cell}_$child }
}
gds readonly true
gds read $build/layout/saith_core.gds
gds read $build/seq/saith_seq.gds
load saith -force

# ---- sizes (from the GDS) and the floorplan
lassign [bbox saith_buf]  - - bufW bufH       ;# placed 90h: bufH wide, bufW high
lassign [bbox saith_bias] - - biasW biasH     ;# placed 90h: biasH wide, biasW high
lassign [bbox saith_core] - - coreW coreH
lassign [bbox saith_div]  - - divW -
lassign [bbox saith_comp] - - compW compH
set compX [expr {$coreW - $compW}]            ;# the comparator is the core's bottom right
lassign [bbox saith_seq] - - seqW -            ;# the flow's die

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
set xRingR [expr {$xSpine + 1.5}]             ;# ring's right side
set xJogT [expr {$xRingR + $ringW + 0.8}]     ;# TRIP's and HYST's columns between ring and sequencer
set xJogH [expr {$xJogT + 0.9}]
set sx  [expr {$xJogH + 0.9}]                 ;# sequencer's die origin
set W   [expr {$sx + $seqW}]

# channel between the comparator and the reference: I_BN (metal2) under the lower VSS wire,
# I_D, the upper VSS wire (metal3), 0.8 um apart
set yS2 [expr {$cy + $compH + 0.8}]
set yD  [expr {$yS2 + 0.8}]
set yS1 [expr {$yD + 0.8}]
set b0  [expr {$yS1 + 0.8}]                   ;# reference's bottom

# ---- place
placed saith_core xcore 0 $cx $cy
set core_ibp [pin_at xcore I_BP]
# the reference: its I_BP pin straight above the comparator's
set ::pl(xbias) [list saith_bias 90h 0 0 [bbox saith_bias]]   ;# at the origin, to read its pin
set x0 [expr {[lindex $core_ibp 0] - [lindex [pin_at xbias I_BP] 0]}]
placed saith_bias xbias 90h $x0 $b0
if {$x0 - ($cx + $divW) < 6.0} { error "saith: no room for I_BN between the divider and the reference" }
placed saith_buf xbuf 90h $bx $by
set seq_trip [pinxy saith_seq trip]
set sy [expr {[lindex [pin_at xcore TRIP] 1] - [lindex $seq_trip 1]}]   ;# TRIP level
placed saith_seq xseq 0 $sx $sy

set biasTop [expr {$b0 + $biasW}]
set bufTop  [expr {$by + $bufW}]
set yRingT  [expr {$biasTop + 3.0}]           ;# ring's top side
set yVdd    [expr {$yRingT + $ringW + 1.0}]   ;# VDD bus
set H       [expr {$yVdd + 1.0}]

# ---- tap ring (VSS), metal1 0.8 wide over a 0.6 um p tap
proc ring_side {x1 y1 x2 y2} {
    tap p $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} { rect metal1 $x1 [expr {$y1-0.1}] $x2 [expr {$y2+0.1}] } \
    else { rect metal1 [expr {$x1-0.1}] $y1 [expr {$x2+0.1}] $y2 }
}
set xr2 [expr {$xRingR + $ringW}]
ring_side $xRing $yRing $xr2 [expr {$yRing + $ringW}]
ring_side $xRing $yRingT $xr2 [expr {$yRingT + $ringW}]
ring_side $xRing $yRing [expr {$xRing + $ringW}] [expr {$yRingT + $ringW}]
ring_side $xRingR $yRing $xr2 [expr {$yRingT + $ringW}]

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
set yTopC [expr {$cy + $coreH + 1.2}]         ;# I_BN's run over the divider
foreach s $stripes {
    lassign $s net x
    # none over the buffer (its MIM capacitor's top plate is metal4)
    set y1 [expr {($x + 0.8 > $bx - 0.5 && $x - 0.8 < $bx + $bufH + 0.5) ? $bufTop + 0.6 : 0.0}]
    set sy1($x) $y1
    rect metal4 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $H
    if {$net eq "VSS"} {
        if {$x < $xr2} { stack $x [expr {$yRingT + 0.3}] }              ;# the ring
        if {$x > $cx + $compX + 0.6 && $x < $cx + $coreW - 0.6} {
            stack $x [expr {$cy + 0.4}]                                  ;# core's rail
        }
    } else {
        via3 $x $yVdd                                                    ;# VDD bus
        if {$x > $cx + $compX + 0.6 && $x < $cx + $coreW - 0.6 && abs($x - [lindex $core_ibp 0]) > 0.8} {
            stack $x [expr {$cy + $compH - 0.4}]                         ;# comparator's rail
        }
    }
}
set xs [lsort -real [lmap s $stripes {lindex $s 1}]]
hwire metal3 [lindex $xs 0] [lindex $xs end] $yVdd 0.8
# the ring's top side on over the sequencer to its VSS strap
rect metal1 $xr2 [expr {$yRingT - 0.1}] [expr {$xSS + 0.8}] [expr {$yRingT + $ringW + 0.1}]
stack $xSS [expr {$yRingT + 0.3}]

# reference: VSS rail (its right edge) up into the ring; VDD rail (left edge) up, a metal3
# jumper to the nearest VDD stripe
set xbV [expr {$x0 + 0.4}]
set y [expr {$biasTop + 1.2}]
rect metal1 $x0 $biasTop [expr {$x0 + 0.8}] [expr {$y + 0.4}]
pad1 $xbV $y; pad2 $xbV $y
set xs [nearest VDD $xbV]
hseg metal3 $xbV $xs $y 0.4
via3 $xs $y
rect metal1 [expr {$x0 + $biasH - 0.8}] $biasTop [expr {$x0 + $biasH}] [expr {$yRingT + 0.2}]

# buffer: VDD (left edge) and VSS (right edge) rails up, metal3 jumpers to the nearest stripes;
# VSS also down onto the core's rail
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

# ---- VA: the buffer's VA and VFB (its bottom edge) to the divider's top (the core's left edge)
lassign [pin_at xcore VA] xva yva
foreach p {VA VFB} {
    lassign [pin_at xbuf $p] x y
    vseg metal2 $x $yva $y 0.4
}
hseg metal2 [lindex [pin_at xbuf VFB] 0] $xva $yva 0.4

# ---- I_D (V_D): reference's pin down, along the channel on metal3, down onto the core's I_D
lassign [pin_at xbias I_D] xid
lassign [pin_at xcore I_D] xd yd
vseg metal2 $xid $yD $b0 0.4
pad2 $xid $yD
hseg metal3 $xid $xd $yD 0.4
vseg metal3 $xd $yd $yD 0.4
pad2 $xd $yd
# its VSS wires: above and below the run, and beside the drop
lassign [pin_at xbias I_BN] xibn
set xe [expr {$xibn + 0.4}]
set xl [expr {$xd - 0.9}]; set xr [expr {$xd + 0.9}]
set yb [expr {$yd + 1.4}]
hseg metal3 $xl $xe $yS1 0.4
vseg metal3 $xl $yb $yS1 0.4
hseg metal3 $xr $xe $yS2 0.4
vseg metal3 $xr $yb $yS2 0.4
set xv [nearest VSS $xd]
if {$xv < $xr + 0.5 || $xv > $xe - 0.5} { error "saith: no VSS stripe over the I_D wires" }
via3 $xv $yS1; via3 $xv $yS2

# ---- I_BN: reference's pin, under the lower VSS wire, up the gap beside the divider, over it, down to the buffer
set xg [expr {($cx + $divW + $x0) / 2.0}]
vseg metal2 $xibn $yS2 $b0 0.4
hseg metal2 $xibn $xg $yS2 0.4
vseg metal2 $xg $yS2 $yTopC 0.4
pad2 $xg $yTopC
lassign [pin_at xbuf I_BN] xbn ybn
hseg metal3 $xbn $xg $yTopC 0.4
pad2 $xbn $yTopC
vseg metal2 $xbn $ybn $yTopC 0.4

# ---- I_BP: straight down
lassign $core_ibp xbp ybp
vseg metal2 $xbp $ybp $b0 0.4

# ---- EN: pin on the left edge, buffer, down the left side, the bus along the bottom, the
# spine right of the core: the core, the reference (along the channel) and the sequencer
set yEnPin [expr {$bufTop + 3.2}]
lassign [pin_at xbuf EN] xbe ybe
hseg metal3 0.2 $xbe $yEnPin 0.4
pad2 $xbe $yEnPin
vseg metal2 $xbe $ybe $yEnPin 0.4
vseg metal3 $xEn $yEn $yEnPin 0.4
hseg metal3 $xEn $xSpine $yEn 0.4
lassign [pin_at xbias EN] xben
vseg metal3 $xSpine $yEn $yD 0.4
vseg metal2 $xben $yD $b0 0.4
pad2 $xben $yD
hseg metal3 $xben $xSpine $yD 0.4
lassign [pin_at xcore EN] xce yce
hseg metal2 $xce $xSpine $yce 0.4
pad2 $xSpine $yce
lassign [pin_at xseq en] xse yse
hseg metal3 $xSpine [expr {$xse + 0.4}] $yse 0.4

# EN's metal3 reaches gates only and is long (about 340 um): the kit's antenna diode
# (pw2nd_05v5, 1 x 1 um) hangs on it beside the riser, under the buffer
set xa [expr {$bx + 2.0}]; set ya [expr {$yEn + 1.2}]
at $xa $ya $xa $ya
magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 XDant w 1 l 1
select cell XDant
lassign [box values] d1 d2 d3 d4
select clear
set xa [expr {($d1 + $d3) / 2.0}]; set ya [expr {($d2 + $d4) / 2.0}]
pad1 $xa $ya; pad2 $xa $ya
vseg metal3 $xa $yEn $ya 0.4

# ---- VBG: the buffer's gate, up and out to the left edge above EN
set yVbgPin [expr {$bufTop + 4.4}]
lassign [pin_at xbuf VBG] xbg ybg
vseg metal2 $xbg $ybg $yVbgPin 0.4
pad2 $xbg $yVbgPin
hseg metal3 0.2 $xbg $yVbgPin 0.4

# ---- TRIP and HYST between the core and the sequencer, each with its own column (metal2)
# between the ring and the sequencer's left edge
lassign [pin_at xseq trip] xst yst
lassign [pin_at xseq hyst] xsh ysh
# TRIP: the comparator's output, across the ring (metal2), into the sequencer (metal3)
lassign [pin_at xcore TRIP] xct yct
hseg metal2 $xct $xJogT $yct 0.4
vseg metal2 $xJogT $yct $yst 0.4
pad2 $xJogT $yst
hseg metal3 $xJogT [expr {$xst + 0.4}] $yst 0.4
# HYST: the sequencer's output, down its column, along the bottom outside the ring, up into the core
lassign [pin_at xcore HYST] xch ych
hseg metal3 $xJogH [expr {$xsh + 0.4}] $ysh 0.4
pad2 $xJogH $ysh
vseg metal2 $xJogH $yHyst $ysh 0.4
pad2 $xJogH $yHyst
hseg metal3 $xch $xJogH $yHyst 0.4
pad2 $xch $yHyst
vseg metal2 $xch $yHyst $ych 0.4

# ---- pins, in the order of spice/saith.spice; signals on metal3 at the edges, supplies on
# every stripe of their net, whole (an SoC's grid may drop vias anywhere on them)
set first(VDD) 1; set first(VSS) 1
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
foreach {name p idx} {CLK clk 4 TFORCE tforce 6 FLAG flag 7 READY ready 8} {
    lassign [pin_at xseq $p] x y
    rect metal3 [expr {$W - 1.0}] [expr {$y - 0.2}] $W [expr {$y + 0.2}]
    label $name center metal3
    port make $idx
}
at 0 [expr {$yVbgPin - 0.2}] 1.0 [expr {$yVbgPin + 0.2}]
label VBG center metal3
port make 5
# the nets between the blocks, labelled for probes (not ports)
foreach {net inst p} {TRIP xcore TRIP HYST xcore HYST} {
    lassign [pin_at $inst $p] x y
    at [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net center metal2
}

# ---- write, check and report
load saith
select top cell
lassign [box values] mx1 my1 mx2 my2
gds write saith.gds

# no metal5 anywhere: scan the written GDS for layer 72 and via4 (71/44)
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

# antenna check on the macro (EN, VBG, CLK and TFORCE reach gates only)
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

# LEF, with metal4 obstructed over the whole macro
# lef write -hide leaves metal4 open between the stripes, and obsm4 is a locked type in the
# kit's tech file. It is painted last because it replaces the metal4 under it: the GDS and the
# antenna check must see the layout without it.
tech unlock obsm4
select top cell
paint obsm4
lef write saith -hide
quit -noprompt
