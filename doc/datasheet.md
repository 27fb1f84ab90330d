# botspark datasheet

botspark is an oscillator-free pulse generator for IHP SG13G2. Each rising edge of a digital trigger switches a cascode npn13G2 current into an on-chip impulse antenna, and a trimmed delay td later an OFF edge steers most of that current off again. The ringing of the two edges cancels while the broadband impulse stays. td is set by a 5-bit code in two ranges, and a trim search picks the code at test.

This version is a first cut. It works at typical with nominal supplies, and several rows of the specification are not met yet (see the last section). Every figure below says whether it comes from the model, the schematic or the extracted layout, and which run made it.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| TRIG | in | 0 to VDD, 50 ps edges through 50 ohm, 50% duty cycle | each rising edge fires one pulse, the falling edge releases the plateau |
| OFF_EN | in | static, VDD logic | high: OFF edge after td; low: no OFF edge |
| RANGE | in | static, VDD logic | low: range A (7.0 to 10.0 ps), high: range B (10.0 to 13.0 ps) |
| TD[4:0] | in | static, VDD logic | td code, 0 gives the shortest td |
| IBIAS | in | 100 uA into the pin from VCC | bias of the DAC, driver and switch |
| ANT | out | collector of the cascode Q2 | antenna current, to the antenna loop's low side |
| VCCA | supply | 2.0 V | antenna loop supply, with the on-chip supply short |
| VCC | supply | 2.0 V ±5% | HBT stages and bias |
| VDD | supply | 1.2 V ±10% | sg13_lv logic and DAC switches |
| VSS | ground | 0 V | |

## Operating conditions

| Condition | Range |
|---|---|
| Trigger rate | 1.0 to 5.2 GHz |
| Trigger duty cycle | 50%, which every figure assumes |
| Temperature | −20 to 85 °C |
| Process corners judged | tt, ss_hot, ss_cold, ff_cold, ff_hot |
| Antenna (bench model) | series RLC loop at 103 GHz, Q of 5, 10 ohm, 77.3 pH, 30.9 fF |
| Far field (bench model) | derivative of the loop current through a four-pole Butterworth band-pass, 30 to 250 GHz |

## Results

The table of every row, as signoff judged it at each corner, is in the README and is generated from the last `make test` run by `python3 -m botspark.report`. The whole-circuit rows (pulse, train, ring, rate, td) are the extracted driver, switch and supply short with the trigger chain and DAC as schematics. The model rows come from the real-number model (doc/model.md), whose parameters the `model` bench makes from its own block runs at each corner with the same blocks.

The main figures at typical, from the clean-clone CI run of `make test` for this version:

| Figure | Value | View and run |
|---|---|---|
| Peak antenna current | 20.9 mA | extracted core, pulse bench of `make test` (A0, 5.2 GHz) |
| 10-90% rise of the antenna current | 5.2 to 6.7 ps | extracted core, pulse bench of `make test` |
| Far-field FWHM | 5.4 to 5.8 ps | extracted core, pulse bench of `make test` |
| Pulses of 20 mA or more in a 64-trigger train at 5 GHz | 64 | extracted core, train bench of `make test` |
| Power at 5 GHz | 56.4 mW | extracted core, train bench of `make test` |
| td range A, transistors at codes 0 and 31 | 9.74 to 11.82 ps (read short by the loop's ringing, see td against code) | extracted core, td bench of `make test` |
| td range B, transistors at codes 0 and 31 | 10.16 to 12.57 ps (read short by the loop's ringing, see td against code) | extracted core, td bench of `make test` |
| Model against transistors in td, eight codes | 0.047 ps | model against extracted core, model bench of `make test` |
| td range A, model at all 32 codes | 9.77 to 11.84 ps, steps of both ranges 0.044 to 0.096 ps (read short by the loop's ringing, see td against code) | model, model bench of `make test` |
| td range B, model at all 32 codes | 10.17 to 12.57 ps (read short by the loop's ringing, see td against code) | model, model bench of `make test` |
| Far-field 10-dB bandwidth, least over all codes | 70.7 GHz | model, model bench of `make test` |
| FWHM and rise on the model's pulse at A16 | 5.57 ps and 5.50 ps | model, model bench of `make test` |
| Largest comb line, trigger at 1 and 5 GHz | −45.8 dBV at 74 GHz and −32.4 dBV at 50 GHz | model, model bench of `make test` |
| Trim search: targets missed, largest residual | 0, and 2.77 ps (range A's 7.0 ps end, which the circuit does not reach) | model, trim bench of `make test` |
| Trim search slack, slow and fast corners with 5% derate | 2.69 ns setup, 0.11 ns hold, 0 route violations | routed logic, flow bench of `make test` |

## td against code

td is read between the 50% points of the switch current's ON and OFF edges, with the antenna loop on ANT and one trigger from rest. The loop's ringing pulls that current through its half level ahead of the OFF edge, and the reading finds such a crossing with OFF_EN low, where there is no OFF edge, so every td figure here reads td short and its steps small, and at ff_cold and ff_hot it can be the ringing dip instead of the OFF edge. The model's td is read the same way, on the model's switch current, whose edge shapes are taken from the transistors' loaded current.

The table gives td of the model at every code, from the model bench at each corner. The transistors are run at codes 0, 15, 16 and 31 of each range (td bench), and the model agrees with them within the model_agreement figure of the README. Where td falls with the code at ff_cold and ff_hot, the reading has moved between the ringing dip and the OFF edge, on transistors too, and the model keeps such a jump as a straight line between two of its V1 points (doc/model.md).

![td against code, model](datasheet_td.png)

<!-- td table: generated by python3 -m botspark.datasheet -->
| Code | A tt | A ff_cold | A ff_hot | B tt | B ff_cold | B ff_hot |
|---|---|---|---|---|---|---|
| 0 | 9.77 | 10.33 | 10.40 | 10.17 | 10.41 | 10.95 |
| 1 | 9.82 | 10.34 | 10.48 | 10.24 | 10.45 | 10.99 |
| 2 | 9.86 | 10.34 | 10.56 | 10.30 | 10.46 | 11.03 |
| 3 | 9.91 | 10.34 | 10.64 | 10.37 | 10.51 | 11.07 |
| 4 | 9.96 | 10.34 | 10.73 | 10.44 | 10.57 | 11.12 |
| 5 | 10.02 | 10.35 | 10.82 | 10.50 | 10.58 | 11.17 |
| 6 | 10.07 | 10.35 | 10.87 | 10.57 | 10.59 | 11.21 |
| 7 | 10.13 | 10.37 | 10.92 | 10.64 | 10.62 | 11.26 |
| 8 | 10.18 | 10.42 | 10.96 | 10.70 | 10.66 | 11.32 |
| 9 | 10.25 | 10.45 | 10.99 | 10.77 | 10.71 | 11.31 |
| 10 | 10.31 | 10.46 | 11.03 | 10.84 | 10.69 | 11.19 |
| 11 | 10.38 | 10.51 | 11.07 | 10.91 | 10.60 | 11.07 |
| 12 | 10.44 | 10.57 | 11.13 | 10.98 | 10.58 | 10.99 |
| 13 | 10.50 | 10.58 | 11.17 | 11.05 | 10.54 | 10.91 |
| 14 | 10.57 | 10.59 | 11.21 | 11.13 | 10.47 | 10.81 |
| 15 | 10.64 | 10.62 | 11.27 | 11.21 | 10.45 | 10.67 |
| 16 | 10.70 | 10.66 | 11.32 | 11.27 | 10.33 | 10.51 |
| 17 | 10.77 | 10.71 | 11.31 | 11.35 | 10.15 | 10.37 |
| 18 | 10.84 | 10.68 | 11.19 | 11.43 | 10.07 | 10.23 |
| 19 | 10.91 | 10.60 | 11.07 | 11.51 | 10.06 | 10.11 |
| 20 | 10.98 | 10.58 | 10.99 | 11.59 | 10.12 | 10.01 |
| 21 | 11.05 | 10.54 | 10.91 | 11.67 | 10.18 | 9.94 |
| 22 | 11.13 | 10.47 | 10.81 | 11.75 | 10.26 | 9.89 |
| 23 | 11.21 | 10.45 | 10.67 | 11.84 | 10.28 | 9.84 |
| 24 | 11.27 | 10.33 | 10.51 | 11.93 | 10.24 | 9.79 |
| 25 | 11.35 | 10.15 | 10.37 | 12.02 | 10.15 | 9.75 |
| 26 | 11.43 | 10.07 | 10.23 | 12.11 | 10.07 | 9.72 |
| 27 | 11.51 | 10.06 | 10.11 | 12.20 | 10.05 | 9.83 |
| 28 | 11.59 | 10.12 | 10.01 | 12.29 | 10.03 | 9.96 |
| 29 | 11.67 | 10.18 | 9.94 | 12.38 | 10.00 | 10.15 |
| 30 | 11.75 | 10.26 | 9.89 | 12.47 | 9.98 | 10.39 |
| 31 | 11.84 | 10.28 | 9.84 | 12.57 | 9.96 | 10.67 |

No td at ss_hot: the whole circuit gives an ON edge of 0.111 mA here, no pulse to model.

No td at ss_cold: the whole circuit gives an ON edge of 0.00541 mA here, no pulse to model.
<!-- end of td table -->

## Pulse and spectrum

The model's pulse at A16 at typical, with the OFF edge on and off:

![Model pulse at tt](datasheet_pulse.png)

The same kind of pulse on transistors (extracted core, `make run`, tt, 5.2 GHz):

![Transistor pulse at tt](pulse_tt.png)

A train of pulses at the trigger rate has a line spectrum, with lines at the multiples of the rate whose amplitude is twice the rate times the single pulse's spectrum. The lines of the model's far field at A16 and tt:

![Comb lines at 1 and 5 GHz, model](datasheet_comb.png)

## Layout

The driver, the switch and the supply short are drawn in Magic (doc/layout.md). The trigger chain and the DAC are schematics.

![ON/OFF driver](layout_onoff_driver.png)

![Cascode switch](layout_cascode_switch.png)

![Supply short](layout_supply_short.png)

## Rows not met

Each row that is not met is listed in signoff/pending with its best figure and its reason, and doc/design_notes.md records the attempts. In short, for this first cut:

| Row | Best figure | Reason |
|---|---|---|
| function and peak current at the slow corners, and at typical and fast process with the supplies at their low ends (not among the five corners) | 15.5 mA at ss_cold in a block run | the driver's MOS switches starve its tail; at typical with VDD at 1.08 V and VCC at 1.9 V the impulse pair does not switch |
| rise | 4.57 ps at tt with an npn13G2 coil pair, not kept | DRV's flank is near 50 mV/ps |
| ringing suppression | 5.35 dB at tt | the OFF step of one pair into ANT's 22 fF reaches at most about 6.7 dB; the limits file marks the row out of reach after three recorded attempts; it stays unmet and listed in signoff/pending |
| power | 55.1 mW at tt | the driver draws about 27 mW |
| td ranges (A low end, B high end) | 7.8 ps at the low end of A in a block run | the switch pulse gets no narrower than two current edges |
| HBT Vce | 1.47 V in block runs | the coil node rests at VCC at ff_cold |
| sg13_lv terminal voltage | 1.33 V in block runs | the dump-side switch's drain floats up while it is off |
| td against trigger rate | 0.08 ps in block runs | the coil node has not recovered at 5.2 GHz |
| model td rows | as the transistor td rows (9.77 to 12.57 ps at tt) | the model follows the transistors |
| model against transistors | 0.047 ps at tt, 1.08 and 7.65 ps at ff_cold and ff_hot | at the fast corners td on transistors jumps between a dip of the loop's ringing and the OFF edge |
| every model row at ss_hot and ss_cold | no value | the whole circuit gives no pulse there, so there is nothing to model |
