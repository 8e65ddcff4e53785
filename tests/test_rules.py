#-------------------------------------------------------------------------------
# test_rules.py  LU.b and wide-metal spacing on small drawn cases
#-------------------------------------------------------------------------------

import random
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import rules

# SG13G2 layer numbers, typed from the kit's layer table
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
NSD       = (7, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

METALN = {"M2": METAL2, "M3": METAL3, "M4": METAL4, "M5": METAL5}
TOLERANCE_UM = 0.02


#-------------------------------------------------------------------------------
# Drawing and running
#-------------------------------------------------------------------------------

def rect(layer, x0, y0, x1, y1):
    return (layer, (x0, y0), (x1, y1))


def write_gds(path, shapes, cells=("core",)):
    library = gdstk.Library()
    for name in cells:
        cell = library.new_cell(name)
        for (number, datatype), corner, opposite in shapes:
            cell.add(gdstk.rectangle(corner, opposite, layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def check(tmp_path, capsys, shapes):
    code = rules.main([str(write_gds(tmp_path / "case.gds", shapes))])
    return code, capsys.readouterr().out


def line_of(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"expected one {name} line in\n{text}"
    return lines[0]


def violations(text, name):
    return int(re.search(r"(\d+) violations", line_of(text, name)).group(1))


def figure(text, name, label):
    match = re.search(label + r" ([0-9.]+) um", line_of(text, name))
    assert match, f"no '{label}' on the {name} line of\n{text}"
    return float(match.group(1))


def tie(x0=-2.0, y0=-5.0, x1=0.0, y1=5.0):
    return [rect(ACTIV, x0, y0, x1, y1), rect(PSD, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)]


def nplus(x0, x1, y0=-0.5, y1=0.5):
    return [rect(ACTIV, x0, y0, x1, y1), rect(NSD, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)]


#-------------------------------------------------------------------------------
# LU.b
#-------------------------------------------------------------------------------

# The tie spans the N+ height, so the farthest point is the far edge's x.
@pytest.mark.parametrize("far_um, code", [(19.0, 0), (21.0, 1)])
def test_latchup_limit(tmp_path, capsys, far_um, code):
    result, text = check(tmp_path, capsys, tie() + nplus(far_um - 1.0, far_um))
    assert result == code
    assert figure(text, "LU.b", "tie") == pytest.approx(far_um, abs=TOLERANCE_UM)
    assert violations(text, "LU.b") == code


def test_latchup_long_strip_far_end(tmp_path, capsys):
    result, text = check(tmp_path, capsys, tie() + nplus(5.0, 35.0))
    assert result == 1
    assert figure(text, "LU.b", "tie") == pytest.approx(35.0, abs=TOLERANCE_UM)
    assert violations(text, "LU.b") == 1


def test_latchup_diagonal(tmp_path, capsys):
    shapes = tie(-1.0, -1.0, 0.0, 0.0) + nplus(12.0, 13.0, 9.0, 10.0)
    result, text = check(tmp_path, capsys, shapes)
    assert result == 0
    assert figure(text, "LU.b", "tie") == pytest.approx(16.401, abs=TOLERANCE_UM)


def test_latchup_nmos_without_nsd(tmp_path, capsys):
    nmos = [rect(ACTIV, 23.0, -0.5, 25.0, 0.5), rect(GATPOLY, 23.9, -0.8, 24.1, 0.8)]
    result, text = check(tmp_path, capsys, tie() + nmos)
    assert result == 1
    assert figure(text, "LU.b", "tie") == pytest.approx(25.0, abs=TOLERANCE_UM)


def test_latchup_psd_activ_is_a_tie(tmp_path, capsys):
    far_tie = [rect(ACTIV, 30.0, -0.5, 31.0, 0.5), rect(PSD, 29.7, -0.8, 31.3, 0.8)]
    result, text = check(tmp_path, capsys, tie() + nplus(24.0, 25.0) + far_tie)
    assert result == 0
    assert figure(text, "LU.b", "tie") == pytest.approx(6.0, abs=TOLERANCE_UM)


def test_latchup_nwell_excluded(tmp_path, capsys):
    shapes = tie() + nplus(29.0, 30.0) + [rect(NWELL, 28.0, -2.0, 31.0, 2.0)]
    result, text = check(tmp_path, capsys, shapes)
    assert result == 0
    assert violations(text, "LU.b") == 0


def test_latchup_tie_inside_nwell_is_none(tmp_path, capsys):
    shapes = tie() + nplus(9.0, 10.0) + [rect(NWELL, -3.0, -6.0, 1.0, 6.0)]
    result, text = check(tmp_path, capsys, shapes)
    assert result == 1
    assert violations(text, "LU.b") == 1


@pytest.mark.parametrize("order", [(12.0, 18.0), (18.0, 12.0)])
def test_latchup_takes_farthest(tmp_path, capsys, order):
    shapes = tie()
    for index, far_um in enumerate(order):
        shapes += nplus(far_um - 1.0, far_um, 2.0 * index - 1.5, 2.0 * index - 0.5)
    result, text = check(tmp_path, capsys, shapes)
    assert result == 0
    assert figure(text, "LU.b", "tie") == pytest.approx(18.0, abs=TOLERANCE_UM)


#-------------------------------------------------------------------------------
# Wide-metal spacing
#-------------------------------------------------------------------------------

# A lone tie gives each metal case the Activ that every file must have.
def line_pair(layer, width, space, run, length=None, neighbour=0.2):
    """A line along x from 0, and a neighbour above it over run um from x = 1."""
    length = length if length is not None else run + 2.0
    return [rect(layer, 0.0, 0.0, length, width),
            rect(layer, 1.0, width + space, 1.0 + run, width + space + neighbour)] + tie()


@pytest.mark.parametrize("space, run, code", [
    (0.21, 1.1, 1),
    (0.21, 0.9, 0),
    (0.23, 1.1, 0),
    (0.23, 0.9, 0),
])
def test_metal1_wide(tmp_path, capsys, space, run, code):
    result, text = check(tmp_path, capsys, line_pair(METAL1, 0.5, space, run))
    assert result == code
    assert violations(text, "M1.e") == code
    if run > 1.0:
        assert figure(text, "M1.e", "least space") == pytest.approx(space, abs=0.001)


def test_metal1_narrow_line(tmp_path, capsys):
    result, text = check(tmp_path, capsys, line_pair(METAL1, 0.3, 0.19, 2.0))
    assert result == 0
    assert "no Metal1 line wider than" in line_of(text, "M1.e")


@pytest.mark.parametrize("rule", sorted(METALN))
@pytest.mark.parametrize("width, space, code", [
    (0.38, 0.23, 0),
    (0.40, 0.23, 1),
    (0.40, 0.25, 0),
])
def test_metaln_wide(tmp_path, capsys, rule, width, space, code):
    result, text = check(tmp_path, capsys, line_pair(METALN[rule], width, space, 2.0))
    assert result == code
    assert violations(text, f"{rule}.e") == code
    for other in set(METALN) - {rule}:
        assert violations(text, f"{other}.e") == 0


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL3, "M3.f")])
@pytest.mark.parametrize("width, space, run, code", [
    (10.5, 0.5, 12.0, 1),
    (10.5, 0.7, 12.0, 0),
    (10.5, 0.5, 9.0, 0),
    (9.5, 0.5, 12.0, 0),
])
def test_ten_micron(tmp_path, capsys, layer, rule, width, space, run, code):
    result, text = check(tmp_path, capsys, line_pair(layer, width, space, run, neighbour=0.5))
    assert result == code
    assert violations(text, rule) == code
    assert violations(text, rule.replace(".f", ".e")) == 0


@pytest.mark.parametrize("space, run, code", [
    (4.5, 60.0, 1),
    (5.5, 60.0, 0),
    (4.5, 40.0, 0),
])
def test_topmetal2(tmp_path, capsys, space, run, code):
    shapes = line_pair(TOPMETAL2, 5.5, space, run, length=70.0, neighbour=2.0)
    result, text = check(tmp_path, capsys, shapes)
    assert result == code
    assert violations(text, "TM2.bR") == code


def test_topmetal2_inductor_not_wide(tmp_path, capsys):
    shapes = line_pair(TOPMETAL2, 5.5, 4.5, 60.0, length=70.0, neighbour=2.0)
    shapes += [rect(IND, -1.0, -1.0, 71.0, 5.6)]
    result, text = check(tmp_path, capsys, shapes)
    assert result == 0


@pytest.mark.parametrize("order", [(0.25, 0.30), (0.30, 0.25)])
def test_spacing_takes_least(tmp_path, capsys, order):
    shapes = [rect(METAL2, 0.0, 0.0, 10.0, 0.5)] + tie()
    shapes += [rect(METAL2, 1.0, 0.5 + order[0], 3.0, 0.7 + order[0]),
               rect(METAL2, 5.0, 0.5 + order[1], 7.0, 0.7 + order[1])]
    result, text = check(tmp_path, capsys, shapes)
    assert result == 0
    assert figure(text, "M2.e", "least space") == pytest.approx(0.25, abs=0.001)


def test_missing_metal_reported(tmp_path, capsys):
    result, text = check(tmp_path, capsys, tie() + nplus(1.0, 2.0))
    assert result == 0
    assert "TopMetal2 134/0" in line_of(text, "not")
    assert "Activ 1/0" in line_of(text, "found")


#-------------------------------------------------------------------------------
# Files that cannot be judged
#-------------------------------------------------------------------------------

def test_missing_activ_fails(tmp_path, capsys):
    shapes = [rect(METAL1, 0.0, 0.0, 4.0, 0.5), rect(PSD, 0.0, 0.0, 4.0, 4.0)]
    path = write_gds(tmp_path / "case.gds", shapes)
    assert rules.main([str(path)]) == 2
    assert "no Activ (1/0) shapes" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert rules.main([str(path)]) == 2
    assert "ERROR" in capsys.readouterr().err


def test_garbled_after_header_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(7).randbytes(4096))
    assert rules.main([str(path)]) == 2


def test_truncated_file_fails(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", tie() + nplus(1.0, 2.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(good[:len(good) // 2])
    assert rules.main([str(path)]) == 2


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_no_top_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "empty.gds", [], cells=())
    assert rules.main([str(path)]) == 2
    assert "no top cell" in capsys.readouterr().err


def test_two_top_cells_need_a_choice(tmp_path, capsys):
    path = write_gds(tmp_path / "two.gds", tie() + nplus(1.0, 2.0), cells=("core", "spare"))
    assert rules.main([str(path)]) == 2
    assert rules.main([str(path), "--cell", "spare"]) == 0


def test_command_line(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie() + nplus(20.0, 21.0))
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "rules      FAIL, 1 violations" in run.stdout
