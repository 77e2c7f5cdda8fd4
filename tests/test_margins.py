# ==================================================================================================
# test_margins.py  Saturation margin record
# ==================================================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margins"
sys.path.insert(0, str(ROOT / "tools"))
import margins  # noqa: E402


# --------------------------------------------------------------------------------------------------
# Netlist walk
# --------------------------------------------------------------------------------------------------

def test_walk_finds_every_device_through_includes_and_continuations():
    found = margins.devices(CASES / "top.spice", "echtra", "xdut")
    stems = [stem for stem, *_ in found]
    assert stems == [
        "@m.xdut.xl1.xm1.msky130_fd_pr__nfet_01v8_lvt",
        "@m.xdut.xl1.xm2.msky130_fd_pr__pfet_01v8_lvt",
        "@m.xdut.xl1.xs1.msky130_fd_pr__nfet_01v8",
        "@m.xdut.xl2.xm1.msky130_fd_pr__nfet_01v8_lvt",
        "@m.xdut.xl2.xm2.msky130_fd_pr__pfet_01v8_lvt",
        "@m.xdut.xl2.xs1.msky130_fd_pr__nfet_01v8",
        "@m.xdut.xm9.msky130_fd_pr__nfet_01v8",
    ]
    assert found[0][1:] == ("leaf", "XM1", "sky130_fd_pr__nfet_01v8_lvt")


def test_unknown_subcircuit_fails():
    with pytest.raises(margins.MarginError, match="unknown subcircuit missing_block"):
        margins.devices(CASES / "orphan.spice", "echtra", "xdut")


def test_missing_top_cell_fails():
    with pytest.raises(margins.MarginError, match="no subcircuit nokit_top"):
        margins.devices(CASES / "top.spice", "nokit_top", "xdut")


def test_missing_file_fails(tmp_path):
    with pytest.raises(margins.MarginError, match="no netlist"):
        margins.devices(tmp_path / "absent.spice", "echtra", "xdut")


def test_the_ip_walks_and_holds_the_element_inputs():
    found = margins.devices()
    assert any(cell == "echtra_element" and instance == "XM1A" for _, cell, instance, _ in found)
    assert margins.role("echtra_element", "XM1A")[0] == "triode"
    assert margins.role("echtra_ota", "XM4")[0] == "saturation"


# --------------------------------------------------------------------------------------------------
# Reading an operating point
# --------------------------------------------------------------------------------------------------

STEM = "@m.xdut.xl1.xm1.msky130_fd_pr__nfet_01v8_lvt"
LISTED = [(STEM, "leaf", "XM1", "sky130_fd_pr__nfet_01v8_lvt")]


def log(**values):
    return "\n".join(f"{STEM}[{name}] = {value}" for name, value in values.items())


def test_parse_reads_magnitudes():
    text = log(id=2e-5, vds=-0.3, vgs=-0.7, vth=-0.45, vdsat=-0.2)
    point = margins.parse(text, LISTED)[STEM]
    assert point == {"id": 2e-5, "vds": 0.3, "vgs": 0.7, "vth": 0.45, "vdsat": 0.2}


def test_parse_without_a_quantity_fails():
    with pytest.raises(margins.MarginError, match="no vdsat"):
        margins.parse(log(id=1e-5, vds=0.3, vgs=0.7, vth=0.45), LISTED)


def test_parse_garbled_value_fails():
    with pytest.raises(margins.MarginError, match="unparsed value"):
        margins.parse(log(id="1e-5x", vds=0.3, vgs=0.7, vth=0.45, vdsat=0.1), LISTED)


# --------------------------------------------------------------------------------------------------
# Margins and record
# --------------------------------------------------------------------------------------------------

OTA = [("@m.xdut.xcore.xg1.xm4.msky130_fd_pr__pfet_01v8_lvt", "echtra_ota", "XM4", "p"),
       ("@m.xdut.xcore.xg1.xm6.msky130_fd_pr__pfet_01v8_lvt", "echtra_ota", "XM6", "p"),
       ("@m.xdut.xcore.xg1.xep.xm1a.msky130_fd_pr__nfet_01v8_lvt", "echtra_element", "XM1A", "n")]


def operating(vds4, vds6, condition="tt", level=1.0, code=32):
    values = {OTA[0][0]: dict(id=2e-5, vds=vds4, vgs=0.7, vth=0.45, vdsat=0.2),
              OTA[1][0]: dict(id=2e-5, vds=vds6, vgs=0.6, vth=0.55, vdsat=0.1),
              OTA[2][0]: dict(id=1e-5, vds=0.18, vgs=1.0, vth=0.5, vdsat=0.3)}
    return {(condition, level, code): values}


@pytest.mark.parametrize("vds4, vds6, least", [(0.23, 0.40, "xcore.xg1.xm4"), (0.40, 0.13, "xcore.xg1.xm6")])
def test_least_margin_is_the_device_that_has_it(vds4, vds6, least):
    rows = margins.margins(operating(vds4, vds6), OTA)
    assert {row["device"] for row in rows} == {"xcore.xg1.xm4", "xcore.xg1.xm6"}
    worst = min(rows, key=lambda row: row["margin"])
    assert worst["device"] == least
    assert worst["margin"] == pytest.approx(0.03)


def test_triode_margin_is_vgs_less_vt_less_vds():
    least = margins.triode(operating(0.3, 0.3), OTA)
    assert least[("tt", 1.0, 32)] == (pytest.approx(0.32), "xcore.xg1.xep.xm1a")


def test_code_ends_hold_only_the_listed_devices():
    assert margins.margins(operating(0.23, 0.4, code=63), OTA) == []


def test_record_lists_a_device_under_the_aim_and_its_reason():
    rows = margins.margins(operating(0.23, 0.4, condition="ff_hot_low", level=1.2), OTA)
    text = margins.document(rows, margins.triode(operating(0.3, 0.3), OTA), OTA, "test")
    section = text.split("2 Devices under the aim")[1].split("3 Triode margin")[0]
    assert "xcore.xg1.xm4" in section and "xcore.xg1.xm6" not in section
    assert "pfet_01v8_lvt threshold" in section
    rows = margins.margins(operating(0.23, 0.4, condition="tt", level=1.0), OTA)
    section = margins.document(rows, {}, OTA, "test").split("2 Devices under the aim")[1]
    assert "none given" in section
