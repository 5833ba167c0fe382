"""Netlist terms for the loop model."""

import math
import re
from dataclasses import dataclass


class ModelError(Exception):
    """A netlist, run or term that the model cannot use."""


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
TOKEN = re.compile(r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?(?![\w.]))"
                   r"|(?P<name>[a-z_]\w*)|(?P<op>[-+*/()])")
ASSIGNMENT = re.compile(r"\s*([a-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}'=]+)")
GROUND = {"0", "GND"}


def number(text, where=""):
    """Read one SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ModelError(f"{where}: '{text}' is not a number")
    found = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(found):
        raise ModelError(f"{where}: '{text}' is not finite")
    return found


def expression(text, params=None, where=""):
    """Evaluate numbers, parameter names, + - * / and parentheses; nothing else."""
    source, tokens, position = text.lower(), [], 0
    while position < len(source):
        if source[position].isspace():
            position += 1
            continue
        match = TOKEN.match(source, position)
        if not match:
            raise ModelError(f"{where}: cannot read '{text}' from '{text[position:]}'")
        tokens.append((match.lastgroup, match.group()))
        position = match.end()
    tokens.append(("end", ""))
    index = 0

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def atom():
        kind, word = take()
        if kind == "number":
            return number(word, where)
        if kind == "name":
            if tokens[index][1] == "(":
                raise ModelError(f"{where}: function {word} in '{text}' is not read")
            if params is None or word not in params:
                raise ModelError(f"{where}: parameter {word} has no value")
            if isinstance(params[word], ModelError):
                raise ModelError(f"{where}: parameter {word}: {params[word]}")
            return params[word]
        if word == "(":
            inner = sum_of()
            if take()[1] != ")":
                raise ModelError(f"{where}: unbalanced parentheses in '{text}'")
            return inner
        if word in "+-" and kind == "op":
            return -atom() if word == "-" else atom()
        raise ModelError(f"{where}: '{word or 'end'}' out of place in '{text}'")

    def product():
        result = atom()
        while tokens[index][1] in ("*", "/"):
            operator, right = take()[1], atom()
            if operator == "/" and right == 0:
                raise ModelError(f"{where}: division by zero in '{text}'")
            result = result * right if operator == "*" else result / right
        return result

    def sum_of():
        result = product()
        while tokens[index][1] in ("+", "-"):
            operator, right = take()[1], product()
            result = result + right if operator == "+" else result - right
        return result

    result = sum_of()
    if tokens[index][0] != "end":
        raise ModelError(f"{where}: '{tokens[index][1]}' out of place in '{text}'")
    if not math.isfinite(result):
        raise ModelError(f"{where}: '{text}' is not finite")
    return float(result)


def value(text, params=None, where=""):
    """Read a SPICE number with its scale suffix, or a {expression} of numbers and params."""
    token = text.strip()
    if token.startswith("{") and token.endswith("}"):
        return expression(token[1:-1], params, where)
    return number(token, where)


def split_words(line):
    """Split a line at blanks outside braces and quotes."""
    words, current, depth, quoted = [], "", 0, False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif char in "{}" and not quoted:
            depth += 1 if char == "{" else -1
            if depth < 0:
                break
        if char.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if depth or quoted:
        raise ModelError(f"unbalanced braces or quotes in '{line}'")
    if current:
        words.append(current)
    return words


def read_params(text, params, where="", defer=False):
    """Add the name=value pairs of one .param line to params, in order.

    A value is a number, or an expression bare, in braces or in quotes. With defer, a
    value that cannot be read is kept as its error, raised only where the name is used,
    and the rest of a line that cannot be read is passed over.
    """
    position = 0
    while text[position:].strip():
        match = ASSIGNMENT.match(text.lower(), position)
        if not match:
            if defer:
                break
            raise ModelError(f"{where}: cannot read '.param {text.strip()}'")
        name, body = match.group(1), match.group(2)
        if body[0] + body[-1] in ("{}", "''"):
            body = body[1:-1]
        try:
            params[name] = expression(body, params, where)
        except ModelError as error:
            if not defer:
                raise
            params[name] = error
        position = match.end()
    return params


def logical_lines(text):
    """Join '+' continuations and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ModelError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map each subcircuit name (upper case) to (ports, element lines)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ModelError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].upper()
            ports = [word.upper() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def read_subcircuit(path, name):
    """Ports and element lines of one subcircuit in a file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    found = subcircuits(text)
    if name.upper() not in found:
        raise ModelError(f"{path}: no subcircuit {name}")
    return found[name.upper()]


def included_files(header_path):
    """Files that a signoff header includes with .include."""
    try:
        with open(header_path) as handle:
            lines = logical_lines(handle.read())
    except OSError as error:
        raise ModelError(f"cannot read {header_path}: {error}") from error
    return [line.split(None, 1)[1].strip().strip("'\"") for line in lines
            if line.lower().startswith(".include")]


def find_subcircuit(paths, name):
    """Path of the first file among paths that defines a subcircuit."""
    for path in paths:
        try:
            with open(path) as handle:
                if name.upper() in subcircuits(handle.read()):
                    return path
        except OSError:
            continue
    raise ModelError(f"no subcircuit {name} in {paths}")


def file_params(paths):
    """Parameters of the .param lines outside any subcircuit, file by file; later wins."""
    params = {}
    for path in paths:
        try:
            with open(path) as handle:
                lines = logical_lines(handle.read())
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error}") from error
        inside = False
        for line in lines:
            keyword = line.split()[0].lower()
            if keyword == ".subckt":
                inside = True
            elif keyword == ".ends":
                inside = False
            elif keyword == ".param" and not inside:
                read_params(line[len(keyword):], params, str(path), defer=True)
    return params


def keywords(words, where, params=None):
    """Read name=value words into a dict of numbers."""
    found = {}
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            found[key.lower()] = value(text, params, where)
    return found


# coils

@dataclass
class Coil:
    """One inductor between two nodes."""
    name: str
    start: str
    end: str
    inductance: float


@dataclass
class Section:
    """One ladder section as the P and N windings and their coupling."""
    l_p: float
    l_n: float
    mutual: float
    sense: int
    r_p: float
    r_n: float

    def series_impedance(self, omega, mode="differential"):
        """Series impedance per side; sense +1 means differential currents add flux."""
        sign = 1.0 if mode == "differential" else -1.0
        inductance = 0.5 * (self.l_p + self.l_n) + sign * self.sense * self.mutual
        return 0.5 * (self.r_p + self.r_n) + 1j * omega * inductance


def read_coils(ports, lines, params=None, where="jali_coils"):
    """Coupled sections and port capacitance of the coil subcircuit.

    Each winding is walked from one port to the next through its inductors and resistors
    in series. params holds the global parameters, which the subcircuit's own .param
    lines override. Returns (sections, port_capacitance): port_capacitance maps each
    port to the sum of its capacitors to ground.
    """
    params = dict(params or {})
    elements = [split_words(line) for line in lines]
    for line, words in zip(lines, elements):
        if words[0].lower() == ".param":
            read_params(line.split(None, 1)[1] if len(words) > 1 else "", params, where)

    inductors, edges, couplings = {}, [], []
    port_capacitance = {port: 0.0 for port in ports}
    names = set()
    for line, words in zip(lines, elements):
        name = words[0].upper()
        if name == ".PARAM":
            continue
        if len(words) < 4:
            raise ModelError(f"{where}: short element line '{line}'")
        if name in names:
            raise ModelError(f"{where}: element {name} appears twice")
        names.add(name)
        a, b = words[1].upper(), words[2].upper()
        amount = value(words[3], params, f"{where} {name}")
        if name[0] in "LR" and {a, b} & GROUND:
            raise ModelError(f"{where} {name}: {a} to {b} is not in series with a winding")
        if name[0] == "L":
            inductors[name] = Coil(name, a, b, amount)
            edges.append(("L", a, b, name))
        elif name[0] == "R":
            edges.append(("R", a, b, amount))
        elif name[0] == "K":
            couplings.append((name, a, b, amount))
        elif name[0] == "C":
            port = ({a, b} - GROUND).pop() if len({a, b} - GROUND) == 1 else None
            if port not in port_capacitance:
                raise ModelError(f"{where} {name}: capacitor from {a} to {b} is not from a port to ground")
            port_capacitance[port] += amount
        else:
            raise ModelError(f"{where}: element '{words[0]}' is not a coil, resistor, coupling "
                             f"or port capacitor")

    p_ports = [port for port in ports if port.startswith("P")]
    n_ports = [port for port in ports if port.startswith("N")]
    if len(p_ports) < 2 or len(p_ports) != len(n_ports):
        raise ModelError(f"{where}: ports {ports} are not P0..Pn and N0..Nn")

    # walk each winding from one port to the next through inner nodes only
    def walk(begin, finish):
        paths = [(begin, [])]
        found = []
        while paths:
            node, taken = paths.pop()
            for index, edge in enumerate(edges):
                if index in taken or node not in (edge[1], edge[2]):
                    continue
                following = edge[2] if node == edge[1] else edge[1]
                if following == finish:
                    found.append(taken + [index])
                elif following not in ports:
                    paths.append((following, taken + [index]))
        if len(found) != 1:
            raise ModelError(f"{where}: {len(found)} series paths from {begin} to {finish}")
        coils, resistance, node = [], 0.0, begin
        for index in found[0]:
            kind, a, b, item = edges[index]
            if kind == "L":
                coils.append((inductors[item], +1 if node == a else -1))
            else:
                resistance += item
            node = b if node == a else a
        if not coils:
            raise ModelError(f"{where}: no coil from {begin} to {finish}")
        return coils, resistance, found[0]

    windings, used, place = [], set(), {}
    for index in range(1, len(p_ports)):
        winding = {}
        for side, side_ports in (("P", p_ports), ("N", n_ports)):
            coils, resistance, taken = walk(side_ports[index - 1], side_ports[index])
            winding[side] = (coils, resistance)
            used.update(taken)
            for coil, sense in coils:
                place[coil.name] = (index, side, sense)
        windings.append(winding)
    for position, edge in enumerate(edges):
        if position not in used:
            label = edge[3] if edge[0] == "L" else f"resistor {edge[1]} to {edge[2]}"
            raise ModelError(f"{where}: {label} lies on no winding from one port to the next")

    # sum each coupling between the P and N windings of one section, signed by the walk
    mutuals = {index: [] for index in range(1, len(p_ports))}
    pairs = set()
    for name, a, b, k in couplings:
        if a not in place or b not in place:
            raise ModelError(f"{where} {name}: couples {a} and {b}, not both inductors on a winding")
        (section_a, side_a, sense_a), (section_b, side_b, sense_b) = place[a], place[b]
        if section_a != section_b or side_a == side_b:
            raise ModelError(f"{where} {name}: {a} and {b} are not on the P and N windings of one section")
        if frozenset((a, b)) in pairs:
            raise ModelError(f"{where} {name}: {a} and {b} are coupled twice")
        pairs.add(frozenset((a, b)))
        if not 0.0 <= abs(k) < 1.0:
            raise ModelError(f"{where} {name}: coupling {k} is not below 1")
        # A coil walked against its own node order carries the current the other way,
        # so the differential mode adds flux when the two senses differ.
        mutuals[section_a].append(-sense_a * sense_b * k
                                  * math.sqrt(inductors[a].inductance * inductors[b].inductance))

    sections = []
    for index, winding in enumerate(windings, start=1):
        (coils_p, r_p), (coils_n, r_n) = winding["P"], winding["N"]
        l_p = sum(coil.inductance for coil, _ in coils_p)
        l_n = sum(coil.inductance for coil, _ in coils_n)
        if not mutuals[index]:
            raise ModelError(f"{where}: section {index} has 0 couplings between its P and N windings")
        mutual = sum(mutuals[index])
        if abs(mutual) >= 0.5 * (l_p + l_n):
            raise ModelError(f"{where}: section {index} couples {mutual:.4g} H against "
                             f"{0.5 * (l_p + l_n):.4g} H a side")
        sections.append(Section(l_p, l_n, abs(mutual), 1 if mutual >= 0 else -1, r_p, r_n))
    return sections, port_capacitance


# ladder capacitors

GROUNDS = {"GND", "VCC", "0"}
SWITCH_GROUND = {"GND", "0"}


@dataclass
class Branch:
    """One trim branch: MIM from a line node to its bottom plate, switched to ground by a bit.

    lines holds every device line on the plate as the netlist writes it: the MIMs, the
    switches and any wiring capacitance.
    """
    node: str
    bit: int
    plate: str
    lines: list

    def devices(self, prefix, line, plate, gate, ground="0"):
        """Device lines renamed for a bench: the line node, plate and gate on given nets.

        Wiring capacitance from the plate to a net outside the branch is taken to ground.
        """
        rename = {self.node: line, self.plate: plate, f"TRIM{self.bit}": gate}
        found = []
        for text in self.lines:
            words = text.split()
            name = words[0]
            if name[0].upper() == "X":
                nets = [index for index, word in enumerate(words[1:], start=1) if "=" not in word][:-1]
            else:
                nets = [1, 2]
            for index in nets:
                words[index] = rename.get(words[index].upper(), ground)
            words[0] = f"{name[0]}{prefix}{name[1:]}"
            found.append(" ".join(words))
        return found

    def key(self):
        """Device lines by role, without names or order, so equal branches compare equal."""
        return tuple(sorted(" ".join(line.split()[1:]).upper()
                            for line in self.devices("", "LINE", "PLATE", "GATE")))


def device_nets(words):
    """Model and nets of an X line."""
    positional = [word for word in words[1:] if "=" not in word]
    return positional[-1].lower(), [word.upper() for word in positional[:-1]]


def read_bank(ports, lines, line_nodes, where="jali_ladder"):
    """Trim branches found by structure, and the lines that belong to none.

    A branch is a cap_cmim from a line node to a net that is neither ground nor a line
    node, with an nmos from that net to ground gated by a TRIM port.
    """
    trims = {port: int(port[4:]) for port in ports if re.fullmatch(r"TRIM\d+", port)}
    plates = {}
    for line in lines:
        words = line.split()
        if words[0].upper().startswith("X"):
            model, nodes = device_nets(words)
            ends = set(nodes[:2])
            if model == "cap_cmim" and len(ends) == 2 and len(ends & set(line_nodes)) == 1:
                node, plate = sorted(ends, key=lambda net: net not in line_nodes)
                if plate in GROUNDS:
                    continue
                if plates.setdefault(plate, node) != node:
                    raise ModelError(f"{where}: plate {plate} hangs from {plates[plate]} and {node}")

    owned, rest = {plate: [] for plate in plates}, []
    for line in lines:
        words = line.split()
        kind = words[0].upper()[0]
        nets = device_nets(words)[1] if kind == "X" else [word.upper() for word in words[1:3]]
        touched = sorted(set(nets) & set(plates))
        if len(touched) > 1 and kind != "C":
            raise ModelError(f"{where} {words[0]}: joins the plates {touched}")
        # wiring between two plates counts at each, taken to ground from either
        for plate in touched:
            owned[plate].append(line)
        if not touched:
            rest.append(line)

    bank = []
    for plate, node in plates.items():
        bits, switches = set(), 0
        for line in owned[plate]:
            words = line.split()
            name = words[0].upper()
            if name[0] == "C":
                continue
            model, nets = device_nets(words) if name[0] == "X" else ("", [])
            if model == "cap_cmim" and set(nets[:2]) == {node, plate}:
                continue
            if "nmos" in model and len(nets) == 4:
                drain, gate, source, bulk = nets
                if ({drain, source} - {plate}) <= SWITCH_GROUND and plate in (drain, source) \
                        and drain != source and gate in trims and bulk in SWITCH_GROUND:
                    bits.add(trims[gate])
                    switches += 1
                    continue
            raise ModelError(f"{where} {name}: '{line}' on the plate {plate} of {node} is no part of "
                             f"a trim branch")
        if not switches:
            raise ModelError(f"{where}: cap_cmim from {node} to {plate} has no switch to ground on a TRIM port")
        if len(bits) != 1:
            raise ModelError(f"{where}: plate {plate} of {node} is switched by bits {sorted(bits)}")
        bank.append(Branch(node, bits.pop(), plate, owned[plate]))
    return bank, rest


def read_ladder(ports, lines, where="jali_ladder"):
    """Capacitor sizes and wiring capacitance at each ladder node, the terminations and the bank.

    Returns (mim, wiring, terminations, bank): mim maps node to a list of (w, l) cap_cmim
    sizes, wiring maps node to farads, terminations maps node to (w, l) of an rppd to VCC,
    and bank lists the trim branches (read_bank).
    Capacitance between two line nodes is counted at both, as if to ground; between a
    P node and the N node of the same section it counts twice, as in differential drive.
    """
    line_nodes = [port for port in ports if port[0] in "PN" and port[1:].isdigit()]
    if not line_nodes:
        raise ModelError(f"{where}: no P and N ports in {ports}")
    bank, lines = read_bank(ports, lines, line_nodes, where)
    ground = GROUNDS
    mim = {node: [] for node in line_nodes}
    wiring = {node: 0.0 for node in line_nodes}
    terminations = {}
    for line in lines:
        words = line.split()
        name = words[0].upper()
        if name.startswith("X"):
            model, nodes = device_nets(words)
            sizes = keywords(words[1:], f"{where} {name}")
            if model == "cap_cmim":
                if "w" not in sizes or "l" not in sizes:
                    raise ModelError(f"{where} {name}: cap_cmim without w and l")
                plus, minus = nodes[0], nodes[1]
                if plus in mim and minus in ground:
                    mim[plus].append((sizes["w"], sizes["l"]))
                elif minus in mim and plus in ground:
                    mim[minus].append((sizes["w"], sizes["l"]))
                elif plus in ground and minus in ground:
                    continue
                else:
                    raise ModelError(f"{where} {name}: cap_cmim between {plus} and {minus}")
            elif model == "rppd":
                ends = set(nodes[:2])
                node = (ends - {"VCC"}).pop() if "VCC" in ends and len(ends) == 2 else None
                if node not in mim:
                    raise ModelError(f"{where} {name}: rppd between {nodes[:2]} is not a termination")
                terminations[node] = (sizes.get("w"), sizes.get("l"))
            elif "nmos" in model and all(net in ground or net.startswith("TRIM") for net in nodes):
                continue
            else:
                raise ModelError(f"{where} {name}: device {model} has no place in the ladder")
        elif name.startswith("C"):
            if len(words) < 4:
                raise ModelError(f"{where}: short capacitor line '{line}'")
            a, b = words[1].upper(), words[2].upper()
            farads = value(words[3], None, f"{where} {name}")
            for node, other in ((a, b), (b, a)):
                if node in wiring:
                    same_section = other in wiring and other[0] != node[0] and other[1:] == node[1:]
                    wiring[node] += farads * (2.0 if same_section else 1.0)
        elif name.startswith("R"):
            if {words[1].upper(), words[2].upper()} & set(wiring):
                raise ModelError(f"{where} {name}: resistor on a line node")
        else:
            raise ModelError(f"{where}: element '{words[0]}' has no place in the ladder")
    return mim, wiring, terminations, bank
