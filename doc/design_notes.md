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
