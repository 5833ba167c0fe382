"""Tests of the power-on wait table."""

import pytest

import poweron


def write_runs(root, swings, release=3.0, t90=7.0, broken=()):
    """Post logs of every corner and temperature end, with a swing for each wait."""
    runs = root / poweron.OUT / "spec" / "poweron"
    for corner in poweron.CORNERS:
        for temp in poweron.TEMPS:
            for wait, swing in swings.items():
                folder = runs / f"{corner}_temp_{float(temp)}_wait_{wait}"
                folder.mkdir(parents=True)
                if (corner, temp, wait) in broken:
                    (folder / "post.log").write_text("error: poweron: no crossing of 1.25 after 6e-08 s\n")
                    continue
                (folder / "post.log").write_text(
                    f"t90_ns = {t90}\nswing_mv = {swing}\nstart_delay_ns = 7.5\n"
                    f"tail_settle_ns = 4.5\nrelease_margin_ns = {release}\n")


def report(tmp_path, monkeypatch, waits):
    monkeypatch.setattr(poweron, "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    assert poweron.main(waits + ["--reuse"]) == 0
    return (tmp_path / poweron.REPORT).read_text()


def test_shortest_wait_holds_ninety_percent_of_the_settled_swing(tmp_path, monkeypatch):
    print("swing 350 mV at 200 ns and 360 mV at 300 ns against 390 mV at 1000 ns")
    write_runs(tmp_path, {"200n": 350.0, "300n": 360.0, "1000n": 390.0})
    text = report(tmp_path, monkeypatch, ["300n", "200n"])
    assert "| tt | 0 | 200 | 7.50 | 3.00 | 7.00 | 350.0 | 89.7 | no |" in text
    assert "| tt | 0 | 300 | 7.50 | 3.00 | 7.00 | 360.0 | 92.3 | yes |" in text
    assert "every case here is 300 ns" in text


def test_a_negative_release_margin_is_no_good_wait(tmp_path, monkeypatch):
    print("every swing settled, START falling 0.1 ns before NB and VC settle")
    write_runs(tmp_path, {"300n": 390.0, "1000n": 390.0}, release=-0.1)
    text = report(tmp_path, monkeypatch, ["300n"])
    assert "| fast_hot | 85 | 300 | 7.50 | -0.10 | 7.00 | 390.0 | 100.0 | no |" in text
    assert "No wait here is good in every case." in text


def test_a_run_without_a_release_is_listed_and_no_good(tmp_path, monkeypatch):
    print("START never falls at slow_cold and 85 C after 300 ns")
    write_runs(tmp_path, {"300n": 380.0, "400n": 385.0, "1000n": 390.0}, broken={("slow_cold", 85, "300n")})
    text = report(tmp_path, monkeypatch, ["300n", "400n"])
    assert "| slow_cold | 85 | 300 | | | | | | no: error: poweron: no crossing" in text
    assert "every case here is 400 ns" in text


def test_a_missing_run_fails(tmp_path, monkeypatch):
    print("no run folder for the 250 ns wait")
    write_runs(tmp_path, {"300n": 380.0, "1000n": 390.0})
    monkeypatch.setattr(poweron, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="0 run folders"):
        poweron.main(["250n", "300n", "--reuse"])


def test_a_wait_not_in_ns_fails():
    with pytest.raises(SystemExit, match="not a wait in ns"):
        poweron.main(["0.3u", "--reuse"])


def test_a_wait_good_in_some_cases_only_does_not_count(tmp_path, monkeypatch):
    print("200 ns good everywhere but slow_cold at 0 C, where only 400 ns is good")
    write_runs(tmp_path, {"200n": 380.0, "300n": 380.0, "400n": 385.0, "1000n": 390.0},
               broken={("slow_cold", 0, "200n"), ("slow_cold", 0, "300n")})
    text = report(tmp_path, monkeypatch, ["200n", "300n", "400n"])
    assert "every case here is 400 ns" in text
