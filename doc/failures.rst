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

2 Open failures
===============

These stand in signoff/pending and are carried into the corner work.

2.1 Untrimmed cutoff spread
---------------------------

The untrimmed cutoff spans 0.783 MHz at ss to 1.18 MHz at ff (signoff run of the first cut),
a ratio of 1.51 against the 1.353 that the specification's 15% allows. The MIM corners give 1.283
of that. The rest comes from G, which moves about plus or minus 7% between the corners: the
replica's g (32.5 uS at ss, 33.5 uS at tt, 34.9 uS at ff) drifts with the Iref' mirror and the
op-amp offset, and the main G departs from the replica by -2.4% at ss and +4.0% at ff (tangent
against chord and the cascodes' different drain voltages). Because the trim range is plus or
minus 17 to 20%, the 27 C trim search ends on code 31 at ss, so the trimmed rows and the HD3 row
at the trimmed code give no figure there.

2.2 Supply and temperature sensitivity of the cutoff
----------------------------------------------------

With the code trimmed at 27 C and 1.8 V, the cutoff at tt reads 0.972 MHz at 1.7 V and
1.024 MHz at 1.9 V (27 C), and 0.937 MHz at -40 C and 1.7 V against the 0.94 MHz limit. ff
behaves alike (0.939 MHz at -40 C and 1.7 V). The supply moves the cutoff by about 2.6% for
0.1 V. The cause is not yet isolated. The vcp bias follows vdd through one diode and a resistor,
and the replica and main mirrors sit at different drain voltages.
