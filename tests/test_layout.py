# ==================================================================================================
# test_layout.py  Core layout script: labels, size checks, capacitor plan
# ==================================================================================================

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "echtra_core.py"
METAL_LABELS = {(number, 5) for number in range(67, 73)}
CAPM = (89, 44)

sys.path.insert(0, str(SCRIPT.parent))
import echtra_core  # noqa: E402


def draw(tmp_path, *options):
    out = tmp_path / "echtra_core.gds"
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), *options],
                          capture_output=True, text=True)
    return done, out


def schematic_ports():
    text = (ROOT / "ip" / "echtra_core.spice").read_text()
    return re.search(r"^\.subckt\s+echtra_core\s+(.*)$", text, re.M | re.I)[1].split()


# --------------------------------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------------------------------

def test_top_cell_labels_every_port_on_metal(tmp_path):
    done, out = draw(tmp_path)
    assert done.returncode == 0, done.stderr
    library = gdstk.read_gds(str(out))
    (top,) = library.top_level()
    assert top.name == "echtra_core"
    labelled = {label.text for label in top.labels if (label.layer, label.texttype) in METAL_LABELS}
    assert set(schematic_ports()) <= labelled


def trim_sizes(path):
    """Width and length of every capm drawn in the top cell itself, outside the unit references."""
    (top,) = gdstk.read_gds(str(path)).top_level()
    sizes = []
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) == CAPM:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            sizes.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    return sizes


TRIM = (echtra_core.SIZES["c2_trim"]["w"], echtra_core.SIZES["c2_trim"]["l"])


@pytest.mark.parametrize("case, size", [(None, TRIM), ("layout_trim_size.toml", (6.0, 4.5))])
def test_trim_is_drawn_at_its_table_size(tmp_path, case, size):
    done, out = draw(tmp_path, *(["--sizes", str(CASES / case)] if case else []))
    assert done.returncode == 0, done.stderr
    assert trim_sizes(out) == [size]


def test_only_the_top_cell_holds_labels(tmp_path):
    done, out = draw(tmp_path)
    assert done.returncode == 0, done.stderr
    for cell in gdstk.read_gds(str(out)).cells:
        assert cell.name == "echtra_core" or not cell.labels


# --------------------------------------------------------------------------------------------------
# Size table
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("layout_odd_fingers.toml", "cascode: fingers must be an even count"),
    ("layout_narrow_finger.toml", "upper: a finger of w / fingers = 0.3 um is narrower than 0.42 um"),
    ("layout_prime_total.toml", "C1 + C2 = 23 units fill no array"),
    ("layout_wide_trim.toml", "c2_trim: w = 18.0 um must not exceed the unit's 16.0 um"),
    ("layout_wide_b.toml", "g1_mirror: w_b must be a positive number no larger than w = 48.0"),
])
def test_bad_size_entry_fails_with_a_clear_error(tmp_path, case, words):
    done, out = draw(tmp_path, "--sizes", str(CASES / case))
    assert done.returncode == 2
    assert done.stderr.startswith("echtra_core.py: error: ") and words in done.stderr
    assert "Traceback" not in done.stderr
    assert not out.exists()


def test_unknown_entry_is_refused():
    with pytest.raises(echtra_core.LayoutError, match="unknown size entries: buffer"):
        echtra_core.checked({**echtra_core.SIZES, "buffer": {"w": 10.0}})


# --------------------------------------------------------------------------------------------------
# Capacitor plan
# --------------------------------------------------------------------------------------------------

def centre_miss(count, length):
    """How far an odd count must miss the half-unit centre of an even side."""
    return 0.5 / count if count % 2 and length % 2 == 0 else 0.0


@pytest.mark.parametrize("c1, c2", [(17, 7), (16, 8), (17, 8), (12, 12)])
def test_both_capacitors_share_the_array_centre(c1, c2):
    plan, columns, rows = echtra_core.arrange(c1, c2)
    assert len(plan) == columns * rows == c1 + c2
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for name, count in (("c1", c1), ("c2", c2)):
        places = [place for place, one in plan.items() if one == name]
        assert len(places) == count
        for axis, length in enumerate((columns, rows)):
            mean = sum(place[axis] for place in places) / count
            assert abs(mean - centre[axis]) <= centre_miss(count, length) + 1e-9


def test_seventeen_to_seven_takes_three_rows_of_eight():
    _, columns, rows = echtra_core.arrange(17, 7)
    assert (columns, rows) == (8, 3)


@pytest.mark.parametrize("c1, c2", [(17, 7), (16, 8), (12, 12)])
def test_c2_is_one_group_and_every_group_reaches_the_bottom_row(c1, c2):
    plan, columns, rows = echtra_core.arrange(c1, c2)
    for name in ("c1", "c2"):
        groups = echtra_core.groups([place for place, one in plan.items() if one == name], columns, rows)
        assert name == "c1" or len(groups) == 1
        assert all(any(row == 0 for _, row in group) for group in groups)
    bridges, exits = echtra_core.route(plan, columns, rows)
    assert len({gap for *_, gap in exits}) == len(exits)
    assert all(plan[a] == plan[b] for a, b in bridges)
