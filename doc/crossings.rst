=======================
ECHTRA crossing runs
=======================

1 Runs
======

The crossings below pair the ends of the specification's ranges in ways that the three
sign-off corners do not. They run outside CI with ``make crossings`` (tools/crossings.py), which
builds each deck from the kit's model files and the schematic netlists in ip/. Each crossing
runs the ac, tran and loop benches at code 16. Every figure below is from the schematic, in the
crossing run of the first cut.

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

The results are listed in the next table. The triode margin is VGS - VT - Vds1 of G2's
non-inverting input device at the input trough, the least of the four.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cutoff (MHz)
     - Gain (dB)
     - HD3 (dBc)
     - Vds1 (V)
     - Triode margin (V)
     - Phase margin (deg)
   * - ss_hot_low
     - 0.835
     - -0.57
     - -42.2
     - 0.230
     - 0.152
     - 78.2
   * - ff_hot_low
     - 1.119
     - -0.49
     - -40.6
     - 0.230
     - 0.192
     - 78.4
   * - ss_cold_passive_low
     - 0.997
     - -0.92
     - -43.1
     - 0.120
     - 0.158
     - 66.8
   * - ff_hot_passive_high
     - 0.914
     - -0.27
     - -47.6
     - 0.237
     - 0.184
     - 76.8

Every block works at every crossing and the input devices stay in triode. HD3 at ff, 85 C and
1.7 V is -40.6 dBc, only 0.6 dB inside the limit, so that crossing is worth a row of its own
once the corner work moves Vds1. The cutoff figures are untrimmed and share the open spread of
doc/failures.rst, section 2.1. The function and noise benches were not run at the crossings.
