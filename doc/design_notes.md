# Design notes

Each note is a failure met while building the first cut: what was seen, why, and what was changed.

## The far-field filter stops the transient at its first step

Symptom: every whole-circuit deck that held the XSPICE `s_xfer` band-pass aborted with "timestep too small" at about 1 fs, blaming an npn13G2 substrate or collector node. The same deck without the `s_xfer`, and the antenna loop with the `s_xfer` driven by an ideal current step, both ran.

Cause: ngspice 45 with a code model in the circuit forces `trtol=1` and handles its first steps differently. Together with the kit's npn13G2 (self-heating, substrate network) it does not get past the first time point. Turning self-heating off (`selft=0`) removed a NaN warning but not the failure, and Gear integration did not help either.

Fix: the benches record the loop voltage `v(NA2) - v(NA3)` (that is `L_A di/dt`) and filter it in a second circuit built with `circbyline`, where a `filesource` plays the record into the same `s_xfer`. The filter is linear and has no load on the loop, so the result is the same far field.

## The coil node rang for 50 ps instead of making a 15 ps bump

Symptom: with the driver inside the whole circuit, DRVC rose to 2.8 V and stayed high for about 40 ps, while the driver alone on capacitive loads gave a clean 0.3 V bump.

Cause: the coil returned to VCC, and VCC reached the chip only through the 1 nH bond wire. The bond wire sat in series with the coil, so the driver saw nearly 2 nH with a large resonance.

Fix: the driver holds its own VCC short (17 pF damped with 2.5 ohm, and 2 pF almost undamped for the 30 GHz bump), so the coil current closes on chip.

## The coil rang back above V1 when the trigger fell

Symptom: at the trigger's falling edge DRVC dipped by 0.65 V and rang back 0.2 V above its resting level, which lifted DRV and DRVH back to V1 and gave a second, smaller current pulse.

Cause: the coil current came back on as fast as it had gone off, so the falling edge made a negative bump of the same size and the LC ring that followed crossed the thresholds.

Fix: a slow path for the release. The coil-side MOS switch takes its gate from TN through rppd, so the current returns over about 20 ps, and an nMOS driven by TP empties that gate at once for the rising edge. The first value, 800 ohm, was too slow for a 5.2 GHz trigger: the coil current had not come back by the next edge, and every pulse after the first was 20% smaller. 400 ohm settles within the 96 ps low time.

## The dump side of the steering pairs saw 1.76 V

Symptom: the pulse bench printed Vce of 1.76 V for QI2 and 1.73 V for QP2.

Cause: their collectors went to VCC while their emitters sit near 0.3 V when V1 is at its lowest code.

Fix: the dump collectors go to VDD, which also saves 0.8 V times the dumped current. The switch block holds a VDD short of its own for the switched dump current.

## A held copy of DRV for the plateau tail

Symptom: with the plateau pair steered by the squared trigger, its ON edge and the impulse tail's ON edge (DRV crossing V1) were apart by an amount that moved with the code.

Cause: the impulse tail turns on where DRV crosses V1, which moves by several picoseconds across the codes, while the trigger's edge does not move.

Fix: DRVH is a second emitter follower on the coil node whose output holds its peak on the plateau pair's own input capacitance, so both pairs see the same rising flank against the same V1 and turn on together at every code. DRVH is reset while the trigger is low. A 40 fF MIM hold capacitor was tried first and removed, because the reset then took so long that at 5.2 GHz the plateau was still on at the next trigger.

## The switch current is slower than the steering pairs

Symptom: the current into ANT rises in about 5 ps and its pulse never gets narrower than about 8 ps, even where DRV stays above V1 for only 5 ps.

Cause: the tail current sources are wide MOS devices whose drain capacitance (about 45 fF) is charged through the conducting pair device as the common emitter follows DRV, and DRV's own edges are near 50 mV/ps. The charge adds to the current at the ON edge and takes from it before the OFF edge.

Fix: none yet in the first cut. The td rows that this limits stand in signoff/pending with their figures.

## Every pulse after power-up was too small, for 13 ns

Symptom: in the train from power-up the antenna pulses grew from 0.3 mA to 17 mA over the whole 64 triggers, while the benches that start from the operating point gave full pulses at once.

Cause: one 100 uA diode drove the gates of every current source, about 2 pF in all (the DAC's l=4u unit cells most of it). 100 uA charges that in about 15 ns.

Fix: td_dac mirrors the pin current up by ten into a second diode of the same density, and that 1 mA line (NB) biases every current source. It settles within 2 ns of power-up.

## The supplies rang at 1 GHz after power-up

Symptom: with a 200 ps supply ramp VCC overshot to 2.9 V and VDD rang between 0.5 and 1.75 V for 3 ns.

Cause: the local shorts were 10 to 20 pF each, which with the 1 nH bond wire resonate near 1.1 GHz, inside the trigger band, and their de-Q resistors were too small for that.

Fix: the driver's VCC short is 34 pF (2.5 ohm), the switch's VDD short 17 pF (3 ohm), which with the chain's 11 pF brings both resonances under 0.9 GHz and damps them. The benches ramp the supplies over 1 ns.

## The pulse came one period late

Symptom: at 5.2 GHz the first trigger gave no pulse in its period and every later period held the previous trigger's pulse.

Cause: the trigger chain takes about 210 ps at tt, more than a 5.2 GHz period. Its stages are near 25 ps each, which is what sg13_lv inverters give at this fanout.

Fix: nothing in the circuit, because the latency does not matter to the transmitter. The bench figures look for each trigger's pulse in its own period moved by the latency measured on the first trigger, and the single-trigger benches run 460 ps.

## Records with repeated time points

Symptom: the figures rejected some records with "time does not increase", first in the train and then in the 1.0 GHz pulse runs and their far-field records.

Cause: ngspice can write the same time point twice around breakpoints, and the loader refuses such a record as garbled.

Fix: every deck runs `linearize` onto its 0.2 ps (train 0.5 ps) output step before `wrdata`; the loader stays strict.

## The transient stopped at its last point

Symptom: some pulse runs (ff_hot at 1.0 GHz, for one) ended with "timestep too small" exactly at tstop.

Cause: not found. It went away when tstop was moved off the grid that the 0.5 ps maximum step divides, and came back at such a tstop.

Fix: every deck's tstop carries an extra 3.3 ps.

## The driver tail gets only two thirds of its current

Symptom: the tail sized for 9.5 mA carries about 6 mA at tt and 4 mA at ss_cold, and the slow corners give no pulse at all.

Cause: the MOS switches take most of VDD as gate drive, which leaves the tail 0.13 V at tt and 0.07 V at ss_cold (`make driver-op`).

Fix: none yet. The rows it costs stand in signoff/pending for the corner work.

## The first cut's trigger chain stops at ss_cold

Symptom: at ss_cold and 5.0 GHz TN peaked at 0.62 V on a 1.08 V supply, and at 5.2 GHz the chain's own testbench found no TN edge at all.

Cause: the TN leg stood in for the TP leg's extra inverter with a weak first stage at fanout 2.5, and both legs were eight stages deep. At ss_cold a sg13_lv stage at fanout 2 takes about 40 ps with 60 to 80 ps edges, so the weak stage cannot finish within the 96 ps half period and its node drifts toward mid-rail.

Fix: a candidate chain (benches/scheme/cells/trig_chain.sp, doc/trig_chain.md) with every stage at fanout 2.1 or less swings fully at every corner. Three other splits were tried and dropped: a pass gate in place of the TN leg's first inverter (6.2 kohm at mid-rail at ss_cold), cross-coupled inverters between the legs (they latched at ss_cold, or slowed the edges to 35 to 56 ps) and a differential nMOS splitter (0.45 to 0.62 V of swing at tt). The candidate is not in the sign-off circuit: with the first cut's driver it gives 18.3 mA antenna pulses at tt, because that driver was tuned to the old chain's edges.

## Three drive schemes, none fast enough

Symptom: the switch current rose in 7.1 to 8.6 ps with a resistive-load comparator in the driver (S2), 8 to 10 ps with the comparator followed by coupled emitter followers (S3), and 4.7 to 9.2 ps with no comparator at all, against 1.6 ps. The first cut's MOS-steered driver gives 5 to 7 ps.

Cause: the comparator's resistive output carries the reflected load of the followers' coupling capacitors and rises in about 7 ps, and the impulse follower's 2 mA pulldown slews DRV down at about 9 mV/ps. Without a comparator the coupled bump itself is too slow: a follower caps the bump near 0.9 V, which gives at most 81 mV/ps at the narrow end of range A against 135 mV/ps (doc/drive_scheme.md).

Fix: none yet. S3 is kept as the candidate in benches/scheme/ because it holds the steering levels fixed at every corner; its comparator needs an output stage that does not see the coupling load.

## The coil node settles above its rest level

Symptom: in S3 a V1 less than about 0.35 V above the coil node's rest level gave no OFF edge, which capped td at about 12.6 ps at tt.

Cause: once the coil current is cut the node settles 0.1 V above its rest (6 mA through the coil's 18.8 ohm), and the ring's second lobe adds to that.

Fix: none yet. A lower parallel damping resistor cut the second lobe from 0.30 to 0.18 V in the comparator-free variant; a 0.6 nH coil cut the bump to 0.40 V and was reverted.

## Level-shift and coil-pair repairs in S3

- A level shift with one tail for both sides starved where TP and TN cross: each side got its own 2.5 mA tail.
- TP's gate-drain kick lifted the cascode emitter 0.35 V and held LSA up for 8 ps: a 0.1 mA bleed and 6 fF neutralising caps.
- A capacitor on the level shift's supply node had a 170 ps time constant and moved td with the trigger rate: removed.
- At 5.2 GHz the coil node was still 78 mV low 40 ps before the next edge: a slow release (gate RC on G2 and a 0.1 V base offset) brought the rate error at tt to 0.08 ps.
- The comparator's Q5 reached 1.72 V with its collector at VCC: the loads hang 0.2 V below VCC. Its followers' collector hangs 0.35 V below VCC, but QFI still reaches 1.61 V at ss_cold with OFF_EN low.
- A latch for DRVH could not regenerate within the set pulse: DRVH is a peak-hold follower.
- The whole candidate circuit stops with 'timestep too small' at the first step at B0 (V1 about 0.24 V under VCC), where the comparator's V1 side saturates. Open.

## The candidate DAC

- The range-B LSB wandered from 1.17 to 1.35 times range A's over the corners, because the gate line sat so high that the hv PMOS feeding it had 0.35 to 0.5 V left: wider units with 0.2 V of degeneration and a PMOS diode of its own for the reference, ratio now 1.22 to 1.26.
- NB took 8 ns to come up after power-up, because the hv PMOS gate line followed VCC up: a start-up pull-down until NB passes about 0.5 V, now 1.4 to 2.1 ns.
- A one-code change disturbed the gate line for nanoseconds through the floating sources of the units turned off: a PMOS pulls an off bit's sources to VDD.
- Weak switch drivers used to shape the code-change glitch kicked switch nodes to 1.47 to 1.6 V at ff: strong pull-ups and buffers, at the cost of 1.0 to 1.5 ns of settling.
- sg13_lv units under hv cascodes put 2.3 pF on the gate line and let the off cascodes' sources reach 1.53 V: dropped.

## Device-stress probes tripled the run time

Symptom: behavioural sources that tracked the largest terminal voltage of every sg13_lv device made a single td run three times slower, and a .meas of each probe was voided by the next `linearize`, which runs every .meas again on a plot without the probes.

Cause: each probe's expression depended on dozens of nodes, so every Newton step evaluated hundreds of derivatives, and ngspice repeats netlist measures after `linearize`.

Fix: benches/stress.inc only saves the nets of every sg13_lv device and HBT, the pulse and core benches write the transient as a raw file before linearizing, and the figures take the largest terminal voltage and Vce in Python. The run time is back to that of the bench without probes.

## Switch layout

- Symptom: the first DRC of the switch had 42 Cnt.b and 30 V1.b errors where the side VSS straps meet the bottom strap and the tails' source bars. Cause: Magic cuts a painted contact or via area into rectangles and fills each with its own array, so where two painted areas overlap, squares of neighbouring arrays come closer than 0.18 um (Cont) or 0.22 um (Via1). Fix: the metals of crossing straps overlap, but their contact and via areas are kept apart.
- Symptom: one TM1.b error (1.64 um space or notch) at the corner of the base capacitor XCB2. Cause: the TopMetal1 of the B2 stack stopped 1.2 um below the capacitor cell's own TopMetal1 and was wider than the connector between them, which left a notch. Fix: the stack and the connector share their left edge.
- Symptom: the first extraction gave 8.2 fF between DRV and DRVH, 8.0 fF between DRVH and V1 and 7.9 fF between EI and EP. Cause: the base buses ran 0.3 um apart to the block's right edge for their labels, and the emitter buses 0.5 um apart over 47 um. Fix: each base bus ends at its last device and is labelled there, and the emitter buses lie 1.5 um apart, nearest the row, which leaves 0.7, 0.5 and 4.8 fF.
- Symptom: LVS found the port DRVH joined to a tail and two emitters. Cause: the Metal2 riser from XMI to the EI bus, 4 um wide on the centre line, touched the base stub of XQP1B once the base buses moved below the emitter buses. Fix: the riser is 3 um wide.

## Driver layout

- Symptom: the kit's rppd PCell printed 'Length < 0.5' for XRB1 (1 x 0.2 um) and drew it 0.5 um long, which the kit's model puts at 199 ohm instead of 121 ohm, so LVS would have failed on its length. Cause: the kit allows no rppd shorter than 0.5 um (Rppd.e, SalBlock length), while the model takes any length. Fix: XRB1 is 1.64 x 0.5 um, 121.45 ohm against 121.47 ohm at tt in the kit's model, and the schematic says so.
- Symptom: the first DRC of the driver gave npnG2.d1 (GatPoly 0.9 um from TRANS) and then EXTB.c (EXTBlock 0.31 um from pSD) at the dump rsil XRD over XQ4. Cause: the rsil's head poly and its EXTBlock reach 0.35 um and 0.53 um beyond its body, towards the HBT's TRANS and pSD ring. Fix: XRD moved 0.7 um up.
- Symptom: with the first drawn driver the whole circuit at tt and 5.2 GHz gave 19.8 mA on A0's last pulse and only 1 of 4 pulses of 20 mA, against 22.4 mA with the driver's schematic. Cause: the wiring on the gate side of the pair. With the driver's wiring capacitors removed from the netlist one net group at a time (A0 alone), those on TP, TN, OFF_EN and NB gave back 3.2 to 3.5 mA, those on G1 alone 1.0 mA for its 3.1 fF (G1 settles through 400 ohm within the trigger's low time), and those on DRVC, DRV and DRVH none (without them the peak fell by 1.0 to 1.4 mA). The gate lanes ran 0.6 um apart from a common left end, which put 13.3 fF on TN, 4.4 fF of it to NB. Fix: each lane spans only its drops at a 2 um pitch, XM2's gate pad moved to its right side, as XM1's is, and XMG and XRG 1 um closer to XM1's pad. TP went from 8.7 to 6.8 fF, TN from 13.3 to 9.4 fF and TN to NB from 4.4 to 2.2 fF, and A0's peak is 20.9 mA with 4 of 4 pulses.

## An npn13G2 coil pair in the first cut's driver

Symptom: the first cut's coil pair is a pair of sg13_lv switches under npn13G2 cascodes. They cut the coil current over about 18 ps, their tail keeps only 0.13 V at tt and 0.07 V at ss_cold, and the dump-side switch XM2 sees 1.78 V while it is off, because Q4's emitter floats up to about 0.1 V under VBD.

Cause: MOS switches driven from the 1.2 V trigger chain need most of the tail's headroom, and nothing holds an off cascode's emitter.

Attempt: the candidate S3's level shift (two 2.5 mA sides into 120 ohm, 0.45 V under VCC) drives an npn13G2 pair (Nx = 2) under the first cut's cascodes, and the first cut's followers, threshold and DAC stay. Private runs of the whole circuit, switch extracted, driver on its schematic, pulse bench at tt and 5.2 GHz:

| Coil tail | Extra capacitance on DRVC | Chain | Bump (V) | Peak (mA) | Rise (ps) | FWHM (ps) | Switch edge (ps) | td A0, B31 (ps) |
|---|---|---|---|---|---|---|---|---|
| first cut (MOS switches, 9.5 mA nominal) | none | first cut | 0.61 | 22.4 to 26.7 | 5.47 to 6.31 | 5.58 to 5.82 | 6.35 to 7.13 | 9.40, 12.05 |
| 6 mA | none | first cut | 0.72 | 28.3 to 31.1 | 4.57 to 5.03 | 4.87 to 5.22 | 5.57 to 6.09 | 9.90, 10.85 |
| 4.5 mA | none | first cut | 0.62 | 28.3 to 31.1 | 4.69 to 5.04 | 4.97 to 5.53 | 5.67 to 6.01 | 8.98, 10.01 |
| 3.5 mA | none | first cut | 0.52 | 26.2 to 30.3 | 4.70 to 5.27 | 5.09 to 5.40 | 5.46 to 6.04 | 8.44, 9.41 |

The edge is what the review asked for, but the sharper bump flattens the td law. The td_v1 bench gives 7 to 9 ps/V at tt against the first cut's 11 ps/V, and at ff_cold td hardly moves (3.5 mA: 8.9 to 7.9 ps over 0.10 to 0.40 V above REF). A capacitor on DRVC widens the bump again (6 mA with 15 fF: 11.0 to 8.8 ps at tt), and that version, with the candidate trigger chain, was run over every row (`signoff run --only spec` on a private configuration). It met td_step_max at every corner, which the first cut does not, but lost more than it won: the 64-trigger train stopped with 'timestep too small' at 14.5 ns in the new pair, ss_hot at 1.0 GHz gave no pulse and ss_cold 6.1 mA, Q3 reached 1.56 V at ff_cold, the td law reversed at ff_cold and ff_hot (td_monotonic -0.04 ps) and td moved by up to 4.6 ps with the trigger rate.

Fix: none kept. The sign-off driver keeps its MOS switches. The figures above stand as attempts on the rise, peak and mos_v rows below.

## Rows still missed after three attempts

Each row below is still in signoff/pending. Its attempts are the runs recorded here, in doc/drive_scheme.md and in doc/crossed_corners.md, and the best figure is the best any attempt reached, with where it came from.

| Row | Analysis | Attempts | Best figure |
|---|---|---|---|
| rise (4 ps) | The loop alone, driven by 2 ps ramps, rises in 3.1 to 3.8 ps for 0 to 20 fF on ANT (the plan's loop budget), so the switch current must rise in about 2 ps. Every scheme tried gives 4.6 ps or more. | S2 (7.1 to 8.6 ps edges), S3 in nine iterations (7.4 to 8.7 ps), the comparator-free scheme (4.7 to 8.8 ps), the npn13G2 coil pair in the first cut (above) | 4.57 ps at tt (npn13G2 coil pair, 6 mA, schematic driver); the sign-off circuit gives 5.1 to 6.7 ps at tt |
| function_corners, peak_current, fwhm at ss_hot and ss_cold | The first cut's tail has 0.07 V at ss_cold and its trigger chain stops toggling TN there. | S3 (15.1 and 15.5 mA at ss_cold, 1.0 GHz), the candidate chain with the first-cut driver (18.3 mA at tt), the npn13G2 coil pair with the candidate chain (6.1 mA at ss_cold, none at ss_hot) | 15.5 mA at ss_cold (S3, block run) |
| ringing (12 dB) | The fixture's any-shape bound is 6.7 dB with 16 fF on ANT and less at the schematic's 22 fF (Q2's collector and 4.3 fF of extracted ANT wiring), and a single OFF step gives at most 5.0 dB at 20 fF (plan's loop budget, `--bound`). | plateau tail of 6, 9 and 10.5 mA against 7.5 mA (5.35, 5.16 and 4.93 dB against 4.98 dB at tt, schematic switch, ring bench), the npn13G2 coil pair (3.9 dB at tt, 8.7 dB at ff_cold) | 5.35 dB at tt (6 mA plateau), near the single-step bound; out of reach with Q2 on ANT |
| mos_v (1.5 V) | DRV and DRVH peak at 1.6 to 1.7 V because the coil node rests at VCC, and every nMOS on them has its drain junction to VSS across that. | Q2's base from an rppd and rhigh divider (kept: 1.96 V gone, XM2 then largest at 1.78 V), bleeds on the cascode emitters with sg13_lv cascodes at VDD under the pulldowns (1.62 V across the cascode's drain junction, and B31 lost three of four pulses), sg13_hv cascodes (rise 20 ps, 16.5 mA), the npn13G2 coil pair (1.74 V, the pulldowns) | 1.33 V in S3 (block run, coil hung 0.6 V under VCC); 1.74 V in the sign-off circuit at tt |
| td_rate (0.1 ps) | At the last trigger of a 5.2 GHz train the coil node is still 31 to 50 mV under its 1.0 GHz level and TN overshoots to 1.26 V, so DRV's baseline sits 42 mV lower. B31's V1 lies near the foot of the bump, where 42 mV moves td by about 1.6 ps (rate-diagnosis run, tt). | DRVH reset three times stronger (1.59 ps), 200 pF with 2.2 ohm on VDD inside the switch (1.61 ps against 1.63 ps, so VDD's ring is not the cause), S3's slow release of the coil current (0.08 ps at tt, block run) | 0.06 ps at tt (S3, block run); 1.6 ps in the sign-off circuit |
| power (50 mW) | The driver draws about 27 mW, the dump current 18 mW at 1.2 V. | DRV pulldown 3 mA instead of 5 mA (55.1 mW, pulses kept at tt), the same with a 7.5 mA coil tail (19.4 mA, one pulse of four), S3 (driver 32 to 42 mW) | 55.1 mW at tt (schematic driver) |
| vce (1.5 V) | The coil bump rides on a coil node at VCC, so Q3 carries VCC plus the bump less VBD's Vbe. | S3 with the coil hung 0.6 V under VCC (QFI 1.61 V at ss_cold), S3 with the VCF bleed (1.47 V at ss_cold, 1.46 V at ff_cold), the npn13G2 coil pair (1.56 V at ff_cold) | 1.47 V (S3, block runs at tt, ss_cold and ff_cold) |
| td_a_low, td_b_low, td_b_high, td_step_max, td_monotonic | The narrowest switch-current pulse is about two edges wide (8 to 9 ps), and the td law of the first cut flattens or folds over at the fast and slow corners. | S3 with its own DAC (8.5 to 16.9 ps at tt, V1 for 10 ps moving 0.2 V between ss_cold and ff_cold), the npn13G2 coil pair with three coil tails and three DRVC capacitors (7 to 9 ps/V), the candidate DAC at the crossed corners | 7.8 ps narrowest (S3 attempt 7); td_step_max met at every corner by the npn13G2 coil pair with 15 fF |

## The extracted core doubled the sign-off's run time

Symptom: with the driver and the switch extracted, the pulse bench at tt and 5.2 GHz took 142 s against 61 s on their schematics, and the benches of both configurations took 194 CPU minutes in CI against 76 before.

Cause: Magic extracts every MOS finger as a device of its own, so the extracted driver and switch hand ngspice about 200 PSP instances where the schematics had about 25, and the switch's 68-finger VDD capacitor alone adds 68.

Fix: `make signoff` runs the two configurations side by side, which brought CI on a clean clone to 24 minutes on 8 cores. Drawing the VDD capacitor with fewer, wider fingers would save about a tenth more.

## The drawn core passed the kit's MIM area only after the switch lost its MIM bank

Symptom: each block passed DRC alone, but `signoff run signoff/core.toml` failed all three on MIM.gR, with 181830 um2 of MIM against the 174800 um2 that the kit recommends for a chip.

Cause: the deck sums the MIM of the blocks checked together. The supply short holds 144444 um2, the driver's VCC short 23940 um2 and the switch 13446 um2, of which two 75 um MIMs of the VDD bank were 11250 um2.

Fix: the switch's bulk VDD bank is an sg13_lv nMOS capacitor (w = 680 um, l = 2 um, 17.1 pF at 1.2 V), which the 1.2 V rail allows. The core now holds 170580 um2, and the pulse figures at tt moved by at most 0.01 mA and 0.02 ps.

## The model's td ran 0.2 ps short at long td

Symptom: the first model, whose td-versus-V1 curve came from driver and switch runs with V1 from a source through 660 ohm and 1.2 pF, missed the transistors by up to 0.50 ps at tt (B31: 12.14 ps against 12.57 ps).

Cause: three things. The switch's base current dropped 20 mV across the 660 ohm, so the runs sat 20 mV below the V1 they were meant to have. At the same V1 those runs still gave 0.1 to 0.2 ps more td than the whole circuit, because V1 was held by another network than the DAC's own. And the td measured on the model's own pulse is not the delay between its edge tables, because the ON edge is still rising when the OFF step begins, which took 0.1 to 0.5 ps off at tt, most at long td.

Fix: the V1 points are now the whole circuit at B31 with a bench current into the DAC's own V1 node, so V1 keeps the DAC's hold, and the curve takes the V1 that each run reached. The curve's delays are fitted so that the model's measured td matches the runs at the eight points. td_err at tt fell to 0.04 ps.

## The model was slow in Icarus

Symptom: one model record of 0.6 ns took 4 s, and the trim search's 254 targets on the model would have taken over an hour.

Cause: Icarus spends about 13 us on each call of the edge-table lookup, and the first version looked up three tables at three points of every 50 fs step.

Fix: a 0.1 ps step (the fourth-order Runge-Kutta step stays within 1% of the fixture's transfer functions, tests/test_model.py), the midpoint drive taken as the mean of the step's ends, each table looked up only while it runs, and the model waits for the next trigger edge once the loop and the band-pass have rested. The test environment measures each code once. A record now takes 0.5 s and a trim run on one corner's parameters 12 s. Verilator ran the model ten times faster but scheduled the release's delayed assignment differently, so the model stays on Icarus.

## The model stops where the circuit gives no pulse

At ss_hot and ss_cold the whole circuit's ON edge, with the OFF edge disabled, stays under 5 mA, so there is no pulse to take edge shapes from. The model bench then stops with that message and its rows have no value at those corners. At ff_cold and ff_hot the switch current is double-humped: the antenna loop's ringing pulls it down by a third about 10 ps after the ON edge, and the OFF edge comes some 10 ps later. Depending on V1, the OFF edge's 50% level is crossed first in that dip or on the OFF edge itself, so the transistors' td grows with V1 and jumps by up to 7 ps. The model moves one OFF shape in time and does not follow the jump, so its fit misses by 1.4 ps at ff_cold and 7.7 ps at ff_hot at the upper V1 points, and model_agreement fails there. Both are listed in signoff/pending.

## CI grew to 51 minutes with the model

Symptom: the first clean-clone CI run with the model, the trim search and their faults took 51 minutes on 8 cores, 30 of them in the benches and 20 in the faults.

Cause: the model and trim benches ran their eight V1 points even at ss_hot and ss_cold, where the whole circuit gives no pulse and the bench stops anyway, and signoff runs each fault on two slots, so the DAC fault aimed at the model reran the model bench at five corners two at a time.

Fix: the run with the OFF edge disabled comes first and stops the bench where there is no pulse, which took the model and trim benches from 52 to 36 CPU minutes. CI now takes 41 minutes, which is still over the 30 minutes aimed at (signoff/pending, ci_time). The pulse bench, at 67 CPU minutes, is where the next cut would come from.
