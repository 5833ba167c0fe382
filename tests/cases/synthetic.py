"""Synthetic bench waveforms with known answers."""

import numpy as np


def write_wrdata(path, columns):
    """Write columns in ngspice wrdata form (single scale, vector names)."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def loop_waves(frequency=4.0e9, amplitude=0.4, t_enable=1e-9, t_start=6e-9, tau=2e-9,
               stop=45e-9, step=2.5e-12, vdd=2.5, current=0.02, vce=(1.1, 1.2), vbc=(0.2, 0.25)):
    """A differential output that grows as 1 - exp(-(t - t_start)/tau) after t_start."""
    time = np.arange(0.0, stop, step)
    envelope = np.where(time > t_start, 1.0 - np.exp(-(time - t_start) / tau), 0.0)
    vd = amplitude * envelope * np.sin(2 * np.pi * frequency * (time - t_start))
    enable = vdd / (1.0 + np.exp(-(time - t_enable) / 20e-12))
    columns = {
        "time": time,
        "v(outp)": vdd - 0.2 + vd / 2,
        "v(outn)": vdd - 0.2 - vd / 2,
        "v(en)": enable,
        "v(vcc)": np.full_like(time, vdd),
        "isupply": np.full_like(time, current),
    }
    for index, value in enumerate(vce):
        columns[f"vce_q{index}"] = np.full_like(time, value)
    for index, value in enumerate(vbc):
        columns[f"vbc_q{index}"] = np.full_like(time, value)
    return columns


def modulated_waves(frequency=4.0e9, pm_pp=1e-12, tone=100e6, stop=60e-9, step=1e-12,
                    vdd=2.5, ripple=0.02, amplitude=0.4):
    """A square-ish oscillation whose period moves by pm_pp peak to peak at a tone."""
    # integrate the instantaneous frequency of a period T(t) = T0 + pm_pp/2 sin(w t)
    time = np.arange(0.0, stop, step)
    period = 1.0 / frequency + 0.5 * pm_pp * np.sin(2 * np.pi * tone * time)
    phase = 2 * np.pi * np.cumsum(step / period)
    vd = amplitude * np.tanh(3.0 * np.sin(phase))
    return {
        "time": time,
        "v(outp)": vdd + vd / 2,
        "v(outn)": vdd - vd / 2,
        "v(vcc)": vdd + ripple * np.sin(2 * np.pi * tone * time),
    }


def push_waves(frequency, vdd, stop=20e-9, step=2e-12, amplitude=0.4):
    """A clean oscillation at a given frequency and supply."""
    time = np.arange(0.0, stop, step)
    vd = amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    return {
        "time": time,
        "v(outp)": vdd + vd / 2,
        "v(outn)": vdd - vd / 2,
        "v(vcc)": np.full_like(time, vdd),
    }


def enable_waves(frequency=4.0e9, vdd=2.5, tau=0.5e-9, delay=5e-9, step=2e-12,
                 edges=((1e-9, 15e-9), (17e-9, 30e-9)), flip_second=False, taus=None):
    """EN pulses, a bias node settling with tau (or one tau an enable), START falling after delay,
    then an oscillation."""
    taus = taus or [tau] * len(edges)
    stop = edges[-1][1] + 1e-9
    time = np.arange(0.0, stop, step)
    enable = np.zeros_like(time)
    start = np.full_like(time, vdd)
    bias = np.zeros_like(time)
    vd = np.zeros_like(time)
    for index, (rise, fall) in enumerate(edges):
        on = (time >= rise) & (time < fall)
        enable[on] = vdd
        held = on & (time < rise + delay)
        start[on & ~held] = 0.0
        bias[on] = 1.3 * (1.0 - np.exp(-(time[on] - rise) / taus[index]))
        running = on & ~held
        sign = -1.0 if (flip_second and index == 1) else 1.0
        vd[running] = sign * 0.4 * np.sin(2 * np.pi * frequency * (time[running] - rise - delay))
        vd[held] = -sign * 0.4
    return {
        "time": time,
        "v(outp)": vdd + vd / 2,
        "v(outn)": vdd - vd / 2,
        "v(en)": enable,
        "v(vcc)": np.full_like(time, vdd),
        "nb": bias,
        "vc": 1.4 * bias,
        "start": start,
    }


def poweron_waves(frequency=4.0e9, vdd=2.5, ramp=10e-9, t_enable=40e-9, delay=7e-9, tau=1e-9,
                  tau_nb=0.5e-9, tau_vc=0.5e-9, after=26e-9, step=2.5e-12):
    """A supply ramp, EN after a wait, NB and VC settling from EN, START falling after delay,
    then an oscillation that grows as 1 - exp(-(t - release)/tau)."""
    time = np.arange(0.0, t_enable + after, step)
    supply = vdd * np.clip(time / ramp, 0.0, 1.0)
    enable = np.where(time >= t_enable, vdd, 0.0)
    release = t_enable + delay
    start = np.where(time >= release, 0.0, supply)
    since = np.clip(time - t_enable, 0.0, None)
    envelope = np.where(time > release, 1.0 - np.exp(-(time - release) / tau), 0.0)
    vd = 0.4 * envelope * np.sin(2 * np.pi * frequency * (time - release))
    return {
        "time": time,
        "v(outp)": supply - 0.2 + vd / 2,
        "v(outn)": supply - 0.2 - vd / 2,
        "v(en)": enable,
        "v(vcc)": supply,
        "nb": 1.3 * (1.0 - np.exp(-since / tau_nb)),
        "vc": 1.85 * (1.0 - np.exp(-since / tau_vc)),
        "start": start,
    }
