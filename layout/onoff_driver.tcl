# onoff_driver layout, run by make layout from the project root

drc off
file mkdir build/layout

source layout/common.tcl

# kit PCells
kit_cells build/layout/onoff_driver_kit.gds {[
    ("driver_hbt", "npn13G2", {"Nx": 2}),
    ("driver_switch", "nmos", {"w": "22u", "l": "0.13u", "ng": "6"}),
    ("driver_tail", "nmos", {"w": "95u", "l": "0.13u", "ng": "24"}),
    ("driver_pulldown", "nmos", {"w": "50u", "l": "0.13u", "ng": "16"}),
    ("driver_enable", "nmos", {"w": "20u", "l": "0.13u", "ng": "6"}),
    ("driver_w4", "nmos", {"w": "4u", "l": "0.13u", "ng": "1"}),
    ("driver_w4_ng2", "nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    ("driver_w5_ng2", "nmos", {"w": "5u", "l": "0.13u", "ng": "2"}),
    ("driver_w0p5", "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    ("driver_w0p2", "nmos", {"w": "0.2u", "l": "0.13u", "ng": "1"}),
    ("driver_rg", "rppd", {"w": "1u", "l": "1.35u", "b": "0"}),
    ("driver_rp", "rppd", {"w": "2u", "l": "2.5u", "b": "0"}),
    ("driver_rb1", "rppd", {"w": "1.64u", "l": "0.5u", "b": "0"}),
    ("driver_rb2", "rppd", {"w": "1u", "l": "6.7u", "b": "0"}),
]}

# MOS from its PCell at (x, y): the gates joined by a poly strap below the device into a
# contacted pad on the given side, the odd strips (drain) up to a Metal1 bar from top
# to top + 0.8, the even strips (source) down to a bar from bottom - 0.8 to bottom.
# Returns the pad's left and right edge; the pad spans y - 0.95 to y - 0.15.
proc mos {cell x y fingers finger_w side top bottom {strip_pitch 0.51} {gate_x 0.34}} {
    place $cell $x $y
    set width [expr {0.3 + $strip_pitch + ($fingers - 1) * 0.51}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set left [expr {$x + $gate_x + $finger * 0.51}]
        rect poly $left [expr {$y - 0.75}] [expr {$left + 0.13}] [expr {$y - 0.1}]
    }
    if {$side eq "right"} {
        set pad [expr {$x + $width + 0.5}]
        rect poly [expr {$x + $gate_x}] [expr {$y - 0.75}] [expr {$pad + 0.8}] [expr {$y - 0.45}]
    } else {
        set pad [expr {$x - 1.3}]
        rect poly $pad [expr {$y - 0.75}] [expr {$x + $gate_x + ($fingers - 1) * 0.51 + 0.13}] [expr {$y - 0.45}]
    }
    rect poly $pad [expr {$y - 0.95}] [expr {$pad + 0.8}] [expr {$y - 0.15}]
    rect pc [expr {$pad + 0.15}] [expr {$y - 0.8}] [expr {$pad + 0.65}] [expr {$y - 0.3}]
    rect m1 $pad [expr {$y - 0.95}] [expr {$pad + 0.8}] [expr {$y - 0.15}]

    set strips [expr {$fingers + 1}]
    set last [expr {$x + 0.07 + $strip_pitch + ($fingers - 1) * 0.51}]
    for {set strip 0} {$strip < $strips} {incr strip} {
        set left [expr {$strip == 0 ? $x + 0.07 : $x + 0.07 + $strip_pitch + ($strip - 1) * 0.51}]
        if {$strip % 2} {
            rect m1 $left [expr {$y + $finger_w - 0.1}] [expr {$left + 0.16}] $top
        } else {
            rect m1 $left $bottom [expr {$left + 0.16}] [expr {$y + 0.1}]
        }
    }
    set odd_last [expr {$fingers % 2 ? $last : $last - 0.51}]
    rect m1 [expr {$x + 0.07 + $strip_pitch}] $top [expr {$odd_last + 0.16}] [expr {$top + 0.8}]
    rect m1 [expr {$x + 0.07}] [expr {$bottom - 0.8}] [expr {$fingers % 2 ? $last - 0.51 + 0.16 : $last + 0.16}] $bottom
    return [list $pad [expr {$pad + 0.8}]]
}

# Metal1 gate pad up to Metal3
proc pad_up {edges y} {
    lassign $edges left right
    cut 1 $left [expr {$y - 0.95}] $right [expr {$y - 0.15}]
    cut 2 $left [expr {$y - 0.95}] $right [expr {$y - 0.15}]
}

# device cells drawn by Magic, as in supply_short
set cap_bypass [magic::gencell_makecell sg13g2::cap_cmim w 75 l 75 doports 0]
set cap_fast [magic::gencell_makecell sg13g2::cap_cmim w 36 l 36 doports 0]
set cap_base [magic::gencell_makecell sg13g2::cap_cmim w 12 l 12 doports 0]
set res_series [magic::gencell_makecell sg13g2::rsil w 6 l 5 bar 0 guard 0 doports 0]
set res_dump [magic::gencell_makecell sg13g2::rsil w 2 l 5.8 bar 0 guard 0 doports 0]
set res_bypass [magic::gencell_makecell sg13g2::rsil w 10 l 2.8 bar 0 guard 0 doports 0]
set res_fast [magic::gencell_makecell sg13g2::rsil w 20 l 0.6 bar 0 guard 0 doports 0]

load onoff_driver
box values 0 0 0 0

# heights
set vss_top 4.0
set row1 5.7
set bar1 10.3
set row2 12.7
set bar2 16.5
set hbt_y 24.0
set vcc_bottom 44.0
set vcc_top 50.0
set right_edge 58.0

# base and collector buses (M3), bottom and top
set base_bus {19.4 20.0}
set collector_line {25.5 26.2}

# HBT row
# The coil pair sits on x = 23.425, the followers on x = 41.425, where DRVC rises to them.
# Every HBT is the same cell, translated only, because Magic loses an npn13G2 that is turned.
array set hbt {XQ4 18.0 XQ3 27.0 XQE1 36.0 XQE2 45.0}
set pair_centre 23.425
set follower_centre 41.425
foreach name {XQ4 XQ3 XQE1 XQE2} {
    set x $hbt($name)
    place driver_hbt $x $hbt_y

    # collector strip widened upwards
    # Its Metal2 starts 0.7 um above the emitter's Metal2 strap, which keeps DRVC off E3.
    rect m1 [expr {$x - 0.925}] [expr {$hbt_y + 1.02}] [expr {$x + 2.775}] [expr {$hbt_y + 2.2}]
    cut 1 [expr {$x - 0.925}] [lindex $collector_line 0] [expr {$x + 2.775}] [lindex $collector_line 1]

    # base strip widened downwards, a via at each end, down to the base bus
    lassign $base_bus bottom top
    rect m1 [expr {$x - 1.6}] [expr {$hbt_y - 2.0}] [expr {$x + 3.45}] [expr {$hbt_y - 1.02}]
    foreach left [list [expr {$x - 1.6}] [expr {$x + 2.65}]] {
        cut 1 $left [expr {$hbt_y - 2.0}] [expr {$left + 0.8}] [expr {$hbt_y - 1.1}]
        rect m2 $left $bottom [expr {$left + 0.8}] [expr {$hbt_y - 1.1}]
        cut 2 $left $bottom [expr {$left + 0.8}] $top
    }
}
lassign $base_bus bottom top
rect m3 1.02 $bottom [expr {$hbt(XQ3) + 3.45}] $top
rect m3 [expr {$hbt(XQE1) - 1.6}] $bottom [expr {$hbt(XQE2) + 3.45}] $top

# steering pair under the cascodes, tail under both
# XM1 and XM2 are translated copies, gate pads on the right, like the cascodes above them.
set tail_x [expr {$pair_centre - 6.27}]
set switch_top [expr {$row2 + 3.665 + 0.6}]
set tail_pad [mos driver_tail $tail_x $row1 24 3.955 right $bar1 $vss_top]
set tp_pad [mos driver_switch [expr {$hbt(XQ4) + 0.925 - 1.68}] $row2 6 3.665 right $switch_top [expr {$bar1 + 0.8}]]
set g1_pad [mos driver_switch [expr {$hbt(XQ3) + 0.925 - 1.68}] $row2 6 3.665 right $switch_top [expr {$bar1 + 0.8}]]

# E3 and E4: Metal2 from the drain bar up to the emitter's own Metal2 strap
foreach name {XQ4 XQ3} {
    set x $hbt($name)
    rect m2 [expr {$x + 0.1}] $switch_top [expr {$x + 1.75}] [expr {$hbt_y - 0.6}]
    cut 1 [expr {$x + 0.1}] $switch_top [expr {$x + 1.75}] [expr {$switch_top + 0.8}]
}

# DRVC: Q3's collector along Metal3 to a Metal4 riser between the followers, which takes
# it down to the followers' base bus and up to the damping rppd and the coil port
lassign $collector_line bottom top
set x $hbt(XQ3)
cut 2 [expr {$x - 0.925}] $bottom [expr {$x + 2.775}] $top
set riser_left [expr {$follower_centre - 0.4}]
set riser_right [expr {$follower_centre + 0.4}]
rect m3 [expr {$x - 0.925}] $bottom $riser_right $top
set rp_x [expr {$follower_centre - 1.0}]
set rp_y 30.0
rect m4 $riser_left [lindex $base_bus 0] $riser_right [expr {$rp_y - 0.13}]
cut 3 $riser_left [lindex $base_bus 0] $riser_right [lindex $base_bus 1]
cut 3 $riser_left $bottom $riser_right $top
place driver_rp $rp_x $rp_y
rect m1 $riser_left [expr {$rp_y - 1.6}] $riser_right [expr {$rp_y - 0.13}]
foreach level {1 2 3} {
    cut $level $riser_left [expr {$rp_y - 1.6}] $riser_right [expr {$rp_y - 0.3}]
}
box values ${riser_left}um [expr {$rp_y - 1.6}]um ${riser_right}um [expr {$rp_y - 0.3}]um
label DRVC c m4
port make 8

# VCOIL: the rppd's upper head along Metal3 to the series rsil's lower head
set rs_x 52.5
set rs_y [expr {$rp_y + 2.63 + 2.845}]
set vcoil_bottom [expr {$rp_y + 2.63}]
set vcoil_top [expr {$vcoil_bottom + 1.07}]
place $res_series $rs_x $rs_y
rect m1 [expr {$rp_x + 0.02}] $vcoil_bottom [expr {$rp_x + 1.98}] $vcoil_top
cut 1 [expr {$rp_x + 0.02}] $vcoil_bottom [expr {$rp_x + 1.98}] $vcoil_top
cut 2 [expr {$rp_x + 0.02}] $vcoil_bottom [expr {$rp_x + 1.98}] $vcoil_top
rect m3 [expr {$rp_x + 0.02}] $vcoil_bottom [expr {$rs_x + 2.93}] $vcoil_top
rect m2 [expr {$rs_x - 2.93}] [expr {$vcoil_bottom - 0.83}] [expr {$rs_x + 2.93}] [expr {$vcoil_bottom + 0.2}]
cut 2 [expr {$rs_x - 2.93}] [expr {$vcoil_bottom - 0.83}] [expr {$rs_x + 2.93}] [expr {$vcoil_bottom + 0.1}]
rect m3 [expr {$rs_x - 2.93}] [expr {$vcoil_bottom - 0.83}] [expr {$rs_x + 2.93}] $vcoil_top
box values [expr {$rp_x + 0.02}]um ${vcoil_bottom}um [expr {$rp_x + 1.98}]um ${vcoil_top}um
label VCOIL c m3
port make 7

# VCC: the followers' collectors, the series rsil and the dump rsil up to the strap
foreach name {XQE1 XQE2} {
    set x $hbt($name)
    rect m2 [expr {$x - 0.925}] [lindex $collector_line 0] [expr {$x + 2.775}] [expr {$vcc_bottom + 0.5}]
}
rect m2 [expr {$rs_x - 2.93}] [expr {$rs_y + 2.555}] [expr {$rs_x + 2.93}] [expr {$vcc_bottom + 0.5}]
set rd_x [expr {$hbt(XQ4) + 0.925}]
set rd_y 31.7
place $res_dump $rd_x $rd_y
rect m2 [expr {$rd_x - 0.93}] [lindex $collector_line 0] [expr {$rd_x + 0.93}] [expr {$rd_y - 3.0}]
rect m2 [expr {$rd_x - 0.93}] [expr {$rd_y + 3.0}] [expr {$rd_x + 0.93}] [expr {$vcc_bottom + 0.5}]

# DRV: follower QE1 straight down onto the pulldowns' drain bar, on along Metal3 to the edge
set x $hbt(XQE1)
rect m2 [expr {$x + 0.1}] $bar2 [expr {$x + 1.75}] [expr {$hbt_y - 0.6}]
cut 1 [expr {$x + 0.1}] $bar2 [expr {$x + 1.75}] [expr {$bar2 + 0.8}]
cut 2 [expr {$x + 0.1}] $bar2 [expr {$x + 1.75}] [expr {$bar2 + 0.8}]
rect m3 [expr {$x + 0.1}] $bar2 $right_edge [expr {$bar2 + 0.8}]
box values [expr {$right_edge - 1.0}]um ${bar2}um ${right_edge}um [expr {$bar2 + 0.8}]um
label DRV c m3
port make 5

# pulldowns: DRV's 5 mA source over its OFF_EN switch, the resets over their TN switches,
# and the keepers, whose drains run up to the DRV and DRVH bars
set pulldown_x 36.0
set enable_pad [mos driver_enable $pulldown_x $row1 6 3.33 right $bar1 $vss_top]
set source_pad [mos driver_pulldown $pulldown_x $row2 16 3.125 left $bar2 [expr {$bar1 + 0.8}]]
set reset1_switch_pad [mos driver_w4 45.5 $row1 1 4.0 right $bar1 $vss_top]
set reset1_pad [mos driver_w5_ng2 45.5 $row2 2 2.5 right $bar2 [expr {$bar1 + 0.8}]]
set keeper1_pad [mos driver_w0p5 48.5 $row1 1 0.5 right $bar2 $vss_top]
set reset2_switch_pad [mos driver_w4 51.5 $row1 1 4.0 right $bar1 $vss_top]
set reset2_pad [mos driver_w4_ng2 51.5 $row2 2 2.0 right $bar2 [expr {$bar1 + 0.8}]]
set keeper2_pad [mos driver_w0p2 54.5 $row1 1 0.2 right $bar2 $vss_top 0.57 0.37]

# DRV bar over XME1, XMR1 and XMK1, DRVH bar over XMR2 and XMK2
rect m1 [expr {$pulldown_x + 0.58}] $bar2 49.24 [expr {$bar2 + 0.8}]
rect m1 52.08 $bar2 55.3 [expr {$bar2 + 1.7}]

# DRVH: follower QE2 down to a Metal2 line over the DRV bar, into the DRVH bar and on to the edge
set x $hbt(XQE2)
set drvh_bottom [expr {$bar2 + 1.1}]
set drvh_top [expr {$bar2 + 1.7}]
rect m2 [expr {$x + 0.1}] $drvh_bottom [expr {$x + 1.75}] [expr {$hbt_y - 0.6}]
rect m2 [expr {$x + 0.1}] $drvh_bottom $right_edge $drvh_top
cut 1 52.2 $drvh_bottom 55.2 $drvh_top
box values [expr {$right_edge - 1.0}]um ${drvh_bottom}um ${right_edge}um ${drvh_top}um
label DRVH c m2
port make 6

# G1: the coil-side switch's gate pad along Metal1 to XMG's drain and the rppd from TN
set mg_x 31.3
set mg_pad [mos driver_w4 $mg_x $row1 1 4.0 right [expr {$row2 - 0.95}] $vss_top]
rect m1 [lindex $g1_pad 0] [expr {$row2 - 0.95}] [expr {$mg_x + 0.74}] [expr {$row2 - 0.15}]
set rg_x 31.3
set rg_y 14.0
place driver_rg $rg_x $rg_y
rect m1 [expr {$rg_x + 0.02}] [expr {$row2 - 0.95}] [expr {$rg_x + 0.98}] [expr {$rg_y - 0.13}]
rect m1 [expr {$rg_x + 0.02}] [expr {$rg_y + 1.48}] [expr {$rg_x + 0.98}] [expr {$rg_y + 2.4}]
cut 1 [expr {$rg_x + 0.02}] [expr {$rg_y + 1.48}] [expr {$rg_x + 0.98}] [expr {$rg_y + 2.4}]
cut 2 [expr {$rg_x + 0.02}] [expr {$rg_y + 1.48}] [expr {$rg_x + 0.98}] [expr {$rg_y + 2.4}]

# NB of the upper row along Metal3, down at the keeper's pad
foreach edges [list $source_pad $reset1_pad $reset2_pad] {
    pad_up $edges $row2
}
rect m3 [lindex $source_pad 0] [expr {$row2 - 0.95}] [lindex $reset2_pad 1] [expr {$row2 - 0.15}]

# gate lanes in Metal4 under the VSS strap, each gate dropping to its own lane in Metal3
# A lane spans only its drops and the lanes lie 1.6 um apart, because every fF on TP and
# TN slows the trigger chain's edges and couples them into NB.
array set lane {TP {-1.4 -1.0} TN {-3.4 -3.0} OFF_EN {-5.4 -5.0} NB {-7.4 -7.0}}
# drops: net, gate pad, the pad's row (none where the stack is drawn already), top of the drop
set drops [list \
    TP $tp_pad $row2 [expr {$row2 - 0.15}] \
    TP $mg_pad $row1 [expr {$row1 - 0.15}] \
    TN [list [expr {$rg_x + 0.02}] [expr {$rg_x + 0.98}]] none [expr {$rg_y + 2.4}] \
    TN $reset1_switch_pad $row1 [expr {$row1 - 0.15}] \
    TN $reset2_switch_pad $row1 [expr {$row1 - 0.15}] \
    NB $tail_pad $row1 [expr {$row1 - 0.15}] \
    NB $keeper1_pad $row1 [expr {$row2 - 0.15}] \
    NB $keeper2_pad $row1 [expr {$row1 - 0.15}] \
    OFF_EN $enable_pad $row1 [expr {$row1 - 0.15}]]
foreach {net edges pad_row drop_top} $drops {
    lassign $edges left right
    lassign $lane($net) bottom top
    if {$pad_row ne "none"} {
        pad_up $edges $pad_row
    }
    rect m3 $left $bottom $right $drop_top
    cut 3 $left $bottom $right $top
    set reach($net) [expr {max([info exists reach($net)] ? $reach($net) : 0, $right)}]
    set start($net) [expr {min([info exists start($net)] ? $start($net) : 1e3, $left)}]
}
foreach net {TP TN OFF_EN NB} number {1 2 3 4} {
    lassign $lane($net) bottom top
    rect m4 $start($net) $bottom $reach($net) $top
    box values $start($net)um ${bottom}um [expr {$start($net) + 0.8}]um ${top}um
    label $net c m4
    port make $number
}

# cascode base: rppd divider on the left, its bypass MIM under it with the plate up to the base bus
set rb_x 1.0
place driver_rb2 $rb_x 20.0
place driver_rb1 $rb_x 28.5
rect m1 [expr {$rb_x + 0.02}] $vss_top [expr {$rb_x + 0.98}] 19.87
rect m1 [expr {$rb_x + 0.02}] 26.83 [expr {$rb_x + 0.98}] 28.37
cut 1 [expr {$rb_x + 0.02}] 27.15 [expr {$rb_x + 0.98}] 28.05
rect m2 [expr {$rb_x + 0.02}] [lindex $base_bus 0] [expr {$rb_x + 0.98}] 28.05
cut 2 [expr {$rb_x + 0.02}] [lindex $base_bus 0] [expr {$rb_x + 0.98}] [lindex $base_bus 1]
rect m1 [expr {$rb_x + 0.02}] 29.13 [expr {$rb_x + 1.62}] [expr {$vcc_bottom + 0.5}]
place $cap_base 7.2 10.0
rect m6 10.5 15.0 13.0 20.0
stack 3 6 10.5 17.2 13.0 20.0

# VCC short, left of the core: four 75 um MIMs behind the 2.8 um rsil on VCCB, and the
# 36 um MIM behind the 0.6 um rsil on VCCF. All hang from one top edge on a Metal5 plane of VSS.
set mim_top 30.5
set bus_bottom 32.5
set bus_top 36.5
set fast_left -38.0
set fast_right -2.0
place $cap_fast [expr {($fast_left + $fast_right) / 2.0}] [expr {$mim_top - 18.0}]
rect m6 [expr {$fast_left + 0.8}] [expr {$mim_top - 35.2}] [expr {$fast_right - 0.8}] $bus_top
set bypass_right [expr {$fast_left - 1.8}]
set bypass_left [expr {$bypass_right - 4 * 75.0 - 3 * 1.8}]
for {set unit 0} {$unit < 4} {incr unit} {
    set left [expr {$bypass_left + $unit * 76.8}]
    place $cap_bypass [expr {$left + 37.5}] [expr {$mim_top - 37.5}]
    rect m6 [expr {$left + 0.8}] [expr {$mim_top - 74.2}] [expr {$left + 74.2}] $bus_bottom
}
rect m6 [expr {$bypass_left + 0.8}] $bus_bottom [expr {$bypass_right - 0.8}] $bus_top
rect m5 [expr {$bypass_left - 0.6}] [expr {$mim_top - 75.6}] [expr {$bypass_right + 0.6}] [expr {$mim_top + 0.6}]
rect m5 [expr {$bypass_right + 0.6}] [expr {$mim_top - 36.6}] [expr {$fast_left - 0.6}] [expr {$mim_top + 0.6}]

# rsils from the buses into the VCC strap
foreach {cell x y half_w half_l} [list \
        $res_bypass [expr {$bypass_right - 10.0}] 40.2 4.93 1.455 \
        $res_fast [expr {($fast_left + $fast_right) / 2.0}] 40.2 9.93 0.355] {
    place $cell $x $y
    stack 2 6 [expr {$x - $half_w}] 33.0 [expr {$x + $half_w}] $bus_top
    rect m2 [expr {$x - $half_w}] $bus_top [expr {$x + $half_w}] [expr {$y - $half_l - 0.15}]
    rect m2 [expr {$x - $half_w}] [expr {$y + $half_l + 0.15}] [expr {$x + $half_w}] [expr {$vcc_bottom + 0.5}]
}

# supply straps
# The VSS strap is Metal1 and Metal2 under the core, so that the gate drops cross it in
# Metal3, and joins the Metal5 plane at its left end.
stack 1 6 [expr {$bypass_left - 0.6}] $vcc_bottom $right_edge $vcc_top
rect m1 -2.0 0.0 $right_edge $vss_top
rect m2 -2.0 0.0 $right_edge $vss_top
rect via1 -1.5 0.5 [expr {$right_edge - 0.5}] [expr {$vss_top - 0.5}]
stack 2 5 -2.0 0.0 4.0 $vss_top
rect ptap -1.5 1.0 [expr {$right_edge - 0.5}] 3.0
rect ptapc -1.2 1.3 [expr {$right_edge - 0.8}] 2.7

box values [expr {$bypass_left - 0.6}]um ${vcc_bottom}um ${right_edge}um ${vcc_top}um
label VCC c m6
port make 9
box values 4.0um 0um ${right_edge}um ${vss_top}um
label VSS c m2
port make 10

select top cell
puts "onoff_driver: [box width] x [box height] um"
gds write build/layout/onoff_driver.gds
quit -noprompt
