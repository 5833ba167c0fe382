"""Tests of the schematic column."""

import pytest

import schematic_column as column_script

LIMITS = '''
kind = "models"

[[spec]]
name = "frequency"
figure = "loop.freq_ghz"
min = 3.5
max = 4.5
unit = "GHz"

[[spec]]
name = "frequency_sigma"
figure = "loop.freq_ghz"
max = 0.005
samples = 30
statistic = "sigma/mean"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 60
unit = "mW"
corners = ["tt"]

[[spec]]
name = "pushing"
figure = "push.mhz_per_v"
max = 80
unit = "MHz/V"

[[spec]]
name = "phase_noise"
figure = "model.pn_1mhz_dbc"
max = -95
unit = "dBc/Hz"
stretch = true
'''

CLOSING = "Not a sign-off. Schematic of jali_inv; runs in build/schematic/tt/spec"


def log_text(corner, freq="4.1", power="42.3", push="met on the schematic: 31.2 MHz/V (at most 80) at tt"):
    return "\n".join([
        f"loop {corner}: good_cycles=82, freq_ghz={freq}, power_mw={power}",
        f"push {corner}: mhz_per_v=31.2",
        f"model {corner}: freq_err_pct=0.4, pn_1mhz_dbc=-97.5",
        f"row frequency, met on the schematic: {freq} GHz (at least 3.5, at most 4.5) at {corner} temp=85; "
        f"2 values from 4.05 to {freq}",
        f"row power, met on the schematic: {power} mW (at most 60) at {corner}",
        f"row pushing, {push}",
        f"row phase_noise, met on the schematic: -97.5 dBc/Hz (at most -95) at {corner}",
        CLOSING, ""])


@pytest.fixture
def rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return column_script.locked_rows(str(path))


def write_logs(folder, **texts):
    for corner, text in texts.items():
        (folder / f"{corner}.log").write_text(text)


def test_benches_leave_out_mismatch_rows(rows):
    assert column_script.benches(rows) == ["loop", "push", "model"]


def test_table_of_three_corners(tmp_path, rows):
    write_logs(tmp_path, tt=log_text("tt"), slow_cold=log_text("slow_cold", freq="3.9", power="61"),
               fast_hot=log_text("fast_hot", freq="4.6"))
    table, problems = column_script.column(str(tmp_path), column_script.CORNERS, ["loop", "push", "model"], rows)
    assert problems == []
    lines = table.splitlines()
    assert lines[0] == "| Row | Limit | tt | slow_cold | fast_hot |"
    assert "| frequency | at least 3.5, at most 4.5 GHz | 4.1 | 3.9 | 4.6 |" in lines
    assert "| power | at most 60 mW | 42.3 | not judged | not judged |" in lines
    assert "| phase_noise | at most -95 dBc/Hz (stretch) | -97.5 | -97.5 | -97.5 |" in lines
    assert "frequency_sigma (30 mismatch samples" in table


def test_missed_row_is_shown_and_not_a_problem(tmp_path, rows):
    missed = "missed on the schematic: 91 MHz/V (at most 80) at tt"
    write_logs(tmp_path, tt=log_text("tt", push=missed))
    table, problems = column_script.column(str(tmp_path), ["tt"], ["loop", "push", "model"], rows)
    assert problems == []
    assert "| pushing | at most 80 MHz/V | 91 (missed) |" in table


def test_failed_run_is_a_problem(tmp_path, rows):
    text = log_text("tt").replace("push tt: mhz_per_v=31.2",
                                  "push tt: ngspice: Error: timestep too small; see build/run.log")
    text = text.replace("row pushing, met on the schematic: 31.2 MHz/V (at most 80) at tt",
                        "row pushing, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error")
    write_logs(tmp_path, tt=text)
    table, problems = column_script.column(str(tmp_path), ["tt"], ["loop", "push", "model"], rows)
    assert any("run failed: push tt" in problem for problem in problems)
    assert any(problem.startswith("pushing at tt: no figure") for problem in problems)
    assert "| pushing | at most 80 MHz/V | missing |" in table


def test_missing_row_log_and_closing_are_problems(tmp_path, rows):
    text = log_text("tt").replace("row power, met on the schematic: 42.3 mW (at most 60) at tt\n", "")
    write_logs(tmp_path, tt=text.replace(CLOSING, ""))
    _, problems = column_script.column(str(tmp_path), ["tt", "slow_cold"], ["loop", "push", "model"], rows)
    assert "tt: signoff sim did not finish" in problems[0]
    assert "power at tt: no figure" in problems
    assert any(problem.startswith("slow_cold: no log") for problem in problems)


def test_benches_not_run_are_left_out(tmp_path, rows):
    write_logs(tmp_path, tt=log_text("tt"))
    table, problems = column_script.column(str(tmp_path), ["tt"], ["loop"], rows)
    assert problems == []
    assert "pushing" not in table.split("\n\n")[0]
    assert "pushing (bench push not run)" in table


def test_summary_with_a_long_figure_list_is_no_fault():
    lines = ["loop tt temp=0: good_cycles=83, freq_ghz=4.13 and 4 more", "loop tt: good_cycles=none"]
    assert column_script.failed_runs(lines, ["loop"]) == []
