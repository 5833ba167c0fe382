"""Tests of the bench figure scripts on synthetic runs."""

import numpy as np
import pytest

import figures
import synthetic


def run(capsys, bench, folder):
    code = figures.main([bench, str(folder)])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return code, {name: float(value) for name, value in values.items()}


def test_loop_figures_of_a_known_oscillation(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "loop.dat", synthetic.loop_waves())
    code, values = run(capsys, "loop", tmp_path)
    assert code == 0
    assert values["freq_ghz"] == pytest.approx(4.0, rel=1e-3)
    assert values["good_cycles"] == 80
    assert values["swing_mv"] == pytest.approx(400, rel=2e-3)
    # 90% of final at t_start + tau ln 10 = 10.6 ns, from enable at 1 ns, to the next rising crossing
    assert 9.6 <= values["t90_ns"] <= 9.6 + 0.25
    assert values["vce_max_v"] == pytest.approx(1.2)
    assert values["vbc_max_v"] == pytest.approx(0.25)
    assert values["power_mw"] == pytest.approx(50.0)


@pytest.mark.parametrize("vdd, current", [(2.5, 0.02), (2.375, 0.04)])
def test_loop_energy_of_a_constant_current(tmp_path, capsys, vdd, current):
    synthetic.write_wrdata(tmp_path / "loop.dat", synthetic.loop_waves(vdd=vdd, current=current))
    code, values = run(capsys, "loop", tmp_path)
    assert code == 0
    # V I t over the start-up time alone, not from time 0
    assert values["energy_pj"] == pytest.approx(vdd * current * values["t90_ns"] * 1e3, rel=1e-4)
    assert 9.6 * vdd * current * 1e3 <= values["energy_pj"] <= 9.85 * vdd * current * 1e3


def test_loop_energy_with_a_garbled_current_fails(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "loop.dat", synthetic.loop_waves())
    lines = (tmp_path / "loop.dat").read_text().splitlines()
    header = lines[0].split()
    row = lines[2000].split()
    row[header.index("isupply")] = "0.02.1"
    lines[2000] = " ".join(row)
    (tmp_path / "loop.dat").write_text("\n".join(lines) + "\n")
    code, values = run(capsys, "loop", tmp_path)
    assert code != 0
    assert values == {}


def test_loop_figures_count_no_cycle_below_the_swing(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "loop.dat", synthetic.loop_waves(amplitude=0.2))
    code, values = run(capsys, "loop", tmp_path)
    assert code == 0
    assert values["good_cycles"] == 0
    assert values["swing_mv"] == pytest.approx(200, rel=2e-3)


def test_loop_figures_reject_a_slow_oscillation(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "loop.dat", synthetic.loop_waves(frequency=2.0e9))
    code, values = run(capsys, "loop", tmp_path)
    assert code == 0
    assert values["good_cycles"] == 0
    assert values["freq_ghz"] == pytest.approx(2.0, rel=1e-3)


def test_loop_figures_see_a_swapped_output_pair(tmp_path, capsys):
    waves = synthetic.loop_waves()
    waves["v(outp)"], waves["v(outn)"] = waves["v(outn)"], waves["v(outp)"]
    synthetic.write_wrdata(tmp_path / "loop.dat", waves)
    code, values = run(capsys, "loop", tmp_path)
    assert code == 0
    assert values["freq_ghz"] == pytest.approx(4.0, rel=1e-3)
    assert values["swing_mv"] == pytest.approx(400, rel=2e-3)


def test_ripple_figures_fit_the_period_modulation(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "ripple.dat", synthetic.modulated_waves(pm_pp=1e-12))
    code, values = run(capsys, "ripple", tmp_path)
    assert code == 0
    assert values["pm_pp_ps"] == pytest.approx(1.0, rel=0.05)
    assert values["pin_mean_v"] == pytest.approx(2.5, abs=1e-4)
    assert values["pin_ripple_mv"] == pytest.approx(20.0, rel=1e-3)


def test_ripple_figures_of_a_clean_oscillation_are_near_zero(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "ripple.dat", synthetic.modulated_waves(pm_pp=0.0))
    code, values = run(capsys, "ripple", tmp_path)
    assert code == 0
    assert values["pm_pp_ps"] < 0.02


@pytest.mark.parametrize("order", [(4.000e9, 4.005e9, 4.015e9), (4.015e9, 4.005e9, 4.000e9)])
def test_push_figures_take_the_steeper_segment(tmp_path, capsys, order):
    for supply, frequency in zip((2.375, 2.5, 2.625), order):
        synthetic.write_wrdata(tmp_path / f"push_{supply:.3f}.dat", synthetic.push_waves(frequency, supply))
    code, values = run(capsys, "push", tmp_path)
    assert code == 0
    assert values["mhz_per_v"] == pytest.approx(80.0, rel=0.01)


@pytest.mark.parametrize("bench", ["loop", "ripple", "push", "enable", "hold", "poweron"])
def test_missing_run_fails_with_no_figure(tmp_path, capsys, bench):
    code, values = run(capsys, bench, tmp_path)
    assert code != 0
    assert values == {}


def test_garbled_run_fails_with_no_figure(tmp_path, capsys, cases):
    (tmp_path / "loop.dat").write_text((cases / "garbled.dat").read_text())
    code, values = run(capsys, "loop", tmp_path)
    assert code != 0
    assert values == {}


def test_loop_without_supply_current_fails(tmp_path, capsys):
    waves = synthetic.loop_waves()
    del waves["isupply"]
    synthetic.write_wrdata(tmp_path / "loop.dat", waves)
    code, values = run(capsys, "loop", tmp_path)
    assert code != 0
    assert values == {}


def test_level_table_reads_every_device(tmp_path, capsys):
    import levels

    waves = synthetic.loop_waves(vce=(), vbc=())
    for index, (key, _) in enumerate(levels.DEVICES):
        waves[f"vce_{key}"] = np.full_like(waves["time"], 1.0 + index / 100)
        waves[f"vbc_{key}"] = np.full_like(waves["time"], 0.1 + index / 100)
    synthetic.write_wrdata(tmp_path / "loop.dat", waves)
    assert levels.main([str(tmp_path / "loop.dat")]) == 0
    rows = capsys.readouterr().out.splitlines()
    assert len(rows) == 2 + len(levels.DEVICES)
    assert "| 1.07 | 1.07 | 0.17 |" in rows[-1]


def test_level_table_without_a_device_fails(tmp_path, capsys):
    import levels

    synthetic.write_wrdata(tmp_path / "loop.dat", synthetic.loop_waves())
    assert levels.main([str(tmp_path / "loop.dat")]) == 1
    assert capsys.readouterr().out == ""


def test_enable_figures_of_two_equal_restarts(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "enable.dat", synthetic.enable_waves())
    code, values = run(capsys, "enable", tmp_path)
    assert code == 0
    assert values["same_polarity"] == 1
    assert values["first_periods_ok"] == 1
    assert values["restarts"] == 2
    assert values["start_delay_ns"] == pytest.approx(5.0, abs=0.01)
    # 2% of final after tau ln 50 = 1.96 ns
    assert values["tail_settle_ns"] == pytest.approx(1.96, abs=0.01)
    assert values["held_pp_mv"] == pytest.approx(0.0, abs=1e-6)


def test_enable_figures_see_a_flipped_restart(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "enable.dat", synthetic.enable_waves(flip_second=True))
    code, values = run(capsys, "enable", tmp_path)
    assert code == 0
    assert values["same_polarity"] == 0


def test_enable_figures_reject_a_slow_restart(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "enable.dat", synthetic.enable_waves(frequency=3.0e9))
    code, values = run(capsys, "enable", tmp_path)
    assert code == 0
    assert values["first_periods_ok"] == 0


def test_enable_settling_takes_the_slower_node(tmp_path, capsys):
    waves = synthetic.enable_waves()
    slow = synthetic.enable_waves(tau=1.0e-9)
    waves["vc"] = slow["vc"]
    synthetic.write_wrdata(tmp_path / "enable.dat", waves)
    code, values = run(capsys, "enable", tmp_path)
    assert code == 0
    # within 2% of the mean over the last 0.2 ns before EN falls, 14 ns after it rose
    final = 1.0 - np.mean(np.exp(-np.linspace(13.8, 14.0, 101)))
    expected = -np.log(0.02 * final + 1.0 - final)
    assert values["tail_settle_ns"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("taus", [(0.5e-9, 2.0e-9), (2.0e-9, 0.5e-9)])
def test_enable_release_margin_takes_the_slower_restart(tmp_path, capsys, taus):
    synthetic.write_wrdata(tmp_path / "enable.dat", synthetic.enable_waves(taus=list(taus)))
    code, values = run(capsys, "enable", tmp_path)
    assert code == 0
    # the slow enable's final value is its mean over 0.2 ns before EN falls (14 or 13 ns on)
    on_time = 14.0 if taus[0] > taus[1] else 13.0
    final = 1.0 - np.mean(np.exp(-np.linspace(on_time - 0.2, on_time, 101) / 2.0))
    expected = -2.0 * np.log(0.02 * final + 1.0 - final)
    assert values["tail_settle_ns"] == pytest.approx(expected, abs=0.01)
    assert values["release_margin_ns"] == pytest.approx(5.0 - expected, abs=0.01)


def test_enable_release_margin_is_negative_when_start_falls_early(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "enable.dat", synthetic.enable_waves(tau=0.5e-9, delay=1.0e-9))
    code, values = run(capsys, "enable", tmp_path)
    assert code == 0
    assert values["release_margin_ns"] == pytest.approx(1.0 - 0.5 * np.log(50), abs=0.01)
    assert values["release_margin_ns"] < 0


@pytest.mark.parametrize("mode", [{"frequency": 12.0e9}, {"amplitude": 0.2}])
def test_ripple_refuses_a_run_off_the_fundamental(tmp_path, capsys, mode):
    synthetic.write_wrdata(tmp_path / "ripple.dat", synthetic.modulated_waves(**mode))
    code, values = run(capsys, "ripple", tmp_path)
    assert code != 0
    assert values == {}


@pytest.mark.parametrize("wrong", [0, 2])
@pytest.mark.parametrize("mode", [{"frequency": 12.0e9}, {"amplitude": 0.2}])
def test_push_refuses_a_supply_off_the_fundamental(tmp_path, capsys, wrong, mode):
    for index, supply in enumerate((2.375, 2.5, 2.625)):
        settings = {"frequency": 4.0e9, "amplitude": 0.4}
        if index == wrong:
            settings.update(mode)
        synthetic.write_wrdata(tmp_path / f"push_{supply:.3f}.dat",
                               synthetic.push_waves(settings["frequency"], supply, amplitude=settings["amplitude"]))
    code, values = run(capsys, "push", tmp_path)
    assert code != 0
    assert values == {}


def test_poweron_figures_of_a_known_start(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "poweron.dat", synthetic.poweron_waves())
    code, values = run(capsys, "poweron", tmp_path)
    assert code == 0
    assert values["swing_mv"] == pytest.approx(400, rel=2e-3)
    assert values["start_delay_ns"] == pytest.approx(7.0, abs=0.01)
    # 90% at the release plus tau ln 10 = 9.30 ns after EN, within the first cycle whose peaks hold it
    assert 9.30 - 0.25 <= values["t90_ns"] <= 9.30
    # 2% of final after tau ln 50 = 1.96 ns
    assert values["tail_settle_ns"] == pytest.approx(1.96, abs=0.01)
    assert values["release_margin_ns"] == pytest.approx(7.0 - 1.96, abs=0.01)


@pytest.mark.parametrize("taus", [(0.5e-9, 1.5e-9), (1.5e-9, 0.5e-9)])
def test_poweron_settling_takes_the_slower_node(tmp_path, capsys, taus):
    waves = synthetic.poweron_waves(tau_nb=taus[0], tau_vc=taus[1])
    synthetic.write_wrdata(tmp_path / "poweron.dat", waves)
    code, values = run(capsys, "poweron", tmp_path)
    assert code == 0
    assert values["tail_settle_ns"] == pytest.approx(1.5 * np.log(50), abs=0.01)


def test_poweron_release_margin_is_negative_when_start_falls_early(tmp_path, capsys):
    synthetic.write_wrdata(tmp_path / "poweron.dat", synthetic.poweron_waves(delay=1.5e-9, tau_vc=1e-9))
    code, values = run(capsys, "poweron", tmp_path)
    assert code == 0
    assert values["release_margin_ns"] == pytest.approx(1.5 - np.log(50), abs=0.01)


def test_poweron_without_a_release_fails(tmp_path, capsys):
    waves = synthetic.poweron_waves()
    waves["start"] = waves["v(vcc)"].copy()
    synthetic.write_wrdata(tmp_path / "poweron.dat", waves)
    code, values = run(capsys, "poweron", tmp_path)
    assert code != 0
    assert values == {}
