=======================
ECHTRA crossing runs
=======================

1 Runs
======

The crossings below pair the ends of the specification's ranges in ways that the three
sign-off corners do not. They run outside CI with ``make crossings`` (tools/crossings.py), which
builds each deck from the kit's model files and the schematic netlists in ip/. Each crossing
runs every bench of the project at code 32 (ac, tran, noise, function, late, refs, pd, loop,
probe and margin). The trim search is not run there, because it trims at 27 C and 1.8 V by definition.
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

The ac, tran and noise results are listed in the next table. The triode margin is VGS - VT - Vds1
of the least of the four input devices at the input trough (margin bench). Noise is at the
crossing's own temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cutoff (MHz)
     - Q
     - Gain (dB)
     - HD3 (dBc)
     - HD2 (dBc)
     - Vds1 (V)
     - Triode margin (V)
     - Noise (uVrms)
   * - ss_hot_low
     - 0.877
     - 0.701
     - -0.58
     - -50.4
     - -30.0
     - 0.248
     - 0.127
     - 176.9
   * - ff_hot_low
     - 1.140
     - 0.721
     - -0.56
     - -50.0
     - -32.0
     - 0.230
     - 0.182
     - 196.2
   * - ss_cold_passive_low
     - 1.113
     - 0.703
     - -0.61
     - -50.2
     - -29.4
     - 0.141
     - 0.131
     - 171.1
   * - ff_hot_passive_high
     - 0.892
     - 0.706
     - -0.52
     - -51.6
     - -30.4
     - 0.231
     - 0.181
     - 182.1

The function, start-up and loop results are listed in the next table, with the replica's g from
the probe bench and the follower's current swing over the 400 mVpp signal from the margin bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rejection at 4 MHz (dB)
     - Vds1 settling, ramp (us)
     - Vds1 settling, late references (us)
     - Phase margin (deg)
     - Replica g (uS)
     - Follower swing (%)
   * - ss_hot_low
     - 25.3
     - 2.59
     - 7.45
     - 71.9
     - 38.12
     - 2.8
   * - ff_hot_low
     - 21.0
     - 1.75
     - 5.96
     - 69.1
     - 38.19
     - 2.7
   * - ss_cold_passive_low
     - 21.2
     - 3.21
     - 5.95
     - 64.5
     - 37.75
     - 3.6
   * - ff_hot_passive_high
     - 25.1
     - 2.72
     - 6.90
     - 66.0
     - 38.41
     - 2.7

The reference and power-down results are listed in the next table. Supply current is the
current from vdd and vref together, and each missing-reference case is given over the normal
current.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vref missing
     - iref missing
     - Power-down (uA)
     - Wake-up of vb (us)
     - Wake-up of vo (us)
   * - ss_hot_low
     - 0.344
     - 0.017
     - 0.091
     - 8.23
     - 8.17
   * - ff_hot_low
     - 0.296
     - 0.019
     - 0.134
     - 6.85
     - 6.83
   * - ss_cold_passive_low
     - 0.356
     - 0.025
     - 0.060
     - 6.06
     - 6.62
   * - ff_hot_passive_high
     - 0.321
     - 0.015
     - 0.169
     - 7.38
     - 7.63

Every block works at every crossing, the input devices stay in triode, and the replica's g stays
within 1.2% of its tt value. HD3 keeps at least 10 dB of margin on the -40 dBc row. Wake-up is
slowest at ss, 85 C and 1.7 V (8.2 us against the 10 us row). The cutoff figures are untrimmed
and follow the MIM corner. The saturation margins of every device at these crossings are in
doc/margins.rst.
