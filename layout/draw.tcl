# Drawing helpers shared by SAITH's layout scripts (saith_core.tcl, saith_frontend.tcl), sourced by
# each: boxes in microns on the 0.005 um grid, vias and their landing pads, tap strips, ports, and one
# transistor of the kit's generator placed at a chosen diffusion centre. It draws no device itself.

proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
proc at {x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2] }
proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }
proc via1 {x y} { rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc via2 {x y} { rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
proc pin {name layer x1 y1 x2 y2} { rect $layer $x1 $y1 $x2 $y2; label $name center $layer; port make }
proc place {cell name x y} { at $x $y $x $y; getcell $cell; identify $name }

# via1 and via2 with 0.4 um landing pads on both metals
proc pad1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
}
proc pad2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

# a wire of width w along y from x1 to x2, or along x from y1 to y2
proc hwire {layer x1 x2 y w} { rect $layer [expr {min($x1,$x2)}] [expr {$y - $w/2.0}] [expr {max($x1,$x2)}] [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] [expr {min($y1,$y2)}] [expr {$x + $w/2.0}] [expr {max($y1,$y2)}] }

# metal2 run along y = yc (0.4 wide), metal1 drop along x = xc (0.3 wide)
proc hrun {x1 x2 yc} { rect metal2 [expr {min($x1,$x2)}] [expr {$yc - 0.2}] [expr {max($x1,$x2)}] [expr {$yc + 0.2}] }
proc vdrop {xc y1 y2} { rect metal1 [expr {$xc - 0.15}] [expr {min($y1,$y2)}] [expr {$xc + 0.15}] [expr {max($y1,$y2)}] }

# substrate (p) or n-well (n) tap strip, contacted up to metal1; tap 0.5 um across its short side
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} { set ix 0.165; set iy 0.25 } else { set ix 0.25; set iy 0.165 }
    rect $c [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]
    rect locali [expr {$x1 + $ix - 0.08}] [expr {$y1 + $iy - 0.08}] [expr {$x2 - $ix + 0.08}] [expr {$y2 - $iy + 0.08}]
    rect mcon [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]
    rect metal1 [expr {$x1 + $ix - 0.06}] [expr {$y1 + $iy - 0.06}] [expr {$x2 - $ix + 0.06}] [expr {$y2 - $iy + 0.06}]
}

# One transistor from the kit's generator (nf 1, no guard ring), diffusion centred on (cx, cy);
# gate contact on top ("top") or bottom ("bot"). The cell being drawn is ::mos_parent. Returns the
# metal1 of its terminals as {S {x1 y1 x2 y2} D {...} G {...}}: S the left contact column, D the
# right one, G the gate pad.
proc mos {name model w l cx cy gate} {
    global mos_parent mos_geo
    set gc [expr {$gate eq "top" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 {*}$gc
    # where the generator put the diffusion and the gate contact inside its cell (once a cell)
    set def [instance list celldef $name]
    if {![info exists mos_geo($def)]} {
        load $def
        select top cell
        set bb [box values]
        set dl [expr {[string match p* $model] ? "pdiff" : "ndiff"}]
        select area $dl
        set db [select bbox]
        select clear
        box values {*}$bb
        select area polycont
        set pb [select bbox]
        select clear
        load $mos_parent
        set mos_geo($def) [list $bb $db $pb]
    }
    lassign $mos_geo($def) bb db pb
    select cell $name
    delete
    # place again so that the diffusion centre lands on (cx, cy)
    lassign [centre_on $bb $db $cx $cy] u v ox oy
    box $u $v $u $v
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 {*}$gc
    return [mos_terms [shifted $db $ox $oy] [shifted $pb $ox $oy]]
}

# Where to put a cell's lower-left corner (bb its box, in internal units) so that the box db
# inside it is centred on (cx, cy) um: {x y ox oy}, x and y with their unit for `box`, and ox
# and oy the shift in um that takes the cell's own coordinates to the placed ones.
proc centre_on {bb db cx cy} {
    set s 0.005
    set llx [expr {round($cx / $s - (([lindex $db 0] + [lindex $db 2]) / 2.0 - [lindex $bb 0]))}]
    set lly [expr {round($cy / $s - (([lindex $db 1] + [lindex $db 3]) / 2.0 - [lindex $bb 1]))}]
    return [list [format %.3fum [expr {$llx * $s}]] [format %.3fum [expr {$lly * $s}]] \
        [expr {($llx - [lindex $bb 0]) * $s}] [expr {($lly - [lindex $bb 1]) * $s}]]
}
# a box in internal units, in um and shifted by (ox, oy)
proc shifted {b ox oy} {
    lassign [lmap v $b {expr {$v * 0.005}}] x1 y1 x2 y2
    return [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
}
# A placed transistor's metal1 terminals from its diffusion and gate contact boxes (um): the
# generator's 0.23 um contact columns 0.03 um inside the diffusion's ends, and the gate pad, the
# poly contact grown by 0.06 (x) and 0.03 (y).
proc mos_terms {db pb} {
    lassign $db dx1 dy1 dx2 dy2
    lassign $pb px1 py1 px2 py2
    return [dict create \
        S [list [expr {$dx1+0.03}] $dy1 [expr {$dx1+0.26}] $dy2] \
        D [list [expr {$dx2-0.26}] $dy1 [expr {$dx2-0.03}] $dy2] \
        G [list [expr {$px1-0.06}] [expr {$py1-0.03}] [expr {$px2+0.06}] [expr {$py2+0.03}]]]
}

# centre x and y of a terminal
proc cx {t} { return [expr {([lindex $t 0] + [lindex $t 2]) / 2.0}] }
proc cy {t} { return [expr {([lindex $t 1] + [lindex $t 3]) / 2.0}] }
