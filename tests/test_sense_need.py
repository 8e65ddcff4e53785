#-------------------------------------------------------------------------------
# test_sense_need.py  Differential needed at SAE by a weak cell
#-------------------------------------------------------------------------------

import pytest

from model import sense_need

# P(|x| > 6.1094 sigma) = 1e-9 for a Gaussian
GAUSS_1E9 = 6.10941


def test_untrimmed_known_answer():
    need = sense_need.need_mv(8.0, 0.0, 0.0, 2.0, 6.0)
    assert need == pytest.approx((GAUSS_1E9 * 8.0 + 6.0) / 0.7, rel=1e-4)


def test_trim_lowers_the_need_by_the_coarse_step_in_the_tail():
    # Far in the tail every instance holds the coarse tap, so the quantile drops by M exactly.
    untrimmed = sense_need.need_mv(8.0, 0.0, 0.0, 0.0, 0.0)
    trimmed = sense_need.need_mv(8.0, 10.0, 5.0, 0.0, 0.0)
    assert untrimmed - trimmed == pytest.approx(10.0, abs=0.01)


def test_weaker_cell_needs_more():
    assert sense_need.need_mv(8.0, 10.0, 5.0, 2.0, 8.0) > sense_need.need_mv(8.0, 10.0, 5.0, 2.0, 4.0)


def test_cell_with_no_current_left_fails():
    with pytest.raises(ValueError, match="no current"):
        sense_need.weak_cell_share(20.0)


def test_command_prints_both_needs(capsys):
    assert sense_need.main(["--sigma-uncal", "8", "--coarse", "0", "--fine", "0", "--noise", "2",
                            "--icell-sigma-pct", "6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == f"need_trimmed_mv = {(GAUSS_1E9 * 8 + 6) / 0.7:.2f}"


def test_command_refuses_a_missing_figure():
    with pytest.raises(SystemExit):
        sense_need.main(["--sigma-uncal", "8"])
