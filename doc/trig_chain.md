# Trigger chain

This is the candidate trigger chain (benches/scheme/cells/trig_chain.sp), sized for the S3 driver's level shift. The signed-off circuit still carries the first cut's chain (cells/trig_chain.sp). With the first cut's driver the candidate chain gives antenna pulses of 18.3 mA at tt, under the 20 mA of the function rows (train bench, tt, a private run with only the chain exchanged), because that driver was tuned to the first chain's skew and edges, so the chain moves into cells/ with the new driver. The first cut's chain stops toggling TN at ss_cold at 5.2 GHz in this testbench.

The trigger chain squares the 50-ohm trigger into two complementary CMOS outputs, TP (in phase with TRIG) and TN (inverted), which drive the level shift of the ON/OFF driver. It is built from sg13_lv inverters in the VDD domain and carries its own damped cap_cmim short on VDD.

An input inverter and a buffer feed two legs. The TP leg has four inverters and the TN leg three, so TN would lead TP by one stage delay. We take up most of that stage by running the TN leg at fanout 2 and the TP leg at fanout 1.2 to 1.5. The two output drivers are the same size (pMOS 28 um, nMOS 14 and 12 um), and the P/N ratios of the last two stages of each leg are set for a 50% duty cycle at the outputs.

| Port | Direction | Domain | Description |
|---|---|---|---|
| TRIG | in | VDD | trigger, 0 to VDD from 50 ohm, 50 ps 10-90% edges, 1.0 to 5.2 GHz |
| TP | out | VDD | squared trigger, in phase, about 40 fF of level-shift gate and wire |
| TN | out | VDD | squared trigger, inverted, same load |
| VDD, VSS | supply | | 1.08 to 1.32 V over the corners |

## Why the stages are slow and the legs unequal

At ss an sg13_lv inverter takes 35 to 38 ps even at fanout 1.25, and its 10-90% edges are 40 to 47 ps. At fanout 2.5 the edge no longer finishes within the 96 ps half period of a 5.2 GHz trigger, and the node creeps towards mid-rail over the following triggers. Every stage therefore stays at fanout 2.1 or below, and the chain is only six inverters deep on the TP side.

With inverters alone, TP and TN differ by one inversion. A stage delay depends only weakly on fanout at these sizes (about 16 ps plus 7.5 ps per unit of fanout at tt), so the missing inverter cannot be absorbed by sizing without pushing a stage past fanout 2.5. What the TN leg's fanout 2 takes up is most of a stage at tt and ff but only part of one at ss, which is where the remaining skew comes from. The elements that would give the other polarity without an inversion do not work at 1.08 V. A transmission gate of 8/12 um is 670 ohm at mid-rail at tt but 6.2 kohm at ss_cold. A differential pair with TRIG on one gate and a reference on the other has its tail at about 0.2 V in one of the two states, so its two outputs swing by different amounts.

The TN leg has no margin left for more delay. Its second node (tn_2) falls only to 0.19 V at ss_hot at 5.2 GHz. It settles there by about 3 ns and stays.

## Results

The figures are schematic figures with estimated wire loads. Each output is loaded with a 20 um sg13_lv nMOS gate and 10 fF. Skew is the TP crossing minus the TN crossing at 50% of VDD, so a positive skew means TN leads. The largest terminal voltage is the largest difference between any two chain nodes (rails included) at the same instant over the whole 4 ns run, which bounds every terminal pair of every device.

Deck trig_chain_tb (benches/scheme/trig_chain_tb.sp, from benches/scheme/scheme.toml), 5.2 GHz trigger, one settled trigger after 3.3 ns, at the corners named in the header:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| VDD (V) | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 | |
| TP rise 10-90% (ps) | 23.3 | 32.1 | 29.5 | 17.0 | 19.2 | 20 |
| TP fall 10-90% (ps) | 18.6 | 27.0 | 25.2 | 13.7 | 15.7 | 20 |
| TN rise 10-90% (ps) | 26.4 | 43.6 | 43.7 | 19.6 | 22.0 | 20 |
| TN fall 10-90% (ps) | 23.0 | 35.9 | 33.7 | 16.9 | 19.5 | 20 |
| Skew, TP rise to TN fall (ps) | 6.6 | 22.5 | 22.3 | 2.8 | 3.4 | 2 |
| Skew, TP fall to TN rise (ps) | 7.7 | 18.1 | 16.9 | 3.9 | 4.4 | 2 |
| TP duty (%) | 49.3 | 49.4 | 49.8 | 49.5 | 49.1 | |
| TN duty (%) | 48.7 | 51.7 | 52.6 | 48.9 | 48.6 | |
| Higher of the two low levels (V) | -0.054 | -0.057 | -0.086 | -0.052 | -0.044 | |
| Lower of the two high levels (V) | 1.278 | 1.113 | 1.127 | 1.393 | 1.383 | |
| VDD droop (mV) | 32.8 | 18.5 | 18.9 | 43.8 | 42.8 | 60 |
| Largest sg13_lv terminal voltage (V) | 1.367 | 1.194 | 1.239 | 1.465 | 1.443 | 1.5 |
| Latency, TRIG to TP at 50% (ps) | 159 | 237 | 237 | 113 | 119 | |

Deck trig_chain_tb, 5.0 GHz trigger, same run and corners:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Slowest 10-90% edge (ps) | 26.6 | 41.2 | 39.7 | 19.6 | 22.1 | 20 |
| Skew, TP rise to TN fall (ps) | 6.1 | 21.5 | 20.7 | 2.7 | 3.3 | 2 |
| Skew, TP fall to TN rise (ps) | 7.4 | 18.8 | 18.4 | 3.8 | 4.2 | 2 |
| TP duty (%) | 49.4 | 49.3 | 49.6 | 49.6 | 49.3 | |
| TN duty (%) | 48.8 | 50.6 | 50.7 | 49.1 | 48.8 | |
| Input capacitance (fF) | 23.6 | 21.6 | 21.8 | 25.5 | 25.3 | 30 |
| Power (mW) | 4.32 | 2.96 | 3.01 | 5.51 | 5.56 | 6 |
| VDD droop (mV) | 31.8 | 19.6 | 19.8 | 42.2 | 41.0 | 60 |

Both outputs swing fully at every corner and at both rates, and input capacitance, power, droop and terminal voltage meet their limits. Two figures are not met:

- Edges. Only ff_cold reaches 20 ps. TN's rising edge is the slowest, 26.4 ps at tt and 43.7 ps at ss_cold. In a single-run characterization at ss_hot, a driver of 32/64 um with 40 ps input edges gives 19 ps into this load, so 20 ps at ss needs drivers about twice as large as now, fed from a stage with edges under 40 ps. That needs two more taper stages in each leg, and by our estimate the added capacitance (about 0.35 pF) takes the power at ff over 6 mW.
- Skew. The 2 ps limit is met at no corner. The skew is 7.7 ps at tt, 3.9 to 4.4 ps at ff and 22.5 ps at ss, with TN leading.

## Testbench

trig_chain_tb runs two copies of the chain, one at 5.0 GHz and one at 5.2 GHz, each with its own supply through 1 nH and 0.2 ohm of bond wire and its own 50-ohm trigger. It measures one trigger after 3.3 ns. Each crossing is looked for within half a period of the TP crossing it belongs to and is then checked to lie inside that window, so a skew up to half a period is reported as it is. A wave that never crosses 10%, 50% or 90% in its window gives 1e99 for every edge, skew and duty figure of that rate, and meas_failed counts it. We measure late because a stage without margin can lose its swing gradually. A TN leg with a stacked first inverter swung fully until 2 ns at ss_hot, then TN peaked at 0.48 V by 2.5 ns and at 0.26 V by 3 ns.
