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
     - vcmo; on the schematic the untrimmed cutoff row holds from 1.00 to 1.01 V (section 6), and
       on the extracted core it fails at 1.01 V at ss
   * - Input amplitude
     - at most 400 mVpp for the HD3 limit
   * - Input source
     - 1 kOhm
   * - Output load
     - 2 pF
   * - vref
     - 1.2 V from a low-impedance source; the loop is held below 0.6 vdd (1.02 to 1.14 V)
   * - iref
     - 10 uA from a high-impedance source
   * - Trim pins and pd
     - driven through 1 kOhm to 0 V or vdd

The corners are tt (1.8 V, 27 C, typical resistors and capacitors), ss (1.7 V, -40 C, high
resistors and capacitors) and ff (1.9 V, 85 C, low resistors and capacitors). Noise is taken at
85 C at each corner.

Before trim the cutoff follows iref/vref, because the loop sets G to Iref'/(2*dV) and dV is a
fixed share of vref: a vref 5% high gives a cutoff about 5% low, and iref 5% high one about 5%
high. The trim, made once with the part's own references, takes that error out with the rest.
vref's working range is from 0.6 vdd, below which hold stays asserted, to the 1.2 V of the
specification and the few percent above it that the trim's reach allows.

4 Modes
=======

The supply current (from vdd and vref together, settled) in each mode is given in the next table
(refs and pd benches, R1). The iref pin's own diode current is not counted.

.. list-table::
   :header-rows: 1

   * - Mode
     - Condition
     - tt (uA)
     - ss (uA)
     - ff (uA)
   * - Operation
     - pd low, references present
     - 286.6
     - 263.4
     - 310.9
   * - vref missing
     - vref at 0 V, iref present; hold asserted
     - 63.9
     - 63.0
     - 65.6
   * - iref missing
     - iref at 0, vref present; every copy off
     - 9.1
     - 8.4
     - 10.1
   * - Power-down
     - pd high, both references present
     - 0.283
     - 0.256
     - 0.734

hold is asserted from the start of a supply ramp and stays asserted until vdd is above 1.44 to
1.56 V, vref is above 0.6 vdd (1.02 V at 1.7 V, 1.14 V at 1.9 V) and iref flows, and it is
asserted in power-down. It clamps vb to vss and pulls v1, vo and vout to vss, so no element
carries current and every output sits at a defined level. It makes exactly one transition at
every release (ramp and wake bench rows, R1). In power-down every bias copy is cut between its two
devices while its gates stay on the iref pin, and the trim divider's, the vcmo string's and the
supply detector's feet are open. The op-amp's preset, an eighth of a unit, stays on, so wake-up
starts from the same state however long the power-down lasted. The iref pin keeps its diode, so an
iref source that stays on still flows.

vcmo's level in each mode is given in the next table (runs of the tuning block at tt, ss and ff,
schematic).

.. list-table::
   :header-rows: 1

   * - Mode
     - vcmo
   * - Operation
     - 5/6 of vref, buffered, within 0.5 mV for 10 uA either way
   * - Power-down
     - vref, through the tap, unbuffered
   * - vref missing
     - not driven; held through the tap's pfet switch, between vss and about a pfet threshold
       above it
   * - iref missing
     - 5/6 of vref, unbuffered

After pd falls, vb settles within 0.1% in at most 6.1 us, and vo and vout within 1 mV in at most
6.6 and 6.0 us, at the tt, ss and ff corners (wake bench, R1), and vo in up to 9.1 us at the
crossings of the range (R5). After a 1 us supply ramp vout settles within 1 mV in at most
12.1 us, and vb overshoots its final value by at most 34.9 mV (startup bench, R1).

5 Trim procedure
================

The cutoff rises with the code, from 0.589 MHz at code 0 to 1.628 MHz at code 63 at tt, 0.512 to
1.423 MHz at ss and 0.680 to 1.896 MHz at ff (schematic, R8), and the untrimmed code is 32. The trim
is made once, at 27 C and 1.8 V, with the input at vcmo.

1. Apply vdd, vref and iref, and wait 50 us for the tuning loop to settle.
2. Measure the gain at 10 kHz, then the cutoff as the first frequency above 10 kHz where the
   gain is 3 dB below it.
3. Search the code by bisection over 0 to 63. Six steps bracket 1 MHz between two adjacent
   codes. Measure the neighbours of the code nearest 1 MHz, and keep whichever of the three is
   nearest.
4. Check that the measured cutoffs rise with the code, and hold the code at the trim pins.

The search fails when it ends on code 0 or 63, since the target then lies outside the trim range.
The trim bench (benches/trim.py) makes the same search, with each cutoff from the ac bench. The
nominal parts trim to codes 33 (tt), 41 (ss) and 25 (ff) (R1), and a part 3 sigma below the ss
mean of the mismatch record to code 50 (R8).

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
     - -51.4 / -46.5 / -53.5 dBc
     - -51.9 to -50.3 dBc; sigma 0.56 / 1.01 / 0.46 dB
     - R1, R3
   * - HD3, stretch
     - as above
     - at most -45 dBc
     - -46.5 dBc (ss), met
     -
     - R1
   * - HD3 at the trimmed code
     - as above, -40 and 85 C
     - at most -40 dBc
     - -48.7 dBc (ff, -40 C)
     -
     - R1
   * - HD3 at code 50, 85 C (own row)
     - the code of a part 3 sigma below the ss mean (R8)
     - at most -40 dBc
     - -54.8 / -51.6 / -54.8 dBc
     -
     - R10
   * - Cutoff, untrimmed
     - code 32
     - 0.85 to 1.15 MHz
     - 0.979 / 0.856 / 1.133 MHz
     - 0.938 to 1.005 MHz; sigma 2.69% / 4.40% / 1.94%
     - R1, R3
   * - Cutoff, trimmed
     - code from the 27 C, 1.8 V search
     - 0.97 to 1.03 MHz
     - 0.996 / 0.999 / 1.000 MHz (codes 33, 41, 25)
     - 0.992 to 1.008 MHz, ten samples at ss and ff
     - R1
   * - Cutoff over temperature and supply
     - trimmed code, -40 to 85 C, 1.7 to 1.9 V
     - 0.94 to 1.06 MHz
     - 0.987 to 1.011 MHz
     -
     - R1
   * - Gain at 10 kHz
     - code 32
     - -1 to 0 dB
     - -0.45 / -0.48 / -0.37 dB
     - -0.50 to -0.34 dB; sigma 0.108 / 0.176 / 0.082 dB
     - R1, R3
   * - Q at vo (own row)
     - code 32
     - 0.69 to 0.73
     - 0.705 / 0.691 / 0.724
     - sigma 0.007 / 0.011 / 0.004; 12 of 20 ss samples below 0.69
     - R1, R3
   * - Output noise
     - 1 kHz to 10 MHz, 85 C
     - at most 250 uVrms
     - 183.0 / 172.4 / 194.4 uVrms
     -
     - R1
   * - Output noise, budget (own row)
     - as above, tt
     - at most 170 uVrms
     - 183.0 uVrms, open
     -
     - R1
   * - Dynamic range
     - 400 mVpp over the noise, 85 C
     - at least 55 dB
     - 57.8 / 58.3 / 57.2 dB
     -
     - R1
   * - Dynamic range, budget (own row)
     - as above, tt
     - at least 58.5 dB
     - 57.8 dB, open
     -
     - R1
   * - Power
     - tt, 400 mVpp at 200 kHz
     - at most 0.8 mW
     - 0.517 mW
     -
     - R1
   * - Power, budget (own row)
     - as above
     - at most 0.55 mW
     - 0.517 mW
     -
     - R1
   * - Supply rejection, vout over vdd (own rows)
     - 10 kHz / 200 kHz / 1 MHz
     - at most -35 dB
     - -52.2, -36.0, -44.7 / -47.5, -36.3, -44.7 / -47.8, -34.8, -42.5 dB; 200 kHz open at ff
     -
     - R1
   * - Supply rejection at 10 MHz (own row)
     - vout over vdd
     - at most -30 dB
     - -35.7 / -36.3 / -35.0 dB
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
     - 7.98 / 11.72 / 6.21 us
     -
     - R1
   * - Start-up with late references (own row)
     - vref and iref 20 us after vdd, vb to 0.1%
     - at most 50 us
     - 9.74 / 12.31 / 7.99 us
     -
     - R1
   * - Start-up at the code ends (own row)
     - codes 0 and 63
     - at most 50 us
     - 12.46 us (ss, code 63)
     -
     - R1
   * - Supply ramp of 1 us (own rows)
     - vb over final; supply peak over final; vout to 1 mV; hold edges
     - 50 mV; 1.2; 50 us; exactly 2
     - 34.9 mV (ff); 1.056 (ff); 12.1 us (ss); 2
     -
     - R1
   * - Supply ramp of 100 us (own rows)
     - as above
     - 50 mV; 1.2; 50 us; exactly 2
     - 2.7 mV (ss); 1.00; 3.3 us (ss); 2
     -
     - R1
   * - Wake-up (own rows)
     - from the powered-down operating point: hold edges; vb to 0.1%; vo and vout to 1 mV
     - exactly 1; at most 10 us each
     - 1; 6.09 / 6.09 / 5.70 us; vo 6.42 / 6.65 / 6.25 us; vout 5.17 / 5.61 / 5.99 us
     -
     - R1
   * - Tuning loop phase margin
     - code 32
     - at least 45 deg
     - 59.3 / 64.3 / 55.7 deg
     -
     - R1
   * - Phase margin at the code ends (own row)
     - codes 0 and 63
     - at least 45 deg
     - 49.8 deg (ff, code 0)
     -
     - R1
   * - Supply current, vref missing (own row)
     - vref at 0 V, iref present, over normal
     - at most 1
     - 0.223 / 0.239 / 0.211
     -
     - R1
   * - Supply current, iref missing (own row)
     - iref at 0, vref present, over normal
     - at most 1
     - 0.032 / 0.032 / 0.033
     -
     - R1
   * - Supply current, vref late (own row)
     - before vref arrives 20 us after vdd, over normal
     - at most 1
     - 0.223 / 0.239 / 0.210
     -
     - R1
   * - Supply current in power-down (own rows)
     - pd high, settled; the iref pin's diode not counted
     - at most 1 uA at tt, 5 uA at every corner
     - 0.283 / 0.256 / 0.734 uA
     -
     - R1
   * - vcmo under load (own rows)
     - plus and minus 10 uA DC
     - at most 2 mV
     - 0.17, 0.29 / 0.50, 0.40 / 0.19, 0.29 mV
     -
     - R1
   * - vcmo less 5/6 of vref (own row)
     - ten mismatch samples at tt
     - at most 5 mV
     -
     - 0.35 to 2.20 mV
     - R1
   * - Model cutoff against transistors
     - code 32, same corner
     - at most 2%
     - 0.36 / 0.26 / 0.50%
     -
     - R1
   * - Model cutoff (own row)
     - code 32
     - 0.85 to 1.15 MHz
     - 0.976 / 0.854 / 1.128 MHz
     -
     - R1
   * - Cutoff at vo, drawn core alone
     - code 32
     - 0.85 to 1.15 MHz
     - 0.982 / 0.858 / 1.137 MHz
     -
     - R2

Every figure of R1 and R2 simulates the drawn core's extraction (capacitance only) with the
tuning block and the buffer as schematic, because those two blocks are not drawn yet. signoff's
own table labels these rows "schematic" for that reason. The stretch row is printed and gates
nothing. The mismatch record runs on the schematic. Three own rows are open and stand in
signoff/pending: the noise and dynamic range budgets, which three attempts show out of reach
without a core that costs Q or power, and the supply rejection at 200 kHz at ff, set by the vcmo
buffer (doc/failures.rst 6.7 and 6.8).

The cutoff moves -10.8% (tt), -13.1% (ss) and -9.6% (ff) per 100 mV of input level (R7,
schematic), because each element's g follows its own current (doc/failures.rst 4.8). On the
schematic the untrimmed cutoff row holds at every corner from 1.00 to 1.01 V (on the extracted
core it fails at 1.01 V at ss), the trimmed cutoff row from 0.98 to 1.02 V, and the gain and HD3
rows from 0.9 to 1.1 V. The Q row holds at no level
at every corner on the schematic, where ss reads 0.688 at 1.0 V, while the extracted core of R1
reads 0.691 there. The input's DC level should therefore come from vcmo, whose offset from 5/6 of
vref is 0.35 to 2.20 mV over ten samples at tt (R1).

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
     - -30.2
     - -51.4
     - -30.2
     - -51.6
   * - ss
     - -27.3
     - -46.5
     - -27.2
     - -46.7
   * - ff
     - -32.6
     - -53.5
     - -32.6
     - -53.6

The follower runs on a constant sink, so its current moves 5.1 to 6.0% peak to peak over the
signal (margin bench at the crossings, R5), and its drain follows its source under the bootstrapped
cascode. Its own distortion is small beside the core's: HD3 at vout and at vo agree within 0.2 dB.
HD2 at vout and vo agree within 0.1 dB, so it is the core's. The difference of each OTA's two inputs
cancels the elements' second-order term only where vo follows vin, so HD2 falls at low frequency and
rises toward the cutoff.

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
     - 0.9759
     - 0.9794
     - -0.36
   * - ss
     - 0.8539
     - 0.8562
     - -0.26
   * - ff
     - 1.1278
     - 1.1335
     - -0.50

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
     - ``signoff run signoff/echtra.toml``, in the CI run of commit f8cdbe1, whose circuits are
       those of this document
     - extracted core, tuning block and buffer as schematic; model rows from the model bench
   * - R2
     - ``signoff run signoff/echtra_core.toml``, in the same CI run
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
   * - R8
     - ``make reach`` (doc/trim_reach.rst)
     - schematic, codes 0, 32 and 63 at tt, ss and ff, and the triode margin at ss, 85 C, 1.7 V
   * - R9
     - ``make power-noise`` (doc/power_noise.rst)
     - schematic, supply current of each block and noise by device at tt
   * - R10
     - ``signoff sim signoff/echtra.toml tran --at temp=85 --at code=50``, after the row moved
       from code 48 to the code of R8
     - as R1

R3 and R5 to R10 were made on the circuits of R1. R4 was made on an earlier design and was not
made again.

The curves are drawn by tools/plots.py: the response from R1 (``make plots``), and the
distortion and trim curves from R4. tools/plot_layout.py draws the layout.
