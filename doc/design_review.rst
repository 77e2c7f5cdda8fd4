=====================
ECHTRA design review
=====================

The plan was reviewed before design work, again by reading the plan and the specification, then
after the first cut, before the corner and layout work, when the tuning loop was redesigned, after
the landed design, and before the bias, reference and trim work. Each finding is listed below
with its failing case, severity, the fix or the reason for none, and the test or run that covers
it. Rows, benches and runs are named as in signoff/echtra.toml and the Makefile. Sections 1 and 2
give figures of the first cut (schematic). Sections 3 to 5 give figures of the design of their
time, each naming its run. Sections 6 to 8 give figures of the design of their time, and
sections 9 and 10 those of the present design.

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


3 Review of the first cut
=========================

The landed first cut was reviewed by reading it, by a clean-clone CI run and by runs outside CI.
Its findings are listed below with the present design's answer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR1
     - G moved -7.3% at ss and +6.0% at ff from tt, so the untrimmed cutoff read 0.783 and
       1.18 MHz and the trim search ran out at ss.
     - serious
     - Double-cascoded element, replica built from the filter's element, cascoded Iref' mirror
       at matched drain voltages, X held at the replica mirror's diode node
       (doc/tuning.rst).
     - cutoff_untrimmed at every corner (README, section 2); ``make probe`` prints replica g,
       Iref' and each OTA's G at each corner and supply.
   * - FR2
     - The trimmed cutoff moved 2.6% per 0.1 V of supply.
     - serious
     - The upper cascode takes the mirror node's supply swing off Vds1.
     - cutoff_over_temperature; ``make probe`` sweeps vdd over 1.7, 1.8 and 1.9 V at each
       corner.
   * - FR3
     - 60 seeds at tt gave a cutoff sigma of 6.0% and a gain sigma of 0.20 dB, and 9 of 20 ss
       seeds read a gain below -1 dB.
     - serious
     - Replica doubled and sized for matching, Iref' units of 4/8, dV of 0.254 V with
       Iref' = 2*iref, G1's mirror 40/2, input devices 4/4. The record gives 2.5% and 0.13 dB at
       tt, and 3 sigma of the gain at ss still leaves the row (doc/failures.rst, 4.3).
     - the mismatch record (``make mismatch``, doc/mismatch.rst).
   * - FR4
     - HD3 reached -40 dBc at 427 mVpp at ss, 0.6 dB of amplitude above the specified input.
     - serious
     - G rose from 33.5 to 40 uS with the cutoff held by C, which raises Vds1 at ss and -40 C
       from 0.10 to about 0.13 V.
     - hd3, hd3_trimmed and the crossings (doc/crossings.rst).
   * - FR5
     - Q was 0.745 at tt and 0.770 at ff.
     - minor
     - C1:C2 of 17:7 plus a 3.3% trim unit on C2, set after extraction. Q moves 5.2% over
       the corners against the row's 5.6% (doc/failures.rst, 4.1).
     - the own row q (0.69 to 0.73 at every corner).
   * - FR6
     - No run showed that the tran figures had converged.
     - minor
     - The convergence run compares each transient bench four ways.
     - ``make convergence`` (doc/convergence.rst).
   * - FR7
     - With vref and iref 20 us after vdd, the function bench stopped at ss with 'timestep too
       small'.
     - minor
     - A start-up bench with late references, integrated with gear.
     - the own row startup_late at every corner.

4 Review of the plan for the corner and layout work
===================================================

The plan of the corner and layout work was reviewed before it was filed. Its findings are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RP1
     - A G target alone lets Q's drift fail the untrimmed row.
     - serious
     - Targets set on the cutoff itself, and Q held by the capacitor ratio.
     - cutoff_untrimmed and q at every corner.
   * - RP2
     - At a 3% sigma, the corners plus 3 sigma span a ratio of 1.60, more than 30 steps of 1.5%
       reach.
     - serious
     - Steps of 1.6%, so codes 1 to 30 span 1.585. The record's sigma of 5.1% at ss leaves
       2.1 sigma of reach below the ss mean (doc/failures.rst, 4.2).
     - the trim range against the mismatch record (doc/mismatch.rst, section 1).
   * - RP3
     - Core device probes would void every tran row once the core is extracted.
     - serious
     - Every device probe moved to the probe bench, which no row reads and which ran with
       --schematic. The tran bench keeps node probes and one probe device of its own. The probe
       bench now reads the tuning block alone, and each OTA's G comes from the model bench's
       block runs, so both work on the extracted core.
     - the sign-off run of signoff/echtra.toml on the extracted core.
   * - RP4
     - Two gear runs agree whether or not trapezoidal ringing is numerical.
     - serious
     - Gear at the bench's step and at 0.5 ns, trapezoidal at 0.5 ns with reltol 1e-5, and a
       response check to 1 GHz for damped modes.
     - ``make convergence`` (doc/convergence.rst).
   * - RP5
     - 1% of vb is about 6.7% of G at ss, so a vb settling row passes while the filter is off
       frequency.
     - serious
     - Own rows time the replica's Vds1 to 1%.
     - startup_vds1 and startup_late at every corner.
   * - RP6
     - Q read at vout carries the buffer's pole.
     - minor
     - Q is read at vo.
     - the q row.
   * - RP8
     - benches/loop.sp carried its own copies of the wire loads.
     - minor
     - The wire loads are one subcircuit (echtra_wires in ip/echtra.spice) that both the top
       level and the loop bench place.
     - the loop bench after extraction.
   * - RP7
     - A model without the mirror pole misses about 2.6 degrees of excess phase, about 3% of
       cutoff.
     - minor
     - The model has the mirror's node conductance and capacitance, and also a pole at each
       element's cascode, which the first model lacked (doc/failures.rst, 3.2).
     - model_agreement at every corner (0.28%, 0.00% and 0.57% at tt, ss and ff).

5 Review of the revised tuning plan
===================================

The revised plan (doc/tuning.rst, in its first form) was given to one fresh reviewer with the
specification and the locked limits only. The reviewer worked by hand calculation and
single-device queries of the kit, before any simulation of the revised circuit. The findings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR1
     - vbc at 1.0 V left M2 only 0.07 V above saturation at ss, 85 C and code 0.
     - minor
     - vbc is the 1.1 V tap (11/12 of vref) of a divider of twelve 25 kOhm units.
     - hd3_trimmed at 85 C and the triode margin that the tran bench prints.
   * - TR2
     - The Iref' mirror's lower devices sat in triode at ss and -40 C for units narrower than
       W/L of 1.
     - serious
     - vbc at 1.1 V and units of 4/8 (0.31 V across a lower device against a vdsat of 0.17 V at
       ss).
     - cutoff_untrimmed at ss; the probe bench's Iref' (20.000 uA at ss).
   * - TR3
     - The Miller capacitor was to be sized at the wrong trim code, because the loop gain is
       highest at code 31.
     - serious
     - Sized by simulation at both code ends. The measured loop crosses over highest at code 0
       here (0.83 MHz at ss), so the hand estimate's direction did not hold.
     - stability and stability_code_ends.
   * - TR4
     - The replica mirror adds a pole and a right-half-plane doublet near 4 to 13 MHz.
     - minor
     - The crossover is held at 0.38 to 0.83 MHz.
     - stability and stability_code_ends.
   * - TR5
     - The mismatch budget used matching constants below the kit's (10.89 mV*um for
       pfet_01v8_lvt, 5.456 mV*um for nfet_01v8_lvt), and put the total near 2.5%.
     - minor
     - Budget redone from the kit's constants and measured: replica mirror two 120/6 a side,
       G1's mirror 40/2.
     - the mismatch record.
   * - TR6
     - The code-0 function run at ff rejects the 4 MHz tone by only about 17.7 dB.
     - minor
     - No fix. The code-end rows judge start-up (settle_us) only, and the function row runs at
       code 16.
     - startup_code_ends.

6 Review of the landed design
=============================

The landed design was reviewed by reading its netlists, by operating points of the whole IP at
vin of 0.8, 1.0 and 1.2 V DC at each corner, by a run with vref missing, and by runs outside CI.
The findings on bias, references and trim are listed below with the present design's figures.
The findings on the layout and the model are taken up with those parts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - The op-amp's tail was in triode at every corner: Vds 0.116 V against a vdsat of 0.211 V at
       tt and 0.033 V against 0.168 V at ss, so its current moved 22% per 0.1 V of supply.
     - serious
     - Input pair in moderate inversion (2 x 10/8 a side at 1.25 uA) and the tail a low-vdsat unit
       from vbl. The tail keeps at least 50 mV at every condition and at codes 0 and 63.
     - make margins (doc/margins.rst); stability_code_ends: 52.8 degrees at ss and code 0 (loop
       bench, schematic).
   * - CR2
     - One vcp biased three mirror densities; G2's lower mirror devices were 48 mV (tt) and 93 mV
       (ff) out of saturation at vin = 1.2 V DC.
     - serious
     - Every cascode at 0.25 uA a square and every lower device near 1 uA a square. vcp follows the
       threshold as 0.40 of a diode's VSG. Every device stays saturated; at ff and 85 C with vin at
       0.8 or 1.2 V DC the lower devices and diode-side cascodes keep 3 to 7 mV, listed with the
       reason.
     - make margins (doc/margins.rst, schematic, seven conditions); doc/failures.rst 4.4.
   * - CR3
     - Triode margin 0.113 V at code 16 and 0.058 V at code 30 at ss, 85 C, 1.7 V and the input
       trough.
     - serious
     - See RV1. At code 32 the margin is 112 mV at ss, 85 C, 1.7 V and 0.8 V in (M1 at W/L 1.1,
       doc/failures.rst 4.6).
     - make margins, section 3; hd3_high_code.
   * - CR4
     - With vref at 0 V and iref present the iref pin rose to vdd and the IP drew 1.2 mA.
     - serious
     - iref feeds a self-cascoded diode that needs no other bias, and every bias comes from it. A
       vref detector holds vb at vss until vref is present; see RV4.
     - vref_missing, iref_missing and vref_late rows (refs bench): 0.30 to 0.37, 0.019 to 0.020 and
       0.30 to 0.37 of the normal current.
   * - CR5
     - Three sizing comments disagreed with their devices, and the 13 kOhm buffer load set the gain
       by a resistor's absolute value and swung the follower's current about 25%.
     - minor
     - Comments corrected. The load is gone: the follower runs on a 40 uA sink, and the gain is set
       by G1's mirror ratio (k = 0.97).
     - gain_10k (-0.50 to -0.61 dB extracted); the margin bench's follower_swing_pct (2.7 to 3.6%
       at the crossings).
   * - HO1
     - The cutoff moved 11% (tt) and 14% (ss) per 100 mV of input common mode.
     - serious
     - vcmo pin added. The sensitivity is -10.8% (tt) and -13.0% (ss); three attempts to lower it
       are recorded in doc/failures.rst 4.8. A replica centred on the input's own level would
       remove it and needs a change of the architecture.
     - make cmwindow (doc/common_mode.rst).
   * - HO2
     - Under mismatch 7 of 20 ss samples read below 0.85 MHz and 13 of 20 ff samples above 1.15
       MHz; the trim reached 2.1 sigma below the ss mean.
     - serious
     - Six-bit trim, code 32 untrimmed. The cutoff sigma is 3.68% at ss; a part 3 sigma below the
       ss mean needs code 48 of 63.
     - cutoff_trimmed_mismatch (ten samples at ss and ff); make mismatch.

7 Review of the revised plan for bias, references and trim
==========================================================

One fresh reviewer tried to break the revised plan by reading, before it was filed. The
findings are listed below with the present design's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - A 0.1 V triode margin at the code that a 3-sigma ss part needs would take M1 1.31 times
       wider and cost 2.4 to 4.8 dB of HD3 at ss and -40 C.
     - serious
     - The 0.1 V is held at code 32 only. At code 48, the code that a 3-sigma ss part needs, HD3 at
       85 C reads -51.7 dBc at ss.
     - hd3_high_code (tran bench at code 48 and 85 C); make margins.
   * - RV2
     - In power-down vo kept 1.0 V on C2 while vout was pulled to vss, so the follower would draw
       milliamps.
     - serious
     - pd, through the tuning block's hold, pulls v1 and vo to vss in each OTA, and vout to vss
       in the buffer.
     - pd_current_typical and pd_current: 0.07 to 0.15 uA (pd bench).
   * - RV3
     - A wake-up row on the replica's Vds1 would fail once the tuning block is extracted.
     - serious
     - Wake-up is read on vb and vo, nets between blocks.
     - wake_up and wake_up_vo: 6.6 to 7.7 us.
   * - RV4
     - With vref missing the op-amp drives vb to the rail and the core's current about doubles.
     - serious
     - hold (vref or iref missing, or pd) clamps vb to vss and sets the op-amp's first stage
       output to a diode at the output stage's working density; vb sits at 72 to 86 mV. hold
       also pulls v1, vo and vout to vss, which were left to drift up on leakage
       (doc/failures.rst 4.9).
     - vref_missing and vref_late rows.
   * - RV5
     - The gain sigma at ss was 0.20 dB and one sample read -1.03 dB.
     - serious
     - M2 twice its area, G1's mirror 1.44 times, a four-element replica. The gain sigma is 0.177
       dB at ss; the 0.15 dB aim is missed, for the reason in doc/failures.rst 4.7.
     - make mismatch.
   * - RV6
     - The buffer's leaf schematic held an ideal capacitor for the p-well junction, which LVS
       fails.
     - serious
     - The capacitance (66 fF) stands as CPWDN in echtra_wires in ip/echtra.spice, beside the wire
       loads.
     - The buffer's schematic holds kit devices only; the check against its extraction comes with
       the buffer's drawing.

8 Review of the circuit plan for bias, references and trim
==========================================================

Before any simulation, the circuit plan was given to one fresh reviewer with the specification
only. The reviewer worked by hand calculation and single-device and single-element runs of the
kit, and did not simulate the circuit. Loop stability through X, the transient rows and the
layout were not checked. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB1
     - The detector pull-up, a pfet_01v8 0.42/40, has no model, and a 0.42/16 draws 0.68 uA at tt;
       two of them would draw 1.37 uA in power-down.
     - serious
     - Each pull-up is two 0.42/16 in series under a pfet_01v8 switch that pd opens.
     - pd_current_typical: 0.072 uA at tt.
   * - RB2
     - The planned untrimmed spread (0.864 to 1.154 MHz) ended above 1.15 MHz at ff.
     - serious
     - dV at code 32 set from the extracted corners, 0.2309 V: 0.861 to 1.137 MHz.
     - cutoff_untrimmed at ss and ff.
   * - RB3
     - With vbc = vb + 5 uA x 30 kOhm, M2 kept only 1 to 41 mV over vdsat, and left saturation at
       ff and 85 C.
     - minor
     - 5 uA x 56 kOhm.
     - make margins: M2 keeps at least 50 mV at every condition.
   * - RB4
     - Wake-up at ss would take 7 to 10 us, because hold leaves o1 at vdd and the tail must slew 15
       pC through the Miller capacitor.
     - serious
     - hold sets o1 to pbias, a diode at the output stage's density. That holds while iref is
       present; in power-down pbias is off too, so wake-up still slews from near vdd
       (doc/failures.rst 5.5).
     - wake_up and wake_up_vo: 6.6 to 7.7 us.
   * - RB5
     - The gain budget left out the lower level on vo: with k = 0.96 the nominal gain was -0.66 dB.
     - minor
     - k = 0.97.
     - gain_10k: -0.50 to -0.61 dB (extracted).
   * - RB6
     - A vref detector on the 5/6 tap released hold at vref of 0.64 to 0.80 V, before the replica
       can carry Iref'.
     - minor
     - The detector sits on the 4/6 tap of the vcmo string.
     - vref_late row; late bench.

9 Review of the bias, references and modes work
===============================================

After the bias, reference and trim work had landed, a review read the netlists and the
waveforms of every mode change at tt, ss and ff, a power and noise breakdown by block, and runs
that the sign-off did not make. Its figures are from the schematic at code 32, on the design of
that time. R1 in the last column is the sign-off run named in the datasheet's section 11. The
findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - At every wake-up hold released, asserted again for 0.23 to 0.29 us and released again,
       because reconnecting the discharged nbias line pulled the iref pin from 0.8 to 0.11 V and
       the iref detector read it as missing.
     - serious
     - Every copy keeps its gates on iref in power-down and is cut between its two devices; the
       supply and vref comparators have hysteresis.
     - wake_hold: exactly one edge at tt, ss and ff (R1 of the datasheet).
   * - BR2
     - hold never asserted during a 1 us supply ramp. vb peaked 70% over its final value at ff,
       the supply current 1.73 times its final value, and vo overshot by 263 mV.
     - serious
     - hold is asserted from the start of the ramp, and a supply comparator keeps it until vdd
       passes 1.44 to 1.56 V and the tail's delay has run out.
     - ramp_fast_* and ramp_slow_* (1 us and 100 us ramps): vb at most 34.9 mV over final, supply
       peak at most 1.056 of final, two hold edges at every corner (R1).
   * - BR3
     - Wake-up took 6.6 to 6.9 us because the op-amp's preset floated in power-down, and the
       wake-up rows read vb and vo to 1%.
     - serious
     - The preset is a diode fed by a tenth of a unit that stays on in power-down. The rows read vb
       to 0.1% and vo and vout to 1 mV.
     - wake_vb, wake_vo and wake_vout: vb 5.70 to 6.09 us, vo 6.25 to 6.65 us, vout 5.17 to 5.99 us
       (R1).
   * - BR4
     - vout/vdd was -29.8 dB at 200 kHz and -23.1 dB at 1 MHz at tt, and vdd reached vb at +2.8 dB
       at 1 MHz through the op-amp's Miller capacitor.
     - serious
     - The op-amp's compensation current returns through a common-gate device into a node referred
       to vss, and the follower's drain sits under a bootstrapped cascode (doc/failures.rst 6.4 and
       6.5).
     - psrr_10k, psrr_200k, psrr_1m and psrr_10m: -52.2 to -47.5 dB at 10 kHz, -36.3 to -34.8 dB at
       200 kHz, -44.7 to -42.5 dB at 1 MHz, -36.3 to -35.0 dB at 10 MHz (R1); 200 kHz at ff is open,
       set by the vcmo buffer (doc/failures.rst 6.8).
   * - BR5
     - vcmo was a 38 to 45 kOhm tap, 1.2 V in power-down and 0 V with vref missing.
     - serious
     - vcmo is buffered by a unity-gain amplifier on the tap; its levels in each mode are in the
       datasheet.
     - vcmo_load_pos, vcmo_load_neg: at most 0.50 mV for 10 uA either way at every corner (R1).
   * - BR6
     - Power was 0.706 mW at tt, half of it the replica with its mirror and Iref'.
     - serious
     - Two elements a side in the replica, Iref' of seven units, a leaner op-amp and buffer.
     - power_budget: 0.517 mW at tt (R1); the mismatch record: cutoff sigma 2.69% at tt (make
       mismatch), over the 2.3% that this work had to keep, open in signoff/pending.
   * - BR7
     - Noise was 186.6 uVrms at tt and 85 C, 12% of its power from the buffer's sink bias.
     - serious
     - The sink's gates take vbl through an RC filter, and a source resistor cuts the sink's
       transconductance 2.5 times. The 170 uVrms budget is still missed (doc/failures.rst 6.7).
     - noise_budget: 183.0 uVrms at tt and 85 C (R1), open; make power-noise (doc/power_noise.rst).
   * - BR8
     - The op-amp's offset moves G by 0.64% a millivolt, not the 0.3% that the netlist said.
     - minor
     - Comment corrected; the offset's share of the cutoff's variance is in the mismatch record.
     - make mismatch (doc/mismatch.rst): offset sigma 1.25 mV at tt, 0.80% of the cutoff's sigma and
       8.8% of its variance.
   * - BR9
     - The margin bench took its threshold from a 4/4 probe and overstated the triode margin by
       16 mV; the margin against BSIM's vdsat was not recorded.
     - minor
     - The probe is one finger drawn as in the element, and both definitions are recorded.
     - make reach (doc/trim_reach.rst): at ss, 85 C, 1.7 V and the trough, 112 to 122 mV by VGS - VT
       - VDS and 70 to 78 mV by vdsat at code 32, and 48 to 56 mV and 6 to 13 mV at code 50, the
       code that a 3-sigma ss part needs.
   * - BR10
     - Records missing or wrong: the cutoff at codes 0 and 63, the trim's reach, the margin at
       code 48, Q below 0.69 in ss samples, the 50 mV saturation aim, machine paths in two files,
       a wall-clock limit on every ngspice run, the power-down rows' text, resistors missing from
       the noise contributors, and the follower's current swing quoted at half its size.
     - minor
     - Each corrected or recorded: doc/trim_reach.rst, doc/failures.rst 6.8 and 6.9, the rows'
       text, tools/kit.py without a time limit, benches/post.py and the margin bench.
     - make reach; the pytest suite (contributors with resistors).

10 Review of the revision after the bias, references and modes work
===================================================================

Before the revision was built, one fresh reviewer was given the specification and the revised
plan only, and worked the plan's budgets and cases by hand and by single-block runs. The findings
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RW1
     - The follower's drain alone passed vdd to vout at -36.7 dB, so no -35 dB row could hold with
       the vb path near -23 dB.
     - serious
     - The follower's drain sits under a cascode whose gate rides one diode above vout, and the
       deep n-well is tied to that drain. The drain path alone reads about -60 dB up to 1 MHz
       and -50 dB at 10 MHz at every corner (scratch bench of the buffer alone, schematic).
     - the psrr rows.
   * - RW2
     - Every bench drove vin's level from an ideal source, so the vcmo buffer's offset and noise
       reached no row.
     - serious
     - The benches take vin's level from vcmo through an ideal follower; an own row bounds vcmo
       less 5/6 of vref under mismatch.
     - vcmo_offset: 0.35 to 2.20 mV over ten samples at tt (R1); ac, noise, tran, trim, function, pd
       and the sequencing benches.
   * - RW3
     - A 1:1 bias for the buffer's sink would cost 30 uA, and a filtered gate would delay vout.
     - serious
     - A filtered gate, 1.1 us, with the rows on vout in start-up and wake-up.
     - power_budget; wake_vout and the ramp rows on vout.
   * - RW4
     - A stored preset would drift by leakage over a long power-down; a driven one costs current.
     - serious
     - The preset is driven, 0.26 uA from a tenth of a unit, counted in the power-down rows. The
       wake bench starts from the powered-down operating point and checks its convergence.
     - wake_hold, wake_vb; pd_current_typical: 0.283 uA at tt (R1).
   * - RW5
     - Two start-up rows read an inner node of the tuning block, which its extraction will rename.
     - serious
     - The rows read vb.
     - startup_late (late.vb_settle_us) and the ramp rows.
   * - RW6
     - A start-up row on vb at most 1.10 times its final value was loose against Vds1.
     - minor
     - vb at most 50 mV over its final value, with the loop released from its preset.
     - ramp_fast_vb_over and ramp_slow_vb_over.
   * - RW7
     - The vref detector read vref as present from 0.8 to 1.0 V, where the replica can leave
       triode at ss and 85 C.
     - minor
     - vref counts as present once 5/6 of it passes the supply string's half-vdd tap, that is
       above 0.6 vdd (1.02 to 1.14 V); the datasheet states vref's working range.
     - vref_late and vref_missing (refs bench).
   * - RW8
     - A 0.1% band on vb is the size of the default reltol, and the reader took the last sample as
       the final value.
     - minor
     - The benches that read the band run with reltol 1e-4 and take the final value from a window
       well after the deadline.
     - wake_vb and startup_late.
