"""Loop model bench against the transistor loop."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import decks
import figures
import loop
import noise
from ladder import Ladder
from netlist import (ModelError, file_params, find_subcircuit, included_files, read_coils,
                     read_ladder, read_subcircuit, value)

SUPPLY_ENDS = (2.375, 2.625)
HARMONICS = 9
PERIODS = 4
T_RUNNING = 1.6e-9
T_REST = 8.7e-9
START = {"running": True}
EDGE = 30e-12
OFFSET = 1e6
NGSPICE_SECONDS = 1800
MAX_PASSES = 6
SOURCE_OHMS = (50.0, 30.0, 100.0)
SUPPLY_TRIES = 3
TOLERANCE = 1e-3


def say(text):
    print(f"model: {text}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"environment lacks {missing}; run this as a signoff command bench")
    return {name: os.environ[name] for name in names}


def ngspice(folder, name, text):
    """Run one deck in the run folder; fail on a nonzero exit or an error line."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name}: ngspice ran past {NGSPICE_SECONDS} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise ModelError(f"{name}: ngspice failed (exit {result.returncode}): {errors[:3]}")
    return output


def echoed(output, key, count=None):
    """Values that a deck echoed as 'key NAME = number'."""
    found = {}
    for line in output.splitlines():
        match = re.match(rf"^{key} (\S+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = value(match.group(2), None, key)
    if count is not None and len(found) != count:
        raise ModelError(f"expected {count} '{key}' values, found {sorted(found)}")
    return found


# netlist terms

def line_terms(env):
    """Coil sections and port capacitors, ladder sizes and wiring, and the joins between leaves."""
    included = included_files(env["SIGNOFF_HEADER"])
    coil_file = find_subcircuit(included + [env["SIGNOFF_NETLIST"]], "jali_coils")
    sections, coil_caps = read_coils(*read_subcircuit(coil_file, "jali_coils"), file_params(included))
    mim, wiring, terminations = read_ladder(*read_subcircuit(env["SIGNOFF_NETLIST"], "jali_ladder"))
    ports, lines = read_subcircuit(ROOT / "cells" / "jali_joins.spice", "jali_line_joins")
    joins = {port: 0.0 for port in ports}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("C") or len(words) < 4:
            raise ModelError(f"jali_line_joins: '{line}' is not a capacitor")
        node = {words[1].upper(), words[2].upper()} - {"GND", "0"}
        if len(node) != 1 or next(iter(node)) not in joins:
            raise ModelError(f"jali_line_joins: '{line}' is not a load to GND")
        joins[next(iter(node))] += value(words[3], None, "jali_line_joins")
    if len(sections) + 1 != len(mim) // 2:
        raise ModelError(f"{len(sections)} coil sections against {len(mim) // 2} ladder nodes a side")
    return sections, coil_caps, mim, wiring, terminations, joins


def device_values(env, folder, mim, terminations):
    """Kit values of each capacitor and termination size at this corner."""
    sizes = sorted({size for node in mim.values() for size in node})
    resistors = sorted(set(terminations.values()))
    output = ngspice(folder, "devices", decks.devices(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                                      ROOT, sizes, resistors))
    caps = echoed(output, "cap", len(sizes))
    ohms = echoed(output, "res", len(resistors))
    cap_of = {size: caps[str(index)] for index, size in enumerate(sizes)}
    ohm_of = {size: ohms[str(index)] for index, size in enumerate(resistors)}
    return cap_of, ohm_of


def node_capacitance(sections, mim, wiring, joins, coil_caps, cap_of):
    """Mean of P and N capacitance at each node, from the near end."""
    values = []
    for index in range(len(sections) + 1):
        per_side = []
        for side in "PN":
            node = f"{side}{index}"
            per_side.append(sum(cap_of[size] for size in mim[node]) + wiring[node] + joins.get(node, 0.0)
                            + coil_caps.get(node, 0.0))
        values.append(0.5 * sum(per_side))
    return values


# gate runs

def gate_run(env, folder, name, supply, frequency, drive_diff, drive_common, source_load=(0.0, 0.0)):
    """Run the gate on a drive and return its input and output harmonics.

    The drive is raised by its drop across the source resistor, from the gate's input
    admittance in the last run, so the gate's inputs carry the waveform asked for.
    """
    conductance, farads = source_load
    orders = np.arange(len(drive_diff))
    tries = [(True, SOURCE_OHMS[0])] if START["running"] else []
    tries += [(False, resistance) for resistance in SOURCE_OHMS]
    for index, (running, resistance) in enumerate(tries):
        t_from = T_RUNNING if running else T_REST
        raise_by = 1 + resistance * (conductance + 1j * 2 * math.pi * frequency * orders * farads)
        raise_by[0] = 1.0
        drive_p = (drive_common + 0.5 * drive_diff) * raise_by
        drive_n = (drive_common - 0.5 * drive_diff) * raise_by
        try:
            ngspice(folder, name, decks.gate(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT, supply,
                                             frequency, drive_p, drive_n, t_from + (PERIODS + 0.5) / frequency,
                                             t_from - 0.1e-9, f"{name}.dat", resistance, running))
            break
        except ModelError as error:
            if "operating point" not in str(error) or index == len(tries) - 1:
                raise
            if running:
                START["running"] = False
                say(f"{name}: operating point with the bias on failed, so every run starts from EN low")
            else:
                say(f"{name}: operating point failed with {resistance:g} ohm at the inputs")
    waves = figures.measure.read_wrdata(Path(folder) / f"{name}.dat")
    time = waves["time"]

    def spectrum(plus, minus):
        vcc = waves["v(vcc)"]
        p = loop.harmonics(time, waves[plus] - vcc, frequency, HARMONICS, t_from, PERIODS)
        n = loop.harmonics(time, waves[minus] - vcc, frequency, HARMONICS, t_from, PERIODS)
        return p - n, 0.5 * (p + n)

    # take the far-end inputs' admittance from their currents through the series resistors
    input_diff, _ = spectrum("v(inp)", "v(inn)")
    source_diff, _ = spectrum("v(inpsrc)", "v(innsrc)")
    far_diff, _ = spectrum("v(p6)", "v(n6)")
    buffer_diff, _ = spectrum("v(bufinp)", "v(bufinn)")
    gate_admittance = (source_diff[1] - input_diff[1]) / (resistance * input_diff[1])
    admittance = gate_admittance + (far_diff[1] - buffer_diff[1]) / buffer_diff[1]
    omega = 2 * math.pi * frequency
    return {"frequency": frequency,
            "load": (admittance.real, admittance.imag / omega),
            "gate_load": (gate_admittance.real, gate_admittance.imag / omega),
            "in": spectrum("v(inp)", "v(inn)"),
            "out": spectrum("v(p0)", "v(n0)"),
            "far": spectrum("v(p6)", "v(n6)")}


def trapezoid(fundamental, edge, frequency):
    """Harmonics of a symmetric trapezoid with a given fundamental amplitude and 0-100% edge."""
    orders = np.arange(HARMONICS + 1)
    shape = np.zeros(HARMONICS + 1, dtype=complex)
    odd = orders % 2 == 1
    x = math.pi * orders[odd] * frequency * edge
    shape[odd] = 4 / (math.pi * orders[odd]) * np.sinc(x / math.pi)
    return shape * fundamental / shape[1]


def line(sections, capacitance, termination, load):
    """The ladder with its termination and the far-end inputs as conductance and capacitance."""
    conductance, farads = load
    return Ladder(sections, capacitance, far_conductance=1.0 / termination + conductance,
                  far_admittance=lambda omega: 1j * omega * farads)


def far_drive(run, ladder, frequency):
    """Far-end harmonics at a frequency, from a run's near-end harmonics through the ladder."""
    diff, common = run["out"]
    return (loop.through_ladder(diff, frequency, ladder, "differential"),
            loop.through_ladder(common, frequency, ladder, "common"))


def gate_delay(run):
    """Fundamental phase lag of the gate beyond its inversion, as a delay."""
    lag = loop.gate_lag(run["in"][0][1], run["out"][0][1])
    return lag / (2 * math.pi * run["frequency"])


def supply_end_run(env, folder, end, settled):
    """Gate run at a supply end; where its operating point fails, 5 mV further inside.

    The operating point at EN low fails at some supplies of the fast corner though it
    converges a few millivolts away. Pushing is a slope, so the step is taken over the
    supplies actually run.
    """
    middle = 0.5 * sum(SUPPLY_ENDS)
    for step in range(SUPPLY_TRIES):
        supply = end + step * 0.005 * (1 if middle > end else -1)
        tag = f"supply_{supply:.3f}".replace(".", "p")
        say(f"gate at {supply:.3f} V on the settled drive")
        try:
            return gate_run(env, folder, tag, supply, settled["frequency"], *settled["drive"],
                            source_load=settled["run"]["gate_load"]), supply
        except ModelError as error:
            if "operating point" not in str(error) or step == SUPPLY_TRIES - 1:
                raise
            say(f"{tag}: operating point failed")


def close_loop(env, folder, tag, supply, run, sections, capacitance, termination, passes, tolerance):
    """Solve the phase condition and rerun the gate on the far end it implies, until settled."""
    previous = None
    for iteration in range(1, passes + 1):
        ladder = line(sections, capacitance, termination, run["load"])
        frequency = loop.solve_frequency(ladder, gate_delay(run))
        say(f"{supply} V, pass {iteration}: {frequency / 1e9:.4f} GHz, gate delay "
            f"{gate_delay(run) * 1e12:.2f} ps, far load {run['load'][1] * 1e15:.1f} fF")
        if previous is not None and abs(frequency / previous - 1) < tolerance:
            break
        previous = frequency
        run = gate_run(env, folder, f"{tag}_{iteration}", supply, frequency, *far_drive(run, ladder, frequency),
                       source_load=run["gate_load"])
    else:
        if tolerance > 0:
            raise ModelError(f"{supply} V: frequency still moving after {passes} passes")
    ladder = line(sections, capacitance, termination, run["load"])
    frequency = loop.solve_frequency(ladder, gate_delay(run))
    say(f"{supply} V: {frequency / 1e9:.4f} GHz, gate delay {gate_delay(run) * 1e12:.2f} ps")
    return {"frequency": frequency, "drive": far_drive(run, ladder, frequency), "run": run, "ladder": ladder}


def crossing_slew(diff, frequency):
    """Slope of the differential far-end waveform at its rising zero crossing, in V/s."""
    time = np.linspace(0, 1 / frequency, 4097)
    wave = loop.synthesize(diff, frequency, time)
    rising = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    if rising.size != 1:
        raise ModelError(f"far-end waveform crosses zero upward {rising.size} times a period")
    index = rising[0]
    return float((wave[index + 1] - wave[index]) / (time[index + 1] - time[index]))


def loop_frequency(env, folder):
    """Frequency of the loop bench's own deck on this corner's netlist."""
    deck = (ROOT / "benches" / "loop.sp").read_text().replace("$ROOT", str(ROOT))
    # name the core's inner nets as Magic's flat extraction does (xinv/emitter becomes xinv_emitter)
    if "xinv_" in Path(env["SIGNOFF_NETLIST"]).read_text():
        deck = re.sub(r"v\(xcore\.(x\w+)\.(\w+)\)", r"v(xcore.\1_\2)", deck)
    title, body = deck.split("\n", 1)
    ngspice(folder, "loop", f"{title}\n.include {env['SIGNOFF_HEADER']}\n"
                            f".include {env['SIGNOFF_NETLIST']}\n{body}")
    values = dict(figures.loop_figures(folder)[0])
    return values["freq_ghz"] * 1e9


def report(model, found, vdd):
    """Figures of the model at the corner's supply, and its pushing."""
    run, ladder, frequency = model["run"], model["ladder"], model["frequency"]
    omega = 2 * math.pi * frequency
    drive_diff = model["drive"][0]
    sim_far = run["far"][0][1] / run["out"][0][1]
    model_far = ladder.transfer(omega)
    figures_out = [
        ("model_freq_ghz", frequency / 1e9),
        ("model_gate_delay_ps", gate_delay(run) * 1e12),
        ("model_ladder_delay_ps", ladder.phase_lag(omega) / omega * 1e12),
        ("model_ladder_low_delay_ps", ladder.phase_lag(2 * math.pi * 1e8) / (2 * math.pi * 1e8) * 1e12),
        ("model_far_amplitude_mv", abs(drive_diff[1]) * 1e3),
        ("model_drive_match_pct", abs(run["in"][0][1] / drive_diff[1] - 1) * 100),
        ("ladder_gain_error_pct", (abs(sim_far) / abs(model_far) - 1) * 100),
        ("ladder_phase_error_deg", math.degrees(np.angle(sim_far / model_far))),
        ("far_load_ff", run["load"][1] * 1e15),
        ("far_load_ohm", 1.0 / run["load"][0] if run["load"][0] else math.inf),
    ]
    low, high = sorted(found)
    figures_out.append(("model_mhz_per_v", abs(found[high]["frequency"] - found[low]["frequency"])
                        / (high - low) / 1e6))
    figures_out.append(("model_supply_low_v", low))
    figures_out.append(("model_supply_high_v", high))
    return figures_out


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])

    say("reading the coil and ladder netlists")
    sections, coil_caps, mim, wiring, terminations, joins = line_terms(env)
    cap_of, ohm_of = device_values(env, folder, mim, terminations)
    capacitance = node_capacitance(sections, mim, wiring, joins, coil_caps, cap_of)
    termination = np.mean([ohm_of[terminations[node]] for node in ("P6", "N6")])
    say(f"node capacitance {[round(c * 1e15, 1) for c in capacitance]} fF, "
        f"termination {termination:.1f} ohm")

    # converge at the corner's supply
    say(f"gate at {vdd} V on a trapezoid through the ladder")
    ladder = line(sections, capacitance, termination, (0.0, 0.0))
    start = {"out": (trapezoid(0.3, EDGE, 4e9), np.zeros(HARMONICS + 1, dtype=complex))}
    start["out"][1][0] = -0.14
    run = gate_run(env, folder, "gate_0", vdd, 4e9, *far_drive(start, ladder, 4e9))

    # restart from the far end of the gate's own transistor ladder, a closer first guess
    say(f"gate at {vdd} V on the far end of its own ladder")
    run = gate_run(env, folder, "gate_start", vdd, 4e9, *run["far"], source_load=run["gate_load"])
    settled = close_loop(env, folder, "gate", vdd, run, sections, capacitance, termination,
                         MAX_PASSES, TOLERANCE)

    # run both supply ends from the settled drive with one pass each, so the far-end swing
    # follows the supply while the remainder of the settling is the same at both ends
    found = {}
    for end in SUPPLY_ENDS:
        run, supply = supply_end_run(env, folder, end, settled)
        tag = f"supply_{supply:.3f}".replace(".", "p")
        found[supply] = close_loop(env, folder, tag, supply, run, sections, capacitance, termination, 1, 0.0)

    model = settled

    # estimate phase noise from the far end's noise at the switching point
    say("gate noise at its switching point")
    ngspice(folder, "noise", decks.noise(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT, vdd,
                                         -model["drive"][1][0].real))
    spectrum = figures.measure.read_wrdata(Path(folder) / "noise.dat")
    noise_rms = math.sqrt(np.trapezoid(spectrum["onoise_spectrum"] ** 2, spectrum["frequency"]))
    slew = crossing_slew(model["drive"][0], model["frequency"])
    phase_noise = noise.phase_noise_dbc(noise_rms, slew, model["frequency"], OFFSET)

    # run the transistor loop that the model is compared with
    say("transistor loop")
    loop_hz = loop_frequency(env, folder)
    figures_out = report(model, found, vdd) + [
        ("far_noise_uv", noise_rms * 1e6),
        ("far_slew_mv_per_ps", slew * 1e-9),
        ("loop_freq_ghz", loop_hz / 1e9),
        ("pn_1mhz_dbc", phase_noise),
        ("freq_err_pct", loop.error_pct(model["frequency"], loop_hz)),
    ]
    for name, number in figures_out:
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, figures.MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
