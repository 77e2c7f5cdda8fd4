# ECHTRA

ECHTRA is a second-order Butterworth gm-C low-pass channel filter for the baseband of a narrowband
receiver, on SKY130. Its cutoff is 1 MHz after trim. It is built from two multiple-input
triode-cascode OTAs (G1 and G2), two MIM capacitor banks of about 8.9 pF and 3.7 pF, an on-chip
tuning loop with a 6-bit trim, and a source-follower buffer that drives a 2 pF ADC load. Each OTA
element is an nfet_01v8_lvt in triode under two cascodes, so its transconductance is beta*Vds1,
and Vds1 is set by the lower cascode's gate voltage vb. The tuning loop moves vb until a replica
built from the same elements, driven at vcm plus and minus dV/2 from a resistor divider on vref,
has a transconductance of Iref'/(2*dV), with Iref' = 1.75*iref. The trim code selects dV in
geometric steps of 1.6%. Every bias comes from iref alone, and a pin pd powers the IP down. A
pin vcmo gives the stage before the input common mode that the replica is tuned at.
doc/tuning.rst describes the loop, the bias and why G is absolute.

## 1 Block diagram

```
vin ──►┌────┐ v1  ┌────┐ vo  ┌─────┐
       │ G1 ├──┬──► G2 ├──┬──► BUF ├──► vout (2 pF ADC load)
  ┌───►└────┘  C1 └────┘  C2 └─────┘
  │      ▲          ▲      │     ▲ vbl
  └──────┼──────────┼──────┘  vo returns to the inverting inputs of G1 and G2
         │ vb, vbc, vcp        │
  ┌──────┴──────────┴──────────┴────────────────────────┐
  │ TUNE: trim divider and tap switch tree, replica     │◄── vref, iref, pd, trim0..trim5
  │ elements, two-stage op-amp, bias, hold, vcmo buffer │──► vcmo
  └─────────────────────────────────────────────────────┘
```

The blocks are hand-written SPICE subcircuits under ip/, one a file. The trim divider
(ip/echtra_divider.spice) is typed out by tools/gen_divider.py. The core (G1, G2, C1 and C2) is
drawn by layout/echtra_core.py, and doc/echtra_core_layout.png shows the drawing. The blocks'
ports are listed in the next table.

| Block | File | Ports |
|---|---|---|
| Element (OTAs and replica) | ip/echtra_element.spice | top in vb vbc vss |
| OTA (G1, and G2 as echtra_ota_fast) | ip/echtra_ota.spice | inp inn out vb vbc vcp pd vdd vss |
| Core | ip/echtra_core.spice | vin v1 vo vb vbc vcp pd vdd vss |
| Tuning | ip/echtra_tune.spice | vref iref pd trim0 trim1 trim2 trim3 trim4 trim5 vb vbr vbc vcp vbl vcmo hold vdd vss |
| Trim divider | ip/echtra_divider.spice | vref vp vn vcm on trim0 trim1 trim2 trim3 trim4 trim5 vdd vss |
| Op-amp | ip/echtra_opamp.spice | inp inn out vbl nbias pre hold holdb vdd vss |
| Buffer | ip/echtra_buf.spice | in out vbn pd dnw vdd vss |
| Top | ip/echtra.spice | vin vout vcmo vref iref pd trim0 trim1 trim2 trim3 trim4 trim5 vdd vss |

The IP's pins are listed in the next table.

| Pin | Type | Value |
|---|---|---|
| vin | input | common mode at vcmo, at most 400 mVpp |
| vout | output | about 0.5 V common mode, into 2 pF |
| vcmo | output | 5/6 of vref (1.0 V) for the stage before, which draws no DC current from it |
| vref | input | 1.2 V, 7 uA |
| iref | input | 10 uA into the pin |
| pd | input | 0 V in operation, vdd in power-down |
| trim0 to trim5 | input | 0 or vdd, code 32 untrimmed |
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | 0 V |

ECHTRA holds no clocked or Verilog logic. The trim code and pd are static levels at its pins, and
the few static gates that use them (the trim complements and the hold gate) are transistors in the
tuning block, exercised by its benches, so the sign-off's logic checks do not apply.
doc/datasheet.rst is the datasheet: operating conditions, modes, the trim procedure, the
electrical characteristics with their mismatch spread, distortion, the model and the layout.

## 2 Results

The next table gives every row of the specification and the project's own rows at the tt, ss
and ff corners, at code 32 unless the row trims. The figures come from the sign-off run
`signoff run signoff/echtra.toml` in the CI run of commit f8cdbe1, whose circuits are those of
this commit (42 minutes for the whole CI run on 8 cores, shared with the mismatch and crossing
records). It simulates the extracted core with the tuning block and buffer as schematic, and ends
SIGNOFF OPEN: every row that fails stands in signoff/pending. signoff's own table labels these
figures "schematic", because two of the three blocks are not drawn. The corners are tt at 1.8 V
and 27 C, ss at 1.7 V and -40 C with high resistors and capacitors, and ff at 1.9 V and 85 C with
low ones. Noise rows run at 85 C at each corner. Supply current is the current from vdd and vref
together, without the iref pin's diode.

| Row | Limit | Extracted tt / ss / ff | Status |
|---|---|---|---|
| HD3, 200 kHz, 400 mVpp (dBc) | at most -40 | -51.4 / -46.5 / -53.5 | met |
| HD3, 10 mismatch samples at tt (dBc) | at most -40 | -51.9 to -50.3 | met |
| HD3, stretch (dBc) | at most -45 | -51.4 / -46.5 / -53.5 | met (stretch, gates nothing) |
| Cutoff at code 32 (MHz) | 0.85 to 1.15 | 0.979 / 0.856 / 1.133 | met |
| Cutoff at code 32, 10 mismatch samples at tt (MHz) | 0.85 to 1.15 | 0.938 to 1.005 | met |
| Cutoff after the 27 C trim (MHz) | 0.97 to 1.03 | 0.996 / 0.999 / 1.000 (codes 33, 41, 25) | met |
| Cutoff over -40 to 85 C and 1.7 to 1.9 V after trim (MHz) | 0.94 to 1.06 | 0.987 to 1.011 | met |
| Gain at 10 kHz (dB) | -1 to 0 | -0.45 / -0.48 / -0.37 | met |
| Gain at 10 kHz, 10 mismatch samples at tt (dB) | -1 to 0 | -0.50 to -0.34 | met |
| Output noise, 1 kHz to 10 MHz, 85 C (uVrms) | at most 250 | 183.0 / 172.4 / 194.4 | met |
| Dynamic range, 85 C (dB) | at least 55 | 57.8 / 58.3 / 57.2 | met |
| Power (mW) | at most 0.8 | 0.517 | met |
| Model cutoff against transistors (%) | at most 2 | 0.36 / 0.26 / 0.50 | met |
| 200 kHz over 4 MHz from power-up (dB) | at least 20 | 23.4 / 25.5 / 21.2 | met |
| Start-up of vb to 1% (us) | at most 50 | 7.98 / 11.72 / 6.21 | met |
| Tuning loop phase margin (deg) | at least 45 | 59.3 / 64.3 / 55.7 | met |
| Q at vo (own row) | 0.69 to 0.73 | 0.705 / 0.691 / 0.724 | met, with 0.001 to spare at ss |
| vb to 0.1% with vref and iref 20 us late (own row, us) | at most 50 | 9.74 / 12.31 / 7.99 | met |
| 1 us supply ramp: vb over final (own row, mV) | at most 50 | 20.7 / 10.3 / 34.9 | met |
| 1 us supply ramp: supply current peak over final (own row) | at most 1.2 | 1.045 / 1.053 / 1.056 | met |
| 1 us supply ramp: vout to 1 mV (own row, us) | at most 50 | 7.69 / 12.10 / 5.34 | met |
| 1 us supply ramp: hold edges (own row) | exactly 2 | 2 / 2 / 2 | met |
| 100 us supply ramp: vb over final (own row, mV) | at most 50 | 0.15 / 2.69 / 0.24 | met |
| 100 us supply ramp: supply current peak over final (own row) | at most 1.2 | 1.000 / 1.000 / 1.000 | met |
| 100 us supply ramp: vout to 1 mV (own row, us) | at most 50 | 3.04 / 3.27 / 2.82 | met |
| 100 us supply ramp: hold edges (own row) | exactly 2 | 2 / 2 / 2 | met |
| Wake-up: hold edges (own row) | exactly 1 | 1 / 1 / 1 | met |
| Wake-up: vb to 0.1% (own row, us) | at most 10 | 6.09 / 6.09 / 5.70 | met |
| Wake-up: vo to 1 mV (own row, us) | at most 10 | 6.42 / 6.65 / 6.25 | met |
| Wake-up: vout to 1 mV (own row, us) | at most 10 | 5.17 / 5.61 / 5.99 | met |
| Phase margin at codes 0 and 63 (own row, deg) | at least 45 | 55.1, 65.1 / 62.1, 68.1 / 49.8, 63.3 | met |
| Start-up at codes 0 and 63 (own row, us) | at most 50 | 7.46, 8.73 / 11.20, 12.46 / 6.30, 7.00 | met |
| HD3 at the trimmed code, -40 C and 85 C (own row, dBc) | at most -40 | -49.1, -53.0 / -48.9, -51.5 / -48.7, -52.4 | met |
| HD3 at code 50 and 85 C (own row, dBc) | at most -40 | -54.8 / -51.6 / -54.8 (a run of the tran bench at code 50, after the row moved there from code 48 with the trim reach record) | met |
| Cutoff after the trim, 10 mismatch samples at ss and ff (own row, MHz) | 0.97 to 1.03 | 0.992 to 1.008 | met |
| Supply current with vref missing, over normal (own row) | at most 1 | 0.223 / 0.239 / 0.211 | met |
| Supply current with iref missing, over normal (own row) | at most 1 | 0.032 / 0.032 / 0.033 | met |
| Supply current before a late vref, over normal (own row) | at most 1 | 0.223 / 0.239 / 0.210 | met |
| Supply current in power-down (own rows, uA) | at most 1 at tt, 5 at every corner | 0.283 / 0.256 / 0.734 | met |
| vout over vdd ripple at 10 kHz (own row, dB) | at most -35 | -52.2 / -47.5 / -47.8 | met |
| vout over vdd ripple at 200 kHz (own row, dB) | at most -35 | -36.0 / -36.3 / -34.8 | open at ff (signoff/pending) |
| vout over vdd ripple at 1 MHz (own row, dB) | at most -35 | -44.7 / -44.7 / -42.5 | met |
| vout over vdd ripple at 10 MHz (own row, dB) | at most -30 | -35.7 / -36.3 / -35.0 | met |
| Power budget (own row, mW) | at most 0.55 at tt | 0.517 | met |
| Noise budget (own row, uVrms) | at most 170 at tt, 85 C | 183.0 | open, three attempts (signoff/pending) |
| Dynamic range budget (own row, dB) | at least 58.5 at tt, 85 C | 57.8 | open, three attempts (signoff/pending) |
| vcmo shift for 10 uA drawn, and driven in (own rows, mV) | at most 2 | 0.17, 0.29 / 0.50, 0.40 / 0.19, 0.29 | met |
| vcmo less 5/6 of vref, 10 mismatch samples at tt (own row, mV) | at most 5 | 0.35 to 2.20 | met |
| Model filter's cutoff at code 32 (own row, MHz) | 0.85 to 1.15 | 0.976 / 0.854 / 1.128 | met |

The model rows come from the model bench (benches/model.py). Its figures are the model's, with
OTA terms from block simulations at the operating point that the real tuning loop sets on the
extracted core, and the transistor cutoff that it is compared with. The planted faults (the
follower's body on vss, a narrow replica cascode, the common-mode string's foot switch held on,
and the supply comparator left out of hold's gate) are caught by gain_10k, model_cutoff,
pd_current_typical and ramp_slow_vb_over.

The drawn core has its own sign-off, `signoff run signoff/echtra_core.toml`, which ends SIGNOFF
PASS. Magic and the kit's KLayout deck find no DRC error, netgen matches the extraction to
ip/echtra_core.spice, the planted open via is caught by LVS, and the cutoff at vo reads 0.858 to
1.137 MHz over the three corners (extracted, in the same CI run). The core is 182.0 by 196.2 um (35,717 um2).

The records below come from the schematic, each written by its own make target into doc/, on
the circuits of this commit unless the table says otherwise.

| Record | Target | What it holds |
|---|---|---|
| doc/mismatch.rst | `make mismatch` | 60 seeds at tt and 20 at ss and ff: cutoff sigma 2.69%, 4.40% and 1.94%, gain sigma 0.108, 0.176 and 0.082 dB, op-amp offset sigma 1.25 mV (8.8% of the cutoff's variance at tt) |
| doc/trim_reach.rst | `make reach` | cutoff at codes 0, 32 and 63 per corner; a part 3 sigma below the ss mean needs code 50; the element's triode margin at codes 32 and 50 by both definitions |
| doc/power_noise.rst | `make power-noise` | supply current of each block at tt (278 uA from vdd, 36% of it the replica) and the noise by block and the ten largest contributors at tt and 85 C (G2's lower mirror devices 14% each) |
| doc/margins.rst | `make margins` | every device's VDS over its vdsat at vin 0.8, 1.0 and 1.2 V DC at the corners and crossings; least 3 mV (G1's lower mirror device, ff and 85 C, vin 1.2 V) |
| doc/common_mode.rst | `make cmwindow` | cutoff -10.8% (tt) and -13.1% (ss) per 100 mV of input level; on the schematic the untrimmed cutoff holds from 1.00 to 1.01 V (on the extracted core it fails at 1.01 V at ss), the trimmed cutoff from 0.98 to 1.02 V, and Q at ss reads 0.688 at 1.0 V (0.691 on the extracted core) |
| doc/crossings.rst | `make crossings` | every bench at four crossings of the corners; supply rejection at 200 kHz -33.9 dB at ff, 85 C, 1.7 V |
| doc/convergence.rst | `make convergence` | each transient bench by method and step on an earlier design, not made again; every figure agreed, except the power-down bench's two 0.5 ns runs at tt |

The cutoff's mismatch sigma misses the aims of 3% at ss and 2% at tt, and at tt the 2.3% that the
power work had to keep (doc/failures.rst 6.9, signoff/pending). The model records
(doc/records.rst, `make records`) were made on the design before the bias, reference and trim
work and were not made again; the model bench runs on the present design in every sign-off run.
doc/failures.rst keeps every design failure, the attempts behind each missed aim, and the
figures that are met with little margin.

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
| `make crossings` | every bench at the corner crossings (doc/crossings.rst) | about 40 minutes on 2 cores, shared with CI |
| `make mismatch` | ac, tran and the op-amp's offset with fixed seeds, writing doc/mismatch.rst | 62 minutes on 3 cores, shared with CI |
| `make reach` | the cutoff at codes 0, 32 and 63, the code that a 3-sigma ss part needs, and the element's triode margin there, writing doc/trim_reach.rst | 2 minutes on 6 cores |
| `make power-noise` | each block's supply current and the noise by block and device, writing doc/power_noise.rst | 1 minute on 2 cores |
| `make margins` | every device's saturation margin, writing doc/margins.rst | 5 minutes on 2 cores |
| `make cmwindow` | every row against the input's DC level, writing doc/common_mode.rst | 6 minutes |
| `make convergence` | each transient bench by method and step, writing doc/convergence.rst | 65 minutes |
| `make check-divider` | every trim code at tt, ss and ff, eight codes a run; every check passes on the present divider | 5 minutes |
| `make records` | the model records, writing doc/records.rst and two of the datasheet's curves | 25 minutes on the previous design, measured on 2 cores |
| `make plots` | the datasheet's response curve from the last sign-off run | seconds |

doc/echtra_core_layout.png is drawn by `$PYTHON_EXE tools/plot_layout.py`, because it needs the
klayout Python module, which the venv does not hold.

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
| doc/ | the datasheet and its curves, design review, tuning, design failures, and the crossings, mismatch, margin, common-mode, convergence and model records |
