=======================
ECHTRA crossing runs
=======================

1 Runs
======

The crossings below pair the ends of the specification's ranges in ways that the three
sign-off corners do not. They run outside CI with ``make crossings`` (tools/crossings.py), which
builds each deck from the kit's model files and the schematic netlists in ip/. Each crossing
runs every bench of the project at code 32 (ac, tran, noise, function, late, startup,
startup_slow, wake, psrr, vcmo, refs, pd, loop, probe and margin). The trim search is not run there,
because it trims at 27 C and 1.8 V by definition.
Every figure below is from the schematic, in the crossing run of the present design
(``make crossings`` on the circuits of the commit that holds this record).

The next table gives the crossings and their settings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 85 C
     - 1.7 V
     - high
   * - ff_hot_low
     - ff
     - 85 C
     - 1.7 V
     - low
   * - ss_cold_passive_low
     - ss
     - -40 C
     - 1.7 V
     - low
   * - ff_hot_passive_high
     - ff
     - 85 C
     - 1.9 V
     - high

2 Results
=========

The ac, tran and noise results are listed in the next table. The triode margin is the least of the
four input devices at the input trough (margin bench), as VGS - VT - VDS and as BSIM's vdsat less
VDS. Noise is at the crossing's own temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cutoff (MHz)
     - Q
     - Gain (dB)
     - HD3 (dBc)
     - HD2 (dBc)
     - Noise (uVrms)
     - Triode margin (mV)
   * - ss_hot_low
     - 0.874
     - 0.699
     - -0.43
     - -50.2
     - -30.1
     - 173.0
     - 112 / 70
   * - ff_hot_low
     - 1.136
     - 0.718
     - -0.41
     - -49.8
     - -32.2
     - 194.4
     - 171 / 121
   * - ss_cold_passive_low
     - 1.108
     - 0.700
     - -0.47
     - -49.6
     - -29.6
     - 170.6
     - 114 / 76
   * - ff_hot_passive_high
     - 0.888
     - 0.703
     - -0.38
     - -51.6
     - -30.5
     - 178.7
     - 170 / 120

The start-up, wake-up and loop results are listed in the next table. vb's overshoot and the supply
current's peak are from the 1 us supply ramp, and the wake-up times are to 0.1% of vb and 1 mV of vo
and vout.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vb over final (mV)
     - Supply peak
     - vout settled (us)
     - Wake-up vb / vo / vout (us)
     - hold edges, ramp / wake
     - Phase margin (deg)
   * - ss_hot_low
     - 16.1
     - 1.025
     - 8.74
     - 7.36 / 9.11 / 8.31
     - 2 / 1
     - 65.2
   * - ff_hot_low
     - 33.7
     - 1.054
     - 5.51
     - 5.83 / 7.60 / 7.54
     - 2 / 1
     - 56.5
   * - ss_cold_passive_low
     - 15.5
     - 1.059
     - 9.59
     - 6.18 / 4.72 / 4.79
     - 2 / 1
     - 60.1
   * - ff_hot_passive_high
     - 22.2
     - 1.028
     - 7.49
     - 6.31 / 8.32 / 6.84
     - 2 / 1
     - 60.0

The 100 us ramp, the supply rejection and vcmo are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 100 us ramp: vb over final (mV)
     - PSRR 10 kHz / 200 kHz / 1 MHz / 10 MHz (dB)
     - vcmo shift, +-10 uA (mV)
     - vcmo less 5/6 vref (mV)
   * - ss_hot_low
     - 0.16
     - -49.8 / -35.7 / -46.2 / -37.1
     - 0.28 / 0.86
     - 0.39
   * - ff_hot_low
     - 1.06
     - -45.2 / -33.9 / -42.3 / -36.0
     - 0.20 / 0.25
     - 0.02
   * - ss_cold_passive_low
     - 5.65
     - -47.7 / -36.3 / -45.6 / -35.6
     - 0.51 / 0.43
     - 0.12
   * - ff_hot_passive_high
     - 0.15
     - -48.3 / -35.2 / -48.8 / -38.5
     - 0.09 / 0.37
     - 0.21

The reference, power-down, replica and follower results are listed in the next table. Supply current
is the current from vdd and vref together, and each missing-reference case is given over the normal
current. The follower's current swing is peak to peak over its mean.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vref missing
     - iref missing
     - Power-down (uA)
     - Replica g (uS)
     - Function rejection (dB)
     - Follower swing (%)
   * - ss_hot_low
     - 0.227
     - 0.028
     - 0.277
     - 38.05
     - 25.3
     - 5.1
   * - ff_hot_low
     - 0.209
     - 0.032
     - 0.718
     - 38.16
     - 21.0
     - 5.2
   * - ss_cold_passive_low
     - 0.233
     - 0.041
     - 0.255
     - 37.71
     - 21.2
     - 6.0
   * - ff_hot_passive_high
     - 0.215
     - 0.025
     - 0.734
     - 38.30
     - 25.1
     - 5.3

Every block works at every crossing, hold makes its two edges on the ramp and one at wake-up, the
input devices stay in triode, and the replica's g stays within 1.2% of its tt value. HD3 keeps at
least 9 dB of margin on the -40 dBc row. Two figures are tight or missed. At ff, 85 C and 1.7 V the
supply rejection at 200 kHz reads -33.9 dB against the -35 dB row, the same vcmo buffer path that
leaves the row open at ff (doc/failures.rst 6.8), and it is listed in signoff/pending with that row.
At ss, 85 C and 1.7 V vo wakes in 9.1 us against the 10 us row. The cutoff figures are untrimmed and
follow the MIM corner. The saturation margins of every device at these crossings are in
doc/margins.rst.
