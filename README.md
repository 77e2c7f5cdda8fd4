# ECHTRA

ECHTRA is a second-order Butterworth gm-C low-pass channel filter for the baseband of a
narrowband receiver, on SKY130. Its cutoff is 1 MHz after trim. It is built from two
multiple-input triode-cascode OTAs (G1 and G2), two MIM capacitors of 8 pF and 4 pF, an on-chip
tuning loop with a 5-bit trim, and a source-follower buffer that drives a 2 pF ADC load. Each
OTA element is an nfet_01v8_lvt in triode under a wide cascode, so its transconductance is
beta*Vds1, and Vds1 is set by the cascode gate voltage vb. The tuning loop moves vb until a
replica pair of elements, driven at vcm plus and minus dV/2 from a resistor divider on vref, has
a transconductance of Iref'/dV. The trim code selects dV in geometric steps of 1.2%.

## 1 Block diagram

```
vin ──►┌────┐ v1  ┌────┐ vo  ┌─────┐
       │ G1 ├──┬──► G2 ├──┬──► BUF ├──► vout (2 pF ADC load)
  ┌───►└────┘  C1 └────┘  C2 └─────┘
  │      ▲          ▲      │
  └──────┼──────────┼──────┘  vo returns to the inverting inputs of G1 and G2
         │ vb, vcp  │
  ┌──────┴──────────┴──────────────────────────────────┐
  │ TUNE: trim divider and tap switch tree, replica     │◄── vref, iref, trim0..trim4
  │ pair, two-stage Miller op-amp, bias                 │
  └─────────────────────────────────────────────────────┘
```

The blocks are hand-written SPICE subcircuits under ip/, one a file. The trim divider
(ip/echtra_divider.spice) is typed out by tools/gen_divider.py.

| Block | File | Ports |
|---|---|---|
| OTA (G1, G2) | ip/echtra_ota.spice | inp inn out vb vcp vdd vss |
| Core | ip/echtra_core.spice | vin v1 vo vb vcp vdd vss |
| Tuning | ip/echtra_tune.spice | vref iref trim0 trim1 trim2 trim3 trim4 vb vbr vcp vdd vss |
| Trim divider | ip/echtra_divider.spice | vref vp vn vcm trim0 trim1 trim2 trim3 trim4 vdd vss |
| Op-amp | ip/echtra_opamp.spice | inp inn out vbn vdd vss |
| Buffer | ip/echtra_buf.spice | in out vbn vdd vss |
| Top | ip/echtra.spice | vin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd vss |

The IP's pins are listed in the next table.

| Pin | Type | Value |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | 0 V |
| vin | input | common mode 1.0 V, at most 400 mVpp |
| vout | output | about 0.5 V common mode, into 2 pF |
| vref | input | 1.2 V, 7 uA |
| iref | input | 10 uA into the pin |
| trim0 to trim4 | input | 0 or vdd, code 16 untrimmed |

## 2 Results

The table gives every row of the specification at the tt, ss and ff corners. Every figure
comes from the schematic, in the sign-off run `signoff run signoff/echtra.toml` of the first
cut (build/signoff/echtra/spec/table.md), which ends SIGNOFF OPEN. Open rows are listed in
signoff/pending with their reasons. The corners are tt at 1.8 V and 27 C, ss at 1.7 V and -40 C
with high resistors and capacitors, and ff at 1.9 V and 85 C with low ones. Noise rows run at
85 C at each corner.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| HD3, 200 kHz, 400 mVpp | at most -40 dBc | -45.9 | -41.1 | -47.7 | met |
| HD3, 10 mismatch samples at tt | at most -40 dBc | -47.2 to -45.0 | | | met |
| HD3, stretch | at most -45 dBc | -45.9 | -41.1 | -47.7 | missed at ss (stretch, gates nothing) |
| HD3 at the trimmed code, -40 C and 85 C (own row) | at most -40 dBc | -44.2, -46.3 | no figure | -44.2, -47.1 | open: the trim search ends on code 31 at ss |
| Cutoff at code 16 | 0.85 to 1.15 MHz | 0.963 | 0.783 | 1.182 | open |
| Cutoff at code 16, 10 mismatch samples at tt | 0.85 to 1.15 MHz | 0.881 to 1.078 | | | met |
| Cutoff after the 27 C trim | 0.97 to 1.03 MHz | 0.999 (code 19) | no figure | 1.004 (code 7) | open |
| Cutoff over -40 to 85 C and 1.7 to 1.9 V after trim | 0.94 to 1.06 MHz | 0.937 to 1.042 | no figure | 0.939 to 1.058 | open |
| Gain at 10 kHz | -1 to 0 dB | -0.50 | -0.86 | -0.25 | met |
| Gain at 10 kHz, 10 mismatch samples at tt | -1 to 0 dB | -0.72 to -0.35 | | | met |
| Output noise, 1 kHz to 10 MHz, 85 C | at most 250 uVrms | 164.8 | 158.6 | 170.3 | met |
| Dynamic range, 85 C | at least 55 dB | 58.7 | 59.0 | 58.4 | met |
| Power | at most 0.8 mW | 0.363 | | | met |
| Model cutoff against transistors | at most 2% | | | | open: no model yet |
| 200 kHz over 4 MHz from power-up | at least 20 dB | 25.0 | 27.9 | 21.9 | met |
| Start-up of vb to 1% | at most 50 us | 0.07 | 0.22 | 0.05 | met |
| Tuning loop phase margin | at least 45 deg | 73.3 | 68.7 | 77.3 | met |
| Phase margin at codes 0 and 31 (own row) | at least 45 deg | 68.0, 77.3 | 62.6, 73.8 | 72.9, 80.4 | met |
| Start-up at codes 0 and 31 (own row) | at most 50 us | 0.12, 0.06 | 0.84, 0.28 | 0.04, 0.07 | met |

## 3 Use

`make sim` runs the whole IP at the typical corner and prints its cutoff, gain at 10 kHz, HD3
and power. `make test` builds the gm/ID tables, runs the project's own tests with pytest, and
then `signoff run` on every configuration in signoff/. It fails on SIGNOFF FAIL or SIGNOFF
ERROR. `make crossings` runs the shortest benches at the corner crossings outside CI
(doc/crossings.rst).

The tools below must be on the machine. `.ci/run` installs make and the Python packages
(numpy, pytest, into build/venv) and checks for the rest.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| SKY130 PDK under PDK_ROOT | the combined device models |
| signoff | the project's sign-off |
| Python 3 with numpy and pytest | gm/ID tables, measurements and tests |
| make | build and test entry points |

signoff is the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and SIGNOFF FAIL
or SIGNOFF ERROR fails CI.

## 4 Files

| Folder | Contents |
|---|---|
| ip/ | the circuit, one block a file |
| benches/ | ngspice testbenches, their post-processing and the trim search |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tools/ | gm/ID tables, model headers, measurements, the divider generator and the crossings |
| tests/ | pytest tests, with their own inputs in tests/cases/ |
| doc/ | design review, design failures and crossing runs |
