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
     - Fixed tails steered against V1; td is the width of DRV's peaked waveform
       above V1. td follows V1 monotonically at about 11 ps/V, a third of the
       planned slope, so the ranges are narrower than specified.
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
     - pending (not built yet)
   * - R8
     - Faults in the locked limits file (unbounded goal, ``at`` on one row only,
       logic rows at every corner).
     - high
     - Fixed in the lock before this project started.
     - ``signoff validate``, every CI run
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
