"""Phase-noise estimate from edge jitter."""

import math

from netlist import ModelError


def edge_jitter(noise_rms, slew):
    """Timing error of one crossing: noise voltage over the slope it crosses with."""
    if not (noise_rms > 0 and slew > 0):
        raise ModelError(f"noise {noise_rms} V and slew {slew} V/s must both be positive")
    return noise_rms / slew


def phase_noise_dbc(noise_rms, slew, frequency, offset):
    """Single-sideband phase noise of a free-running loop at an offset, in dBc/Hz.

    Each half period adds one independent crossing error, so the period variance is
    twice the edge variance and the timing error diffuses at c = variance * f0 seconds
    per second. The Lorentzian spectrum is then f0^2 c / (pi^2 f0^4 c^2 + offset^2).
    """
    if not (frequency > 0 and offset > 0):
        raise ModelError("phase noise needs a positive frequency and offset")
    period_variance = 2.0 * edge_jitter(noise_rms, slew) ** 2
    diffusion = period_variance * frequency
    density = frequency ** 2 * diffusion / (math.pi ** 2 * frequency ** 4 * diffusion ** 2 + offset ** 2)
    return 10.0 * math.log10(density)
