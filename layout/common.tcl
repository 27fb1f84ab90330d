# drawing procs shared by the block scripts of layout/

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metal from bottom to top over the whole box, vias inset so that every metal encloses them
proc stack {bottom top x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5 m6}
    set vias {via1 via2 via3 via4 via5}
    for {set level $bottom} {$level <= $top} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    }
}

# one via level on a small box, both metals over the box
proc cut {level x1 y1 x2 y2} {
    rect m$level $x1 $y1 $x2 $y2
    rect m[expr {$level + 1}] $x1 $y1 $x2 $y2
    rect via$level [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Kit PCells drawn by KLayout and read back unchanged. Magic's own npn13G2 gives GDS that
# the kit's deck refuses, and its rppd and rhigh lack EXTBlock; 'gds readonly true' makes
# Magic write the read cells back layer for layer.
proc kit_cells {gds cells} {
    exec klayout -zz -r layout/kit_cells.py -rd out=$gds -rd cells=$cells
    gds readonly true
    gds read $gds
}
