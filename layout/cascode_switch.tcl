# cascode_switch layout, run by make layout from the project root

drc off
file mkdir build/layout

source layout/common.tcl

# kit PCells
kit_cells build/layout/cascode_switch_kit.gds {[
    ("switch_hbt_nx2", "npn13G2", {"Nx": 2}),
    ("switch_hbt_nx8", "npn13G2", {"Nx": 8}),
    ("switch_tail", "nmos", {"w": "75u", "l": "0.13u", "ng": "25"}),
    ("switch_bleed", "nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    ("switch_rppd", "rppd", {"w": "1u", "l": "3.2u", "b": "0"}),
    ("switch_rhigh", "rhigh", {"w": "0.5u", "l": "16u", "b": "0"}),
    ("switch_mos_cap", "nmos", {"w": "170u", "l": "2u", "ng": "17"}),
]}

# poly strap under a tail's gates, with a contact pad at its right end (x, y: the PCell's origin)
proc gate_strap {x y fingers pitch width} {
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set left [expr {$x + 0.34 + $finger * $pitch}]
        rect poly $left [expr {$y - 0.75}] [expr {$left + 0.13}] [expr {$y - 0.18}]
    }
    rect poly [expr {$x + 0.34}] [expr {$y - 0.75}] [expr {$x + $width + 1.3}] [expr {$y - 0.45}]
    rect poly [expr {$x + $width + 0.5}] [expr {$y - 0.95}] [expr {$x + $width + 1.3}] [expr {$y - 0.15}]
    rect pc [expr {$x + $width + 0.65}] [expr {$y - 0.8}] [expr {$x + $width + 1.15}] [expr {$y - 0.3}]
    rect m1 [expr {$x + $width + 0.5}] [expr {$y - 0.95}] [expr {$x + $width + 1.3}] [expr {$y - 0.15}]
}

# device cells drawn by Magic, as in supply_short
set cap_fast [magic::gencell_makecell sg13g2::cap_cmim w 36 l 36 doports 0]
set cap_base [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30 doports 0]
set res_dump [magic::gencell_makecell sg13g2::rsil w 10 l 3.3 bar 0 guard 0 doports 0]
set res_deq [magic::gencell_makecell sg13g2::rsil w 4 l 2 bar 0 guard 0 doports 0]

load cascode_switch
box values 0 0 0 0

# steering row
# Both pairs share one centre: impulse halves at 0, 2, 5, 7 and plateau halves at 1, 3, 4, 6,
# each pair's ANT-side halves inside its dump-side halves. Every device is the same cell,
# translated only, because Magic loses an npn13G2 that is turned.
set pitch 9.0
set row {
    XQI2  VDD V1   EI
    XQP2  VDD V1   EP
    XQI1  X   DRV  EI
    XQP1  X   DRVH EP
    XQP1B X   DRVH EP
    XQI1B X   DRV  EI
    XQP2B VDD V1   EP
    XQI2B VDD V1   EI
}
set centre [expr {0.925 + 3.5 * $pitch}]

# buses under the row (Metal3), bottom and top: the emitter buses nearest, because their
# stubs are the widest, and 1.5 um apart to keep EI and EP from coupling
array set bus {
    EP   {-6.1 -3.1}
    EI   {-10.6 -7.6}
    DRV  {-11.8 -11.2}
    DRVH {-13.2 -12.6}
    V1   {-14.6 -14.0}
}
set x_strap_bottom 1.6
set x_strap_top 3.4
set vdd_bottom 5.5
set vdd_top 8.5
set bank_right -9.0

set position 0
foreach {name collector base emitter} $row {
    set x [expr {$position * $pitch}]
    place switch_hbt_nx2 $x 0
    set device($name) $x

    # collector: the strip widened upwards, its Metal2 well clear of the emitter strap
    rect m1 [expr {$x - 0.925}] 1.02 [expr {$x + 2.775}] 2.4
    cut 1 [expr {$x - 0.925}] $x_strap_bottom [expr {$x + 2.775}] 2.4
    if {$collector eq "VDD"} {
        rect m2 [expr {$x - 0.925}] $x_strap_bottom [expr {$x + 2.775}] $vdd_top
        stack 2 6 [expr {$x - 0.925}] $vdd_bottom [expr {$x + 2.775}] $vdd_top
    }

    # base: a pad under the strip's left end, down to its bus
    lassign $bus($base) bottom top
    rect m1 [expr {$x - 1.6}] -2.6 [expr {$x - 0.5}] -1.02
    cut 1 [expr {$x - 1.6}] -2.6 [expr {$x - 0.8}] -1.7
    rect m2 [expr {$x - 1.6}] $bottom [expr {$x - 0.8}] -1.7
    cut 2 [expr {$x - 1.6}] $bottom [expr {$x - 0.8}] $top

    # emitter: Metal2 down from the device's own emitter strap to its bus
    lassign $bus($emitter) bottom top
    rect m2 [expr {$x + 0.1}] $bottom [expr {$x + 1.75}] 0.0
    cut 2 [expr {$x + 0.1}] $bottom [expr {$x + 1.75}] $top
    incr position
}

# buses, each from its first device to its last
foreach {net first last} {DRV XQI1 XQI1B DRVH XQP1 XQP1B V1 XQI2 XQI2B} {
    lassign $bus($net) bottom top
    rect m3 [expr {$device($first) - 1.6}] $bottom [expr {$device($last) - 0.8}] $top
}
lassign $bus(EI) bottom top
rect m3 [expr {$device(XQI2) + 0.1}] $bottom [expr {$device(XQI2B) + 1.75}] $top
lassign $bus(EP) bottom top
rect m3 [expr {$device(XQP2) + 0.1}] $bottom [expr {$device(XQP2B) + 1.75}] $top

# X: one Metal2 strap straight over the ANT-side collectors
rect m2 [expr {$device(XQI1) - 0.925}] $x_strap_bottom [expr {$device(XQI1B) + 2.775}] $x_strap_top

# cascode Q2 over the row's centre, its emitter strap reached by the X strap
set q2_x [expr {$centre - 6.475}]
set q2_y 8.0
place switch_hbt_nx8 $q2_x $q2_y
set q2_left [expr {$q2_x - 0.925}]
set q2_right [expr {$q2_x + 13.875}]
rect m2 $q2_left $x_strap_top $q2_right [expr {$q2_y - 0.6}]

# ANT on Metal2 over Q2's collector, kept 1 um from the emitter strap
rect m1 $q2_left [expr {$q2_y + 1.02}] $q2_right [expr {$q2_y + 2.6}]
cut 1 $q2_left [expr {$q2_y + 1.8}] $q2_right [expr {$q2_y + 2.6}]
box values ${q2_left}um [expr {$q2_y + 1.8}]um ${q2_right}um [expr {$q2_y + 2.6}]um
label ANT c m2
port make 5

# VDD: the dump-side collectors, joined over the row by TopMetal1 alone, so that only
# TopMetal1 lies over X and Q2
rect m6 $bank_right $vdd_bottom [expr {$device(XQI2B) + 2.775}] $vdd_top

# tails, one under the other on the row's centre line
set tail_width 13.05
set tail_x [expr {$centre - $tail_width / 2.0}]
set tail_top(XMI) [expr {[lindex $bus(V1) 0] - 4.9}]
set tail_top(XMP) [expr {$tail_top(XMI) - 8.0}]
set vss_left -7.0
set vss_right 72.5
foreach tail {XMI XMP} {
    set y $tail_top($tail)
    place switch_tail $tail_x $y
    gate_strap $tail_x $y 25 0.51 $tail_width
    for {set strip 0} {$strip <= 25} {incr strip} {
        set left [expr {$tail_x + 0.07 + $strip * 0.51}]
        if {$strip % 2} {
            rect m1 $left [expr {$y + 3.0}] [expr {$left + 0.16}] [expr {$y + 3.6}]
        } else {
            rect m1 $left [expr {$y - 1.6}] [expr {$left + 0.16}] $y
        }
    }
    # drain bus above, source bar below, the source bar reaching both VSS straps
    cut 1 $tail_x [expr {$y + 3.6}] [expr {$tail_x + $tail_width}] [expr {$y + 4.4}]
    rect m1 $vss_left [expr {$y - 3.1}] $vss_right [expr {$y - 1.6}]
    cut 1 [expr {$vss_left + 3.0}] [expr {$y - 3.1}] [expr {$vss_right - 3.0}] [expr {$y - 1.6}]
    rect m2 $vss_left [expr {$y - 3.1}] $vss_right [expr {$y - 1.6}]
}

# EI fed from XMI's drain bus by one riser on the centre line, EP from XMP's by two Metal4 risers either side of it
lassign $bus(EI) bottom top
rect m2 [expr {$centre - 1.5}] [expr {$tail_top(XMI) + 3.6}] [expr {$centre + 1.5}] $top
cut 2 [expr {$centre - 1.5}] $bottom [expr {$centre + 1.5}] $top
lassign $bus(EP) bottom top
foreach left [list [expr {$centre - 6.0}] [expr {$centre + 4.0}]] {
    set y [expr {$tail_top(XMP) + 3.6}]
    cut 2 $left $y [expr {$left + 2.0}] [expr {$y + 0.8}]
    cut 3 $left $y [expr {$left + 2.0}] [expr {$y + 0.8}]
    rect m4 $left $y [expr {$left + 2.0}] $top
    cut 3 $left $bottom [expr {$left + 2.0}] $top
}

# bleed beside the X strap: drain to X, source to the right VSS strap, gate to NB
set bleed_x 48.4
set bleed_y 4.6
place switch_bleed $bleed_x $bleed_y
rect m1 [expr {$bleed_x - 0.4}] $bleed_y [expr {$bleed_x + 0.23}] [expr {$bleed_y + 1.0}]
cut 1 [expr {$bleed_x - 0.4}] [expr {$bleed_y + 0.1}] [expr {$bleed_x + 0.23}] [expr {$bleed_y + 0.9}]
rect m2 [expr {$device(XQI1B) + 2.775}] $x_strap_bottom [expr {$bleed_x + 0.23}] $x_strap_top
rect m2 [expr {$bleed_x - 0.4}] $x_strap_bottom [expr {$bleed_x + 0.23}] [expr {$bleed_y + 0.9}]
rect m1 [expr {$bleed_x + 0.58}] $bleed_y [expr {$bleed_x + 1.2}] [expr {$bleed_y + 1.0}]
cut 1 [expr {$bleed_x + 0.58}] [expr {$bleed_y + 0.1}] [expr {$bleed_x + 1.2}] [expr {$bleed_y + 0.9}]
cut 2 [expr {$bleed_x + 0.58}] [expr {$bleed_y + 0.1}] [expr {$bleed_x + 1.2}] [expr {$bleed_y + 0.5}]
rect m3 [expr {$bleed_x + 0.58}] [expr {$bleed_y + 0.1}] [expr {$vss_right - 1.5}] [expr {$bleed_y + 0.5}]
cut 2 [expr {$vss_right - 2.5}] [expr {$bleed_y + 0.1}] [expr {$vss_right - 1.5}] [expr {$bleed_y + 0.5}]
rect poly [expr {$bleed_x + 0.34}] [expr {$bleed_y + 1.18}] [expr {$bleed_x + 0.47}] [expr {$bleed_y + 1.4}]
rect poly $bleed_x [expr {$bleed_y + 1.4}] [expr {$bleed_x + 0.8}] [expr {$bleed_y + 2.2}]
rect pc [expr {$bleed_x + 0.15}] [expr {$bleed_y + 1.55}] [expr {$bleed_x + 0.65}] [expr {$bleed_y + 2.05}]

# NB: a Metal4 riser from both tail pads up past the row, between XQI1B and XQP2B, to the bleed
set nb_left 49.8
set nb_right 50.6
foreach tail {XMI XMP} {
    set y $tail_top($tail)
    set pad [expr {$tail_x + $tail_width + 1.5}]
    rect m1 [expr {$pad - 1.0}] [expr {$y - 0.95}] [expr {$pad + 0.8}] [expr {$y - 0.15}]
    foreach level {1 2 3} {
        cut $level $pad [expr {$y - 0.95}] [expr {$pad + 0.8}] [expr {$y - 0.15}]
    }
    rect m4 $pad [expr {$y - 0.95}] $nb_right [expr {$y - 0.15}]
}
set nb_top [expr {$bleed_y + 2.2}]
rect m4 $nb_left [expr {$tail_top(XMP) - 0.95}] $nb_right $nb_top
rect m1 $bleed_x [expr {$bleed_y + 1.4}] $nb_right $nb_top
foreach level {1 2 3} {
    cut $level $nb_left [expr {$bleed_y + 1.4}] $nb_right $nb_top
}
box values ${nb_left}um [expr {$tail_top(XMP) - 0.95}]um ${nb_right}um [expr {$tail_top(XMP) - 0.15}]um
label NB c m4
port make 4

# VSS: side straps over ptap down to the bottom strap, whose Metal5 meets the capacitor bank's plane
set vss_strap_top [expr {$tail_top(XMP) - 4.0}]
set vss_bottom [expr {$vss_strap_top - 6.0}]
foreach {left right top} [list $vss_left [expr {$vss_left + 3.0}] 4.0 [expr {$vss_right - 3.0}] $vss_right 11.9] {
    rect ptap [expr {$left + 0.5}] $vss_bottom [expr {$right - 0.5}] $top
    rect ptapc [expr {$left + 0.8}] [expr {$vss_bottom + 5.0}] [expr {$right - 0.8}] [expr {$top - 0.3}]
    rect m1 $left $vss_bottom $right $top
    rect m2 $left $vss_bottom $right $top
    rect via1 [expr {$left + 0.5}] [expr {$vss_strap_top + 0.5}] [expr {$right - 0.5}] [expr {$top - 0.5}]
}
rect ptap $vss_left [expr {$vss_bottom + 1.5}] $vss_right [expr {$vss_bottom + 4.5}]
rect ptapc [expr {$vss_left + 0.5}] [expr {$vss_bottom + 2.0}] [expr {$vss_right - 0.5}] [expr {$vss_bottom + 4.0}]
stack 1 6 $vss_left $vss_bottom $vss_right $vss_strap_top

# B2: Q2's base strip out to the right, up to a stack under the base capacitor's top plate
set b2_left 43.8
rect m1 $q2_right [expr {$q2_y - 1.5}] [expr {$b2_left + 1.5}] [expr {$q2_y - 1.02}]
rect m1 $b2_left [expr {$q2_y - 1.5}] [expr {$b2_left + 1.5}] 10.5
stack 1 6 $b2_left 10.5 [expr {$b2_left + 2.5}] 13.0

# base bypass: cap_cmim 30 x 30 with its top plate on B2
set cb2_left 43.0
set cb2_bottom 14.0
place $cap_base [expr {$cb2_left + 15.0}] [expr {$cb2_bottom + 15.0}]
rect m6 [expr {$cb2_left + 0.8}] [expr {$cb2_bottom + 0.8}] [expr {$cb2_left + 29.2}] [expr {$cb2_bottom + 29.2}]
rect m6 $b2_left 10.5 [expr {$b2_left + 2.5}] [expr {$cb2_bottom + 0.8}]

# rhigh from B2 down to the right VSS strap
set rb2_x 76.0
set rb2_y 12.0
place switch_rhigh $rb2_x $rb2_y
rect m1 [expr {$vss_right - 3.0}] [expr {$rb2_y - 0.45}] [expr {$rb2_x + 0.48}] [expr {$rb2_y - 0.11}]
stack 1 6 [expr {$rb2_x - 0.8}] [expr {$rb2_y + 16.15}] [expr {$rb2_x + 1.7}] [expr {$rb2_y + 18.65}]
rect m6 [expr {$cb2_left + 29.2}] [expr {$rb2_y + 16.15}] [expr {$rb2_x + 1.7}] [expr {$rb2_y + 18.65}]

# VCCA strap over the base network, rppd from B2 and the de-Q rsil from B2D into it
set vcca_bottom 52.0
set vcca_top 58.0
stack 1 6 40.0 $vcca_bottom 80.0 $vcca_top
rect m6 [expr {$cb2_left + 1.0}] [expr {$cb2_bottom + 29.2}] [expr {$cb2_left + 4.0}] 47.5
stack 1 6 [expr {$cb2_left + 1.0}] 45.0 [expr {$cb2_left + 4.0}] 47.5
set rb_x [expr {$cb2_left + 2.0}]
set rb_y 48.2
place switch_rppd $rb_x $rb_y
rect m1 [expr {$rb_x}] 47.0 [expr {$rb_x + 1.0}] [expr {$rb_y - 0.13}]
rect m1 [expr {$rb_x}] [expr {$rb_y + 3.33}] [expr {$rb_x + 1.0}] [expr {$vcca_bottom + 0.5}]
set rdq_x 65.0
set rdq_y 49.5
place $res_deq $rdq_x $rdq_y
rect m5 [expr {$rdq_x - 2.0}] [expr {$cb2_bottom + 30.0}] [expr {$rdq_x + 2.0}] 47.5
stack 2 5 [expr {$rdq_x - 2.0}] 45.5 [expr {$rdq_x + 2.0}] 47.5
rect m2 [expr {$rdq_x - 2.0}] 47.0 [expr {$rdq_x + 2.0}] [expr {$rdq_y - 1.2}]
rect m2 [expr {$rdq_x - 2.0}] [expr {$rdq_y + 1.2}] [expr {$rdq_x + 2.0}] [expr {$vcca_bottom + 0.5}]
box values 40um ${vcca_bottom}um 80um ${vcca_top}um
label VCCA c m6
port make 6

# VDD short, left of the core: the 36 um MIM on VDD, with its Metal5 plane of VSS down to the
# bottom strap, and left of it the nMOS capacitor on VDDB in four rows of 17 fingers
set mim_top [expr {$vss_bottom + 36.6}]
set fast_left [expr {$bank_right - 0.6 - 36.0}]
place $cap_fast [expr {$fast_left + 18.0}] [expr {$mim_top - 18.0}]
rect m5 [expr {$fast_left - 0.6}] $vss_bottom $bank_right [expr {$mim_top + 0.6}]
rect m5 $bank_right $vss_bottom $vss_left $vss_strap_top
rect m6 [expr {$fast_left + 0.8}] [expr {$mim_top - 35.2}] [expr {$fast_left + 35.2}] $vdd_top

# nMOS capacitor XMCD
set row_width 40.76
set row_pitch 16.9
set vddb_right [expr {$fast_left - 1.6}]
set vddb_left [expr {$vddb_right - 3.0}]
set cap_x [expr {$vddb_left - 1.0 - $row_width}]
set cap_vss_left [expr {$cap_x - 4.0}]
set cap_vss_right [expr {$cap_x - 1.0}]
set rows {}
for {set row 0} {$row < 4} {incr row} {
    lappend rows [expr {$vss_strap_top + 4.0 + $row * $row_pitch}]
}
foreach y $rows {
    place switch_mos_cap $cap_x $y

    # gates: a poly bar under the fingers, contacted along its length, out to the VDDB strap
    rect poly [expr {$cap_x + 0.34}] [expr {$y - 1.4}] [expr {$cap_x + $row_width - 0.34}] [expr {$y - 0.18}]
    rect pc [expr {$cap_x + 0.6}] [expr {$y - 1.2}] [expr {$cap_x + $row_width - 0.6}] [expr {$y - 0.5}]
    stack 1 4 [expr {$cap_x + 0.34}] [expr {$y - 3.2}] $vddb_left [expr {$y - 1.2}]

    # sources and drains: every strip up into a VSS bar over ptap, out to the left strap
    for {set strip 0} {$strip <= 17} {incr strip} {
        set left [expr {$cap_x + 0.07 + $strip * 2.38}]
        rect m1 $left [expr {$y + 10.0}] [expr {$left + 0.16}] [expr {$y + 10.9}]
    }
    rect ptap [expr {$cap_x - 1.5}] [expr {$y + 11.1}] [expr {$cap_x + $row_width - 0.2}] [expr {$y + 12.7}]
    rect ptapc [expr {$cap_x - 0.5}] [expr {$y + 11.3}] [expr {$cap_x + $row_width - 0.5}] [expr {$y + 12.5}]
    stack 1 4 $cap_vss_right [expr {$y + 10.9}] [expr {$cap_x + $row_width}] [expr {$y + 12.9}]
}
set rows_top [expr {[lindex $rows end] + 12.9}]

# VSS: the left strap over ptap, into a bottom strap whose Metal5 meets the MIM plane
rect ptap [expr {$cap_vss_left + 0.5}] $vss_strap_top [expr {$cap_vss_right - 0.5}] $rows_top
rect ptapc [expr {$cap_vss_left + 0.8}] [expr {$vss_strap_top + 1.0}] [expr {$cap_vss_right - 0.8}] [expr {$rows_top - 0.3}]
stack 1 4 $cap_vss_left $vss_strap_top $cap_vss_right $rows_top
rect ptap $cap_vss_left $vss_bottom [expr {$fast_left - 0.6}] $vss_strap_top
rect ptapc [expr {$cap_vss_left + 0.5}] [expr {$vss_bottom + 1.5}] [expr {$fast_left - 1.1}] [expr {$vss_strap_top - 1.0}]
stack 1 5 $cap_vss_left $vss_bottom [expr {$fast_left - 0.6}] $vss_strap_top

# VDDB strap from the gate bars up to the rsil, the rsil from it to the VDD strap over the MIM
stack 1 4 $vddb_left [expr {[lindex $rows 0] - 3.2}] $vddb_right [expr {[lindex $rows end] - 1.2}]
set rdb_x [expr {$vddb_right + 6.0}]
set rdb_y [expr {$vdd_top + 4.5}]
place $res_dump $rdb_x $rdb_y
stack 2 6 [expr {$rdb_x - 5.0}] $vdd_bottom [expr {$rdb_x + 5.0}] $vdd_top
rect m2 [expr {$rdb_x - 5.0}] $vdd_top [expr {$rdb_x + 5.0}] [expr {$rdb_y - 1.75}]
rect m2 [expr {$rdb_x - 5.0}] [expr {$rdb_y + 1.75}] [expr {$rdb_x + 5.0}] [expr {$rdb_y + 3.5}]
stack 2 4 $vddb_right [expr {$rdb_y + 3.5}] [expr {$rdb_x + 5.0}] [expr {$rdb_y + 6.5}]
rect m6 [expr {$rdb_x - 5.0}] $vdd_bottom $bank_right $vdd_top
box values [expr {$rdb_x - 5.0}]um ${vdd_bottom}um [expr {$rdb_x + 5.0}]um ${vdd_top}um
label VDD c m6
port make 7

box values ${vss_left}um ${vss_bottom}um ${vss_right}um ${vss_strap_top}um
label VSS c m6
port make 8

# base buses labelled over their whole length
set index 1
foreach {net first last} {DRV XQI1 XQI1B DRVH XQP1 XQP1B V1 XQI2 XQI2B} {
    lassign $bus($net) bottom top
    box values [expr {$device($first) - 1.6}]um ${bottom}um [expr {$device($last) - 0.8}]um ${top}um
    label $net c m3
    port make $index
    incr index
}

select top cell
puts "cascode_switch: [box width] x [box height] um"
gds write build/layout/cascode_switch.gds
quit -noprompt
