#!/usr/bin/env python3
# ==================================================================================================
# echtra_core.py  Drawn biquad core: G1, G2, C1 and C2
# ==================================================================================================

import argparse
import math
import sys
import tomllib
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "echtra_core.gds"

# --------------------------------------------------------------------------------------------------
# Sizes
# --------------------------------------------------------------------------------------------------
# Each OTA pair is drawn as two-finger units (source, gate, drain, gate, source) in a common-centroid
# row, so fingers is the count a device and must be even. Widths and lengths are in um. The element
# pairs are the same in G1 and G2, and each OTA has its own mirror. A pair's second device (B) may
# take its own total width, w_b, as G1's output mirror device does to set the 10 kHz gain.

SIZES = {
    #  entry                 w       l      fingers
    "input":             {"w": 2.64, "l": 2.4, "fingers": 2},   # element M1 of both OTAs
    "cascode":           {"w": 64.0, "l": 1.4, "fingers": 4},   # element M2
    "upper":             {"w": 20.0, "l": 0.5, "fingers": 4},   # element M3
    "clamp":             {"w": 2.0,  "l": 1.0, "fingers": 2},   # M8, output pull-down, A and B
    "g1_mirror":         {"w": 48.0, "l": 2.4, "fingers": 4, "w_b": 46.56},   # G1 M4, M5
    "g1_mirror_cascode": {"w": 80.0, "l": 1.0, "fingers": 8},   # G1 M6, M7
    "g2_mirror":         {"w": 34.0, "l": 1.7, "fingers": 4},   # G2 M4, M5
    "g2_mirror_cascode": {"w": 80.0, "l": 1.0, "fingers": 8},   # G2 M6, M7
    #  entry                 w       l      units
    "unit":              {"w": 16.0, "l": 16.0},
    "c1":                {"units": 17},
    "c2":                {"units": 7},
    "c2_trim":           {"w": 3.4,  "l": 3.4},                 # under the dummy row, on vo
}
OTAS = ("g1", "g2")

# --------------------------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# --------------------------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"met3": (70, 5), "met4": (71, 5)}

# --------------------------------------------------------------------------------------------------
# Rules
# --------------------------------------------------------------------------------------------------
# Values from the SkyWater SKY130 periphery rules, named after the rule. Some carry a margin.

GRID             = 0.005
LVT_MIN_W        = 0.42    # narrowest nfet_01v8_lvt with a model
NMOS_MIN_L       = 0.15    # poly.1a
PMOS_MIN_L       = 0.35    # poly.1b, for pfet_01v8_lvt
MIM_MIN          = 2.0     # the kit's cap_mim_m3_1 starts at 2.0 (capm.1 is 1.0)

LICON            = 0.17    # licon.1
LICON_SPACE      = 0.17    # licon.2
DIFF_LICON       = 0.06    # licon.5c, taken on every side
LICON_GATE       = 0.055   # licon.11
SD_END           = 0.29    # poly.7 (0.25), and DIFF_LICON + LICON + LICON_GATE
SD_MID           = 0.28    # 2 * LICON_GATE + LICON
UNIT_SPACE       = 0.34    # difftap.3 (0.27), poly.2 (0.21) between bars
POLY_ENDCAP      = 0.13    # poly.8
BAR_GAP          = 0.25    # poly.4, and licon.14 (0.19) with the bar's licon 0.34 from diff
BAR_HEIGHT       = 0.35    # licon.8a (0.08 each side of the licon)
NPC_LICON        = 0.10    # licon.15
LI_LICON         = 0.08    # li.5
GATE_PAD         = 0.35    # li.6 (0.0561 um2 at the licon's 0.17 um width), li.5
MCON             = 0.17    # ct.1
MCON_SPACE       = 0.19    # ct.2
M1_WIDTH         = 0.26    # via.4a (0.055 each side of a via1)
M1_END           = 0.085   # m1.5 (0.06), via.5a (0.085)
VIA1             = 0.15    # via.1a
VIA2             = 0.20    # via2.1a
VIA3             = 0.20    # via3.1
VIA3_SPACE       = 0.20    # via3.2
TRACK            = 0.30    # m2.1, m2.4 and via2.4 across a via
TRACK_PITCH      = 0.60    # m2.2
TRACK_FIRST      = 0.80
TRACK_END        = 0.20    # m2.5 (0.085) past a via1 or via2
GATE_TRACK_FIRST = 1.00
SPINE            = 0.40    # m3.1, m3.4 across a via2
SPINE_PITCH      = 0.80    # m3.2
IMPLANT          = 0.125   # nsd.5a, psd.5a
LVTN_GATE        = 0.20    # lvtn.4b (0.18)
TAP_WIDTH        = 0.50    # licon.7 (0.12) each side of a licon
TAP_MARGIN       = 1.00
NWELL_TAP        = 0.30    # difftap.10 (0.18)
WELL_GAP         = 2.00    # difftap.9 (0.34), difftap.11 (0.13), nsdm.1 and psdm.1 (0.38)

CAP_COLUMN_GAP   = 2.00    # capm.2a (0.84), one met4 wire with m4.5ab (0.4) each side
CAP_ROW_GAP      = 1.20    # capm.2b (1.2)
CAPM_VIA3        = 0.20    # capm.4 (0.14), capm.5 (0.14)
LANDING          = 1.00
PLATE_INSET      = 0.10    # m4.3 (0.065) around via3
PLATE_MARGIN     = 2.00    # capm.3 (0.14), with room for the dummies' via3 ties
WIRE             = 1.00
VO_WIRE          = 0.60
STUB             = 2.00
EXIT_ROOM        = 2.40    # plate to the v1 bus, with vo's via3 between
VO_DROP          = 1.60    # vo's met4 past the plate's edge
VO_VIAS          = 1.00    # riser's via3, 0.6 um clear of the plate (m3.2, 0.3)
BUS              = 1.00
BUS_PITCH        = 2.00    # m4.5ab (0.4)


class LayoutError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Drawing helpers
# --------------------------------------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin=0.0):
    """An array of square cuts, centred in the box less the margin."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
    columns = math.floor((x1 - x0 - size) / (size + space) + 1e-9) + 1
    rows = math.floor((y1 - y0 - size) / (size + space) + 1e-9) + 1
    if columns < 1 or rows < 1:
        raise LayoutError(f"no {layer} cut fits in {x1 - x0:.3f} by {y1 - y0:.3f} um")
    # Snap the corner alone, so that every gap stays exactly the pitch's.
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def via(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    number, datatype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


# --------------------------------------------------------------------------------------------------
# Size table
# --------------------------------------------------------------------------------------------------

def checked(sizes):
    """The table with each entry checked for what this drawing can build."""
    unknown = set(sizes) - set(SIZES)
    if unknown:
        raise LayoutError(f"unknown size entries: {', '.join(sorted(unknown))}")
    for name, kind in KINDS.items():
        entry = sizes[name]
        w, l, fingers = entry.get("w"), entry.get("l"), entry.get("fingers")
        if not all(isinstance(value, (int, float)) and value > 0 for value in (w, l)):
            raise LayoutError(f"{name}: w and l must be positive numbers, not {w!r} and {l!r}")
        w_b = entry.get("w_b", w)
        if not isinstance(w_b, (int, float)) or not 0 < w_b <= w:
            raise LayoutError(f"{name}: w_b must be a positive number no larger than w = {w}, not {w_b!r}")
        if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
            raise LayoutError(f"{name}: fingers must be an even count of at least 2, not {fingers!r}")
        minimum = PMOS_MIN_L if kind == "p" else NMOS_MIN_L
        if l < minimum:
            raise LayoutError(f"{name}: l = {l} um is below the {minimum} um that the device allows")
        for width in dict.fromkeys((w, w_b)):
            if not on_grid(l) or not on_grid(width / fingers):
                raise LayoutError(f"{name}: l = {l} and w / fingers = {width / fingers:g} um must lie on the {GRID} um grid")
            if width / fingers < LVT_MIN_W:
                raise LayoutError(f"{name}: a finger of w / fingers = {width / fingers:g} um is narrower than {LVT_MIN_W} um")
    for name in ("unit", "c2_trim"):
        for key in ("w", "l"):
            value = sizes[name].get(key)
            if not isinstance(value, (int, float)) or value < MIM_MIN or not on_grid(value):
                raise LayoutError(f"{name}: {key} must be at least {MIM_MIN} um and on the {GRID} um grid, not {value!r}")
    # The trim stays under the dummy beside vo's wire, clear of the next column gap.
    trim_w, unit_w = sizes["c2_trim"]["w"], sizes["unit"]["w"]
    if trim_w > unit_w:
        raise LayoutError(f"c2_trim: w = {trim_w} um must not exceed the unit's {unit_w} um")
    for name in ("c1", "c2"):
        units = sizes[name].get("units")
        if not isinstance(units, int) or units < 1:
            raise LayoutError(f"{name}: units must be a positive count, not {units!r}")
    return sizes


def read_sizes(path):
    """SIZES with the entries of a TOML file put in place of its own."""
    sizes = {name: dict(entry) for name, entry in SIZES.items()}
    if path:
        with open(path, "rb") as file:
            for name, entry in tomllib.load(file).items():
                if name not in sizes or not isinstance(entry, dict):
                    raise LayoutError(f"{path}: {name} is no size entry")
                sizes[name].update(entry)
    return checked(sizes)


# --------------------------------------------------------------------------------------------------
# Transistor rows
# --------------------------------------------------------------------------------------------------
# A row holds devices A and B in units ABBA ABBA ... Gates join in a poly bar on the side where the
# gate and drain tracks run, and source tracks run on the other side. Met1 columns drop to met2
# tracks, which run to the right, to the met3 spines. PMOS rows are drawn upside down.

def centroid(units):
    return "".join("AB" if index % 2 == 0 else "BA" for index in range(units))


def draw_row(cell, size, y, flip, nets, spines):
    """Draw one pair at height y (flipped rows put the gates below). Returns the tracks' heights."""
    w, l, fingers = size["w"], size["l"], size["fingers"]
    finger_w = w / fingers
    widths = {"A": finger_w, "B": size.get("w_b", w) / fingers}
    pattern = centroid(fingers // 2)
    unit_w = 2 * l + 2 * SD_END + SD_MID
    pitch = unit_w + UNIT_SPACE
    left = -(len(pattern) * pitch - UNIT_SPACE) / 2
    right = -left
    sign = -1 if flip else 1

    def at(local):
        return y + sign * local

    def rect(layer, x0, y0, x1, y1):
        box(cell, layer, x0, at(y0), x1, at(y1))

    tracks = row_tracks(size, nets)

    bar0, bar1 = finger_w + BAR_GAP, finger_w + BAR_GAP + BAR_HEIGHT
    bar_mid = (bar0 + bar1) / 2

    def column(x, net, contacts=True, height=finger_w):
        """Contacts down a source or drain, and its met1 to the net's track."""
        if contacts:
            cuts(cell, "licon", x - LICON / 2, at(DIFF_LICON), x + LICON / 2, at(height - DIFF_LICON), LICON, LICON_SPACE)
            rect("li", x - LICON / 2, DIFF_LICON - LI_LICON, x + LICON / 2, height - DIFF_LICON + LI_LICON)
            cuts(cell, "mcon", x - MCON / 2, at(DIFF_LICON), x + MCON / 2, at(height - DIFF_LICON), MCON, MCON_SPACE)
            low, high = DIFF_LICON - M1_END, height - DIFF_LICON + M1_END
        else:
            low, high = bar_mid - MCON / 2 - M1_END, bar_mid + MCON / 2 + M1_END
        track = tracks[net]
        rect("met1", x - M1_WIDTH / 2, min(low, track - VIA1 / 2 - M1_END), x + M1_WIDTH / 2, max(high, track + VIA1 / 2 + M1_END))
        via(cell, "via1", x, at(track), VIA1)

    for index, device in enumerate(pattern):
        source, gate, drain = nets[device]
        height = widths[device]
        x0 = left + index * pitch
        x1 = x0 + unit_w
        rect("diff", x0, 0, x1, height)
        for gx in (x0 + SD_END, x0 + SD_END + l + SD_MID):
            rect("poly", gx, -POLY_ENDCAP, gx + l, bar1)
        rect("poly", x0, bar0, x1, bar1)
        ends = (x0 + DIFF_LICON + LICON / 2, x1 - DIFF_LICON - LICON / 2)
        for x in ends:
            column(x, source, height=height)
            via(cell, "licon", x, at(bar_mid), LICON)
            rect("li", x - LICON / 2, bar_mid - GATE_PAD / 2, x + LICON / 2, bar_mid + GATE_PAD / 2)
            via(cell, "mcon", x, at(bar_mid), MCON)
            column(x, gate, contacts=False)
        column(x0 + SD_END + l + SD_MID / 2, drain, height=height)

    implant = "psdm" if flip else "nsdm"
    rect(implant, left - IMPLANT, -IMPLANT, right + IMPLANT, finger_w + IMPLANT)
    rect("lvtn", left - LVTN_GATE, -LVTN_GATE, right + LVTN_GATE, finger_w + LVTN_GATE)
    licon0, licon1 = bar_mid - LICON / 2, bar_mid + LICON / 2
    rect("npc", left - NPC_LICON, licon0 - NPC_LICON, right + NPC_LICON, licon1 + NPC_LICON)

    for net, track in tracks.items():
        spine = spines[net]
        rect("met2", left - TRACK_END, track - TRACK / 2, spine["x"] + VIA2 / 2 + TRACK_END, track + TRACK / 2)
        via(cell, "via2", spine["x"], at(track), VIA2)
        spine["low"] = min(spine["low"], at(track) - SPINE / 2)
        spine["high"] = max(spine["high"], at(track) + SPINE / 2)
    return {net: at(track) for net, track in tracks.items()}


def row_tracks(size, nets):
    """Each net's track, as a height over the row's diffusion edge: gates and drains above, sources below."""
    finger_w = size["w"] / size["fingers"]
    # A's gate, the drains, then B's gate, so that two gate nets never run side by side
    gate_side = list(dict.fromkeys([nets["A"][1], nets["A"][2], nets["B"][2], nets["B"][1]]))
    source_side = list(dict.fromkeys(nets[d][0] for d in "AB"))
    tracks = {net: finger_w + GATE_TRACK_FIRST + TRACK_PITCH * index for index, net in enumerate(gate_side)}
    return tracks | {net: -TRACK_FIRST - TRACK_PITCH * index for index, net in enumerate(source_side)}


def row_depths(size, nets, flip):
    """Extent of a row below and above its origin, with its tracks."""
    tracks = row_tracks(size, nets).values()
    down, up = TRACK / 2 - min(tracks), max(tracks) + TRACK / 2
    return (up, down) if flip else (down, up)


def tap_bar(cell, x0, y0, x1, y1, implant, metal=True):
    layers = ("tap", "li", "met1") if metal else ("tap", "li")
    for layer in layers:
        box(cell, layer, x0, y0, x1, y1)
    cuts(cell, "licon", x0, y0, x1, y1, LICON, LICON_SPACE + 0.03, margin=0.1)
    if metal:
        cuts(cell, "mcon", x0, y0, x1, y1, MCON, MCON_SPACE + 0.03, margin=0.1)
    box(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)


def ring(cell, x0, y0, x1, y1, implant, bars=()):
    """A tap ring with li and met1 over it, and tap bars across it at the heights in bars."""
    t = TAP_WIDTH
    for side in [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0 + t, x0 + t, y1 - t), (x1 - t, y0 + t, x1, y1 - t)]:
        tap_bar(cell, *side, implant)
    for y in bars:
        tap_bar(cell, x0 + t, y - t / 2, x1 - t, y + t / 2, implant, metal=False)
    if implant == "nsdm":
        box(cell, "nwell", x0 - NWELL_TAP, y0 - NWELL_TAP, x1 + NWELL_TAP, y1 + NWELL_TAP)


# --------------------------------------------------------------------------------------------------
# OTA
# --------------------------------------------------------------------------------------------------

ROWS = [
    # entry             type  A: source gate drain        B: source gate drain
    ("input",          "n", ("vss", "inp", "sp"),      ("vss", "inn", "sn")),
    ("cascode",        "n", ("sp", "vb", "cp"),        ("sn", "vb", "cn")),
    ("upper",          "n", ("cp", "vbc", "mir"),      ("cn", "vbc", "out")),
    ("clamp",          "n", ("vss", "pd", "out"),      ("vss", "pd", "out")),
    ("mirror_cascode", "p", ("pin", "vcp", "mir"),     ("pout", "vcp", "out")),
    ("mirror",         "p", ("vdd", "mir", "pin"),     ("vdd", "mir", "pout")),
]
KINDS = {row: kind for row, kind, *_ in ROWS if not row.startswith("mirror")}
KINDS |= {f"{ota}_{row}": kind for ota in OTAS for row, kind, *_ in ROWS if row.startswith("mirror")}
INNER = ["sp", "sn", "cp", "cn", "mir", "pin", "pout"]
# Port spines by core net, from the ring outward. v1 sits between bias spines, away from vin and
# vo. vo comes last and one pitch clear of vss, beside the other OTA's vo across the gap.
SPINE_ORDER = ["vdd", "vin", "vcp", "v1", "vb", "vbc", "pd", "vss", "vo"]
ROW_GAP = 2 * TAP_MARGIN + TAP_WIDTH


def draw_ota(sizes, ota, terminals):
    """One OTA cell with its ports on the core nets in terminals. Returns it with its x extent, height and spines' x."""
    cell = gdstk.Cell(f"echtra_ota_{ota}")
    sizes = {row: sizes[f"{ota}_{row}" if row.startswith("mirror") else row] for row, *_ in ROWS}
    rows = [(name, kind, tuple(terminals.get(net, net) for net in a), tuple(terminals.get(net, net) for net in b))
            for name, kind, a, b in ROWS]
    ports = [net for net in SPINE_ORDER if net in terminals.values()]
    half = max((2 * sizes[name]["l"] + 2 * SD_END + SD_MID + UNIT_SPACE) * sizes[name]["fingers"] for name, *_ in ROWS) / 2
    ring_right = half + TRACK_END + TAP_MARGIN + TAP_WIDTH
    x = ring_right + NWELL_TAP + TAP_MARGIN + SPINE / 2
    spines = {}
    for net in INNER + ports:
        if net == "vo":
            x += SPINE_PITCH
        spines[net] = {"x": x, "low": math.inf, "high": -math.inf}
        x += SPINE_PITCH

    # Tap bars between the rows keep every diffusion within LU.2 and LU.3's 15 um of a tap.
    tracks, blocks, cursor = {}, [], TAP_WIDTH + TAP_MARGIN
    for kind in "np":
        start, bars = cursor - TAP_WIDTH - TAP_MARGIN, []
        for name, row_kind, a, b in rows:
            if row_kind != kind:
                continue
            flip = kind == "p"
            down, up = row_depths(sizes[name], {"A": a, "B": b}, flip)
            found = draw_row(cell, sizes[name], cursor + down, flip, {"A": a, "B": b}, spines)
            for net, y in found.items():
                tracks.setdefault(net, []).append(y)
            cursor += down + up + ROW_GAP
            bars.append(cursor - ROW_GAP / 2)
        top = cursor - ROW_GAP + TAP_MARGIN + TAP_WIDTH
        blocks.append((start, top, bars[:-1]))
        cursor = top + WELL_GAP + 2 * NWELL_TAP + TAP_WIDTH + TAP_MARGIN

    (n0, n1, n_bars), (p0, p1, p_bars) = blocks
    ring(cell, -ring_right, n0, ring_right, n1, "psdm", n_bars)
    ring(cell, -ring_right, p0, ring_right, p1, "nsdm", p_bars)
    x_ring = ring_right - TAP_WIDTH / 2
    via(cell, "via1", x_ring, tracks["vss"][0], VIA1)
    via(cell, "via1", x_ring, tracks["vdd"][0], VIA1)

    height = p1 + NWELL_TAP
    for net in INNER + ports:
        spine = spines[net]
        high = height if net in ports else spine["high"]
        box(cell, "met3", spine["x"] - SPINE / 2, spine["low"], spine["x"] + SPINE / 2, high)
    extent = (-ring_right - NWELL_TAP, spines[ports[-1]]["x"] + SPINE / 2)
    return cell, extent, height, {net: spine["x"] for net, spine in spines.items()}


# --------------------------------------------------------------------------------------------------
# Capacitor plan
# --------------------------------------------------------------------------------------------------
# The core array holds exactly C1 + C2 units. C2 is one connected group, so that its top plates join
# by short met4 bridges across the gaps and vo leaves the array by one wire. Each group of either
# capacitor must reach the bottom row, where its wire leaves down a column gap.

SHAPE_LIMIT = 300_000


def neighbours(place, columns, rows):
    column, row = place
    steps = ((column, row + 1), (column, row - 1), (column + 1, row), (column - 1, row))
    return [(c, r) for c, r in steps if 0 <= c < columns and 0 <= r < rows]


def groups(places, columns, rows):
    """The 4-connected groups of a set of places."""
    left, found = set(places), []
    while left:
        stack = [left.pop()]
        group = set(stack)
        while stack:
            for step in neighbours(stack.pop(), columns, rows):
                if step in left:
                    left.remove(step)
                    group.add(step)
                    stack.append(step)
        found.append(group)
    return sorted(found, key=min)


def shapes(columns, rows, size):
    """Every connected set of size places in the array (Redelmeier's enumeration)."""
    order = {(column, row): row * columns + column for row in range(rows) for column in range(columns)}
    found = []

    def grow(chosen, frontier, seen, first):
        if len(found) > SHAPE_LIMIT:
            raise LayoutError(f"more than {SHAPE_LIMIT} shapes of {size} units in {columns} x {rows}; use fewer units")
        if len(chosen) == size:
            found.append(frozenset(chosen))
            return
        frontier = list(frontier)
        while frontier:
            place = frontier.pop()
            new = [step for step in neighbours(place, columns, rows) if step not in seen and order[step] > order[first]]
            grow(chosen + [place], frontier + new, seen | set(new), first)

    for first in order:
        start = [step for step in neighbours(first, columns, rows) if order[step] > order[first]]
        grow([first], start, {first, *start}, first)
    return found


def tree(group, columns, rows):
    """Bridges of a spanning tree over a group, taking the shorter ones across row gaps first."""
    edges = sorted((step[0] != place[0], place, step) for place in group
                   for step in neighbours(place, columns, rows) if step in group and step > place)
    owner = {place: place for place in group}

    def root(place):
        while owner[place] != place:
            place = owner[place]
        return place

    bridges = []
    for _, place, step in edges:
        if root(place) != root(step):
            owner[root(place)] = root(step)
            bridges.append((place, step))
    return bridges


def route(plan, columns, rows):
    """Bridges joining each group's units and the column gap each group leaves by, or None if a group has no free gap."""
    bridges, exits, used = [], [], set()
    for name in ("c2", "c1"):
        for group in groups([place for place, one in plan.items() if one == name], columns, rows):
            bridges += tree(group, columns, rows)
            options = [(abs(gap - columns / 2), gap, place, side) for place in group if place[1] == 0
                       for gap, side in ((place[0], "left"), (place[0] + 1, "right")) if gap not in used]
            if not options:
                return None
            _, gap, place, side = min(options)
            used.add(gap)
            exits.append((name, place, side, gap))
    return bridges, exits


def arrange(c1, c2):
    """Common-centroid plan: {(column, row): "c1" or "c2"} over the inner array, with its columns and rows."""
    total = c1 + c2
    grids = [(total // rows, rows) for rows in range(1, total + 1)
             if total % rows == 0 and rows <= total // rows <= 3 * rows]
    if not grids:
        raise LayoutError(f"C1 + C2 = {total} units fill no array of columns x rows with rows <= columns <= 3 rows")

    # An even side centres between two units, where an odd count's centroid misses by 0.5 / count.
    def miss(length, count):
        return 0.5 / count if count % 2 and length % 2 == 0 else 0.0

    columns, rows = min(grids, key=lambda grid: (sum(miss(length, count) for length in grid for count in (c1, c2)),
                                                 grid[0] - grid[1]))
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    spread = [(length * length - 1) / 12 or 1 for length in (columns, rows)]
    every = {(column, row) for row in range(rows) for column in range(columns)}

    def moments(places):
        return [sum((place[axis] - centre[axis]) ** 2 for place in places) / len(places) / spread[axis] for axis in (0, 1)]

    best = None
    for shape in shapes(columns, rows, c2):
        error = sum(abs(sum(place[axis] for place in shape) - c2 * centre[axis]) for axis in (0, 1))
        if error > c2 * (miss(columns, c2) + miss(rows, c2)) + 1e-9:
            continue
        plan = {place: "c2" if place in shape else "c1" for place in every}
        routes = route(plan, columns, rows)
        if routes is None:
            continue
        _, exits = routes
        # after the centroid: C1 and C2 spread alike, few wires leave the array, and near its middle
        score = (sum(abs(a - b) for a, b in zip(moments(shape), moments(every - shape))), len(exits),
                 sum(abs(gap - columns / 2) for *_, gap in exits), sorted(shape))
        if best is None or score < best[0]:
            best = (score, plan)
    if best is None:
        raise LayoutError(f"no plan of C1 = {c1} and C2 = {c2} units in {columns} x {rows} lets every group reach the bottom row")
    return best[1], columns, rows


# --------------------------------------------------------------------------------------------------
# Capacitor array
# --------------------------------------------------------------------------------------------------
# C1 and C2 share one array of equal units with a ring of dummies. Every bottom plate is one met3
# sheet on vss. Each top plate meets met4 in narrow landings along its sides (the kit generator's
# ccov), not in a full met4 plate. Magic counts met4 over met3 as wiring capacitance even where capm
# lies between, and a full plate would add about 20 fF a unit that the MIM model already holds.
#
# The C2 trim sits under the dummy row, just right of vo's wire, and reaches it by one left-side
# landing. The array is raised by the trim's length and one row gap to make room.

def landing(top, unit, x, y, side, reach):
    """Met4 from a unit's top-plate via3 along one side to reach um past that side. Returns the via3 box."""
    w, l = unit["w"], unit["l"]
    inner, outer = CAPM_VIA3, CAPM_VIA3 + LANDING
    if side in ("left", "right"):
        edge, toward = (x, 1) if side == "left" else (x + w, -1)
        low, high = y + (l - STUB) / 2, y + (l + STUB) / 2
        box(top, "met4", edge + toward * (outer + PLATE_INSET), low, edge - toward * reach, high)
        return edge + toward * inner, low, edge + toward * outer, high
    else:
        edge, toward = (y, 1) if side == "bottom" else (y + l, -1)
        low, high = x + (w - STUB) / 2, x + (w + STUB) / 2
        box(top, "met4", low, edge + toward * (outer + PLATE_INSET), high, edge - toward * reach)
        return low, edge + toward * inner, high, edge + toward * outer


def draw_array(top, sizes, vo_x, plate_span, plate_bottom, v1_end):
    """The array, placed so that vo leaves it at vo_x. Returns the v1 wires' x, the plate and vo's end."""
    unit = sizes["unit"]
    plan, columns, rows = arrange(sizes["c1"]["units"], sizes["c2"]["units"])
    bridges, exits = route(plan, columns, rows)
    unit_cell = gdstk.Cell("echtra_cap_unit")
    box(unit_cell, "capm", 0, 0, unit["w"], unit["l"])
    dx, dy = unit["w"] + CAP_COLUMN_GAP, unit["l"] + CAP_ROW_GAP
    vo_gap = next(gap for name, *_, gap in exits if name == "c2")
    x0 = vo_x + CAP_COLUMN_GAP / 2 - vo_gap * dx
    trim = sizes["c2_trim"]
    y0 = plate_bottom + PLATE_MARGIN + trim["l"] + CAP_ROW_GAP + dy
    tie = CAPM_VIA3 + VIA3 + PLATE_INSET
    reach = {"left": CAP_COLUMN_GAP / 2, "right": CAP_COLUMN_GAP / 2, "bottom": CAP_ROW_GAP / 2, "top": CAP_ROW_GAP / 2}
    sides = {place: [] for place in plan}
    for a, b in bridges:
        vertical = a[0] == b[0]
        sides[a].append("top" if vertical else "right")
        sides[b].append("bottom" if vertical else "left")
    for _, place, side, _ in exits:
        sides[place].append(side)

    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            x, y = x0 + column * dx, y0 + row * dy
            top.add(gdstk.Reference(unit_cell, (snap(x), snap(y))))
            if (column, row) in plan:
                for side in sides[(column, row)]:
                    vias = landing(top, unit, x, y, side, reach[side])
                    cuts(top, "via3", *vias, VIA3, VIA3_SPACE, margin=PLATE_INSET)
                continue
            # A dummy's top plate is tied to the bottom plate by via3 just outside its capm.
            side = {-1: "left", columns: "right"}.get(column) or ("bottom" if row == -1 else "top")
            vias = landing(top, unit, x, y, side, tie)
            cuts(top, "via3", *vias, VIA3, VIA3_SPACE, margin=PLATE_INSET)
            if side in ("left", "right"):
                edge, away = (x, -1) if side == "left" else (x + unit["w"], 1)
                cuts(top, "via3", edge + away * CAPM_VIA3, y + (unit["l"] - STUB) / 2 + PLATE_INSET,
                     edge + away * (CAPM_VIA3 + VIA3), y + (unit["l"] + STUB) / 2 - PLATE_INSET, VIA3, VIA3_SPACE)
            else:
                edge, away = (y, -1) if side == "bottom" else (y + unit["l"], 1)
                cuts(top, "via3", x + (unit["w"] - STUB) / 2 + PLATE_INSET, edge + away * CAPM_VIA3,
                     x + (unit["w"] + STUB) / 2 - PLATE_INSET, edge + away * (CAPM_VIA3 + VIA3), VIA3, VIA3_SPACE)

    # wires down the column gaps from the bottom row
    v1_wires, vo_end = [], plate_bottom - VO_DROP
    for name, _, _, gap in exits:
        x = x0 + gap * dx - CAP_COLUMN_GAP / 2
        high = y0 + (unit["l"] + STUB) / 2
        if name == "c1":
            box(top, "met4", x - WIRE / 2, v1_end, x + WIRE / 2, high)
            v1_wires.append(x)
        else:
            box(top, "met4", x - VO_WIRE / 2, vo_end, x + VO_WIRE / 2, high)

    # C2 trim
    trim_x, trim_y = vo_x + CAP_COLUMN_GAP / 2, plate_bottom + PLATE_MARGIN
    box(top, "capm", trim_x, trim_y, trim_x + trim["w"], trim_y + trim["l"])
    vias = landing(top, trim, trim_x, trim_y, "left", CAP_COLUMN_GAP / 2)
    cuts(top, "via3", *vias, VIA3, VIA3_SPACE, margin=PLATE_INSET)

    plate = (min(x0 - dx - PLATE_MARGIN, plate_span[0]), plate_bottom,
             max(x0 + (columns + 1) * dx - CAP_COLUMN_GAP + PLATE_MARGIN, plate_span[1]), y0 + rows * dy + unit["l"] + PLATE_MARGIN)
    box(top, "met3", *plate)
    return v1_wires, plate, vo_end


# --------------------------------------------------------------------------------------------------
# Core
# --------------------------------------------------------------------------------------------------

# terminals of G1 and G2 on core nets
G1 = {"inp": "vin", "inn": "vo", "out": "v1"}
G2 = {"inp": "v1", "inn": "vo", "out": "vo"}
BIAS = {net: net for net in ("vb", "vbc", "vcp", "pd", "vdd", "vss")}

# Buses run from the top of the channel down. v1 goes first, so the array's v1 wires meet it
# without crossing another, and vo crosses the channel in met3 under them all.
BUSES = ["v1", "vb", "vbc", "vcp", "pd", "vdd", "vin"]
OTA_GAP = 2.0
CHANNEL_GAP = 2.0


def draw_core(sizes):
    library = gdstk.Library("echtra", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("echtra_core")

    # G2 is mirrored, so that both OTAs' spines meet in the middle with the two vo spines side by side.
    cell, (left, right), g1_h, spine_x = draw_ota(sizes, "g1", BIAS | G1)
    origin = snap(-left)
    top.add(gdstk.Reference(cell, (origin, 0)))
    spines = {"g1": {net: origin + x for net, x in spine_x.items()}}
    g1_right = origin + right
    cell, (left, right), g2_h, spine_x = draw_ota(sizes, "g2", BIAS | G2)
    origin = snap(g1_right + OTA_GAP + right)
    top.add(gdstk.Reference(cell, (origin, 0), rotation=math.pi, x_reflection=True))
    spines["g2"] = {net: origin - x for net, x in spine_x.items()}
    core_w = origin - left
    heights = {"g1": g1_h, "g2": g2_h}
    ota_h = max(heights.values())

    bus_y = {net: ota_h + CHANNEL_GAP + BUS_PITCH * (len(BUSES) - 1 - index) for index, net in enumerate(BUSES)}
    plate_bottom = bus_y["v1"] + BUS / 2 + EXIT_ROOM
    vo_x = (spines["g1"]["vo"] + spines["g2"]["vo"]) / 2
    v1_wires, plate, vo_end = draw_array(top, sizes, vo_x, (0, core_w), plate_bottom, bus_y["v1"] - BUS / 2)

    spans = {net: [] for net in BUSES}
    for ota in OTAS:
        for net, x in spines[ota].items():
            height = heights[ota]
            if net in INNER:
                continue
            if net == "vss":
                box(top, "met3", x - SPINE / 2, height, x + SPINE / 2, plate[1] + PLATE_MARGIN / 2)
            elif net == "vo":
                box(top, "met3", x - SPINE / 2, height, x + SPINE / 2, ota_h)
            else:
                box(top, "met3", x - SPINE / 2, height, x + SPINE / 2, bus_y[net] + BUS / 2)
                cuts(top, "via3", x - SPINE / 2, bus_y[net] - BUS / 2, x + SPINE / 2, bus_y[net] + BUS / 2, VIA3, VIA3_SPACE, margin=0.1)
                spans[net].append(x)
    spans["v1"] += v1_wires

    # vo: a strap joins the two spines, and a riser meets the array's wire below the plate
    box(top, "met3", spines["g1"]["vo"] - SPINE / 2, ota_h - SPINE, spines["g2"]["vo"] + SPINE / 2, ota_h)
    box(top, "met3", vo_x - SPINE / 2, ota_h - SPINE, vo_x + SPINE / 2, vo_end + VO_VIAS)
    cuts(top, "via3", vo_x - SPINE / 2, vo_end, vo_x + SPINE / 2, vo_end + VO_VIAS, VIA3, VIA3_SPACE, margin=0.1)
    label(top, "met3", "vo", vo_x, (ota_h + vo_end) / 2)

    for net in BUSES:
        x_low, x_high = min(spans[net]) - BUS, max(spans[net]) + BUS
        box(top, "met4", x_low, bus_y[net] - BUS / 2, x_high, bus_y[net] + BUS / 2)
        label(top, "met4", net, x_low + BUS / 2, bus_y[net])
    label(top, "met3", "vss", plate[0] + PLATE_MARGIN / 2, plate[1] + PLATE_MARGIN / 2)

    library.add(top, *top.dependencies(True))
    return library, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the ECHTRA core's GDS.")
    parser.add_argument("--sizes", help="TOML file of size entries that replace the table's")
    parser.add_argument("--out", default=str(OUTPUT), help="GDS to write")
    args = parser.parse_args(argv)
    try:
        library, top = draw_core(read_sizes(args.sizes))
    except LayoutError as error:
        print(f"echtra_core.py: error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x_low, y_low), (x_high, y_high) = top.bounding_box()
    print(f"wrote {out}: {x_high - x_low:.1f} by {y_high - y_low:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
