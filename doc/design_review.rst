Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the
specification and the plan and who worked concrete cases through it. A second
reading of the plan added three cases (S1 to S3). The table keeps each case that
held, what was done about it, and the test or run that now covers it. Where the
first-cut circuit does not yet meet the figure, the row says so and the figure
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - A V1 that only biases an exponential switch scales the current and moves
       td by 0.04 to 0.08 ps per 10 mV, far short of 4 ps per range.
     - high
     - Fixed tails steered against V1; td follows the width of DRV's peaked
       waveform above V1. td follows V1 monotonically at about 11 ps/V, a
       third of the planned slope, so the ranges are narrower than specified.
     - ``make td-v1`` (td, switch-current peak and OFF level against V1), td rows
   * - R2
     - The 12 dB ringing row needs a nearly bare ANT; 16 fF limits any shape to
       about 7 dB.
     - high
     - ANT capacitance kept to Q2 (Nx=8) and 4 fF of wire. The row stays binding.
     - ring row at every corner (pending, 3.2 dB at tt in the first cut)
   * - R3
     - An early OFF edge in range A lifts ANT above VCCA and Q2 past 1.5 V.
     - high
     - Q2's base is taken from VCCA through rppd, about 0.05 V below it, with a
       MIM bypass and rsil de-Q.
     - vce row (pulse bench prints every HBT by name)
   * - R4
     - A 2 ps release of 15 mA kicks ANT 0.5 V above VCCA.
     - high
     - Slow release: DRVH and DRV are reset by a limited current, and the coil
       current returns through an 800 ohm gate path over about 30 ps.
     - vce row with OFF_EN low
   * - R5
     - CMOS-level bases leave the driver tail 0.15 V at ss_cold.
     - high
     - The driver pair is a pair of sg13_lv nMOS switches under npn13G2
       cascodes, DC coupled from TP and TN, so it has a valid idle state. Its
       tail still has only 0.12 V at ss_cold in the first cut.
     - ``make driver-op`` (tt, ss_cold, ff_cold)
   * - R6
     - A 10 to 16 pF VCCA short resonates with the bond wire inside the trigger
       band, and VDD had no short.
     - high
     - supply_short of about 200 pF in damped banks; a VDD short in trig_chain
       and in the switch; a VCC short in the driver.
     - ``make vcca-impedance``, function rows at 1.0 GHz
   * - R7
     - Kind models runs no DRC, LVS or extraction.
     - high
     - The drawn core gets its own configuration of kind analog when drawn.
     - drc, lvs and pex of ``signoff/core.toml`` in every CI run
   * - R8
     - Faults in the locked limits file (unbounded goal, ``at`` on one row only,
       logic rows at every corner).
     - high
     - Fixed in the lock before this project started.
     - ``signoff validate``, every CI run; the trim bench's trim_nearest and
       trim_residual rows at every corner and the logic rows at tt
   * - R9
     - Plain npn DAC units give MSB steps of 0.31 ps over 16 seeds.
     - medium
     - MOS unit cells (w=0.7u, l=4u), one instance each.
     - tdmsb rows
   * - R10
     - V1's offset follows rppd's sheet resistance.
     - high
     - Not fixed yet: the driver's bump does not follow rppd in the first cut.
     - td rows at all corners (corner closure)
   * - R11
     - Peak and rise have 1 to 5% margin at ss_hot.
     - medium
     - I_on about 15 mA, Q2 the smallest device that carries it.
     - peak_current and rise rows
   * - R12
     - Q1 exceeds 1.5 V when released at 2.1 V and 85 C.
     - high
     - A 0.1 mA bleed keeps Q2 conducting; ff_hot corner.
     - vce row at ff_hot (operating point at t = 0 included)
   * - R13
     - Self-heating moves I_on over a train.
     - medium
     - Tails conduct in both steering states.
     - train bench prints ipeak_drift_pct and td_drift_ps
   * - R14
     - pulses_ok double-counts with the OFF edge off.
     - medium
     - A pulse re-arms only after the current falls below 20% of its peak.
     - ``tests/test_measure.py`` (ringing waveform counts once)
   * - R15
     - The benches cost twice the CPU aim.
     - medium
     - Every setting starts from the DC operating point, the td decks leave the
       far field out, mismatch runs codes 15 and 16 only.
     - CPU times in the README
   * - R16
     - Decks could ignore the HBT supply corner.
     - low
     - Every deck feeds VCC and VCCA from ``{vcc}``.
     - ``tests/test_decks.py``
   * - R17
     - The 10-dB bandwidth stretch row cannot be met by this fixture; mode
       agreement is only printed.
     - low
     - Printed, not gated.
     - pulse bench prints mode_match_pct
   * - S1
     - The plateau tail steered by the squared trigger turns on up to 1.85 ps
       away from the impulse tail at the range ends.
     - high
     - Fixed: the plateau pair compares DRVH, a held copy of DRV's rising
       flank, with the same V1, so both tails turn on together at every code.
     - ``make td-v1`` probes, rise row
   * - S2
     - The steering pair saturates under Q2 at ss_cold when DRV peaks 0.4 V above
       V1.
     - high
     - Still open: there is no clamp of DRV to V1 yet, and at tt the pair keeps
       about 0.35 V at the peak. At ss_cold the driver gives no pulse at all yet.
     - vce row and pulse bench at ss_cold; pending row steering_headroom
   * - S3
     - Capacitor-coupled driver inputs have no idle state, and td was seen only
       on the first pulse.
     - medium
     - Fixed for the idle state: the driver is DC coupled. The td of the last
       pulse is printed by the pulse bench at 1.0 and 5.2 GHz, and it does move
       with the rate (B31 at tt: 11.75 and 13.32 ps), so this part is still open.
     - pulse bench (td of the last pulse per setting), driver-op run; pending
       row td_rate

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was read as a design review (cases C1 to C9), and the plan
revised from it was reviewed again (R18 to R27). The sign-off circuit is still
the first cut, now with its driver, switch and supply short drawn and
extracted. The repairs were tried as the candidate drive scheme in
``benches/scheme/`` (``doc/drive_scheme.md``) and as an npn13G2 coil pair in
the first cut's own driver (``doc/design_notes.md``). Neither meets the rows
that the first cut meets, so most cases below are open and listed in
``signoff/pending``, with their attempts in ``doc/design_notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - C1
     - The driver switches the coil with sg13_lv nMOS under npn13G2
       cascodes, cuts the coil current over about 18 ps, starves its tail and
       gives no pulse at ss_hot and ss_cold.
     - high
     - Open. The S3 candidate has an npn13G2 coil pair behind a cascoded
       level shift and hangs the coil 0.6 V below VCC, but its threshold
       stage gives 6 to 10 ps current edges and antenna peaks of 12.4 and
       15.1 mA at ss_hot and ss_cold (1.0 GHz). The same level shift and an
       npn13G2 pair under the first cut's cascodes cut the rise at tt to
       4.6 to 5.0 ps and raised the peak to 28 to 31 mA, but flattened the
       td law to 7 to 9 ps/V and gave no pulse at ss_hot, so it was not
       kept.
     - ``make scheme`` (drive_block), pulse bench at every corner
   * - C2
     - V1 on the steering pairs' other input moves their common emitter with
       the code, out of the stack's window at ss_cold and ff_hot.
     - high
     - Scheme chosen by block runs: S3 (comparator in the driver, coupled
       followers, DC restore) keeps the common emitters at 0.32 to 0.87 V
       with a fixed DREF; S2 and a comparator-free scheme were run and
       dropped (``doc/drive_scheme.md``). Not in the sign-off circuit yet.
     - drive_block run; the pulse bench prints the common emitters, the
       steering devices' least Vce and the switch current's edge per setting
   * - C3
     - sg13_lv devices beyond the kit's 1.5 V: the Q2 base sink, the DAC's
       PMOS mirror from VCC, the DRV and DRVH pulldowns.
     - high
     - Partly fixed: Q2's base comes from an rppd and rhigh divider, so the
       1.96 V sink is gone. The dump-side switch XM2 (its drain floats with
       Q4's emitter while it is off) and the DRV and DRVH pulldowns remain,
       1.74 V at tt with the driver extracted. Cascodes under the pulldowns
       were tried in sg13_lv (their drain junctions still see DRV's peak)
       and sg13_hv (rise 20 ps); the candidate DAC uses sg13_hv devices on
       every 2 V node.
     - mos_v row (pulse bench, every sg13_lv device, every terminal pair,
       from ``benches/stress.inc``)
   * - C4
     - The main lobe was taken as the largest positive lobe; the largest is
       negative.
     - high
     - Fixed: the lobe of largest magnitude, of either sign. FWHM at tt moved
       from 3.8 to 5.0 ps to 5.4 to 5.7 ps.
     - ``tests/test_measure.py`` (bipolar lobes in both orders)
   * - C5
     - td moves with the trigger rate (B31 at tt: 11.75 ps at 1.0 GHz,
       13.32 ps at 5.2 GHz).
     - high
     - Open in the sign-off circuit. At the last trigger of a 5.2 GHz train
       the coil node is still 31 to 50 mV under its 1.0 GHz level, so DRV's
       baseline moves B31's crossing. A stronger DRVH reset (1.59 ps) and a
       damped 200 pF on VDD (1.61 ps) did not help. S3 gets 0.08 ps at tt on
       its monotonic branch and 0.37 to 0.85 ps at the fast corners.
     - td_rate row (rate bench, A0 and B31, every corner)
   * - C6
     - The OFF level is 0.32 to 0.37 of the switch-current peak, not near 0.5.
     - medium
     - Out of reach with Q2 on ANT. The drawn switch puts 4.3 fF of wiring
       on ANT beside Q2 at Nx = 8 (about 18 fF), so ANT carries about 22 fF:
       the fixture's any-shape bound is 6.7 dB at 16 fF and falls further
       above it, and a single OFF step gives at most 5.0 dB at 20 fF
       (``loop_budget.py --bound`` of the plan's analysis, run once). A
       plateau tail of 6, 9 and 10.5 mA instead of 7.5 mA gave 5.35, 5.16
       and 4.93 dB at tt against 4.98 dB, near that bound and under the
       12 dB row.
     - ring row
   * - C7
     - Q3 reaches 1.67 V and QE1 1.53 V at ff_cold with the bump on the coil
       node.
     - high
     - Open in the sign-off circuit. The S3 candidate hangs the coil below
       VCC (Q3 under 1.5 V) but its impulse follower reaches 1.61 V at
       ss_cold with OFF_EN low.
     - vce row at ff_cold
   * - C8
     - Power 56.6 mW at tt, the driver 27 mW.
     - medium
     - Open. A 3 mA DRV pulldown instead of 5 mA gave 55.1 mW with the
       pulses kept at tt, and a smaller coil tail as well lost pulses. The S3
       driver draws 30 to 35 mW.
     - power row
   * - C9
     - td is read at the loaded switch current's 50% points, which the loop's
       ringing crosses even with OFF_EN low.
     - medium
     - Open: td and its steps read short (datasheet, td against code).
     - td rows
   * - R18
     - V1 as DRV's DC level needs the coil node above VCC at ss_cold.
     - high
     - Not used: S3 compares the coil node with V1 in the driver.
     - drive_block run
   * - R19
     - rppd's spread moves range A's ends by twice the margin.
     - high
     - Open. The candidate DAC's offset and LSB are still currents times
       rppd: B31 lies 419 to 601 mV below VCC between the crossed corners.
     - ``doc/crossed_corners.md``, td rows
   * - R20
     - A hard clamp on DRV bends the td law.
     - high
     - No clamp in either circuit.
     - td rows
   * - R21
     - A 70 mV/ps drive cannot make a 1.6 ps current edge.
     - medium
     - Open: the comparator-free scheme reached 13 to 38 mV/ps at the
       steering bases, S3 about 45.
     - switch_edge figures of the pulse bench
   * - R22
     - The driver does not fit 15 mW.
     - medium
     - Open (budget now 20 mW; S3 30 to 35 mW).
     - power row
   * - R23
     - A peak-held bump height makes td follow the trigger rate.
     - high
     - Not used: V1 has no held reference; S3's coupled nodes are restored
       every period.
     - td_rate row
   * - R24
     - Resistive comparator outputs give 3 to 8 ps current edges.
     - high
     - Confirmed by S2 (7.1 to 8.6 ps) and S3 (8 to 10 ps); open.
     - drive_block and drive_s2 runs
   * - R25
     - Comparators load the coil node.
     - high
     - S3 has one comparator on the coil node (coil current 6 mA).
     - drive_block run
   * - R26
     - DRVH's latch cannot trip on DRV's crossing.
     - high
     - S3 takes DRVH from a peak-hold follower on the comparator output, not
       a latch.
     - rise row
   * - R27
     - The DAC has 80 mV of headroom at range A's narrow end.
     - medium
     - Fixed in the candidate DAC: an nMOS sink through rppd from VCC with an
       inverted code (``doc/td_dac.md``); not in the sign-off circuit yet.
     - ``make scheme`` (dac_op)
