# jali_bias layout

import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

SCHEMATIC = os.path.join(kit.ROOT, "cells", "jali_bias.spice")
SUBCKT = "jali_bias"

# sections bottom up, each an NMOS and a PMOS row of groups as the circuit reads
# ("unit", source, cascode) is the NB replica drawn as a tail unit, and ("joined", ...) shares one gate bar.
SECTIONS = [
    {
        "nmos": [
            ["XRfilter"],
            ["XMreference", "XMmirror", "XMfilter_dummy", "XMref_switch"],
            [("unit", "XMdiode_source", "XMdiode_cascode")],
            ["XRcascode"],
            ["XMcascode_diode"],
            ["XMoff_nb", "XMoff_vc", "XMoff_foot"],
            ["XMkick_gate_reset", "XMkick_gate_share", "XMkick_gate_dummy", "XMkick_nb_share_n"],
        ],
        "pmos": [
            ["XMpmos_release", ("joined", "XMpmos_nb", "XMpmos_diode", "XMpmos_vc")],
            ["XMkick_nb_reset", "XMkick_nb_share_p", "XMkick_vc_reset", "XMkick_vc_share"],
        ],
    },
    {
        "nmos": [
            ["XMenable_low_n", "XMenable_n", "XMrecharge_n"],
            ["XRwindow"],
            ["XMwindow_reset", "XMlate_low_n", "XMwindow_low_n1", "XMwindow_low_n2", "XMwindow_n"],
            ["XMdelay_reset", "XMdelay_low_n", "XMdelayed_n"],
            ["XMstart_n1", "XMstart_n2"],
            ["XMhold_low_n1", "XMhold_low_n2"],
            ["XRhold"],
            ["XMhold_diode", "XMoff_ns"],
        ],
        "pmos": [
            ["XMenable_low_p", "XMenable_p", "XMrecharge_p"],
            ["XMlate_low_p", "XMwindow_low_p1", "XMwindow_low_p2", "XMwindow_p"],
            ["XMdelay_source", "XMdelay_low_p", "XMdelayed_p"],
            ["XMstart_p1", "XMstart_p2"],
            ["XMhold_low_p1", "XMhold_low_p2"],
            ["XMhold_switch"],
        ],
    },
]

# capacitor columns bottom up, outer one at the left edge
OUTER = ["XCfilter", "XCkick_nb"]
INNER = ["XCkick_vc", "XCwindow", "XCdelay", "XCkick_gate"]

# tracks bottom up in each channel, in groups a guard space apart
# The window pair drives the large share switches and the START delay node is a small capacitor,
# so those tracks keep a guard space to stay light. The kick gate node swings against the other kick
# nodes, and the mirror gate carries supply ripple, so each is kept apart too.
TRACKS = [
    [["IREF"],
     ["filtered", "ref_drain", "pmos_gate"],
     ["VC", "vc_foot", "NB", "kick_nb", "kick_vc"],
     ["kick_gate"],
     ["window"],
     ["enable", "recharge", "enable_low"],
     ["window_low"]],
    [["EN", "enable"],
     ["window"],
     ["recharge", "enable_low"],
     ["window_low"],
     ["late_low", "window_stack", "delayed", "delay_low", "start_stack", "START", "hold_stack", "hold_low"],
     ["delay_cap"],
     ["pmos_gate", "window_cap", "hold_drain", "NS"]],
]

LEFT_PORTS = ["IREF", "EN"]
RIGHT_PORTS = ["NB", "VC", "NS", "START"]
WIDE = {"NB": 1.0, "VC": 1.0}   # settled by kick charge, so kept wide

RAIL = 3.0
TIE = 1.0
STRAP = 2.0            # VCC strap between the P rows, GND strap over the top N row
SUPPLY_GAP = 1.1       # supply-side active edge to its rail or strap
RAIL_GAP = 1.0         # GND strap to the VCC rail
CHANNEL_GAP = 0.8      # row to its nearest track
TRACK = 0.3
TRACK_SPACE = 0.3
GUARD = 1.0            # between track groups
STUB = 0.3             # one via landing
STACK_LANDING = 0.5    # Metal2 and Metal3 in a stack, for their minimum area
LANDING_DEPTH = 0.35   # strip via into the active from its channel end
GATE_OFFSET = 0.7      # gate contact beside the last strip
ITEM_GAP = 0.8
GROUP_GAP = 2.0
RESISTOR_MARGIN = 1.0
RESISTOR_JOG = 0.45    # far-end stub beside the resistor body
UNIT_GAP = 0.74        # active to active in the replica array, as in the tail arrays
ROW_GAP = 1.2          # replica source to its cascode
SPINE = 2.0            # supply spines
SPINE_GAP = 1.0
SIGNAL_SPINE = 0.4
SIGNAL_PITCH = 1.2
EDGE = 1.0

# gate bar, contact and pad about a finger end, as the kit's contact rules want
BAR = (-0.08, 0.44)
CONTACT = (0.20, 0.36)
JOIN = (0.45, 0.65)    # replica cascode source join below its active

CAP_GAP = 2.0          # between capacitors in a column
CAP_MARGIN = 1.2       # keeps a gutter pad's TopMetal1 1.64 um off the top plate
PAD = 2.0              # TopMetal2 straps and pads, its minimum width
PAD_GAP = 2.0
VERTICAL_PITCH = 1.0   # Metal4 risers from the gutter pads to the tracks


# read the schematic

def um(text, name):
    match = re.fullmatch(r"([\d.]+)u", text)
    if not match:
        sys.exit(f"error: {name}: size {text} is not in um")
    return float(match.group(1))


def read_schematic():
    """Every instance of the subcircuit: kind, nodes and sizes."""
    with open(SCHEMATIC) as handle:
        lines = re.sub(r"\n\+", " ", handle.read()).splitlines()
    devices, ports, inside = {}, None, False
    for line in lines:
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == SUBCKT:
            inside, ports = True, words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        name = words[0]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop() if nodes else ""
        kinds = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
        if not name.upper().startswith("X") or model not in kinds:
            sys.exit(f"error: {name} ({model}) in {SUBCKT} is not a device this layout draws")
        device = {"kind": kinds[model], "nodes": nodes, "w": um(params.get("w", ""), name),
                  "l": um(params.get("l", ""), name), "ng": int(params.get("ng", "1"))}
        device["size"] = {"w": params["w"], "l": params["l"]}
        if device["kind"] in ("nmos", "pmos"):
            device["size"]["ng"] = str(device["ng"])
        devices[name] = device
    if ports is None:
        sys.exit(f"error: no .subckt {SUBCKT} in {SCHEMATIC}")
    return ports, devices


def planned():
    names = []
    for section in SECTIONS:
        for row in section.values():
            for group in row:
                for item in group:
                    names.extend(item[1:] if isinstance(item, tuple) else [item])
    return names + OUTER + INNER


ports, devices = read_schematic()
names = planned()
missing = [name for name in names if name not in devices]
extra = [name for name in devices if name not in names]
if missing:
    sys.exit(f"error: the layout draws {', '.join(missing)}, which {SUBCKT} no longer has")
if extra:
    sys.exit(f"error: {SUBCKT} has {', '.join(extra)}, which the layout does not place")
if len(set(names)) != len(names):
    sys.exit("error: an instance is placed twice")
for name, device in devices.items():
    bulk = {"nmos": "GND", "pmos": "VCC", "rppd": "GND"}.get(device["kind"])
    if bulk and device["nodes"][-1] != bulk:
        sys.exit(f"error: {name} needs its bulk on {bulk}")
print(f"read {len(devices)} devices from {os.path.relpath(SCHEMATIC, kit.ROOT)}")


# devices in a row

def master(name):
    device = devices[name]
    pcell = {"nmos": "nmosHV", "pmos": "pmosHV", "rppd": "rppd", "cmim": "cmim"}[device["kind"]]
    return kit.device(pcell, **device["size"])


def box_of(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


class Row:
    """One device row drawn about its supply-side edge at y = 0, facing its channel."""

    def __init__(self, name, direction, supply, metal):
        self.cell = gdstk.Cell(name)
        self.direction = direction
        self.supply = supply
        self.metal = metal
        self.terminals = []
        self.oxide = []
        self.wells = []
        self.x = 0.0

    def landing(self, net, x, y):
        half = STACK_LANDING / 2 if self.metal != "Metal2" else STUB / 2
        kit.via(self.cell, "Metal1", self.metal, x - STUB / 2, y - half, x + STUB / 2, y + half)
        self.terminals.append((net, x, y))

    def to_supply(self, box):
        edge = -self.direction * (SUPPLY_GAP + 0.1)
        kit.rect(self.cell, "Metal1", box[0], box[1] if self.direction < 0 else edge, box[2],
                 box[3] if self.direction > 0 else edge)

    def gate(self, fingers, net, x_pad):
        """Draw a gate bar across the fingers out to a contact beside them."""
        d = self.direction
        end = max(f[3] for f in fingers) if d > 0 else min(f[1] for f in fingers)
        kit.rect(self.cell, "GatPoly", min(f[0] for f in fingers), end + d * BAR[0], x_pad + 0.22, end + d * BAR[1])
        y = end + d * (CONTACT[0] + CONTACT[1]) / 2
        kit.rect(self.cell, "Cont", x_pad - 0.08, y - 0.08, x_pad + 0.08, y + 0.08)
        self.landing(net, x_pad, y)

    def mos(self, names):
        """Place MOS side by side, channel ends in line; one gate bar if there are several."""
        d = self.direction
        reach = max(devices[name]["w"] / devices[name]["ng"] for name in names)
        fingers = []
        for name in names:
            device = devices[name]
            drain, gate, source, _ = device["nodes"]
            height = device["w"] / device["ng"]
            placed = kit.place(self.cell, master(name), self.x, reach - height if d > 0 else -reach)
            for index, strip in enumerate(kit.shapes(placed, "Metal1")):
                net = source if index % 2 == 0 else drain
                if net == self.supply:
                    self.to_supply(strip)
                elif net in ("VCC", "GND"):
                    sys.exit(f"error: {name} has a strip on {net} in a row fed from {self.supply}")
                else:
                    end = strip[3] if d > 0 else strip[1]
                    self.landing(net, (strip[0] + strip[2]) / 2, end - d * LANDING_DEPTH)
            fingers += kit.shapes(placed, "GatPoly")
            self.oxide.append(kit.shapes(placed, "ThickGateOx")[0])
            self.wells += kit.shapes(placed, "NWell")
            last = strip
            self.x = box_of(kit.shapes(placed, "Activ"))[2]
            if len(names) > 1 and name != names[-1]:
                self.x += ITEM_GAP
        gates = {devices[name]["nodes"][1] for name in names}
        if len(gates) != 1:
            sys.exit(f"error: {', '.join(names)} share a gate bar but not a gate net")
        x_pad = (last[0] + last[2]) / 2 + GATE_OFFSET
        self.gate(fingers, gates.pop(), x_pad)
        self.x = x_pad + STUB / 2 + ITEM_GAP

    def resistor(self, name):
        """Stand a resistor in the row; its far end runs to the channel beside the body."""
        if self.metal != "Metal2":
            sys.exit(f"error: {name} must stand in an NMOS row")
        d = self.direction
        device = devices[name]
        x0 = self.x + RESISTOR_MARGIN + 0.18
        placed = kit.place(self.cell, master(name), x0, 0 if d > 0 else -device["l"])
        bottom, top = kit.shapes(placed, "Metal1")
        near, far = (top, bottom) if d > 0 else (bottom, top)
        x_far = x0 + device["w"] + RESISTOR_JOG
        kit.rect(self.cell, "Metal1", far[0], far[1], x_far + STUB / 2, far[3])
        self.landing(device["nodes"][0], (near[0] + near[2]) / 2, (near[1] + near[3]) / 2)
        self.landing(device["nodes"][1], x_far, (far[1] + far[3]) / 2)
        self.break_oxide()
        self.x = x_far + STUB / 2 + RESISTOR_MARGIN + ITEM_GAP

    def unit(self, source_name, cascode_name):
        """Draw the NB replica as a tail unit, source under cascode, a dummy each side."""
        if self.direction < 0 or self.supply != "GND":
            sys.exit("error: the replica unit must face up from the GND rail")
        source_nodes = devices[source_name]["nodes"]
        cascode_nodes = devices[cascode_name]["nodes"]
        if devices[source_name]["size"] != devices[cascode_name]["size"]:
            sys.exit(f"error: {source_name} and {cascode_name} must be one tail unit size")
        if source_nodes[2] != "GND" or source_nodes[0] != cascode_nodes[2]:
            sys.exit(f"error: {cascode_name} must sit on the drain of {source_name}, whose source is GND")
        nb, vc = source_nodes[1], cascode_nodes[1]
        if cascode_nodes[0] != nb:
            sys.exit(f"error: {cascode_name} must be diode connected to {nb}")
        height = devices[source_name]["w"] / devices[source_name]["ng"]
        cascode_y = height + ROW_GAP
        vc_pad = None
        for column in range(3):
            dummy = column != 1
            source = kit.place(self.cell, master(source_name), self.x, 0)
            cascode = kit.place(self.cell, master(cascode_name), self.x, cascode_y)
            left, middle, right = kit.shapes(source, "Metal1")
            c_left, c_middle, c_right = kit.shapes(cascode, "Metal1")
            for strip in (left, right):
                self.to_supply(strip)

            # join the cascode sources to the source drain between the rows
            join_y0, join_y1 = cascode_y - JOIN[1], cascode_y - JOIN[0]
            for strip in (c_left, c_right):
                kit.rect(self.cell, "Metal1", strip[0], join_y0, strip[2], strip[3])
            kit.rect(self.cell, "Metal1", c_left[0], join_y0, c_right[2], join_y1)
            kit.rect(self.cell, "Metal1", middle[0], middle[1], middle[2], join_y1)

            # gate bars: NB under the source, VC over the cascode
            x_mid = (middle[0] + middle[2]) / 2
            source_fingers = kit.shapes(source, "GatPoly")
            cascode_fingers = kit.shapes(cascode, "GatPoly")
            bottom = min(f[1] for f in source_fingers)
            upper = max(f[3] for f in cascode_fingers)
            for fingers, end, sign in ((source_fingers, bottom, -1), (cascode_fingers, upper, 1)):
                kit.rect(self.cell, "GatPoly", fingers[0][0], end + sign * BAR[0], fingers[-1][2],
                         end + sign * BAR[1])
                y = end + sign * (CONTACT[0] + CONTACT[1]) / 2
                kit.rect(self.cell, "Cont", x_mid - 0.08, y - 0.08, x_mid + 0.08, y + 0.08)
                kit.rect(self.cell, "Metal1", x_mid - 0.18, y - 0.13, x_mid + 0.18, y + 0.13)
            nb_y = bottom - (CONTACT[0] + CONTACT[1]) / 2
            vc_y = upper + (CONTACT[0] + CONTACT[1]) / 2
            self.oxide.append(box_of(kit.shapes(source, "ThickGateOx") + kit.shapes(cascode, "ThickGateOx")))
            if dummy:
                # tie every terminal of a dummy to GND
                self.to_supply(middle)
                kit.rect(self.cell, "Metal1", x_mid - 0.18, -SUPPLY_GAP - 0.1, x_mid + 0.18, nb_y)
                kit.rect(self.cell, "Metal1", c_middle[0], join_y0, c_middle[2], vc_y)
            else:
                # run NB up over the unit, catching the cascode drain
                self.landing(nb, x_mid, nb_y)
                kit.via(self.cell, "Metal1", "Metal2", x_mid - STUB / 2, c_middle[3] - LANDING_DEPTH - STUB / 2,
                        x_mid + STUB / 2, c_middle[3] - LANDING_DEPTH + STUB / 2)
                vc_pad = (x_mid, vc_y)
            self.x = box_of(kit.shapes(source, "Activ"))[2] + UNIT_GAP

        # run VC on Metal1 over the cascodes and out past the right dummy
        bar_y0 = vc_pad[1] + 0.13 + 0.3
        bar_y1 = bar_y0 + 0.5
        x_vc = self.x - UNIT_GAP + ITEM_GAP
        kit.rect(self.cell, "Metal1", vc_pad[0] - 0.18, vc_pad[1], vc_pad[0] + 0.18, bar_y1)
        kit.rect(self.cell, "Metal1", vc_pad[0] - 0.18, bar_y0, x_vc + STUB / 2, bar_y1)
        self.landing(vc, x_vc, bar_y1 - STUB / 2)
        self.x = x_vc + STUB / 2 + ITEM_GAP

    def break_oxide(self):
        if self.oxide:
            box = box_of(self.oxide)
            kit.rect(self.cell, "ThickGateOx", *box)
            self.oxide = []

    def place(self, groups):
        for group in groups:
            for item in group:
                if isinstance(item, tuple) and item[0] == "unit":
                    self.unit(*item[1:])
                elif isinstance(item, tuple) and item[0] == "joined":
                    self.mos(list(item[1:]))
                elif devices[item]["kind"] == "rppd":
                    self.resistor(item)
                else:
                    self.mos([item])
            self.x += GROUP_GAP - ITEM_GAP
        self.break_oxide()
        self.width = self.x - GROUP_GAP
        (_, y0), (_, y1) = self.cell.bounding_box()
        self.depth = y1 if self.direction > 0 else -y0


def build_row(section, kind, direction):
    name = f"row_{len(rows)}"
    supply, metal = ("GND", "Metal2") if kind == "nmos" else ("VCC", "Metal4")
    row = Row(name, direction, supply, metal)
    for group in SECTIONS[section][kind]:
        for item in group:
            for device in (item[1:] if isinstance(item, tuple) else [item]):
                if devices[device]["kind"] not in (kind, "rppd"):
                    sys.exit(f"error: {device} is placed in the {kind} row")
    row.place(SECTIONS[section][kind])
    rows.append(row)
    return row


# draw the rows: N under P in the lower section, P under N in the upper one
rows = []
n_lower = build_row(0, "nmos", 1)
p_lower = build_row(0, "pmos", -1)
p_upper = build_row(1, "pmos", 1)
n_upper = build_row(1, "nmos", -1)
channels = [[n_lower, p_lower], [p_upper, n_upper]]


# plan the tracks

def channel_nets(members):
    found = {}
    for row in members:
        for net, x, _ in row.terminals:
            found.setdefault(net, []).append(x)
    return found


nets_in = [channel_nets(members) for members in channels]
for index, nets in enumerate(nets_in):
    planned_nets = [net for group in TRACKS[index] for net in group]
    unplanned = [net for net in nets if net not in planned_nets]
    unused = [net for net in planned_nets if net not in nets]
    if unplanned or unused:
        sys.exit(f"error: channel {index} has no track for {unplanned} and tracks with no terminal {unused}")
spines = [(index, net) for index, group in enumerate(TRACKS[0]) for net in group if net in nets_in[1]]


def width_of(net):
    return WIDE.get(net, TRACK)


# stack the rows and channels bottom up
caps = {name: devices[name] for name in OUTER + INNER}
n_lower.y = RAIL + SUPPLY_GAP
tracks = [{}, {}]


def lay_tracks(index, bottom):
    y = bottom - GUARD
    for group in TRACKS[index]:
        y += GUARD - TRACK_SPACE
        for net in group:
            y += TRACK_SPACE
            tracks[index][net] = y + width_of(net) / 2
            y += width_of(net)
    return y


top = lay_tracks(0, n_lower.y + n_lower.depth + CHANNEL_GAP)
p_lower.y = top + CHANNEL_GAP + p_lower.depth
vcc_strap = (p_lower.y + SUPPLY_GAP, p_lower.y + SUPPLY_GAP + STRAP)
p_upper.y = vcc_strap[1] + SUPPLY_GAP
top = lay_tracks(1, p_upper.y + p_upper.depth + CHANNEL_GAP)
n_upper.y = top + CHANNEL_GAP + n_upper.depth
gnd_strap = (n_upper.y + SUPPLY_GAP, n_upper.y + SUPPLY_GAP + STRAP)
mos_top = gnd_strap[1] + RAIL_GAP


# place the capacitor columns

def column_size(names):
    width = max(caps[name]["w"] for name in names) + 1.2
    height = sum(caps[name]["l"] + 1.2 for name in names) + CAP_GAP * (len(names) - 1)
    return width, height


outer_width, outer_height = column_size(OUTER)
inner_width, inner_height = column_size(INNER)
cap_nets = {}
for name in OUTER + INNER:
    plus, minus = caps[name]["nodes"]
    if plus == "GND" or minus == "VCC":
        sys.exit(f"error: {name} needs its top plate off GND and its bottom plate off VCC")
    for net in (plus, minus):
        if net not in ("GND", "VCC"):
            cap_nets[net] = name
outer_nets = [net for net, name in cap_nets.items() if name in OUTER]
inner_nets = [net for net, name in cap_nets.items() if name in INNER]
outer_pad = max(PAD, VERTICAL_PITCH * len(outer_nets))
inner_pad = max(PAD, VERTICAL_PITCH * len(inner_nets))
gutter = CAP_MARGIN + outer_pad + PAD_GAP + inner_pad + CAP_MARGIN
outer_x1 = EDGE + outer_width
inner_x0 = outer_x1 + gutter
inner_x1 = inner_x0 + inner_width
gnd_spine = inner_x1 + SPINE_GAP
vcc_spine = gnd_spine + SPINE + SPINE_GAP
mos_x0 = vcc_spine + SPINE + SPINE_GAP
height = max(mos_top, RAIL + CAP_GAP + max(outer_height, inner_height) + CAP_GAP) + RAIL
cell = gdstk.Cell("jali_bias")

# place the rows
mos_x1 = mos_x0 + max(row.width for row in rows)
for row in rows:
    cell.add(gdstk.Reference(row.cell, (mos_x0, kit.snap(row.y))))
    row.terminals = [(net, kit.snap(mos_x0 + x), kit.snap(row.y + y)) for net, x, y in row.terminals]

# draw the rails, straps and ties
spine_x = {}
x = mos_x1 + SPINE_GAP + SIGNAL_SPINE / 2
for number, (group, net) in enumerate(spines):
    if number and group != spines[number - 1][0]:
        x += GUARD
    spine_x[net] = x
    x += SIGNAL_PITCH
right_edge = x - SIGNAL_PITCH + SIGNAL_SPINE / 2 + SPINE_GAP + EDGE
kit.via(cell, "Metal1", "Metal2", 0, 0, right_edge, RAIL)
kit.via(cell, "Metal1", "Metal2", 0, height - RAIL, right_edge, height)
kit.ptap(cell, mos_x0, (RAIL - TIE) / 2, mos_x1, (RAIL + TIE) / 2)
kit.rect(cell, "Metal1", gnd_spine, gnd_strap[0], mos_x1, gnd_strap[1])
kit.ptap(cell, mos_x0, gnd_strap[0] + (STRAP - TIE) / 2, mos_x1, gnd_strap[1] - (STRAP - TIE) / 2)
kit.rect(cell, "Metal1", vcc_spine, vcc_strap[0], mos_x1, vcc_strap[1])
kit.rect(cell, "Metal2", gnd_spine, 0, gnd_spine + SPINE, gnd_strap[1])
kit.via(cell, "Metal1", "Metal2", gnd_spine, gnd_strap[0], gnd_spine + SPINE, gnd_strap[1])
kit.rect(cell, "Metal2", vcc_spine, vcc_strap[0], vcc_spine + SPINE, height)
kit.via(cell, "Metal1", "Metal2", vcc_spine, vcc_strap[0], vcc_spine + SPINE, vcc_strap[1])

# well and thick oxide over both P rows and the ntap between them
wells = [(x0 + mos_x0, y0 + row.y, x1 + mos_x0, y1 + row.y)
         for row in (p_lower, p_upper) for x0, y0, x1, y1 in row.wells]
well = box_of(wells)
kit.rect(cell, "NWell", *well)
kit.rect(cell, "ThickGateOx", *well)
tap = kit.device("ntap1", w=f"{kit.snap(well[2] - well[0] - 2.0):g}u", l=f"{TIE:g}u")
kit.place(cell, tap, well[0] + 1.0, vcc_strap[0] + (STRAP - TIE) / 2)

# run each terminal to its track
for index, members in enumerate(channels):
    for row in members:
        for net, x, y in row.terminals:
            track = tracks[index][net]
            half = width_of(net) / 2
            kit.rect(cell, row.metal, x - STUB / 2, min(y, track) - STUB / 2, x + STUB / 2, max(y, track) + STUB / 2)
            lower, upper = ("Metal2", "Metal3") if row.metal == "Metal2" else ("Metal3", "Metal4")
            kit.via(cell, lower, upper, x - STUB / 2, track - half, x + STUB / 2, track + half)

# join the channels through spines at the right
reach = {}
for net, x in spine_x.items():
    y0, y1 = tracks[0][net], tracks[1][net]
    kit.rect(cell, "Metal2", x - SIGNAL_SPINE / 2, y0 - TRACK / 2, x + SIGNAL_SPINE / 2, y1 + TRACK / 2)
    for y in (y0, y1):
        kit.via(cell, "Metal2", "Metal3", x - SIGNAL_SPINE / 2, y - TRACK / 2, x + SIGNAL_SPINE / 2, y + TRACK / 2)
    for channel in (0, 1):
        reach[(channel, net)] = [x]

# stack the capacitors, each column against the gutter
cap_boxes = {}
for names, align_right in ((OUTER, True), (INNER, False)):
    y = RAIL + CAP_GAP
    for name in names:
        width, length = caps[name]["w"], caps[name]["l"]
        x0 = outer_x1 - 0.6 - width if align_right else inner_x0 + 0.6
        placed = kit.place(cell, master(name), x0, y + 0.6)
        cap_boxes[name] = (kit.shapes(placed, "Metal5")[0], kit.shapes(placed, "TopMetal1")[0])
        y += length + 1.2 + CAP_GAP

# join GND bottom plates up each column and down into the rail
for names in (OUTER, INNER):
    below = None
    for name in names:
        plate = cap_boxes[name][0]
        if caps[name]["nodes"][1] != "GND":
            below = "open"
            continue
        if below == "open":
            sys.exit(f"error: {name} has a GND bottom plate over one that is not; move it down its column")
        x0 = max(plate[0], below[0]) if below else plate[0]
        x1 = min(plate[2], below[2]) if below else plate[2]
        y0 = below[3] if below else RAIL - PAD
        kit.rect(cell, "Metal5", x0, y0, x1, plate[1])
        if not below:
            kit.via(cell, "Metal2", "Metal5", x0, y0, x1, RAIL)
        below = plate

# strap each top plate to a gutter pad, or VCC to the top rail
# Each capacitor net then rises on Metal4 at its own x in the gutter to its track.
verticals = {}
pad_x = {"outer": outer_x1 + CAP_MARGIN, "inner": inner_x0 - CAP_MARGIN - inner_pad}
for side, nets, pad_width in (("outer", outer_nets, outer_pad), ("inner", inner_nets, inner_pad)):
    for index, net in enumerate(nets):
        verticals[net] = pad_x[side] + VERTICAL_PITCH * (index + 0.5) + (pad_width - VERTICAL_PITCH * len(nets)) / 2
for name in OUTER + INNER:
    plate, top_plate = cap_boxes[name]
    plus, minus = caps[name]["nodes"]
    middle = kit.snap((plate[1] + plate[3]) / 2)
    outer = name in OUTER
    edge = top_plate[2] if outer else top_plate[0]
    strap = (edge - PAD, top_plate[1], edge) if outer else (edge, top_plate[1], edge + PAD)
    kit.via(cell, "TopMetal1", "TopMetal2", strap[0], top_plate[1], strap[2], top_plate[3])
    if plus == "VCC":
        kit.rect(cell, "TopMetal2", strap[0], top_plate[1], strap[2], height - RAIL / 2)
        kit.via(cell, "Metal2", "TopMetal2", strap[0], height - RAIL + 0.5, strap[2], height - 0.5)
    else:
        pad0 = pad_x["outer" if outer else "inner"]
        pad1 = pad0 + (outer_pad if outer else inner_pad)
        kit.rect(cell, "TopMetal2", min(strap[0], pad0), middle - PAD / 2, max(strap[2], pad1), middle + PAD / 2)
        kit.via(cell, "Metal5", "TopMetal2", pad0, middle - PAD / 2, pad1, middle + PAD / 2)
        verticals[plus] = (verticals[plus], middle)
    if minus != "GND":
        x = verticals[minus]
        tab_x = x - STUB / 2 if not outer else x + STUB / 2
        kit.rect(cell, "Metal5", tab_x, middle - PAD / 2, plate[0] if not outer else plate[2], middle + PAD / 2)
        verticals[minus] = (x, middle)

# drop each capacitor net from its pad to its track
for net, (x, y_pad) in verticals.items():
    index = 0 if net in tracks[0] else 1
    if net not in tracks[index]:
        sys.exit(f"error: capacitor net {net} reaches no device")
    track = tracks[index][net]
    half = width_of(net) / 2
    kit.via(cell, "Metal4", "Metal5", x - STUB / 2, y_pad - STUB / 2, x + STUB / 2, y_pad + STUB / 2)
    kit.rect(cell, "Metal4", x - STUB / 2, min(y_pad, track) - STUB / 2, x + STUB / 2, max(y_pad, track) + STUB / 2)
    kit.via(cell, "Metal3", "Metal4", x - STUB / 2, track - half, x + STUB / 2, track + half)
    reach.setdefault((index, net), []).append(x)

# bring the ports out to their edges
for net in LEFT_PORTS + RIGHT_PORTS:
    index = 0 if net in tracks[0] else 1
    if net not in tracks[index]:
        sys.exit(f"error: port {net} reaches no device")
    x = 0.0 if net in LEFT_PORTS else right_edge
    reach.setdefault((index, net), []).append(x)
    label_x = 0.5 if net in LEFT_PORTS else right_edge - 0.5
    kit.label(cell, "Metal3", net, label_x, tracks[index][net])
missing_ports = [port for port in ports if port not in LEFT_PORTS + RIGHT_PORTS + ["VCC", "GND"]]
if missing_ports:
    sys.exit(f"error: no edge for port {', '.join(missing_ports)}")
kit.label(cell, "Metal2", "VCC", EDGE + 1.0, height - RAIL / 2)
kit.label(cell, "Metal2", "GND", EDGE + 1.0, RAIL / 2)

# draw the tracks
for index, members in enumerate(channels):
    for net, xs in channel_nets(members).items():
        xs = xs + reach.get((index, net), [])
        half = width_of(net) / 2
        y = tracks[index][net]
        x0 = max(min(xs) - STUB / 2, 0.0)
        x1 = min(max(xs) + STUB / 2, right_edge)
        kit.rect(cell, "Metal3", x0, y - half, x1, y + half)

kit.write(cell)
(x0, y0), (x1, y1) = cell.bounding_box()
print(f"{len(rows)} rows, {sum(len(row.terminals) for row in rows)} terminals, "
      f"{sum(len(nets) for nets in tracks)} tracks, {len(spines)} spines, area {(x1 - x0) * (y1 - y0):.0f} um2")
