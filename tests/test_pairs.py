#-------------------------------------------------------------------------------
# test_pairs.py  Pair capacitance balance on small netlists
#-------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import gdstk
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


#-------------------------------------------------------------------------------
# Wiring figures
#-------------------------------------------------------------------------------

CASE = ROOT / "tests" / "cases" / "pairs_core.spice"


def case_table():
    return pairs.coupling(CASE.read_text().splitlines())


def figure(rows, start):
    found = [value for name, value, _ in rows if name.startswith(start)]
    assert len(found) == 1, f"{start}: {found}"
    return found[0]


def test_wiring_figures_of_the_case():
    rows = pairs.figures(case_table())
    assert figure(rows, "wiring in all") == pytest.approx(140.67)
    assert figure(rows, "xsa_outl,") == pytest.approx(7.0)
    assert figure(rows, "xsa_outr,") == pytest.approx(6.0)
    assert figure(rows, "xmux_sel1,") == pytest.approx(12.0)
    assert figure(rows, "xmux_sel_n3,") == pytest.approx(2.0)
    assert figure(rows, "PRE_N,") == pytest.approx(10.3)
    assert figure(rows, "BL1,") == pytest.approx(4.7)
    assert figure(rows, "bitline to switching (BL1/xmux_sel1)") == pytest.approx(0.7)
    assert figure(rows, "DL less DLB to one switching net (xmux_sel3)") == pytest.approx(0.05)
    assert [limit for name, _, limit in rows if name.startswith("xmux_sel1,")] == [10.0]


def test_tap_figures_of_the_case():
    rows = pairs.figures(case_table())
    assert figure(rows, "vgl to switching nets (most DL 0.50)") == pytest.approx(1.15)
    assert figure(rows, "vgr to switching nets (most SAE 0.70)") == pytest.approx(1.2)
    assert figure(rows, "vgl to vgr") == pytest.approx(0.6)
    assert [limit for name, _, limit in rows if name.startswith("vgl to")] == [1.0, 1.0]


def tap_case(name):
    return pairs.coupling((ROOT / "tests" / "cases" / name).read_text().splitlines())


def test_tap_coupling_picks_the_largest_neighbour_in_both_orders():
    caps = tap_case("pairs_taps_swapped.spice")
    assert pairs.tap_coupling(caps, "vgl") == (pytest.approx(0.9), "SAE", pytest.approx(0.6))
    assert pairs.tap_coupling(caps, "vgr") == (pytest.approx(0.7), "xsa_set", pytest.approx(0.4))


def test_tap_figures_fail_on_a_missing_tap():
    caps = tap_case("pairs_taps_missing.spice")
    with pytest.raises(pairs.NetlistError, match="vgr"):
        pairs.tap_coupling(caps, "vgr")
    assert pairs.tap_coupling(caps, "vgl") == (pytest.approx(0.6), "SAE", pytest.approx(0.6))


def test_garbled_tap_capacitor_fails():
    with pytest.raises(pairs.NetlistError, match="line 5"):
        tap_case("pairs_taps_garbled.spice")


def test_targets_mark_the_misses():
    text = pairs.targets(pairs.figures(case_table()))
    assert re.search(r"xmux_sel1, fF\s+12\.000\s+max 10\s+missed", text)
    assert re.search(r"xsa_outl, fF\s+7\.000\s+max 8\s+met", text)


def test_worst_bitline_coupling_in_both_orders():
    first = table("C0 BL1 xmux_sel1 0.7f\nC1 BLB2 xmux_sel_n2 0.2f\n")
    second = table("C0 BL1 xmux_sel1 0.2f\nC1 BLB2 xmux_sel_n2 0.7f\n")
    assert pairs.worst_bitline_coupling(first) == (pytest.approx(0.7), "BL1", "xmux_sel1")
    assert pairs.worst_bitline_coupling(second) == (pytest.approx(0.7), "BLB2", "xmux_sel_n2")


def test_bitline_to_a_rail_or_its_pair_is_not_switching():
    caps = table("C0 BL1 VSS 3f\nC1 BL1 BLB1 2f\nC2 BL1 DL 1f\nC3 BL1 SAE 0.1f\n")
    assert pairs.worst_bitline_coupling(caps) == (pytest.approx(0.1), "BL1", "SAE")


def test_data_line_difference_keeps_its_sign_in_both_orders():
    larger_dl = table("C0 DL SAE 0.30f\nC1 DLB SAE 0.25f\nC2 DL CSEL_EN 0.1f\nC3 DLB CSEL_EN 0.12f\n")
    larger_dlb = table("C0 DL SAE 0.25f\nC1 DLB SAE 0.30f\nC2 DL CSEL_EN 0.1f\nC3 DLB CSEL_EN 0.12f\n")
    assert pairs.worst_data_line_difference(larger_dl) == (pytest.approx(0.05), "SAE")
    assert pairs.worst_data_line_difference(larger_dlb) == (pytest.approx(-0.05), "SAE")


def test_data_lines_are_compared_with_mirror_images_and_quiet_nets_left_out():
    caps = table("C0 DL xsa_pl 1.0f\nC1 DLB xsa_pr 1.02f\nC2 DL vgl 0.5f\nC3 DLB vgl 0.1f\n")
    assert pairs.worst_data_line_difference(caps) == (pytest.approx(-0.02), "xsa_pl")


def test_missing_figure_net_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if "xmux_sel_n3" not in line)
    with pytest.raises(pairs.NetlistError, match="xmux_sel_n3"):
        pairs.figures(pairs.coupling(text.splitlines()))


def test_area_of_a_drawn_case(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("core")
    cell.add(gdstk.rectangle((-1.0, 2.0), (9.0, 22.0), layer=8))
    cell.add(gdstk.rectangle((0.0, 0.0), (4.0, 4.0), layer=10))
    library.write_gds(tmp_path / "core.gds")
    assert pairs.area(tmp_path / "core.gds") == pytest.approx(10.0 * 22.0)


def test_garbled_or_empty_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    with pytest.raises(pairs.NetlistError, match="garbled.gds"):
        pairs.area(tmp_path / "garbled.gds")
    library = gdstk.Library()
    library.new_cell("core")
    library.write_gds(tmp_path / "empty.gds")
    with pytest.raises(pairs.NetlistError, match="one top cell with shapes"):
        pairs.area(tmp_path / "empty.gds")


def test_main_prints_every_target(tmp_path, capsys):
    library = gdstk.Library()
    library.new_cell("core").add(gdstk.rectangle((0.0, 0.0), (50.0, 70.0), layer=8))
    library.write_gds(tmp_path / "core.gds")
    assert pairs.main([str(CASE), str(tmp_path / "core.gds")]) == 0
    out = capsys.readouterr().out
    for name in ["wiring in all", "xsa_outl", "xsa_outr", "PRE_N, fF", "bitline to switching",
                 "DL less DLB"] + pairs.SELECTS + pairs.BITLINES:
        assert name in out
    assert re.search(r"area, um2\s+3500\.000\s+max 3000\s+missed", out)


def test_main_fails_on_a_missing_gds(tmp_path, capsys):
    assert pairs.main([str(CASE), str(tmp_path / "none.gds")]) == 1
    assert "pairs:" in capsys.readouterr().err
