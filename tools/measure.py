"""Waveform measurements for the jali-loop benches."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the asked figure."""


# reading

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed data row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    """Return one vector, failing clearly when the bench did not write it."""
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"vector {name} missing; have {sorted(waves)}") from None


# edges

def crossings(time, signal, level=0.0, direction=+1):
    """Times where signal crosses level going up (+1) or down (-1), linearly interpolated."""
    shifted = np.asarray(signal, dtype=float) - level
    if direction > 0:
        index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        index = np.nonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = shifted[index], shifted[index + 1]
    return t0 - y0 * (t1 - t0) / (y1 - y0)


def first_crossing(time, signal, level, direction, after=0.0):
    """First crossing of level after a time, or an error."""
    times = crossings(time, signal, level, direction)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no crossing of {level:g} after {after:g} s")
    return float(times[0])


# cycles

def cycles(time, differential):
    """Split a differential waveform at its rising zero crossings into (start, period, peak) rows.

    The peak of a cycle is the smaller of its positive and negative excursion, so a
    cycle counts as full only when both polarities reach the level.
    """
    starts = crossings(time, differential, 0.0, +1)
    rows = []
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = (time >= begin) & (time <= end)
        if not np.any(inside):
            continue
        segment = differential[inside]
        peak = min(float(segment.max()), float(-segment.min()))
        rows.append((float(begin), float(end - begin), peak))
    return np.array(rows).reshape(-1, 3)


def good_cycles(table, t_from, t_to, f_min, f_max, peak_min):
    """Count cycles starting inside [t_from, t_to) with an in-range period and full swing."""
    start, period, peak = table[:, 0], table[:, 1], table[:, 2]
    inside = (start >= t_from) & (start < t_to)
    frequency = 1.0 / period
    good = inside & (frequency >= f_min) & (frequency <= f_max) & (peak >= peak_min)
    return int(np.count_nonzero(good))


def require_fundamental(table, t_from, t_to, f_min, f_max, peak_min):
    """Fail unless every cycle starting inside a window is in range with full swing."""
    start, period, peak = table[:, 0], table[:, 1], table[:, 2]
    inside = (start >= t_from) & (start < t_to)
    count = int(np.count_nonzero(inside))
    if count < 2:
        raise MeasureError(f"only {count} cycles from {t_from * 1e9:.1f} to {t_to * 1e9:.1f} ns")
    frequency = 1.0 / period[inside]
    off_band = np.count_nonzero((frequency < f_min) | (frequency > f_max))
    small = np.count_nonzero(peak[inside] < peak_min)
    if off_band or small:
        raise MeasureError(f"not at the fundamental with full swing: {off_band} of {count} cycles "
                           f"outside {f_min / 1e9:g} to {f_max / 1e9:g} GHz, {small} below "
                           f"{peak_min * 1e3:g} mV peak")


def mean_frequency(table, t_from, t_to):
    """Mean frequency of the cycles starting inside a window."""
    start, period = table[:, 0], table[:, 1]
    inside = (start >= t_from) & (start < t_to)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two cycles in the window")
    return float(np.count_nonzero(inside) / np.sum(period[inside]))


def settled_swing(table, t_from, t_to):
    """Smallest and median cycle peak inside a window."""
    start, peak = table[:, 0], table[:, 2]
    inside = (start >= t_from) & (start < t_to)
    if not np.any(inside):
        raise MeasureError("no cycle in the swing window")
    return float(peak[inside].min()), float(np.median(peak[inside]))


def time_to_fraction(table, final_peak, fraction, t_enable):
    """Time from enable to the start of the first cycle from which every peak holds fraction of final."""
    start, peak = table[:, 0], table[:, 2]
    below = np.nonzero(peak < fraction * final_peak)[0]
    if below.size == 0:
        first = 0
    else:
        first = int(below[-1]) + 1
    if first >= len(start):
        raise MeasureError(f"swing never holds {fraction:.0%} of its final value")
    return float(start[first] - t_enable)


def settling_time(time, signal, t_start, t_end, tolerance):
    """Time after t_start from which signal stays within tolerance of its value just before t_end."""
    final_window = (time > t_end - 0.2e-9) & (time <= t_end)
    if np.count_nonzero(final_window) < 2:
        raise MeasureError("no samples just before the end of the settling window")
    final = float(signal[final_window].mean())
    inside = (time > t_start) & (time <= t_end)
    outside = np.nonzero(inside & (np.abs(signal - final) > tolerance * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1]] - t_start)


# supplies and devices

def mean_power(time, voltage, current, t_from, t_to):
    """Time-averaged product of supply voltage and the current drawn, in a window."""
    inside = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("power window holds fewer than two points")
    power = voltage[inside] * current[inside]
    return float(np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0]))


def energy(time, voltage, current, t_from, t_to):
    """Integral of supply voltage times the current drawn from t_from to t_to, ends interpolated."""
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasureError(f"energy window {t_from * 1e9:g} to {t_to * 1e9:g} ns lies outside the run")
    points = np.concatenate(([t_from], time[(time > t_from) & (time < t_to)], [t_to]))
    power = np.interp(points, time, voltage * current)
    return float(np.trapezoid(power, points))


def worst(waves, prefix, t_from=-math.inf):
    """Largest value, and its vector name, over every vector whose name starts with prefix."""
    names = sorted(name for name in waves if name.startswith(prefix))
    if not names:
        raise MeasureError(f"no vector named {prefix}*")
    time = waves[next(iter(waves))]
    inside = time >= t_from
    values = [(float(waves[name][inside].max()), name) for name in names]
    return max(values)


# modulation

def tone_terms(times, values, frequency):
    """Least-squares fit of offset + a sin(wt) + b cos(wt) at a known frequency; returns (offset, a, b)."""
    times = np.asarray(times, dtype=float)
    if times.size < 4:
        raise MeasureError("too few points to fit a tone")
    omega = 2.0 * math.pi * frequency
    basis = np.column_stack([np.ones_like(times), np.sin(omega * times), np.cos(omega * times)])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return tuple(float(value) for value in coefficients)


def fit_tone(times, values, frequency):
    """Offset and amplitude of a tone at a known frequency, by least squares."""
    offset, sine, cosine = tone_terms(times, values, frequency)
    return offset, math.hypot(sine, cosine)


def period_modulation(table, t_from, t_to, frequency):
    """Peak-to-peak period modulation at a tone, fitted to the period sequence."""
    start, period = table[:, 0], table[:, 1]
    inside = (start >= t_from) & (start < t_to)
    span = t_to - t_from
    if span * frequency < 2.0:
        raise MeasureError("window shorter than two tone periods")
    middle = start[inside] + period[inside] / 2.0
    _, amplitude = fit_tone(middle, period[inside], frequency)
    return 2.0 * amplitude


def largest_slope(supplies, frequencies):
    """Largest magnitude of the segment slopes of frequency against supply."""
    supplies = np.asarray(supplies, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if supplies.size < 2 or supplies.size != frequencies.size:
        raise MeasureError("pushing needs two or more supplies, each with a frequency")
    order = np.argsort(supplies)
    supplies, frequencies = supplies[order], frequencies[order]
    if np.any(np.diff(supplies) <= 0):
        raise MeasureError("pushing needs distinct supplies")
    slopes = np.diff(frequencies) / np.diff(supplies)
    return float(np.max(np.abs(slopes)))
