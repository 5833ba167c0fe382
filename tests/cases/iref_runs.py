"""Synthetic signoff runs of the IREF sweep."""

import csv
import json


def write_run(folder, items, values, commit="abc1234"):
    """Write report.json and spec/values.csv as a signoff run leaves them."""
    spec = folder / "signoff" / "spec"
    spec.mkdir(parents=True)
    checks = {"spec": {"status": "fail", "items": [{"name": name, "status": status, "text": text} for name, status, text in items]}}
    (folder / "signoff" / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": checks}))
    with open(spec / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value, unit in values:
            writer.writerow([row, where, value, unit, "schematic"])
    (folder / "commit").write_text(commit + "\n")


def swing_run(folder, swing_tt, swing_slow, power, model=("fail", "there is no [[bench]] named model yet")):
    """A run whose swing and power rows pass or fail by the figures given."""
    low = min(swing_tt, swing_slow)
    items = [
        ("swing", "pass" if low >= 300 else "fail", f"{low} mV (at least 300) at {'tt' if low == swing_tt else 'slow_cold'}; 2 values"),
        ("power", "pass" if power <= 60 else "fail", f"{power} mW (at most 60) at tt"),
        ("model_agreement", *model),
    ]
    values = [("swing", "tt", swing_tt, "mV"), ("swing", "slow_cold", swing_slow, "mV"), ("power", "tt", power, "mW")]
    write_run(folder, items, values)
