"""Frequency against trim code, from the model bench's tables."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["slow_cold", "tt", "fast_hot"]
TARGET_GHZ = 3.9936
TABLE = "trim_codes.csv"


def read(path):
    """Codes and model frequencies (GHz) from one corner's table."""
    codes, frequencies = [], []
    with open(path) as handle:
        for row in csv.DictReader(handle):
            codes.append(int(row["code"]))
            frequencies.append(float(row["freq_ghz"]))
    if len(codes) != 128:
        raise SystemExit(f"error: {path} holds {len(codes)} codes, not 128")
    return codes, frequencies


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "jali_loop", "spec", "model"),
                        help="folder of the model bench's corner runs")
    parser.add_argument("--run-name", required=True, help="the run named in the title, such as 'CI on abc1234'")
    parser.add_argument("png", nargs="?", default=os.path.join(ROOT, "doc", "trim_codes.png"))
    arguments = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for corner in CORNERS:
        path = os.path.join(arguments.runs, corner, TABLE)
        if not os.path.exists(path):
            print(f"error: {path} is missing", file=sys.stderr)
            return 1
        codes, frequencies = read(path)
        axes.plot(codes, frequencies, label=corner)
    for factor, style in ((1.0, "-"), (1.01, ":"), (0.99, ":")):
        axes.axhline(TARGET_GHZ * factor, color="black", linestyle=style, linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Loop model over the trim code, {arguments.run_name}; target 3993.6 MHz and 1%")
    axes.title.set_fontsize(9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"wrote {arguments.png}, {os.path.getsize(arguments.png) / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
