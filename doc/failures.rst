==================
ECHTRA design notes
==================

1 Failures met in the first cut
===============================

Each entry gives what failed, its cause and the fix. Figures are from the schematic.

1.1 OTA mirror in triode with pfet_01v8
---------------------------------------

The first OTA used pfet_01v8 for its wide-swing mirror. At tt its mirror gate sat at 0.58 V
(|VGS| 1.22 V for 21 uA), and with vcp at 0.6 V the lower mirror device had only 0.1 V across
it, so it was in triode. At ss, -40 C and 1.7 V the same node would fall to about 0.35 V and
squeeze the element cascode as well. The mirror is now pfet_01v8_lvt (|VGS| 0.66 V at tt), with
vcp near 0.85 V.

1.2 Op-amp load out of headroom with pfet_01v8
----------------------------------------------

The op-amp's first stage had a pfet_01v8 mirror load. At tt its diode node sat at 0.43 V, only
0.2 V above the tail, and at ss and 1.7 V the input pair would have been in triode. The load and
the second-stage device are now pfet_01v8_lvt, which puts the diode node at 1.03 V.

1.3 Bias diode left off the iref pin
------------------------------------

The tuning block first had a separate vbn port for the bias diode, and iref was connected to
nothing inside. Every current source was off and the filter's cutoff read 7 kHz. The iref pin is
now the diode's own node, and the buffer takes its sink bias from that net.

1.4 Tuning loop closed a positive loop through the trim divider
----------------------------------------------------------------

X first returned through Rx (20 kOhm) to the trim divider's vcm tap, whose source impedance is
about 330 kOhm. An error current at X then moved vp and vn unequally, so dV grew as X fell and
the replica's difference current grew with it. That path had a gain above one, and the loop gain
measured at 100 Hz came out at -5470 (positive feedback), although the operating point looked
right. X was then returned to a separate 5/6 divider from vref (six 50 kOhm units, 4 uA), and the
op-amp compared X with that node. The loop then measured 73 degrees of phase margin at tt. In
the corner work X moved to the replica mirror's diode node (2.4), and that divider now serves
only the common-mode output vcmo.

1.5 Whole-circuit DC sweep in the tran bench
--------------------------------------------

The first tran bench found the input devices' threshold by a DC sweep of a probe device. ngspice
solves the whole circuit at each sweep point, and the run took 7 minutes. The probe's threshold is
now read from its operating point (its vth), and the bench takes 10 seconds.

2 Failures met in the corner and layout work
============================================

Each entry gives what failed, its cause and the fix. Figures are from the schematic unless an
entry says extracted.

2.1 Untrimmed cutoff spread
---------------------------

The first cut's untrimmed cutoff spanned 0.783 MHz at ss to 1.18 MHz at ff, because G moved -7.3%
and +6.0% from tt on top of the MIM corners. The causes were Iref' through uncascoded mirrors
(plus or minus 2.3%), Vds1 following each element's drain through its cascode, and the replica's
difference current being a fraction of its standing current, which multiplied every mirror and
offset error by about 2.4. The element is now double-cascoded, the replica is built from the
filter's own element, Iref' comes through a cascoded mirror at matched drain voltages, and the
op-amp holds the replica mirror's two sides at one voltage (doc/tuning.rst). G now moves less than
0.5% between the corners.

2.2 Supply sensitivity of the cutoff
------------------------------------

With the code trimmed at 27 C and 1.8 V, the first cut's cutoff moved 2.6% per 0.1 V, and read
0.937 MHz at tt, -40 C and 1.7 V. The mirror's diode node, and with it the element under it,
followed vdd, and the replica amplified the difference. With the upper cascodes in place, G moves
at most 1.2% over 1.7 to 1.9 V at any corner.

2.3 Tuning loop oscillated after the rework
-------------------------------------------

The first simulation of the revised loop oscillated with no input: vb swung from 0.21 to 1.33 V,
and the loop bench measured a crossover of 17 MHz with no phase margin. The doubled replica and
the larger Rx had raised the loop gain about five times, and four times more cascode gate area on
vb had brought the op-amp's output pole down to about 2.4 MHz. The op-amp's input pair became
2/16 (gm/ID about 4), its Miller capacitor about 10 pF, and its output stage four times stronger.
The loop now crosses over at 0.38 to 0.83 MHz with at least 54 degrees at codes 0, 16 and 31.

2.4 Replica mirror ratio error at ff
------------------------------------

At ff and 1.9 V the replica's G read 1.8% low against Iref'/(2*dV). X sat at vcm (1.0 V) while the
mirror's diode node sat at 1.35 V, and the PMOS cascodes passed about 10 mV of that to the lower
devices, which were only 0.02 V out of triode. The resulting ratio error of 0.4% was multiplied by
the replica's standing current. The op-amp now compares X with the diode node, and Rx returns X
there, so both sides see the same drain voltage and the ratio error is below 0.001%.

2.5 Op-amp systematic offset
----------------------------

With the loop referred to the diode node, G still rose 7.7% from ss to ff. The op-amp's output
stage ran at twice the load's current density, so o1 sat away from d1 and the input pair was
unbalanced by up to 31 mV at ff. The output stage is now four 8/8 units, each at the load's
density, and the offset is 0.6 to 1.8 mV at the three corners.

2.6 Extracted cutoff below the schematic
----------------------------------------

The first extraction of the drawn core read the cutoff 7.6% below the schematic. The drawing had
split each 4 um input device into four 1 um fingers, while the replica in the tuning block was
one 4 um device, so the narrow-width effect moved the filter's elements away from the replica.
Both now use one element subcircuit (ip/echtra_element.spice) with the drawing's fingers, and the
extracted cutoff is within 1.5% of the schematic.

2.7 Q raised by large mirrors
-----------------------------

The first sizing for matching made every OTA mirror 80/4. Their pole near 8 MHz raised Q from 0.71
to 0.86 and made it move 6% over the corners. Only G1's mirror sets the 10 kHz gain, and it sits
outside the filter's loop, so G1's mirror is 40/2 and G2's 20/1.

2.8 Bias copies of a different width
------------------------------------

The bias copies of iref were drawn as single 12/8 devices against reference units of 4/8. The
kit's models put the two widths in different bins, so each 10 uA copy carried about 16 uA. Every
copy is now made of the reference's own 4/8 unit.

2.9 Cutoff sigma of the first revised sizing
--------------------------------------------

Thirty seeds at tt gave a cutoff sigma of 3.85% with the first revised sizing. The Iref' units
(3/2, about 2.4% each), G2's 20/1 mirror and the input devices (3/3) were the largest terms. The
Iref' units became 4/8, dV at code 16 grew from 0.20 to 0.25 V with Iref' = 2*iref (which cuts the
replica's multiplication from 3 to about 2), and the input devices went back to 4/4. The same
record then gave 1.9%.

2.10 Buffer junction stepped the output
---------------------------------------

The first convergence run read HD3 at tt as -47.4 dBc at the bench's 5 ns step and -37.2 dBc at
0.5 ns, with gear and trapezoidal agreeing at the fine step. The core's nodes agreed at both
steps, and the output alone stepped by about 15 mV at each zero crossing. The buffer by itself
did the same, and only with the kit's pw2dn diode for the follower's p-well to deep n-well
junction in place. The step grows with the diode's area, so it is the model's and not the
circuit's. The junction is now its capacitance at 1.3 V of reverse bias (66 fF), like the
wire loads, and the convergence record is taken with it (doc/convergence.rst).

2.11 Inner core nodes in an extracted run
-----------------------------------------

Once the core had its layout key, every tran row failed with 'no such vector', because the tran
bench read Vds1 at v(xdut.xcore.xg1.xep.s) and the flat extraction names that net
xdut.xcore.xg1_xep_s. The triode margin moved to the margin bench, which runs with --schematic
and which no row reads. The rows keep only top-level nets of the core and nets of the tuning
block, which stays schematic.

2.12 Gain at 10 kHz above 0 dB at ff
------------------------------------

With the junction diode gone, the extracted gain at ff read +0.05 dB and one mismatch sample at
tt +0.15 dB, so gain_10k failed. Two things added up. The buffer lost only 0.13 dB, and G1's
mirror gained 1.1% at ff, because its diode-side cascode was in triode. At ff and 85 C the
pfet_01v8_lvt threshold is 0.23 V, so the lower devices' VSG of 0.52 V leaves little room for both
a saturated lower device and a saturated cascode. G1's cascodes are now 80/1, near weak
inversion, vcp comes from a diode at five times the mirrors' density, and the mirror's ratio
moves at most 0.3%. A 13 kOhm res_high_po load on the buffer centres the gain near -0.5 dB.

3 Failures met in the model work
================================

Each entry gives what failed, its cause and the fix. The figures come from development runs of
tools/ota_model.py on the extracted core of the corner and layout work's sign-off run, with the
tuning block and buffer as schematic, at code 16.

3.1 False operating point of the model filter
---------------------------------------------

The first model took each element as a fifth-order polynomial fitted over plus or minus 0.45 V.
The polynomial turned over outside that span, and the model filter found a second operating
point with vo at 0.24 V, where its 10 kHz gain read -59.6 dB. The element now goes on in a
straight line beyond the fitted span, with the slope at its end, so the current rises with the
gate everywhere and the filter has one operating point.

3.2 Model cutoff 2% low
-----------------------

The first model held only the mirror's pole, read as the inp path's phase beyond the inn
path's. The inn path itself lags 0.68 degrees at 1 MHz, through the element's cascode nodes, and
the model left that out on both paths. Its Q read 0.689 against the transistors' 0.708 at tt, and
its cutoff 1.96% low, at the edge of the 2% row. Each element now passes through a pole at its
cascode, taken from the inn path's lag, and the mirror adds its own on the inp path. The cutoff
then agreed within 0.28%, 0.00% and 0.57% at tt, ss and ff.

3.3 Model HD3 4 to 6 dB below the transistors
---------------------------------------------

With fifth-order elements the model read HD3 of -51.8 dBc at tt against the transistors' -46.0,
and ninth-order elements gave -50.1. The tuning loop's ripple was ruled out first: with vb, vbc
and vcp held by ideal sources in a copy of the transistor deck, HD3 moved by 0.05 dB. A DC grid
of G2 with inn tied to out then showed a product of the output's level and each input's current,
up to 350 nA at 0.3 V either way, which sweeps with the output held at its operating point
cannot see. G2's output is its own inn, so the product acts like a second-order term. Each
input is now also swept over a grid of gate and output levels, plus or minus 0.4 V each, and the
model scales each input's current by the output's level (lamp and lamn) and bends its output
conductance (ko2 and ko3). The model's HD3 then reads -46.6, -41.9 and -49.8 dBc at tt, ss and
ff against the transistors' -46.0, -42.5 and -48.3 dBc (`make records`, doc/records.rst,
section 2).

3.4 Block sweeps stalled when hot
---------------------------------

The first records run took about three minutes a trim code at 85 C, against 15 seconds at 27 C.
The block deck held five copies of the OTA, and its DC sweeps solved the three idle AC copies at
every point too. Hot, every point of the sweep then fell back to gmin stepping, and a sweep of
819 points took a minute. Each input's sweeps now run in a deck with one copy of the block, on
a grid of 153 points, and the terms of both OTAs at ss and 85 C take 14 seconds. The run was
stopped and made again.

3.5 Probe bench on the extracted core
-------------------------------------

The probe bench summed the core's device currents and read its inner nodes by their schematic
names. Once the core had its layout key, the extracted netlist renumbered those devices, so the
bench ran only with --schematic. It now probes the tuning block alone, which stays schematic,
and ``make probe`` takes each OTA's G from the model bench's block runs at the loop's own bias,
which work on the extracted core. The margin bench still reads the core's inner nodes and runs
with --schematic.

4 Failures met in the bias, reference and trim work
===================================================

Each entry gives what failed, its cause and the fix. Figures are from the schematic at code 32
unless an entry says extracted, from development runs of the benches named.

4.1 Low-side bias line with no source
-------------------------------------

The first cut of the low-vdsat bias line vbl hung four self-cascoded copies of iref, which sink
current, on four NMOS diodes, which sink current too. vbl sat at 0 V, so the op-amp's tail was
off and vb rose to the rail. vbl is now fed by two PMOS copies of pbias.

4.2 Tuning loop unstable after the op-amp was moved into moderate inversion
--------------------------------------------------------------------------

The new input pair (1.25 uA a side, about 30 uS) crossed the loop over at 1.1 MHz at tt with
17 degrees of margin, and below 0 degrees at code 0 (loop bench). Rx went from 60 kOhm to
20 kOhm, and later to 9 kOhm when the replica went to four elements a side and doubled its gain.
The pair went from 10/4 to 10/8 to bring its gm back near 22 uS. The loop now keeps 52.8 degrees
at ss and code 0, its worst case. The op-amp's offset then costs 0.3% of G a millivolt in place
of 0.1%, so the pair and load were made larger (about 0.8 mV).

4.3 Op-amp output stage with little gain
----------------------------------------

With its sink made of 2/1 units from vbl, the output stage's gain was 34 and the loop gain at
100 Hz 37 dB, against 75 dB before. The sink is now twelve self-cascoded units from nbias. The
loop gain at 100 Hz stayed near 37 dB, because it is set by the replica's small differential
response at X, not by the op-amp, whose gain is 86 dB. That gain, not the loop's, sets the static
error at X (about 2 nA).

4.4 Cascode bias that followed the wrong corner
-----------------------------------------------

The landed vcp (a 2/1 diode less 10 uA through 5 kOhm) set the lower mirror devices' VSD to
0.295 V at ss, 0.33 V at tt and 0.354 V at ff. The room that they need runs the other way,
because the pfet_01v8_lvt threshold falls from 0.67 V (ss) to 0.25 V (ff), and at ff and vin
0.8 V the diode-side cascodes of G1 and G2 fell 2 to 12 mV out of saturation. vcp now comes
from a divider across a diode at about four times the mirrors' density (0.40 of its VSG). Its
first form loaded the tap with the cascode replica's current, so the VSD followed the resistor
corner, and at ff, 85 C, 1.9 V with high resistors G2's diode-side cascode fell 21 mV out of
saturation. The replica is now fed from above by an equal copy, so the tap carries only the
divider's own current. At ff and 85 C, and vin at 0.8 or 1.2 V DC, the lower device and the
diode-side cascode still keep only 3 to 7 mV at the worst ends (doc/margins.rst lists them
with the reason).

4.5 Supply-current bench read each case with the previous case's settings
-------------------------------------------------------------------------

The first refs run gave the same current with vref missing as in normal operation, and the
vref-late case equal to the iref-missing one. alterparam takes effect at the next reset, and the
bench called reset before alterparam. The order is now alterparam, then reset.

4.6 Triode margin lost to a narrower input device
-------------------------------------------------

Taking M1 from 2 x 2/4 to 2 x 1.2/2.4, for Q (4.7), cut the triode margin at ss, 85 C, 1.7 V
and the 0.8 V input trough from 102 to 91 mV, below the 0.1 V aim, because the narrower device's
threshold is higher. M1 is now 2 x 1.32/2.4 (W/L 1.1). Vds1 falls about 9%, the margin reads
112 mV, and HD3 at ss moves from -47.6 to -47.0 dBc.

4.7 Mismatch against Q's spread
-------------------------------

The aims were a cutoff sigma of at most 3% at ss and 2% at tt, and a 10 kHz gain sigma of at
most 0.15 dB at ss. A sensitivity budget at ss (each device's cutoff sensitivity to its own
threshold, from the ac bench with delvto, times its Pelgrom sigma, from 100 fixed-seed samples
of the device alone) matched the fixed-seed records within 6 to 9%. It showed that G2's mirror,
not the element's cascode M2, is the largest term (2.1% a device at 20/1), and that every mirror
error is multiplied by the element's common-mode sensitivity: a ratio error moves the DC level
of the element under it, and its g follows that level by 13% per 100 mV at ss. G2's mirror sits
in the filter's loop, and its pole, M2's source node and M1's gate-drain zero add excess phase
that raises Q by about 0.1. Q then moves with the cutoff, so with the MIM corner, by 3% per 24%
of f0, and with temperature. Every gain in matching costs Q spread, and Q must stay within 0.69
to 0.73 at the three corners after extraction. Three attempts were made (40 fixed seeds at ss
and tt, ac bench, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes (G1 mirror, G2 mirror, M2, M1, replica)
     - Cutoff sigma ss / tt
     - Gain sigma ss
     - Q spread over tt, ss and ff
   * - 1
     - 56/2.8, 40/2, 4 x 22.5/2, 2 x 2/4, two a side
     - 3.00% / 2.14%
     - 0.131 dB
     - 0.046 (misses the 0.04 window)
   * - 2
     - 40/2, 28/1.4, 4 x 16/1.4, 2 x 2/4, two a side
     - 4.06% / 2.72%
     - 0.188 dB
     - 0.031
   * - 3
     - 48/2.4, 34/1.7, 4 x 16/1.4, 2 x 1.2/2.4, four a side, larger op-amp
     - 3.31% / 2.12%
     - 0.159 dB
     - 0.033

The design takes attempt 3 with M1 at 1.32/2.4 (4.6). The mismatch record (doc/mismatch.rst,
60 seeds at tt and 20 at ss and ff) gives 2.18% at tt, 3.68% at ss and 1.64% at ff, and a gain
sigma of 0.108 dB at tt and 0.177 dB at ss. The aims of 2% at tt, 3% at ss and 0.15 dB at ss are
missed by 9%, 23% and 18%. The trim covers them: a part 3 sigma below the ss mean needs code 48
of 63 (hd3_high_code), and the trim search with ten samples at ss and ff lands within 0.992 to
1.008 MHz (cutoff_trimmed_mismatch). A smaller common-mode sensitivity (4.8) would cut the mirror
terms at their root.

The cost on vb is its load. M2's gate takes 0.42 pF an element at tt (cgg at the operating point),
so vb and vbr carry 6.8 pF over the eight core and eight replica elements, against 2.5 pF in the
landed design. The op-amp's second pole falls with it, and the loop keeps 52.8 degrees at its
worst case (ss, code 0) against 52.7 before.

4.8 Cutoff against the input common mode
----------------------------------------

The cutoff moves -10.8% (tt) and -13.0% (ss) per 100 mV of input level (ac bench, levels 50 mV
either side of 1.0 V). On one element with vb fixed at ss and -40 C, about 6% of it is Vds1
falling as M2's VGS follows the element's current, 2 to 4% M1's mobility, and the rest the
loading of M2's source by M1's output conductance. Three attempts were made.

- M2 twice as wide, deeper in weak inversion: -10.2% and -12.4%. M2 is already near weak
  inversion at ss, where its VGS moves with n*UT*ln(I) whatever its width.
- A regulated cascode (an amplifier holding each element's Vds1) would remove the first and
  third parts. The twelve amplifiers would have to settle well beyond 100 MHz to add less excess
  phase than Q can take (4.7), which needs tens of microamperes each. It was not built.
- A replica centred on the input's own level: an ideal level shift of vp and vn by the input's
  offset from 1.0 V (a voltage source in a copy of the tuning block, not a circuit) brings the
  sensitivity to -0.03% (tt) and +0.15% (ss). A circuit for it needs the divider's taps to float
  on a buffered copy of the filter's output level, with dV set by a copy of vref/R through a
  matched string; vp at code 0 already sits 8 mV below vref, so the shift cannot come from the
  string's ends. This is a change of the architecture and was not built; it is the way to bring
  the sensitivity below 5% per 100 mV.

The vcmo pin gives the stage before the level that the replica uses, and doc/common_mode.rst
gives the window over which each row holds.

4.9 Outputs that drifted up while a reference was missing
---------------------------------------------------------

With vref missing, the supply current at ff read 150 uA over 80 to 100 us of the refs bench, but
127 uA over 10 to 20 us, and a 3 ms run showed it still rising: 189 uA at 200 us and 196 uA from
1 ms on. hold held vb at vss, so no element carried current, and nothing then held v1 and vo. The
OTAs' mirror outputs charged them on leakage at 85 C until vo reached 1.88 V and vout 1.42 V, and
the follower's sink, no longer in triode, drew current with them. The pull-downs of the core and
the buffer were driven by pd alone. They are now driven by the tuning block's hold, which is high
in power-down and while either reference is missing, so v1, vo and vout sit at vss in every mode
but operation. In operation hold and pd are both low, so the filter is the same circuit. The
current with vref missing is now 127 uA at ff from 15 us to 3 ms, and vb sits at 72 to 86 mV over
the corners, where the op-amp's output stage, held at its working bias, runs into the clamp
(development runs of the refs bench at tt, ss and ff, 300 us; ff, 3 ms).

5 Open items
============

The items below are met rows with little margin, or aims of the design that are not met. None of
them is a row of the specification that fails. Figures marked extracted are from the sign-off
netlist (extracted core, tuning block and buffer from their schematics).

5.1 Q and the untrimmed cutoff follow the MIM corner
----------------------------------------------------

Q at vo reads 0.694, 0.708 and 0.727 at ss, tt and ff (extracted), so the own row (0.69 to 0.73)
is met with 0.004 and 0.003 to spare. It moves with the cutoff, and so with the MIM corner,
because the OTAs' excess phase grows with frequency, and with temperature (4.7). The untrimmed
cutoff reads 0.861 and 1.137 MHz at ss and ff (extracted), 1.2% and 1.1% inside the row. Earlier
attempts to narrow Q's spread (G2 with two elements a side and C1 = C2, a 0.13 pF MIM between v1
and vo, less wiring on vo) moved it by 0.3 to 0.8%. A gate capacitor of about 1 pF on v1 cut it
most on the schematic, but the specification makes the filter's capacitors cap_mim_m3_1.

5.2 Mismatch aims
-----------------

The cutoff sigma is 3.68% at ss and 2.18% at tt, and the gain sigma 0.177 dB at ss
(doc/mismatch.rst), against aims of 3%, 2% and 0.15 dB (4.7). One of the 20 ss samples reads
-1.07 dB of gain, outside the 0 to -1 dB of the gain row, which is judged with ten samples at tt
(-0.77 to -0.33 dB in the record).

5.3 Input common-mode sensitivity
---------------------------------

The cutoff moves 11 to 13% per 100 mV of input level (4.8), so the untrimmed rows hold only
within a few millivolts of vcmo at the corners, where they have about 1% to spare
(doc/common_mode.rst).

5.4 Mirrors at ff and the input's DC extremes
---------------------------------------------

At ff and 85 C with vin held at 0.8 or 1.2 V DC, the lower mirror devices and the diode-side
cascodes keep 3 to 7 mV over their vdsat at the worst ends (4.4, doc/margins.rst), against the
50 mV aim. Every device stays saturated.

5.5 Wake-up and loop margin
---------------------------

Wake-up from power-down takes 6.6 to 7.7 us at the corners and up to 8.2 us at the crossing ss,
85 C, 1.7 V (doc/crossings.rst), against the 10 us row, most of it the Miller
capacitor's slew from the level that power-down leaves on it, because the tail's 2.5 uA charges
10 pF. The loop keeps 52.8 degrees at ss and code 0, its worst case, against 45.

5.6 Trim step above 1.6%
------------------------

The model records of the previous design (doc/records.rst, section 4) gave a cutoff step of 1.59%
to 1.67% a code, against the aim of at most 1.6%. The records were not made again for the
present design. Half a step, the largest quantisation error of the trim, is about 0.84% against
the 3% of the trimmed row, which every corner meets with its searched code.

5.7 Power-down bench at a 0.5 ns step
-------------------------------------

The convergence run (doc/convergence.rst, ``make convergence``) ran the power-down bench at a
0.5 ns step with gear and with trapezoidal integration. At ss and ff all four ways agree. At tt
both 0.5 ns runs stopped at the run's 30-minute limit, because the bench spans 160 us, so the tt
figures are compared only as the bench is written and with gear at the bench's own step, where
they agree exactly. In the run before the pull-downs moved to hold, all six 0.5 ns runs stopped
there; the limit is in seconds, so whether a run ends under it depends on the machine's load.
Every other transient figure agrees across all four ways at every corner.

6 Failures met in the sequencing, supply rejection and budget work
==================================================================

Each entry gives what failed, its cause and the fix. Figures are from the schematic at code 32,
from development runs of the benches named, unless an entry says otherwise. The sign-off's
figures of the final circuit are in the datasheet.

6.1 hold asserted twice at every wake-up
----------------------------------------

Power-down pulled nbias to vss. At wake-up the discharged line was reconnected to the iref pin,
which fell from 0.8 to 0.11 V, so the iref detector read the reference as missing and hold
asserted again for 0.23 to 0.29 us. Every copy now keeps its gates on iref in power-down and is
cut between its two devices, and the reference's own always-on switch matches their drop. The
supply and vref comparators got about 40 mV of hysteresis. hold makes exactly one transition at
every wake-up at tt, ss and ff (wake bench, wake_hold).

6.2 Loop released while the supply ramped
-----------------------------------------

The detectors resolved only at 1.41 to 1.55 V on a 1 us ramp, and hold never asserted, so vb rose
to 1.17 V at ff and the supply current peaked at 1.73 times its final value. hold's own pull-up
is now lvt, so it is asserted from the start of the ramp, and a comparator of half vdd against
the iref pin's diode keeps it until vdd passes 1.44 to 1.56 V, with about 1 us of delay after
that (startup and startup_slow benches).

6.3 Op-amp preset that did not hold
-----------------------------------

The preset of the op-amp's first stage was first left to float in power-down, and wake-up took
6.6 to 6.9 us. Driven from a tenth of a unit, it still did not hold, for two reasons found in
turn. The 0.42 um unit carried about a fifth of its share, because of its narrow-width
threshold, so pre sat 0.45 V above the output stage's working level. Once the op-amp had current
buffers (6.4), the buffer on o1 and the pair, whose inputs sit apart while hold is asserted,
pulled o1 and pre down to 0.23 V at ss, and the output stage then drove vb to 1.12 V on a 100 us
ramp (426 mV over its final value). With the buffers cut by holdb alone, a floating tail still
let the pair carry 0.23 uA from d1 into o1. holdb now cuts the tail, the o1 side's drains and
both buffers, and the preset is an eighth of a unit (1 um wide) into a stacked diode a little
denser than the output device. vb then wakes within 0.1% in 5.7 to 6.1 us, against 8.8 to 9.1 us
before the fix, and overshoots the 100 us ramp by at most 2.8 mV (wake and startup_slow benches,
tt, ss and ff).

6.4 vdd ripple on vb through the Miller capacitor
-------------------------------------------------

Above the loop's crossover the Miller capacitor tied the op-amp's PMOS output device's gate,
which followed vdd through the PMOS load, to vb, so vdd reached vb at +3.1 dB at 1 MHz and vout
at -22.8 dB. The compensation current now returns through a common-gate device into a node
referred to vss, with a 5 pF capacitor and a 50 kOhm zero from o1 to vdd to hold the inner loop.
vb's ripple at 1 MHz fell to -29 dB, and the vb path alone to -44.7 dB at 1 MHz and -38.4 to
-40.2 dB at 10 MHz (psrr bench with the buffer's drain on a clean supply). The op-amp draws
9.7 uA at tt against 27.7 uA before, and the loop keeps 49.8 degrees at ff and code 0, its worst
case (loop bench).

6.5 Follower drain and sink bias
--------------------------------

The follower's drain passed vdd to vout at gds/gm, -36.7 dB, and the sink's gates took vbl
unfiltered, so the four vbl diodes' noise reached vout multiplied by the mirror ratio (12% of
the output noise power). The follower's drain now sits under a cascode whose gate rides one
diode above vout, and the deep n-well is tied to that drain. The sink's gates take vbl through
270 kOhm and 4.1 pF, and a source resistor cuts the sink's transconductance 2.5 times. The drain
path alone reads -60 dB up to 1 MHz and -50 dB at 10 MHz (scratch bench of the buffer alone),
the buffer with its bias gives 3.0% of the output noise power, and it draws 34.6 uA at tt
against 39 uA.

6.6 Common-mode buffer noise and supply rejection
-------------------------------------------------

The first buffer of vcmo was a two-stage amplifier with a PMOS driver, a class-AB stack and a
15 pF Miller capacitor. It met the load and offset rows, but its own noise at vcmo was
79.1 uVrms (1 kHz to 10 MHz, 85 C), because above the loop's 0.3 MHz crossover the driver's and
the stack unit's noise reached vcmo unsuppressed, and it used about 16,000 um2 of MIM. Its
Miller capacitor also tied the driver's gate to vcmo, so the driver's VSG followed vdd and vcmo
followed vdd at -4 dB from 200 kHz to 1 MHz. Through vin that gave -4.7 dB at 200 kHz from vdd
to vout (psrr bench, tt). The buffer is now a single gain stage whose PMOS copies drive a
floating class-AB stack, with the dominant pole on the output gates' capacitors to vss. Its noise
at vcmo is 44.9 uVrms, 4.2% of the output noise power, with 7,782 um2 of MIM. Three forms were
tried for 25 uVrms (a nfet_01v8 mirror, a quieter degenerated mirror with more headroom, and
all the MIM on the integrating nodes): 45 to 58 uVrms, because what remains is set by the
capacitors, and no split of the area went below about 42 uVrms. A 200 kOhm string gave
43.0 uVrms at 0.5517 mW, over the power budget.

6.7 Noise budget out of reach
-----------------------------

The output noise at tt and 85 C is 183 uVrms against the 170 uVrms budget, and the dynamic range
57.8 dB against 58.5 dB (sign-off run R1). G1 and G2 make about 85% of the noise power, and G2's
lower mirror devices alone 26%: the mirror sits in the filter's loop, and its channel noise
reaches vo through G2's own feedback. With 8.9 and 3.7 pF set by the cutoff and the power budget,
the core's share can fall only with less noise per unit of G, and each way to that adds
capacitance inside the loop, where its phase raises Q. Three attempts were made, each at tt and
85 C on the noise bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Noise (uVrms)
     - Cost
   * - 1
     - G2's lower mirror devices 17/3.4 in place of 34/1.7, layout redrawn with them
     - 177.07 (schematic)
     - Q 0.733 / 0.713 / 0.768 at tt / ss / ff and the cutoff 1.159 MHz at ff (extracted core),
       both outside their rows
   * - 2
     - the element's M1 1.87/3.4 in place of 1.32/2.4, the same W/L at twice the area
     - 179.16 (schematic)
     - Q 0.734 at ff (schematic), outside the 0.73 row
   * - 3
     - the buffer's sink gate filtered and its sink degenerated (6.5), and the vcmo buffer's
       second cut (6.6)
     - 189.0 to 183 (schematic tune and buffer)
     - none; kept

The third attempt is the design. A regulated mirror, or more capacitance with more current,
would be needed for 170 uVrms, and the second is bounded by the power budget (0.549 mW at tt
against 0.55 mW).

6.8 Supply rejection at 200 kHz and ff
--------------------------------------

vout/vdd at 200 kHz is -36.0 and -36.3 dB at tt and ss but -34.8 dB at ff, against -35 dB (psrr
bench). Without the vcmo buffer (vin's level from an ideal 1.0 V source, a development run) the
same bench gives -47.2, -47.3 and -44.6 dB, so the buffer's path sets it: vcmo follows vdd at
-37.7 dB at 200 kHz and ff, above the buffer's 0.11 MHz crossover, through its NMOS follower's
drain. Three attempts were made at ff: the second cut as it came (-34.94 dB), 30 kOhm in each
follower's drain to limit the current at release (-34.77 dB), and the NMOS follower at 160/1 in
place of 80/0.5 for less gds (-33.93 dB, worse, because its larger gate-drain capacitance
couples the drain into cmh). A cascode on that drain needs a gate held about 1.5 V above vss,
which no clean node of the IP gives at 1.7 V, and a wider loop raises vcmo's noise. The row
stays open.

6.10 The 50 mV saturation aim at ff and the input's DC extremes
---------------------------------------------------------------

The aim is 50 mV of VDS over vdsat for every device that is meant to be saturated. At ff, 85 C
and 1.7 V, with vin held at 0.8 or 1.2 V DC, the OTAs' lower mirror devices and diode-side
cascodes keep 3 to 7 mV (doc/margins.rst). Every device stays saturated, and the aim holds at
vin 1.0 V. The pfet_01v8_lvt threshold near 0.25 V there bounds the sum of the two devices'
margins, while the element's current changes 2.1:1 from vin 0.8 to 1.2 V. Three forms of the
cascode bias vcp were tried (4.4), each from the margin record of its time.

.. list-table::
   :header-rows: 1

   * - Attempt
     - vcp from
     - Least margin of the mirrors
   * - 1
     - a 2/1 diode less 10 uA through 5 kOhm
     - 2 to 12 mV out of saturation at ff and vin 0.8 V, because the VSD followed the wrong corner
   * - 2
     - a divider across a diode at four times the mirrors' density, its tap loaded by the cascode
       replica
     - 21 mV out of saturation at ff, 85 C, 1.9 V with high resistors, because the VSD followed
       the resistor corner
   * - 3
     - the same divider, with the replica fed from above by an equal copy
     - 3 to 7 mV at ff, 85 C and the input's DC extremes

The third is the design. The aim is missed for these devices at those conditions only, and
doc/margins.rst lists them with the reason.

6.9 Cutoff sigma and Q in the mismatch record
---------------------------------------------

The mismatch record of the present circuits (doc/mismatch.rst, 60 seeds at tt and 20 at ss and
ff, schematic) gives a cutoff sigma of 2.69% at tt, 4.40% at ss and 1.94% at ff, against 2.18%,
3.68% and 1.64% before this work and the 2.3% at tt that the power work had to keep. Two changes
raised it. The replica went from four elements a side to two, which halved its current and
doubled its own share of the cutoff's variance, and the op-amp's offset sigma grew from about
0.5 to 1.25 mV, because its loads now also carry the current buffers' current. At 0.64% of G a
millivolt the offset is 0.80% of cutoff sigma at tt, 8.8% of the variance. The miss stands in
signoff/pending. Larger op-amp loads would take back most of the offset's share, and the
replica's share needs its four elements back, which costs 100 uA against the power budget. Q is
below 0.69 in 12 of the 20 ss samples (0.661 to 0.707, mean 0.689) and in one of the 60 tt
samples (0.685). The Q row is judged on the nominal part at each corner, where it reads 0.705,
0.691 and 0.724 (R1 of the datasheet), and ss has 0.001 to spare. Q moves with the cutoff, and so
with the MIM corner and mismatch (4.7). The buffer's bootstrapped follower took about 27 fF off vo,
which lowered Q by about 0.002, so on the schematic Q at ss reads 0.688 at 1.0 V
(doc/common_mode.rst), and the row holds at ss only on the extracted core.

6.11 Supply current at release through the vcmo buffer's followers
------------------------------------------------------------------

The second vcmo buffer presets its output gates while hold is asserted (cmh at vdd, cml at vss)
with the followers' drains open. At release both followers were fully on together until the
0.3 uA stack had moved their gates, and the supply current peaked at 2.1 to 2.9 times its final
value on the 1 us ramp and 1.34 to 1.42 times on the 100 us ramp (sign-off run before the fix).
Presetting the gates the other way, both followers off, removed the peak but left the buffer's
operating point unsettled (vcmo 31 mV off at tt) and wake-up at 11.6 to 28 us, so it was
dropped. Each follower's drain now goes through 30 kOhm, which holds their common current near
30 uA at release: the peak reads 1.045 to 1.056 on the 1 us ramp (R1 of the datasheet), and vcmo
moves at most 0.5 mV for 10 uA.
