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
right. X now returns to a separate 5/6 divider from vref (six 50 kOhm units, 4 uA), and the
op-amp compares X with that node. The loop then measured 73 degrees of phase margin at tt.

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

4 Open items
============

The items below are met rows with little margin, or targets of the design that are not met.
None of them is a row of the specification that fails.

4.1 Q and the untrimmed cutoff follow the MIM corner
----------------------------------------------------

Q at vo moves 5.2% over the corners after extraction (0.693 at ss, 0.729 at ff), against a window
of 5.6%, so the own row is met with 0.003 and 0.001 to spare. About three quarters of the
movement follows the MIM corner, because vo carries more fixed capacitance beside its MIM (two
input gates, the buffer and its wiring) than v1 does, and the rest follows temperature. Q's
movement adds to the MIM's in the untrimmed cutoff, which reads 0.854 MHz at ss and 1.147 MHz at
ff (extracted), 0.5% and 0.3% inside the row. Three attempts were made, each measured.

- G2 with two elements a side and C1 = C2, which balances the fixed capacitance better, cut the
  spread only from 4.6% to 3.8% on the schematic, so it was not taken.
- A 0.13 pF MIM between v1 and vo moved Q down evenly and left the spread as it was.
- Cutting vo's wiring from 198 fF to 61 fF in the drawing moved Q by 1% and its spread by about
  0.3%.

The same fixed share at both nodes would remove most of it. A gate capacitor of about 1 pF on v1
did so on the schematic (4.3% became 1.6%), but the specification makes the filter's capacitors
cap_mim_m3_1, so it was not kept.

4.2 Trim range at ss
--------------------

The mismatch record (doc/mismatch.rst, schematic) gives a cutoff sigma of 2.5% at tt, 2.0% at
ff and 5.1% at ss. Codes 1 to 30 reach an untrimmed cutoff from 0.777 to 1.307 MHz, which covers
3 sigma at ff but only 2.1 sigma below the mean at ss (0.870 MHz). A sixth bit, or the untrimmed
code moved to 13, would reach 3 sigma at ss.

4.3 Gain sigma
--------------

The same record gives a 10 kHz gain sigma of 0.127 dB at tt, against the 0.12 dB aim, and 0.204
dB at ss, where 3 sigma about the mean (-0.57 dB) reaches -1.18 and +0.04 dB. One of the 20 ss
samples reads -1.03 dB. The largest terms are the elements' own mismatch and G1's 40/2 mirror.
The gain row itself, with ten samples at tt, is met (-0.74 to -0.32 dB, extracted).

4.4 HD3 margin at the hot crossings
-----------------------------------

HD3 is -42.5 dBc at ss (extracted), -42.1 dBc at ss, 85 C and the trimmed code, and -42.4 dBc at
the crossing ff, 85 C and 1.7 V (schematic). Each meets the -40 dBc row, but not the aim of 3 dB
of margin.

4.5 Trim step above 1.6%
------------------------

The model records (doc/records.rst, section 4) give a cutoff step of 1.59% to 1.67% a code over
every corner and temperature, against the aim of at most 1.6%. The divider's step is 1.6% in
dV, and the cutoff's step is a little larger at most codes. Its cause was not isolated. Half a
step, the largest quantisation error of the trim, is 0.84% against the 3% of the trimmed row,
which every corner meets with its searched code (0.998 to 1.003 MHz, extracted).

