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

3 Open failures
===============

3.1 Q follows the MIM corner
----------------------------

Q at vo moves about 4.5% over the corners on the schematic and about 5% after extraction, against
a window of 5.6% (0.69 to 0.73). About three quarters of the movement follows the MIM corner,
because vo carries more fixed capacitance beside its MIM (two input gates, the buffer and its
wiring) than v1 does, and the rest follows temperature through the OTAs' excess phase. Giving G2
two elements a side with C1 = C2 cut the spread only from 4.6% to 3.8%, so it was not taken. The
row is met with C1:C2 at 17:7, with less than 0.01 of margin at each end.
