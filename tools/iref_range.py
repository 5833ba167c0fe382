"""IREF range table."""

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/jali_loop.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
NEAR_EDGES = ["swing", "swing_temperature_ends", "pushing", "period_modulation", "startup", "power", "vce", "vce_temperature_ends"]

# model_agreement's bench holds IREF at 100 uA in its own decks, so it says nothing of the sweep
NOT_BUILT = {"model_agreement"}


class RangeError(Exception):
    pass


def microamps(value):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)u", value)
    if not match:
        raise RangeError(f"{value!r} is not a current in uA such as 80u")
    return float(match[1])


def spec_rows(root=ROOT):
    """Every row of the macro's configuration and its limits, by name."""
    config = tomllib.loads((root / CONFIG).read_text())
    limits = tomllib.loads((root / config["include"]).read_text())
    return {row["name"]: row for row in limits.get("spec", []) + config.get("spec", [])}


def read_run(folder):
    """Verdict of each row, and each row's figures by corner, from one signoff run."""
    report_path, values_path = folder / "signoff" / "report.json", folder / "signoff" / "spec" / "values.csv"
    try:
        report = json.loads(report_path.read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RangeError(f"{report_path}: no spec items ({error})") from None
    verdicts = {item["name"]: (item["status"], item["text"]) for item in items}

    figures = {}
    try:
        with open(values_path, newline="") as stream:
            for line in csv.DictReader(stream):
                corner = line["where"].split(",")[0].split()[0]
                figures.setdefault(line["row"], {}).setdefault(corner, []).append((float(line["value"]), line["unit"], line["where"]))
    except (OSError, KeyError, ValueError, IndexError, TypeError, AttributeError) as error:
        raise RangeError(f"{values_path}: unreadable ({error})") from None

    commit_path = folder / "commit"
    commit = commit_path.read_text().strip() if commit_path.exists() else "unknown"
    return {"verdicts": verdicts, "figures": figures, "commit": commit, "verdict": report.get("verdict", ""), "folder": folder}


def printed_figures(folder, row, corner):
    """A row's figures at one corner as its runs printed them, for a row that signoff voided."""
    bench, name = row["figure"].split(".")
    temperatures = row.get("at", {}).get("temp")
    points = [f"{corner}_temp_{temperature}" for temperature in temperatures] if temperatures else [corner]
    found = []
    for point in points:
        for log in ("post.log", "run.log"):
            path = folder / "signoff" / "spec" / bench / point / log
            if path.exists():
                found += [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", path.read_text())]
    return found


def margin(row, value):
    bounds = [value - row["min"]] if "min" in row else []
    bounds += [row["max"] - value] if "max" in row else []
    return min(bounds)


def nearest(row, entries):
    return min(entries, key=lambda entry: margin(row, entry[0]))


def number(value):
    return f"{value:.0f}" if value == int(value) else f"{value:#.4g}"


def shown(value, unit):
    if unit == "of mean":
        return f"{value * 100:.3g}%"
    return f"{number(value)} {unit}".strip()


def verdict_cell(name, verdict):
    if name in NOT_BUILT:
        return "not built"
    if verdict is None:
        return "not run"
    status, text = verdict
    word = {"pass": "met", "fail": "missed", "error": "no value"}.get(status, status)
    figure = re.match(r"(-?[\d.eE+-]+) ?([^(]*?) \((?:at least|at most)[^)]*\) at ([^;]+)", text)
    if figure:
        return f"{word}, {shown(float(figure[1]), figure[2].strip())} at {figure[3].strip()}"
    failure = re.search(r"gave no value: at ([^,]+), (.*?)(?:; see |$)", text)
    if failure:
        cause = re.search(r"error: \w+: ([^:]+)", failure[2])
        reason = re.sub(r" \(.*\)$", "", (cause[1] if cause else failure[2]).strip())
        return f"{word} at {failure[1]}: {reason}"
    return f"{word}: {text[:60]}"


def held(run):
    return all(status == "pass" for name, (status, _) in run["verdicts"].items() if name not in NOT_BUILT)


def summary(runs):
    values = sorted(runs, key=microamps)
    passing = [value for value in values if held(runs[value])]
    if not passing:
        return "No value that was run held every row."
    low, high = passing[0], passing[-1]
    inside = [value for value in values if microamps(low) <= microamps(value) <= microamps(high)]
    failing_inside = [value for value in inside if value not in passing]
    text = (f"Every row held at {', '.join(microamps_text(value) for value in passing)}, "
            f"so the range lies between {microamps_text(low)} and {microamps_text(high)} at least.")
    if failing_inside:
        text += f" Note that {', '.join(microamps_text(value) for value in failing_inside)} inside it failed."
    outside_low = [value for value in values if microamps(value) < microamps(low)]
    outside_high = [value for value in values if microamps(value) > microamps(high)]
    if outside_low:
        text += f" The nearest value below that failed is {microamps_text(outside_low[-1])}."
    if outside_high:
        text += f" The nearest value above that failed is {microamps_text(outside_high[0])}."
    return text + " Values between those run were not simulated."


def microamps_text(value):
    return f"{microamps(value):g} uA"


def limit_text(row):
    parts = [f"at least {row['min']:g}"] if "min" in row else []
    parts += [f"at most {row['max']:g}"] if "max" in row else []
    return " and ".join(parts)


def render(runs, rows):
    values = sorted(runs, key=microamps)
    lines = [
        "# IREF range",
        "",
        "The reference current IREF sets every tail of the macro through the mirror in jali_bias, so the output swing "
        "and the supply power both follow it. The macro is designed for 100 uA. This page gives the range of IREF over "
        "which every row still holds on the extracted core at the three sign-off corners, as judged by signoff.",
        "",
        "Each value of IREF is one `signoff run signoff/scratch_iref.toml -D iref=VALUE --only spec`. The scratch "
        "configuration is the macro's own, with the loop, push, ripple, enable and hold benches copied to "
        "`build/iref/VALUE/` and their `.param iref` set to that value. `make iref` writes both, runs every value listed "
        "in the Makefile, and then writes this page with `python3 tools/iref_range.py build/iref --output doc/iref_range.md`. "
        "Note that `--only` selects whole checks, so every run includes the 30-sample mismatch row at typical, and that "
        "the lock and fault checks are left out. The row model_agreement is left out of the verdicts below. In the runs "
        "recorded here it had no bench yet, and the model bench added since sets IREF to 100 uA in its own decks, so it "
        "does not follow the sweep.",
        "",
        "## Range",
        "",
        summary(runs),
        "",
        "| IREF | Commit | Verdict, model_agreement aside |",
        "|---|---|---|",
    ]
    for value in values:
        run = runs[value]
        lines.append(f"| {microamps_text(value)} | {run['commit']} | {'every row held' if held(run) else 'failed'} |")

    lines += ["", "## Verdict of each row", "",
              "Each cell gives signoff's verdict and the figure nearest the row's limit over all corners.", "",
              "| Row | Limit | " + " | ".join(microamps_text(value) for value in values) + " |",
              "|---|---|" + "---|" * len(values)]
    names = list(dict.fromkeys([*rows, *(name for run in runs.values() for name in run["verdicts"])]))
    for name in names:
        row = rows.get(name, {})
        if row.get("stretch"):
            continue
        cells = [verdict_cell(name, runs[value]["verdicts"].get(name)) for value in values]
        lines.append(f"| {name} | {limit_text(row)} {row.get('unit', '')}".rstrip() + " | " + " | ".join(cells) + " |")

    lines += ["", "## Figures at each corner", "",
              "Each cell gives the figure nearest the row's limit at that corner, temperature ends included. "
              "A figure marked * belongs to a row that signoff voided because a run at another corner gave no value, "
              "and is read from the run's own log. An empty cell is a run that gave no value, and a dash a corner "
              "at which the row is not judged.", "",
              "| IREF | Corner | " + " | ".join(f"{name} ({limit_text(rows[name])} {rows[name].get('unit', '')})" for name in NEAR_EDGES) + " |",
              "|---|---|" + "---|" * len(NEAR_EDGES)]
    for value in values:
        for corner in CORNERS:
            cells = []
            for name in NEAR_EDGES:
                if corner not in rows[name].get("corners", CORNERS):
                    cells.append("-")
                    continue
                entries = runs[value]["figures"].get(name, {}).get(corner)
                voided = runs[value]["verdicts"].get(name, ("", ""))[0] == "error"
                if entries:
                    cells.append(number(nearest(rows[name], entries)[0]))
                    continue
                printed = printed_figures(runs[value]["folder"], rows[name], corner) if voided else []
                cells.append(number(min(printed, key=lambda figure: margin(rows[name], figure))) + "*" if printed else "")
            lines.append(f"| {microamps_text(value)} | {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", type=pathlib.Path, help="folder of the runs, one subfolder a value (build/iref)")
    parser.add_argument("--output", type=pathlib.Path, help="markdown file to write; standard output if left out")
    args = parser.parse_args()

    # read every run that finished
    runs = {}
    for folder in sorted(args.sweep.iterdir()) if args.sweep.is_dir() else []:
        if folder.is_dir() and re.fullmatch(r"\d+(\.\d+)?u", folder.name):
            print(f"reading {folder}", file=sys.stderr)
            runs[folder.name] = read_run(folder)
    if not runs:
        raise RangeError(f"{args.sweep}: no runs")

    text = render(runs, spec_rows())
    if args.output:
        args.output.write_text(text)
        print(f"wrote {args.output}", file=sys.stderr)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main()
    except RangeError as error:
        sys.exit(f"iref_range: {error}")
