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
from ladder import Admittance, Ladder
from netlist import (ModelError, file_params, find_subcircuit, included_files, read_coils,
                     read_ladder, read_subcircuit, value)

SUPPLY_ENDS = (2.375, 2.625)
HARMONICS = 9
PERIODS = 2             # gate runs measure two periods from T_RUNNING, settled by then
T_RUNNING = 1.4e-9
T_REST = 8.7e-9
START = {"running": True}
EDGE = 30e-12
OFFSET = 1e6
NGSPICE_SECONDS = 1800
MAX_PASSES = 8
END_TOLERANCE = 1e-4    # supply ends settle finer, since pushing is their difference
SOURCE_OHMS = (50.0, 30.0, 100.0)
SUPPLY_TRIES = 3
TOLERANCE = 1e-3
LINE_MEAN = -0.14       # line's mean level against VCC, V
CODES = 128
MID_CODE = 64           # code that every bench ties TRIM to
TARGET_HZ = 3993.6e6    # UWB channel centre, 104 times a 38.4 MHz crystal
# three sigma of frequency over mean from mismatch: 3 x 0.19% at tt, the mismatch row of
# the CI run on c4974be (README, Results)
MISMATCH_3SIGMA = 0.0057
LOOP_STOP = 24.5e-9     # loop runs stop once their window closes
LOOP_WINDOW = (14e-9, 24e-9)    # frequency window, well after start-up at about 9 ns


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
    """Coil sections and port capacitors, ladder sizes, wiring and bank, and the joins between leaves."""
    included = included_files(env["SIGNOFF_HEADER"])
    coil_file = find_subcircuit(included + [env["SIGNOFF_NETLIST"]], "jali_coils")
    sections, coil_caps = read_coils(*read_subcircuit(coil_file, "jali_coils"), file_params(included))
    ladder_ports, ladder_lines = read_subcircuit(env["SIGNOFF_NETLIST"], "jali_ladder")
    mim, wiring, terminations, bank = read_ladder(ladder_ports, ladder_lines)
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
    return {"sections": sections, "coil_caps": coil_caps, "mim": mim, "wiring": wiring,
            "terminations": terminations, "joins": joins, "bank": bank, "ports": ladder_ports}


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


def bank_values(env, folder, bank, ports, vdd, name="branches"):
    """Admittance of each distinct trim branch with its switch on and off at this corner.

    The switch's gate is at vdd when on. Returns a map from each branch's key to its
    'on' and 'off' Admittance.
    """
    bits = {int(port[4:]) for port in ports if re.fullmatch(r"TRIM\d+", port)}
    if not bank:
        raise ModelError("jali_ladder has no trim bank, so the model cannot give f over the codes")
    if {branch.bit for branch in bank} != bits:
        raise ModelError(f"trim bank switches bits {sorted({branch.bit for branch in bank})}, "
                         f"not every TRIM port {sorted(bits)}")
    distinct = {}
    for branch in bank:
        distinct.setdefault(branch.key(), branch)
    keys = list(distinct)
    ngspice(folder, name, decks.branches(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT,
                                         [distinct[key] for key in keys], vdd, vdd + LINE_MEAN, f"{name}.dat"))
    waves = figures.measure.read_wrdata(Path(folder) / f"{name}.dat")
    omega = 2 * math.pi * waves["frequency"]
    values = {}
    for index, key in enumerate(keys):
        values[key] = {state: Admittance.from_admittance(omega, waves[f"y{index}{state}_re"]
                                                         + 1j * waves[f"y{index}{state}_im"])
                       for state in ("on", "off")}
    return values


def bank_shunts(bank, values, code, count):
    """Mean of the P and N bank admittance at each of count nodes for one code; None where none."""
    shunts = [None] * count
    for branch in bank:
        index = int(branch.node[1:])
        if index >= count:
            raise ModelError(f"trim branch at {branch.node} lies past the ladder's {count} nodes")
        part = values[branch.key()]["on" if code >> branch.bit & 1 else "off"].scaled(0.5)
        shunts[index] = part if shunts[index] is None else shunts[index] + part
    return shunts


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

def gate_run(env, folder, name, supply, frequency, drive_diff, drive_common, source_load=(0.0, 0.0),
             code=None):
    """Run the gate on a drive and return its input and output harmonics.

    The drive is raised by its drop across the source resistor, from the gate's input
    admittance in the last run, so the gate's inputs carry the waveform asked for.
    The run is at mid-scale unless a trim code is given, and TRIM's high level is the
    run's supply, as in the push bench.
    """
    params = {} if code is None else {"trim_code": code}
    if supply != float(env["SIGNOFF_VDD"]):
        params["vdd"] = supply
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
                                             t_from - 0.1e-9, f"{name}.dat", resistance, running, params))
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
            "asked": (drive_diff, drive_common, source_load),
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


def line(terms, load, shunts=None):
    """The ladder with its bank, termination and the far-end inputs as conductance and capacitance.

    terms holds the sections, node capacitance, termination and the bank's shunts at
    mid-scale; shunts replaces those for another code.
    """
    conductance, farads = load
    return Ladder(terms["sections"], terms["capacitance"],
                  far_conductance=1.0 / terms["termination"] + conductance,
                  far_admittance=lambda omega: 1j * omega * farads,
                  admittance=terms["shunts"] if shunts is None else shunts)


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


def close_loop(env, folder, tag, supply, run, terms, passes, tolerance, first=3):
    """Solve the phase condition and rerun the gate on the far end it implies, until settled.

    Settling is judged from pass first on. From the start the first two passes stand
    on runs driven by another waveform or at another frequency, and can agree by chance;
    at a supply end the first change can be small while later ones are not. The result
    holds the solved frequencies' limit (loop.settled_limit) beside the last.
    """
    previous, solved = None, []
    for iteration in range(1, passes + 1):
        ladder = line(terms, run["load"])
        frequency = loop.solve_frequency(ladder, gate_delay(run))
        solved.append(frequency)
        say(f"{supply} V, pass {iteration}: {frequency / 1e9:.5f} GHz, gate delay "
            f"{gate_delay(run) * 1e12:.2f} ps, far load {run['load'][1] * 1e15:.1f} fF")
        if iteration >= first and abs(frequency / previous - 1) < tolerance:
            break
        previous = frequency
        run = gate_run(env, folder, f"{tag}_{iteration}", supply, frequency, *far_drive(run, ladder, frequency),
                       source_load=run["gate_load"])
    else:
        if tolerance > 0:
            raise ModelError(f"{supply} V: frequency still moving after {passes} passes")
    ladder = line(terms, run["load"])
    frequency = loop.solve_frequency(ladder, gate_delay(run))
    say(f"{supply} V: {frequency / 1e9:.4f} GHz, gate delay {gate_delay(run) * 1e12:.2f} ps")
    if frequency != solved[-1]:
        solved.append(frequency)
    return {"frequency": frequency, "drive": far_drive(run, ladder, frequency), "run": run, "ladder": ladder,
            "limit": loop.settled_limit(solved)}


def crossing_slew(diff, frequency):
    """Slope of the differential far-end waveform at its rising zero crossing, in V/s."""
    time = np.linspace(0, 1 / frequency, 4097)
    wave = loop.synthesize(diff, frequency, time)
    rising = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    if rising.size != 1:
        raise ModelError(f"far-end waveform crosses zero upward {rising.size} times a period")
    index = rising[0]
    return float((wave[index + 1] - wave[index]) / (time[index + 1] - time[index]))


def loop_deck(env, name, code=None):
    """The loop bench's own deck, stopped at LOOP_STOP, writing name.dat, at a trim code."""
    deck = (ROOT / "benches" / "loop.sp").read_text().replace("$ROOT", str(ROOT))
    # name the core's inner nets as Magic's flat extraction does (xinv/emitter becomes xinv_emitter)
    if "xinv_" in Path(env["SIGNOFF_NETLIST"]).read_text():
        deck = re.sub(r"v\(xcore\.(x\w+)\.(\w+)\)", r"v(xcore.\1_\2)", deck)
    # stop once the frequency window closes
    deck, stops = re.subn(r"^(tran\s+\S+\s+)\S+", rf"\g<1>{LOOP_STOP * 1e9:g}n", deck, flags=re.MULTILINE)
    deck, writes = re.subn(r"^wrdata loop\.dat", f"wrdata {name}.dat", deck, flags=re.MULTILINE)
    controls = deck.count("\n.control\n")
    if (stops, writes, controls) != (1, 1, 1):
        raise ModelError(f"benches/loop.sp: {stops} tran, {writes} 'wrdata loop.dat' and {controls} "
                         f".control lines, not one each")
    if code is not None:
        # set the code before the run's own settings, since reset drops them
        deck = deck.replace("\n.control\n", f"\n.control\nalterparam trim_code={code}\nreset\n")
    title, body = deck.split("\n", 1)
    return f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{body}"


def window_frequency(path, t_from, t_to):
    """Mean frequency of a loop run's cycles in a window, each at full swing and one period."""
    waves = figures.measure.read_wrdata(path)
    table = figures.measure.cycles(figures.column(waves, "time"), figures.differential(waves))
    inside = (table[:, 0] >= t_from) & (table[:, 0] < t_to)
    if np.count_nonzero(inside) < 10:
        raise ModelError(f"{path}: {np.count_nonzero(inside)} cycles from {t_from * 1e9:g} to "
                         f"{t_to * 1e9:g} ns")
    period, peak = table[inside, 1], table[inside, 2]
    if peak.min() < figures.PEAK_MIN or np.ptp(period) > 0.02 * np.median(period):
        raise ModelError(f"{path}: cycles from {t_from * 1e9:g} ns are not steady at full swing "
                         f"(least peak {peak.min() * 1e3:.0f} mV, periods {period.min() * 1e12:.1f} "
                         f"to {period.max() * 1e12:.1f} ps)")
    return figures.measure.mean_frequency(table, t_from, t_to)


def loop_frequency(env, folder, name="loop", code=None):
    """Frequency of the loop bench's own deck on this corner's netlist, at a trim code."""
    ngspice(folder, name, loop_deck(env, name, code))
    return window_frequency(Path(folder) / f"{name}.dat", *LOOP_WINDOW)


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
    figures_out.append(("model_mhz_per_v", abs(found[high]["limit"] - found[low]["limit"])
                        / (high - low) / 1e6))
    figures_out.append(("model_supply_low_v", low))
    figures_out.append(("model_supply_high_v", high))
    return figures_out


def gate_source(env, folder, supply, settled, terms, values, code=0):
    """The gate's output admittance at the near end, as conductance and capacitance.

    The settled run's drive is run again with the gate's ladder at another code. The
    same input gives the same output current, so the change of the near-end voltage
    with the ladder's input admittance gives the admittance that the gate itself adds.
    """
    run = settled["run"]
    frequency = run["frequency"]
    drive_diff, drive_common, source_load = run["asked"]
    other = gate_run(env, folder, f"gate_code{code}", supply, frequency, drive_diff, drive_common,
                     source_load=source_load, code=code)
    omega = np.array([2 * math.pi * frequency])
    count = len(terms["capacitance"])
    line_mid = line(terms, run["load"]).input_admittance(omega)[0]
    line_other = line(terms, other["load"], bank_shunts(terms["bank"], values, code, count)).input_admittance(omega)[0]
    ratio = (other["out"][0][1] / other["in"][0][1]) / (run["out"][0][1] / run["in"][0][1])
    found = loop.source_admittance(line_mid, line_other, ratio)
    if not found.real > 0:
        raise ModelError(f"gate output admittance {found:.4g} S from the code {code} run has no positive conductance")
    return found.real, found.imag / omega[0]


def code_frequencies(terms, values, load, delay, source):
    """Model frequency at every code, from the bank's shunts at that code, one gate delay and its source."""
    count = len(terms["capacitance"])
    return np.array([loop.solve_frequency(line(terms, load, bank_shunts(terms["bank"], values, code, count)),
                                          delay, source=source) for code in range(CODES)])


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])

    say("reading the coil and ladder netlists")
    terms = line_terms(env)
    cap_of, ohm_of = device_values(env, folder, terms["mim"], terms["terminations"])
    terms["capacitance"] = node_capacitance(terms["sections"], terms["mim"], terms["wiring"], terms["joins"],
                                            terms["coil_caps"], cap_of)
    terms["termination"] = np.mean([ohm_of[terms["terminations"][node]] for node in ("P6", "N6")])
    say(f"node capacitance {[round(c * 1e15, 1) for c in terms['capacitance']]} fF, "
        f"termination {terms['termination']:.1f} ohm")
    values = bank_values(env, folder, terms["bank"], terms["ports"], vdd)
    terms["shunts"] = bank_shunts(terms["bank"], values, MID_CODE, len(terms["capacitance"]))
    say(f"trim bank: {len(terms['bank'])} branches, {len(values)} distinct; at code {MID_CODE} "
        + ", ".join(f"{shunt(2 * math.pi * 4e9).imag / (2 * math.pi * 4e9) * 1e15:.1f}"
                    for shunt in terms["shunts"] if shunt is not None) + " fF at 4 GHz")

    # converge at the corner's supply
    say(f"gate at {vdd} V on a trapezoid through the ladder")
    ladder = line(terms, (0.0, 0.0))
    start = {"out": (trapezoid(0.3, EDGE, 4e9), np.zeros(HARMONICS + 1, dtype=complex))}
    start["out"][1][0] = LINE_MEAN
    run = gate_run(env, folder, "gate_0", vdd, 4e9, *far_drive(start, ladder, 4e9))

    # restart from the far end of the gate's own transistor ladder, a closer first guess
    say(f"gate at {vdd} V on the far end of its own ladder")
    run = gate_run(env, folder, "gate_start", vdd, 4e9, *run["far"], source_load=run["gate_load"])
    settled = close_loop(env, folder, "gate", vdd, run, terms, MAX_PASSES, TOLERANCE)

    # settle both supply ends from the settled drive, with TRIM's high level and so the
    # bank's switches at each end; the frequency follows the supply over several passes,
    # so pushing takes where each end's passes lead
    found = {}
    for end in SUPPLY_ENDS:
        run, supply = supply_end_run(env, folder, end, settled)
        tag = f"supply_{supply:.3f}".replace(".", "p")
        end_values = bank_values(env, folder, terms["bank"], terms["ports"], supply, f"branches_{tag}")
        end_terms = dict(terms, shunts=bank_shunts(terms["bank"], end_values, MID_CODE, len(terms["capacitance"])))
        found[supply] = close_loop(env, folder, tag, supply, run, end_terms, MAX_PASSES, END_TOLERANCE)
        say(f"{supply} V: {found[supply]['limit'] / 1e9:.5f} GHz where the passes lead")

    model = settled

    # every code on the gate delay of mid-scale, referred to the gate's output current
    say("gate at code 0 on the settled drive, for its output admittance")
    conductance, farads = gate_source(env, folder, vdd, model, terms, values)
    source = lambda omega: conductance + 1j * omega * farads
    delay = loop.current_delay(model["ladder"], source, model["frequency"], gate_delay(model["run"]))
    codes = code_frequencies(terms, values, model["run"]["load"], delay, source)
    if abs(codes[MID_CODE] / model["frequency"] - 1) > 1e-6:
        raise ModelError(f"code {MID_CODE} solves at {codes[MID_CODE] / 1e9:.6f} GHz, not at the model's "
                         f"{model['frequency'] / 1e9:.6f} GHz")
    step, monotonic = loop.trim_steps(codes)
    # write the table beside the run
    (Path(folder) / "trim_codes.csv").write_text("code,freq_ghz\n" + "".join(
        f"{code},{frequency / 1e9:.6f}\n" for code, frequency in enumerate(codes)))
    say(f"codes 0, {MID_CODE}, {CODES - 1}: " + ", ".join(f"{codes[code] / 1e9:.4f}"
                                                         for code in (0, MID_CODE, CODES - 1)) + " GHz")

    # estimate phase noise from the far end's noise at the switching point
    say("gate noise at its switching point")
    ngspice(folder, "noise", decks.noise(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT, vdd,
                                         -model["drive"][1][0].real))
    spectrum = figures.measure.read_wrdata(Path(folder) / "noise.dat")
    noise_rms = math.sqrt(np.trapezoid(spectrum["onoise_spectrum"] ** 2, spectrum["frequency"]))
    slew = crossing_slew(model["drive"][0], model["frequency"])
    phase_noise = noise.phase_noise_dbc(noise_rms, slew, model["frequency"], OFFSET)

    # run the transistor loop that the model is compared with, at mid-scale and the range ends
    say("transistor loop")
    loop_hz = loop_frequency(env, folder)
    say(f"transistor loop at code 0 and {CODES - 1}")
    low_hz = loop_frequency(env, folder, "loop_code0", 0)
    full_hz = loop_frequency(env, folder, f"loop_code{CODES - 1}", CODES - 1)
    figures_out = report(model, found, vdd) + [
        ("far_noise_uv", noise_rms * 1e6),
        ("far_slew_mv_per_ps", slew * 1e-9),
        ("loop_freq_ghz", loop_hz / 1e9),
        ("pn_1mhz_dbc", phase_noise),
        ("freq_err_pct", loop.error_pct(model["frequency"], loop_hz)),
        ("near_source_ohm", 1 / conductance),
        ("near_source_ff", farads * 1e15),
        ("model_current_delay_ps", delay * 1e12),
        ("model_code0_ghz", codes[0] / 1e9),
        ("model_full_ghz", codes[-1] / 1e9),
        ("trim_step_pct", step),
        ("trim_monotonic", monotonic),
        ("loop_code0_ghz", low_hz / 1e9),
        ("loop_full_ghz", full_hz / 1e9),
        ("freq_err_code0_pct", loop.error_pct(codes[0], low_hz)),
        ("freq_err_full_pct", loop.error_pct(codes[-1], full_hz)),
        ("trim_low_margin_pct", 100 * (low_hz * (1 - MISMATCH_3SIGMA) / TARGET_HZ - 1)),
        ("trim_high_margin_pct", 100 * (1 - full_hz * (1 + MISMATCH_3SIGMA) / TARGET_HZ)),
    ]
    for name, number in figures_out:
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, figures.MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
