"""Trim bank branch sizes from AC runs of the kit devices."""

import argparse
import os
import re
import subprocess
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")

FREQUENCY = 4e9
LSB = 2.76e-15          # switched capacitance a step, a side
Q_ON = 15.0             # branch Q at 4 GHz with the switch on, at tt
RON_W = 1670.0          # hv nmos on resistance times width, ohm um, l=0.45u at 2.5 V gate, tt
NODES = 5               # inner nodes that share bits 3 to 6
LINE_DC = 2.2           # line's mean level, V
CORNERS = {"tt": ("mos_tt", "cap_typ", 2.5, 27), "slow_cold": ("mos_ss", "cap_wcs", 2.375, 0),
           "fast_hot": ("mos_ff", "cap_bcs", 2.625, 85)}


def fingers(width):
    """Fingers for a switch: one below 4 um, then even counts of at most 8 um."""
    if width < 4.0:
        return 1
    count = 2
    while width / count > 8.0:
        count += 2
    return count


def branch(side, width, corner, folder):
    """Capacitance (F) and Q at 4 GHz of one branch with its switch on and off."""
    mos, cap, vdd, temp = CORNERS[corner]
    found = {}
    for state, gate in (("on", vdd), ("off", 0.0)):
        deck = (f"* trim branch\n.lib {MODELS}/cornerMOShv.lib {mos}\n.lib {MODELS}/cornerCAP.lib {cap}\n"
                f".temp {temp}\nVT t 0 {gate}\nVL line 0 dc {LINE_DC} ac 1\n"
                f"XT line bp cap_cmim w={side:.3f}u l={side:.3f}u\n"
                f"XS bp t 0 0 sg13_hv_nmos w={width:.2f}u l=0.45u ng={fingers(width)}\n"
                ".control\nac lin 1 4g 4g\nlet y = -i(vl)\n"
                "print imag(y)/(2*pi*4e9) imag(y)/real(y)\n.endc\n.end\n")
        path = os.path.join(folder, "branch.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
        numbers = re.findall(r"= ([-+\d.e]+)\s*$", result.stdout, re.MULTILINE)
        if result.returncode != 0 or len(numbers) < 2:
            raise SystemExit(f"error: branch run failed at {corner}:\n{result.stdout[-800:]}{result.stderr[-800:]}")
        found[state] = (float(numbers[-2]), float(numbers[-1]))
    return found


def size(target, folder):
    """MIM side and switch width whose on-off step is the target at tt."""
    low, high = 1.14, 12.0
    for _ in range(30):
        side = (low + high) / 2
        mim = 1.5e-15 * side * side + 0.04e-15 * 4 * side
        width = max(0.5, RON_W * Q_ON * 2 * 3.141592653589793 * FREQUENCY * mim)
        values = branch(side, width, "tt", folder)
        step = values["on"][0] - values["off"][0]
        if step > target:
            high = side
        else:
            low = side
    return round(side, 2), round(width, 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        if os.path.exists(SPICEINIT):
            with open(SPICEINIT) as source, open(os.path.join(folder, ".spiceinit"), "w") as copy:
                copy.write(source.read())
        print("| Bit | Nodes | Step a branch (fF) | MIM side (um) | Switch w (um), fingers | "
              + " | ".join(f"on / off (fF), Q on at {corner}" for corner in CORNERS) + " |")
        print("|---|---|---|---|---|" + "---|" * len(CORNERS))
        for bit in range(7):
            nodes = [3] if bit < 3 else list(range(1, NODES + 1))
            target = LSB * 2 ** bit / len(nodes)
            side, width = size(target, folder)
            cells = []
            for corner in CORNERS:
                values = branch(side, width, corner, folder)
                cells.append(f"{values['on'][0] * 1e15:.2f} / {values['off'][0] * 1e15:.2f}, {values['on'][1]:.1f}")
            print(f"| {bit} | {', '.join(map(str, nodes))} | {target * 1e15:.2f} | {side:.2f} | "
                  f"{width:.1f}, {fingers(width)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
