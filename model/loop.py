"""Loop phase condition and periodic waveforms."""

import math

import numpy as np
from scipy.optimize import brentq

from netlist import ModelError


def harmonics(time, signal, frequency, count, t_from, periods):
    """Complex amplitudes X_k, k = 0..count, over whole periods from t_from.

    x(t) = Re(sum X_k exp(j k w t)), with X_0 the mean.
    """
    period = 1.0 / frequency
    t_to = t_from + periods * period
    if time[0] > t_from + 1e-15 or time[-1] < t_to - 1e-15:
        raise ModelError(f"waveform from {time[0]:.3e} to {time[-1]:.3e} s does not cover "
                         f"{periods} periods from {t_from:.3e} s")
    samples = 64 * periods
    grid = t_from + np.arange(samples) * (t_to - t_from) / samples
    values = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(values) / samples
    picked = spectrum[: (count + 1) * periods : periods].copy()
    picked[1:] *= 2.0
    return picked * np.exp(-1j * 2 * math.pi * frequency * np.arange(count + 1) * t_from)


def synthesize(coefficients, frequency, time):
    """Waveform from complex amplitudes X_k at the harmonics of frequency."""
    time = np.asarray(time, dtype=float)
    orders = np.arange(len(coefficients))
    phasors = np.exp(1j * 2 * math.pi * frequency * np.outer(time, orders))
    return np.real(phasors @ np.asarray(coefficients))


def through_ladder(coefficients, frequency, ladder, mode):
    """Far-end harmonics for near-end harmonics at a frequency."""
    orders = np.arange(len(coefficients))
    omega = 2 * math.pi * frequency * np.maximum(orders, 1e-9)
    return np.asarray(coefficients) * ladder.transfer(omega, mode)


def gate_lag(v_in, v_out, sign=-1):
    """Phase lag of a gate's fundamental beyond its sign, in radians (-pi, pi]."""
    if abs(v_in) == 0 or abs(v_out) == 0:
        raise ModelError("gate fundamental is zero")
    return float(-np.angle(sign * v_out / v_in))


def near_lag(ladder, source, omega):
    """Lag of the near-end voltage behind the gate's output current, arg(Y_source + Y_line).

    source is the gate's own output admittance as a function of omega; None means the
    near-end voltage is the reference and the lag is zero.
    """
    if source is None:
        return 0.0
    return float(np.angle(source(omega) + ladder.input_admittance(np.atleast_1d(omega))[0]))


def current_delay(ladder, source, frequency, gate_delay):
    """Gate delay referred from the near-end voltage to the gate's output current."""
    omega = 2 * math.pi * frequency
    return gate_delay - near_lag(ladder, source, omega) / omega


def source_admittance(line_a, line_b, ratio):
    """Gate output admittance from two runs on one drive into two near-end loads.

    With the same input the gate's output current is the same, so the near-end voltage
    goes as 1/(Y_source + Y_line); ratio is that voltage on load b over load a.
    """
    if abs(1 - ratio) < 1e-6:
        raise ModelError("the two near-end loads give the same voltage, so the gate's admittance is unknown")
    return (line_b * ratio - line_a) / (1 - ratio)


def solve_frequency(ladder, gate_delay, sign=-1, f_low=1e9, f_high=12e9, source=None):
    """Lowest frequency where the ladder lag and the gate delay close the loop's phase.

    An inverting gate (sign -1) brings pi of the loop's 2 pi, so the ladder and the
    gate delay must bring the other pi; a non-inverting gate needs 2 pi from them.
    With a source admittance the gate delay is that of its output current (current_delay),
    and the near end's lag behind that current adds to the ladder's.
    """
    target = math.pi if sign < 0 else 2 * math.pi

    def error(frequency):
        omega = 2 * math.pi * frequency
        return ladder.phase_lag(omega) + near_lag(ladder, source, omega) + omega * gate_delay - target

    grid = np.linspace(f_low, f_high, 111)
    values = [error(f) for f in grid]
    for index in range(len(grid) - 1):
        if values[index] < 0 <= values[index + 1]:
            return float(brentq(error, grid[index], grid[index + 1], xtol=1.0))
    raise ModelError(f"no frequency from {f_low / 1e9:g} to {f_high / 1e9:g} GHz closes the loop phase")


def settled_limit(solved, ratio_max=0.8):
    """Where a sequence of pass frequencies leads, from its last three.

    A sequence that settles by a steady ratio r = d_k / d_(k-1) a pass goes on by
    d_k r / (1 - r). A last change of the other sign or a ratio of ratio_max or more
    leaves the last frequency as it is.
    """
    if len(solved) < 3:
        return float(solved[-1])
    before, last = solved[-2] - solved[-3], solved[-1] - solved[-2]
    if before == 0 or not 0 < last / before < ratio_max:
        return float(solved[-1])
    ratio = last / before
    return float(solved[-1] + last * ratio / (1 - ratio))


def error_pct(model_hz, loop_hz):
    """Magnitude of the model's frequency error against the transistor loop, in percent."""
    if not (loop_hz > 0 and model_hz > 0):
        raise ModelError(f"frequencies {model_hz} and {loop_hz} Hz must both be positive")
    return abs(model_hz / loop_hz - 1.0) * 100.0


def trim_steps(frequencies):
    """Largest step |f(c+1)/f(c) - 1| over the codes in percent, and 1 if f falls at every step."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(frequencies > 0):
        raise ModelError("trim steps need two or more positive frequencies")
    ratios = frequencies[1:] / frequencies[:-1]
    return float(np.max(np.abs(ratios - 1.0)) * 100.0), int(np.all(ratios < 1.0))
