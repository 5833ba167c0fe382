"""Crossing corners of jali-loop."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join("signoff", "jali_loop.toml")
SCRATCH = os.path.join("signoff", "scratch_crossings.toml")
REPORT = os.path.join("doc", "crossings.md")
LOGS = os.path.join("build", "crossings")
BENCHES = ["loop", "gate", "ladder", "output", "bias"]

# figures tabulated for each bench; None takes every figure that the bench prints
FIGURES = {
    "loop": ["good_cycles", "freq_ghz", "swing_mv", "t90_ns", "vce_max_v", "vbc_max_v", "power_mw"],
    "gate": ["inverts", "tg_ps", "td_ladder_ps", "half_period_ps", "vce_max_v", "vbc_max_v", "hold_gain"],
    "ladder": ["td_differential_ps", "td_common_ps", "coupling_ratio"],
    "output": ["swing_mv", "buf_tail_ma", "drv_tail_ma", "vce_max_v", "vbc_max_v"],
    "bias": ["tail_ma", "tail_ma_2v375", "tail_ma_2v625", "tail_pct_per_v", "tail_ripple_pct", "nb_settle_ns",
             "vc_settle_ns", "start_delay_ns", "release_margin_ns", "ibias_on_ma", "filter_pole_mhz"],
}

# name, what it crosses, process, res, cap, hbt, vdd, temp
CASES = [
    ("mos_slow_hbt_fast", "slow MOS with fast HBTs", "ss", None, None, "bcs", 2.5, 27),
    ("mos_fast_hbt_slow", "fast MOS with slow HBTs", "ff", None, None, "wcs", 2.5, 27),
    ("mim_high_hbt_fast", "high MIM with fast HBTs", "tt", None, "wcs", "bcs", 2.5, 27),
    ("mim_low_hbt_slow", "low MIM with slow HBTs", "tt", None, "bcs", "wcs", 2.5, 27),
    ("res_high_rest_fast", "high resistors with fast MOS, MIM and HBTs", "ff", "wcs", "bcs", "bcs", 2.5, 27),
    ("res_low_rest_slow", "low resistors with slow MOS, MIM and HBTs", "ss", "bcs", "wcs", "wcs", 2.5, 27),
    ("fast_hot_low_supply", "fast and hot at the low supply", "ff", "bcs", "bcs", "bcs", 2.375, 85),
    ("slow_cold_high_supply", "slow and cold at the high supply", "ss", "wcs", "wcs", "wcs", 2.625, 0),
    ("tt_cold", "typical at 0 C", "tt", None, None, None, 2.5, 0),
    ("tt_hot", "typical at 85 C", "tt", None, None, None, 2.5, 85),
    ("slow_hot", "slow corner at 85 C", "ss", "wcs", "wcs", "wcs", 2.375, 85),
    ("fast_cold", "fast corner at 0 C", "ff", "bcs", "bcs", "bcs", 2.625, 0),
]

# loop figures held to the specification's rows: figure, low, high
LOOP_LIMITS = {
    "good_cycles": (70, None),
    "freq_ghz": (3.5, 4.5),
    "swing_mv": (300, None),
    "t90_ns": (None, 20),
    "vce_max_v": (None, 1.5),
}


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    return repr(value)


def table(name, entries):
    lines = [name] if name else []
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def write_scratch():
    """A configuration of the macro's cells and benches at the crossing corners, without rows."""
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    with open(os.path.join(ROOT, config["include"]), "rb") as handle:
        limits = tomllib.load(handle)
    parts = [
        "# scratch configuration written by tools/crossings.py; not a sign-off\n",
        table("", {"kind": limits["kind"], "kit": limits["kit"]}),
        table("[models]", limits["models"]),
        table("[library]", config["library"]),
        table("[spice]", config["spice"]),
    ]
    for cell in config.get("cell", []):
        parts.append(table("[[cell]]", cell))
    for bench in config["bench"]:
        if bench["name"] in BENCHES:
            parts.append(table("[[bench]]", bench))
    for name, _, process, res, cap, hbt, vdd, temp in CASES:
        corner = {"name": name, "process": process}
        corner.update({key: value for key, value in (("res", res), ("cap", cap), ("hbt", hbt)) if value})
        corner.update({"vdd": vdd, "temp": temp})
        parts.append(table("[[corner]]", corner))
    with open(os.path.join(ROOT, SCRATCH), "w") as handle:
        handle.write("\n".join(parts))


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"


def figures_of(folder):
    """Every figure that a run printed as 'name = number' on a line of its own."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = re.fullmatch(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*", line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def simulate(bench, reuse=False):
    """Run one bench at every crossing, or read its last runs; returns {case: (figures, error text)}.

    One signoff sim a bench, since each empties its own run folder first. Its summary
    line for a case tells whether the run passed; the figures come from the run's logs.
    """
    log = os.path.join(ROOT, LOGS, bench + ".log")
    if reuse:
        with open(log) as handle:
            output = handle.read()
    else:
        command = ["signoff", "sim", SCRATCH, bench, "--samples", "0"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = result.stdout + result.stderr
        os.makedirs(os.path.dirname(log), exist_ok=True)
        with open(log, "w") as handle:
            handle.write(output)
    runs = os.path.join(ROOT, "build", "signoff", f"scratch_crossings.sim.{bench}", "spec", bench)
    results = {}
    for case in CASES:
        prefix = f"{bench} {case[0]}:"
        lines = [line for line in output.splitlines() if line.startswith(prefix)]
        if len(lines) != 1:
            tail = output.strip().splitlines()[-2:]
            results[case[0]] = ({}, f"{len(lines)} result lines ({'; '.join(tail)})")
            continue
        summary = lines[0][len(prefix):].strip()
        if "rror" in summary or "=" not in summary.split(",")[0]:
            results[case[0]] = ({}, summary)
            continue
        figures = figures_of(os.path.join(runs, case[0]))
        results[case[0]] = (figures, "" if figures else f"no figures in the run folder of {case[0]}")
    return results


def misses(figures):
    """Loop figures outside the specification's limits."""
    found = []
    for name, (low, high) in LOOP_LIMITS.items():
        value = figures.get(name)
        if value is None:
            found.append(f"{name} missing")
        elif (low is not None and value < low) or (high is not None and value > high):
            found.append(f"{name} {value:.4g}")
    return found


def report(results, source):
    """Write doc/crossings.md from the results."""
    stamp = datetime.date.today().isoformat()
    lines = [
        "# Crossings",
        "",
        f"This file is generated by `tools/crossings.py` (`make crossings`) and is not edited by hand. "
        f"It was written on {stamp} from `signoff sim` runs of one sample each on the {source}.",
        "",
        "Each case crosses corners that the specification's ranges allow but the three sign-off "
        "corners do not reach. A loop figure outside a row of the specification is listed under "
        "Misses. The half-period agreement compares T_D + t_g from the gate bench with the "
        "loop's half period.",
        "",
        "| Case | Crosses | Process | Res | MIM | HBT | VCC (V) | Temp (C) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, what, process, res, cap, hbt, vdd, temp in CASES:
        lines.append(f"| {name} | {what} | {process} | {res or 'typ'} | {cap or 'typ'} | "
                     f"{hbt or 'typ'} | {vdd} | {temp} |")
    for bench in BENCHES:
        names = FIGURES[bench]
        if names is None:
            names = []
            for case in CASES:
                names += [key for key in results[(bench, case[0])][0] if key not in names]
        lines += ["", f"## {bench}", ""]
        header = ["Case"] + names + (["Misses", "Half-period agreement"] if bench == "loop" else ["Error"])
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        for case in CASES:
            figures, error = results[(bench, case[0])]
            row = [case[0]] + [f"{figures[key]:.4g}" if key in figures else "" for key in names]
            if bench == "loop":
                row.append(", ".join(misses(figures)) if not error else f"error: {error}")
                gate = results[("gate", case[0])][0].get("half_period_ps")
                frequency = figures.get("freq_ghz")
                if gate and frequency:
                    half = 500.0 / frequency
                    row.append(f"{100.0 * (gate - half) / half:+.2f}%")
                else:
                    row.append("not measured")
            else:
                row.append(error)
            lines.append("| " + " | ".join(row) + " |")
    with open(os.path.join(ROOT, REPORT), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", nargs="*", default=[], choices=BENCHES,
                        help="benches whose last logs in build/crossings are read instead of run again")
    arguments = parser.parse_args(argv)

    # write the crossing configuration
    write_scratch()
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        drawn = [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]
    source = ("extracted " + ", ".join(drawn) + " with the other blocks on the schematic") if drawn else "schematic"

    # simulate every bench at every case
    results = {}
    for bench in BENCHES:
        print(f"== {bench} at {len(CASES)} crossings", flush=True)
        for case, (figures, error) in simulate(bench, bench in arguments.reuse).items():
            results[(bench, case)] = (figures, error)
            print(f"{bench} {case}: {error or ', '.join(f'{k}={v:.4g}' for k, v in figures.items())}", flush=True)

    # write the table
    report(results, source)
    failed = sum(1 for figures, error in results.values() if error)
    print(f"wrote {REPORT}: {len(results)} runs, {failed} with errors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
