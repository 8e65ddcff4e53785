#-------------------------------------------------------------------------------
# test_icell_spread.py  Read-current spread over mismatch instances
#-------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("icell_spread", ROOT / "benches" / "blocks" / "icell_spread.py")
icell_spread = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(icell_spread)


def test_current_is_read_from_its_figure():
    assert icell_spread.read_current("note\nicell_ua = 37.25\n") == pytest.approx(37.25)


@pytest.mark.parametrize("log", ["", "icell_ua = 1\nicell_ua = 2\n", "icell_ua = 3\nError: no such vector\n",
                                 "icell: measure failed\n", "icell_ua = -5\n", "icell_ua = abc\n"])
def test_garbled_or_failed_logs_fail(log):
    with pytest.raises(icell_spread.SpreadError):
        icell_spread.read_current(log)


def test_spread_known_answer():
    mean, sigma = icell_spread.spread([36.0, 38.0, 40.0])
    assert (mean, sigma) == pytest.approx((38.0, 2.0))


def test_spread_needs_two_instances():
    with pytest.raises(icell_spread.SpreadError):
        icell_spread.spread([37.0])


def test_mismatch_section_replaces_the_corner_section():
    text = ".lib /pdk/cornerMOSlv.lib mos_ss\n.lib /pdk/cornerCAP.lib cap_wcs\n"
    assert icell_spread.mismatch_corner(text).splitlines()[0] == ".lib /pdk/cornerMOSlv.lib mos_ss_mismatch"


def test_corner_without_mos_section_fails():
    with pytest.raises(icell_spread.SpreadError):
        icell_spread.mismatch_corner(".lib /pdk/cornerCAP.lib cap_wcs\n")
