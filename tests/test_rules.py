"""Tests of the LU.b and wide-line spacing measurements."""

import math

import gdstk
import pytest

import rule_layouts as layouts
import rules
from rules import RuleError

RULES = {rule[0]: rule for rule in rules.SPACINGS}


def read_back(tmp_path, cell):
    """Write a cell to GDS and read it back as the script does."""
    path = layouts.write(tmp_path / f"{cell.name}.gds", cell)
    return rules.read_cells(path)[0]


def latchup(tmp_path, cell):
    worst, violations, _ = rules.check_latchup(read_back(tmp_path, cell))
    return worst, violations


def spacing(tmp_path, cell, rule):
    worst, violations, _ = rules.check_spacing(read_back(tmp_path, cell), RULES[rule])
    return worst, violations


# LU.b

@pytest.mark.parametrize("farthest, violations", [(19.9, 0), (20.1, 1)])
def test_latchup_beside_a_tie(tmp_path, farthest, violations):
    assert latchup(tmp_path, layouts.beside_tie(farthest)) == (pytest.approx(farthest, abs=1e-3), violations)


@pytest.mark.parametrize("farthest, violations", [(19.9, 0), (20.1, 1)])
def test_latchup_middle_of_a_long_edge(tmp_path, farthest, violations):
    # every corner of the strip is 0.5 um from a tie; only its middle is far
    assert latchup(tmp_path, layouts.strip_between_ties(farthest)) == (pytest.approx(farthest, abs=1e-3), violations)


@pytest.mark.parametrize("farthest, violations", [(19.9, 0), (20.1, 1)])
def test_latchup_inside_an_area(tmp_path, farthest, violations):
    assert latchup(tmp_path, layouts.ringed_square(farthest)) == (pytest.approx(farthest, abs=1e-3), violations)


def test_latchup_skips_n_plus_in_a_well_or_blocked_and_ties_in_a_well(tmp_path):
    assert latchup(tmp_path, layouts.uncounted_areas()) == (pytest.approx(5.0, abs=1e-3), 0)


def test_latchup_accepts_slanted_corners_off_activ(tmp_path):
    assert latchup(tmp_path, layouts.npn_block_corner()) == (pytest.approx(3.0, abs=1e-3), 0)


@pytest.mark.parametrize("first, second", [(5.0, 12.0), (12.0, 5.0)])
def test_latchup_worst_in_either_order(tmp_path, first, second):
    assert latchup(tmp_path, layouts.two_areas(first, second, "order")) == (pytest.approx(12.0, abs=1e-3), 0)


def test_latchup_without_a_tie_fails(tmp_path):
    worst, violations = latchup(tmp_path, layouts.without_tie())
    assert math.isinf(worst) and violations == 1


# wide-line spacing

@pytest.mark.parametrize("rule, layer, width, run, space, violations", [
    ("M1.e", "Metal1", 0.5, 2.0, 0.22, 0),
    ("M1.e", "Metal1", 0.5, 2.0, 0.21, 1),
    ("M3.e", "Metal3", 0.5, 2.0, 0.24, 0),
    ("M3.e", "Metal3", 0.5, 2.0, 0.23, 1),
    ("M4.f", "Metal4", 10.5, 11.0, 0.60, 0),
    ("M4.f", "Metal4", 10.5, 11.0, 0.59, 1),
    ("TM2.bR", "TopMetal2", 6.0, 60.0, 5.0, 0),
    ("TM2.bR", "TopMetal2", 6.0, 60.0, 4.9, 1),
])
def test_spacing_either_side_of_the_rule(tmp_path, rule, layer, width, run, space, violations):
    neighbour = 2.0 if layer == "TopMetal2" else 0.2
    cell = layouts.line_pair(layer, width, space, run, neighbour)
    assert spacing(tmp_path, cell, rule) == (pytest.approx(space), violations)


def test_spacing_across_a_horizontal_gap(tmp_path):
    assert spacing(tmp_path, layouts.side_by_side("Metal2", 0.5, 0.23, 2.0), "M2.e") == (pytest.approx(0.23), 1)


def test_spacing_between_two_wide_lines(tmp_path):
    # both edges are wide, which the deck's shielded check does not see
    cell = layouts.line_pair("Metal2", 1.0, 0.23, 4.0, neighbour=1.0)
    assert spacing(tmp_path, cell, "M2.e") == (pytest.approx(0.23), 1)


def test_spacing_exempts_narrow_lines(tmp_path):
    cell = layouts.line_pair("Metal1", 0.3, 0.19, 4.0, neighbour=0.3)
    assert spacing(tmp_path, cell, "M1.e") == (None, 0)


def test_spacing_line_exactly_ten_wide_is_not_wide(tmp_path):
    cell = layouts.line_pair("Metal4", 10.0, 0.59, 11.0)
    assert spacing(tmp_path, cell, "M4.f") == (None, 0)


@pytest.mark.parametrize("overlap", [0.9, 1.0])
def test_spacing_exempts_a_short_run(tmp_path, overlap):
    assert spacing(tmp_path, layouts.offset_pair("Metal1", 0.5, 0.19, overlap), "M1.e") == (None, 0)


def test_spacing_counts_a_run_just_over_the_limit(tmp_path):
    assert spacing(tmp_path, layouts.offset_pair("Metal1", 0.5, 0.19, 1.01), "M1.e") == (pytest.approx(0.19), 1)


@pytest.mark.parametrize("first, second", [(0.25, 0.30), (0.30, 0.25)])
def test_spacing_worst_in_either_order(tmp_path, first, second):
    assert spacing(tmp_path, layouts.two_spaces(first, second, "order"), "M1.e") == (pytest.approx(0.25), 0)


def test_spacing_skips_wide_lines_under_ind(tmp_path):
    assert spacing(tmp_path, layouts.inductor_pair(4.9), "TM2.bR") == (None, 0)


# files and cells that cannot be measured

def test_slanted_metal_fails(tmp_path):
    with pytest.raises(RuleError, match="non-Manhattan"):
        spacing(tmp_path, layouts.slanted_metal(), "M1.e")


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "rules: FAIL" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert rules.main([str(path)]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_empty_cell_fails(tmp_path, capsys):
    path = layouts.write(tmp_path / "empty.gds", gdstk.Cell("empty"))
    assert rules.main([str(path)]) == 1
    assert "empty" in capsys.readouterr().out


def test_violation_fails_and_clean_layout_passes(tmp_path):
    failing = layouts.write(tmp_path / "failing.gds", layouts.beside_tie(20.1))
    passing = layouts.write(tmp_path / "passing.gds", layouts.beside_tie(19.9))
    assert rules.main([str(failing)]) == 1
    assert rules.main([str(passing)]) == 0
