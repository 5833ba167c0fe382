"""HBT level table from a loop run."""

import argparse
import sys

import numpy as np

import measure
from measure import MeasureError, column

DEVICES = [
    ("inv_p", "jali_inv input pair, INP side"),
    ("inv_n", "jali_inv input pair, INN side"),
    ("hold_p", "jali_inv hold cascode on OUTP"),
    ("hold_n", "jali_inv matched off cascode on OUTN"),
    ("buf_p", "jali_buf pair, INP side"),
    ("buf_n", "jali_buf pair, INN side"),
    ("drv_p", "jali_driver pair, INP side"),
    ("drv_n", "jali_driver pair, INN side"),
]


def table(path, t_from):
    waves = measure.read_wrdata(path)
    time = column(waves, "time")
    late = time >= t_from
    rows = ["| HBT | VCE max (V) | VCE min (V) | VBC max (V) |", "|---|---|---|---|"]
    for key, label in DEVICES:
        vce = column(waves, f"vce_{key}")
        vbc = column(waves, f"vbc_{key}")
        rows.append(f"| {label} | {vce.max():.2f} | {vce[late].min():.2f} | {vbc.max():.2f} |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loop_data", help="loop.dat of a loop bench run")
    parser.add_argument("--from-ns", type=float, default=20.0, help="start of the oscillation window for VCE min")
    arguments = parser.parse_args(argv)
    try:
        rows = table(arguments.loop_data, arguments.from_ns * 1e-9)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
