# Crossed corners

The sign-off runs five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot), in which process, supplies, temperature and passives move together. The specification's ranges also let them move against each other, so each block's shortest bench was run once more, outside CI, at six crossed corners (benches/crossed/corners.toml). `make crossed` repeats the runs of the sign-off circuit and leaves its logs in build/crossed/. The candidate blocks of benches/scheme were run at the same corners from benches/scheme/scheme.toml (`signoff sim benches/scheme/scheme.toml BENCH --corner CORNER`). The sign-off circuit's runs take the driver, the switch and the supply short as their extracted netlists, because benches/crossed/crossed.toml carries their layout keys, and the trigger chain and the DAC as schematics. The runs of the candidate blocks are schematic.

| Corner | Process | VDD (V) | VCC (V) | Temperature (C) | rppd, MIM | HBT |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | 2.10 | -20 | wcs | wcs |
| ff_hot_low | ff | 1.08 | 1.90 | 85 | bcs | bcs |
| ss_hot_rlow | ss | 1.08 | 1.90 | 85 | bcs | wcs |
| ff_cold_rhigh | ff | 1.32 | 2.10 | -20 | wcs | bcs |
| sf_cold_low | sf | 1.08 | 1.90 | -20 | typical | typical |
| fs_hot_high | fs | 1.32 | 2.10 | 85 | typical | typical |

## What failed

- The whole circuit (td bench) gives no usable td law at ss_hot_rlow, where the OFF edge of A0 drops the switch current by less than a tenth of its ON step and the post stops there, nor at ff_cold_rhigh, where td falls with the code in both ranges (A from 11.45 to 10.21 ps, B from 11.64 to 10.03 ps), nor at fs_hot_high, where range A runs from 12.9 to 19.1 ps with steps of up to 0.28 ps. It works at ss_cold_high, ff_hot_low and sf_cold_low, with ranges of 9.1 to 13.6 ps. These are the first cut's known corner failures (signoff/pending: corners).
- The first cut's DAC follows rppd: A0 lies 161 mV above REF at ss_hot_rlow and 335 mV at ff_cold_rhigh. The candidate DAC has the same spread: B31 lies 419 to 601 mV below VCC (signoff/pending: rppd_spread).
- The first cut's driver tail keeps only 0.077 V at ss_hot_rlow and sf_cold_low.
- The first cut's trigger chain toggles at every crossed corner, but with 23 to 26 ps of skew at ss_hot_rlow and sf_cold_low. The candidate chain puts 1.52 V across a device at ss_cold_high and gives TN a 40.8% duty at sf_cold_low (signoff/pending: crossed_corners).
- The supply short holds at every crossing.

## Whole circuit

`td`, td in ps at the range ends of the sign-off circuit.

| Corner | A0 | A31 | B0 | B31 | largest step | smallest step |
|---|---|---|---|---|---|---|
| ss_cold_high | 9.42 | 11.43 | 9.79 | 12.18 | 0.086 | 0.056 |
| ff_hot_low | 10.62 | 12.97 | 11.13 | 13.55 | 0.082 | 0.069 |
| ss_hot_rlow | no OFF edge, and the post stopped there | | | | | |
| ff_cold_rhigh | 11.45 | 10.21 | 11.64 | 10.03 | -0.019 | -0.158 |
| sf_cold_low | 9.11 | 11.35 | 9.55 | 12.02 | 0.086 | 0.060 |
| fs_hot_high | 12.88 | 19.11 | 14.09 | 19.69 | 0.279 | 0.086 |

## Driver

`driver_op`, the first cut's driver with TP high and low.

| Corner | tail Vds (V) | Q3, Q4 Vce (V) | coil drop, coil side on (V) |
|---|---|---|---|
| ss_cold_high | 0.138 | 0.61 to 1.01 | 0.175 |
| ff_hot_low | 0.120 | 0.49 to 0.87 | 0.143 |
| ss_hot_rlow | 0.077 | 0.42 to 0.93 | 0.104 |
| ff_cold_rhigh | 0.210 | 0.64 to 0.92 | 0.215 |
| sf_cold_low | 0.078 | 0.59 to 0.99 | 0.112 |
| fs_hot_high | 0.197 | 0.45 to 0.88 | 0.204 |

## td DAC

`dac_op` of the sign-off circuit, V1 above REF in mV.

| Corner | A0 | A31 | B0 | B31 |
|---|---|---|---|---|
| ss_cold_high | 329.4 | 161.9 | 290.5 | 114.5 |
| ff_hot_low | 170.6 | 79.2 | 147.9 | 54.6 |
| ss_hot_rlow | 160.7 | 74.4 | 139.2 | 51.1 |
| ff_cold_rhigh | 334.9 | 166.8 | 296.8 | 118.2 |
| sf_cold_low | 278.3 | 135.4 | 244.0 | 95.7 |
| fs_hot_high | 195.0 | 91.0 | 169.4 | 62.9 |

`dac_op` of the candidate DAC, drop VCC - V1 in mV, and the LSB of each range.

| Corner | A0 | A31 | B0 | B31 | LSB A | LSB B | largest sg13_lv (V) |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 103.7 | 334.6 | 256.0 | 545.1 | 7.45 | 9.32 | 1.32 |
| ff_hot_low | 87.1 | 283.8 | 215.4 | 459.3 | 6.35 | 7.87 | 1.08 |
| ss_hot_rlow | 86.4 | 263.8 | 201.1 | 419.4 | 5.72 | 7.04 | 1.08 |
| ff_cold_rhigh | 104.6 | 363.7 | 276.0 | 600.7 | 8.36 | 10.47 | 1.32 |
| sf_cold_low | 94.8 | 302.1 | 230.4 | 488.0 | 6.69 | 8.31 | 1.08 |
| fs_hot_high | 96.1 | 316.4 | 241.0 | 516.1 | 7.11 | 8.88 | 1.32 |

## Trigger chain

`trig_chain_tb` of the sign-off circuit (benches/blocks, 5.0 GHz).

| Corner | TP rise (ps) | TN rise (ps) | skew (ps) | power (mW) |
|---|---|---|---|---|
| ss_cold_high | 18.4 | 18.0 | 1.2 | 6.79 |
| ff_hot_low | 20.5 | 20.8 | 3.8 | 4.62 |
| ss_hot_rlow | 29.3 | 32.3 | 23.3 | 3.60 |
| ff_cold_rhigh | 14.3 | 14.6 | 1.9 | 7.21 |
| sf_cold_low | 20.1 | 22.3 | 26.0 | 4.20 |
| fs_hot_high | 19.3 | 19.2 | 2.5 | 6.88 |

`trig_chain_tb` of the candidate chain (benches/scheme, 5.2 GHz, with the candidate driver's input as load).

| Corner | output swing (V) | slowest edge (ps) | largest skew (ps) | TP / TN duty (%) | power at 5 GHz (mW) | largest sg13_lv (V) |
|---|---|---|---|---|---|---|
| ss_cold_high | -0.06 to 1.42 | 24.5 | 6.9 | 49.7 / 49.1 | 5.16 | 1.521 |
| ff_hot_low | -0.04 to 1.14 | 28.2 | 8.6 | 48.5 / 47.6 | 3.57 | 1.206 |
| ss_hot_rlow | -0.06 to 1.11 | 43.9 | 22.7 | 49.4 / 51.9 | 2.95 | 1.197 |
| ff_cold_rhigh | -0.05 to 1.40 | 19.4 | 3.9 | 49.4 / 48.9 | 5.57 | 1.461 |
| sf_cold_low | -0.06 to 1.18 | 28.8 | 19.7 | 46.8 / 40.8 | 3.37 | 1.223 |
| fs_hot_high | -0.05 to 1.39 | 26.0 | 6.1 | 50.1 / 50.5 | 5.30 | 1.451 |

At ss_cold_high the candidate chain's outputs overshoot the 1.32 V supply by about 0.1 V while the chip's VDD rings on its bond wire, which puts 1.52 V across one device.

## Supply short

`vcca_impedance`, the short with the 1 nH and 0.2 ohm bond wire on VCCA.

| Corner | largest \|Z\|, 0.5 to 300 GHz (ohm) | resonance | \|Z\| at 1, 100, 300 GHz (ohm) |
|---|---|---|---|
| ss_cold_high, ff_cold_rhigh (MIM wcs) | 2.62 | 3.20 ohm at 0.35 GHz | 1.79, 0.42, 0.31 |
| ff_hot_low, ss_hot_rlow (MIM bcs) | 3.15 | 3.54 ohm at 0.39 GHz | 2.08, 0.50, 0.37 |
| sf_cold_low | 2.82 | 3.62 ohm at 0.36 GHz | 1.71, 0.41, 0.30 |
| fs_hot_high | 2.91 | 3.14 ohm at 0.39 GHz | 2.19, 0.51, 0.39 |

The short stays below 3.5 ohm over the band at every crossing, with its bond-wire resonance damped and below 0.5 GHz.
