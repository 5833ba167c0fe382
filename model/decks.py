"""ngspice decks of the model's block runs."""

import math


def head(title, header, netlist, root):
    return (f"* {title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {root}/cells/jali_joins.spice\n"
            f".include {root}/benches/trim_code.spice\n\n")


def bias(vdd, running=False):
    """Supply, enable and the bias block as in the core.

    EN is held high, so the run starts with the tails on and START low. Where that
    operating point fails, EN rises at 0.2 ns as in the loop bench, and START falls
    within 7.1 ns.
    """
    if running:
        enable = (f"* enable held high\nVEN en_drive 0 {vdd}\n"
                  "* 10 Gohm on every node (at most 0.3 nA) lets the operating point converge\n"
                  ".option rshunt=1e10\n")
    else:
        enable = f"* enable at 0.2 ns, 100 ps edge\nVEN en_drive 0 PWL(0 0 0.2n 0 0.3n {vdd})\n"
    return (f"* supply\nVCC vcc 0 {vdd}\n\n" + enable + "REN en_drive en 50\n\n"
            "* reference current from a source on VCC\n"
            "IREF vcc iref 100u\nRIREF vcc iref 1meg\nCIREF vcc iref 1p\n\n"
            "* bias block with the core's joins\n"
            "Xbias iref en nb vc ns start vcc 0 jali_bias\n"
            "Xbiasjoins nb vc ns start 0 jali_bias_joins\n\n")


def far_loads(buffer=True):
    """Far end of the gate's ladder loaded as in the loop."""
    text = ("* gate's ladder and coils\n"
            "Xladder p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 vcc 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 jali_ladder\n"
            "Xcoils p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 jali_coils\n"
            "Xjoins p0 n0 p6 n6 0 jali_line_joins\n\n"
            "* far end: next inverter on its own ladder, buffer and driver\n"
            "Xnext p6 n6 q0 m0 nb vc ns start vcc 0 jali_inv\n"
            "Xladdernext q0 q1 q2 q3 q4 q5 q6 m0 m1 m2 m3 m4 m5 m6 vcc 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 jali_ladder\n"
            "Xcoilsnext q0 q1 q2 q3 q4 q5 q6 m0 m1 m2 m3 m4 m5 m6 jali_coils\n"
            "Xjoinsnext q0 m0 q6 m6 0 jali_line_joins\n")
    if not buffer:
        return text + "\n"
    return (text + "* buffer fed through 1 ohm, so its input current is known\n"
            "RBUFP p6 bufinp 1\nRBUFN n6 bufinn 1\n"
            "Xbuf bufinp bufinn bufp bufn nb vc vcc 0 jali_buf\n"
            "Xbufjoins bufp bufn 0 jali_buffer_joins\n"
            "Xdriver bufp bufn outp outn nb vc vcc 0 jali_driver\n"
            "RLOADP vcc outp 50\nRLOADN vcc outn 50\n"
            "CPADP outp 0 150f\nCPADN outn 0 150f\n"
            "CwOUTP outp 0 15f\nCwOUTN outn 0 15f\n"
            "Xoutjoins outp outn 0 jali_output_joins\n\n")


def harmonic_source(name, node, coefficients, frequency, resistance):
    """Sum of harmonics below VCC, faded in over the first nanosecond, through a resistor.

    The inputs then start at VCC, as the far end does at EN low, and the operating
    point converges as in the loop bench. It failed at fast_hot with the mean level
    applied at once or with 1 ohm in series.
    """
    terms = [f"{abs(value):.6g}*cos({2 * math.pi * order * frequency:.9g}*time+{math.atan2(value.imag, value.real):.6g})"
             for order, value in enumerate(coefficients) if order > 0]
    return (f"B{name} {node}src vcc V=min(time/1n,1)*({coefficients[0].real:.6g}\n"
            + "".join(f"+ +{term}\n" for term in terms)
            + "+ )\n"
            + f"R{name} {node}src {node} {resistance:g}\n")


def gate(header, netlist, root, vdd, frequency, drive_p, drive_n, t_stop, t_from, data, resistance,
         running=False, params=None):
    """The loop's gate with its real bias and loads, its inputs driven by harmonic sums.

    The gate's own ladder ends in a second inverter on a ladder of its own and in the
    buffer and driver, as the far end does in the loop. The drive's current gives the
    gate's input admittance, and the buffer's current through 1 ohm its own. params
    sets file parameters before the run, such as trim_code, or vdd for TRIM's level.
    """
    settings = "".join(f"alterparam {name}={number:g}\n" for name, number in (params or {}).items())
    settings += "reset\n" if settings else ""
    nodes = "v(vcc) v(inp) v(inn) v(inpsrc) v(innsrc) v(p0) v(n0) v(p6) v(n6) v(bufinp) v(bufinn)"
    return (head("jali-loop model gate run", header, netlist, root) + bias(vdd, running)
            + "* far-end waveform from the model\n"
            + harmonic_source("INP", "inp", drive_p, frequency, resistance)
            + harmonic_source("INN", "inn", drive_n, frequency, resistance) + "\n"
            + "* gate\nXinv inp inn p0 n0 nb vc ns start vcc 0 jali_inv\n\n"
            + far_loads()
            + f".save {nodes}\n\n"
            + ".control\n" + settings + "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption klu\n"
            + f"tran 0.5p {t_stop:.4g} {t_from:.4g} 2p\n"
            + f"wrdata {data} {nodes}\n"
            + ".endc\n.end\n")


def devices(header, netlist, root, caps, resistors):
    """Kit capacitors and resistors of the ladder's sizes, at 1 GHz."""
    lines = [head("jali-loop model device values", header, netlist, root)]
    for index, (width, length) in enumerate(caps):
        lines.append(f"VC{index} c{index} 0 DC 0 AC 1\n"
                     f"XC{index} c{index} 0 cap_cmim w={width:.6g} l={length:.6g}\n")
    for index, (width, length) in enumerate(resistors):
        lines.append(f"VR{index} r{index} 0 DC 0.2 AC 1\n"
                     f"XR{index} r{index} 0 0 rppd w={width:.6g} l={length:.6g}\n")
    lines.append(".control\nset num_threads=1\nac lin 1 1g 1g\n")
    for index in range(len(caps)):
        lines.append(f"let c{index} = abs(imag(i(vc{index}))) / (2 * pi * 1e9)\n"
                     f"echo \"cap {index} = $&c{index}\"\n")
    for index in range(len(resistors)):
        lines.append(f"let r{index} = 1 / abs(real(i(vr{index})))\n"
                     f"echo \"res {index} = $&r{index}\"\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def branches(header, netlist, root, bank, vdd, line_level, data, points=10, f_low=1e7, f_high=1e11):
    """AC runs of trim branches with the switch on and off, from their own device lines.

    Each branch hangs from a source at the line's mean level with its gate at VDD or
    GND, as TRIM drives it; the source's current gives the branch's admittance.
    """
    lines = [head("jali-loop model trim branches", header, netlist, root)]
    names = []
    for index, branch in enumerate(bank):
        for state, gate in (("on", vdd), ("off", 0.0)):
            tag = f"{index}{state}"
            lines.append(f"* branch {index}, {branch.node} bit {branch.bit}, switch {state}\n"
                         f"VL{tag} l{tag} 0 DC {line_level:.6g} AC 1\n"
                         f"VG{tag} g{tag} 0 DC {gate:.6g}\n"
                         + "".join(f"{text}\n" for text in branch.devices(f"B{tag}_", f"l{tag}", f"b{tag}",
                                                                         f"g{tag}")))
            names.append(tag)
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                 f"ac dec {points} {f_low:.6g} {f_high:.6g}\n")
    for tag in names:
        lines.append(f"let y{tag}_re = real(-i(vl{tag}))\nlet y{tag}_im = imag(-i(vl{tag}))\n")
    lines.append(f"wrdata {data}\n" + "".join(f"+ y{tag}_re y{tag}_im\n" for tag in names)
                 + ".endc\n.end\n")
    return "".join(lines)


def noise(header, netlist, root, vdd, level):
    """Noise at the far end with the gate held at its switching point.

    The buffers and drivers are left out, because with them the operating point with the
    tails on does not converge at fast_hot.
    """
    return (head("jali-loop model gate noise", header, netlist, root) + bias(vdd, running=True)
            + "* gate inputs balanced at the far end's mean level\n"
            f"VINP vcc inpsource DC {level:.6g} AC 0.5\n"
            f"VINN vcc innsource DC {level:.6g} AC 0.5 180\n"
            "RINP inpsource inp 1\nRINN innsource inn 1\n\n"
            "* gate\nXinv inp inn p0 n0 nb vc ns start vcc 0 jali_inv\n\n"
            + far_loads(buffer=False)
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            "op\n"
            "noise v(p6, n6) VINP dec 20 1e6 1e11\n"
            "setplot noise1\n"
            "wrdata noise.dat onoise_spectrum\n"
            ".endc\n.end\n")
