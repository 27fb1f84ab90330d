# Drawn supply short

The supply short is the first block of the drawn core. It holds four banks of cap_cmim from VCCA to VSS, each behind its own rsil, so the 1 nH VCCA bond wire sees about 217 pF whose resonance is damped. `make layout` runs layout/supply_short.tcl in Magic and writes build/layout/supply_short.gds, and `make layout-png` draws the picture below from that GDS (Activ, GatPoly, Metal5, MIM and TopMetal1 only).

![supply_short layout](layout_supply_short.png)

## Banks

The layout matches the schematic cell supply_short device for device. The kit's Magic generators draw every MIM and rsil, and the script places them in plain arrays.

| Bank | MIM unit | Array (columns x rows) | Capacitance | rsil w x l | De-Q | Holds |
|---|---|---|---|---|---|---|
| bulk | 75 x 75 um | 4 x 4 | 135.2 pF | 10 x 2.7 um | 2.8 ohm | the bond-wire resonance near 0.4 GHz damped |
| mid | 55.8 x 50 um | 3 x 6 | 75.5 pF | 10 x 4.4 um | 4 ohm | capacitance at 0.5 GHz |
| small | 20 x 20 um | 2 x 4 | 4.8 pF | 20 x 1.6 um | 1 ohm | \|Z\| above 30 GHz |
| fine | 8 x 8 um | 4 x 4 | 1.56 pF | 30 x 1.3 um | 0.6 ohm | \|Z\| near 300 GHz |

The mid bank has 18 units of 55.8 x 50 um in place of the first schematic's 20 of 50 x 50 um, so that its six rows stand as high as the bulk bank's four and both reach the VSS strap, with the same 75 pF. Magic's cap_cmim generator clamps a MIM to 30 um, while the kit's deck allows up to 5625 um2 (MIM.g), so the script calls `gencell_makecell`, which draws the size as given. The rsil heads have rows of contacts (`bar 0`) for CntB.h1.

## Floorplan

The block is 578.4 x 353.1 um, 2.0425e5 um2 as signoff measures it. The banks sit side by side, from left to right bulk, mid, small and fine, and every MIM array hangs from the same top edge. Each bank's bottom plates are merged into one Metal5 plane. The bulk and mid planes run down into the VSS strap. The small and fine banks are short, so their planes join the plane on their left instead, because a Metal5 drop to the strap would be wider than 30 um with no MIM on it and would need slits (Slt.c.M5).

| Band, bottom to top | y (um) | Contents |
|---|---|---|
| VSS strap | 0 to 10 | Metal1 to TopMetal1 with stacked vias, and a ptap strip that ties the substrate (the rsil third terminal) to VSS |
| banks | 11.4 to 321.6 | MIM arrays on their Metal5 planes, a TopMetal1 strap down each column over the top plates |
| bank buses | 324 to 334 | one TopMetal1 bus a bank, with a Metal2 to TopMetal1 stack up from its rsil |
| rsil row | 336 to 341.1 | one rsil a bank, centred over its bus |
| VCCA strap | 343.1 to 353.1 | Metal2 to TopMetal1 with stacked vias, which each rsil's upper head reaches in Metal2 |

VCCA and VSS are labelled on the TopMetal1 of their straps in the top cell.

## Straps

| Strap | Layers | Width |
|---|---|---|
| VCCA | Metal2 to TopMetal1, vias 2 to TopVia1 | 10 um, 578.4 um long |
| VSS | Metal1 to TopMetal1, vias 1 to TopVia1 | 10 um, 578.4 um long |
| bank bus | TopMetal1 | 10 um |
| column strap | TopMetal1 | MIM width less 1.6 um (73.4, 54.2, 18.4 and 6.4 um) |
| rsil to bus and to VCCA | Metal2 into a Metal2 to TopMetal1 stack | the rsil width (10 to 30 um) |

The switch draws its 15 mA pulses from VCCA, and at the pulse's frequencies the short supplies them, so every layer of the two supply straps carries at most 1.5 mA per um of width. The bank current leaves each bus through a stack as wide as its rsil.

## Checks

`signoff run signoff/core.toml --only drc,lvs,pex` gives the figures below (wall times from a whole `signoff run signoff/core.toml -j 2`, which vary with the machine's load). The driver and switch have no layout yet, so their drawn checks are noted as not laid out.

| Check | Result | Time |
|---|---|---|
| drc | no violation in the kit's KLayout decks (main and maximal rule sets) | 57 s |
| lvs | 8 devices and 2 ports match (parallel units merged) | 30 s |
| pex | 870.5 fF of wiring capacitance (supply_short.wiring_fF), capacitance only | 26 s |
| area | 2.0425e5 um2 (supply_short.area_um2) | |

Most of the wiring capacitance lies between VSS (the Metal5 planes and the substrate) and the wide metal of the other nets: 301 fF from VCCA to VSS, and 251, 196, 44 and 42 fF from the bulk, mid, small and fine nodes to VSS. The extracted netlist also has one small floating node for each rsil, which is Magic's node for the resistor body and carries no current. Magic extracts no inductance, so the straps' own inductance, which matters most for the small and fine banks near 300 GHz, is not in the simulation.

## Impedance at VCCA

The vcca_impedance bench drives VCCA through the package (1 nH and 0.2 ohm). The table is at tt. The requirement is \|Z\| below 3.5 ohm from 0.5 to 300 GHz, with the bond-wire resonance damped and below 1 GHz.

| Figure | Schematic | Extracted |
|---|---|---|
| largest \|Z\| from 0.5 to 300 GHz | 2.865 ohm | 2.859 ohm |
| resonance peak | 3.348 ohm at 0.368 GHz | 3.347 ohm at 0.368 GHz |
| \|Z\| at 1 GHz | 1.926 ohm | 1.923 ohm |
| \|Z\| at 100 GHz | 0.458 ohm | 0.435 ohm |
| \|Z\| at 300 GHz | 0.338 ohm | 0.315 ohm |

Both columns are `signoff sim` runs of the bench, the schematic one with `--schematic` and the extracted one with supply_short's layout key set, so that signoff simulates the extracted netlist. On the extracted netlist the largest \|Z\| from 0.5 to 300 GHz at the other corners is 3.145 ohm (ff_cold), 3.147 ohm (ff_hot), 2.778 ohm (ss_hot) and 2.615 ohm (ss_cold). The first schematic, with 20 square mid units, gave 2.869 ohm at tt.

## Planted fault

tests/faults/layout_bypassed_rsil.patch starts the upper Metal2 strap of every rsil at the bus stack, as the lower strap does, instead of at the resistor's upper head. The strap then covers the whole resistor and shorts every bank to VCCA. The faults check of core.toml rebuilds the layout with `make layout` and LVS refuses it (no rsil left in the layout, 2 nets against 6).
