# ECHTRA

ECHTRA is a second-order Butterworth gm-C low-pass channel filter for the baseband of a narrowband
receiver, on SKY130. Its cutoff is 1 MHz after trim. It is built from two multiple-input
triode-cascode OTAs (G1 and G2), two MIM capacitor banks of about 8.9 pF and 3.8 pF, an on-chip
tuning loop with a 5-bit trim, and a source-follower buffer that drives a 2 pF ADC load. Each OTA
element is an nfet_01v8_lvt in triode under two cascodes, so its transconductance is beta*Vds1,
and Vds1 is set by the lower cascode's gate voltage vb. The tuning loop moves vb until a replica
built from the same elements, driven at vcm plus and minus dV/2 from a resistor divider on vref,
has a transconductance of Iref'/(2*dV), with Iref' = 2*iref. The trim code selects dV in geometric
steps of 1.6%. doc/tuning.rst describes the loop and why G is absolute.

## 1 Block diagram

```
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
```

The blocks are hand-written SPICE subcircuits under ip/, one a file. The trim divider
(ip/echtra_divider.spice) is typed out by tools/gen_divider.py. The core (G1, G2, C1 and C2) is
drawn by layout/echtra_core.py, and doc/echtra_core_layout.png shows the drawing.

| Block | File | Ports |
|---|---|---|
| Element (OTAs and replica) | ip/echtra_element.spice | top in vb vbc vss |
| OTA (G1, and G2 as echtra_ota_fast) | ip/echtra_ota.spice | inp inn out vb vbc vcp vdd vss |
| Core | ip/echtra_core.spice | vin v1 vo vb vbc vcp vdd vss |
| Tuning | ip/echtra_tune.spice | vref iref trim0 trim1 trim2 trim3 trim4 vb vbr vbc vcp vdd vss |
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

ECHTRA has no digital logic, because the trim code is applied at its pins, so the sign-off's
logic checks do not apply. doc/datasheet.rst is the datasheet: operating conditions, the trim
procedure, the electrical characteristics with their mismatch spread, distortion, the model and
the layout.

## 2 Results

The next table gives every row of the specification and the project's own rows at the tt, ss
and ff corners, at code 16 unless the row trims. The extracted figures come from the sign-off
run `signoff run signoff/echtra.toml` of this commit, which simulates the extracted core with
the tuning block and buffer as schematic and ends SIGNOFF PASS. signoff's own table labels these
figures "schematic", because two of the three blocks are not drawn. The schematic figures come
from `signoff sim signoff/echtra.toml BENCH --schematic`. The model rows' schematic figures were
run on this commit, and the others on the commit before the model was added, whose circuits and
bench decks this commit leaves as they were. The corners are tt at 1.8 V and 27 C, ss at 1.7 V
and -40 C with high resistors and capacitors, and ff at 1.9 V and 85 C with low ones. Noise rows
run at 85 C at each corner.

| Row | Limit | Extracted tt / ss / ff | Schematic tt / ss / ff | Status |
|---|---|---|---|---|
| HD3, 200 kHz, 400 mVpp (dBc) | at most -40 | -46.0 / -42.5 / -48.3 | -46.9 / -43.4 / -49.2 | met |
| HD3, 10 mismatch samples at tt (dBc) | at most -40 | -46.6 to -45.1 | | met |
| HD3, stretch (dBc) | at most -45 | -46.0 / -42.5 / -48.3 | -46.9 / -43.4 / -49.2 | missed at ss (stretch, gates nothing) |
| Cutoff at code 16 (MHz) | 0.85 to 1.15 | 0.982 / 0.854 / 1.147 | 0.992 / 0.864 / 1.154 | met (extracted) |
| Cutoff at code 16, 10 mismatch samples at tt (MHz) | 0.85 to 1.15 | 0.945 to 1.018 | | met |
| Cutoff after the 27 C trim (MHz) | 0.97 to 1.03 | 0.998 / 1.003 / 1.002 (codes 17, 25, 9) | 1.008 / 0.996 / 0.996 (codes 17, 24, 8) | met |
| Cutoff over -40 to 85 C and 1.7 to 1.9 V after trim (MHz) | 0.94 to 1.06 | 0.979 to 1.025 | 0.976 to 1.023 | met |
| Gain at 10 kHz (dB) | -1 to 0 | -0.52 / -0.50 / -0.53 | -0.52 / -0.50 / -0.54 | met |
| Gain at 10 kHz, 10 mismatch samples at tt (dB) | -1 to 0 | -0.74 to -0.32 | | met |
| Output noise, 1 kHz to 10 MHz, 85 C (uVrms) | at most 250 | 144.9 / 136.4 / 154.2 | 148.1 / 139.6 / 157.3 | met |
| Dynamic range, 85 C (dB) | at least 55 | 59.8 / 60.3 / 59.3 | 59.6 / 60.1 / 59.1 | met |
| Power (mW) | at most 0.8 | 0.598 | 0.598 | met |
| Model cutoff against transistors (%) | at most 2 | 0.28 / 0.00 / 0.57 | 0.00 / 0.00 / 0.03 | met |
| 200 kHz over 4 MHz from power-up (dB) | at least 20 | 23.6 / 25.7 / 21.3 | 23.4 / 25.5 / 21.1 | met |
| Start-up of vb to 1% (us) | at most 50 | 0.97 / 1.71 / 1.00 | 0.96 / 1.69 / 0.99 | met |
| Tuning loop phase margin (deg) | at least 45 | 57.7 / 60.0 / 60.8 | 57.8 / 60.1 / 60.8 | met |
| Q at vo (own row) | 0.69 to 0.73 | 0.708 / 0.693 / 0.729 | 0.705 / 0.691 / 0.723 | met, with 0.003 and 0.001 to spare |
| Start-up of the replica's Vds1 to 1% (own row, us) | at most 50 | 1.31 / 1.81 / 1.10 | 1.31 / 1.78 / 1.08 | met |
| Vds1 to 1% with vref and iref 20 us late (own row, us) | at most 50 | 1.38 / 1.85 / 1.15 | 1.35 / 1.81 / 1.12 | met |
| Phase margin at codes 0 and 31 (own row, deg) | at least 45 | 52.7, 62.3 / 54.9, 64.5 / 57.3, 64.3 | 52.8, 62.3 / 55.0, 64.5 / 57.4, 64.4 | met |
| Start-up at codes 0 and 31 (own row, us) | at most 50 | 0.89, 1.10 / 1.70, 1.75 / 0.90, 1.20 | 0.88, 1.09 / 1.67, 1.73 / 0.88, 1.19 | met |
| HD3 at the trimmed code, -40 C and 85 C (own row, dBc) | at most -40 | -44.9, -46.0 / -43.6, -42.1 / -45.4, -47.8 | -45.6, -47.1 / -44.4, -43.4 / -45.8, -48.5 | met |
| Model filter's cutoff at code 16 (own row, MHz) | 0.85 to 1.15 | 0.980 / 0.854 / 1.140 | 0.991 / 0.864 / 1.154 | met (extracted) |

The model rows come from the model bench (benches/model.py). Its figures are the model's, with
OTA terms from block simulations at the operating point that the real tuning loop sets on the
extracted core (or on the schematic, in the schematic column), and the transistor cutoff that it
is compared with.

The drawn core has its own sign-off, `signoff run signoff/echtra_core.toml`, which ends SIGNOFF
PASS on this commit. Magic and the kit's KLayout deck find no DRC error, netgen matches the
extraction to ip/echtra_core.spice, the planted open via is caught by LVS, and the cutoff at vo
reads 0.854 to 1.147 MHz over the three corners (extracted). The core is 182.0 by 186.4 um.

Longer records run outside CI, each written by its own make target into doc/. They are the
mismatch record (doc/mismatch.rst, schematic, 60 seeds at tt and 20 at ss and ff), the
convergence run (doc/convergence.rst, schematic), the crossings (doc/crossings.rst,
schematic), and the model records (doc/records.rst, model): HD3 and HD2 against amplitude and
frequency, and the cutoff at every trim code at each corner and at -40, 27 and 85 C.
doc/failures.rst keeps every design failure and the figures that are met with little margin.

## 3 Use

`make sim` runs the whole IP at the typical corner and prints its cutoff, gain at 10 kHz, HD3
and power. `make test` builds the gm/ID tables, the core's GDS and the compiled OTA model
(build/model/echtra_ota.osdi, from model/echtra_ota.va by OpenVAF), runs the project's own tests
with pytest, and then `signoff run` on every configuration in signoff/. It fails on SIGNOFF FAIL
or SIGNOFF ERROR. Both commands first build a Python venv in build/venv from requirements.txt,
and put it ahead on PATH for everything that they run.

The targets below run outside CI.

| Target | Runs | Time on 8 cores |
|---|---|---|
| `make layout` | layout/echtra_core.py, writing build/gds/echtra_core.gds | seconds |
| `make probe` | replica g, Iref' and the OTAs' G at each corner and supply (extracted core), and the triode margin (schematic) | 3 minutes |
| `make crossings` | every bench at the corner crossings (doc/crossings.rst) | 2 minutes |
| `make mismatch` | ac and tran with fixed seeds, writing doc/mismatch.rst | 6 minutes |
| `make convergence` | each transient bench by method and step, writing doc/convergence.rst | 35 minutes |
| `make check-divider` | every trim code at tt, ss and ff | 14 minutes |
| `make records` | the model records, writing doc/records.rst and two of the datasheet's curves | 25 minutes, measured on 2 cores |
| `make plots` | the datasheet's response curve from the last sign-off run | seconds |

The tools below must be on the machine. `.ci/run` installs make and python3-venv, and the
Makefile installs the Python packages (numpy, pytest, gdstk and matplotlib) into its venv.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| SKY130 PDK under PDK_ROOT | the combined device models, the layer map and the DRC decks |
| Magic, netgen and KLayout | DRC, extraction and LVS, run by signoff |
| signoff | the project's sign-off |
| OpenVAF | compiles the Verilog-A OTA model for ngspice |
| Python 3 with numpy, pytest, gdstk and matplotlib | gm/ID tables, measurements, the drawing, the datasheet's curves and tests |
| make | build and test entry points |

signoff is the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and SIGNOFF FAIL
or SIGNOFF ERROR fails CI.

## 4 Files

| Folder | Contents |
|---|---|
| ip/ | the circuit, one block a file |
| model/ | the Verilog-A model of one OTA |
| layout/ | the core's drawing script |
| benches/ | ngspice testbenches, their post-processing, the trim search, the model bench and the model records |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tools/ | gm/ID tables, model headers, measurements, the divider generator, the OTA model's terms, the records and the plots |
| tests/ | pytest tests, with their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet and its curves, design review, tuning, design failures, and the crossings, mismatch, convergence and model records |
