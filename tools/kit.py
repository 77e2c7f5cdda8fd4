# ==================================================================================================
# kit.py  SKY130 model headers and ngspice runs
# ==================================================================================================
"""Model headers in the same form as the sign-off header, and a one-thread ngspice runner."""

import os
import re
import subprocess
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
COMBINED = PDK_ROOT / PDK / "libs.tech" / "combined"
ROOT = Path(__file__).resolve().parent.parent

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"nom": "typical", "low": "low", "high": "high"}

# trim codes: six bits, the untrimmed code in the middle
CODES    = 64
MID_CODE = 32

# corner name: process, vdd, temp, res, cap
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "ss": ("ss", 1.7, -40, "high", "high"),
    "ff": ("ff", 1.9, 85, "low", "low"),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class KitError(Exception):
    pass


def environment(name):
    """A sign-off setting from the environment, such as SIGNOFF_DIR; it must be set."""
    value = os.environ.get(name)
    if not value:
        raise KitError(f"{name} is not set")
    return value


def command_inputs():
    """Header text, netlist path and run folder that signoff gives a command bench."""
    header_path = Path(environment("SIGNOFF_HEADER"))
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    if not header_path.is_file():
        raise KitError(f"no header {header_path}")
    if not Path(netlist).is_file():
        raise KitError(f"no netlist {netlist}")
    return header_path.read_text(), netlist, folder


def header(process="tt", temp=27.0, vdd=1.8, res="nom", cap="nom", seed=None):
    """Model section of one corner, as include lines, with .temp and the vdd parameter.

    Its first line is a title, so it can start a deck.
    """
    if process not in PROCESSES:
        raise KitError(f"unknown process corner '{process}' (one of {', '.join(PROCESSES)})")
    for label, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise KitError(f"unknown {label} corner '{value}' (one of nom, low, high)")
    if not COMBINED.is_dir():
        raise KitError(f"no SKY130 combined models under {COMBINED}")
    mismatch = 1 if seed is not None else 0
    rescap = f"res_{PASSIVES[res]}__cap_{PASSIVES[cap]}"
    if res == "nom" and cap == "nom":
        rescap = "res_typical__cap_typical"
    lines = [
        f"* {process} models, res {res}, cap {cap}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def bench_text(deck_path):
    """A bench deck without its title line, every .include made absolute, to follow a header."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise KitError(f"no bench deck {deck_path}")
    lines = []
    for line in deck_path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match:
            line = f".include {(deck_path.parent / match.group(1)).resolve()}"
        lines.append(line)
    return "\n".join(lines[1:]) + "\n"


def flatten(deck_path, netlist):
    """Deck text with its bench includes inlined; the IP's cells come from the sign-off netlist.

    The include of ip/echtra.spice becomes an include of the netlist followed by the top level's
    own lines, so its blocks come from the netlist and its top level and wire loads from ip/.
    """
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise KitError(f"no deck {deck_path}")
    top = (ROOT / "ip" / "echtra.spice").resolve()
    lines = []
    for line in deck_path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if not match:
            lines.append(line)
            continue
        target = (deck_path.parent / match.group(1)).resolve()
        if target == top:
            lines.append(f".include {netlist}")
            lines += [item for item in target.read_text().splitlines()
                      if not re.match(r"(?i)^\.include\s", item)]
        elif target.parent == deck_path.parent.resolve():
            lines += flatten(target, netlist).splitlines()
        else:
            raise KitError(f"{deck_path.name} includes {target}, which cannot be placed here")
    return "\n".join(lines) + "\n"


def bench_deck(deck_path, header, netlist, code=None):
    """A bench as one deck after a header, its cells from the netlist, at a trim code if given."""
    body = flatten(deck_path, netlist)
    if code is not None:
        body, count = re.subn(r"(?m)^\.param\s+code\s*=\s*\S+", f".param code = {code}", body)
        if count != 1:
            raise KitError(f"{Path(deck_path).name} sets no single trim code")
    return header.rstrip() + "\n" + body.partition("\n")[2]


def schematic_netlist(folder):
    """A netlist file of the top level's blocks from their schematics in ip/, as signoff's holds
    them; the fixture's include of ip/echtra.spice then adds the top level and wire loads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = ROOT / "ip" / "echtra.spice"
    lines = [f".include {(top.parent / line.split()[1]).resolve()}"
             for line in top.read_text().splitlines() if re.match(r"(?i)^\.include\s", line)]
    if not lines:
        raise KitError(f"{top} includes no block")
    path = folder / "blocks.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def fixture_deck(header, netlist, source, control, code=MID_CODE):
    """ECHTRA in its bench fixture with steady supplies, a source line and control lines."""
    lines = [bench_deck(ROOT / "benches" / "fixture.spice", header, netlist, code).rstrip(),
             bench_text(ROOT / "benches" / "supplies.spice").rstrip(),
             source,
             ".control"]
    lines += list(control)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_header(name, **override):
    """Header of a named corner; keywords override its temperature or supply."""
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}' (one of {', '.join(CORNERS)})")
    process, vdd, temp, res, cap = CORNERS[name]
    settings = dict(process=process, vdd=vdd, temp=temp, res=res, cap=cap)
    settings.update(override)
    return header(**settings)


def retarget(header_text, temp=None, vdd=None):
    """Copy of a header with its .temp or vdd line changed."""
    text = header_text
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise KitError("header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if count != 1:
            raise KitError("header has no single vdd parameter")
    return text


def run(deck_text, folder, name="run"):
    """Run one deck in batch mode on one thread; return its output. Fails on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True)
    except FileNotFoundError as error:
        raise KitError("ngspice is not on PATH") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.search(r"(?mi)^(error|.*\bfatal\b|.*could not find a valid modelname|"
                       r".*simulation\(s\) aborted|.*no such vector|.*measure .* failed)", log)
    if done.returncode != 0 or failed:
        where = failed.group(0) if failed else f"exit {done.returncode}"
        raise KitError(f"ngspice failed on {deck}: {where}")
    return log


def run_bench(deck_text, folder, post=None):
    """Run a deck and, if named, its post step in benches/post.py; their figures together."""
    folder = Path(folder)
    log = run(deck_text, folder, name="run")
    found = figures(log)
    if post:
        script = Path(__file__).resolve().parent.parent / "benches" / "post.py"
        done = subprocess.run([sys.executable, str(script), post],
                              env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise KitError(done.stderr.strip() or f"post.py {post} failed in {folder}")
        found.update(figures(done.stdout))
    return found


def figures(log):
    """Every 'name = number' line of an ngspice output, last value wins."""
    found = {}
    pattern = r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?:\s+\w+=.*)?\s*$"
    for match in re.finditer(pattern, log):
        found[match.group(1).lower()] = float(match.group(2))
    return found


# --------------------------------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def revision():
    """The commit that a record is made on, as git describe gives it."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise KitError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def rst_table(intro, header, rows):
    """A sentence and a list-table, as the records write them."""
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_record(text, doc):
    """A record into its file, or to standard output for '-'."""
    if doc == "-":
        print(text)
    else:
        Path(doc).write_text(text)
        print(f"wrote {Path(doc).name}")
