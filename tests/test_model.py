# ==================================================================================================
# test_model.py  OTA model, its term extraction and the model bench
# ==================================================================================================

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import kit        # noqa: E402
import ota_model  # noqa: E402

SCRIPT = ROOT / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

# a header with no kit models, for blocks of ideal elements
BARE = "* no models\n.temp 27\n.param vdd=1.8\n"
BIAS = {"vb": 0.7, "vbc": 1.1, "vcp": 0.9}
PINS = (1.0, 1.0, 1.0)

# the terms drawn into tests/cases/ideal_ota.spice
IDEAL = {"gp": 40e-6, "gn": 38e-6, "go": 0.5e-6, "cout": 50e-15, "cinp": 120e-15,
         "cinn": 110e-15}
ELEMENT_POLE_HZ = 200e6
MIRROR_POLE_HZ  = 20e6


def ideal_terms(folder, text=None):
    blocks = text if text is not None else (CASES / "ideal_ota.spice").read_text()
    for name, deck in ota_model.block_decks(BARE, blocks, "ideal_ota", PINS, BIAS).items():
        kit.run(deck, folder, name=name)
    return ota_model.ota_terms(folder, PINS)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    return folder, ideal_terms(folder)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    target = tmp_path_factory.mktemp("osdi") / "echtra_ota.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "echtra_ota.va"), "-o", str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


# --------------------------------------------------------------------------------------------------
# Extraction on a known block
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(IDEAL))
def test_ideal_block_terms_read_back_within_one_percent(ideal, name):
    _, terms = ideal
    assert terms[name] == pytest.approx(IDEAL[name], rel=0.01)


def test_ideal_block_poles_read_back_within_one_percent(ideal):
    _, terms = ideal
    element = terms["gcas"] / (2 * math.pi * terms["ccas"])
    mirror = terms["gmir"] / (2 * math.pi * terms["cmir"])
    assert element == pytest.approx(ELEMENT_POLE_HZ, rel=0.01)
    assert mirror == pytest.approx(MIRROR_POLE_HZ, rel=0.01)


def test_ideal_block_is_linear(ideal):
    _, terms = ideal
    for order in range(2, ota_model.ORDER + 1):
        assert abs(terms[f"kp{order}"]) < 1e-6 and abs(terms[f"kn{order}"]) < 1e-6
    for name in ("ko2", "ko3", "lamp", "lamn"):
        assert abs(terms[name]) < 1e-6
    assert terms["gp_dc"] == pytest.approx(IDEAL["gp"], rel=1e-3)
    assert terms["gn_dc"] == pytest.approx(IDEAL["gn"], rel=1e-3)


def test_garbled_block_record_fails(ideal, tmp_path):
    folder, _ = ideal
    for name in ("ota_low.dat", "ota_dcp.dat", "ota_dcn.dat", "ota_gridp.dat", "ota_gridn.dat"):
        shutil.copy(folder / name, tmp_path / name)
    (tmp_path / "ota_high.dat").write_text(" 1.0e+06 3.9e-05 nan 1.0e+06\n")
    with pytest.raises(ota_model.ModelError):
        ota_model.ota_terms(tmp_path, PINS)


def test_missing_block_record_fails(ideal, tmp_path):
    folder, _ = ideal
    for name in ("ota_low.dat", "ota_high.dat", "ota_dcp.dat", "ota_dcn.dat", "ota_gridp.dat"):
        shutil.copy(folder / name, tmp_path / name)
    with pytest.raises(ota_model.ModelError, match="ota_gridn.dat"):
        ota_model.ota_terms(tmp_path, PINS)


def test_block_with_its_inp_path_reversed_fails(tmp_path):
    text = (CASES / "ideal_ota.spice").read_text().replace("GEP   0    ep", "GEP   ep   0")
    with pytest.raises(ota_model.ModelError):
        ideal_terms(tmp_path, text)


# --------------------------------------------------------------------------------------------------
# The Verilog-A model against its own equations
# --------------------------------------------------------------------------------------------------

def run_model(osdi, folder, card, analysis, saves):
    deck = "\n".join([
        "* model alone",
        f".model probe echtra_ota {card}",
        "VP inp 0 dc 1.0 ac 1",
        "VN inn 0 dc 1.0",
        "VO out 0 dc 1.0",
        "N1 inp inn out probe",
        ".control",
        f"pre_osdi {osdi}",
        analysis,
        f"wrdata model.dat {saves}",
        ".endc",
        ".end",
    ]) + "\n"
    kit.run(deck, folder, name="model")
    return [[float(field) for field in line.split()]
            for line in (Path(folder) / "model.dat").read_text().splitlines() if line.strip()]


def test_model_response_is_its_two_poles(osdi, tmp_path):
    card = "gp=40u gn=38u gcas=38u ccas=0.03024p gmir=40u cmir=0.3183p go=0.5u"
    row = run_model(osdi, tmp_path, card, "ac lin 1 1meg 1meg", "i(VO)")[0]
    f = 1e6
    expected = 40e-6 / ((1 + 1j * f / (38e-6 / (2 * math.pi * 0.03024e-12)))
                        * (1 + 1j * f / (40e-6 / (2 * math.pi * 0.3183e-12))))
    assert complex(row[1], row[2]) == pytest.approx(expected, rel=1e-4)


def test_model_element_is_its_polynomial_and_straight_beyond(osdi, tmp_path):
    card = "gp=40u gn=40u kp2=-0.6 kp3=0.5 xlim=0.3"
    rows = run_model(osdi, tmp_path, card, "dc VP 0.5 1.5 0.05", "i(VO)")

    def element(x):
        return x * (1 - 0.6 * x + 0.5 * x * x)

    def slope(x):
        return 1 - 1.2 * x + 1.5 * x * x

    for vin, current in rows:
        x = vin - 1.0
        if abs(x) <= 0.3:
            expected = element(x)
        else:
            bound = math.copysign(0.3, x)
            expected = element(bound) + slope(bound) * (x - bound)
        assert current == pytest.approx(40e-6 * expected, abs=1e-10)


def test_model_output_level_scales_each_input_and_bends_its_conductance(osdi, tmp_path):
    card = "gp=40u gn=38u go=1u ko2=0.5 ko3=-2 lamp=-0.05 lamn=0.02 vinp0=1.0 vinn0=1.0 vout0=1.0"
    deck = "\n".join([
        "* model alone",
        f".model probe echtra_ota {card}",
        "VP inp 0 dc 1.2",
        "VN inn 0 dc 0.9",
        "VO out 0 dc 1.0",
        "N1 inp inn out probe",
        ".control",
        f"pre_osdi {osdi}",
        "dc VO 0.7 1.3 0.1",
        "wrdata model.dat i(VO)",
        ".endc",
        ".end",
    ]) + "\n"
    kit.run(deck, tmp_path, name="model")
    for line in (tmp_path / "model.dat").read_text().splitlines():
        vout, current = (float(field) for field in line.split())
        y = vout - 1.0
        expected = (40e-6 * 0.2 * (1 - 0.05 * y) - 38e-6 * -0.1 * (1 + 0.02 * y)
                    - 1e-6 * y * (1 + 0.5 * y - 2 * y * y))
        assert current == pytest.approx(expected, abs=1e-11)


# --------------------------------------------------------------------------------------------------
# Capacitors and decks
# --------------------------------------------------------------------------------------------------

def test_core_capacitors_keep_units_and_move_wires_to_vss():
    lines = ota_model.core_capacitors((CASES / "core_extracted_part.spice").read_text())
    assert lines == [
        "X9 vo vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16",
        "X10 v1 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16",
        "X11 vo vss sky130_fd_pr__cap_mim_m3_1 l=7.8 w=7.8",
        "Cw0 v1 vss 1.09688e-14",
        "Cw5 v1 vo 1.00402e-15",
        "Cw6 v1 vss 6.75108e-14",
        "Cw7 v1 vss 5.2415e-15",
        "Cw72 vo vss 4.20354e-14",
    ]


def test_netlist_without_the_core_fails():
    with pytest.raises(ota_model.ModelError, match="no echtra_core"):
        ota_model.core_capacitors(".subckt echtra_tune a b\n.ends\n")


def test_model_deck_places_the_model_core(tmp_path):
    osdi = tmp_path / "echtra_ota.osdi"
    osdi.write_text("")
    core = ".subckt echtra_core_model vin v1 vo vb vbc vcp pd vdd vss\n.ends echtra_core_model\n"
    text = ota_model.model_deck(ROOT / "benches" / "ac.sp", BARE, tmp_path / "cells.spice", core,
                                osdi=osdi)
    assert "XCORE  vin v1 vo vb vbc vcp hold vdd vss echtra_core_model" in text
    assert f"pre_osdi {osdi}" in text
    assert text.index(".subckt echtra_core_model") < text.index(".control")


def test_model_deck_without_the_compiled_model_fails(tmp_path):
    with pytest.raises(ota_model.ModelError, match="make model"):
        ota_model.model_deck(ROOT / "benches" / "ac.sp", BARE, tmp_path / "cells.spice", "",
                             osdi=tmp_path / "none.osdi")


# --------------------------------------------------------------------------------------------------
# The bench
# --------------------------------------------------------------------------------------------------

def test_bench_without_its_environment_fails():
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=clean, capture_output=True,
                          text=True)
    assert done.returncode == 1 and "SIGNOFF_HEADER" in done.stderr
    assert "fc_model_hz" not in done.stdout


def test_bench_with_a_garbled_block_record_prints_no_figure(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(BARE)
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "core_extracted_part.spice").read_text())
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path / "run")):
        monkeypatch.setenv(name, str(value))

    # an operating point that parses, then block records cut short
    def fake_run(deck, folder, name="run"):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for record in ("ota_low.dat", "ota_high.dat", "ota_dcp.dat", "ota_dcn.dat",
                       "ota_gridp.dat", "ota_gridn.dat"):
            (folder / record).write_text(" 1.0e+04 3.9e-05\n")
        return "\n".join(f"op_{node} = 1.0" for node in ota_model.NODES)

    monkeypatch.setattr(ota_model.kit, "run", fake_run)
    assert model_bench.main(["model.py"]) == 1
    captured = capsys.readouterr()
    assert "fc_model_hz" not in captured.out and "fc_error_pct" not in captured.out
    assert "columns" in captured.err
