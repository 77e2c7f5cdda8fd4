# ==================================================================================================
# test_power_noise.py  Supply split of a block
# ==================================================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import power_noise  # noqa: E402

CASE = ROOT / "tests" / "cases" / "power_noise_block.spice"


def test_each_group_gets_its_own_source():
    text, groups, labels = power_noise.split_block(CASE.read_text(), "blk")
    assert {name for name, _ in groups.values()} == {"Stage", "XSUB (child)"}
    assert labels == {"xm1": "Stage", "xm2": "Stage", "xsub": "XSUB (child)"}
    for source in groups:
        assert f"{source} vdd {source}_n 0" in text
    assert "XM2   out  in   vss  vss" in text


def test_continued_instance_is_split():
    text, groups, _ = power_noise.split_block(CASE.read_text(), "blk")
    source = next(key for key, value in groups.items() if value[0] == "XSUB (child)")
    assert f"XSUB in mid {source}_n vss child" in text


def test_block_without_vdd_is_an_error():
    with pytest.raises(power_noise.PowerNoiseError, match="no device on vdd"):
        power_noise.split_block(CASE.read_text(), "missing")


def test_noise_entry_takes_its_group():
    labels = {"xtune": {"xmle": "Bias lines"}}
    assert power_noise.noise_group("m.xdut.xtune.xmle.msky130_fd_pr__nfet_01v8", labels) == \
        ("echtra_tune", "Bias lines")
    assert power_noise.noise_group("rin", labels) == ("bench", "rin")


def test_contributor_is_shown_as_its_instance():
    assert power_noise.shown("m.xdut.xcore.xg2.xm5.msky130_fd_pr__pfet_01v8_lvt") == "xcore.xg2.xm5"
    assert power_noise.shown("r.xdut.xtune.xrm1") == "xtune.xrm1"
