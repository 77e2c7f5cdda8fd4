=====================================
ECHTRA transconductance and tuning
=====================================

1 Design
========

The filter's cutoff is w0 = sqrt(G1n*G2p/(C1*C2)), where G1n is G1's inverting element (under the
output) and G2p is G2's non-inverting element (under the PMOS mirror's diode). The tuning loop
sets the transconductance of a replica to Iref'/(2*dV), so the cutoff is absolute only if three
things hold at every corner, supply and temperature. Iref' must be a fixed multiple of iref, dV a
fixed fraction of vref, and every filter element must have the replica's g. The first cut met
none of the three closely enough. Its G moved -7.3% at ss and +6.0% at ff and 2.6% per 0.1 V of
supply, and its mismatch sigma in cutoff was 6%.

The revised design removes each cause at its root.

- Every element is double-cascoded, so Vds1 no longer follows the element's drain voltage.
- The replica is built from the filter's own element, two in parallel on each side.
- Iref' comes through a cascoded NMOS mirror whose lower devices sit at equal drain voltages.
- The op-amp compares X with the replica mirror's diode node, so both sides of that mirror sit
  at the same drain voltage.
- The replica, the reference mirror and the op-amp are sized for matching.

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
     - 2 x 2/4
     - input
     - triode, g = beta*Vds1
   * - M2
     - 4 x 11.25/1
     - vb (tuned)
     - holds Vds1 = vb - VGS2
   * - M3
     - 4 x 5/0.5
     - vbc, 1.1 V
     - holds the drain of M2 at vbc - VGS3

M3 takes the drain's swing, so Vds1 follows the drain by about (gds/gm)^2 in place of gds2/gm2
(about 1.5% in the first cut). vbc is 11/12 of vref, from the loop's own divider through a
200 kOhm and 1 pF low-pass. It keeps M2 about 0.15 V above saturation at ss, 85 C and code 0,
and M3 saturated down to the 0.8 V trough of a 400 mVpp signal.

3 OTAs
======

G1 and G2 each have two elements and a wide-swing cascoded pfet_01v8_lvt mirror. Their mirrors
differ, because they do different jobs.

- G1's mirror sets the 10 kHz gain (g1p/g1n), and sits outside the filter's loop, so its lower
  devices are 40/2 for matching. Its cascodes are 80/1, near weak inversion, so the diode-side
  one stays saturated at ff and 85 C, where the pfet_01v8_lvt threshold is 0.23 V.
- G2's mirror sits inside the loop, where its pole raises Q, so its lower devices are 20/1.

C1:C2 is 17:7 units of 16 um (about 0.52 pF each) plus a 7.8 um trim unit on C2, rather than
2:1. The OTAs' excess phase and the fixed capacitance at vo (two input gates, the buffer and the
wiring) raise Q by about 8%, and the trim sets Q after extraction.

4 Replica and reference
=======================

The replica has two elements in parallel on each side and one mirror whose lower devices are two
120/6 devices a side (the OTA's current density). Its non-inverting side is driven at vp = vcm +
dV/2 and sits under the mirror's diode, and its inverting side is driven at vn = vcm - dV/2 and
sits under the output X. The replica therefore sources 2*g*dV into X.

Iref' is sunk from X by a wide-swing nfet_01v8 mirror from the iref pin, with three reference
units and six output units of 4/8 under 4/2 cascodes gated by vbc. Iref' is 2*iref = 20 uA, and
at balance g = Iref'/(2*dV) is about 39 uS at dV = 0.254 V. The exact tt centre is set by dV at
code 16, which the divider generator takes as DV_MID.

The op-amp compares the replica mirror's diode node rmir with X, and Rx (60 kOhm) returns X to
rmir. X therefore sits at rmir at every corner and supply, and the replica mirror's two sides see
the same drain voltage. Referred to vcm instead, X sat 0.35 V below rmir at ff and 1.9 V, and
the mirror's ratio error of 0.4% became 1.8% in G. The op-amp's input pair is 2/16, its load 4/8
and its output stage four 8/8 devices, each at the load's current density, so its systematic
offset stays near 2 mV. The Miller capacitor (about 10 pF) puts the crossover near 0.5 MHz.

5 Trim
======

The taps are geometric at 1.6% a code, so codes 1 to 30 span a ratio of 1.016^29 = 1.585 in
cutoff with a quantisation of 0.8%. The untrimmed code stays 16. Section 6 gives the spread
that the trim must cover.

6 Results
=========

The figures below are from the schematic at code 16, each corner at its own supply and
temperature, from the probe bench as it stood then, when it also probed the core's devices.
``make probe`` now takes each OTA's G from the model bench's block runs instead, which work on
the extracted core.

.. list-table::
   :header-rows: 1

   * - Quantity
     - ss
     - tt
     - ff
   * - replica g (uS)
     - 39.19
     - 39.27
     - 39.33
   * - G1's elements, p and n (uS)
     - 39.23, 39.26
     - 39.36, 39.34
     - 39.42, 39.35
   * - Iref' (uA)
     - 20.000
     - 20.002
     - 20.004
   * - op-amp offset, X less rmir (mV)
     - -1.8
     - -1.1
     - -0.6
   * - Vds1 of G1's elements (V)
     - 0.128
     - 0.183
     - 0.236

Over 1.7 to 1.9 V, G1's element moves 0.2% at ss and tt and 0.4% at ff. The mismatch record
(``make mismatch``, doc/mismatch.rst) gives a cutoff sigma of 2.5% and a 10 kHz gain sigma of
0.13 dB at tt. doc/failures.rst, section 4, lists what this leaves open at ss.
