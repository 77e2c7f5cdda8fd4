# ==================================================================================================
# test_gmid.py  gm/ID table builder and lookup
# ==================================================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gmid
import kit

TABLES = ROOT / "tests" / "cases" / "gmid_tables"
GARBLED = ROOT / "tests" / "cases" / "gmid_garbled"


def lookup_args(tables, device="nfet_01v8_lvt", corner="tt", length="1", vds="0.2", gm_id="15"):
    return ["lookup", "--tables", str(tables), "--device", device, "--corner", corner,
            "--l", length, "--vds", vds, "--gm-id", gm_id]


def printed(text):
    values = {}
    for line in text.splitlines()[2:]:
        fields = line.split()
        values[fields[0]] = (float(fields[1]), float(fields[2]))
    return values


def fails(capsys, argv, message):
    assert gmid.main(argv) == 1
    error = capsys.readouterr().err
    assert message in error, error


# --------------------------------------------------------------------------------------------------
# Lookup on the hand-written table
# --------------------------------------------------------------------------------------------------

def test_lookup_table_point(capsys):
    assert gmid.main(lookup_args(TABLES)) == 0
    values = printed(capsys.readouterr().out)
    assert values["vgs"] == (0.6, 0.6)
    assert values["id_per_um"] == (2e-6, 2e-6)
    assert values["gm_gds"] == (40, 40)
    assert values["ft_hz"] == (6e8, 6e8)
    assert values["vdsat"] == (0.1, 0.1)


def test_lookup_interpolates_in_gm_id():
    rows = gmid.read_table(TABLES / "nfet_01v8_lvt_tt.csv")
    point, nearest = gmid.lookup(rows, 1, 0.2, 12.5)
    assert point["vgs"] == pytest.approx(0.65)
    assert point["id_per_um"] == pytest.approx(4e-6)
    assert point["gm_gds"] == pytest.approx(30)
    assert point["ft_hz"] == pytest.approx(8e8)
    assert point["vdsat"] == pytest.approx(0.125)
    assert nearest["vgs"] in (0.6, 0.7)


def test_lookup_picks_length_and_vds():
    rows = gmid.read_table(TABLES / "nfet_01v8_lvt_tt.csv")
    assert gmid.lookup(rows, 2, 0.2, 20)[0]["id_per_um"] == pytest.approx(2.5e-7)
    assert gmid.lookup(rows, 1, 0.4, 20)[0]["id_per_um"] == pytest.approx(1e-6)
    assert gmid.lookup(rows, 1, 0.2, 20)[0]["id_per_um"] == pytest.approx(5e-7)


# --------------------------------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------------------------------

def test_unknown_device(capsys):
    fails(capsys, lookup_args(TABLES, device="nofet_01v8"), "unknown device 'nofet_01v8'")


def test_unknown_corner(capsys):
    fails(capsys, lookup_args(TABLES, corner="xx"), "unknown corner 'xx'")


def test_missing_table(capsys, tmp_path):
    fails(capsys, lookup_args(tmp_path), "no table")


def test_garbled_value(capsys):
    fails(capsys, lookup_args(GARBLED), "nfet_01v8_lvt_tt.csv:3: unparsed line")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:], ":3: 10 fields"),
    (lambda lines: [lines[0].replace("gm_id,gm_gds", "gm_gds,gm_id")] + lines[1:], "header"),
    (lambda lines: lines[:1], "table is empty"),
    (lambda lines: lines[:2] + [lines[2].replace("0.5,", "inf,", 1)] + lines[3:], "not finite"),
])
def test_garbled_tables(capsys, tmp_path, edit, message):
    lines = (TABLES / "nfet_01v8_lvt_tt.csv").read_text().splitlines()
    (tmp_path / "nfet_01v8_lvt_tt.csv").write_text("\n".join(edit(lines)) + "\n")
    fails(capsys, lookup_args(tmp_path), message)


def test_point_outside_table(capsys):
    fails(capsys, lookup_args(TABLES, length="0.7"), "L = 0.7 um is not in the table")
    fails(capsys, lookup_args(TABLES, vds="0.9"), "VDS = 0.9 V is not in the table")
    fails(capsys, lookup_args(TABLES, gm_id="30"), "gm/ID = 30 1/V is outside the table")


def test_build_rejects_short_length(capsys, tmp_path):
    fails(capsys, ["build", "--out", str(tmp_path), "--device", "pfet_01v8_lvt", "--l", "0.15"],
          "out of range for pfet_01v8_lvt")
    assert not list(tmp_path.iterdir())


def test_failed_build_keeps_old_table(capsys, tmp_path, monkeypatch):
    table = tmp_path / "nfet_01v8_lvt_tt.csv"
    shutil.copy(TABLES / "nfet_01v8_lvt_tt.csv", table)
    before = table.read_text()

    def broken(deck_text, folder, name="run"):
        raise kit.KitError("ngspice failed on sweep.sp: exit 1")

    monkeypatch.setattr(gmid.kit, "run", broken)
    fails(capsys, ["build", "--out", str(tmp_path), "--device", "nfet_01v8_lvt", "--corner", "tt",
                   "--l", "1", "--jobs", "1"], "tables were left as they were")
    assert table.read_text() == before
    assert sorted(path.name for path in tmp_path.glob("*.csv*")) == [table.name]


# --------------------------------------------------------------------------------------------------
# Real sweeps
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8_lvt"])
def test_small_sweep(tmp_path, device):
    rows = gmid.sweep(device, "tt", [0.5], tmp_path, vds_values=(0.9,), step=0.1)
    assert len(rows) == 19
    by_vgs = {round(row["vgs"], 3): row for row in rows}
    assert 20 < by_vgs[0.1]["gm_id"] < 32
    assert by_vgs[1.5]["gm_id"] < 8
    currents = [row["id_per_um"] for row in sorted(rows, key=lambda row: row["vgs"])]
    assert all(later > earlier for earlier, later in zip(currents, currents[1:]))
    assert all(row["ft_hz"] > 0 and row["gm_gds"] > 1 for row in rows)
    for row in rows:
        assert row["gm_per_um"] / row["id_per_um"] == pytest.approx(row["gm_id"])
    assert 3e-5 < by_vgs[1.8]["id_per_um"] < 1e-3


def test_sweep_table_round_trip(tmp_path):
    rows = gmid.sweep("nfet_01v8_lvt", "tt", [1], tmp_path / "run", vds_values=(0.2,), step=0.1)
    gmid.write_table(tmp_path / "nfet_01v8_lvt_tt.csv", rows)
    back = gmid.read_table(tmp_path / "nfet_01v8_lvt_tt.csv")
    assert len(back) == len(rows)
    for row, read in zip(rows, back):
        assert read == pytest.approx(row, rel=1e-5)
    point, nearest = gmid.lookup(back, 1, 0.2, 15)
    assert point["gm_id"] == pytest.approx(15)
    assert abs(point["vgs"] - nearest["vgs"]) <= 0.1
