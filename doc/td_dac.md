# td DAC

This is the candidate td DAC of the S3 drive scheme (benches/scheme/cells/td_dac.sp, doc/drive_scheme.md). The signed-off circuit still carries the first cut's DAC (cells/td_dac.sp), which pushes current into rppd above a replica of DRV's rest level and whose PMOS mirror from VCC sees up to 1.55 V. The candidate fits a threshold stage that compares the coil node with a V1 near VCC, not the first cut's driver, so the two move into cells/ together. The decks below run from benches/scheme/scheme.toml.

The candidate sets the threshold V1 below VCC. A 443 ohm rppd (XRL) hangs from VCC to V1, and binary-weighted nMOS sinks pull current through it, so

    V1 = VCC - R_L * (I_b + I_u(RANGE) * (N_off(RANGE) + code))

where I_b is the base current that the load draws from V1. Code 0 of range A gives the highest V1 and the shortest td, and code 31 of range B the lowest V1 and the longest td. The sinks sit at the bottom, so the narrow end of range A, 87 to 104 mV below VCC over the corners, costs them no headroom. V1 is referred to VCC alone, and the REF replica of the first cut is gone.

| Constant | Set by | Value at tt |
|---|---|---|
| R_L | XRL, w=2u l=3.15u | 443 ohm |
| I_b | the load (0.2 mA in the block benches) | 89 mV across R_L |
| I_u, range A | XMR width (1:2.5 from a 50 uA copy of IBIAS) over nine diodes | 15.6 uA, LSB 6.89 mV |
| I_u, range B | XMND7 and XMND8 off, seven diodes | 19.5 uA, LSB 8.60 mV |
| N_off, range A | XMOA, m=1 | 1 unit |
| N_off, range B | XMOA plus XMOB, m=16 | 17 units |

At tt this gives V1 = VCC - 95.3 mV - 6.89 mV x code in range A and V1 = VCC - 235.7 mV - 8.60 mV x code in range B. To retune at integration, change the length of XRL for R_L, the width of XMR for both LSBs, the m of XMOA and XMOB for the offsets, and the number of diodes that RANGE switches for the ratio of the two LSBs (9/7 now). Note that a lighter load moves range A's top up by R_L times the change in base current.

## How it is built

Each unit is an sg13_hv_nmos (w=1.5u l=1u) from V1 with 12.5 kohm of rppd under its source, about 0.2 V, so a unit current has a sigma of about 1.2%. Every unit is its own instance, 31 for the code, 16 for TD4 down to 1 for TD0. The units of one bit share one sg13_lv switch to VSS, sized with the bit so that each unit sees the same 10 mV or so across it. While a bit is off, a PMOS pulls its sources to VDD, which cuts the units off hard. Without it the floating sources crept up and dragged NU along for nanoseconds after every code change.

The unit gate line NU is a replica of nine such units connected as diodes. XMR feeds them 138 uA, and XMRD is its diode with 0.6 V of rppd between drain and gate, so that both PMOS run near the same drain voltage. The range-B offset units have the same geometry, so the offsets scale with the LSB.

NB is unchanged at the diode (sg13_lv_nmos w=10u l=0.13u ng=3, 1 mA). It is fed from IBIAS by a 1:1 nMOS copy and a 1:10 sg13_hv_pmos mirror, because the mirror's drain sits 1.1 to 1.4 V below VCC. At power-up both PMOS gate lines follow VCC up, and STRT pulls them down until NB passes about 0.5 V.

V1 is held by 1.2 pF of cap_cmim to VCC. V1 then moves with VCC, as the coil node does, and starts at VCC when the supply comes up. The source impedance seen by the load is R_L, 443 ohm, and the time constant is 0.53 ns.

The sg13_lv devices are the switches and their pull-ups, the input buffers, the start-up inverter, the IBIAS copies and the NB diode. Their nodes stay at or below VDD, apart from the drains of the IBIAS copies, which sit on the PMOS gate lines 1.3 to 1.6 V below VCC. Every device with a terminal on V1, NU or a PMOS drain from VCC is an sg13_hv device.

## Results

All figures are schematic figures. The block decks load V1 with the steering-pair bases as a lumped equivalent, 0.2 mA and 50 fF, and drive the pins through 1 kohm.

V1 in volts, deck benches/scheme/dac_op.sp, operating points:

| Corner | VCC | A0 | A15 | A16 | A31 | B0 | B15 | B16 | B31 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.00 | 1.9047 | 1.8010 | 1.7941 | 1.6909 | 1.7643 | 1.6349 | 1.6262 | 1.4977 |
| ss_hot | 1.90 | 1.7959 | 1.6920 | 1.6850 | 1.5816 | 1.6591 | 1.5327 | 1.5243 | 1.3988 |
| ss_cold | 1.90 | 1.7969 | 1.6930 | 1.6860 | 1.5827 | 1.6575 | 1.5288 | 1.5203 | 1.3925 |
| ff_cold | 2.10 | 2.0132 | 1.9116 | 1.9048 | 1.8038 | 1.8742 | 1.7463 | 1.7377 | 1.6106 |
| ff_hot | 2.10 | 2.0125 | 1.9110 | 1.9043 | 1.8033 | 1.8745 | 1.7472 | 1.7388 | 1.6123 |

The same runs as the drop VCC - V1 in mV, with the LSB ((31) - (0))/31 and the step from code 15 to 16:

| Corner | A0 | A15 | A16 | A31 | B0 | B15 | B16 | B31 | LSB A | LSB B | step A | step B |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 95.3 | 199.0 | 205.9 | 309.1 | 235.7 | 365.1 | 373.8 | 502.3 | 6.89 | 8.60 | 6.91 | 8.62 |
| ss_hot | 104.1 | 208.0 | 215.0 | 318.4 | 240.9 | 367.3 | 375.7 | 501.2 | 6.91 | 8.40 | 6.93 | 8.42 |
| ss_cold | 103.2 | 207.0 | 214.0 | 317.3 | 242.5 | 371.2 | 379.7 | 507.5 | 6.91 | 8.55 | 6.93 | 8.58 |
| ff_cold | 86.8 | 188.4 | 195.2 | 296.2 | 225.8 | 353.7 | 362.3 | 489.4 | 6.75 | 8.50 | 6.76 | 8.52 |
| ff_hot | 87.5 | 189.0 | 195.7 | 296.7 | 225.5 | 352.8 | 361.3 | 487.7 | 6.75 | 8.46 | 6.76 | 8.47 |

The whole span, A0 to B31, is 407 mV at tt.

### Spread with rppd

The ss corners carry rppd at wcs and the ff corners at bcs, and in those pairs the transistor corner moves I_u the other way (the IBIAS copies give 8% less current at ss and 7% more at ff), so ss_hot and ff_hot differ by only 7% at A31 and 3% at B31. To see rppd alone, dac_op was also run at tt with the rppd corner set to wcs and to bcs (drop in mV):

| rppd | A0 | A31 | B0 | B31 | LSB A | LSB B |
|---|---|---|---|---|---|---|
| bcs | 86.5 | 279.4 | 213.6 | 455.0 | 6.22 | 7.79 |
| typical | 95.3 | 309.1 | 235.7 | 502.3 | 6.89 | 8.60 |
| wcs | 104.2 | 339.6 | 258.3 | 550.8 | 7.60 | 9.43 |

V1's offset is still a current times rppd, so every drop moves by about 10% with the sheet resistance, while the driver's bump does not. Making it ratio-metric needs a voltage that follows the bump height. The diode bank would then be driven to NU = V_ref + Vgs instead of being fed a current, so that I_u = V_ref / R_s and the drop is (R_L / R_s) x V_ref, in which rppd cancels. From the driver we need V_ref near 0.2 V in proportion to the bump height (a held bump height, or the coil current through a matching impedance), settled within the power-up time.

### MSB step over mismatch

Deck benches/scheme/dac_msb.sp, tt, 16 fixed-seed mismatch samples. The step is V1(15) - V1(16) of the same range, and the LSB is that sample's own ((31) - (0))/31.

| Range | Nominal LSB | Step, least | Step, largest | Step sigma | Step in LSB, least to largest |
|---|---|---|---|---|---|
| A | 6.89 mV | 6.01 mV | 7.77 mV | 0.51 mV | 0.866 to 1.092 |
| B | 8.60 mV | 7.71 mV | 9.60 mV | 0.54 mV | 0.886 to 1.082 |

The largest MSB error is 0.13 LSB against the 0.3 LSB of the budget. The LSB itself varies from 6.50 to 7.28 mV (A) and 8.14 to 9.04 mV (B) over the samples, which is mismatch in the reference chain and scales the whole range.

### Power

Deck benches/scheme/dac_op.sp. The figure is VCC and VDD power with the 100 uA into IBIAS, less the load's base current, which belongs to the switch.

| Corner | A0 (mW) | A31 (mW) | B0 (mW) | B31 (mW) |
|---|---|---|---|---|
| tt | 2.89 | 3.86 | 3.52 | 4.73 |
| ss_hot | 2.56 | 3.40 | 3.08 | 4.10 |
| ss_cold | 2.56 | 3.41 | 3.10 | 4.15 |
| ff_cold | 3.25 | 4.34 | 3.97 | 5.36 |
| ff_hot | 3.21 | 4.30 | 3.93 | 5.29 |

The bias alone takes about 2.8 mW at tt: 2 mW for the 1 mA of NB from VCC, 0.2 mW each for IBIAS and its copy, and 0.4 mW for the unit reference. The sinks add up to 0.95 mA at B31.

### Hold against the load's base current

Deck benches/scheme/dac_hold.sp loads V1 (at B16) with the first cut's steering-pair bases as they switch: 0.1 mA for the plateau pair, off while the trigger is high, and 0.1 mA for the impulse pair, off for 10 ps at each ON edge. It prints the drop just before the last ON edge and the ripple over the last period.

| Corner | Drop at ON edge, 1.0 GHz (mV) | Drop at ON edge, 5.2 GHz (mV) | Shift (mV) | Ripple 1.0 / 5.2 GHz (mV) |
|---|---|---|---|---|
| tt | 360.4 | 351.0 | 9.4 | 18.1 / 3.7 |
| ss_hot | 359.6 | 350.5 | 9.1 | 16.9 / 3.4 |
| ss_cold | 363.8 | 354.7 | 9.1 | 16.9 / 3.4 |
| ff_cold | 351.7 | 341.9 | 9.7 | 19.3 / 4.0 |
| ff_hot | 350.5 | 340.7 | 9.8 | 19.4 / 4.0 |

With this load the plateau pair's base current follows the trigger's duty, and at 1.0 GHz its half period (0.5 ns) is about one time constant of R_L C, so V1 at the ON edge sits 9 to 10 mV lower than at 5.2 GHz. On a bump that crosses V1 at 70 to 135 mV/ps this moves td by roughly 0.13 to 0.28 ps, against the 0.1 ps allowed between trigger rates. A threshold input whose base current changes only during the bump would not see this, so the figure has to be taken again with the driver that is chosen.

### Settling and terminal voltages

Deck benches/scheme/dac_settle.sp ramps the supplies from zero over 1 ns at code A15, then changes the pins (50 ps edges) to A16 at 5 ns, B31 at 8 ns and A0 at 11 ns. A settling time is the last time at which V1 is more than 3.5 mV from its value at the end of the window, counted from the pin edge, or from the start of the ramp for power-up. NB is counted to within 2 mV.

| Corner | Power-up (ns) | A15 to A16 (ns) | A16 to B31 (ns) | B31 to A0 (ns) | NB (ns) |
|---|---|---|---|---|---|
| tt | 3.98 | 1.21 | 2.79 | 2.57 | 1.42 |
| ss_hot | 4.33 | 1.47 | 2.80 | 2.70 | 1.88 |
| ss_cold | 4.25 | 1.48 | 2.80 | 2.69 | 1.73 |
| ff_cold | 3.41 | 1.04 | 2.76 | 2.35 | 1.82 |
| ff_hot | 3.60 | 1.07 | 2.78 | 2.38 | 2.08 |

The largest voltage across any terminal pair of any sg13_lv device in td_dac (mos_v) is the following. The operating points hold it at VDD, across a switch's gate. The transient peaks come from the switch edges, which kick the switch nodes about 0.1 V beyond the rails.

| Corner | dac_op (V) | dac_settle (V) |
|---|---|---|
| tt | 1.20 | 1.30 |
| ss_hot | 1.08 | 1.18 |
| ss_cold | 1.08 | 1.21 |
| ff_cold | 1.32 | 1.42 |
| ff_hot | 1.32 | 1.40 |

## Open items

These figures are not met:

- Power is 2.6 to 3.3 mW at A0 and up to 5.4 mW at B31 against 3 mW. NB's 1 mA from VCC is 2 mW by itself, and with 0.2 mA of base current R_L can be at most about 450 ohm, so the 0.42 V span needs about 0.95 mA of sink current.
- V1 settles 3.4 to 4.3 ns after the start of power-up against 2 ns. A one-code change (A15 to A16) takes 1.0 to 1.5 ns and a full-range change 2.4 to 2.8 ns against 0.5 ns. With R_L C = 0.53 ns, a full-range step needs about 5 time constants to come within half an LSB. Meeting 0.5 ns would take a hold below 0.25 pF or an R_L below 100 ohm.
- The offset and the LSB follow rppd by plus or minus 10%.
- NB is 0.96 to 1.11 mA over the corners (the first cut gave 1.07 to 1.22 mA). The 1:1 IBIAS copy runs in weak inversion with its drain 0.3 to 0.7 V up while the input sits at 0.42 to 0.52 V. Those figures come from an operating-point run with a device-current probe that is not kept as a deck.
- With the first cut's steering-pair load, V1 at the ON edge moves by 9 to 10 mV between 1.0 and 5.2 GHz triggers, which is about 0.13 to 0.28 ps of td against 0.1 ps.

## Design notes

**The range-B LSB wandered from 1.17 to 1.35 times range A's over the corners.** Symptom: in range B the reference current fell by 12% at tt and more at ss_hot. Cause: with w=1u units and 0.3 to 0.37 V of degeneration, NU sat at 1.45 to 1.63 V, which left the hv PMOS that feeds it 0.35 to 0.5 V. Fix: units of 1.5u with 0.2 V of degeneration, and a PMOS diode of its own for XMR, with XRRD matching the two drain voltages. The ratio now stays between 1.22 and 1.26, and B31 between 488 and 508 mV.

**NB and V1 took 8 ns to come up.** Symptom: after a 1 ns supply ramp NB crept up for 8 ns. Cause: the hv PMOS gate line NBP follows VCC up through its gate capacitance, and the 100 uA of the IBIAS copy needs nanoseconds to pull 0.76 V off it. Fix: the start-up inverter STRT pulls NBP and NRP down until NB passes about 0.5 V, and NB now settles within 1.4 to 2.1 ns.

**A one-code change pulled V1 for 2 ns.** Symptom: after A15 to A16, NU stayed 4 to 6 mV high for several nanoseconds. Cause: the sources of the units that turned off floated and crept up in subthreshold, and their gate-source capacitance dragged NU along. Fix: a PMOS pulls an off bit's sources to VDD.

**Glitch shaping overstressed the switches.** Symptom: with weak pull-ups and a weak buffer nMOS, so that bits turned off more slowly than they turned on, the A15 to A16 step settled in 0.4 ns at tt, but the switch nodes were kicked to 1.47 V at ff_cold, and to 1.6 V at ff_hot once the first inverter was slowed too. Cause: an EN edge couples through the switch's gate-drain capacitance into a node that a weak device holds at a rail. Fix: strong pull-ups and buffers, with drive scaled to the switch. The peak is now 1.42 V, and the one-code settling is 1.0 to 1.5 ns.

**sg13_lv units under hv cascodes were tried and dropped.** They put the gate line near 1 V, which gave the reference PMOS more headroom, but 57 units of 3 um2 made about 2.3 pF on NU. The divider for the cascode gate also came up at 0.87 of VCC instead of 0.78 and relaxed with a 45 ns time constant, so the sources of the off cascodes reached 1.53 V at ff_hot.
