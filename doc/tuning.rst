=====================================
ECHTRA transconductance and tuning
=====================================

1 Design
========

The filter's cutoff is w0 = sqrt(G1n*G2p/(C1*C2)), where G1n is G1's inverting element (under the
output) and G2p is G2's non-inverting element (under the PMOS mirror's diode). The tuning loop
sets the transconductance of a replica to Iref'/(4*dV), so the cutoff is absolute when three
things hold at every corner, supply and temperature. Iref' must be a fixed multiple of iref, dV a
fixed fraction of vref, and every filter element must have the replica's g. The design serves
each of them.

- Every element is double-cascoded, so Vds1 does not follow the element's drain voltage.
- The replica is built from the filter's own element, four in parallel on each side.
- Iref' comes through self-cascoded copies of the iref diode.
- The op-amp compares X with the replica mirror's diode node, so both sides of that mirror sit
  at the same drain voltage.
- The replica, the reference and the op-amp are sized for matching.

Every bias comes from iref alone. vref feeds only the trim divider and the common-mode output.

2 Element
=========

Each element (ip/echtra_element.spice) is a stack of three nfet_01v8_lvt devices. The OTAs and
the replica use the same subcircuit, drawn as the same fingers, so the replica sees the
narrow-width effects that the filter sees. The devices are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L, um)
     - Gate
     - Role
   * - M1
     - 2 x 1.32/2.4
     - input
     - triode, g = beta*Vds1
   * - M2
     - 4 x 16/1.4
     - vb (tuned)
     - holds Vds1 = vb - VGS2
   * - M3
     - 4 x 5/0.5
     - vbc = vb + 0.28 V
     - holds the drain of M2 at vbc - VGS3

M1's gate-drain capacitance in triode puts a right-half-plane zero at g/Cgd1 (Reed and Geiger,
section Frequency Response), and its lag raises Q, so M1's area is kept small. M2 is drawn at
twice the area that its bias needs, because its threshold mismatch over Vds1 is a share of the
element's g error. vbc tracks vb, a 5 uA copy of pbias across 56 kOhm, so M2's drain sits a fixed
step above Vds1 at every code and corner, and M3 keeps the rest of the room down to the 0.8 V
input trough.

3 OTAs
======

G1 and G2 each have two elements and a wide-swing cascoded pfet_01v8_lvt mirror. Every cascode of
the IP runs at 0.25 uA a square (80/1 at 20 uA) and every lower mirror device near 1 uA a square,
so one vcp holds them all. G1's mirror is 48/2.4, and its output device is 3% narrower
(k = 0.97), which sets the 10 kHz gain near -0.5 dB with the follower's own loss. G2's mirror is
34/1.7. It sits in the filter's loop, where its pole raises Q, and its ratio error moves v1's DC
level and with it G2p's g, so its size trades matching against Q's spread (doc/failures.rst 4.7).
Each OTA pulls its output to vss while the tuning block's hold is high: in power-down and while
a reference is missing.

C1:C2 is 17:7 units of 16 um (about 0.52 pF each) plus a 3.4 um trim unit on C2, rather than 2:1.
The OTAs' excess phase and the fixed capacitance at vo raise Q, and the trim sets Q after
extraction.

4 Replica and reference
=======================

The replica has two elements in parallel on each side and a mirror with two 120/6 lower devices
and two 80/1 cascodes a side, at the OTAs' densities. Its non-inverting side is driven at
vp = vcm + dV/2 and sits under the mirror's diode, and its inverting side is driven at
vn = vcm - dV/2 and sits under the output X. The replica therefore sources 2*g*dV into X.

iref feeds a self-cascoded diode, four units of a 4/8 nfet_01v8 under a 4/2, both gates on the
pin. It is a diode at every moment, with or without vref. Every copy is the same two-device unit
with its gates on iref, cut between its two devices in power-down. Iref' is seven units,
1.75*iref = 17.5 uA, and at balance g = Iref'/(2*dV) is about 38 uS at dV = 0.231 V. The exact tt
centre is set by dV at code 32, which the divider generator takes as DV_MID.

The op-amp compares the replica mirror's diode node rmir with X, and Rx (18 kOhm) returns X to
rmir. X therefore sits at rmir at every corner and supply, and the replica mirror's two sides see
the same drain voltage. The op-amp's offset over Rx returns into the diode node and counts twice,
so it moves G by about 0.64% a millivolt. The op-amp is a two-stage amplifier with indirect Miller
compensation. Its input pair, 2 x 10/8 nfet_01v8_lvt a side on a 1.1 uA tail, runs in moderate
inversion, so the tail keeps its margin with rmir at its lowest (ss, code 63). Its output stage is
one 10/8 pfet_01v8_lvt at 5 uA over four self-cascoded units. The 5 pF compensation capacitor from
vb returns its current through a common-gate device on iref into the first stage's output, so the
node that it sees is referred to vss and vb does not follow vdd above the loop's crossover, as it
did with a Miller capacitor onto the output device's gate (doc/failures.rst 6.4). The loop crosses
over at 0.20 to 0.43 MHz with at least 49.8 degrees of margin, and the op-amp draws 9.7 uA at tt.

5 Bias
======

The bias lines are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Line
     - Made by
     - Feeds
   * - nbias
     - the iref pin itself, which keeps its level in power-down
     - every self-cascoded copy, each cut between its two devices by pd
   * - pbias
     - two copies into an 8/8 pfet_01v8_lvt diode
     - vbc's current and vbl
   * - vbl
     - two pbias copies into four 2/1 nfet_01v8 diodes
     - the op-amp's tail and, through an RC filter, the buffer's sink, which sit low
   * - vbc
     - a pbias copy into 56 kOhm above vb
     - every element's upper cascode
   * - vcp
     - 0.40 of the VSG of a diode at four times the mirrors' density, less a cascode replica
     - every PMOS mirror cascode

vcp follows the pfet_01v8_lvt threshold from ss (0.67 V) to ff (0.25 V), which a fixed step does
not (doc/failures.rst 4.4). The cascode replica hangs from the divider's tap, and an equal current
from above feeds it, so the tap carries only the divider's current and holds its ratio at every
resistor corner.

6 Hold and power-down
=====================

hold is asserted from the start of a supply ramp, because its own pull-up is lvt and conducts
before the gate that releases it. Three detectors must agree before it is released: the supply
comparator (half vdd against the iref pin's diode, so vdd above 1.44 to 1.56 V, with about 1 us of
delay), the vref comparator (vcm above the supply string's half-vdd tap, so vref above 0.6 vdd,
1.02 to 1.14 V, where the replica stays in triode at every corner) and the iref detector (the pin
itself against a weak pull-up). Both comparators have about 40 mV of hysteresis, so hold makes
exactly one transition at every release. vref's working range is therefore from 0.6 vdd to the
1.2 V of the specification and a little above, and the cutoff follows iref/vref before trim.

hold clamps vb to vss and sets the op-amp's first-stage output to pre, a stacked diode a little
denser than the output stage's working point, fed by an eighth of a unit that stays on in
power-down. holdb cuts the op-amp's tail, the o1 side's drains and its current buffers meanwhile,
so pre holds o1 however long the power-down lasts, and at release vb starts to rise at once.
hold also drives the pull-downs of the core and the buffer, so v1, vo and vout sit at vss whenever
the loop is held, and it presets the vcmo buffer (section 9).

In power-down every copy is cut between its two devices while its gates stay on iref, so
reconnection moves no pin, and every PMOS mirror fed by the copies is off. pd opens the foot of
the trim divider, of the vcmo string and of the supply detector's string, and through hold pulls
v1, vo and vout to vss. The iref pin keeps its diode.

7 Trim
======

The taps are geometric at 1.6% a code over six bits, with code 32 untrimmed, so codes 0 to 63
span 1.016^63 = 2.72 in dV. dV is 0.384 V at code 0, which keeps vp 8 mV below vref, 0.231 V at
code 32 and 0.141 V at code 63.

8 Results
=========

The figures below are from the probe bench on the sign-off netlist (extracted core, tuning block
schematic), each corner at its own supply and temperature, code 32
(``signoff sim signoff/echtra.toml probe`` on the circuits of this document).

.. list-table::
   :header-rows: 1

   * - Quantity
     - ss
     - tt
     - ff
   * - replica g (uS)
     - 37.76
     - 38.06
     - 38.29
   * - Iref' (uA)
     - 17.52
     - 17.61
     - 17.66
   * - op-amp offset, X less rmir (mV)
     - -0.521
     - -0.217
     - -0.025
   * - Vds1 of the replica (V)
     - 0.113
     - 0.159
     - 0.202
   * - vb (V)
     - 0.691
     - 0.686
     - 0.689

The mismatch record (``make mismatch``, doc/mismatch.rst) gives a cutoff sigma of 2.69% and a
10 kHz gain sigma of 0.108 dB at tt, and an op-amp offset sigma of 1.25 mV, 8.8% of the cutoff's
variance. doc/failures.rst, sections 5 and 6.9, lists what this leaves open.

9 Common-mode output
====================

vcmo is the 5/6 tap of a string of six 50 kOhm res_high_po units on vref, which draws 4 uA,
buffered by a single gain stage. An nfet_01v8_lvt pair at 2.5 uA a side, in weak inversion, loads
two PMOS diodes. Copies of those diodes at a ninth of their current drive a floating class-AB
stack: the tap side's copy pushes into cmh, and the vcmo side's copy pulls from cml through an
NMOS mirror degenerated by 280 kOhm. Two diodes between cmh and cml bias an NMOS and a PMOS source
follower, each with its body on vcmo, at about 0.9 uA each, and either follower can carry the full
10 uA of load. cmh and cml have 4.4 pF each to vss and form the dominant pole, so the loop crosses
over at about 0.11 MHz with 78 degrees of margin at tt. vcmo has 6.7 pF of its own. The string and
buffer draw 11.4 uA at tt and use 7,782 um2 of MIM.

The scaling lets the pair run at a high gm/ID while only a ninth of its signal current charges the
integrating nodes, and there is no second gain stage whose noise would pass above the crossover.
What remains is set mostly by the capacitors: the copies and the NMOS mirror inject their noise
current at cmh and cml, and the followers' own noise reaches vcmo above the crossover, held only by
the 6.7 pF on vcmo.

While hold is asserted the stack and both follower drains are open, cmh is pulled to vdd and cml
to vss, and vcmo is held on the tap. At release both followers start fully on, and 30 kOhm in
each drain holds their common current near 30 uA until the stack has moved their gates. The integrating nodes then start near their levels at every
release, including the one after a supply ramp, where from vss they would take about 15 us to
slew. In power-down the string's foot is open too and the tap sits at vref, so nothing in the
buffer conducts and vcmo has only 0.2 V to move after pd falls.

The figures below are from the sign-off run (R1 of the datasheet: extracted core, tuning block
and buffer as schematic), at each corner's own supply and temperature. The offset is the range of
the row's 10 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Quantity
     - ss
     - tt
     - ff
   * - vcmo shift, 10 uA drawn (mV)
     - 0.496
     - 0.169
     - 0.191
   * - vcmo shift, 10 uA driven in (mV)
     - 0.405
     - 0.292
     - 0.285
   * - vcmo less 5/6 of vref, 10 samples (mV)
     -
     - 0.35 to 2.20
     -
   * - wake-up, vout within 1 mV (us)
     - 5.61
     - 5.17
     - 5.99

At tt and 85 C the noise bench gives 183.7 uVrms at vout (doc/power_noise.rst, schematic), of which
the string and the buffer make 37.8 uVrms (4.2% of the noise power). The largest shares are the tap side's copy XVKA (16.0 uVrms),
the vcmo side's copy XVKB (14.6), the NMOS follower XVON (12.5) and the NMOS mirror XVMO and XVMD
(11.1 and 10.6). At vcmo itself, a .noise run of the whole filter at tt and 85 C gives 44.9 uVrms
from 1 kHz to 10 MHz. A 5 mV step of the tap settles without overshoot at ss, tt and ff with up to
10 pF on vcmo, and with at most 0.8% overshoot at 20 pF, in transient runs of the buffer alone.
