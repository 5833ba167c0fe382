"""Bench figures for jali-loop."""

import argparse
import os
import sys

import numpy as np

import measure
from div_figures import div_figures
from measure import MeasureError, column

# good cycle and windows
F_MIN = 3.5e9
F_MAX = 4.5e9
PEAK_MIN = 0.300
WINDOW = (20e-9, 40e-9)
POWERON_WINDOW = (20e-9, 25e-9)
RIPPLE_HZ = 100e6


def differential(waves, plus="v(outp)", minus="v(outn)"):
    return column(waves, plus) - column(waves, minus)


def enable_time(waves, name="v(en)"):
    """Time of EN's first rise through half of the supply."""
    time = column(waves, "time")
    level = 0.5 * float(np.median(column(waves, "v(vcc)")))
    return measure.first_crossing(time, column(waves, name), level, +1)


def loop_figures(folder):
    waves = measure.read_wrdata(os.path.join(folder, "loop.dat"))
    time = column(waves, "time")
    table = measure.cycles(time, differential(waves))
    t_enable = enable_time(waves)

    swing_min, swing_median = measure.settled_swing(table, *WINDOW)
    t90 = measure.time_to_fraction(table, swing_median, 0.9, t_enable)
    vce, vce_name = measure.worst(waves, "vce_")
    vbc, vbc_name = measure.worst(waves, "vbc_", t_from=t_enable)
    power = measure.mean_power(time, column(waves, "v(vcc)"), column(waves, "isupply"), *WINDOW)

    # start-up energy, EN at half supply to 90% of swing
    # isupply is the bench source's whole current, so this counts the two 50 ohm loads and the
    # IREF source with the macro. The deck writes no current of the macro's own VCC pin, so no
    # core-only energy is printed.
    energy = measure.energy(time, column(waves, "v(vcc)"), column(waves, "isupply"), t_enable, t_enable + t90)

    return [
        ("good_cycles", measure.good_cycles(table, *WINDOW, F_MIN, F_MAX, PEAK_MIN)),
        ("freq_ghz", measure.mean_frequency(table, *WINDOW) / 1e9),
        ("swing_mv", swing_min * 1e3),
        ("swing_median_mv", swing_median * 1e3),
        ("t90_ns", t90 * 1e9),
        ("vce_max_v", vce),
        ("vbc_max_v", vbc),
        ("power_mw", power * 1e3),
        ("energy_pj", energy * 1e12),
    ], [f"worst VCE at {vce_name}", f"worst VBC at {vbc_name}"]


def push_figures(folder):
    supplies, frequencies = [], []
    names = sorted(name for name in os.listdir(folder) if name.startswith("push_") and name.endswith(".dat"))
    if len(names) < 3:
        raise MeasureError(f"push needs three runs, found {names}")
    for name in names:
        waves = measure.read_wrdata(os.path.join(folder, name))
        time = column(waves, "time")
        table = measure.cycles(time, differential(waves))
        measure.require_fundamental(table, time[-1] / 2, time[-1], F_MIN, F_MAX, PEAK_MIN)
        supplies.append(float(np.mean(column(waves, "v(vcc)")[time >= time[-1] / 2])))
        frequencies.append(measure.mean_frequency(table, time[-1] / 2, time[-1]))
    figures = [("mhz_per_v", measure.largest_slope(supplies, frequencies) / 1e6)]
    for supply, frequency in sorted(zip(supplies, frequencies)):
        figures.append((f"freq_ghz_at_{supply:.3f}v".replace(".", "p"), frequency / 1e9))
    return figures, []


def ripple_figures(folder):
    waves = measure.read_wrdata(os.path.join(folder, "ripple.dat"))
    time = column(waves, "time")
    table = measure.cycles(time, differential(waves))
    t_from, t_to = 20e-9, float(time[-1])
    inside = time >= t_from

    measure.require_fundamental(table, t_from, t_to, F_MIN, F_MAX, PEAK_MIN)
    pm_pp = measure.period_modulation(table, t_from, t_to, RIPPLE_HZ)
    pin_mean, pin_amplitude = measure.fit_tone(time[inside], column(waves, "v(vcc)")[inside], RIPPLE_HZ)
    figures = [
        ("pm_pp_ps", pm_pp * 1e12),
        ("pin_mean_v", pin_mean),
        ("pin_ripple_mv", pin_amplitude * 1e3),
    ]
    if "itail" in waves:
        tail_mean, tail_amplitude = measure.fit_tone(time[inside], column(waves, "itail")[inside], RIPPLE_HZ)
        figures.append(("tail_ripple_pp_pct", 200.0 * tail_amplitude / abs(tail_mean)))
    return figures, []


def enable_figures(folder):
    waves = measure.read_wrdata(os.path.join(folder, "enable.dat"))
    time = column(waves, "time")
    vd = differential(waves)
    level = 0.5 * float(np.median(column(waves, "v(vcc)")))
    rises = measure.crossings(time, column(waves, "v(en)"), level, +1)
    falls = measure.crossings(time, column(waves, "v(en)"), level, -1)
    releases = measure.crossings(time, column(waves, "start"), level, -1)
    if rises.size < 2 or releases.size != rises.size:
        raise MeasureError(f"{rises.size} enables but {releases.size} releases of START")

    up = measure.crossings(time, vd, 0.0, +1)
    down = measure.crossings(time, vd, 0.0, -1)
    polarities, first_ok, held_pp = [], [], []
    for release in releases:
        window = (time > release - 1e-9) & (time < release)
        held_pp.append(float(vd[window].max() - vd[window].min()))
        first_up = up[up > release]
        first_down = down[down > release]
        if first_up.size < 4 or first_down.size < 1:
            raise MeasureError(f"no oscillation after the release at {release * 1e9:.2f} ns")
        polarities.append(+1 if first_up[0] < first_down[0] else -1)
        frequency = 1.0 / np.diff(first_up[:4])
        first_ok.append(bool(np.all((frequency >= F_MIN) & (frequency <= F_MAX))))

    # settle each enable against its value just before the next EN fall
    bias = [column(waves, "nb"), column(waves, "vc")]
    settles, margins = [], []
    for rise, release in zip(rises, releases):
        later_falls = falls[falls > rise]
        t_final = float(later_falls[0]) if later_falls.size else float(time[-1])
        settle = max(measure.settling_time(time, signal, rise, t_final, 0.02) for signal in bias)
        settles.append(settle)
        margins.append(release - rise - settle)

    figures = [
        ("same_polarity", int(len(set(polarities)) == 1)),
        ("first_periods_ok", int(all(first_ok))),
        ("restarts", len(rises)),
        ("held_pp_mv", max(held_pp) * 1e3),
        ("start_delay_ns", float(np.min(releases - rises)) * 1e9),
        ("tail_settle_ns", max(settles) * 1e9),
        ("release_margin_ns", min(margins) * 1e9),
    ]
    notes = [f"polarities {polarities}", f"first periods in range {first_ok}",
             "settling after each enable (ns) " + " ".join(f"{value * 1e9:.2f}" for value in settles),
             "release margin after each enable (ns) " + " ".join(f"{value * 1e9:.2f}" for value in margins)]
    return figures, notes


def poweron_figures(folder):
    waves = measure.read_wrdata(os.path.join(folder, "poweron.dat"))
    time = column(waves, "time")
    table = measure.cycles(time, differential(waves))
    level = 0.5 * float(column(waves, "v(vcc)")[-1])
    t_enable = measure.first_crossing(time, column(waves, "v(en)"), level, +1)
    release = measure.first_crossing(time, column(waves, "start"), level, -1, after=t_enable)

    # swing and start-up against the swing 20 to 25 ns after EN
    swing_min, swing_median = measure.settled_swing(table, t_enable + POWERON_WINDOW[0],
                                                    t_enable + POWERON_WINDOW[1])
    t90 = measure.time_to_fraction(table, swing_median, 0.9, t_enable)

    # settle NB and VC against their values at the end of the run
    settle = max(measure.settling_time(time, column(waves, name), t_enable, time[-1], 0.02)
                 for name in ("nb", "vc"))

    return [
        ("t90_ns", t90 * 1e9),
        ("swing_mv", swing_min * 1e3),
        ("start_delay_ns", (release - t_enable) * 1e9),
        ("tail_settle_ns", settle * 1e9),
        ("release_margin_ns", (release - t_enable - settle) * 1e9),
    ], []


def hold_figures(folder):
    waves = measure.read_wrdata(os.path.join(folder, "hold.dat"))
    time = column(waves, "time")
    vd = differential(waves)
    late = time >= time[-1] / 2
    return [("hold_pp_mv", float(vd[late].max() - vd[late].min()) * 1e3)], []


BENCHES = {
    "loop": loop_figures,
    "push": push_figures,
    "ripple": ripple_figures,
    "enable": enable_figures,
    "hold": hold_figures,
    "poweron": poweron_figures,
    "div": div_figures,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("error: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2

    # measure
    try:
        figures, notes = BENCHES[arguments.bench](arguments.folder)
    except MeasureError as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        return 1

    # report
    for note in notes:
        print(f"# {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
