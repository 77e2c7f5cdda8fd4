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
| vref | input | 1.2 V, 4.5 uA |
| iref | input | 10 uA into the pin |
| trim0 to trim4 | input | 0 or vdd, code 16 untrimmed |

## 2 Results

The table gives every row of the specification with its worst figure over the tt, ss and ff
corners. Every figure comes from the schematic, in the sign-off run `signoff run
signoff/echtra.toml` of this commit (build/signoff/echtra/spec/table.md). Open rows are listed
in signoff/pending with their reasons.

RESULTS_TABLE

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
