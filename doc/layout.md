# Drawn core

The ON/OFF driver, the cascode switch and the supply short are drawn, one Magic Tcl script each in layout/, which `make layout` runs from the project root into build/layout/. The scripts share their drawing procedures (layout/common.tcl), and layout/kit_cells.py has KLayout draw the kit's npn13G2, MOS, rppd and rhigh PCells, which Magic reads back with `gds readonly true` so that they keep their layers. Magic's own generators draw the MIMs and rsils. `make layout-png` draws the pictures from the GDS (Activ, GatPoly, Metal5, MIM and TopMetal1 only). Every whole-circuit run of signoff/botspark.toml and signoff/core.toml simulates the three extracted netlists. The peaking coil stays a lumped model in the top level, because Magic extracts no inductance.

`signoff run signoff/core.toml`, as `.ci/run` makes it on a clean clone, checks the three blocks together:

| Block | DRC (kit's KLayout decks, main and maximal) | LVS | Wiring capacitance (pex) | Area |
|---|---|---|---|---|
| onoff_driver | no violation | 27 devices and 10 ports match | 475.6 fF | 38401 um2 |
| cascode_switch | no violation | 19 devices and 8 ports match | 502.8 fF | 16812 um2 |
| supply_short | no violation | 8 devices and 2 ports match | 870.5 fF | 204254 um2 |

The kit's MIM.gR recommends at most 174800 um2 of MIM on a chip, and its deck sums the MIM of the blocks checked together. The three blocks hold 170580 um2, which is why the switch's bulk VDD decoupling is an nMOS capacitor (below).

## Supply short

The supply short is the first block of the drawn core. It holds four banks of cap_cmim from VCCA to VSS, each behind its own rsil, so the 1 nH VCCA bond wire sees about 217 pF whose resonance is damped. layout/supply_short.tcl draws it.

![supply_short layout](layout_supply_short.png)

### Banks

The layout matches the schematic cell supply_short device for device. The kit's Magic generators draw every MIM and rsil, and the script places them in plain arrays.

| Bank | MIM unit | Array (columns x rows) | Capacitance | rsil w x l | De-Q | Holds |
|---|---|---|---|---|---|---|
| bulk | 75 x 75 um | 4 x 4 | 135.2 pF | 10 x 2.7 um | 2.8 ohm | the bond-wire resonance near 0.4 GHz damped |
| mid | 55.8 x 50 um | 3 x 6 | 75.5 pF | 10 x 4.4 um | 4 ohm | capacitance at 0.5 GHz |
| small | 20 x 20 um | 2 x 4 | 4.8 pF | 20 x 1.6 um | 1 ohm | \|Z\| above 30 GHz |
| fine | 8 x 8 um | 4 x 4 | 1.56 pF | 30 x 1.3 um | 0.6 ohm | \|Z\| near 300 GHz |

The mid bank has 18 units of 55.8 x 50 um in place of the first schematic's 20 of 50 x 50 um, so that its six rows stand as high as the bulk bank's four and both reach the VSS strap, with the same 75 pF. Magic's cap_cmim generator clamps a MIM to 30 um, while the kit's deck allows up to 5625 um2 (MIM.g), so the script calls `gencell_makecell`, which draws the size as given. The rsil heads have rows of contacts (`bar 0`) for CntB.h1.

### Floorplan

The block is 578.4 x 353.1 um, 2.0425e5 um2 as signoff measures it. The banks sit side by side, from left to right bulk, mid, small and fine, and every MIM array hangs from the same top edge. Each bank's bottom plates are merged into one Metal5 plane. The bulk and mid planes run down into the VSS strap. The small and fine banks are short, so their planes join the plane on their left instead, because a Metal5 drop to the strap would be wider than 30 um with no MIM on it and would need slits (Slt.c.M5).

| Band, bottom to top | y (um) | Contents |
|---|---|---|
| VSS strap | 0 to 10 | Metal1 to TopMetal1 with stacked vias, and a ptap strip that ties the substrate (the rsil third terminal) to VSS |
| banks | 11.4 to 321.6 | MIM arrays on their Metal5 planes, a TopMetal1 strap down each column over the top plates |
| bank buses | 324 to 334 | one TopMetal1 bus a bank, with a Metal2 to TopMetal1 stack up from its rsil |
| rsil row | 336 to 341.1 | one rsil a bank, centred over its bus |
| VCCA strap | 343.1 to 353.1 | Metal2 to TopMetal1 with stacked vias, which each rsil's upper head reaches in Metal2 |

VCCA and VSS are labelled on the TopMetal1 of their straps in the top cell.

### Straps

| Strap | Layers | Width |
|---|---|---|
| VCCA | Metal2 to TopMetal1, vias 2 to TopVia1 | 10 um, 578.4 um long |
| VSS | Metal1 to TopMetal1, vias 1 to TopVia1 | 10 um, 578.4 um long |
| bank bus | TopMetal1 | 10 um |
| column strap | TopMetal1 | MIM width less 1.6 um (73.4, 54.2, 18.4 and 6.4 um) |
| rsil to bus and to VCCA | Metal2 into a Metal2 to TopMetal1 stack | the rsil width (10 to 30 um) |

The switch draws its 15 mA pulses from VCCA, and at the pulse's frequencies the short supplies them, so every layer of the two supply straps carries at most 1.5 mA per um of width. The bank current leaves each bus through a stack as wide as its rsil.

### Checks

`signoff run signoff/core.toml --only drc,lvs,pex` gives the figures below (wall times from a whole `signoff run signoff/core.toml -j 2`, which vary with the machine's load). The driver and switch had no layout then, so their drawn checks were noted as not laid out.

| Check | Result | Time |
|---|---|---|
| drc | no violation in the kit's KLayout decks (main and maximal rule sets) | 57 s |
| lvs | 8 devices and 2 ports match (parallel units merged) | 30 s |
| pex | 870.5 fF of wiring capacitance (supply_short.wiring_fF), capacitance only | 26 s |
| area | 2.0425e5 um2 (supply_short.area_um2) | |

Most of the wiring capacitance lies between VSS (the Metal5 planes and the substrate) and the wide metal of the other nets: 301 fF from VCCA to VSS, and 251, 196, 44 and 42 fF from the bulk, mid, small and fine nodes to VSS. The extracted netlist also has one small floating node for each rsil, which is Magic's node for the resistor body and carries no current. Magic extracts no inductance, so the straps' own inductance, which matters most for the small and fine banks near 300 GHz, is not in the simulation.

### Impedance at VCCA

The vcca_impedance bench drives VCCA through the package (1 nH and 0.2 ohm). The table is at tt. The requirement is \|Z\| below 3.5 ohm from 0.5 to 300 GHz, with the bond-wire resonance damped and below 1 GHz.

| Figure | Schematic | Extracted |
|---|---|---|
| largest \|Z\| from 0.5 to 300 GHz | 2.865 ohm | 2.859 ohm |
| resonance peak | 3.348 ohm at 0.368 GHz | 3.347 ohm at 0.368 GHz |
| \|Z\| at 1 GHz | 1.926 ohm | 1.923 ohm |
| \|Z\| at 100 GHz | 0.458 ohm | 0.435 ohm |
| \|Z\| at 300 GHz | 0.338 ohm | 0.315 ohm |

Both columns are `signoff sim` runs of the bench, the schematic one with `--schematic` and the extracted one with supply_short's layout key set, so that signoff simulates the extracted netlist. On the extracted netlist the largest \|Z\| from 0.5 to 300 GHz at the other corners is 3.145 ohm (ff_cold), 3.147 ohm (ff_hot), 2.778 ohm (ss_hot) and 2.615 ohm (ss_cold). The first schematic, with 20 square mid units, gave 2.869 ohm at tt.

### Planted fault

tests/faults/layout_bypassed_rsil.patch starts the upper Metal2 strap of every rsil at the bus stack, as the lower strap does, instead of at the resistor's upper head. The strap then covers the whole resistor and shorts every bank to VCCA. The faults check of core.toml rebuilds the layout with `make layout` and LVS refuses it (no rsil left in the layout, 2 nets against 6).

## Cascode switch

layout/cascode_switch.tcl draws the switch in Magic and writes build/layout/cascode_switch.gds, and `make layout` runs it after the supply short. KLayout's PCells of the kit draw the npn13G2, MOS, rppd and rhigh devices into build/layout/cascode_switch_kit.gds, which Magic reads with `gds readonly true` so that they keep their layers. Magic's own generators draw the MIMs and the rsils, as in the supply short. The schematic's estimated wire loads (6 fF on X, 4 fF on ANT) are gone, and the extracted netlist stands in for them.

![cascode_switch layout](layout_cascode_switch.png)

### Placement

The block is 175.96 x 95.5 um, 16812 um2 as signoff measures it. The core is the right-hand 87 x 96 um, and the VDD short fills the rest.

| Part | Devices | Place |
|---|---|---|
| steering row | XQI1, XQI1B, XQI2, XQI2B, XQP1, XQP1B, XQP2, XQP2B (npn13G2, Nx = 2) | one row at a 9 um pitch, 71 um long, in the middle of the core |
| cascode | XQ2 (npn13G2, Nx = 8) | over the row's centre, its emitter 8 um above theirs, ANT on Metal2 over its collector |
| tails | XMI over XMP (sg13_lv_nmos, 25 fingers of 3 um) | on the row's centre line under the buses, each with a poly gate strap and an identical source bar |
| bleed | XMBL | right of the X strap, between XQI1B and XQP2B |
| base network | XCB2 (30 x 30 um MIM), XRB (rppd), XRDQ (rsil), XRB2 (rhigh) | right of Q2: XCB2 with its top plate on B2, XRB and XRDQ above it into the VCCA strap, XRB2 down the right edge into VSS |
| VDD short | XCDF (36 x 36 um MIM), XMCD (sg13_lv_nmos, four rows of 17 fingers of 10 x 2 um), XRDB (rsil) | left of the core: XCDF on a Metal5 plane of VSS that reaches the bottom strap, XMCD left of XCDF, and XRDB over XCDF between the VDDB strap and the VDD strap |

Every npn13G2 is the kit's cell, translated and never turned, because Magic loses an npn13G2 that is turned.

The bulk VDD capacitance is the nMOS capacitor XMCD (w = 680 um, l = 2 um, gate on VDDB, drain, source and bulk on VSS), not MIM. Two 75 um MIMs would take the MIM area of the three drawn blocks to 181830 um2, over the 174800 um2 that the kit recommends for a chip (MIM.gR), and XMCD gives the same 17 pF (17.14 pF at 1.2 V in the kit's tt model, flat from 0.1 to 10 GHz). It is drawn as four identical rows of the kit's PCell (w = 170 um, 17 fingers), which LVS merges into one device. Each row has a poly bar under its gates, contacted along its whole length, and every source and drain strip runs up into a VSS bar over a ptap strip, so no part of the active area is more than 11.1 um from a substrate tie (LU.b allows 20 um).

### Common centroid

Each steering device of the schematic is split into two Nx = 2 halves, and both pairs share one centre, between positions 3 and 4 of the row. The ANT-side halves of each pair sit inside its dump-side halves, so each half has its twin mirrored about the centre.

| Position | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| device | XQI2 | XQP2 | XQI1 | XQP1 | XQP1B | XQI1B | XQP2B | XQI2B |
| collector | VDD | VDD | X | X | X | X | VDD | VDD |
| base | V1 | V1 | DRV | DRVH | DRVH | DRV | V1 | V1 |
| emitter | EI | EP | EI | EP | EP | EI | EP | EI |

Every half has the same collector pad, base stub and emitter stub. The emitter buses are fed at the centre, EI by one Metal2 riser from XMI on the centre line and EP by two Metal4 risers from XMP, 5 um either side of it, so the two halves of each device see the same resistance to their tail. The tails are not interdigitated. They lie on the same centre line, one 8 um above the other.

### Wiring

| Net | Drawn as |
|---|---|
| X | one Metal2 strap, 1.8 um wide, straight over the four ANT-side collectors, which runs 4 um up into Q2's emitter strap |
| ANT | Metal2 over Q2's collector, 1 um from its emitter strap |
| EI, EP | Metal3 buses, 3 um wide and 1.5 um apart, under the row, with a Metal2 stub of 1.65 um from each emitter |
| DRV, DRVH, V1 | Metal3 buses, 0.6 um wide, under the emitter buses, each from its first device to its last, with one Metal2 stub from each base |
| VDD | a TopMetal1 strap, 3 um wide, over the row's collectors, with Metal2 to TopMetal1 stacks on the four dump-side collectors, so only TopMetal1 crosses X and Q2 |
| VSS | a Metal1 to TopMetal1 strap under the tails and Metal1 and Metal2 straps up both sides, all over ptap, whose Metal5 joins the MIM plane |
| VSS at XMCD | a Metal1 to Metal4 bar, 2 um wide, over each row, into a 3 um Metal1 to Metal4 strap on the left, which meets a 6 um Metal1 to Metal5 strap along the bottom into the MIM plane |
| VDDB | a Metal1 to Metal4 bar, 2 um wide, under each row's gates, into a 3 um Metal1 to Metal4 strap on the right, and a 3 um Metal2 to Metal4 bar from it to XRDB |
| NB | Metal4 from the two gate straps, up between XQI1B and XQP2B to the bleed |
| VCCA | a Metal1 to TopMetal1 strap over the base network |

Every port is labelled on its metal in the top cell: DRV, DRVH and V1 on their buses, NB on its Metal4, ANT on Metal2, and VCCA, VDD and VSS on TopMetal1.

### Checks

The figures below come from `signoff run signoff/core.toml` and the netlist that it writes to build/signoff/core/netlists/cascode_switch.spice. The times are for the three cells together.

| Check | Result | Time |
|---|---|---|
| drc | no violation in the kit's KLayout decks (main and maximal rule sets), in all three cells, MIM.gR included (170580 um2 of MIM) | 133 s |
| lvs | 19 devices and 8 ports match (parallel halves, rows and fingers merged) | 35 s |
| pex | 502.8 fF of wiring capacitance (cascode_switch.wiring_fF), capacitance only | 31 s |
| area | 16812 um2 (cascode_switch.area_um2) | |

Most of the wiring capacitance lies in XMCD's rows, 298.4 fF from VDDB to VSS, which only adds to its 17 pF. VDD has 30.8 fF to VSS and the VCCA strap 26.1 fF. Magic puts all the block's diffusion on VSS, ptap included (1916 um2), on the source of one XMCD finger, which is harmless because that finger's source and bulk are both VSS. The nets of the signal path carry the amounts below, each the sum of its extracted capacitors to every other net.

| Net | Wiring | Largest parts |
|---|---|---|
| X | 12.6 fF | 5.5 fF to VSS, 1.9 fF to B2 (the X strap over Q2's base), 1.9 fF to ANT |
| ANT | 4.3 fF | 2.2 fF to VSS, 1.9 fF to X |
| EI | 36.6 fF | 17.9 fF to VSS, 4.8 fF to EP, 4.6 fF to DRV |
| EP | 33.7 fF | 19.3 fF to VSS, 4.8 fF to EI, 2.4 fF to DRVH |
| DRV | 9.5 fF | 4.6 fF to EI |
| DRVH | 7.7 fF | 2.4 fF to EP |
| V1 | 15.7 fF | 8.0 fF to VSS |

About 7 fF of each emitter net is the tails' own drain strips of Metal1, which Magic counts as wiring. Note that the extracted netlist names the steering halves by number, because signoff keeps a schematic name only for an npn13G2 that is alone on its nets. The benches probe node voltages only, so the stress include still finds them.

The whole circuit ran once more at tt with XMCD in place and all three blocks extracted, with `signoff sim CONFIG pulse --corner tt --at ftrig_ghz=5.2` and `signoff sim CONFIG rate --corner tt` on a copy of signoff/botspark.toml. The pulse figures match those with the two MIMs (last column of the driver's table below) to within 0.01 mA and 0.02 ps, and VDDB, and with it the voltage across XMCD, stays between 1.17 and 1.23 V.

| Figure | Two 75 um MIMs | XMCD |
|---|---|---|
| pulses of 20 mA or more (A0, B31 on, B31 off) | 4, 4, 4 | 4, 4, 4 |
| peak current, A0 | 20.94 mA | 20.93 mA |
| peak current, B31 on and off | 25.13, 24.99 mA | 25.12, 25.00 mA |
| rise, worst | 6.72 ps | 6.71 ps |
| FWHM, worst | 5.80 ps | 5.81 ps |
| td, A0 and B31 | 9.86, 13.39 ps | 9.86, 13.39 ps |
| largest Vce (Q3) | 1.360 V | 1.360 V |
| largest sg13_lv terminal voltage (XM2, B31 off) | 1.735 V | 1.735 V |

The rate bench gives td of 9.60 and 9.86 ps for A0 and 11.94 and 13.39 ps for B31 at 1.0 and 5.2 GHz, so td_rate is 1.45 ps. It was not run with the two MIMs.

## ON/OFF driver

layout/onoff_driver.tcl draws the driver in Magic and writes build/layout/onoff_driver.gds, and `make layout` runs it after the switch. As in the switch, KLayout's PCells of the kit draw the npn13G2, MOS and rppd devices into build/layout/onoff_driver_kit.gds, which Magic reads with `gds readonly true`, and Magic's own generators draw the MIMs and the rsils. The schematic's estimated wire loads (3 fF on DRVC, 8 fF on DRV and on DRVH) are gone.

The 1 nH peaking coil is not part of the block, because Magic extracts no inductance. Its lumped model (coil_q10) is instantiated in the top level between the driver's ports VCOIL and DRVC, and the damping rppd XRP stays in the driver across those two ports. XRB1 of the cascode base divider is drawn 1.64 um wide and 0.5 um long, the shortest rppd that the kit allows (Rppd.e), in place of 1 x 0.2 um. The kit's model gives 121.45 ohm for it against 121.47 ohm before.

![onoff_driver layout](layout_onoff_driver.png)

### Placement

The block is 403.8 x 95.1 um, 38401 um2 as signoff measures it. The devices of the driver proper fill 60 x 57 um on the right, and the VCC short, drawn as in the supply short, fills the rest.

| Part | Devices | Place |
|---|---|---|
| HBT row | XQ4, XQ3 (coil pair), XQE1, XQE2 (followers), npn13G2 with Nx = 2 | one row at a 9 um pitch, left to right |
| steering switches | XM1, XM2 | under XQ3 and XQ4, each centred on its cascode's emitter |
| tail | XM3 (24 fingers) | under both switches on the pair's centre line, sources on the VSS strap |
| gate path | XMG, XRG | right of XM1's gate pad, XMG under the G1 wire and XRG over it |
| pulldowns | XME1 over XMS1, XMR1 over XMRS1, XMR2 over XMRS2, keepers XMK1 and XMK2 | under the followers in two rows, the lower row's sources on the VSS strap |
| coil side | XRP (rppd), XRS (rsil) | over the followers, XRP on the DRVC riser and XRS to its right into the VCC strap |
| dump load | XRD (rsil) | over XQ4 into the VCC strap |
| cascode base | XRB2 under XRB1 (rppd), XCB (12 x 12 um MIM) | left of the pair, XCB's bottom plate on the VSS strap's left end |
| VCC short | XCVB (four 75 x 75 um MIMs), XCVF (36 x 36 um MIM), XRVB, XRVF (rsil) | left of the core on one Metal5 plane of VSS, each bank behind its rsil into the VCC strap |

| Band, bottom to top | y (um) | Contents |
|---|---|---|
| gate lanes | -7.4 to -1.0 | TP, TN, OFF_EN and NB on Metal4 at a 2 um pitch, each only as long as its gate drops |
| VSS strap | 0 to 4 | Metal1 and Metal2 over a ptap strip, into Metal5 at the left end |
| lower MOS row | 5.7 to 11.1 | XM3, XMG, XMS1, XMRS1, XMK1, XMRS2, XMK2, with the TAIL, SE1, SR1 and SR2 bars at the top |
| upper MOS row | 12.7 to 18.2 | XM2, XM1, XME1, XMR1, XMR2, with the E4, E3, DRV and DRVH bars at the top |
| base buses | 19.4 to 20.0 | VBD under the pair and DRVC under the followers, Metal3 |
| HBT row | 20.7 to 27.8 | the four npn13G2, with the DRVC line from XQ3's collector on Metal3 at 25.5 |
| coil side | 28 to 38.5 | XRD, XRP and XRS |
| VCC strap | 44 to 50 | Metal1 to TopMetal1 across the whole block |

Every npn13G2 is the kit's cell, translated and never turned, as in the switch.

### Matching

The coil pair is matched by translation. XQ3 and XQ4 are the same cell 9 um apart, and XM1 and XM2 are the same MOS cell under them, with their gate pads on the same side. Each switch reaches its cascode's emitter by the same Metal2 stub, and each base by the same two stubs onto the VBD bus. The tail XM3 lies under both on the pair's centre line, and its drain bar is the switches' source bar. The extracted E3 and E4 differ by 0.03 fF.

The followers XQE1 and XQE2 stand side by side with identical base stubs onto the DRVC bus under them. DRVC comes from XQ3's collector along Metal3 to a Metal4 riser exactly midway between the two followers, which feeds the bus at its centre and goes on up to XRP and the DRVC port. DRV leaves XQE1's emitter straight down onto the pulldowns' drain bar and on along Metal3 to the right edge. DRVH leaves XQE2's emitter along Metal2 to the DRVH bar and the right edge, towards the switch. The outputs differ in their own loads (DRV carries the 5 mA pulldown), so their wires are kept short rather than equal.

| Port | Layer | Place |
|---|---|---|
| TP, TN, OFF_EN, NB | Metal4 | left end of each gate lane |
| DRV | Metal3 | right edge, y 16.5 |
| DRVH | Metal2 | right edge, y 17.6 |
| VCOIL | Metal3 | over XRP's upper head |
| DRVC | Metal4 | on the riser under XRP |
| VCC | TopMetal1 | the VCC strap |
| VSS | Metal2 | the VSS strap |

### Checks

The figures below come from `signoff run --only drc,lvs,pex` on a configuration of the driver alone (signoff/core.toml with `cells = ["onoff_driver"]` and no bench), and from the netlist that `signoff extract` writes to build/extracted/onoff_driver.spice. The whole `signoff run signoff/core.toml` gives the same DRC, LVS and wiring figures (table at the top).

| Check | Result | Time |
|---|---|---|
| drc | no violation in the kit's KLayout decks (main and maximal rule sets) | 16 s |
| lvs | 27 devices and 10 ports match (fingers merged) | 6 s |
| pex | 475.6 fF of wiring capacitance (onoff_driver.wiring_fF), capacitance only | 5 s |
| area | 38401 um2 (onoff_driver.area_um2) | |

Most of the wiring capacitance is the VCC short: 250 fF from VCC (the strap over the whole block) to VSS, and 77 and 17 fF from VCCB and VCCF to VSS. The nets of the signal path carry the amounts below, each the sum of its extracted capacitors to every other net. Much of TAIL, E3, E4 and DRV is the MOS cells' own interleaved Metal1 strips, which Magic counts as wiring.

| Net | Wiring | Largest parts |
|---|---|---|
| DRVC | 8.5 fF | 4.2 fF to VSS, 1.5 fF to DRV, 1.2 fF to DRVH |
| DRV | 13.1 fF | 5.4 fF to SE1 (XME1's own strips), 3.4 fF to VSS |
| DRVH | 5.8 fF | 2.8 fF to VSS, 1.2 fF to DRVC |
| E3, E4 | 5.2 fF each | 2.3 fF to TAIL, 1.2 fF to VBD |
| TAIL | 18.6 fF | 12.1 fF to VSS |
| G1 | 3.0 fF | 2.1 fF to VSS |
| TP | 6.8 fF | 4.6 fF to VSS, 1.1 fF to TN |
| TN | 9.4 fF | 5.4 fF to VSS, 2.2 fF to NB |

### Whole circuit at tt

The pulse bench ran once at tt and 5.2 GHz with `signoff sim CONFIG pulse --corner tt --at ftrig_ghz=5.2` on copies of signoff/botspark.toml. The first two columns ran with the driver and the switch as schematics, the driver still with its wire estimates, and show that moving the coil into the top level changes nothing but the far-field FWHM, by up to 0.05 ps, which is the simulator's response to the reordered netlist. The last two ran together, with the supply short and the switch extracted in both, so that they differ only in the driver: its present schematic (no wire estimates, XRB1 redrawn) or its extracted netlist. The last column is what `signoff sim signoff/botspark.toml pulse --corner tt --at ftrig_ghz=5.2` now simulates.

| Figure | Coil in the driver | Coil in the top level | Driver schematic | Driver extracted |
|---|---|---|---|---|
| pulses of 20 mA or more (A0, B31 on, B31 off) | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 |
| peak current, A0 | 21.71 mA | 21.71 mA | 22.40 mA | 20.94 mA |
| peak current, B31 on and off | 24.36, 24.27 mA | 24.36, 24.27 mA | 26.41, 26.71 mA | 25.13, 24.99 mA |
| rise, worst | 6.33 ps | 6.33 ps | 6.31 ps | 6.72 ps |
| FWHM, worst | 5.51 ps | 5.51 ps | 5.82 ps | 5.80 ps |
| td, A0 and B31 | 9.68, 14.19 ps | 9.68, 14.19 ps | 9.40, 12.05 ps | 9.86, 13.39 ps |
| largest Vce (Q3) | 1.389 V | 1.389 V | 1.387 V | 1.360 V |
| largest sg13_lv terminal voltage (XM2, B31 off) | 1.783 V | 1.783 V | 1.784 V | 1.735 V |

The drawn driver costs 1.5 mA of A0's peak and 0.4 ps of rise. The capacitance that matters is on the gate side of the pair (TP, TN and G1), not on DRVC, as the design notes record. The other corners and 1.0 GHz are in the sign-off runs of signoff/botspark.toml (README).
