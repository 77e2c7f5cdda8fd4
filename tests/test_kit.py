# ==================================================================================================
# test_kit.py  Model headers and ngspice output parsing
# ==================================================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import kit  # noqa: E402


def test_header_names_the_corner_files():
    text = kit.header(process="ss", temp=-40, vdd=1.7, res="high", cap="low")
    assert text.startswith("* ss models")
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text
    assert "parameters_cap_low.spice" in text
    assert "rescap/res_high__cap_low.spice" in text
    assert ".temp -40" in text and ".param vdd=1.7" in text
    assert ".param MC_MM_SWITCH=0" in text


def test_header_with_seed_switches_mismatch_on():
    text = kit.header(seed=7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text


def test_typical_passives_use_the_typical_rescap_file():
    assert "rescap/res_typical__cap_typical.spice" in kit.corner_header("tt")


@pytest.mark.parametrize("settings", [dict(process="nokit"), dict(res="mid"), dict(cap="")])
def test_unknown_corner_fails(settings):
    with pytest.raises(kit.KitError):
        kit.header(**settings)


def test_unknown_named_corner_fails():
    with pytest.raises(kit.KitError):
        kit.corner_header("nokit")


def test_retarget_changes_only_temperature_and_supply():
    text = kit.corner_header("ff")
    moved = kit.retarget(text, temp=27, vdd=1.8)
    assert ".temp 27" in moved and ".param vdd=1.8" in moved
    assert ".temp 85" not in moved and ".param vdd=1.9" not in moved
    assert moved.replace(".temp 27", ".temp 85").replace("vdd=1.8", "vdd=1.9") == text


def test_retarget_without_lines_fails():
    with pytest.raises(kit.KitError):
        kit.retarget("* no corner\n", temp=27)
    with pytest.raises(kit.KitError):
        kit.retarget("* no corner\n.temp 27\n", vdd=1.8)


def test_figures_reads_print_and_meas_lines():
    log = ("fc_hz = 9.87e+05\n"
           "margin_v            =  1.5e-01 at=  1.8e-05\n"
           "gain = -0.5\n"
           "note = text\n"
           "gain = -0.25\n")
    found = kit.figures(log)
    assert found == {"fc_hz": 9.87e5, "margin_v": 0.15, "gain": -0.25}


def test_failed_run_raises(tmp_path):
    deck = "* broken\nR1 a 0 nosuchmodel_value\n.control\nop\n.endc\n.end\n"
    with pytest.raises(kit.KitError):
        kit.run(deck, tmp_path)


def test_run_returns_output(tmp_path):
    deck = "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    assert kit.figures(kit.run(deck, tmp_path))["vb"] == pytest.approx(1.5)


def test_failed_post_step_raises(tmp_path):
    deck = "* divider\nV1 a 0 2\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(kit.KitError):
        kit.run_bench(deck, tmp_path, post="ac")


def test_bench_text_drops_the_title_and_anchors_includes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include fixture.spice\nV1 a 0 1\n")
    text = kit.bench_text(deck)
    assert "* title" not in text
    assert f".include {tmp_path / 'fixture.spice'}" in text and "V1 a 0 1" in text


def test_bench_text_without_deck_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no bench deck"):
        kit.bench_text(tmp_path / "absent.sp")
