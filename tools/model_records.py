#!/usr/bin/env python3
# ==================================================================================================
# model_records.py  Model records of the records bench, as doc/records.rst
# ==================================================================================================

import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "echtra.sim.records" / "spec" / "records"
DOC = ROOT / "doc" / "records.rst"
CORNERS = ("tt", "ss", "ff")
COMMAND = "make records"
MID_CODE = 32

HD3_LIMIT_DBC   = -40.0
HD3_AGREEMENT_DB = 3.0
TARGET_HZ       = 1e6
TRIM_WINDOW     = (0.97e6, 1.03e6)
STEP_AIM_PCT    = 1.6
WIDTH           = 100

FIELDS = ("record", "source", "temp", "code", "mvpp", "tone_hz", "figure", "value", "error")


class RecordError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Input
# --------------------------------------------------------------------------------------------------

def read(runs, corners=CORNERS):
    """Rows of every corner's record file, each with its corner."""
    rows = []
    for corner in corners:
        path = Path(runs) / corner / "records.csv"
        if not path.is_file():
            raise RecordError(f"no record file {path} (run make records)")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != FIELDS:
                raise RecordError(f"{path} has columns {reader.fieldnames}, expected {FIELDS}")
            for number, row in enumerate(reader, start=2):
                row["corner"] = corner
                try:
                    row["temp"] = float(row["temp"])
                    row["code"] = int(row["code"])
                    row["mvpp"] = float(row["mvpp"]) if row["mvpp"] else None
                    row["tone_hz"] = float(row["tone_hz"]) if row["tone_hz"] else None
                    row["value"] = float(row["value"]) if not row["error"] else None
                except ValueError as error:
                    raise RecordError(f"{path}:{number} is not a record row ({error})") from error
                if row["value"] is not None and not math.isfinite(row["value"]):
                    raise RecordError(f"{path}:{number} holds a value that is not finite")
                rows.append(row)
        if not any(row["corner"] == corner for row in rows):
            raise RecordError(f"{path} holds no rows")
    return rows


def pick(rows, **where):
    return [row for row in rows if all(row[key] == value for key, value in where.items())]


def value(rows, **where):
    found = [row["value"] for row in pick(rows, **where) if row["value"] is not None]
    if len(found) > 1:
        raise RecordError(f"more than one value for {where}")
    return found[0] if found else None


# --------------------------------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------------------------------

def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def shown(number, digits=1, suffix=""):
    return "failed" if number is None else f"{number:.{digits}f}{suffix}"


def amplitude_section(rows):
    amplitudes = sorted({row["mvpp"] for row in pick(rows, record="amplitude", source="model")})
    body = []
    misses = []
    for mvpp in amplitudes:
        cells = [f"{mvpp:g}"]
        for corner in CORNERS:
            hd3 = value(rows, record="amplitude", source="model", corner=corner, mvpp=mvpp,
                        figure="hd3_dbc")
            hd2 = value(rows, record="amplitude", source="model", corner=corner, mvpp=mvpp,
                        figure="hd2_dbc")
            cells += [shown(hd3), shown(hd2)]
            if hd3 is not None and hd3 > HD3_LIMIT_DBC:
                misses.append(f"{corner} at {mvpp:g} mVpp ({hd3:.1f} dBc)")
        body.append(cells)
    header = ["mVpp"] + [f"{corner} {name}" for corner in CORNERS for name in ("HD3", "HD2")]
    lines = ["1 Distortion against amplitude", "==============================", "",
             f"The next table gives HD3 and HD2 at vout in dBc, for a 200 kHz tone at code {MID_CODE}, at "
             "each corner's own supply and temperature.", ""]
    lines += table(header, body)
    if misses:
        lines += ["HD3 is above -40 dBc at the points below. The specification's HD3 row applies "
                  "at 400 mVpp only.", ""]
        lines += [f"- {miss}" for miss in misses] + [""]
    else:
        lines += ["HD3 stays below -40 dBc at every amplitude.", ""]
    return lines


def agreement_section(rows):
    body = []
    worst = 0.0
    for corner in CORNERS:
        where = dict(record="amplitude", corner=corner, figure="hd3_dbc")
        transistor = value(rows, source="transistor", **where)
        mvpp = next((row["mvpp"] for row in pick(rows, source="transistor", **where)), None)
        model = value(rows, source="model", mvpp=mvpp, **where) if mvpp is not None else None
        difference = None if None in (model, transistor) else model - transistor
        if difference is not None:
            worst = max(worst, abs(difference))
        body.append([corner, shown(transistor), shown(model), shown(difference, 2)])
    lines = ["2 Model against transistors", "===========================", "",
             "The next table compares HD3 of the model filter with that of the transistor filter "
             f"(extracted core) at 400 mVpp and 200 kHz, code {MID_CODE}.", ""]
    lines += table(["Corner", "Transistors (dBc)", "Model (dBc)", "Model less transistors (dB)"],
                   body)
    verdict = "within" if worst <= HD3_AGREEMENT_DB else "outside"
    lines += [f"The largest difference is {worst:.2f} dB, {verdict} the expected "
              f"{HD3_AGREEMENT_DB:g} dB.", ""]
    return lines


def frequency_section(rows):
    model = pick(rows, record="frequency", source="model")
    if not model:
        return []
    corners = sorted({row["corner"] for row in model})
    body = []
    for tone_hz in sorted({row["tone_hz"] for row in model}):
        cells = [f"{tone_hz / 1e3:g}"]
        for corner in corners:
            for figure in ("hd3_dbc", "hd2_dbc"):
                cells.append(shown(value(model, corner=corner, tone_hz=tone_hz, figure=figure)))
        body.append(cells)
    mvpp = model[0]["mvpp"]
    header = ["Tone (kHz)"] + [f"{corner} {name}" for corner in corners for name in ("HD3", "HD2")]
    lines = ["3 Distortion against frequency", "==============================", "",
             f"The next table gives HD3 and HD2 at vout in dBc for a {mvpp:g} mVpp tone at code {MID_CODE}, "
             f"at {', '.join(corners)}.", ""]
    return lines + table(header, body)


def code_section(rows):
    model = pick(rows, record="codes", source="model")
    temps = sorted({row["temp"] for row in model})
    codes = sorted({row["code"] for row in model})
    columns = [(corner, temp) for corner in CORNERS for temp in temps]
    body = []
    for code in codes:
        cells = [str(code)]
        for corner, temp in columns:
            fc = value(model, corner=corner, temp=temp, code=code, figure="fc_hz")
            cells.append(shown(None if fc is None else fc / 1e6, 4))
        body.append(cells)
    lines = ["4 Cutoff against the trim code", "==============================", "",
             "The next table gives the model filter's cutoff at vout in MHz at every trim code, at "
             "each corner's own supply and at three temperatures. The model's terms are taken "
             "again from the OTA blocks at each code and temperature.", ""]
    lines += table(["Code"] + [f"{corner} {temp:g} C" for corner, temp in columns], body)

    # range, monotony and step of each column
    summary = []
    notes = []
    for corner, temp in columns:
        series = [value(model, corner=corner, temp=temp, code=code, figure="fc_hz")
                  for code in codes]
        if any(fc is None for fc in series):
            summary.append([f"{corner} {temp:g} C", "failed", "", "", "", ""])
            continue
        steps = [100 * (later / earlier - 1) for earlier, later in zip(series, series[1:])]
        nearest = min(range(len(series)), key=lambda index: abs(series[index] - TARGET_HZ))
        covered = series[0] <= TARGET_HZ <= series[-1]
        monotonic = all(step > 0 for step in steps)
        summary.append([f"{corner} {temp:g} C", f"{series[0] / 1e6:.4f}", f"{series[-1] / 1e6:.4f}",
                        f"{codes[nearest]} ({series[nearest] / 1e6:.4f})",
                        f"{min(steps):.2f} to {max(steps):.2f}", "yes" if monotonic else "no"])
        if not covered:
            notes.append(f"{corner} at {temp:g} C does not reach 1 MHz within the codes")
        if not TRIM_WINDOW[0] <= series[nearest] <= TRIM_WINDOW[1]:
            notes.append(f"{corner} at {temp:g} C has no code within 0.97 to 1.03 MHz")
        if not monotonic:
            notes.append(f"{corner} at {temp:g} C does not rise with every code")
        if max(steps) > STEP_AIM_PCT:
            notes.append(f"{corner} at {temp:g} C has a step of {max(steps):.2f}%, above the "
                         f"{STEP_AIM_PCT:g}% aim")
    lines += [f"The next table sums up each column: the cutoff at codes 0 and {codes[-1]}, the code nearest "
              "1 MHz, the step from one code to the next, and whether the cutoff rises with every "
              "code.", ""]
    lines += table(["Column", "Code 0 (MHz)", f"Code {codes[-1]} (MHz)", "Nearest 1 MHz", "Step (%)",
                    "Monotonic"], summary)
    lines += (["The columns miss as listed below.", ""] + [f"- {note}" for note in notes] + [""]
              if notes else
              ["Every column reaches 1 MHz within 0.97 to 1.03 MHz, rises with every code and "
               f"steps at most {STEP_AIM_PCT:g}%.", ""])

    # model against transistors at the checked codes
    checks = pick(rows, record="codes", source="transistor")
    body = []
    worst = 0.0
    for row in sorted(checks, key=lambda item: (CORNERS.index(item["corner"]), item["temp"],
                                                item["code"])):
        fc_model = value(model, corner=row["corner"], temp=row["temp"], code=row["code"],
                         figure="fc_hz")
        error = None
        if None not in (fc_model, row["value"]):
            error = 100 * (fc_model / row["value"] - 1)
            worst = max(worst, abs(error))
        body.append([row["corner"], f"{row['temp']:g}", str(row["code"]),
                     shown(None if row["value"] is None else row["value"] / 1e6, 4),
                     shown(None if fc_model is None else fc_model / 1e6, 4), shown(error, 2)])
    if body:
        lines += ["The next table checks the model against the transistor filter (extracted core) "
                  f"at codes {', '.join(str(code) for code in sorted({row['code'] for row in checks}))}.", ""]
        lines += table(["Corner", "Temp (C)", "Code", "Transistors (MHz)", "Model (MHz)",
                        "Error (%)"], body)
        lines += [f"The largest error is {worst:.2f}%, against the 2% of the specification's "
                  f"model row, which is judged at code {MID_CODE}.", ""]
    return lines


def failure_section(rows):
    failed = [row for row in rows if row["error"]]
    lines = ["5 Points that failed", "====================", ""]
    if not failed:
        return lines + ["Every point of the record ran.", ""]
    lines += ["The points below did not run, and the tables above show them as failed.", ""]
    for row in failed:
        lines.append(f"- {row['corner']} {row['record']} {row['source']} at {row['temp']:g} C, "
                     f"code {row['code']}: {row['error']}")
    return lines + [""]


def document(rows, command=COMMAND):
    banner = "=" * 21
    lines = [banner, "ECHTRA model records", banner, "",
             f".. Generated by tools/model_records.py from the records bench ({command}). Do not edit "
             "by hand.", "",
             "Every figure below comes from the model filter: the Verilog-A OTAs with terms from "
             "their blocks at the tuning loop's own operating point, the drawn core's MIM units "
             "and wiring from its extraction, and the real tuning block, buffer and 2 pF load. "
             "Figures marked transistors come from the same decks with the extracted core. The "
             f"run is `{command}`, which calls `signoff sim signoff/echtra.toml records` at tt, "
             "ss and ff.", ""]
    for section in (amplitude_section, agreement_section, frequency_section, code_section,
                    failure_section):
        lines += section(rows)

    # paragraphs and list items wrapped, tables and directives as they are
    wrapped = []
    for line in lines:
        if len(line) <= WIDTH or line.startswith((" ", ".. ")):
            wrapped.append(line)
        else:
            indent = "  " if line.startswith("- ") else ""
            wrapped += textwrap.wrap(line, WIDTH, subsequent_indent=indent,
                                     break_on_hyphens=False)
    return "\n".join(wrapped).rstrip() + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Write the model records document.")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the records bench's corners")
    parser.add_argument("--out", default=str(DOC), help="document to write")
    args = parser.parse_args(argv[1:])
    try:
        text = document(read(args.runs))
    except RecordError as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
