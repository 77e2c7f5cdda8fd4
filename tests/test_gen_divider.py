# ==================================================================================================
# test_gen_divider.py  Structure and operating point of echtra_divider
# ==================================================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import check_divider  # noqa: E402
import gen_divider  # noqa: E402

TAPS = 64
BITS = 6
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


@pytest.fixture(scope="module")
def text():
    return gen_divider.netlist()


@pytest.fixture(scope="module")
def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            settings = dict(field.split("=", 1) for field in fields if "=" in field)
            nets = [field for field in fields[1:] if "=" not in field]
            found.append((fields[0], nets[:-1], nets[-1], settings))
    return found


def switches(devices):
    return [device for device in devices if device[2].endswith("_lvt")]


# --------------------------------------------------------------------------------------------------
# Netlist structure
# --------------------------------------------------------------------------------------------------

def test_ports(text):
    assert (".subckt echtra_divider vref vp vn vcm on trim0 trim1 trim2 trim3 trim4 trim5 vdd vss"
            in text.splitlines())


def test_committed_netlist_is_current():
    committed = (ROOT / "ip" / "echtra_divider.spice").read_text()
    assert committed == gen_divider.netlist(command="python3 tools/gen_divider.py")


def test_string_has_every_tap(devices):
    resistors = [nets for name, nets, model, _ in devices if model == gen_divider.RESISTOR]
    nodes = {node for nets in resistors for node in nets[:2]}
    for side in "pn":
        assert {f"t{side}{code}" for code in range(TAPS)} <= nodes
    assert len({node for node in nodes if re.fullmatch(r"t[pn]\d+", node)}) == 2 * TAPS
    assert all(nets[2] == "vss" for nets in resistors)


def test_string_ends_on_foot(devices):
    resistors = [nets for name, nets, model, _ in devices if model == gen_divider.RESISTOR]
    assert resistors[0][0] == "vref"
    assert resistors[-1][1] == "foot"
    assert not any("vss" in nets[:2] for nets in resistors)


def test_foot_switch(devices):
    found = [(nets, model, settings) for _, nets, model, settings in devices
             if "foot" in (nets[0], nets[2]) and model != gen_divider.RESISTOR]
    assert len(found) == 1
    (drain, gate, source, body), model, settings = found[0]
    assert model == NFET
    assert (drain, gate, source, body) == ("foot", "on", "vss", "vss")
    assert float(settings["w"]) == gen_divider.FOOT[1]


def test_no_multiplier(text):
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_mos_geometry_and_bodies(devices):
    mos = [device for device in devices if device[2].startswith((NFET, PFET))]
    assert len(mos) == 8 * (TAPS - 1) + 2 * BITS + 1
    for name, nets, model, settings in mos:
        width = float(settings["w"])
        assert float(settings["ad"]) == pytest.approx(width * 0.29), name
        assert float(settings["as"]) == pytest.approx(width * 0.29), name
        assert float(settings["pd"]) == pytest.approx(2 * (width + 0.29)), name
        assert float(settings["ps"]) == pytest.approx(2 * (width + 0.29)), name
        assert settings["nf"] == "1", name
        assert nets[3] == ("vss" if model.startswith(NFET) else "vdd"), name


def test_transmission_gate_count(devices):
    gates = {}
    for name, nets, model, _ in switches(devices):
        drain, _, source, _ = nets
        gates.setdefault(frozenset((drain, source)), []).append(model)
    assert len(gates) == 4 * (TAPS - 1)
    for models in gates.values():
        assert sorted(models) == [NFET + "_lvt", PFET + "_lvt"]


def test_inverters(devices):
    for bit in range(BITS):
        found = [(model, nets) for _, nets, model, _ in devices
                 if nets[0] == f"trimb{bit}" and not model.endswith("_lvt")]
        assert sorted(model for model, _ in found) == [NFET, PFET]
        assert all(nets[1] == f"trim{bit}" for _, nets in found)


@pytest.mark.parametrize("side", ["p", "n"])
def test_trim_bits_drive_their_levels(devices, side):
    level_inputs = {f"t{side}{code}" for code in range(TAPS)}
    for level in range(BITS):
        stage = [nets for _, nets, _, _ in switches(devices) if nets[2] in level_inputs]
        assert len(stage) == 2 * len(level_inputs)
        assert {nets[1] for nets in stage} == {f"trim{level}", f"trimb{level}"}
        level_inputs = {nets[0] for nets in stage}
    assert level_inputs == {f"v{side}"}


@pytest.mark.parametrize("side", ["p", "n"])
def test_every_code_selects_its_tap(devices, side):
    for code in range(TAPS):
        logic = {}
        for bit in range(BITS):
            logic[f"trim{bit}"] = code >> bit & 1
            logic[f"trimb{bit}"] = 1 - logic[f"trim{bit}"]
        conducting = {}
        for _, (drain, gate, source, _), model, _ in switches(devices):
            on = logic[gate] == (1 if model.startswith(NFET) else 0)
            if on:
                conducting.setdefault(drain, set()).add(source)
        node = f"v{side}"
        while node in conducting:
            assert len(conducting[node]) == 1, (code, node)
            node = conducting[node].pop()
        assert node == f"t{side}{code}"


# --------------------------------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--taps", "-4"], "not a power of two"),
    (["--taps", "24"], "not a power of two"),
    (["--current", "1e-3"], "outside 0.1 uA to 10 uA"),
    (["--resistance", "1"], "unrecognized arguments"),
])
def test_bad_arguments(arguments, message, capsys, tmp_path):
    with pytest.raises(SystemExit) as stop:
        gen_divider.main(arguments + ["--output", str(tmp_path / "divider.spice")])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "divider.spice").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--codes", str(TAPS)], f"outside 0 to {TAPS - 1}"),
    (["--codes", "1.5"], "not a whole number"),
    (["--codes", "7", "7"], "at least two different codes"),
    (["--jobs", "0"], "--jobs must be at least 1"),
])
def test_check_bad_codes(arguments, message, capsys):
    with pytest.raises(SystemExit) as stop:
        check_divider.main(arguments)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_writes_output(tmp_path):
    target = tmp_path / "divider.spice"
    assert gen_divider.main(["--output", str(target)]) == 0
    assert target.read_text() == gen_divider.netlist(command="python3 tools/gen_divider.py")


# --------------------------------------------------------------------------------------------------
# Operating point at tt
# --------------------------------------------------------------------------------------------------

def test_operating_point_tt(tmp_path):
    codes = [0, TAPS // 2, TAPS - 1]
    netlist = ROOT / "ip" / "echtra_divider.spice"
    result = check_divider.corner_run("tt", tmp_path, netlist, TAPS, codes, transient=False)
    ideal = gen_divider.differences(TAPS)
    for index, code in enumerate(codes):
        assert result["dv"][index] == pytest.approx(ideal[code], abs=0.1e-3)
        assert abs(result["cm"][index]) <= check_divider.CM_MAX
    assert result["vcm"] == pytest.approx(1.0, abs=0.1e-3)
    assert max(result["iref"]) <= check_divider.CURRENT_MAX


def test_operating_point_in_parts_matches_one_run(tmp_path, monkeypatch):
    codes = [0, TAPS // 2, TAPS - 1]
    netlist = ROOT / "ip" / "echtra_divider.spice"
    whole = check_divider.corner_run("tt", tmp_path / "whole", netlist, TAPS, codes, transient=False)
    monkeypatch.setattr(check_divider, "CHUNK", 2)
    parts = check_divider.corner_run("tt", tmp_path / "parts", netlist, TAPS, codes,
                                     transient=False, jobs=2)
    assert (tmp_path / "parts" / "tt" / "part01").is_dir()
    for name in ("vp", "vn", "vcm", "dv", "step"):
        assert parts[name] == pytest.approx(whole[name], abs=1e-9)
