"""Schematic column of the locked rows."""

import argparse
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "jali_loop.limits.toml")
CORNERS = ["tt", "slow_cold", "fast_hot"]
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
FIGURE = re.compile(r"\w+=\S+")
CLOSING = "Not a sign-off."


class ColumnError(Exception):
    pass


def locked_rows(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def benches(rows):
    """Benches that the rows read, in the order of first use, leaving out mismatch rows."""
    names = []
    for row in rows:
        if not row.get("samples") and bench_of(row) not in names:
            names.append(bench_of(row))
    return names


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    if row.get("unit"):
        text += f" {row['unit']}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def printed_rows(lines):
    """Worst value and status of each row, as signoff sim prints them."""
    found = {}
    for line in lines:
        match = ROW_LINE.match(line.strip())
        if not match:
            continue
        name, status, rest = match.groups()
        value = None
        # take a value only from a judged row: 'not measured' starts with a count of runs
        if re.match(r"(met|missed|measured)\b", status):
            try:
                value = float(rest.split()[0])
            except (IndexError, ValueError):
                value = None
        if value is not None and not math.isfinite(value):
            value = None
        found[name] = (value, status.strip(), rest)
    return found


def failed_runs(lines, bench_names):
    """Summary lines of runs that printed a fault in place of their figures."""
    failed = []
    for line in lines:
        line = line.strip()
        if line.split(" ", 1)[0] not in bench_names or ": " not in line:
            continue
        figures = line.split(": ", 1)[1]
        figures = re.sub(r",? and \d+ more$", "", figures)
        if not all(FIGURE.fullmatch(word) for word in figures.split(", ")):
            failed.append(line)
    return failed


def cell_text(value, status):
    text = f"{value:.5g}"
    if status.startswith("missed"):
        text += " (missed)"
    elif not status.startswith("met"):
        text += f" ({status})"
    return text


def column(folder, corners, bench_names, rows):
    """Markdown table of the rows over the corners, and the problems found."""
    # read each corner's log
    printed = {}
    problems = []
    for corner in corners:
        log = os.path.join(folder, f"{corner}.log")
        printed[corner] = {}
        if not os.path.exists(log):
            problems.append(f"{corner}: no log {log}")
            continue
        with open(log) as handle:
            lines = handle.read().splitlines()
        if not any(line.startswith(CLOSING) for line in lines):
            problems.append(f"{corner}: signoff sim did not finish; see {log}")
        problems += [f"{corner}: run failed: {line}" for line in failed_runs(lines, bench_names)]
        printed[corner] = printed_rows(lines)
        print(f"read {log}: {len(printed[corner])} printed rows")

    # fill one line a row
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    left_out = []
    for row in rows:
        name = row["name"]
        if row.get("samples"):
            left_out.append(f"{name} ({row['samples']} mismatch samples of {bench_of(row)}, too long to run here)")
            continue
        if bench_of(row) not in bench_names:
            left_out.append(f"{name} (bench {bench_of(row)} not run)")
            continue
        cells = []
        for corner in corners:
            if "corners" in row and corner not in row["corners"]:
                cells.append("not judged")
                continue
            value, status, rest = printed[corner].get(name, (None, "", ""))
            if value is None:
                problems.append(f"{name} at {corner}: no figure" + (f" ({status}: {rest})" if status else ""))
                cells.append("missing")
            else:
                cells.append(cell_text(value, status))
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + " |")

    note = ("Worst value of each locked row at each corner, as `signoff sim --schematic` printed it, over the "
            "row's temperature ends where it has them. 'not judged' marks a corner that the row leaves out.")
    if left_out:
        note += " Left out: " + "; ".join(left_out) + "."
    return "\n".join(lines + ["", note, ""]), problems


def main():
    parser = argparse.ArgumentParser(description="Gather the schematic column of the locked rows.")
    parser.add_argument("folder", nargs="?", default=os.path.join(ROOT, "build", "schematic"))
    parser.add_argument("--corners", default=" ".join(CORNERS), help="corners run, with spaces between them")
    parser.add_argument("--benches", help="benches run, with spaces between them; default every bench")
    parser.add_argument("--list-benches", action="store_true", help="print the benches that the rows read")
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args()

    rows = locked_rows(args.limits)
    if args.list_benches:
        print(" ".join(benches(rows)))
        return
    corners = args.corners.split()
    bench_names = args.benches.split() if args.benches else benches(rows)
    table, problems = column(args.folder, corners, bench_names, rows)
    path = os.path.join(args.folder, "table.md")
    with open(path, "w") as out:
        out.write(table)
    print(table)
    print(f"wrote {path}")
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
