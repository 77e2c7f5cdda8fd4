# ==================================================================================================
# test_trim.py  Trim command bench
# ==================================================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "trim.py"

spec = importlib.util.spec_from_file_location("trim", SCRIPT)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def run(*args, env=None):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    clean.update(env or {})
    return subprocess.run([sys.executable, str(SCRIPT), *args], env=clean,
                          capture_output=True, text=True)


def test_deck_takes_cells_from_the_netlist_and_sets_the_code(tmp_path):
    cells = tmp_path / "cells.spice"
    text = trim.deck(ROOT / "benches" / "ac.sp", "* header\n.temp 27\n", cells, 23)
    assert text.startswith("* header\n.temp 27\n")
    assert f".include {cells}" in text
    assert ".subckt echtra " in text
    assert "echtra_core.spice" not in text and "echtra_tune.spice" not in text
    assert ".param code = 23" in text and ".param code = 16" not in text
    assert "VREF" in text and "XDUT" in text


def test_deck_without_a_code_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\nV1 a 0 1\n.end\n")
    with pytest.raises(trim.kit.KitError):
        trim.deck(bench, "* header\n", tmp_path / "cells.spice", 3)


def test_unknown_bench_is_refused():
    done = run("noise")
    assert done.returncode == 2 and "usage" in done.stderr


def test_missing_environment_fails():
    done = run("ac")
    assert done.returncode == 1 and "SIGNOFF_HEADER" in done.stderr


def test_missing_header_file_fails(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
    done = run("ac", env=env)
    assert done.returncode == 1 and "none.spice" in done.stderr
