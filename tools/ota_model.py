# ==================================================================================================
# ota_model.py  OTA model terms from block simulations, and the model filter
# ==================================================================================================
"""Terms of the Verilog-A OTA from its block at the filter's operating point, and decks that run
the filter with model OTAs in place of the core's transconductors."""

import math
import re
from pathlib import Path

import numpy as np

import kit
import measure

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "echtra_ota.osdi"

LOW_HZ  = 10e3
HIGH_HZ = 1e6

# a path that leads by less than this is read as having no pole, rad
LEAD_ALLOWED = math.radians(0.5)

# swing of each gate's DC sweep about its operating point, V
SWEEP_SPAN = 0.45
SWEEP_STEP = 0.005

# grid of gate and output levels about the operating point, for the output's hold on the
# currents: span and step of each, V
GRID_GATE = (0.4, 0.05)
GRID_OUT  = (0.4, 0.1)

# the core's transconductors and the pins of each at the filter's nodes
OTAS = {
    "g1": {"subckt": "echtra_ota",      "inp": "vin", "inn": "vo", "out": "v1"},
    "g2": {"subckt": "echtra_ota_fast", "inp": "v1",  "inn": "vo", "out": "vo"},
}
NODES = ("vin", "v1", "vo", "vb", "vbc", "vcp")
ORDER = 9
TERMS = ("gp", "gn", "go", "ko2", "ko3", "lamp", "lamn", "cinp", "cinn", "cout", "gcas", "ccas",
         "gmir", "cmir") + tuple(f"k{side}{order}" for side in "pn" for order in range(2, ORDER + 1))

MIM = "sky130_fd_pr__cap_mim_m3_1"


class ModelError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Operating point of the transistor filter
# --------------------------------------------------------------------------------------------------

def operating_point(header, netlist, folder, code=kit.MID_CODE):
    """Nodes of the filter, its tuning and its bias at a trim code, from the transistors."""
    control = ["op"]
    for node in NODES:
        target = "vin" if node == "vin" else f"xdut.{node}"
        control += [f"let op_{node} = v({target})", f"print op_{node}"]
    deck = kit.fixture_deck(header, netlist, "VIN   src   cm dc 0", control, code)
    log = kit.run(deck, folder, name="op")
    found = kit.figures(log)
    point = {}
    for node in NODES:
        value = found.get(f"op_{node}")
        if value is None or not math.isfinite(value):
            raise ModelError(f"the operating point in {folder} has no value of {node}")
        point[node] = value
    return point


# --------------------------------------------------------------------------------------------------
# OTA block runs
# --------------------------------------------------------------------------------------------------

def block_text(files=("echtra_element.spice", "echtra_ota.spice")):
    """The OTA blocks' schematics, their includes dropped, as one text."""
    lines = []
    for name in files:
        path = ROOT / "ip" / name
        if not path.is_file():
            raise ModelError(f"no block schematic {path}")
        lines += [line for line in path.read_text().splitlines()
                  if not re.match(r"(?i)^\.include\s", line)]
    return "\n".join(lines) + "\n"


def _levels(centre, span, step):
    """Start, stop and step of a sweep that lands on its ends."""
    return f"{centre - span:.6f} {centre + span + step / 10:.6f} {step:g}"


def block_decks(header, blocks, subckt, pins, bias):
    """Decks of one OTA block at its operating point, by name.

    The ac deck has three copies: a drives inp, b drives inn and c drives out, each with the
    other pins held at their operating voltages. The dcp and dcn decks sweep one input, first
    with the output held, then over a grid of output levels. Each sweep has its block alone,
    because a sweep that solves the idle copies too needs far more iterations when hot.
    """
    vinp, vinn, vout = pins
    head = [header.rstrip(), blocks.rstrip(), "",
            "VDD   vdd  0 {vdd}",
            f"VB    vb   0 {bias['vb']:.6f}",
            f"VBC   vbc  0 {bias['vbc']:.6f}",
            f"VCP   vcp  0 {bias['vcp']:.6f}"]

    def copy(name, drive=None):
        lines = []
        for pin, value in (("p", vinp), ("n", vinn), ("o", vout)):
            ac = " ac 1" if pin == drive else ""
            lines.append(f"V{pin.upper()}{name.upper()}   {pin}{name}   0 dc {value:.6f}{ac}")
        lines.append(f"X{name.upper()}    p{name} n{name} o{name} vb vbc vcp 0 vdd 0 {subckt}")
        return lines

    def deck(lines, control):
        return "\n".join(head + lines + [".control"] + control + [".endc", ".end"]) + "\n"

    records = "i(VOA) i(VOB) i(VOC) i(VPA) i(VNB)"
    ac = deck(copy("a", "p") + copy("b", "n") + copy("c", "o"),
              [f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}", f"wrdata ota_low.dat {records}",
               f"ac lin 1 {HIGH_HZ:g} {HIGH_HZ:g}", f"wrdata ota_high.dat {records}"])
    decks = {"ac": ac}
    for side, centre in (("p", vinp), ("n", vinn)):
        source = f"V{side.upper()}D"
        decks[f"dc{side}"] = deck(copy("d"), [
            f"dc {source} {_levels(centre, SWEEP_SPAN, SWEEP_STEP)}",
            f"wrdata ota_dc{side}.dat i(VOD)",
            f"dc {source} {_levels(centre, *GRID_GATE)} VOD {_levels(vout, *GRID_OUT)}",
            f"wrdata ota_grid{side}.dat v(od) i(VOD)",
        ])
    return decks


def _record(path, columns, complex_data=False):
    try:
        return measure.read_wrdata(path, columns, complex_data=complex_data)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error


def _admittances(path):
    data = _record(path, ["out_p", "out_n", "out_o", "in_p", "in_n"], complex_data=True)
    if data["x"].size != 1:
        raise ModelError(f"{path} holds {data['x'].size} frequencies, expected one")
    return float(data["x"][0]), {name: complex(data[name][0]) for name in data if name != "x"}


def _grid(path, centre, out_centre):
    """Gate offsets, output offsets and currents of one input's grid, a row an output level."""
    data = _record(path, ["out", "i"])
    x = data["x"] - centre
    y = data["out"] - out_centre
    levels = round(2 * GRID_OUT[0] / GRID_OUT[1]) + 1
    if x.size % levels or x.size // levels < 5:
        raise ModelError(f"{path} holds {x.size} points, not {levels} whole sweeps")
    shape = (levels, x.size // levels)
    x, y, current = x.reshape(shape), y.reshape(shape), data["i"].reshape(shape)
    if not np.allclose(y, y[:, :1], atol=1e-6) or abs(y[levels // 2, 0]) > 1e-6:
        raise ModelError(f"{path}: the output levels are not the grid's own")
    return x, y, current


def _shape(folder, side, centre, out_centre, sign, go):
    """One input's polynomial about its operating point, and the output's hold on it.

    The sweep with the output held gives the polynomial. The grid gives the output's own
    conductance curve and the share by which the output's level scales the input's current,
    fitted together by least squares.
    """
    sweep = _record(folder / f"ota_dc{side}.dat", ["i"])
    x = sweep["x"] - centre
    if x.size < 4 * ORDER or x[0] > -0.9 * SWEEP_SPAN or x[-1] < 0.9 * SWEEP_SPAN:
        raise ModelError(f"{folder / f'ota_dc{side}.dat'} does not span the sweep")
    offset = np.interp(0.0, x, sweep["i"])
    coefficients = np.polynomial.polynomial.polyfit(x, sign * (sweep["i"] - offset), ORDER)
    slope = coefficients[1]
    if not slope > 0:
        raise ModelError(f"{folder}: the current of in{side} does not rise with its gate")
    shape = [coefficients[k] / slope for k in range(2, ORDER + 1)]

    # current = f(x) (1 + share y) - sign (go y + go2 y^2 + go3 y^3)
    x, y, current = _grid(folder / f"ota_grid{side}.dat", centre, out_centre)
    current = sign * (current - offset)
    element = np.polynomial.polynomial.polyval(x, coefficients)
    rest = (current - element + sign * go * y).ravel()
    basis = np.column_stack([(element * y).ravel(), -sign * y.ravel() ** 2, -sign * y.ravel() ** 3])
    (share, go2, go3), *_ = np.linalg.lstsq(basis, rest, rcond=None)
    return slope, shape, share, go2, go3


def ota_terms(folder, pins):
    """Model terms of one OTA from the records that its block decks wrote in folder."""
    folder = Path(folder)
    low_hz, low = _admittances(folder / "ota_low.dat")
    high_hz, high = _admittances(folder / "ota_high.dat")
    w_high = 2 * math.pi * high_hz

    # currents into the held pins' sources: the block delivers out_p and draws out_n and out_o
    gp, gn = low["out_p"].real, -low["out_n"].real
    terms = {
        "gp":   gp,
        "gn":   gn,
        "go":   -low["out_o"].real,
        "cout": -high["out_o"].imag / w_high,
        "cinp": -high["in_p"].imag / w_high,
        "cinn": -high["in_n"].imag / w_high,
    }

    # excess phase: the inn path's is the element's, taken as one pole at its cascode, and the
    # inp path's beyond it is the mirror's
    element = -math.atan2(-high["out_n"].imag, -high["out_n"].real)
    mirror = -math.atan2(high["out_p"].imag, high["out_p"].real) - element
    for label, lag in (("inn path", element), ("mirror", mirror)):
        if not -LEAD_ALLOWED < lag < math.pi / 4:
            raise ModelError(f"{folder}: the {label} lags by {math.degrees(lag):.2f} deg")
    element, mirror = max(element, 0.0), max(mirror, 0.0)
    terms["gcas"] = gn
    terms["ccas"] = gn * math.tan(element) / w_high
    terms["gmir"] = gp
    terms["cmir"] = gp * math.tan(mirror) / w_high

    for name in ("gp", "gn", "go", "cout", "cinp", "cinn"):
        value = terms[name]
        if not math.isfinite(value) or value < 0 or (name in ("gp", "gn") and value == 0):
            raise ModelError(f"{folder}: {name} = {value:g} is not a block's figure")

    # nonlinear shape of each input, and the output's hold on it, from its sweeps
    slope_p, shape_p, terms["lamp"], go2, go3 = _shape(folder, "p", pins[0], pins[2], 1.0,
                                                     terms["go"])
    slope_n, shape_n, terms["lamn"], *_ = _shape(folder, "n", pins[1], pins[2], -1.0, terms["go"])
    terms["ko2"] = go2 / terms["go"] if terms["go"] > 0 else 0.0
    terms["ko3"] = go3 / terms["go"] if terms["go"] > 0 else 0.0
    for order, (kp, kn) in enumerate(zip(shape_p, shape_n), start=2):
        terms[f"kp{order}"] = kp
        terms[f"kn{order}"] = kn
    terms["gp_dc"] = slope_p
    terms["gn_dc"] = slope_n
    return terms


def ota_block(header, blocks, name, point, folder):
    """Run one of the core's OTAs alone at the filter's operating point; its model terms."""
    ota = OTAS[name]
    pins = (point[ota["inp"]], point[ota["inn"]], point[ota["out"]])
    for deck_name, text in block_decks(header, blocks, ota["subckt"], pins, point).items():
        kit.run(text, folder, name=f"{name}_{deck_name}")
    terms = ota_terms(folder, pins)
    terms.update(vinp0=pins[0], vinn0=pins[1], vout0=pins[2])
    return terms


# --------------------------------------------------------------------------------------------------
# Model filter
# --------------------------------------------------------------------------------------------------


def core_capacitors(netlist_text):
    """The core's MIM units and wire capacitance on its signal nets, as netlist lines.

    A wire capacitor to a net other than vin, v1, vo or vss is taken to vss.
    """
    body = None
    for line in kit.logical_lines(netlist_text):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1] == "echtra_core":
            body = []
            ports = fields[2:]
        elif head == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(fields)
    if body is None:
        raise ModelError("the netlist has no echtra_core")
    if ports[:3] != ["vin", "v1", "vo"] or "vss" not in ports:
        raise ModelError(f"echtra_core has ports {' '.join(ports)}, expected vin v1 vo ... vss")

    signal = {"vin", "v1", "vo"}
    lines = []
    units = 0
    for fields in body:
        name = fields[0]
        if name.lower().startswith("x") and MIM in fields:
            top, bottom = fields[1], fields[2]
            if top == bottom:
                continue
            if top not in signal or bottom != "vss":
                raise ModelError(f"MIM {name} sits between {top} and {bottom}")
            lines.append(" ".join(fields))
            units += 1
        elif name.lower().startswith("c") and len(fields) >= 4:
            a, b = fields[1], fields[2]
            if a not in signal and b not in signal:
                continue
            a = a if a in signal else "vss"
            b = b if b in signal else "vss"
            if a != b:
                lines.append(f"{name} {a} {b} {fields[3]}")
    if units == 0:
        raise ModelError("the core has no MIM unit on vin, v1 or vo")
    return lines


def model_card(name, terms):
    values = " ".join(f"{key}={terms[key]:.8g}" for key in ("vinp0", "vinn0", "vout0") + TERMS)
    values += f" xlim={SWEEP_SPAN:g}"
    return f".model {name} echtra_ota {values}"


def model_core(terms, capacitors):
    """The core with model OTAs in place of G1 and G2, and its capacitors as drawn."""
    lines = [model_card("echtra_g1_model", terms["g1"]),
             model_card("echtra_g2_model", terms["g2"]),
             ".subckt echtra_core_model vin v1 vo vb vbc vcp pd vdd vss",
             "NG1 vin vo v1 echtra_g1_model",
             "NG2 v1  vo vo echtra_g2_model"]
    lines += capacitors
    lines.append(".ends echtra_core_model")
    return "\n".join(lines) + "\n"


def swap_core(text, core, osdi=OSDI):
    """A transistor deck with the model core in place of echtra_core."""
    osdi = Path(osdi)
    if not osdi.is_file():
        raise ModelError(f"no compiled model {osdi} (make model)")
    text, count = re.subn(r"(?m)^(XCORE\s.*\s)echtra_core\s*$", r"\1echtra_core_model", text)
    if count != 1:
        raise ModelError("the top level places no single echtra_core")
    text, count = re.subn(r"(?m)^\.control\s*$", f".control\npre_osdi {osdi}", text)
    if count != 1:
        raise ModelError("the deck has no single control section")
    return text.replace(".control", core.rstrip() + "\n\n.control", 1)


def model_deck(bench_path, header, netlist, core, code=kit.MID_CODE, osdi=OSDI):
    """A transistor bench with the model core in place of echtra_core."""
    return swap_core(kit.bench_deck(bench_path, header, netlist, code), core, osdi)


def filter_terms(header, netlist, folder, code=kit.MID_CODE):
    """Operating point and both OTAs' terms at a code; the model core's text."""
    folder = Path(folder)
    point = operating_point(header, netlist, folder / "op", code)
    blocks = block_text()
    terms = {name: ota_block(header, blocks, name, point, folder / name) for name in OTAS}
    capacitors = core_capacitors(Path(netlist).read_text())
    return point, terms, model_core(terms, capacitors)


# --------------------------------------------------------------------------------------------------
# Cutoff of the model filter and of the transistor filter
# --------------------------------------------------------------------------------------------------

AC_BENCH = ROOT / "benches" / "ac.sp"


def model_ac(header, netlist, folder, code=kit.MID_CODE):
    """Operating point, OTA terms and ac figures of the model filter at a code."""
    folder = Path(folder)
    point, terms, core = filter_terms(header, netlist, folder / "blocks", code)
    figures = kit.run_bench(model_deck(AC_BENCH, header, netlist, core, code), folder / "model",
                            post="ac")
    return point, terms, figures


def transistor_ac(header, netlist, folder, code=kit.MID_CODE):
    """ac figures of the transistor filter at a code, from the same bench."""
    return kit.run_bench(kit.bench_deck(AC_BENCH, header, netlist, code), folder, post="ac")

