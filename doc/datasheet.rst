================
ECHTRA datasheet
================

1 Description
=============

ECHTRA is a second-order Butterworth gm-C low-pass channel filter for the baseband of a
narrowband receiver, on SKY130. Its cutoff is 1 MHz after trim, and its third harmonic is below
-40 dBc for a 400 mVpp input at 200 kHz. Two multiple-input triode-cascode OTAs (G1 and G2) and
two MIM capacitor banks form the biquad, an on-chip tuning loop sets the OTAs' transconductance
against an external reference, and a source follower drives a 2 pF ADC load.

Each OTA element is an nfet_01v8_lvt in triode under two cascodes, so its transconductance is
beta*Vds1, and Vds1 is set by the lower cascode's gate voltage vb. The tuning loop moves vb until
a replica, built from the same element and driven at vcm plus and minus dV/2 from a divider on
vref, has a transconductance of Iref'/(2*dV), with Iref' = 2*iref. A 5-bit trim code selects dV
in geometric steps of 1.6%.

.. code-block:: text

   vin ──►┌────┐ v1  ┌────┐ vo  ┌─────┐
          │ G1 ├──┬──► G2 ├──┬──► BUF ├──► vout (2 pF ADC load)
     ┌───►└────┘  C1 └────┘  C2 └─────┘
     │      ▲          ▲      │
     └──────┼──────────┼──────┘  vo returns to the inverting inputs of G1 and G2
            │ vb, vbc, vcp
     ┌──────┴──────────┴──────────────────────────────────┐
     │ TUNE: trim divider and tap switch tree, replica     │◄── vref, iref, trim0..trim4
     │ elements, two-stage Miller op-amp, bias             │
     └─────────────────────────────────────────────────────┘

The transfer function from vin to vo is
H(s) = (G1n*G2p/(C1*C2)) / (s^2 + s*G2/C2 + G1n*G2p/(C1*C2)), with C1 of 17 and C2 of 7 units
of 0.52 pF plus a 3.3% trim unit on C2. ECHTRA contains no digital logic. The trim code is
applied at its pins.

2 Pins
======

The pins are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - vdd
     - supply
     - 1.7 to 1.9 V
   * - vss
     - ground
     - 0 V
   * - vin
     - analog input
     - filter input, common mode 1.0 V
   * - vout
     - analog output
     - buffered output, about 0.49 V common mode at tt
   * - vref
     - reference input
     - 1.2 V, draws about 7 uA
   * - iref
     - reference input
     - 10 uA into the pin
   * - trim0 to trim4
     - digital input
     - trim code, trim4 the most significant bit, 0 V or vdd

3 Operating conditions
======================

Every figure of this datasheet assumes the conditions in the next table.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - Input common mode
     - 1.0 V, DC-coupled, from a 1 kOhm source
   * - Input amplitude
     - at most 400 mVpp for the HD3 limit
   * - Output load
     - 2 pF
   * - vref
     - 1.2 V from a low-impedance source
   * - iref
     - 10 uA from a high-impedance source
   * - Trim pins
     - driven through 1 kOhm to 0 V or vdd

The corners are tt (1.8 V, 27 C, typical resistors and capacitors), ss (1.7 V, -40 C, high
resistors and capacitors) and ff (1.9 V, 85 C, low resistors and capacitors). Noise is taken at
85 C at each corner.

4 Trim procedure
================

The cutoff rises with the code, from 0.757 MHz at code 0 to 1.245 MHz at code 31 at tt and 27 C
(model, R4), and the untrimmed code is 16. The trim is made once, at 27 C and 1.8 V.

1. Apply vdd, vref and iref, and wait 50 us for the tuning loop to settle.
2. Measure the gain at 10 kHz, then the cutoff as the first frequency above 10 kHz where the
   gain is 3 dB below it.
3. Search the code by bisection over 0 to 31. Five steps bracket 1 MHz between two adjacent
   codes. Measure the neighbours of the code nearest 1 MHz, and keep whichever of the three is
   nearest.
4. Check that the measured cutoffs rise with the code, and hold the code at the trim pins.

The search fails when it ends on code 0 or 31, since the target then lies outside the trim range.
The trim bench (benches/trim.py) makes the same search, with each cutoff from the ac bench.

5 Electrical characteristics
============================

The next table gives each row of the specification and the project's own rows. Worst is the
worst figure over tt, ss and ff (and over temperature, supply or code where the row asks).
Mismatch spread is the range of the sign-off's ten fixed-seed samples at tt, and the sigma of the
mismatch record at tt, ss and ff where it has the figure. The runs are named in section 10.

.. list-table::
   :header-rows: 1
   :widths: 22 14 13 17 18 8 8

   * - Parameter
     - Conditions
     - Limit
     - Worst (where)
     - Mismatch spread
     - Source
     - Run
   * - HD3 at vout
     - 200 kHz, 400 mVpp, code 16
     - at most -40 dBc
     - -42.5 dBc (ss)
     - -46.6 to -45.1 dBc; sigma 0.56 / 0.85 / 0.46 dB
     - extracted
     - R1, R3
   * - HD3, stretch
     - as above
     - at most -45 dBc
     - -42.5 dBc (ss), missed
     -
     - extracted
     - R1
   * - HD3 at the trimmed code
     - as above, -40 and 85 C
     - at most -40 dBc
     - -42.1 dBc (ss, 85 C)
     -
     - extracted
     - R1
   * - Cutoff, untrimmed
     - code 16
     - 0.85 to 1.15 MHz
     - 0.854 MHz (ss), 1.147 MHz (ff)
     - 0.945 to 1.018 MHz; sigma 2.5% / 5.1% / 2.0%
     - extracted
     - R1, R3
   * - Cutoff, trimmed
     - code from the 27 C, 1.8 V search
     - 0.97 to 1.03 MHz
     - 0.998 to 1.003 MHz (codes 17, 25, 9)
     -
     - extracted
     - R1
   * - Cutoff over temperature and supply
     - trimmed code, -40 to 85 C, 1.7 to 1.9 V
     - 0.94 to 1.06 MHz
     - 0.979 to 1.025 MHz
     -
     - extracted
     - R1
   * - Gain at 10 kHz
     - code 16
     - -1 to 0 dB
     - -0.535 dB (ff)
     - -0.74 to -0.32 dB; sigma 0.127 / 0.204 / 0.102 dB
     - extracted
     - R1, R3
   * - Q at vo (own row)
     - code 16
     - 0.69 to 0.73
     - 0.693 (ss), 0.729 (ff)
     - sigma 0.006 / 0.014 / 0.006
     - extracted
     - R1, R3
   * - Output noise
     - 1 kHz to 10 MHz, 85 C
     - at most 250 uVrms
     - 154.2 uVrms (ff)
     -
     - extracted
     - R1
   * - Dynamic range
     - 400 mVpp over the noise, 85 C
     - at least 55 dB
     - 59.3 dB (ff)
     -
     - extracted
     - R1
   * - Power
     - tt, 400 mVpp at 200 kHz
     - at most 0.8 mW
     - 0.598 mW
     -
     - extracted
     - R1
   * - Rejection, typical
     - 200 kHz over 4 MHz, 200 mVpp each, from power-up, tt
     - at least 20 dB
     - 23.6 dB
     -
     - extracted
     - R1
   * - Rejection
     - as above, every corner
     - at least 20 dB
     - 21.3 dB (ff)
     -
     - extracted
     - R1
   * - Start-up of vb
     - supply ramp end to 1%
     - at most 50 us
     - 1.71 us (ss)
     -
     - extracted
     - R1
   * - Start-up of Vds1 (own row)
     - supply ramp end to 1%
     - at most 50 us
     - 1.81 us (ss)
     -
     - extracted
     - R1
   * - Start-up with late references (own row)
     - vref and iref 20 us after vdd
     - at most 50 us
     - 1.85 us (ss)
     -
     - extracted
     - R1
   * - Start-up at the code ends (own row)
     - codes 0 and 31
     - at most 50 us
     - 1.75 us (ss, code 31)
     -
     - extracted
     - R1
   * - Tuning loop phase margin
     - code 16
     - at least 45 deg
     - 57.7 deg (tt)
     -
     - extracted
     - R1
   * - Phase margin at the code ends (own row)
     - codes 0 and 31
     - at least 45 deg
     - 52.7 deg (tt, code 0)
     -
     - extracted
     - R1
   * - Model cutoff against transistors
     - code 16, same corner
     - at most 2%
     - 0.57% (ff)
     -
     - model and extracted
     - R1
   * - Model cutoff (own row)
     - code 16
     - 0.85 to 1.15 MHz
     - 0.854 MHz (ss), 1.140 MHz (ff)
     -
     - model
     - R1
   * - Cutoff at vo, drawn core alone
     - code 16
     - 0.85 to 1.15 MHz
     - 0.854 MHz (ss), 1.147 MHz (ff)
     -
     - extracted
     - R2

The rows labelled extracted simulate the drawn core's extraction (capacitance only) with the
tuning block and the buffer as schematic, because those two blocks are not drawn. signoff's own
table labels these rows "schematic" for that reason. The stretch row is printed and gates
nothing. The mismatch record runs on the schematic.

6 Distortion
============

No row of the specification covers HD2. The filter is single-ended, so HD2 at vout is large.
The next table gives HD2 and HD3 from the tran bench at 400 mVpp and 200 kHz, code 16.

.. list-table::
   :header-rows: 1

   * - Corner
     - HD2 (dBc)
     - HD3 (dBc)
     - Source
     - Run
   * - tt
     - -29.3
     - -46.0
     - extracted
     - R1
   * - ss
     - -26.3
     - -42.5
     - extracted
     - R1
   * - ff
     - -31.7
     - -48.3
     - extracted
     - R1

The difference of each OTA's two inputs cancels the elements' second-order term only where vo
follows vin, so HD2 falls at low frequency and rises toward the cutoff. The model, whose elements
carry their own second-order terms, gives HD2 within 0.2 dB of the transistors' at 400 mVpp
(R4). HD3 and HD2 against amplitude and against frequency come from the model (R4) and are
given in doc/records.rst. HD3 reaches -40 dBc between 500 and 600 mVpp at tt, and between 400
and 500 mVpp at ss.

.. image:: hd_amplitude.png

The figures assume a 1.0 V input common mode from a 1 kOhm source. The replica is driven about
1.0 V, so the filter's elements match it only at that common mode. The element's g falls about
20% from 0.8 to 1.2 V of gate voltage (ECHTRA design review, finding DR5), so the cutoff moves
with the input's common mode. A lower common mode also costs the input devices' triode margin
and the upper cascodes' headroom at the signal's trough. A source of higher impedance adds its
own pole with the input's gate capacitance of about 0.12 pF.

7 Response and trim range
=========================

The response at code 16 at the three corners (extracted core, R1) is shown below.

.. image:: response.png

The cutoff against the trim code (model, R4) is shown below at each corner and at -40, 27 and
85 C. The grey band is the trimmed row's window of 0.97 to 1.03 MHz.

.. image:: trim_codes.png

8 Model
=======

model/echtra_ota.va describes one OTA in Verilog-A, compiled by OpenVAF (``make model``). Its
terms are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
     - Taken from
   * - gp, gn
     - transconductance of inp (through the mirror) and of inn
     - AC run of the OTA block at 10 kHz
   * - kp2 to kp9, kn2 to kn9
     - each input's polynomial about its operating point, per unit g
     - DC sweep of each input over plus or minus 0.45 V
   * - go, ko2, ko3
     - output conductance and its curvature
     - AC run at 10 kHz, and a DC grid of gate and output levels
   * - lamp, lamn
     - share by which the output's level scales each input's current
     - DC grid of each input's gate and the output, plus or minus 0.4 V each
   * - cinp, cinn, cout
     - pin capacitances
     - AC run at 1 MHz
   * - gcas, ccas
     - pole of each element at its cascode
     - phase of the inn path at 1 MHz
   * - gmir, cmir
     - pole of the mirror's diode node
     - phase of the inp path beyond the inn path at 1 MHz

The model bench (benches/model.py) runs at each corner. It takes the operating point that the
real tuning loop sets at code 16 on the extracted core, runs each OTA block alone at that point
from its schematic, and builds the model filter from two model OTAs, the drawn core's MIM units
and wiring read from the extraction, the real tuning block and buffer, and the 2 pF load. The
same ac bench then runs on the model filter and on the transistor filter. The next table gives
the two cutoffs (R1).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (MHz)
     - Transistors (MHz)
     - Error (%)
   * - tt
     - 0.9796
     - 0.9824
     - -0.28
   * - ss
     - 0.8540
     - 0.8540
     - -0.00
   * - ff
     - 1.1400
     - 1.1466
     - -0.57

The model's HD3 at 400 mVpp and 200 kHz lies within 1.5 dB of the transistors' at every corner
(1.48 dB at ff), and its cutoff within 0.58% of theirs at codes 0, 16 and 31 at every corner
and temperature (R4, doc/records.rst, sections 2 and 4). Its supply current is not modelled.

9 Layout
========

The drawn core holds G1, G2, C1 and C2 in 182.0 by 186.4 um (0.0339 mm2), drawn by
layout/echtra_core.py. C1 and C2 are one 3 by 8 common-centroid array of 16 um MIM units with a
ring of dummies, and each OTA's elements and mirror are common-centroid rows. The drawing has no
DRC error in Magic or in the kit's KLayout deck, and netgen matches its extraction to the
schematic (R2). The tuning block and the buffer are not drawn.

.. image:: echtra_core_layout.png

10 Runs
=======

Each figure above names one of the runs in the next table.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlist
   * - R1
     - ``signoff run signoff/echtra.toml``
     - extracted core, tuning block and buffer as schematic; model rows from the model bench
   * - R2
     - ``signoff run signoff/echtra_core.toml``
     - extracted core, with the tuning block and buffer as schematic around it
   * - R3
     - ``make mismatch`` (doc/mismatch.rst)
     - schematic, 60 seeds at tt and 20 each at ss and ff
   * - R4
     - ``make records`` (doc/records.rst)
     - model filter, with the extracted core's capacitors
   * - R5
     - ``make crossings`` (doc/crossings.rst)
     - schematic, at the corner crossings

The curves are drawn by tools/plots.py: the response from R1 (``make plots``), and the
distortion and trim curves from R4. tools/plot_layout.py draws the layout.
