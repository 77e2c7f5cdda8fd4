# ==================================================================================================
# test_cmwindow.py  Input common-mode window and sensitivity
# ==================================================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cmwindow  # noqa: E402

LEVELS = cmwindow.LEVELS


def test_level_moves_the_dc_and_the_sine_offset():
    text = "* t\nVIN   src   cm dc 0 sin(0 0.2 200k)\n"
    assert "VIN   src   0 dc 0.925 sin(0.925 0.2 200k)" in cmwindow.with_level(text, 0.925)


def test_level_in_an_ac_bench():
    text = (ROOT / "benches" / "ac.sp").read_text()
    assert "src   0 dc 1.075 ac 1" in cmwindow.with_level(text, 1.075)


def test_bench_without_the_source_fails():
    with pytest.raises(cmwindow.WindowError, match="no single"):
        cmwindow.with_level("* t\nVIN src 0 dc 0.9 ac 1\n", 1.0)


@pytest.mark.parametrize("value, low, high, expected", [
    (1.0, 0.9, 1.1, True), (0.89, 0.9, 1.1, False), (1.11, 0.9, 1.1, False),
    (-45.0, None, -40.0, True), (-39.0, None, -40.0, False), (None, 0.9, 1.1, False),
    (float("nan"), 0.9, 1.1, False),
])
def test_holds(value, low, high, expected):
    assert cmwindow.holds(value, low, high) is expected


def test_window_is_the_run_around_nominal():
    passing = {level: 0.9 <= level <= 1.05 or level >= 1.15 for level in LEVELS}
    assert cmwindow.window(LEVELS, passing) == (0.9, 1.05)


def test_window_is_empty_when_nominal_fails():
    passing = {level: level != 1.0 for level in LEVELS}
    assert cmwindow.window(LEVELS, passing) is None


@pytest.mark.parametrize("slope", [-12.0, 7.5])
def test_sensitivity_has_its_sign_and_size(slope):
    values = {level: 1e6 * (1 + slope / 100 * (level - 1.0) / 0.1) for level in LEVELS}
    assert cmwindow.sensitivity(values) == pytest.approx(slope, rel=1e-9)


def test_sensitivity_without_a_neighbour_fails():
    values = {level: 1e6 for level in LEVELS}
    values[0.95] = None
    with pytest.raises(cmwindow.WindowError, match="missing"):
        cmwindow.sensitivity(values)


@pytest.mark.parametrize("overall, words", [
    ((1.0, 1.0), "Every row holds at 1 V at every corner, and at no level one step from it."),
    ((0.97, 1.02), "Every row holds from 0.97 to 1.02 V at every corner."),
    (None, "No level holds every row at every corner."),
])
def test_record_states_the_window(overall, words):
    results = {(corner, bench, level): {} for corner in cmwindow.CORNERS
               for bench in cmwindow.BENCHES for level in LEVELS}
    windows = {name: overall for name in cmwindow.ROWS}
    slopes = {(corner, bench): -10.0 for corner in cmwindow.CORNERS for bench in ("ac", "trim")}
    text = cmwindow.document(results, {"tt": 32, "ss": 40, "ff": 24}, windows, overall, slopes,
                             [], "test")
    assert words in text
    assert text.count("failed") > 0
