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
vref, has a transconductance of Iref'/(2*dV), with Iref' = 1.75*iref. A 6-bit trim code selects
dV in geometric steps of 1.6%. Every bias comes from iref alone. The IP holds its loop off while a
reference is missing, powers down from a pin, and gives the stage before its input common mode.

.. code-block:: text

   vin ──►┌────┐ v1  ┌────┐ vo  ┌─────┐
          │ G1 ├──┬──► G2 ├──┬──► BUF ├──► vout (2 pF ADC load)
     ┌───►└────┘  C1 └────┘  C2 └─────┘
     │      ▲          ▲      │     ▲ vbl
     └──────┼──────────┼──────┘  vo returns to the inverting inputs of G1 and G2
            │ vb, vbc, vcp        │
     ┌──────┴──────────┴──────────┴───────────────────────┐
     │ TUNE: trim divider and tap switch tree, replica     │◄── vref, iref, pd, trim0..trim5
     │ elements, two-stage op-amp, bias, hold, vcmo buffer │──► vcmo
     └─────────────────────────────────────────────────────┘

The transfer function from vin to vo is
H(s) = (k*G1p*G2p/(C1*C2)) / (s^2 + s*G2n/C2 + G1n*G2p/(C1*C2)), with C1 of 17 and C2 of 7
units of 0.52 pF plus a 3.4 um trim unit on C2. G1's mirror ratio k = 0.97 sets the 10 kHz gain.
ECHTRA contains no clocked logic. The trim code and pd are static levels at its pins, decoded by
a few static gates in the tuning block.

2 Pins
======

The pins are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - vin
     - analog input
     - filter input, its DC level at vcmo
   * - vout
     - analog output
     - buffered output, about 0.49 V common mode at tt
   * - vcmo
     - analog output
     - 5/6 of vref (1.0 V) for the stage before, buffered for up to 10 uA either way
   * - vref
     - reference input
     - 1.2 V, draws about 7 uA
   * - iref
     - reference input
     - 10 uA into the pin, a self-cascoded diode near 0.8 V
   * - pd
     - digital input
     - power-down, high is off, 0 V or vdd
   * - trim0 to trim5
     - digital input
     - trim code, trim5 the most significant bit, 0 V or vdd
   * - vdd
     - supply
     - 1.7 to 1.9 V
   * - vss
     - ground
     - 0 V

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
   * - Input DC level
     - vcmo; every row holds at vcmo, not 10 mV from it (section 6)
   * - Input amplitude
     - at most 400 mVpp for the HD3 limit
   * - Input source
     - 1 kOhm
   * - Output load
     - 2 pF
   * - vref
     - 1.2 V from a low-impedance source
   * - iref
     - 10 uA from a high-impedance source
   * - Trim pins and pd
     - driven through 1 kOhm to 0 V or vdd

The corners are tt (1.8 V, 27 C, typical resistors and capacitors), ss (1.7 V, -40 C, high
resistors and capacitors) and ff (1.9 V, 85 C, low resistors and capacitors). Noise is taken at
85 C at each corner.

4 Modes
=======

The supply current (from vdd and vref together, settled) in each mode is given in the next table
(refs and pd benches, R1).

.. list-table::
   :header-rows: 1

   * - Mode
     - Condition
     - tt (uA)
     - ss (uA)
     - ff (uA)
   * - Operation
     - pd low, references present
     - 391.6
     - 363.1
     - 419.3
   * - vref missing
     - vref at 0 V, iref present; hold asserted
     - 135.1
     - 134.1
     - 127.1
   * - iref missing
     - iref at 0, vref present; every copy off
     - 7.4
     - 6.8
     - 8.2
   * - Power-down
     - pd high, both references present
     - 0.072
     - 0.077
     - 0.151

A missing or late reference asserts hold, which clamps vb below M2's threshold and pulls v1, vo
and vout to vss, so no element carries current and every output sits at a defined level. In
power-down hold is asserted too, every bias copy is off, and the trim divider's and the vcmo
string's feet are open. While hold is asserted the vcmo buffer's stack and output drains are open
and vcmo is held on the string's tap. In power-down the tap carries no current and sits at vref,
so vcmo returns only 0.2 V at wake-up. With iref missing the string still runs and vcmo sits at
5/6 of vref, unbuffered. With vref missing vcmo sits at vss. The iref pin keeps its diode, so an
iref source that stays on still flows. After pd falls, vb settles within 1% in at most 6.9 us and vo in at
most 7.7 us.

5 Trim procedure
================

The cutoff rises with the code, from 0.586 MHz at code 0 to 1.621 MHz at code 63 at tt (extracted
core, R1), and the untrimmed code is 32. The trim is made once, at 27 C and 1.8 V, with the input
at vcmo.

1. Apply vdd, vref and iref, and wait 50 us for the tuning loop to settle.
2. Measure the gain at 10 kHz, then the cutoff as the first frequency above 10 kHz where the
   gain is 3 dB below it.
3. Search the code by bisection over 0 to 63. Six steps bracket 1 MHz between two adjacent
   codes. Measure the neighbours of the code nearest 1 MHz, and keep whichever of the three is
   nearest.
4. Check that the measured cutoffs rise with the code, and hold the code at the trim pins.

The search fails when it ends on code 0 or 63, since the target then lies outside the trim range.
The trim bench (benches/trim.py) makes the same search, with each cutoff from the ac bench. The
nominal parts trim to codes 33 (tt), 41 (ss) and 25 (ff), and a part 3 sigma below the ss mean of
the mismatch record to code 48.

6 Electrical characteristics
============================

The next table gives each row of the specification and the project's own rows, as tt / ss / ff
or as the worst figure with its corner. Mismatch spread is the range of the sign-off's ten
fixed-seed samples at tt, and the sigma of the mismatch record at tt, ss and ff where it has the
figure. The runs are named in section 11.

.. list-table::
   :header-rows: 1
   :widths: 20 18 13 19 20 8

   * - Parameter
     - Conditions
     - Limit
     - Figure
     - Mismatch spread
     - Run
   * - HD3 at vout
     - 200 kHz, 400 mVpp, code 32
     - at most -40 dBc
     - -51.7 / -46.8 / -53.6 dBc
     - -52.2 to -50.8 dBc; sigma 0.50 / 0.89 / 0.42 dB
     - R1, R3
   * - HD3, stretch
     - as above
     - at most -45 dBc
     - -46.8 dBc (ss), met
     -
     - R1
   * - HD3 at the trimmed code
     - as above, -40 and 85 C
     - at most -40 dBc
     - -49.1 dBc (ff, -40 C)
     -
     - R1
   * - HD3 at code 48, 85 C (own row)
     - the code of a part 3 sigma below the ss mean
     - at most -40 dBc
     - -51.7 dBc (ss)
     -
     - R1
   * - Cutoff, untrimmed
     - code 32
     - 0.85 to 1.15 MHz
     - 0.984 / 0.861 / 1.138 MHz
     - 0.954 to 1.016 MHz; sigma 2.18% / 3.68% / 1.64%
     - R1, R3
   * - Cutoff, trimmed
     - code from the 27 C, 1.8 V search
     - 0.97 to 1.03 MHz
     - 1.000 / 1.004 / 1.003 MHz (codes 33, 41, 25)
     - 0.992 to 1.008 MHz, ten samples at ss and ff
     - R1
   * - Cutoff over temperature and supply
     - trimmed code, -40 to 85 C, 1.7 to 1.9 V
     - 0.94 to 1.06 MHz
     - 0.991 to 1.015 MHz
     -
     - R1
   * - Gain at 10 kHz
     - code 32
     - -1 to 0 dB
     - -0.58 / -0.61 / -0.51 dB
     - -0.64 to -0.48 dB; sigma 0.108 / 0.177 / 0.079 dB
     - R1, R3
   * - Q at vo (own row)
     - code 32
     - 0.69 to 0.73
     - 0.708 / 0.693 / 0.727
     - sigma 0.007 / 0.011 / 0.004
     - R1, R3
   * - Output noise
     - 1 kHz to 10 MHz, 85 C
     - at most 250 uVrms
     - 185.9 / 176.3 / 196.2 uVrms
     -
     - R1
   * - Dynamic range
     - 400 mVpp over the noise, 85 C
     - at least 55 dB
     - 57.6 / 58.1 / 57.2 dB
     -
     - R1
   * - Power
     - tt, 400 mVpp at 200 kHz
     - at most 0.8 mW
     - 0.706 mW
     -
     - R1
   * - Rejection, typical
     - 200 kHz over 4 MHz, 200 mVpp each, from power-up, tt
     - at least 20 dB
     - 23.4 dB
     -
     - R1
   * - Rejection
     - as above, every corner
     - at least 20 dB
     - 23.4 / 25.5 / 21.2 dB
     -
     - R1
   * - Start-up of vb
     - supply ramp end to 1%
     - at most 50 us
     - 1.32 / 2.81 / 2.31 us
     -
     - R1
   * - Start-up of Vds1 (own row)
     - supply ramp end to 1%
     - at most 50 us
     - 1.48 / 3.21 / 2.50 us
     -
     - R1
   * - Start-up with late references (own row)
     - vref and iref 20 us after vdd
     - at most 50 us
     - 6.35 / 6.72 / 5.77 us
     -
     - R1
   * - Start-up at the code ends (own row)
     - codes 0 and 63
     - at most 50 us
     - 2.90 us (ss, code 63)
     -
     - R1
   * - Tuning loop phase margin
     - code 32
     - at least 45 deg
     - 65.8 / 62.0 / 68.6 deg
     -
     - R1
   * - Phase margin at the code ends (own row)
     - codes 0 and 63
     - at least 45 deg
     - 52.8 deg (ss, code 0)
     -
     - R1
   * - Supply current, vref missing (own row)
     - vref at 0 V, iref present, over normal
     - at most 1
     - 0.345 / 0.369 / 0.303
     -
     - R1
   * - Supply current, iref missing (own row)
     - iref at 0, vref present, over normal
     - at most 1
     - 0.019 / 0.019 / 0.020
     -
     - R1
   * - Supply current, vref late (own row)
     - before vref arrives 20 us after vdd, over normal
     - at most 1
     - 0.345 / 0.369 / 0.303
     -
     - R1
   * - Supply current in power-down (own rows)
     - pd high, settled
     - at most 1 uA at tt, 5 uA at every corner
     - 0.072 / 0.077 / 0.151 uA
     -
     - R1
   * - Wake-up of vb (own row)
     - pd falling to 1%
     - at most 10 us
     - 6.62 / 6.91 / 6.68 us
     -
     - R1
   * - Wake-up of vo (own row)
     - pd falling to 1%
     - at most 10 us
     - 7.06 / 7.69 / 6.72 us
     -
     - R1
   * - Model cutoff against transistors
     - code 32, same corner
     - at most 2%
     - 0.38 / 0.31 / 0.53%
     -
     - R1
   * - Model cutoff (own row)
     - code 32
     - 0.85 to 1.15 MHz
     - 0.980 / 0.858 / 1.132 MHz
     -
     - R1
   * - Cutoff at vo, drawn core alone
     - code 32
     - 0.85 to 1.15 MHz
     - 0.984 / 0.861 / 1.138 MHz
     -
     - R2

Every figure of R1 and R2 simulates the drawn core's extraction (capacitance only) with the
tuning block and the buffer as schematic, because those two blocks are not drawn yet. signoff's
own table labels these rows "schematic" for that reason. The stretch row is printed and gates
nothing. The mismatch record runs on the schematic.

The cutoff moves -10.8% (tt), -13.0% (ss) and -9.6% (ff) per 100 mV of input level (R7,
schematic), because each element's g follows its own current (doc/failures.rst 4.8). The untrimmed
rows hold at every corner at 1.0 V but not 10 mV either side, the trimmed cutoff row from 0.98 to
1.02 V, the Q row from 0.93 to 1.0 V, and the gain and HD3 rows from 0.9 to 1.1 V. The input's DC
level should come from vcmo.

7 Distortion
============

No row of the specification covers HD2. The filter is single-ended, so HD2 is large. The next
table gives HD2 and HD3 at vout and at vo from the tran bench at 400 mVpp and 200 kHz, code 32
(R1).

.. list-table::
   :header-rows: 1

   * - Corner
     - HD2 at vout (dBc)
     - HD3 at vout (dBc)
     - HD2 at vo (dBc)
     - HD3 at vo (dBc)
   * - tt
     - -30.1
     - -51.7
     - -30.1
     - -52.0
   * - ss
     - -27.1
     - -46.8
     - -27.1
     - -47.0
   * - ff
     - -32.4
     - -53.6
     - -32.4
     - -53.9

The follower runs on a constant sink, so its current moves 2.7 to 3.6% over the signal (margin
bench at the crossings, R5) and its own distortion is small beside the core's: HD3 at vout and at
vo agree within 0.3 dB. HD2 at vout and vo agree within 0.1 dB, so it is the core's. The
difference of each OTA's two inputs cancels the elements' second-order term only where vo follows
vin, so HD2 falls at low frequency and rises toward the cutoff.

The model records of HD3 and HD2 against amplitude and frequency (doc/records.rst, R4) were made
on the design before the bias, reference and trim work, with the 13 kOhm buffer load and HD3 at
ss near -42.5 dBc. They were not made again. The next curve is from them.

.. image:: hd_amplitude.png

A source of higher impedance than 1 kOhm adds its own pole with the input's gate capacitance of
about 0.06 pF.

8 Response and trim range
=========================

The response at code 32 at the three corners (extracted core, R1) is shown below.

.. image:: response.png

The next curve gives the cutoff against the trim code of the previous design's model records
(5-bit trim, R4), which were not made again.

.. image:: trim_codes.png

9 Model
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
real tuning loop sets at code 32 on the extracted core, runs each OTA block alone at that point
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
     - 0.9802
     - 0.9839
     - -0.38
   * - ss
     - 0.8578
     - 0.8605
     - -0.31
   * - ff
     - 1.1316
     - 1.1377
     - -0.53

On the previous design, the model's HD3 at 400 mVpp and 200 kHz lay within 1.5 dB of the
transistors' at every corner, and its cutoff within 0.58% of theirs at codes 0, 16 and 31 at every
corner and temperature (R4). Its supply current is not modelled.

10 Layout
=========

The drawn core holds G1, G2, C1 and C2 in 182.0 by 196.2 um (35,717 um2), drawn by
layout/echtra_core.py. C1 and C2 are one 3 by 8 common-centroid array of 16 um MIM units with a
ring of dummies, and each OTA's elements and mirror are common-centroid rows, with the
output pull-downs in a row of their own. The drawing has no DRC error in Magic or in the kit's
KLayout deck, and netgen matches its extraction to the schematic (R2). The tuning block and the
buffer are not drawn yet.

.. image:: echtra_core_layout.png

11 Runs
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
     - model filter of the previous design, with its extracted core's capacitors
   * - R5
     - ``make crossings`` (doc/crossings.rst)
     - schematic, at the corner crossings
   * - R6
     - ``make margins`` (doc/margins.rst)
     - schematic, operating points at the corners and crossings
   * - R7
     - ``make cmwindow`` (doc/common_mode.rst)
     - schematic, input level from 0.9 to 1.1 V

R3 and R7 were made before the core's and buffer's pull-downs moved from pd to hold. Both are
low in operation, so those runs simulate the same filter; R1, R2, R5 and R6 were made after it.

The curves are drawn by tools/plots.py: the response from R1 (``make plots``), and the
distortion and trim curves from R4. tools/plot_layout.py draws the layout.
