"""IREF sweep of the macro."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ["loop", "push", "ripple", "enable", "hold"]
CONFIG = "signoff/scratch_iref.toml"
SWEEP = pathlib.Path("build/iref")


def write_config():
    """Copy the macro's configuration with the IREF benches taken from build/iref/$iref."""
    text = (ROOT / "signoff/jali_loop.toml").read_text()
    text, found = re.subn(r'(?m)^(include = "signoff/.*\n)', '\\1\n[vars]\niref = "100u"\n', text, count=1)
    if found != 1:
        sys.exit("iref_sweep: no include of the limits in signoff/jali_loop.toml")
    for bench in BENCHES:
        text, found = re.subn(rf'(?m)^deck = "benches/{bench}\.sp"$', f'deck = "{SWEEP}/$iref/{bench}.sp"', text)
        if found != 1:
            sys.exit(f"iref_sweep: bench {bench} not found in signoff/jali_loop.toml")
    text = text.replace("# jali-loop macro on transistors", "# jali-loop macro on transistors, IREF set by -D iref", 1)
    (ROOT / CONFIG).write_text(text)


def write_decks(value):
    """Write the IREF benches with their default current replaced."""
    folder = ROOT / SWEEP / value
    folder.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        text, found = re.subn(r"(?m)^\.param iref=\S+$", f".param iref={value}", (ROOT / f"benches/{bench}.sp").read_text())
        if found != 1:
            sys.exit(f"iref_sweep: benches/{bench}.sp has no single .param iref line")
        (folder / f"{bench}.sp").write_text(text)


def commit():
    """The commit that the run is made on, marked when the circuits or benches differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "cells", "layout", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + " with changes" * bool(changed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="reference currents, in SPICE form (80u)")
    parser.add_argument("--only", default="spec", help="signoff checks to run")
    args = parser.parse_args()

    # keep going past a failing value, so that every value gets its run
    write_config()
    status = 0
    for value in args.values:
        if not re.fullmatch(r"\d+(\.\d+)?u", value):
            sys.exit(f"iref_sweep: {value!r} is not a current in uA such as 80u")
        write_decks(value)
        (ROOT / SWEEP / value / "commit").write_text(commit() + "\n")
        out = SWEEP / value / "signoff"
        command = ["signoff", "run", CONFIG, "-D", f"iref={value}", "--only", args.only, "--out", str(out)]
        print(f"== iref {value}: {' '.join(command)}", flush=True)
        with open(ROOT / SWEEP / value / "run.log", "w") as log:
            log.write(" ".join(command) + "\n")
            log.flush()
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        verdict = (ROOT / SWEEP / value / "run.log").read_text().strip().splitlines()[-1:]
        print(f"== iref {value}: exit {done.returncode}, {verdict[0] if verdict else 'no output'}", flush=True)
        status |= done.returncode not in (0, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
