# supply_short layout, run by make layout from the project root

drc off

source layout/common.tcl

# banks: name, MIM w and l, columns, rows, rsil w and l (um), as in cells/supply_short.sp
# gencell clamps a cap_cmim to 30 um, while the kit's deck allows a MIM of up to
# 5625 um2 (MIM.g). gencell_makecell skips that clamp and draws the sizes as given.
set banks {
    bulk  75   75 4 4 10 2.7
    mid   55.8 50 3 6 10 4.4
    small 20   20 2 4 20 1.6
    fine   8    8 4 4 30 1.3
}
# MIM to MIM: the generator's 0.6 um of Metal5 around each MIM, and 0.6 um between plates
set gap 1.8
set bank_space 6.0

# device cells
# The rsil heads get rows of contacts rather than bars (bar 0), for CntB.h1.
set tallest 0.0
set longest 0.0
foreach {name mim_w mim_l columns rows rsil_w rsil_l} $banks {
    set cap($name) [magic::gencell_makecell sg13g2::cap_cmim w $mim_w l $mim_l doports 0]
    set res($name) [magic::gencell_makecell sg13g2::rsil w $rsil_w l $rsil_l bar 0 guard 0 doports 0]
    set tallest [expr {max($tallest, $rows * ($mim_l + $gap) - $gap)}]
    set longest [expr {max($longest, $rsil_l)}]
}

# heights
set vss_top 10.0
set mim_top [expr {$vss_top + 2.0 + $tallest}]
set bus_bottom [expr {$mim_top + 3.0}]
set bus_top [expr {$bus_bottom + 10.0}]
set rsil_bottom [expr {$bus_top + 2.0}]
set vcca_bottom [expr {$rsil_bottom + $longest + 0.7 + 2.0}]
set vcca_top [expr {$vcca_bottom + 10.0}]

# The box is still in the last generated cell.
load supply_short
box values 0 0 0 0

set x 0.0
set previous {}
foreach {name mim_w mim_l columns rows rsil_w rsil_l} $banks {
    set pitch_x [expr {$mim_w + $gap}]
    set pitch_y [expr {$mim_l + $gap}]
    set span [expr {$columns * $pitch_x - $gap}]
    set height [expr {$rows * $pitch_y - $gap}]
    set zone [expr {max($span + 1.2, $rsil_w)}]
    set left [expr {$x + ($zone - $span) / 2.0}]
    set bottom [expr {$mim_top - $height}]

    # capacitors, placed by the corner of their bottom plate
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            box position [expr {$left + $column * $pitch_x - 0.6}]um [expr {$bottom + $row * $pitch_y - 0.6}]um
            getcell $cap($name)
        }
    }

    # bottom plates joined into one Metal5 plane
    # A bank that nearly fills the height stands on the VSS strap. A short one hangs
    # under its bus and joins the plane on its left, because a drop to the strap
    # would be Metal5 wider than 30 um with no MIM on it (Slt.c.M5).
    set plane_bottom [expr {$bottom - 0.6}]
    if {$plane_bottom - $vss_top < 30.0} {
        set plane_bottom [expr {$vss_top - 5.0}]
    }
    rect m5 [expr {$left - 0.6}] $plane_bottom [expr {$left + $span + 0.6}] [expr {$mim_top + 0.6}]
    if {$previous ne {}} {
        lassign $previous previous_right previous_bottom
        rect m5 $previous_right [expr {max($previous_bottom, $plane_bottom)}] [expr {$left - 0.6}] [expr {$mim_top + 0.6}]
    }
    set previous [list [expr {$left + $span + 0.6}] $plane_bottom]

    # top plates: one TopMetal1 strap down each column, into the bank's bus
    for {set column 0} {$column < $columns} {incr column} {
        set strap_left [expr {$left + $column * $pitch_x + 0.8}]
        rect m6 $strap_left [expr {$bottom + 0.8}] [expr {$strap_left + $mim_w - 1.6}] $bus_bottom
    }
    rect m6 $x $bus_bottom [expr {$x + $zone}] $bus_top

    # de-Q resistor above the bus, its lower head stacked down from the bus and its
    # upper head into the VCCA strap
    set rsil_left [expr {$x + ($zone - $rsil_w) / 2.0}]
    set rsil_right [expr {$rsil_left + $rsil_w}]
    box position ${rsil_left}um ${rsil_bottom}um
    getcell $res($name)
    rect m2 $rsil_left [expr {$bus_bottom + 2.0}] $rsil_right [expr {$rsil_bottom + 0.3}]
    stack 2 6 $rsil_left [expr {$bus_bottom + 2.0}] $rsil_right [expr {$bus_top - 2.0}]
    rect m2 $rsil_left [expr {$rsil_bottom + $rsil_l + 0.4}] $rsil_right [expr {$vcca_bottom + 1.0}]

    set x [expr {$x + $zone + $bank_space}]
}
set width [expr {$x - $bank_space}]

# supply straps across the block
# The ptap strip under the VSS strap ties the substrate, the rsils' third terminal, to VSS.
rect ptap 0 3.5 $width 6.5
rect ptapc 0.5 4.0 [expr {$width - 0.5}] 6.0
stack 1 6 0 0 $width $vss_top
stack 2 6 0 $vcca_bottom $width $vcca_top

box values 0um ${vcca_bottom}um ${width}um ${vcca_top}um
label VCCA c m6
port make 1
box values 0um 0um ${width}um ${vss_top}um
label VSS c m6
port make 2

select top cell
puts "supply_short: [box width] x [box height] um"
file mkdir build/layout
gds write build/layout/supply_short.gds
quit -noprompt
