#-------------------------------------------------------------------------------
# test_pairs.py  Pair capacitance balance on small netlists
#-------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import pairs


def table(text):
    return pairs.coupling(text.strip().splitlines())


#-------------------------------------------------------------------------------
# Reading
#-------------------------------------------------------------------------------

def test_values_in_every_notation_sum_per_net():
    caps = table("""
C0 DL VSS 2e-15
C1 DL VSS 3f
C2 DL SAE 1.5fF
c3 DLB VSS 0.004p
""")
    assert caps["DL"]["VSS"] == pytest.approx(5.0)
    assert caps["VSS"]["DL"] == pytest.approx(5.0)
    assert caps["DL"]["SAE"] == pytest.approx(1.5)
    assert caps["DLB"]["VSS"] == pytest.approx(4.0)


def test_garbled_capacitor_fails():
    with pytest.raises(pairs.NetlistError, match="line 2"):
        table("C0 DL VSS 2e-15\nC1 DL VSS\n")
    with pytest.raises(pairs.NetlistError, match="unreadable"):
        table("C0 DL VSS two\n")


def test_netlist_without_capacitors_fails():
    with pytest.raises(pairs.NetlistError, match="no capacitors"):
        table("X0 DL SAE VSS VSS sg13_lv_nmos w=1u l=0.13u\n")


def test_missing_net_fails():
    with pytest.raises(pairs.NetlistError, match="DLB"):
        pairs.balance(table("C0 DL VSS 2f\n"), "DL", "DLB")


#-------------------------------------------------------------------------------
# Balance
#-------------------------------------------------------------------------------

def test_known_mismatch_and_its_sign_in_both_orders():
    caps = table("""
C0 DL VSS 10f
C1 DLB VSS 10f
C2 DL SAE 2f
C3 DLB SAE 1f
""")
    left, right, mismatch, unequal = pairs.balance(caps, "DL", "DLB")
    assert (left, right) == (pytest.approx(12.0), pytest.approx(11.0))
    assert mismatch == pytest.approx(200.0 / 23.0)
    assert unequal == [("SAE", pytest.approx(2.0), pytest.approx(1.0))]

    left, right, mismatch, unequal = pairs.balance(caps, "DLB", "DL")
    assert mismatch == pytest.approx(-200.0 / 23.0)
    assert unequal == [("SAE", pytest.approx(1.0), pytest.approx(2.0))]


def test_mirror_images_compared_with_each_other():
    caps = table("""
C0 DL vgl 2.5f
C1 DLB vgr 2.5f
C2 DL VSS 1f
C3 DLB VSS 1f
""")
    _, _, mismatch, unequal = pairs.balance(caps, "DL", "DLB")
    assert mismatch == pytest.approx(0.0)
    assert unequal == []


def test_neighbour_of_one_side_only_is_shown():
    caps = table("""
C0 BL0 VDD 12f
C1 BLB0 VDD 12f
C2 BLB0 xmux_sel_n0 10.9f
""")
    _, _, _, unequal = pairs.balance(caps, "BL0", "BLB0")
    assert unequal == [("xmux_sel_n0", 0.0, pytest.approx(10.9))]


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert pairs.main([str(tmp_path / "none.spice")]) == 1
    assert "pairs:" in capsys.readouterr().err
