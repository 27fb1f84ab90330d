# Runs for the design review findings

These are the block runs kept as make targets for the findings in doc/design_review.rst. Each table was typed in from the named run on the first-cut schematic. Failures are kept as they came out.

## td against V1 (R1)

`make td-v1` runs the trigger chain, the driver and the switch with V1 forced from the bench (700 ohm and 1.2 pF, as the DAC holds it) at REF plus an offset, one trigger from the operating point at tt. The switch-current peak includes the overshoot from the tail and cascode capacitances, so it is higher than the 15 mA of the two tails. The OFF level is the switch current 25 ps after the ON edge over that peak.

| V1 - REF (V) | td (ps) | switch-current peak (mA) | OFF level |
|---|---|---|---|
| 0.10 | 11.93 | 23.3 | 0.32 |
| 0.14 | 11.28 | 23.2 | 0.33 |
| 0.18 | 10.74 | 23.0 | 0.35 |
| 0.22 | 10.29 | 22.6 | 0.36 |
| 0.26 | 9.87 | 22.1 | 0.37 |
| 0.30 | 9.43 | 21.4 | 0.37 |
| 0.34 | 9.02 | 20.1 | 0.37 |
| 0.38 | 8.73 | 18.3 | 0.34 |
| 0.40 | 8.60 | 17.1 | 0.32 |

td moves with V1 at about 11 ps per volt, monotonic over the whole span, which is a third of the 30 ps per volt that the plan expected. Above 0.32 V the bump no longer clears V1 by the 0.1 V that the pair needs, so the current drops. The DAC (`make dac-op`) spans 0.08 V (B31) to 0.24 V (A0).

## Driver operating point (R5)

`make driver-op` holds TP high and then low and prints the driver's headroom.

| Corner | Tail Vds (V) | M1, M2 Vds (V) | Q3, Q4 Vce (V) | Coil drop, coil side on (V) |
|---|---|---|---|---|
| tt | 0.13 | 0.78 to 1.34 | 0.53 to 0.94 | 0.161 |
| ss_cold | 0.07 | 0.73 to 1.26 | 0.57 to 1.00 | 0.106 |
| ff_cold | 0.21 | 0.75 to 1.23 | 0.66 to 0.98 | 0.202 |

The tail is in triode at every corner, because the MOS switches take most of VDD as gate drive. The coil drop (the coil side carries the whole driver current through 26 ohm) shows the current: 6.2 mA at tt, 4.1 mA at ss_cold and 7.8 mA at ff_cold, against the 9.5 mA the tail is sized for. This is the cause of the missing pulses at the slow corners and is open.

## VCCA impedance (R6)

`make vcca-impedance` drives 1 A of AC current into VCCA with supply_short and the 1 nH, 0.2 ohm bond wire, at tt.

| Figure | Value |
|---|---|
| largest \|Z\| from 0.5 to 300 GHz | 2.87 ohm |
| bond-wire resonance | 0.37 GHz, 3.35 ohm |
| \|Z\| at 1, 100 and 300 GHz | 1.93, 0.46 and 0.34 ohm |

## Vce of every HBT and the release (R3, R4, R12)

`make vce` runs the pulse bench at tt and 5.2 GHz. It prints the largest Vce of each npn13G2 over A0 and B31 with the OFF edge on and B31 with it off, and the 90 to 10% release time of the switch current. The figures of every corner are in the sign-off report (`build/signoff/botspark/report.json`).

At tt and 5.2 GHz (the `signoff run` of the README, pulse bench):

| Device | Largest Vce (V) |
|---|---|
| Q2 (cascode) | 1.094 |
| QI1 (impulse pair, ANT side) | 0.947 |
| QI2 (impulse pair, dump side) | 0.943 |
| QP1 (plateau pair, ANT side) | 0.945 |
| QP2 (plateau pair, dump side) | 0.946 |
| Q3 (driver cascode, coil side) | 1.387 |
| Q4 (driver cascode, dump side) | 1.017 |
| QE1 (DRV follower) | 1.293 |
| QE2 (DRVH follower) | 1.016 |
| QR (REF replica) | 0.918 |

| Setting | Release, 90 to 10% (ps) |
|---|---|
| a0_on | 47.7 |
| b31_on | 21.0 |
| b31_off | 38.8 |

The largest Vce at the other corners is 1.67 V at ff_cold (Q3, the driver cascode on the coil side, with QE1 at 1.53 V next, both over the 1.5 V limit) and 1.48 V at ff_hot. With the OFF edge on, only the plateau tail (about half the current) is released. At 5.2 GHz that takes 21 ps at tt for B31 but 16.5 ps at ff_cold and 15.3 ps at ff_hot (1.0 GHz), shorter than the 20 ps of the plan's budget, and at ff_cold with the OFF edge off the release did not finish within the period. At 1.0 GHz at tt and at the slow corners DRVH droops through V1 before the trigger falls, so the release there is a slow droop of 200 to 480 ps.
