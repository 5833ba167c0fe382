"""Coil route estimates at half and twice their value."""

import argparse
import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join("signoff", "jali_loop.toml")
LOGS = os.path.join("build", "routes")
SCALES = ["0.5", "2"]
CORNERS = ["slow_cold", "fast_hot"]
FIGURE = re.compile(r"^(loop|model) (\S+): (.*)$")


def run(scale, corner, cores):
    """Loop and model benches at one corner with the route estimates scaled; figures by bench."""
    folder = os.path.join(LOGS, f"x{scale}_{corner}")
    scale_file = os.path.join(LOGS, f"scale_{scale}.spice")
    with open(os.path.join(ROOT, scale_file), "w") as handle:
        handle.write(f"* jali_coils route scale, written by tools/routes.py\n.param coil_route={scale}\n")
    command = ["signoff", "sim", CONFIG, "loop", "model", "--corner", corner, "--samples", "0",
               "-j", str(cores), "-D", f"coil_scale={scale_file}", "--out", folder]
    print("==", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, folder + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(2) == corner:
            found[match.group(1)] = dict(pair.split("=", 1) for pair in match.group(3).split(", "))
    if "loop" not in found or "model" not in found:
        sys.exit(f"error: no loop or model figures at {corner} with coil_route={scale}; see {folder}.log")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="cores for each signoff sim")
    args = parser.parse_args()
    os.makedirs(os.path.join(ROOT, LOGS), exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rows = []
    for scale in SCALES:
        for corner in CORNERS:
            found = run(scale, corner, args.j)
            rows.append((scale, corner, found["loop"]["freq_ghz"], found["model"]["model_freq_ghz"],
                         found["model"]["freq_err_pct"]))

    # table for the README
    lines = [f"Written by tools/routes.py (make routes) on {datetime.date.today()} at commit {commit}.", "",
             "| Route estimates | Corner | Loop (GHz) | Model (GHz) | Model error (%) |",
             "|---|---|---|---|---|"]
    for scale, corner, loop, model, error in rows:
        lines.append(f"| x{scale} | {corner} | {float(loop):.4f} | {float(model):.4f} | {float(error):.2f} |")
    table = os.path.join(ROOT, LOGS, "table.md")
    with open(table, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {os.path.relpath(table, ROOT)}")


if __name__ == "__main__":
    main()
