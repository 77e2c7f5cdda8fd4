=======================
ECHTRA crossing runs
=======================

1 Runs
======

The crossings below pair the ends of the specification's ranges in ways that the three
sign-off corners do not. They run outside CI with ``make crossings`` (tools/crossings.py), which
builds each deck from the kit's model files and the schematic netlists in ip/. Each crossing
runs every bench of the project at code 16 (ac, tran, noise, function, late, loop, probe and
margin). The trim search is not run there, because it trims at 27 C and 1.8 V by definition.
Every figure below is from the schematic, in the crossing run of the present design
(``make crossings``).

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
of G2's non-inverting input device at the input trough, the least of the four. Noise is at the
crossing's own temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cutoff (MHz)
     - Q
     - Gain (dB)
     - HD3 (dBc)
     - Vds1 (V)
     - Triode margin (V)
     - Noise (uVrms)
   * - ss_hot_low
     - 0.874
     - 0.699
     - -0.55
     - -43.3
     - 0.270
     - 0.113
     - 139.6
   * - ff_hot_low
     - 1.129
     - 0.715
     - -0.57
     - -42.4
     - 0.256
     - 0.165
     - 155.8
   * - ss_cold_passive_low
     - 1.103
     - 0.702
     - -0.57
     - -45.3
     - 0.148
     - 0.131
     - 141.7
   * - ff_hot_passive_high
     - 0.899
     - 0.709
     - -0.48
     - -47.5
     - 0.257
     - 0.163
     - 144.6

The function, start-up and loop results are listed in the next table, with G1's element G from
the probe bench as it stood at this run, when it also probed the core's devices.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rejection at 4 MHz (dB)
     - Vds1 settling, ramp (us)
     - Vds1 settling, late references (us)
     - Phase margin (deg)
     - G1p (uS)
   * - ss_hot_low
     - 25.5
     - 2.01
     - 2.07
     - 70.7
     - 39.26
   * - ff_hot_low
     - 21.3
     - 1.21
     - 1.21
     - 63.1
     - 39.26
   * - ss_cold_passive_low
     - 21.5
     - 1.43
     - 1.40
     - 61.9
     - 39.11
   * - ff_hot_passive_high
     - 25.2
     - 1.71
     - 1.83
     - 60.0
     - 39.50

Every block works at every crossing, the input devices stay in triode, and G stays within 0.6%
of its tt value. HD3 at ff, 85 C and 1.7 V is -42.4 dBc, which misses the aim of 3 dB over the
-40 dBc row by 0.6 dB. It is recorded here and in doc/failures.rst, and is not an own row. The
cutoff figures are untrimmed and follow the MIM corner.
