# Drive scheme

The signed-off circuit still carries the first cut's driver, switch, DAC and trigger chain (cells/). The first cut works only at typical with nominal supplies, and the review of it asked for an npn13G2 coil pair, a threshold stage that keeps the steering inputs inside the switch's stack at every corner, and a drive edge near 2 ps. Three schemes were run as block runs, and the best of them, S3, is kept as a candidate in benches/scheme/cells/ with its own DAC and trigger chain. It does not yet beat the first cut where the first cut works. In its first version, at typical its switch-current edge was 8 to 10 ps against the first cut's 5 to 7 ps, and with the DAC's present levels the whole candidate circuit gave A31 a td of 9.7 ps against the 10 ps that range A must reach, while B0 stopped with 'timestep too small' at the first step (td bench of benches/scheme/scheme.toml, tt). The second iteration (below) brought the typical edge to 7.4 to 8.7 ps and the td span at typical to 8.5 to 16.9 ps. The td bench of the whole candidate circuit has not been run again with the new driver. Moving it into cells/ would lose the rows the first cut meets (function_tt, td_a_high), so it stays a candidate until it meets them. `make scheme` repeats its block runs from benches/scheme/scheme.toml.

## The S3 candidate

The candidate driver makes the coil bump with an npn13G2 pair and compares it with V1 in the driver itself. A level shift moves TP and TN into the VCC domain: each side is an sg13_lv switch with its own 2.5 mA tail, under an npn13G2 cascode, into 120 ohm from a node 0.45 V below VCC. The coil pair (Q3, Q4, Nx = 2, 6 mA) steers its tail between the coil and a dummy load. The coil hangs from VCOIL, 0.6 V below VCC, so the coil node rests about 0.75 V below VCC at every corner (1.25 V at tt, 1.14 V at ss_cold, 1.37 V at ff_cold). Hanging the coil there keeps Q3 under 1.5 V with the bump on top and leaves V1 at least 0.2 V under VCC at the narrow end of the span.

A comparator (Q5, Q6, Nx = 2, 6 mA into 84 ohm) compares the coil node with V1. Its output OUT drives two emitter followers. The impulse follower FI has a 4 mA pulldown and is coupled through 110 fF of cap_cmim into DRV. Beside the standing pulldown, a kicked pulldown XMFK takes its gate from OUTB through 55 fF: at the OFF crossing OUTB rises, lifts XMFK's gate for about 10 ps and pulls FI down much harder than the standing current. Its gate idles at a filtered copy of NB through 150 ohm, so the kick is gone long before the next trigger. The plateau follower FP has no pulldown: it holds the peak of OUT on 55 fF until the trigger falls, and a 0.6 mA sink then releases it over about 30 ps. FP is coupled into DRVH the same way. An sg13_hv_pmos switch, gated from TP through 500 ohm, restores DRV and DRVH to VB while the trigger is low, so the coupled baseline does not depend on the trigger rate. With OFF_EN low the impulse follower loses its pulldown and gains a hold capacitor, so DRV holds like DRVH and only the OFF edge differs between the modes. Both pulldowns sit above the OFF_EN switch. The followers' collectors hang from VCF, 0.55 to 0.6 V below VCC while the pulldowns run, and a 0.7 mA rppd bleed from VCF keeps it from rising to VCC with OFF_EN low, where QFI otherwise reached 1.6 V of Vce at ss_cold.

In the switch both pairs compare their coupled input with DREF. DREF is 0.69 VCC from an rppd string carrying 0.35 mA, and VB sits 0.07 V under it. The steering inputs therefore swing between fixed levels that do not move with the code, and the common emitters stay between 0.32 and 0.89 V at every corner. Each tail is 8 mA from NB. Q2's base comes from an rppd and rhigh divider off VCCA instead of the first cut's sg13_lv sink, whose drain sat on a 1.95 V node.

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

The S3 rows are from the first version of the candidate (see Second iteration for the present one).

For S1 the window arithmetic decides before any run. At ss_cold Q2's emitter sits at 0.86 V, so the steering inputs must stay between 1.29 and about 1.55 V. A follower from a coil node that rests at VCC rests at 0.81 V and reaches 1.41 V only at the top of a 0.6 V bump, so the usable threshold is confined to r above 0.8, and the coil node at VCC puts Q3 at 1.6 to 1.7 V with the bump on top. S2 gives fast-enough levels at tt, but its resistive output drives the steering base's diffusion charge directly, and at ss_cold its narrow end gives no pulse at all. Its low level also moves with V1 because the comparator shares the window node with its own collector current.

S3 is the best of the three. It is the only scheme whose steering levels are fixed by a bias string rather than by V1 or the coil node, which holds the common emitters inside the stack at every corner and the steering Vce at 0.29 V or more, and it reached the largest antenna current at tt (22.9 mA). Its costs are set out under Open items: its edges are no faster than S2's, because the comparator's output carries the followers' reflected load, and it does not give a pulse of 20 mA at the slow corners.

## S3 at the corners

The rows of this section and of the next are from the first version of the candidate, before the second iteration (220 fF into DRV, a 2 mA pulldown, no kick and no VCF bleed). The present version's rows are under Second iteration. Each table row comes from benches/scheme/drive_block.sp at the named corner, post-processed by botspark/drive_runs.py. The figures are schematic. The sweep covers V1 from 0.70 V to 0.22 V under VCC at 5.2 GHz (1.0 GHz at ss_cold and ss_hot). I_on is the switch current 30 to 60 ps after the ON edge with OFF_EN low. The largest Vce and sg13_lv voltage are taken over every npn13G2 and every sg13_lv device of the driver and switch, over the whole run of every sweep point and the OFF_EN-low run.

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

## Second iteration

The second iteration worked on the two widest gaps of the first version, the drive edge and the td span at tt. Each attempt was run at tt with benches/scheme/drive_quick.sp, a copy of drive_block.sp that saves only the device terminals and probes that botspark/drive_runs.py reads and leaves out the 1.0 GHz runs (about 40 s a corner). The sweep is the same seven V1 settings, 0.70 to 0.22 V under VCC at 5.2 GHz. Attempts that held up were then run at ss_cold (1.0 GHz) and ff_cold (5.2 GHz), and the kept version also with drive_block.sp at tt for the rate figures. The td column lists the monotonic branch, the part of the sweep from the lowest td up to where td turns. Settings nearer the rest level sit on a second branch (about 9 to 12 ps at tt) where the comparator only half switches. Largest sg13_lv is XMS1 in the level shift in every tt row, at 1.32 V in the sweep and 1.33 V with OFF_EN low. Driver current is the mean VCC current of the driver over the last period.

### Reference

The first version, rerun with drive_quick.sp.

| Deck | Corner | Switch edge (ps) | td (ps) | I_on (mA) | Antenna peak (mA) | Largest Vce (V) | Largest sg13_lv (V) | Driver (mA) |
|---|---|---|---|---|---|---|---|---|
| drive_quick | tt | 8.0 to 10.1 | 9.2 to 12.7, none clean at 0.54 and 0.46 V (20.8, 19.5) | 16.8 | 15.5 to 22.9 | 1.46 (Q5) | 1.33 | 16.1 |

At 0.54 and 0.46 V under VCC the comparator does switch back, so the missing OFF edge is not a level problem there. OUT falls within about 6 ps of the coil node's fall through V1, but FI cannot follow it down faster than its 2 mA pulldown slews the 220 fF coupling capacitor, and DRV fell at about 9 to 20 mV/ps for 20 ps. The switch current slides down slowly and crosses its 50% point late.

### Attempt 1, OUTB-kicked pulldown from NB through 2 kohm

A second pulldown on FI with its gate capacitively coupled from OUTB and tied to NB through 2 kohm.

| Deck | Corner | Switch edge (ps) | td (ps) | I_on (mA) | Antenna peak (mA) | Largest Vce (V) | Largest sg13_lv (V) | Driver (mA) |
|---|---|---|---|---|---|---|---|---|
| drive_quick | tt | 7.2 to 8.4 | 8.8 to 13.1, none clean at 0.54 and 0.46 V (20.7, 19.1) | 17.0 | 18.0 to 23.4 | 1.45 (QFP) | 1.33 | 16.9 |

The gate's time constant (about 120 ps) was longer than the pulse, so OUTB's fall at the ON crossing took the gate down and its rise at the OFF crossing only brought it back to idle. The kick was no stronger than the standing current.

### Attempt 2, kick through 150 ohm from NB

The same with 150 ohm, about 10 ps, so the gate recovers during the pulse and the OFF edge lifts it above idle.

| Deck | Corner | Switch edge (ps) | td (ps) | I_on (mA) | Antenna peak (mA) | Largest Vce (V) | Largest sg13_lv (V) | Driver (mA) |
|---|---|---|---|---|---|---|---|---|
| drive_quick | tt | 6.9 to 7.9 | 8.7 to 13.3, 11.2 at 0.54 V, none clean at 0.46 V (18.9) | 17.0 | 19.3 to 23.0 | 1.44 (QFI) | 1.33 | 16.9 |

The kick's charge returned through 150 ohm straight into NB, the bias line of every tail, so this version was not kept as it was (see attempt 9).

### Attempt 3, half the coupling, twice the pulldown

CCI from 220 to 110 fF and FI's standing pulldown from 2 to 4 mA. DRV still swings about 0.3 V in mid-span because the steering base is only about 60 fF.

| Deck | Corner | Switch edge (ps) | td (ps) | I_on (mA) | Antenna peak (mA) | Largest Vce (V) | Largest sg13_lv (V) | Driver (mA) |
|---|---|---|---|---|---|---|---|---|
| drive_block | tt | 8.2 to 12.5 | 8.9 to 15.7 | 16.5 | 14.6 to 23.3 | 1.46 (Q5) | 1.33 | 17.1 |
| drive_quick | ss_cold, 1.0 GHz | 6.6 to 19.2 | 6.7 to 23.2, no pulse at 0.22 V | 6.0 | 2.9 to 14.4 | 1.60 (QFI, OFF_EN low) | 1.26 (XMG2) | 15.5 |
| drive_quick | ff_cold | 6.6 to 8.7 | 10.2 to 17.9 | 18.1 | 22.4 to 28.0 | 1.50 (Q5) | 1.45 | 18.4 |

This is the first version whose span at tt covers range B (10 to 13 ps) on one monotonic branch. The rate error at tt was 0.09 ps at 0.30 V and 0.74 ps at 0.54 V under VCC. The narrow end got a slower edge (12.5 ps at 0.22 V), because DRV's swing there fell to 0.18 V.

### Attempt 4, more coil current for a taller bump

The coil tail from 6 to 7.5 mA, with the hang resistor shortened so VCOIL stays where it was. A second run, with the VCF bleed of attempt 9, extended the sweep to 0.18 and 0.14 V under VCC (0.14 V stopped with 'timestep too small' at the first step).

| Deck | Corner | Switch edge (ps) | td (ps) | I_on (mA) | Antenna peak (mA) | Largest Vce (V) | Largest sg13_lv (V) | Driver (mA) |
|---|---|---|---|---|---|---|---|---|
| drive_quick | tt | 7.6 to 8.9 | 8.9 to 17.5, 8.8 at 0.18 V with 11.8 mA of switch current | 16.6 | 18.1 to 23.5 | 1.47 (Q5) | 1.33 | 18.6 |

The narrow end did not move. With attempt 3's sizes and the bleed, the 0.18 V point gave 9.2 ps with a 17.7 ps edge and 8.9 mA. Once the bump barely clears V1, a narrower crossing lowers the current's peak instead of its width, because the switch current's own ON edge takes 7 to 8 ps. The narrow end of td is set by the drive edge, and range A's 7 ps needs a faster edge before it needs a taller bump. Reverted.

### Attempt 5, faster comparator: 10 mA into 50 ohm

The comparator tail from 6 to 10 mA and its loads from 84 to 50 ohm, with the common load resistor scaled so the loads still hang 0.2 V below VCC. A second run also cut CCP from 220 to 110 fF.

| Deck | Corner | Switch edge (ps) | td (ps) | I_on (mA) | Antenna peak (mA) | Largest Vce (V) | Largest sg13_lv (V) | Driver (mA) |
|---|---|---|---|---|---|---|---|---|
| drive_quick, 10 mA, 50 ohm | tt | 7.0 to 15.2 | 9.1 to 11.4 | 15.8 | 13.8 to 23.3 | 1.52 (Q5) | 1.33 | 20.7 |
| drive_quick, and CCP 110 fF | tt | 7.0 to 15.9 | 9.1 to 11.4 | 15.4 | 13.1 to 22.7 | 1.52 (Q5) | 1.32 | 20.7 |

OUT rose no faster. The larger tail's base current pulled V1 down by up to 46 mV through the DAC's 660 ohm, Q5 passed 1.5 V, and the span compressed. Reverted. A diagnostic run then shrank the coupling and hold capacitors of both followers to about 1.5 fF. OUT still rose in about 7 ps, so the followers' reflected load is not what slows OUT (see design notes).

### Attempt 6, comparator loads nearer VCC

The common load resistor shortened so the loads hang 0.1 V (and in a second run 0.05 V) below VCC instead of 0.2 V, which takes Q6 out of saturation at the narrow end.

| Deck | Corner | Switch edge (ps) | td (ps) | I_on (mA) | Antenna peak (mA) | Largest Vce (V) | Largest sg13_lv (V) | Driver (mA) |
|---|---|---|---|---|---|---|---|---|
| drive_quick, VCC - 0.1 V | tt | 7.8 to 8.7 | 8.8 to 16.7 | 16.6 | 16.5 to 23.7 | 1.57 (Q5) | 1.33 | 17.2 |
| drive_quick, VCC - 0.05 V | tt | 7.5 to 8.6 | 8.7 to 16.9 | 16.6 | 17.1 to 24.0 | 1.61 (Q5) | 1.33 | 17.3 |

The narrow-end edge came back from 12.5 to about 8.5 ps, but Q5 passes 1.5 V at the lowest V1, where the comparator's common emitter sits lowest. Reverted.

### Attempt 7, a second comparator stage

A second npn13G2 pair (Q7, Q8, Nx = 2, 6 mA) compares OUT with OUTB, and the followers take their bases from its output OUT2. OUTB's fall is the first stage's active, fast edge, and it turns Q8 off. Three load settings were run, and the last also at the corners and with drive_block.sp.

| Deck | Corner | Switch edge (ps) | td (ps) | I_on (mA) | Antenna peak (mA) | Largest Vce (V) | Largest sg13_lv (V) | Driver (mA) |
|---|---|---|---|---|---|---|---|---|
| drive_quick, loads at VCC, 0.58 V swing | tt | 6.0 to 8.1 | 7.9 to 17.2, none clean at 0.54 V (20.4) | 16.3 | 14.9 to 24.0 | 1.50 (Q7) | 1.33 | 23.2 |
| drive_quick, 57 ohm loads 0.08 V under VCC | tt | 6.2 to 9.0 | 7.8 to 13.1, none clean at 0.54 V (18.0) | 13.7 | 12.1 to 20.6 | 1.46 (Q7) | 1.32 | 23.1 |
| drive_block, 70 ohm loads | tt | 6.0 to 8.5 | 7.8 to 12.9, none clean at 0.54 V (18.7) | 15.3 | 14.1 to 23.3 | 1.46 (Q7) | 1.32 | 23.1 |
| drive_quick, 70 ohm loads | ss_cold, 1.0 GHz | 7.6 to 23.0 | 9.0 to 33.5, no pulse at 0.30 and 0.22 V | 4.7 | 3.1 to 17.5 | 1.49 (Q5) | 1.29 (XMG2) | 21.6 |
| drive_quick, 70 ohm loads | ff_cold | 5.7 to 6.5 | 9.6 to 11.1 over 0.54 to 0.22 V | 16.6 | 26.0 to 29.3 | 1.47 (Q5) | 1.45 | 24.6 |

This is the only attempt that moved the ON edge by more than a picosecond, and it reached 7.8 ps at tt. It was not kept. The rate error at tt grew to 0.20 ps at 0.30 V under VCC against the 0.1 ps budget, ss_cold lost its pulses at the narrow end, and at ff_cold the switch current dips with the antenna loop's ringing while DRV is still high, so td measures the dip and hardly follows V1. The driver draws 23 to 25 mA against a 20 mW budget.

### Attempt 8, 150 fF coupling

Attempt 3 with CCI at 150 fF instead of 110 fF, to win back DRV's swing at the narrow end.

| Deck | Corner | Switch edge (ps) | td (ps) | I_on (mA) | Antenna peak (mA) | Largest Vce (V) | Largest sg13_lv (V) | Driver (mA) |
|---|---|---|---|---|---|---|---|---|
| drive_quick | tt | 8.1 to 11.2 | 8.9 to 17.4 | 16.8 | 14.9 to 23.2 | 1.46 (Q5) | 1.33 | 17.7 |

No better than attempt 3. Reverted.

### Attempt 9, attempt 3 with the kick, the VCF bleed and a filtered gate bias (kept)

Attempt 3, a bleed of about 0.7 mA from VCF to VSS (2.6 kohm of rppd), and attempt 2's kick with its 150 ohm returned to NBK, a copy of NB behind about 2.3 kohm and 0.6 pF. A run with the kick fed from NB directly gave 7.3 to 8.3 ps and 8.6 to 13.3 ps at tt, and it is not counted because the kick moved the bias line.

| Deck | Corner | Switch edge (ps) | td (ps) | I_on (mA) | Antenna peak (mA) | Largest Vce (V) | Largest sg13_lv (V) | Driver (mA) |
|---|---|---|---|---|---|---|---|---|
| drive_block | tt | 7.4 to 8.7 | 8.5 to 16.9 | 17.1 | 18.1 to 24.0 | 1.42 (Q5) | 1.33 | 18.3 |
| drive_quick | ss_cold, 1.0 GHz | 7.3 to 19.3 | 7.5 to 22.7, no pulse at 0.22 V | 6.3 | 2.8 to 15.5 | 1.47 (QFI, OFF_EN low) | 1.27 (XMG2) | 16.6 |
| drive_quick | ff_cold | 6.0 to 7.7 | 11.3 to 19.0 | 18.4 | 25.9 to 29.3 | 1.46 (Q3) | 1.45 | 19.7 |

The bleed alone (attempt 3 with the bleed, no kick) left the tt figures of attempt 3 unchanged and brought QFI at ss_cold with OFF_EN low from 1.60 to 1.47 V.

### The present candidate

Attempt 9 is the candidate now in benches/scheme/cells/onoff_driver.sp. The switch is unchanged.

| Corner | Trigger | I_on (mA) | Antenna peak, best and worst (mA) | Switch edge 10-90% (ps) | td span, monotonic branch (ps) | Common emitters (V) | Least steering Vce (V) | Largest HBT Vce (V) | Largest sg13_lv (V) | Driver VCC (mA) | Switch VDD (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.2 GHz | 17.1 | 24.0, 18.1 | 7.4 to 8.7 | 8.5 to 16.9 | 0.45 to 0.74 | 0.31 | 1.42 (Q5) | 1.33 (XMS1) | 18.3 | 8.3 |
| ss_cold | 1.0 GHz | 6.3 | 15.5, 2.8 | 7.3 to 19.3 | 7.5 to 22.7 | 0.32 to 0.44 | 0.44 | 1.47 (QFI, OFF_EN low) | 1.27 (XMG2) | 16.6 | 10.9 |
| ff_cold | 5.2 GHz | 18.4 | 29.3, 25.9 | 6.0 to 7.7 | 11.3 to 19.0 | 0.52 to 0.86 | 0.27 | 1.46 (Q3) | 1.45 (XMS1) | 19.7 | 9.1 |
| ss_hot | 1.0 GHz | 5.6 | 12.6, 3.0 | 11.7 to 18.4 | 11.0 to 19.7 | 0.35 to 0.46 | 0.50 | 1.38 (QFI, OFF_EN low) | 1.21 (XMG2) | 16.9 | 11.5 |
| ff_hot | 5.2 GHz | 18.0 | 26.4, 22.7 | 6.8 to 8.5 | 9.6 to 17.6 | 0.59 to 0.89 | 0.29 | 1.36 (Q5) | 1.43 (XMS1) | 20.0 | 9.9 |

The tt row is from drive_block.sp, the others from drive_quick.sp. At ss_hot the 0.22 V point stopped with 'timestep too small' at the first step, as in the first version, so that row covers six points, and at 0.30 V the switch current peaks at only 3 mA. At tt td moves by 0.06 ps at 0.30 V under VCC and by 0.05 ps at 0.54 V between the last pulses at 1.0 and 5.2 GHz (0.08 and 0.59 ps in the first version). At tt, 10 ps falls near V1 = VCC - 0.33 V (rest + 0.42 V) and 13 ps near VCC - 0.43 V (rest + 0.32 V), both on the monotonic branch. The fast corners were not run at 1.0 GHz. The least steering Vce at ff_cold fell from 0.29 to 0.27 V, and the common emitters at ff_hot now reach 0.89 V against 0.87 V in the first version.

### Design notes

**No OFF edge at the wide end.** Symptom: at tt, V1 0.2 to 0.28 V above rest gave td near 20 ps. Cause: the comparator did switch back, but the impulse follower cannot pull DRV down. Its 2 mA pulldown slewed 220 fF at about 9 mV/ps, so the switch current slid down over 20 ps. The coil node's DC rise after the cut was not the limit at these settings. Fix: half the coupling, twice the standing pulldown, and a pulldown kicked by OUTB's rise at the OFF crossing (attempts 3 and 9).

**Slow comparator output.** Symptom: OUT rose in about 7 to 10 ps while OUTB fell in about 5 ps. Cause: OUT's rise is the passive edge. It waits for Q6 to turn off, which follows the common emitter CEC, and CEC trails the coil node at 20 to 30 mV/ps. When V1 is high, Q6 also sits in saturation with its collector up to 0.5 V under its base. The followers' reflected load is not the cause: with their capacitors almost removed OUT still took 7 ps. More current into less load resistance and higher loads both put Q5 over 1.5 V (attempts 5 and 6). A second stage driven by OUTB's fast fall did cut the edge to about 6 ps but failed the rate and slow-corner figures and the power (attempt 7). Not fixed.

**Narrow end of td.** Symptom: td bottoms at 8.5 to 8.9 ps at tt however high V1 goes, and the switch current's peak falls instead. Cause: a switch current with a 7 to 8 ps ON edge cannot make a pulse much narrower than its edge. Fix: only a faster edge. Attempt 7 reached 7.8 ps with 6 ps edges. Not fixed.

**QFI over 1.5 V with OFF_EN low.** Symptom: 1.60 to 1.61 V at ss_cold. Cause: with OFF_EN low the followers carry almost no current, so VCF rose to within 0.05 V of VCC while FI sat near 0.26 V. Fix: a 0.7 mA rppd bleed from VCF, 1.47 V at ss_cold.

**Kick on the bias line.** Symptom: none in the figures, but the kick's gate resistor returned about 2 mA of kick current into NB, which sets every tail. Fix: the gate idles at NBK, behind about 2.3 kohm and 0.6 pF.

**Slow corner.** At ss_cold the coil node's bump is only about 0.28 V high and rises at about 12 mV/ps (V1 0.46 V under VCC), against 0.6 V and 55 mV/ps at tt, so the comparator sees too little overdrive. DRV rises at most 0.13 V above DREF, and at the narrow end not at all. This is set ahead of the comparator, in the coil current's cut from a slow TP through the level shift, which neither attempt reached.

## Open items

Every figure below is unmet by the present candidate (Second iteration, the present candidate's rows).

- Pulse of 20 mA at every corner: met at tt over the middle of the span (18.1 mA at the narrow end), at ff_cold and at ff_hot. At ss_cold the best antenna peak is 15.5 mA and at ss_hot 12.6 mA, both at 1.0 GHz.
- Switch-current edge of about 1.6 ps: 7.4 to 8.7 ps at tt, 6.0 to 8.5 ps at the fast corners, up to 19 ps at the slow corners. The comparator's output rises passively, paced by its common emitter and by Q6's saturation at high V1 (Second iteration, design notes).
- td span: 8.5 to 16.9 ps at tt, which covers range B and range A from 8.5 to 10 ps. Range A's 7 ps end is not reached, because td cannot get much narrower than the switch current's ON edge.
- td against trigger rate: 0.06 ps at tt at 0.30 V and 0.05 ps at 0.54 V under VCC. The fast corners were not run at 1.0 GHz with this version (0.37 to 0.85 ps in the first).
- I_on 14 to 16 mA: 17.1 mA at tt and 18.4 mA at ff_cold, because the tails are 8 mA and leak about 0.4 mA each at rest. At the slow corners the tails are not fully steered (6.3 and 5.6 mA with OFF_EN low).
- Least steering Vce: 0.27 V at ff_cold. Common emitters: up to 0.89 V at ff_hot.
- Power: the driver draws 16.6 to 20.0 mA (32 to 42 mW) against the 20 mW budget, the switch 8 to 11 mA from VDD.
- The first cut's trigger chain does not pass a 5.2 GHz trigger at ss_cold (its TN leg stops switching at the fanout-2.5 stage, trig_chain_tb) nor at ss_hot inside the block bench, so the slow corners were run at 1.0 GHz. The candidate chain in benches/scheme/cells/ swings fully at every corner (doc/trig_chain.md); it was being changed while these runs were made, so the slow-corner rows may have used either version.
- The post script of these block runs (botspark/drive_runs.py) has two known limits. It takes the V1 of a range end from the first crossing counted from the lowest V1, which at tt lands on the branch near the rest level instead of the monotonic branch, so a v1_td figure has to be checked against the sweep table it came from. Its td, like the sign-off's, takes the first 50% fall after the peak, which at ff_cold read a dip of the loop's ringing as the OFF edge in attempt 7. Its supply currents printed with the wrong sign in the runs above; the tables give their magnitudes.
