"""Divider bench figures for jali-loop."""

import os

import numpy as np

import measure
from measure import MeasureError, column

# runs at these inputs (GHz), each written as div_<GHz>.dat
RUNS_GHZ = (5, 4)
RATIO = 16
# window: 16 DIV periods, from 3 ns after DIVEN rises
PERIODS = 16
SETTLE = 3e-9
# DIV may finish an edge already on its way when DIVEN falls
REST = 1e-9


def window_run(waves):
    """Figures of one run: DIVEN rises, a window of DIV periods, DIVEN falls."""
    time = column(waves, "time")
    level = 0.5 * float(np.median(column(waves, "v(vcc)")))
    t_on = measure.first_crossing(time, column(waves, "v(diven)"), level, +1)
    t_off = measure.first_crossing(time, column(waves, "v(diven)"), level, -1, after=t_on)

    # window, measured in input cycles
    inputs = measure.crossings(time, column(waves, "din"), 0.0, +1)
    t_from = t_on + SETTLE
    later = inputs[inputs >= t_from]
    if later.size < RATIO + 1:
        raise MeasureError(f"only {later.size} input cycles after {t_from * 1e9:.2f} ns")
    t_to = t_from + RATIO * PERIODS * float(np.median(np.diff(later)))
    if t_to > t_off:
        raise MeasureError(f"window ends at {t_to * 1e9:.2f} ns, after DIVEN falls at {t_off * 1e9:.2f} ns")

    # count DIV edges and input cycles, and the mean DIV period in input periods
    edges = measure.crossings(time, column(waves, "v(div)"), level, +1)
    counted = edges[(edges >= t_from) & (edges < t_to)]
    cycles = int(np.count_nonzero((inputs >= t_from) & (inputs < t_to)))
    if counted.size < 2:
        raise MeasureError(f"{counted.size} DIV edges in the window")
    period = np.diff(inputs[(inputs >= t_from) & (inputs < t_to)])
    ratio = float(np.mean(np.diff(counted)) / np.mean(period))
    first = edges[edges > t_on]
    if first.size == 0:
        raise MeasureError("no DIV edge after DIVEN rises")

    # supply currents over the window
    inside = (time >= t_from) & (time <= t_to)
    span = time[inside][-1] - time[inside][0]
    div_ma = 1e3 * float(np.trapezoid(column(waves, "idiv")[inside], time[inside]) / span)
    pre_ma = 1e3 * float(np.trapezoid(column(waves, "ipre")[inside], time[inside]) / span)

    # DIV at rest after DIVEN falls: no edge after the one in flight, low at the end
    resting = bool(np.count_nonzero(edges > t_off + REST) == 0 and column(waves, "v(div)")[-1] < 0.1 * level)

    # input levels under VCC
    vcc = float(np.median(column(waves, "v(vcc)")[inside]))
    inp = column(waves, "v(inp)")[inside]
    return {
        "edges": int(counted.size),
        "cycles": cycles,
        "ratio": ratio,
        "ok": abs(counted.size - cycles / RATIO) <= 1,
        "div_ma": div_ma,
        "pre_ma": pre_ma,
        "start_ns": float(first[0] - t_on) * 1e9,
        "resting": resting,
        "high_drop": vcc - float(inp.max()),
        "low_drop": vcc - float(inp.min()),
    }


def div_figures(folder):
    figures, notes, runs = [], [], []
    for ghz in RUNS_GHZ:
        waves = measure.read_wrdata(os.path.join(folder, f"div_{ghz}.dat"))
        run = window_run(waves)
        run["vce"], vce_name = measure.worst(waves, "vce_")
        run["vbc"], vbc_name = measure.worst(waves, "vbc_")
        runs.append(run)
        figures += [
            (f"div_edges_{ghz}g", run["edges"]),
            (f"in_cycles_{ghz}g", run["cycles"]),
            (f"div_ratio_{ghz}g", run["ratio"]),
        ]
        notes += [f"{ghz} GHz: worst VCE {run['vce']:.3f} V at {vce_name}, worst VBC {run['vbc']:.3f} V at {vbc_name}",
                  f"{ghz} GHz: input from {run['high_drop']:.3f} to {run['low_drop']:.3f} V under VCC"]
    figures += [
        ("div_ratio_ok", int(all(run["ok"] for run in runs))),
        ("div_on_ma", max(run["div_ma"] for run in runs)),
        ("pre_on_ma", max(run["pre_ma"] for run in runs)),
        ("div_start_ns", max(run["start_ns"] for run in runs)),
        ("div_rest_ok", int(all(run["resting"] for run in runs))),
        ("vce_max_v", max(run["vce"] for run in runs)),
        ("vbc_max_v", max(run["vbc"] for run in runs)),
        ("in_high_drop_v", runs[0]["high_drop"]),
        ("in_low_drop_v", runs[0]["low_drop"]),
    ]
    return figures, notes
