"""Datasheet curves of jali-loop."""
# The PNGs that this script writes into doc/ are generated from signoff sim runs. Change the
# script and run make plots again rather than editing them.

import argparse
import json
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import figures  # noqa: E402
import measure  # noqa: E402
from measure import column  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join("signoff", "jali_loop.toml")
RUNS = os.path.join(ROOT, "build", "signoff")
DATA = os.path.join(ROOT, "build", "plots", "curves.json")
DOC = os.path.join(ROOT, "doc")

CORNERS = ["tt", "slow_cold", "fast_hot"]
TEMPERATURES = [0, 27, 85]
STARTUP_SPAN_NS = 12.0
RIPPLE_FROM = 20e-9


def commit():
    """Short hash of HEAD, marked when tracked files outside doc/ differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc")
    return git("rev-parse", "--short", "HEAD") + ("+modified" if changed else "")


def simulate(bench, corner, temperatures=()):
    """Run one bench at one corner and return its run folders."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if temperatures:
        command += ["--at", "temp=" + ",".join(str(value) for value in temperatures)]
    print("== " + " ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode:
        sys.exit(f"error: {bench} at {corner} failed, so no curve is drawn")
    folder = os.path.join(RUNS, f"jali_loop.sim.{bench}", "spec", bench)
    names = sorted(name for name in os.listdir(folder) if name == corner or name.startswith(corner + "_temp_"))
    if not names:
        sys.exit(f"error: {bench} at {corner} left no run folder in {folder}")
    return [os.path.join(folder, name) for name in names]


def printed(folder):
    """Figures that a run's post script printed as 'name = number'."""
    with open(os.path.join(folder, "post.log")) as handle:
        pairs = (re.fullmatch(r"(\w+) = (\S+)", line.strip()) for line in handle)
        return {match[1]: float(match[2]) for match in pairs if match}


def run_temperature(folder):
    with open(os.path.join(folder, "run.sp")) as handle:
        return float(re.search(r"^\.temp\s+(\S+)", handle.read(), re.M)[1])


def collect():
    data = {"commit": commit(), "frequency": {}, "push": {}}

    # loop bench at three temperatures a corner
    # --at replaces the rows' own points, so the corner's own temperature is named too.
    for corner in CORNERS:
        for folder in simulate("loop", corner, TEMPERATURES):
            values = printed(folder)
            temperature = run_temperature(folder)
            data["frequency"].setdefault(corner, []).append((temperature, values["freq_ghz"]))
            print(f"loop {corner} {temperature:g} C: {values['freq_ghz']:.4f} GHz, "
                  f"t90 {values['t90_ns']:.2f} ns, energy {values['energy_pj']:.1f} pJ")
            if corner == "tt" and temperature == 27:
                waves = measure.read_wrdata(os.path.join(folder, "loop.dat"))
                keep = column(waves, "time") <= STARTUP_SPAN_NS * 1e-9
                data["startup"] = {
                    "time": column(waves, "time")[keep].tolist(),
                    "en": column(waves, "v(en)")[keep].tolist(),
                    "differential": figures.differential(waves)[keep].tolist(),
                    "t_enable": figures.enable_time(waves),
                    "t90_ns": values["t90_ns"],
                    "energy_pj": values["energy_pj"],
                }

    if "startup" not in data:
        sys.exit("error: no loop run at tt and 27 C for the start-up curve")

    # push bench at each corner
    for corner in CORNERS:
        folder = simulate("push", corner)[0]
        values = printed(folder)
        points = sorted((float(f"{whole}.{part}"), value) for name, value in values.items()
                        for whole, part in re.findall(r"^freq_ghz_at_(\d+)p(\d+)v$", name))
        data["push"][corner] = {"temperature": run_temperature(folder), "points": points,
                                "mhz_per_v": values["mhz_per_v"]}
        print(f"push {corner}: {values['mhz_per_v']:.2f} MHz/V")

    # ripple bench at typical
    folder = simulate("ripple", "tt")[0]
    waves = measure.read_wrdata(os.path.join(folder, "ripple.dat"))
    table = measure.cycles(column(waves, "time"), figures.differential(waves))
    start, period = table[:, 0], table[:, 1]
    inside = start >= RIPPLE_FROM
    middle = start[inside] + period[inside] / 2
    data["ripple"] = {
        "middle": middle.tolist(),
        "period": period[inside].tolist(),
        "terms": measure.tone_terms(middle, period[inside], figures.RIPPLE_HZ),
        "pm_pp_ps": printed(folder)["pm_pp_ps"],
    }
    print(f"ripple tt: {data['ripple']['pm_pp_ps']:.4f} ps peak to peak")

    os.makedirs(os.path.dirname(DATA), exist_ok=True)
    with open(DATA, "w") as handle:
        json.dump(data, handle)
    return data


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}, {os.path.getsize(path) / 1024:.0f} kB")


def draw_startup(data, run):
    trace = data["startup"]
    time = np.array(trace["time"]) * 1e9
    ready = (trace["t_enable"] * 1e9) + trace["t90_ns"]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[1, 2.5])
    upper.plot(time, trace["en"], color="tab:orange")
    upper.set_ylabel("EN (V)")
    upper.set_title(f"Start-up from EN: loop bench, tt, {run}", fontsize=10)
    lower.plot(time, np.array(trace["differential"]) * 1e3, linewidth=0.6)
    lower.axvline(ready, color="black", linestyle="--",
                  label=f"90% of swing, {trace['t90_ns']:.2f} ns after EN, {trace['energy_pj']:.0f} pJ")
    lower.set_ylabel("OUTP - OUTN (mV)")
    lower.set_xlabel("time (ns)")
    lower.set_xlim(0, STARTUP_SPAN_NS)
    lower.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    save(figure, "startup.png")


def draw_frequency_temperature(data, run):
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        temperature, frequency = zip(*sorted(data["frequency"][corner]))
        axes.plot(temperature, frequency, "o-", label=corner)
    for limit in (3.5, 4.5):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.text(1, 4.46, "specification limits, 3.5 and 4.5 GHz", color="tab:red", fontsize=8)
    axes.set_ylim(3.4, 4.6)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Frequency against temperature: loop bench, tt, slow_cold and fast_hot, {run}", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "frequency_temperature.png")


def draw_frequency_supply(data, run):
    figure, axes = plt.subplots(figsize=(7, 4.6))
    for corner in CORNERS:
        push = data["push"][corner]
        supply, frequency = np.array(push["points"]).T
        middle = float(np.interp(2.5, supply, frequency))
        axes.plot(supply, (frequency - middle) * 1e3, "o-",
                  label=f"{corner}, {push['temperature']:g} C: {middle:.3f} GHz at 2.5 V, {push['mhz_per_v']:.1f} MHz/V")

    # pushing limit drawn as slopes through 2.5 V
    ends = np.array([2.375, 2.625])
    for sign in (+1, -1):
        axes.plot(ends, sign * 80 * (ends - 2.5), color="tab:red", linestyle="--", linewidth=1,
                  label="specification limit, 80 MHz/V" if sign > 0 else None)
    axes.set_xlabel("supply VCC (V)")
    axes.set_ylabel("frequency change from 2.5 V (MHz)")
    axes.set_title(f"Frequency against supply: push bench, tt, slow_cold and fast_hot, {run}", fontsize=10)
    axes.legend(fontsize=8, loc="upper center", bbox_to_anchor=(0.5, -0.15), ncol=2)
    figure.tight_layout()
    save(figure, "frequency_supply.png")


def draw_ripple(data, run):
    ripple = data["ripple"]
    middle = np.array(ripple["middle"])
    offset, sine, cosine = ripple["terms"]
    smooth = np.linspace(middle[0], middle[-1], 1000)
    omega = 2 * np.pi * figures.RIPPLE_HZ
    fit = offset + sine * np.sin(omega * smooth) + cosine * np.cos(omega * smooth)
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.plot(middle * 1e9, np.array(ripple["period"]) * 1e12, ".", markersize=3, label="period of each cycle")
    axes.plot(smooth * 1e9, fit * 1e12, color="black",
              label=f"fit at 100 MHz, {ripple['pm_pp_ps']:.3f} ps peak to peak")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("period (ps)")
    axes.set_title(f"Period sequence under 20 mV at 100 MHz: ripple bench, tt, {run}", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "ripple_periods.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--redraw", action="store_true", help="draw from the last runs' curves in build/plots")
    arguments = parser.parse_args(argv)

    # simulate, or read the last curves
    if arguments.redraw:
        with open(DATA) as handle:
            data = json.load(handle)
    else:
        data = collect()

    # draw
    run = f"commit {data['commit']}"
    draw_startup(data, run)
    draw_frequency_temperature(data, run)
    draw_frequency_supply(data, run)
    draw_ripple(data, run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
