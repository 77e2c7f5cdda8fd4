# ECHTRA

ECHTRA is a second-order Butterworth gm-C low-pass channel filter for the baseband of a narrowband
receiver, on SKY130. Its cutoff is 1 MHz after trim. It is built from two multiple-input
triode-cascode OTAs (G1 and G2), two MIM capacitor banks of about 8.9 pF and 3.7 pF, an on-chip
tuning loop with a 6-bit trim, and a source-follower buffer that drives a 2 pF ADC load. Each OTA
element is an nfet_01v8_lvt in triode under two cascodes, so its transconductance is beta*Vds1,
and Vds1 is set by the lower cascode's gate voltage vb. The tuning loop moves vb until a replica
built from the same elements, driven at vcm plus and minus dV/2 from a resistor divider on vref,
has a transconductance of Iref'/(4*dV), with Iref' = 3.5*iref. The trim code selects dV in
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
  │ elements, two-stage Miller op-amp, bias, hold       │──► vcmo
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
`signoff run signoff/echtra.toml` on the circuits and benches of this commit, which simulates the
extracted core with the tuning block and buffer as schematic and ends SIGNOFF PASS (10.1 minutes
on 8 cores). signoff's own table labels these figures "schematic", because two of the three
blocks are not drawn. The corners are tt at 1.8 V and 27 C, ss at 1.7 V and -40 C with high
resistors and capacitors, and ff at 1.9 V and 85 C with low ones. Noise rows run at 85 C at each
corner. Supply current is the current from vdd and vref together.

| Row | Limit | Extracted tt / ss / ff | Status |
|---|---|---|---|
| HD3, 200 kHz, 400 mVpp (dBc) | at most -40 | -51.7 / -46.8 / -53.6 | met |
| HD3, 10 mismatch samples at tt (dBc) | at most -40 | -52.2 to -50.8 | met |
| HD3, stretch (dBc) | at most -45 | -51.7 / -46.8 / -53.6 | met (stretch, gates nothing) |
| Cutoff at code 32 (MHz) | 0.85 to 1.15 | 0.984 / 0.861 / 1.138 | met |
| Cutoff at code 32, 10 mismatch samples at tt (MHz) | 0.85 to 1.15 | 0.954 to 1.016 | met |
| Cutoff after the 27 C trim (MHz) | 0.97 to 1.03 | 1.000 / 1.004 / 1.003 (codes 33, 41, 25) | met |
| Cutoff over -40 to 85 C and 1.7 to 1.9 V after trim (MHz) | 0.94 to 1.06 | 0.991 to 1.015 | met |
| Gain at 10 kHz (dB) | -1 to 0 | -0.58 / -0.61 / -0.51 | met |
| Gain at 10 kHz, 10 mismatch samples at tt (dB) | -1 to 0 | -0.64 to -0.48 | met |
| Output noise, 1 kHz to 10 MHz, 85 C (uVrms) | at most 250 | 185.9 / 176.3 / 196.2 | met |
| Dynamic range, 85 C (dB) | at least 55 | 57.6 / 58.1 / 57.2 | met |
| Power (mW) | at most 0.8 | 0.706 | met |
| Model cutoff against transistors (%) | at most 2 | 0.38 / 0.31 / 0.53 | met |
| 200 kHz over 4 MHz from power-up (dB) | at least 20 | 23.4 / 25.5 / 21.2 | met |
| Start-up of vb to 1% (us) | at most 50 | 1.32 / 2.81 / 2.31 | met |
| Tuning loop phase margin (deg) | at least 45 | 65.8 / 62.0 / 68.6 | met |
| Q at vo (own row) | 0.69 to 0.73 | 0.708 / 0.693 / 0.727 | met, with 0.003 to spare |
| Start-up of the replica's Vds1 to 1% (own row, us) | at most 50 | 1.48 / 3.21 / 2.50 | met |
| Vds1 to 1% with vref and iref 20 us late (own row, us) | at most 50 | 6.35 / 6.72 / 5.77 | met |
| Phase margin at codes 0 and 63 (own row, deg) | at least 45 | 56.5, 73.6 / 52.8, 70.0 / 59.8, 75.8 | met |
| Start-up at codes 0 and 63 (own row, us) | at most 50 | 1.88, 2.10 / 2.53, 2.90 / 2.82, 2.46 | met |
| HD3 at the trimmed code, -40 C and 85 C (own row, dBc) | at most -40 | -49.4, -53.1 / -49.1, -51.5 / -49.1, -52.6 | met |
| HD3 at code 48 and 85 C (own row, dBc) | at most -40 | -54.7 / -51.7 / -54.7 | met |
| Cutoff after the trim, 10 mismatch samples at ss and ff (own row, MHz) | 0.97 to 1.03 | 0.992 to 1.008 | met |
| Supply current with vref missing, over normal (own row) | at most 1 | 0.345 / 0.369 / 0.303 | met |
| Supply current with iref missing, over normal (own row) | at most 1 | 0.019 / 0.019 / 0.020 | met |
| Supply current before a late vref, over normal (own row) | at most 1 | 0.345 / 0.369 / 0.303 | met |
| Supply current in power-down (own rows, uA) | at most 1 at tt, 5 at every corner | 0.072 / 0.077 / 0.151 | met |
| Wake-up of vb to 1% (own row, us) | at most 10 | 6.62 / 6.91 / 6.68 | met |
| Wake-up of vo to 1% (own row, us) | at most 10 | 7.06 / 7.69 / 6.72 | met |
| Model filter's cutoff at code 32 (own row, MHz) | 0.85 to 1.15 | 0.980 / 0.858 / 1.132 | met |

The model rows come from the model bench (benches/model.py). Its figures are the model's, with
OTA terms from block simulations at the operating point that the real tuning loop sets on the
extracted core, and the transistor cutoff that it is compared with. The planted faults (the
follower's body on vss, a narrow replica cascode, and the common-mode string's foot switch held
on) are caught by gain_10k, model_cutoff and pd_current_typical.

The drawn core has its own sign-off, `signoff run signoff/echtra_core.toml`, which ends SIGNOFF
PASS. Magic and the kit's KLayout deck find no DRC error, netgen matches the extraction to
ip/echtra_core.spice, the planted open via is caught by LVS, and the cutoff at vo reads 0.861 to
1.138 MHz over the three corners (extracted). The core is 182.0 by 196.2 um (35,717 um2).

The records below come from the schematic, each written by its own make target into doc/.

| Record | Target | What it holds |
|---|---|---|
| doc/mismatch.rst | `make mismatch` | 60 seeds at tt and 20 at ss and ff: cutoff sigma 2.18%, 3.68% and 1.64%, gain sigma 0.108, 0.177 and 0.079 dB |
| doc/margins.rst | `make margins` | every device's VDS over its vdsat at vin 0.8, 1.0 and 1.2 V DC at the corners and crossings; least 3 mV (G1's lower mirror device, ff and 85 C, vin 1.2 V) |
| doc/common_mode.rst | `make cmwindow` | cutoff -10.8% (tt) and -13.0% (ss) per 100 mV of input level; every row holds at 1.0 V but not 10 mV either side, and the trimmed cutoff from 0.98 to 1.02 V |
| doc/crossings.rst | `make crossings` | every bench at four crossings of the corners |
| doc/convergence.rst | `make convergence` | each transient bench by method and step; every figure agrees, except the power-down bench's two 0.5 ns runs at tt, which stopped at the 30-minute limit |

The mismatch and common-mode records were made before the core's and buffer's pull-downs moved
from pd to the tuning block's hold (doc/failures.rst 4.9). Both are low in operation, so those
records simulate the same filter. The margin, crossing and convergence records were made after
it.

The cutoff's mismatch sigma misses the aims of 3% at ss and 2% at tt, and the gain's the aim of
0.15 dB at ss, because every gain in matching costs Q's spread over the corners
(doc/failures.rst 4.7). The model records (doc/records.rst, `make records`) were made on the
design before the bias, reference and trim work and were not made again; the model bench runs on
the present design in every sign-off run. doc/failures.rst keeps every design failure, the
attempts behind each missed aim, and the figures that are met with little margin.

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
| `make crossings` | every bench at the corner crossings (doc/crossings.rst) | 3 minutes |
| `make mismatch` | ac and tran with fixed seeds, writing doc/mismatch.rst | 10 minutes |
| `make margins` | every device's saturation margin, writing doc/margins.rst | 1 minute |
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
