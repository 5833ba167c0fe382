"""Tests of the divider bench figures on synthetic runs."""

import numpy as np
import pytest

import div_figures
import figures
import synthetic


def div_waves(ghz, ratio=16, vdd=2.5, t_on=1e-9, step=5e-12, div_ma=1.2, pre_ma=0.6,
              vce=1.2, vbc=0.25, late_edge=False):
    """An input at ghz, DIV at ghz/ratio while DIVEN is high, then DIVEN low and DIV at rest."""
    frequency = ghz * 1e9
    t_off = t_on + 3e-9 + 256 / frequency + 0.2e-9
    time = np.arange(0.0, t_off + 2e-9, step)
    diven = np.where((time >= t_on) & (time < t_off), vdd, 0.0)
    din = 0.16 * np.sin(2 * np.pi * frequency * time)
    t_first = t_on + 1.5e-9
    running = (time >= t_first) & (time < t_off)
    phase = (time - t_first) * frequency / ratio
    div = np.where(running & (phase % 1.0 < 0.5), vdd, 0.0)
    if late_edge:
        div = np.where((time > t_off + 1.5e-9) & (time < t_off + 1.7e-9), vdd, div)
    on = (time >= t_on) & (time < t_off)
    return {
        "time": time,
        "v(div)": div,
        "v(diven)": diven,
        "v(vcc)": np.full_like(time, vdd),
        "v(inp)": vdd - 0.375 + din / 2,
        "din": din,
        "ipre": np.full_like(time, pre_ma * 1e-3),
        "idiv": np.where(on, div_ma * 1e-3, 0.0),
        "vce_s1": np.full_like(time, vce),
        "vce_s2": np.full_like(time, vce - 0.1),
        "vbc_s1": np.full_like(time, vbc),
        "vbc_s2": np.full_like(time, vbc - 0.1),
    }


def run(capsys, folder):
    code = figures.main(["div", str(folder)])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return code, {name: float(value) for name, value in values.items()}


def write_runs(folder, **keywords):
    for ghz in div_figures.RUNS_GHZ:
        synthetic.write_wrdata(folder / f"div_{ghz}.dat", div_waves(ghz, **keywords))


def test_div_figures_of_a_divide_by_16(tmp_path, capsys):
    write_runs(tmp_path)
    code, values = run(capsys, tmp_path)
    assert code == 0
    assert values["in_cycles_5g"] == 256
    assert abs(values["div_edges_5g"] - 16) <= 1
    assert values["div_ratio_5g"] == pytest.approx(16, rel=1e-3)
    assert values["div_ratio_4g"] == pytest.approx(16, rel=1e-3)
    assert values["div_ratio_ok"] == 1
    assert values["div_on_ma"] == pytest.approx(1.2)
    assert values["pre_on_ma"] == pytest.approx(0.6)
    assert values["div_start_ns"] == pytest.approx(1.5, abs=0.01)
    assert values["div_rest_ok"] == 1
    assert values["vce_max_v"] == pytest.approx(1.2)
    assert values["vbc_max_v"] == pytest.approx(0.25)
    assert values["in_high_drop_v"] == pytest.approx(0.295, abs=1e-3)


def test_div_figures_refuse_a_divide_by_8(tmp_path, capsys):
    write_runs(tmp_path, ratio=8)
    code, values = run(capsys, tmp_path)
    assert code == 0
    assert values["div_ratio_ok"] == 0
    assert values["div_ratio_5g"] == pytest.approx(8, rel=1e-3)


def test_div_figures_see_an_edge_after_the_rest(tmp_path, capsys):
    write_runs(tmp_path, late_edge=True)
    code, values = run(capsys, tmp_path)
    assert code == 0
    assert values["div_rest_ok"] == 0


def test_div_figures_fail_without_the_second_run(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "div_5.dat", div_waves(5))
    code, values = run(capsys, tmp_path)
    assert code != 0
    assert values == {}
