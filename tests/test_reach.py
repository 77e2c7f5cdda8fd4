# ==================================================================================================
# test_reach.py  Trim reach from cutoffs and the mismatch record
# ==================================================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import reach  # noqa: E402

CUTOFFS = {0: 0.5e6, 32: 0.86e6, 63: 1.4e6}


def test_code_for_a_low_part():
    # the part needs 1 MHz * 0.86 / 0.765 = 1.124 MHz of the nominal, between codes 32 and 63
    assert reach.needed_code(CUTOFFS, 0.765e6) == 50


def test_part_that_already_reaches():
    assert reach.needed_code({0: 1.2e6, 32: 1.5e6, 63: 2e6}, 1.5e6) == 0


def test_out_of_reach_is_none():
    assert reach.needed_code(CUTOFFS, 0.5e6) is None


def test_spread_from_the_record():
    text = (ROOT / "tests" / "cases" / "mismatch_record.rst").read_text()
    mean, sigma = reach.ss_spread(text)
    assert mean == pytest.approx(0.8776e6) and sigma == pytest.approx(0.03228e6)


def test_record_without_ss_is_an_error():
    with pytest.raises(reach.ReachError, match="no cutoff mean and sigma at ss"):
        reach.ss_spread("   * - tt\n     - cutoff at code 32\n")
