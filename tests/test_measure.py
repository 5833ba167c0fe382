"""Tests of the waveform measurements."""

import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def test_crossings_find_both_edges_of_a_sine():
    time = np.linspace(0, 1e-9, 2001)
    signal = np.sin(2 * np.pi * 4e9 * time)
    up = measure.crossings(time, signal, 0.0, +1)
    down = measure.crossings(time, signal, 0.0, -1)
    assert up[:2] == pytest.approx([250e-12, 500e-12], abs=1e-15)
    assert down[:2] == pytest.approx([125e-12, 375e-12], abs=1e-15)


def test_cycles_give_period_and_the_smaller_excursion():
    time = np.linspace(0, 2e-9, 4001)
    signal = 0.3 * np.sin(2 * np.pi * 4e9 * time) + 0.05
    table = measure.cycles(time, signal)
    assert table[:, 1] == pytest.approx(250e-12, rel=1e-4)
    assert table[:, 2] == pytest.approx(0.25, abs=1e-3)


def test_worst_picks_the_largest_in_either_order():
    time = np.linspace(0, 1, 5)
    first = {"time": time, "vce_a": np.full(5, 1.2), "vce_b": np.full(5, 1.4)}
    second = {"time": time, "vce_a": np.full(5, 1.4), "vce_b": np.full(5, 1.2)}
    assert measure.worst(first, "vce_") == (1.4, "vce_b")
    assert measure.worst(second, "vce_") == (1.4, "vce_a")


def test_worst_without_vectors_fails():
    with pytest.raises(MeasureError):
        measure.worst({"time": np.zeros(3)}, "vce_")


def test_largest_slope_takes_the_steeper_segment_in_either_order():
    supplies = [2.375, 2.5, 2.625]
    assert measure.largest_slope(supplies, [4.000e9, 4.005e9, 4.015e9]) == pytest.approx(80e6)
    assert measure.largest_slope(supplies, [4.000e9, 4.010e9, 4.015e9]) == pytest.approx(80e6)
    assert measure.largest_slope(supplies, [4.015e9, 4.005e9, 4.000e9]) == pytest.approx(80e6)


def test_largest_slope_needs_distinct_supplies():
    with pytest.raises(MeasureError):
        measure.largest_slope([2.5, 2.5], [4e9, 4.1e9])


def test_fit_tone_recovers_amplitude_and_offset():
    time = np.linspace(0, 50e-9, 5000)
    values = 2.5 + 0.02 * np.sin(2 * np.pi * 100e6 * time + 0.7)
    offset, amplitude = measure.fit_tone(time, values, 100e6)
    assert offset == pytest.approx(2.5, abs=1e-6)
    assert amplitude == pytest.approx(0.02, rel=1e-4)


def test_mean_power_of_a_known_product():
    time = np.linspace(0, 10e-9, 101)
    assert measure.mean_power(time, np.full(101, 2.5), np.full(101, 0.016), 0, 10e-9) == pytest.approx(0.04)


def test_energy_of_a_ramp_between_samples():
    # 2.5 V and 1 mA/ns from 0: 2.5 * (4^2 - 1^2) / 2 * 1e-12 J between 1 and 4 ns
    time = np.linspace(0, 10e-9, 11)
    current = time * 1e6
    energy = measure.energy(time, np.full(11, 2.5), current, 1.3e-9, 4.6e-9)
    assert energy == pytest.approx(2.5 * (4.6**2 - 1.3**2) / 2 * 1e-12, rel=1e-3)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 2e-9)])
def test_energy_outside_the_run_fails(window):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.energy(time, np.full(11, 2.5), np.full(11, 0.02), *window)


def test_tone_terms_give_the_phase():
    time = np.linspace(0, 50e-9, 5000)
    values = 1.0 + 0.3 * np.sin(2 * np.pi * 100e6 * time) - 0.4 * np.cos(2 * np.pi * 100e6 * time)
    assert measure.tone_terms(time, values, 100e6) == pytest.approx((1.0, 0.3, -0.4), abs=1e-9)


def test_time_to_fraction_skips_an_early_full_cycle():
    start = np.arange(10) * 1.0
    peak = np.array([0.1, 0.4, 0.1, 0.2, 0.35, 0.38, 0.4, 0.4, 0.4, 0.4])
    table = np.column_stack([start, np.ones(10), peak])
    assert measure.time_to_fraction(table, 0.4, 0.9, 0.0) == pytest.approx(5.0)


@pytest.mark.parametrize("name", ["garbled.dat", "empty.dat", "short_row.dat", "absent.dat"])
def test_bad_files_fail(cases, name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(cases / name)
