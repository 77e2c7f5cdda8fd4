=====================
ECHTRA design review
=====================

The plan was reviewed before design work, and again by reading the plan and the specification.
Each finding is listed below with its failing case, severity, the fix or the reason for none, and
the test or run that covers it. Rows, benches and runs are named as in signoff/echtra.toml and
the Makefile. Figures are from the schematic, in the sign-off run of the first cut.

1 First review
==============

The table below covers the twelve findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Circuit faults planted in the core's schematic would change only LVS once the core is
       drawn.
     - serious
     - Faults go into blocks that stay schematic: the follower's body tied to vss (caught by
       gain_10k) and a narrow replica cascode (caught by the model's own cutoff row).
     - Not built yet: both fault entries stand in signoff/pending.
   * - DR2
     - At 4 pF and 2 pF the core's noise at 85 C was estimated at 220 to 290 uVrms.
     - serious
     - C1 and C2 are 8 pF and 4 pF, G is about 35 uS.
     - noise and dynamic_range rows. The noise bench prints the core's share and the largest
       devices: at ff and 85 C the output noise is 170 uVrms, 94% from the core, led by G2's
       PMOS mirror (13% each device) and the four input devices of G1 and G2 (11% each).
   * - DR3
     - A weak-inversion cascode shifts Vds1 with the signal, which sets HD3. With Vds1 of
       0.07 V at ss and -40 C HD3 was estimated at -44 dBc.
     - serious
     - Vds1 is sized near 0.12 V at ss and -40 C.
     - hd3 row. The tran bench prints Vds1: 0.121 V at ss and -40 C, where HD3 is -41.1 dBc
       (met, with less margin than budgeted; the stretch row is missed there).
   * - DR4
     - Vds1 doubles from cold to hot, and the input device can leave triode at the 0.8 V trough
       at ss, 85 C and 1.7 V.
     - serious
     - Triode limit taken as binding hot; ss, 85 C and 1.7 V added to the crossings.
     - The tran bench prints VGS - VT - Vds1 at the trough for the four input devices at every
       corner (0.156 V at ss, 0.176 V at tt, 0.184 V at ff). ``make crossings`` ran ss, 85 C,
       1.7 V: margin 0.152 V, HD3 -42.2 dBc (section 3).
   * - DR5
     - A replica driven at vref and vref - dV sets the chord of g while the filter runs on its
       tangent at vcm.
     - serious
     - The replica is driven at vcm plus and minus dV/2.
     - The tran bench prints the replica's g beside the main element's G: 32.5 and 31.7 uS at
       ss, 33.5 and 34.2 uS at tt, 34.9 and 36.3 uS at ff. The -2.4% to +4.0% difference is
       part of the open cutoff spread.
   * - DR6
     - The replica's small difference current makes its mismatch large in G.
     - serious
     - dV is 0.2 V at code 16 and the replica devices are sized for matching.
     - cutoff_untrimmed_mismatch, ten seeds: 0.881 to 1.078 MHz, met.
   * - DR7
     - The untrimmed budget left out each corner's own temperature and the MIM spread of small
       units.
     - serious
     - Budget reworked per corner: plus or minus 2.6% besides the MIM.
     - cutoff_untrimmed at ss and ff: 0.783 MHz and 1.18 MHz, missed. G moves about plus or
       minus 7% over the corners against the 2.6% budget; pending.
   * - DR8
     - An absolute -3 dB crossing reads low when the passband is below 0 dB.
     - serious
     - Every cutoff is taken 3 dB below the same run's 10 kHz gain, interpolated.
     - tests/test_measure.py and tests/test_post.py: a Butterworth with -0.6 dB of passband
       loss reads 1 MHz within 0.1%.
   * - DR9
     - The loop gain grows by 2.3 at ss, -40 C and high resistors, and by 1.25 at code 31.
     - serious
     - Phase margin designed at the high-gain end, start-up at the slow end.
     - stability and stability_code_ends: at ss, -40 C, high resistors and code 31 the phase
       margin is 73.8 degrees. The loop gain follows dV here, so it is highest at code 0, and the
       least margin of every corner and code end is 62.6 degrees (ss, code 0).
       startup_code_ends at ff, 85 C, low resistors and code 0: 0.045 us after the ramp; the
       slowest is 0.84 us (ss, code 0).
   * - DR10
     - Equal taps cannot give plus or minus 20% in steps of 1.5%.
     - minor
     - Geometric taps of 1.2% a code. The trim search fails on code 0 or 31, on a
       non-monotonic cutoff and on a missing measurement.
     - tests/test_measure.py (trim search cases) and tests/test_gen_divider.py.
   * - DR11
     - The OTAs' output conductance takes 0.15 to 0.22 dB of gain.
     - minor
     - Gain centred near -0.6 dB.
     - gain_10k: -0.25 dB (ff) to -0.86 dB (ss); gain_10k_mismatch: -0.35 to -0.72 dB.
   * - DR12
     - Gate and buffer capacitance raise Q when C1 and C2 are drawn as whole units.
     - minor
     - MIM values are the totals less the node capacitance.
     - Cutoff rows after extraction; the core is not drawn yet.

2 Second review
===============

The case below was found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - HD3 was budgeted at code 16 only. Where the untrimmed cutoff is low, the 27 C trim
       raises Vds1, and at ss, 85 C and 1.7 V the input device could leave triode at the
       trough while every row passes.
     - serious
     - The project's own row hd3_trimmed runs the trim search at 27 C and 1.8 V and then the
       tran bench at the trimmed code, at -40 C and 85 C on every corner, and prints the
       triode margin there.
     - hd3_trimmed: met at tt and ff (-47.1 dBc and 0.206 V of margin at ff, 85 C). At ss the
       search ends on code 31, so no figure is made; pending with the cutoff spread. The case
       at ss, -40 C with low MIM is not a sign-off corner and is left for the crossings.
