"""Tests of the IREF range table."""

import json

import pytest

import iref_range
from iref_range import RangeError
from iref_runs import swing_run, write_run


@pytest.fixture
def rows():
    return iref_range.spec_rows()


def sweep(tmp_path, figures):
    for value, (swing_tt, swing_slow, power) in figures.items():
        swing_run(tmp_path / value, swing_tt, swing_slow, power)
    return {folder.name: iref_range.read_run(folder) for folder in sorted(tmp_path.iterdir())}


def test_range_lies_between_the_outermost_passing_values(tmp_path):
    print("four values, passing at 90 and 100 uA")
    runs = sweep(tmp_path, {"80u": (310, 290, 34), "90u": (352, 340, 38), "100u": (395, 390, 42), "130u": (500, 495, 61)})
    text = iref_range.summary(runs)
    assert "Every row held at 90 uA, 100 uA" in text
    assert "between 90 uA and 100 uA" in text
    assert "below that failed is 80 uA" in text
    assert "above that failed is 130 uA" in text


def test_a_failing_value_inside_the_range_is_named(tmp_path):
    print("failure at 95 uA between two passing values")
    runs = sweep(tmp_path, {"90u": (352, 340, 38), "95u": (370, 299, 40), "100u": (395, 390, 42)})
    assert "95 uA inside it failed" in iref_range.summary(runs)


def test_unbuilt_model_row_does_not_decide_the_verdict(tmp_path):
    swing_run(tmp_path / "100u", 395, 390, 42)
    assert iref_range.held(iref_range.read_run(tmp_path / "100u"))


def test_no_passing_value_says_so(tmp_path):
    runs = sweep(tmp_path, {"80u": (310, 290, 34)})
    assert iref_range.summary(runs).startswith("No value")


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_takes_the_figure_closest_to_its_limit(rows, order):
    print(f"order {order}")
    swings = [(310.0, "mV", "tt"), (302.0, "mV", "tt temp=85")][::order]
    vces = [(1.10, "V", "tt"), (1.21, "V", "tt temp=0")][::order]
    assert iref_range.nearest(rows["swing"], swings)[0] == 302.0
    assert iref_range.nearest(rows["vce"], vces)[0] == 1.21


def test_figures_are_grouped_by_corner(tmp_path, rows):
    swing_run(tmp_path / "100u", 395, 390, 42)
    figures = iref_range.read_run(tmp_path / "100u")["figures"]
    assert [value for value, _, _ in figures["swing"]["slow_cold"]] == [390.0]
    assert [value for value, _, _ in figures["swing"]["tt"]] == [395.0]


def test_verdict_cells_give_the_figure_or_the_failing_corner():
    met = iref_range.verdict_cell("swing", ("pass", "301.827 mV (at least 300) at fast_hot; 3 values from 301.83 to 310.32"))
    assert met == "met, 301.8 mV at fast_hot"
    missed = iref_range.verdict_cell("swing_temperature_ends", ("fail", "289.017 mV (at least 300) at slow_cold temp=85; 6 values"))
    assert missed == "missed, 289.0 mV at slow_cold temp=85"
    error = ("error", "1 of 3 runs gave no value: at fast_hot, the post of bench push exited with 1: "
                      "error: push: not at the fundamental with full swing: 0 of 52 cycles")
    assert iref_range.verdict_cell("pushing", error) == "no value at fast_hot: not at the fundamental with full swing"
    timeout = ("error", "1 of 3 runs gave no value: at slow_cold, ngspice had not finished after 30 minutes; see run.log")
    assert iref_range.verdict_cell("period_modulation", timeout) == "no value at slow_cold: ngspice had not finished after 30 minutes"
    assert iref_range.verdict_cell("model_agreement", ("fail", "no bench")) == "not built"


def test_missing_report_fails(tmp_path):
    (tmp_path / "100u" / "signoff").mkdir(parents=True)
    with pytest.raises(RangeError):
        iref_range.read_run(tmp_path / "100u")


def test_report_without_spec_check_fails(tmp_path):
    swing_run(tmp_path / "100u", 395, 390, 42)
    (tmp_path / "100u" / "signoff" / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": {}}))
    with pytest.raises(RangeError):
        iref_range.read_run(tmp_path / "100u")


def test_garbled_values_fail(tmp_path):
    write_run(tmp_path / "100u", [("swing", "pass", "395 mV (at least 300) at tt")], [("swing", "tt", "oops", "mV")])
    with pytest.raises(RangeError):
        iref_range.read_run(tmp_path / "100u")


def test_a_current_without_its_unit_is_refused():
    with pytest.raises(RangeError):
        iref_range.microamps("100")


def test_voided_row_shows_the_figures_that_its_runs_printed(tmp_path):
    print("pushing voided by fast_hot, printed at tt and slow_cold")
    items = [("pushing", "error", "1 of 3 runs gave no value: at fast_hot, the post of bench push exited with 1: "
                                  "error: push: not at the fundamental with full swing: 12 below 300 mV peak; see post.log")]
    write_run(tmp_path / "80u", items, [])
    for corner, figure in (("tt", 17.61), ("slow_cold", 9.155)):
        point = tmp_path / "80u" / "signoff" / "spec" / "push" / corner
        point.mkdir(parents=True)
        (point / "post.log").write_text(f"mhz_per_v = {figure}\nfreq_ghz_at_2p375v = 4.015\n")
    text = iref_range.render({"80u": iref_range.read_run(tmp_path / "80u")}, iref_range.spec_rows())
    corner_lines = {line.split(" | ")[1]: line.split(" | ") for line in text.splitlines() if line.startswith("| 80 uA | ")}
    column = 2 + iref_range.NEAR_EDGES.index("pushing")
    assert corner_lines["tt"][column] == "17.61*"
    assert corner_lines["slow_cold"][column] == "9.155*"
    assert corner_lines["fast_hot"][column] == ""
    assert "no value at fast_hot: not at the fundamental with full swing" in text
