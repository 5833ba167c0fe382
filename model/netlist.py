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
    """One winding between two nodes: inductance, sense and series loss."""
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


def read_coils(ports, lines, where="jali_coils"):
    """Six coupled sections from the coil subcircuit, walked from each port to the next."""
    params = {}
    inductors, resistors, couplings = {}, [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if words[0].lower() == ".param":
            for key, number in keywords(words[1:], where).items():
                params[key] = number
        elif kind == "l":
            if len(words) < 4:
                raise ModelError(f"{where}: short inductor line '{line}'")
            inductors[words[0].upper()] = Coil(words[0].upper(), words[1].upper(), words[2].upper(),
                                               value(words[3], params, f"{where} {words[0]}"))
        elif kind == "r":
            if len(words) < 4:
                raise ModelError(f"{where}: short resistor line '{line}'")
            resistors.append((words[1].upper(), words[2].upper(), value(words[3], params, f"{where} {words[0]}")))
        elif kind == "k":
            if len(words) < 4:
                raise ModelError(f"{where}: short coupling line '{line}'")
            couplings.append((words[1].upper(), words[2].upper(), value(words[3], params, f"{where} {words[0]}")))
        else:
            raise ModelError(f"{where}: element '{words[0]}' is not a coil, resistor or coupling")

    p_ports = [port for port in ports if port.startswith("P")]
    n_ports = [port for port in ports if port.startswith("N")]
    if len(p_ports) < 2 or len(p_ports) != len(n_ports):
        raise ModelError(f"{where}: ports {ports} are not P0..Pn and N0..Nn")
    edges = [("L", coil.start, coil.end, coil.name) for coil in inductors.values()]
    edges += [("R", a, b, r) for a, b, r in resistors]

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
        if len(coils) != 1:
            raise ModelError(f"{where}: {len(coils)} coils from {begin} to {finish}")
        return coils[0][0], coils[0][1], resistance

    sections = []
    for index in range(1, len(p_ports)):
        coil_p, sense_p, r_p = walk(p_ports[index - 1], p_ports[index])
        coil_n, sense_n, r_n = walk(n_ports[index - 1], n_ports[index])
        pair = [k for a, b, k in couplings if {a, b} == {coil_p.name, coil_n.name}]
        if len(pair) != 1:
            raise ModelError(f"{where}: section {index} has {len(pair)} couplings between "
                             f"{coil_p.name} and {coil_n.name}")
        if not 0.0 <= abs(pair[0]) < 1.0:
            raise ModelError(f"{where}: coupling {pair[0]} of section {index} is not below 1")
        mutual = pair[0] * math.sqrt(coil_p.inductance * coil_n.inductance)
        # A winding walked against its own node order carries the current the other way,
        # so the differential mode adds flux when the two senses differ.
        sense = -sense_p * sense_n
        sections.append(Section(coil_p.inductance, coil_n.inductance, mutual, sense, r_p, r_n))
    return sections


# ladder capacitors

def read_ladder(ports, lines, where="jali_ladder"):
    """Capacitor sizes and wiring capacitance at each ladder node, and the terminations.

    Returns (mim, wiring, terminations): mim maps node to a list of (w, l) cap_cmim
    sizes, wiring maps node to farads, terminations maps node to (w, l) of an rppd to VCC.
    Capacitance between two line nodes is counted at both, as if to ground; between a
    P node and the N node of the same section it counts twice, as in differential drive.
    """
    line_nodes = [port for port in ports if port[0] in "PN" and port[1:].isdigit()]
    if not line_nodes:
        raise ModelError(f"{where}: no P and N ports in {ports}")
    ground = {"GND", "VCC", "0"}
    mim = {node: [] for node in line_nodes}
    wiring = {node: 0.0 for node in line_nodes}
    terminations = {}
    for line in lines:
        words = line.split()
        name = words[0].upper()
        if name.startswith("X"):
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            nodes = [word.upper() for word in words[1:] if "=" not in word][:-1]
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
    return mim, wiring, terminations
