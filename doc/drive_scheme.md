# Drive scheme

The signed-off circuit still carries the first cut's driver, switch, DAC and trigger chain (cells/). The first cut works at typical only, and the review of it asked for an npn13G2 coil pair, a threshold stage that keeps the steering inputs inside the switch's stack at every corner, and a drive edge near 2 ps. Three schemes were run as block runs, and the best of them, S3, is kept as a candidate in benches/scheme/cells/ with its own DAC and trigger chain. It does not yet beat the first cut where the first cut works: at typical its switch-current edge is 8 to 10 ps against the first cut's 5 to 7 ps, and with the DAC's present levels the whole candidate circuit gives A31 a td of 9.7 ps against the 10 ps that range A must reach, while B0 stops with 'timestep too small' at the first step (td bench of benches/scheme/scheme.toml, tt). Moving it into cells/ would lose the rows the first cut meets (function_tt, td_a_high), so it stays a candidate until it meets them. `make scheme` repeats its block runs from benches/scheme/scheme.toml.

## The S3 candidate

The candidate driver makes the coil bump with an npn13G2 pair and compares it with V1 in the driver itself. A level shift moves TP and TN into the VCC domain: each side is an sg13_lv switch with its own 2.5 mA tail, under an npn13G2 cascode, into 120 ohm from a node 0.45 V below VCC. The coil pair (Q3, Q4, Nx = 2, 6 mA) steers its tail between the coil and a dummy load. The coil hangs from VCOIL, 0.6 V below VCC, so the coil node rests about 0.75 V below VCC at every corner (1.25 V at tt, 1.14 V at ss_cold, 1.37 V at ff_cold). Hanging the coil there keeps Q3 under 1.5 V with the bump on top and leaves V1 at least 0.2 V under VCC at the narrow end of the span.

A comparator (Q5, Q6, Nx = 2, 6 mA into 84 ohm) compares the coil node with V1. Its output OUT drives two emitter followers. The impulse follower FI has a 2 mA pulldown and is coupled through 220 fF of cap_cmim into DRV. The plateau follower FP has no pulldown: it holds the peak of OUT on 55 fF until the trigger falls, and a 0.6 mA sink then releases it over about 30 ps. FP is coupled into DRVH the same way. An sg13_hv_pmos switch, gated from TP through 500 ohm, restores DRV and DRVH to VB while the trigger is low, so the coupled baseline does not depend on the trigger rate. With OFF_EN low the impulse follower loses its pulldown and gains a hold capacitor, so DRV holds like DRVH and only the OFF edge differs between the modes.

In the switch both pairs compare their coupled input with DREF. DREF is 0.69 VCC from an rppd string carrying 0.35 mA, and VB sits 0.07 V under it. The steering inputs therefore swing between fixed levels that do not move with the code, and the common emitters stay between 0.32 and 0.87 V at every corner. Each tail is 8 mA from NB. Q2's base comes from an rppd and rhigh divider off VCCA instead of the first cut's sg13_lv sink, whose drain sat on a 1.95 V node.

The release of the coil current is slowed so the coil node settles within the 96 ps low time of a 5.2 GHz trigger. The coil side's cascode carries a 0.8 mA bleed, which puts Q3's base 0.1 V under Q4's when both switches are off. At the trigger's fall the coil current then waits for LSB, whose switch gate G2 follows TN through 500 ohm. TP empties G2 at once for the rising edge.

## Scheme runs

Three schemes were compared. The chosen one (S3, comparator with coupled followers and DC restore) and the resistive-load comparator (S2) were run as block runs: the trigger chain from a 50 ohm source with 50 ps edges, the driver and switch, the near-field loop of the fixture on ANT, the supplies through 1 nH and 0.2 ohm, NB from a 1 mA diode in the bench, and V1 from a bench source through 660 ohm and 1.2 pF. V1 is swept as VCC minus a drop. At ss_cold and ss_hot the sweep runs at 1.0 GHz, because the trigger chain does not pass a 5.2 GHz trigger at those corners (see Open items). The threshold-in-the-steering-pair scheme (S1) was not run again. Its figures are the first cut's, which is S1 with MOS switches, and the level arithmetic below uses Vbe from single-device runs (Nx = 2 at 4.5 mA: 0.93 V at tt, 0.99 V at ss_cold).

| Scheme | Deck, corner | Steering input levels | Common emitters | Least steering Vce | Switch-current edge | td span | Driver current |
|---|---|---|---|---|---|---|---|
| S1, threshold in the steering pair | first cut, pulse bench, tt | DRV follows the coil node, 0.81 V at rest at ss_cold, 1.41 V at the bump's top | 0.12 to 0.58 V, moving with the code | 0.28 V (ff_hot A0) | about 5 ps | 9.5 to 12.2 ps at tt, no pulse at ss | 13.5 mA |
| S2, comparator with loads in the window | benches/scheme/drive_s2.sp, tt | 1.12 to 1.51 V against DREF 1.366 V, low level moving 80 mV with V1 | 0.44 to 0.69 V | 0.35 V | 7.1 to 8.6 ps | 8.2 to 15.3 ps, monotonic | 22.2 mA |
| S2 | benches/scheme/drive_s2.sp, ss_cold, 1.0 GHz | 1.00 to 1.36 V against DREF 1.289 V | 0.31 to 0.44 V | 0.46 V | 11 to 25 ps | 10.9 to 18.9 ps, the narrow end gives no pulse | 20.3 mA |
| S3, comparator, coupled followers, restore | benches/scheme/drive_block.sp, tt | 1.16 to 1.66 V against DREF 1.366 V, fixed | 0.45 to 0.71 V | 0.31 V | 8.0 to 10.1 ps | 9.2 to 12.6 ps on its monotonic branch | 16.1 mA |
| S3 | benches/scheme/drive_block.sp, ss_cold, 1.0 GHz | 1.11 to 1.44 V against DREF 1.291 V, fixed | 0.32 to 0.45 V | 0.42 V | 4.6 to 19 ps | 6.0 to 23.8 ps, pulses under 15 mA | 14.7 mA |

For S1 the window arithmetic decides before any run. At ss_cold Q2's emitter sits at 0.86 V, so the steering inputs must stay between 1.29 and about 1.55 V. A follower from a coil node that rests at VCC rests at 0.81 V and reaches 1.41 V only at the top of a 0.6 V bump, so the usable threshold is confined to r above 0.8, and the coil node at VCC puts Q3 at 1.6 to 1.7 V with the bump on top. S2 gives fast-enough levels at tt, but its resistive output drives the steering base's diffusion charge directly, and at ss_cold its narrow end gives no pulse at all. Its low level also moves with V1 because the comparator shares the window node with its own collector current.

S3 is the best of the three. It is the only scheme whose steering levels are fixed by a bias string rather than by V1 or the coil node, which holds the common emitters inside the stack at every corner and the steering Vce at 0.29 V or more, and it reached the largest antenna current at tt (22.9 mA). Its costs are set out under Open items: its edges are no faster than S2's, because the comparator's output carries the followers' reflected load, and it does not give a pulse of 20 mA at the slow corners.

## S3 at the corners

Each table row comes from benches/scheme/drive_block.sp at the named corner, post-processed by botspark/drive_runs.py. The figures are schematic. The sweep covers V1 from 0.70 V to 0.22 V under VCC at 5.2 GHz (1.0 GHz at ss_cold and ss_hot). I_on is the switch current 30 to 60 ps after the ON edge with OFF_EN low. The largest Vce and sg13_lv voltage are taken over every npn13G2 and every sg13_lv device of the driver and switch, over the whole run of every sweep point and the OFF_EN-low run.

| Corner | Trigger | I_on (mA) | Antenna peak, best and worst over the sweep (mA) | Switch edge 10-90% (ps) | td span (ps) | Common emitters (V) | Least steering Vce (V) | Largest HBT Vce (V) | Largest sg13_lv (V) | Driver VCC (mA) | Switch VDD (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.2 GHz | 16.8 | 22.9, 15.5 | 8.0 to 10.1 | 9.2 to 12.6 | 0.45 to 0.71 | 0.31 | 1.46 (Q5) | 1.33 (XMS1) | 16.1 | 8.3 |
| ss_hot | 1.0 GHz | 5.7 | 12.4, 3.0 | 11.5 to 24.4 | 11.1 to 21.3 | 0.35 to 0.47 | 0.49 | 1.52 (QFI, OFF_EN low) | 1.21 (XMG2) | 15.0 | 11.4 |
| ss_cold | 1.0 GHz | 6.4 | 15.1, 2.9 | 4.6 to 19.1 | 6.0 to 23.8 | 0.32 to 0.45 | 0.42 | 1.61 (QFI, OFF_EN low) | 1.27 (XMG2) | 14.7 | 10.9 |
| ff_cold | 5.2 GHz | 18.2 | 27.7, 23.2 | 6.4 to 8.6 | 8.3 to 21.8, not monotonic | 0.52 to 0.84 | 0.29 | 1.50 (Q5) | 1.45 (XMS1) | 17.2 | 9.1 |
| ff_hot | 5.2 GHz | 17.8 | 25.2, 21.2 | 6.9 to 10.0 | 9.2 to 20.5, not monotonic | 0.59 to 0.87 | 0.30 | 1.40 (Q5) | 1.43 (XMS1) | 17.5 | 9.9 |

One sweep point failed at ss_hot (0.22 V under VCC, "timestep too small" at the first step), so that row covers six points. The ss_hot row is the post-processing of the records that did complete.

td against the trigger rate, last pulse at 1.0 GHz against the same V1 at 5.2 GHz:

| Corner | V1 under VCC (V) | td at 5.2 GHz (ps) | td at 1.0 GHz (ps) | Difference (ps) |
|---|---|---|---|---|
| tt | 0.30 | 10.17 | 10.25 | 0.08 |
| tt | 0.54 | 20.78 | 20.19 | 0.59 |
| ff_cold | 0.30 | 18.84 | 12.85 | 5.99 |
| ff_cold | 0.54 | 10.64 | 10.27 | 0.37 |
| ff_hot | 0.30 | 12.14 | 11.29 | 0.85 |
| ff_hot | 0.54 | 20.36 | 12.22 | 8.14 |

The rows with a td near 20 ps are settings where the impulse tail has no clean OFF edge at 5.2 GHz, so td there measures a slow ramp rather than a width. The slow corners ran at 1.0 GHz only.

## V1 for the DAC

The coil node's rest level tracks VCC within 40 mV over the corners (0.75 V under VCC at tt, 0.76 V at ss_cold, 0.73 V at ff_cold, 0.75 V at ff_hot, 0.77 V at ss_hot), because the hang resistor and the coil share the NB-mirrored tail current. A DAC that sinks current through rppd from VCC therefore tracks the rest level without a replica, as long as its unit current also comes from NB. V1 is given here against VCC and against that rest level, from the monotonic part of each sweep.

| Corner | td 13 ps | td 10 ps | td 9.2 to 9.3 ps (narrowest reached) |
|---|---|---|---|
| tt | not reached on the monotonic branch (12.6 ps at VCC - 0.38 V, rest + 0.36 V) | VCC - 0.30 V (rest + 0.45 V) | VCC - 0.22 V (rest + 0.51 V) |
| ss_cold, 1.0 GHz | VCC - 0.47 V (rest + 0.29 V) | VCC - 0.39 V (rest + 0.37 V) | 7.0 ps at VCC - 0.33 V (rest + 0.43 V), switch current under 6 mA |
| ff_cold | not reached monotonically | VCC - 0.58 V (rest + 0.16 V) | 8.3 ps at VCC - 0.70 V |
| ff_hot | not reached monotonically | VCC - 0.63 V (rest + 0.12 V) | 9.2 ps at VCC - 0.70 V |

Range A (7 to 10 ps) is not reached at tt or at the fast corners, and no corner gives both ends of range B on a monotonic branch. The V1 for 10 ps moves by about 0.2 V against the rest level between ss_cold and ff_cold, which a DAC with 7 to 9 mV steps cannot cover within 32 codes.

## A scheme without a comparator

A fourth scheme was built in a private copy of the candidate cells and run at all five corners, and it fails. The coil node (hung 0.55 V below VCC) drives two emitter followers, each coupled through 156 fF of cap_cmim into DRV or DRVH, which a PMOS restores to a V1-derived level while the trigger is low. The steering pairs compare against a fixed DREF, so they are the threshold. The deck of that variant is not kept; its figures came from its own block run with the same fixture as drive_block.sp.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| DRV slope at DREF (mV/ps) | 14 to 37 | 8 to 12 | 4 to 16 | 13 to 38 | 12 to 34 |
| Switch-current 10-90% edge (ps) | 4.8 to 8.8 | 5.1 to 22.6 | 5.9 to 20.1 | 4.7 to 8.0 | 5.9 to 9.2 |
| I_on, OFF_EN low (mA) | 15.5 | 4.9 | 11.8 | 16.9 | 17.5 |
| td change, 1.0 against 5.2 GHz (ps) | 0.07 to 0.56 | 5.5 to 12.2 | 0.64 to 5.6 | 0.01 to 0.13 | 0.10 to 0.35 |
| Largest Vce (V) | 1.51 | 1.52 | 1.43 | 1.63 | 1.51 |

The edge cannot be tuned out. Without gain the slope at the crossing is the coupled bump's, α·P·(π/T)·√(1 − r²), and the follower caps the bump P near 0.9 V (its Vce must stay under 1.5 V at rest, and its base may pass its collector by only about 0.3 V at the top). With a coupling ratio α of 0.8 and T = 16 ps the narrow end of range A (r = 0.82) gets at most 81 mV/ps against the 135 mV/ps needed. At tt the coil node rose at 64 mV/ps, the follower output at 55 and DRV at 45. The threshold span also needs at least 0.6·α·P of DRV above DREF, more than the 0.25 V input window, so the steering devices lose headroom at the wide end. This is what a comparator's gain is for, and it points back to S2 and S3 with a faster output stage.

## Open items

Every figure below is unmet by S3 after the runs above.

- Pulse of 20 mA at every corner: met at tt over the middle of the span, at ff_cold and at ff_hot. At ss_cold the best antenna peak is 15.1 mA and at ss_hot 12.4 mA, both at 1.0 GHz.
- Switch-current edge of about 1.6 ps: 6.4 to 10 ps at tt and the fast corners, up to 24 ps at the slow corners. The comparator output rises in about 7 ps because the followers' coupling capacitors are reflected into OUT, and the impulse follower's 2 mA pulldown slews DRV down at about 9 mV/ps into 220 fF, which also softens the OFF edge.
- td span: 9.2 to 12.6 ps at tt. The coil node settles about 0.1 V above its rest once the coil current is cut (6 mA through the coil's 18.8 ohm), and the ring's second lobe adds to that, so a V1 less than about 0.35 V above rest gives no OFF edge. The narrow end is limited by the bump's top, which the comparator must clear by about 0.1 V.
- td against trigger rate: 0.08 ps at tt on the monotonic branch, 0.37 to 0.85 ps at the fast corners.
- I_on 14 to 16 mA: 16.8 mA at tt and 18.2 mA at ff_cold, because the tails are 8 mA and leak about 0.4 mA each at rest. At the slow corners the tails are not fully steered (5.7 and 6.4 mA with OFF_EN low).
- HBT Vce: the impulse follower QFI reaches 1.61 V at ss_cold with OFF_EN low, and Q5 reaches 1.50 V at ff_cold.
- Power: the driver draws 15 to 17.5 mA (30 to 35 mW) against the 20 mW budget, the switch 8 to 11 mA from VDD.
- The first cut's trigger chain does not pass a 5.2 GHz trigger at ss_cold (its TN leg stops switching at the fanout-2.5 stage, trig_chain_tb) nor at ss_hot inside the block bench, so the slow corners were run at 1.0 GHz. The candidate chain in benches/scheme/cells/ swings fully at every corner (doc/trig_chain.md); it was being changed while these runs were made, so the slow-corner rows may have used either version.
