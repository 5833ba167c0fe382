"""jali_core floorplan and routes."""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# floorplan, um
BAND = 8.0             # GND band under the leaves
TOP_BAND = 8.0         # VCC band over the leaves
CHANNEL_LEFT = 16.0    # bias to the column: NS, START, VC, NB, OUTP, OUTN
CHANNEL_RIGHT = 22.0   # column to the ladder: P0, N0, P6, N6
DRIVER_GAP = 10.0      # driver to buffer: NB, VC, BUFP, BUFN
ROW_GAP = 14.0         # inverter to the driver row: NB, VC, BUFP, BUFN

# route widths
SIGNAL = 0.5
LINE = 2.0             # P and N lines on TopMetal1 and TopMetal2
OUTPUT = 4.0           # OUTP and OUTN, 8 mA
PAD = 0.8              # via landing between Metal1 and Metal5
TOP_PAD = 2.0          # via landing up to TopMetal1 or TopMetal2

# sheet resistance (mohm/sq) and cut resistance (ohm), from the kit's Magic extraction deck
SHEET = {"Metal2": 88, "Metal3": 88, "TopMetal1": 18, "TopMetal2": 11}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# running ground currents (mA), for the NB return
CURRENT = {"jali_inv": 6.2, "jali_buf": 3.0, "jali_driver": 8.0, "jali_bias": 0.6}

# keep-out from another net's metal next to a rail's via stack
KEEP = {"Metal1": 0.6, "Metal2": 0.6, "Metal3": 0.6, "Metal4": 0.6, "Metal5": 0.6,
        "TopMetal1": 2.0, "TopMetal2": 5.0}

LEAVES = ("jali_bias", "jali_inv", "jali_buf", "jali_driver", "jali_ladder")


class Core:
    """The top cell with its placed leaves and a log of drawn routes."""

    def __init__(self):
        self.cell = gdstk.Cell("jali_core")
        self.refs = {}
        self.lengths = {}
        self.cuts = {}
        self._polygons = {}

    # leaves

    def place(self, name, master, x, y, mirror=False):
        """Place a leaf with its lower-left corner at (x, y); mirror turns it left for right."""
        (x0, y0), (x1, y1) = master.bounding_box()
        if mirror:
            origin = (kit.snap(x + x1), kit.snap(y - y0))
            ref = gdstk.Reference(master, origin, rotation=3.141592653589793, x_reflection=True)
        else:
            ref = gdstk.Reference(master, (kit.snap(x - x0), kit.snap(y - y0)))
        self.cell.add(ref)
        self.refs[name] = ref

    def box(self, name):
        (x0, y0), (x1, y1) = self.refs[name].bounding_box()
        return kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1)

    def polygons(self, name, layer):
        if (name, layer) not in self._polygons:
            number, datatype = kit.LAYER[layer]
            found = self.refs[name].get_polygons(layer=number, datatype=datatype)
            self._polygons[name, layer] = [polygon.bounding_box() for polygon in found]
        return self._polygons[name, layer]

    def port(self, name, text, near=None):
        """The metal and box of a leaf's port label; near picks one of several labels."""
        labels = [label for label in self.refs[name].get_labels(depth=0)
                  if label.text == text and label.texttype == 25]
        if not labels:
            sys.exit(f"error: {name} has no port {text}")
        if near is not None:
            labels.sort(key=lambda label: abs(label.origin[0] - near[0]) + abs(label.origin[1] - near[1]))
        label = labels[0]
        metal = next(layer for layer, key in kit.TEXT.items() if key == (label.layer, label.texttype))
        for (x0, y0), (x1, y1) in self.polygons(name, metal):
            if x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1:
                return metal, (kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))
        sys.exit(f"error: {name}.{text} label lies on no {metal}")

    # drawing

    def segment(self, net, layer, a, b, width):
        kit.wire(self.cell, layer, [a, b], width)
        self.lengths[net] = self.lengths.get(net, 0.0) + abs(b[0] - a[0]) + abs(b[1] - a[1])

    def path(self, net, layer, points, width):
        for a, b in zip(points[:-1], points[1:]):
            self.segment(net, layer, a, b, width)

    def stack(self, bottom, top, x, y, size=None):
        """Square via stack centred on (x, y)."""
        if bottom == top:
            return
        lower, upper = sorted((bottom, top), key=kit.METALS.index)
        size = size or (TOP_PAD if upper in ("TopMetal1", "TopMetal2") else PAD)
        self.stack_box(lower, upper, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack_box(self, lower, upper, x0, y0, x1, y1):
        """Via stack over a box; returns the cut count of each level."""
        levels = kit.METALS[kit.METALS.index(lower):kit.METALS.index(upper) + 1]
        counts = {}
        for metal in levels:
            kit.rect(self.cell, metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            cut, size, space, space_large, lower_enclosure, upper_enclosure = kit.CUTS[metal]
            counts[cut] = kit.cuts(self.cell, cut, x0, y0, x1, y1, size, space, space_large,
                                   max(lower_enclosure, upper_enclosure))
        return counts

    def rail_stacks(self, name, rail_layer, rail, top, x_from=None, x_to=None, margin=1.0):
        """Via stacks from a leaf's rail up to a top metal wherever the leaf leaves room."""
        x0, y0, x1, y1 = rail
        x0 = max(x0, x_from) if x_from is not None else x0
        x1 = min(x1, x_to) if x_to is not None else x1

        # start from the highest metal that doubles the rail, whose cuts the leaf already has
        while True:
            above = kit.METALS[kit.METALS.index(rail_layer) + 1]
            if not any(abs(by0 - y0) < 0.01 and abs(by1 - y1) < 0.01 and bx0 <= x0 and bx1 >= x1
                       for (bx0, by0), (bx1, by1) in self.polygons(name, above)):
                break
            rail_layer = above

        # find the stretches clear of the leaf's own metal on every level
        levels = kit.METALS[kit.METALS.index(rail_layer) + 1:kit.METALS.index(top) + 1]
        blocked = []
        for layer in levels:
            keep = KEEP[layer]
            for (bx0, by0), (bx1, by1) in self.polygons(name, layer):
                if by1 > y0 - keep and by0 < y1 + keep:
                    blocked.append((bx0 - keep, bx1 + keep))
        blocked.sort()
        free, start = [], x0 + margin
        for bx0, bx1 in blocked:
            if bx0 > start:
                free.append((start, min(bx0, x1 - margin)))
            start = max(start, bx1)
        if start < x1 - margin:
            free.append((start, x1 - margin))
        spans = [(kit.snap(a), kit.snap(b)) for a, b in free if b - a >= TOP_PAD]
        if not spans:
            sys.exit(f"error: no room for a via stack on {name}'s rail")

        # stack to Metal5 on each stretch; top metals join stretches closer than their spacing
        total = {}
        below_top = top if top not in ("TopMetal1", "TopMetal2") else "Metal5"
        for a, b in spans:
            for cut, count in self.stack_box(rail_layer, below_top, a, y0, b, y1).items():
                total[cut] = total.get(cut, 0) + count
        if below_top != top:
            groups = [list(spans[0])]
            for a, b in spans[1:]:
                if a - groups[-1][1] < KEEP["TopMetal1"]:
                    groups[-1][1] = b
                else:
                    groups.append([a, b])
            for a, b in groups:
                kit.rect(self.cell, "TopMetal1", a, y0, b, y1)
            for a, b in spans:
                cut, size, space, space_large, lower, upper = kit.CUTS["Metal5"]
                total[cut] = total.get(cut, 0) + kit.cuts(self.cell, cut, a, y0, b, y1, size, space,
                                                          space_large, max(lower, upper))
            if top == "TopMetal2":
                for a, b in groups:
                    for cut, count in self.stack_box("TopMetal1", "TopMetal2", a, y0, b, y1).items():
                        total[cut] = total.get(cut, 0) + count
        return spans, total

    def label(self, layer, text, x, y):
        kit.label(self.cell, layer, text, x, y)


def leaf(name):
    path = os.path.join(kit.BUILD, name + ".gds")
    if not os.path.exists(path):
        sys.exit(f"error: {path} is missing; run the leaf's script first")
    cells = [cell for cell in gdstk.read_gds(path).cells if cell.name == name]
    if not cells:
        sys.exit(f"error: {path} holds no cell {name}")
    return cells[0]


def fingers(x0, x1, space, widest=28.0):
    """Split a strap into equal fingers no wider than the slit rule allows."""
    count = 1
    while (x1 - x0 - (count - 1) * space) / count > widest:
        count += 1
    width = (x1 - x0 - (count - 1) * space) / count
    return [(x0 + index * (width + space), x0 + index * (width + space) + width) for index in range(count)]


def left_label_y(master, text):
    """Height of a leaf's port label nearest its left edge, above the leaf's lower edge."""
    labels = [label for label in master.labels if label.text == text and label.texttype == 25]
    if not labels:
        sys.exit(f"error: {master.name} has no port {text}")
    (_, y0), _ = master.bounding_box()
    return min(labels, key=lambda label: label.origin[0]).origin[1] - y0


def middle(box):
    return (box[1] + box[3]) / 2


def stack_ohms(counts):
    return sum(CUT[cut] / count for cut, count in counts.items())


def main():
    core = Core()
    masters = {name: leaf(name) for name in LEAVES}
    size = {}
    for name, master in masters.items():
        (x0, y0), (x1, y1) = master.bounding_box()
        size[name] = (x1 - x0, y1 - y0)

    # place the bias block, then the column: inverter below, driver and buffer above
    core.place("jali_bias", masters["jali_bias"], 0.0, BAND)
    column_left = size["jali_bias"][0] + CHANNEL_LEFT
    column_width = max(size["jali_inv"][0], size["jali_driver"][0] + DRIVER_GAP + size["jali_buf"][0])
    column_right = column_left + column_width
    core.place("jali_inv", masters["jali_inv"], column_right - size["jali_inv"][0], BAND)
    row = BAND + size["jali_inv"][1] + ROW_GAP
    core.place("jali_driver", masters["jali_driver"], column_left, row, mirror=True)
    core.place("jali_buf", masters["jali_buf"], column_right - size["jali_buf"][0], row)

    # centre the ladder's near end on the inverter's outputs, so P0 and N0 run equal lengths
    outputs = (middle(core.port("jali_inv", "OUTP")[1]) + middle(core.port("jali_inv", "OUTN")[1])) / 2
    ladder_ends = (left_label_y(masters["jali_ladder"], "P0") + left_label_y(masters["jali_ladder"], "N0")) / 2
    core.place("jali_ladder", masters["jali_ladder"], column_right + CHANNEL_RIGHT, kit.snap(outputs - ladder_ends))

    # the core's height takes the band over the column, or the ladder's edge, whichever is higher
    top = max(core.box(name)[3] for name in LEAVES if name != "jali_ladder")
    height = max(top + TOP_BAND, core.box("jali_ladder")[3])
    bias = core.box("jali_bias")
    inverter = core.box("jali_inv")
    driver = core.box("jali_driver")
    buffer = core.box("jali_buf")
    ladder = core.box("jali_ladder")
    print(f"placed bias, inverter, driver, buffer and ladder; column {column_left:.1f} to {column_right:.1f} um")

    # bias lines in the left channel: one Metal5 trunk a net, stubs on each port's own metal
    trunks = {"NS": bias[2] + 2.0, "VC": bias[2] + 5.5, "NB": bias[2] + 9.0, "START": bias[2] + 12.5}
    spans = {}
    for net, trunk in trunks.items():
        bias_metal, bias_port = core.port("jali_bias", net)
        inv_metal, inv_port = core.port("jali_inv", net)
        bias_y, inv_y = middle(bias_port), middle(inv_port)
        core.segment(net, bias_metal, (bias_port[2], bias_y), (trunk, bias_y), bias_port[3] - bias_port[1])
        core.stack(bias_metal, "Metal5", trunk, bias_y)
        core.segment(net, inv_metal, (trunk, inv_y), (inv_port[0], inv_y), inv_port[3] - inv_port[1])
        core.stack(inv_metal, "Metal5", trunk, inv_y)
        spans[net] = [bias_y, inv_y]

    # NB and VC on to the driver row, along the row gap and down the driver gap
    gap_left = driver[2]
    row_lane = {"NB": inverter[3] + 5.5, "VC": inverter[3] + 8.5}
    drop = {"VC": gap_left + 1.7, "NB": gap_left + 3.5}
    for net in ("NB", "VC"):
        lane = row_lane[net]
        spans[net].append(lane)
        core.stack("Metal2", "Metal5", trunks[net], lane)
        core.segment(net, "Metal2", (trunks[net], lane), (drop[net], lane), SIGNAL)
        driver_metal, driver_port = core.port("jali_driver", net)
        buffer_metal, buffer_port = core.port("jali_buf", net)
        link_y = middle(driver_port)
        if abs(link_y - middle(buffer_port)) > 0.01:
            sys.exit(f"error: driver and buffer {net} ports are not level")
        core.segment(net, driver_metal, (driver_port[2], link_y), (buffer_port[0], link_y),
                     driver_port[3] - driver_port[1])
        core.stack("Metal2", "Metal3", drop[net], lane)
        core.segment(net, "Metal3", (drop[net], lane), (drop[net], link_y), SIGNAL)
        core.stack(driver_metal, "Metal3", drop[net], link_y)
    for net, trunk in trunks.items():
        core.segment(net, "Metal5", (trunk, min(spans[net])), (trunk, max(spans[net])), 1.0)

    # buffer outputs to the driver's inputs: across the row gap on Metal3, up the driver gap on Metal4
    buf_p = core.port("jali_buf", "OUTP")[1]
    buf_n = core.port("jali_buf", "OUTN")[1]
    drv_p = core.port("jali_driver", "INP")[1]
    drv_n = core.port("jali_driver", "INN")[1]
    riser = {"BUFP": gap_left + 5.6, "BUFN": gap_left + 7.8}
    lane_n = inverter[3] + 3.0
    # BUFP runs shallower by half its extra reach, so both lines are equally long
    extra = ((buf_p[0] + buf_p[2]) / 2 - (buf_n[0] + buf_n[2]) / 2) + (middle(drv_p) - middle(drv_n))
    lane_p = lane_n + extra / 2
    for net, out, into, lane in (("BUFP", buf_p, drv_p, lane_p), ("BUFN", buf_n, drv_n, lane_n)):
        x_out = (out[0] + out[2]) / 2
        core.segment(net, "Metal4", (x_out, out[1]), (x_out, lane), SIGNAL)
        core.stack("Metal3", "Metal4", x_out, lane)
        core.segment(net, "Metal3", (x_out, lane), (riser[net], lane), SIGNAL)
        core.stack("Metal3", "Metal4", riser[net], lane)
        core.segment(net, "Metal4", (riser[net], lane), (riser[net], middle(into)), SIGNAL)
        core.stack("Metal3", "Metal4", riser[net], middle(into))
        core.segment(net, "Metal3", (riser[net], middle(into)), (into[2], middle(into)), into[3] - into[1])

    # outputs from the driver's left side up to the top edge, OUTP stepped out to match OUTN
    out_p = core.port("jali_driver", "OUTP")[1]
    out_n = core.port("jali_driver", "OUTN")[1]
    reach_n = driver[0] - 3.4
    reach_p = reach_n - (middle(out_p) - middle(out_n))
    for net, out, reach in (("OUTP", out_p, reach_p), ("OUTN", out_n, reach_n)):
        core.segment(net, "Metal3", (out[0], middle(out)), (reach, middle(out)), out[3] - out[1])
        core.stack_box("Metal3", "Metal4", reach - OUTPUT / 2, out[1], reach + OUTPUT / 2, out[3])
        core.segment(net, "Metal4", (reach, middle(out)), (reach, height - OUTPUT / 2), OUTPUT)
        core.label("Metal4", net, reach, height - 0.5)

    # P and N lines in the right channel: TopMetal1 trunks, column stubs on Metal3, ladder stubs on TopMetal2
    near = (ladder[0], middle(ladder))
    ends = {
        "P0": [("jali_inv", "OUTP")], "N0": [("jali_inv", "OUTN")],
        "P6": [("jali_inv", "INP"), ("jali_buf", "INP")], "N6": [("jali_inv", "INN"), ("jali_buf", "INN")],
    }
    lines = {"P6": column_right + 3.2, "N6": column_right + 7.3, "P0": column_right + 11.7, "N0": column_right + 15.7}
    tops = {}
    for net, trunk in lines.items():
        ladder_port = core.port("jali_ladder", net, near)[1]
        ladder_y = middle(ladder_port)
        core.segment(net, "TopMetal2", (trunk, ladder_y), (ladder_port[0], ladder_y), LINE)
        core.stack("TopMetal1", "TopMetal2", trunk, ladder_y)
        heights = [ladder_y]
        for name, text in ends[net]:
            metal, port = core.port(name, text)
            y = middle(port)
            core.segment(net, metal, (port[2], y), (trunk, y), port[3] - port[1])
            core.stack(metal, "TopMetal1", trunk, y)
            heights.append(y)
        core.segment(net, "TopMetal1", (trunk, min(heights)), (trunk, max(heights)), LINE)
        tops[net] = (trunk, max(heights))

    # extend the shorter far-end trunk past its top, so both trees carry the same wire
    short, long = sorted(("P6", "N6"), key=lambda net: core.lengths[net])
    spur = core.lengths[long] - core.lengths[short]
    trunk, end = tops[short]
    core.segment(short, "TopMetal1", (trunk, end), (trunk, end + spur), LINE)

    # GND: a TopMetal2 band under the bias block and inverter, straps down from the driver row
    ground = {}
    band_top = BAND + 3.0
    kit.rect(core.cell, "TopMetal2", 0.0, 0.0, ladder[0] - 1.0, band_top)
    for name in ("jali_bias", "jali_inv"):
        metal, rail = core.port(name, "GND")
        ground[name] = core.rail_stacks(name, metal, rail, "TopMetal2")
    # the driver row lands on TopMetal1 plates over the row gap, with wide TopVia2 arrays to its straps
    strap = {"jali_driver": (driver[0], driver[2] - 4.0), "jali_buf": (buffer[0], buffer[2] - 3.0)}
    for name, (x0, x1) in strap.items():
        metal, rail = core.port(name, "GND")
        spans_gnd, counts = core.rail_stacks(name, metal, rail, "TopMetal1", x0, x1)
        plate = core.stack_box("TopMetal1", "TopMetal2", x0 + 1.0, inverter[3] + 2.0, x1 - 1.0, rail[3])
        counts.update(plate)
        ground[name] = (spans_gnd, counts)
        for a, b in fingers(x0, x1, KEEP["TopMetal2"]):
            kit.rect(core.cell, "TopMetal2", a, 0.0, b, rail[3])

    # ladder ground and supply: its rails run out into the right channel and on to the bands
    link = ladder[0] - 2.5
    metal, rail = core.port("jali_ladder", "GND")
    core.segment("GND", metal, (rail[0], middle(rail)), (link, middle(rail)), rail[3] - rail[1])
    core.segment("GND", metal, (link, middle(rail)), (link, band_top / 2), 3.0)
    core.stack_box(metal, "TopMetal2", link - 1.5, 1.0, link + 1.5, band_top - 1.0)
    metal, rail = core.port("jali_ladder", "VCC")
    core.segment("VCC", metal, (rail[0], middle(rail)), (link, middle(rail)), rail[3] - rail[1])
    core.segment("VCC", metal, (link, middle(rail)), (link, height - TOP_BAND / 2), 3.0)
    core.stack_box(metal, "TopMetal1", link - 1.5, height - TOP_BAND + 1.0, link + 1.5, height - 1.0)

    # VCC: a TopMetal1 band over the leaves, straps up from the bias block, buffer and inverter,
    # the inverter's through the driver gap
    band_bottom = height - TOP_BAND
    kit.rect(core.cell, "TopMetal1", 0.0, band_bottom, ladder[0] - 1.0, height)
    metal, rail = core.port("jali_driver", "VCC")
    core.rail_stacks("jali_driver", metal, rail, "TopMetal1")
    kit.rect(core.cell, "TopMetal1", driver[0], rail[1], driver[2], band_bottom)
    straps = {"jali_bias": (bias[0] + 110.0, bias[2] - 2.0), "jali_buf": (buffer[0], buffer[2]),
              "jali_inv": (driver[2] - 2.0, buffer[0] - 1.0)}
    for name, (x0, x1) in straps.items():
        metal, rail = core.port(name, "VCC")
        spans_vcc, _ = core.rail_stacks(name, metal, rail, "TopMetal1", x0, x1)
        for a, b in fingers(spans_vcc[0][0], spans_vcc[-1][1], KEEP["TopMetal1"]):
            kit.rect(core.cell, "TopMetal1", a, rail[1], b, band_bottom)

    # ports of the core in its top cell
    for text in ("EN", "IREF"):
        metal, port = core.port("jali_bias", text)
        core.label(metal, text, port[0] + 0.3, middle(port))
    core.label("TopMetal2", "GND", (inverter[0] + inverter[2]) / 2, BAND / 2)
    core.label("TopMetal1", "VCC", (inverter[0] + inverter[2]) / 2, height - TOP_BAND / 2)
    # trim inputs at the ladder's top edge, which is the core's
    for bit in range(7):
        metal, port = core.port("jali_ladder", f"TRIM{bit}")
        if abs(port[3] - height) > 0.01:
            sys.exit(f"error: TRIM{bit} does not reach the core's top edge")
        core.label(metal, f"TRIM{bit}", (port[0] + port[2]) / 2, height - 0.5)

    # coil ports: each ladder port that lies on its bottom, top or right edge, run on to the core's edge
    coil_ports = {}
    for node in range(7):
        for side in "PN":
            text = f"{side}{node}"
            found = [label for label in core.refs["jali_ladder"].get_labels(depth=0)
                     if label.text == text and label.texttype == 25 and label.origin[0] > ladder[0] + 2.0]
            if len(found) != 1:
                sys.exit(f"error: jali_ladder has {len(found)} edge ports {text}")
            metal, port = core.port("jali_ladder", text, found[0].origin)
            x, y = (port[0] + port[2]) / 2, middle(port)
            if abs(port[1] - ladder[1]) < 0.01:
                kit.rect(core.cell, metal, port[0], 0.0, port[2], port[3])
                y = 1.0
            elif abs(port[3] - ladder[3]) < 0.01:
                kit.rect(core.cell, metal, port[0], port[1], port[2], height)
                y = height - 1.0
            elif abs(port[2] - ladder[2]) < 0.01:
                x = port[2] - 1.0
            else:
                sys.exit(f"error: jali_ladder port {text} lies on none of its outer edges")
            core.label(metal, text, x, y)
            coil_ports[text] = (x, y)
    print("coil ports on the core's edge:")
    for node in range(7):
        (px, py), (nx, ny) = coil_ports[f"P{node}"], coil_ports[f"N{node}"]
        print(f"  node {node}: P at ({px:.1f}, {py:.1f}), N at ({nx:.1f}, {ny:.1f}) um")

    # report the routes
    print("routes, drawn length of each net's tree:")
    for net in ("NB", "VC", "NS", "START", "P0", "N0", "P6", "N6", "BUFP", "BUFN", "OUTP", "OUTN"):
        print(f"  {net}: {core.lengths[net]:.1f} um")
    for first, second in (("P0", "N0"), ("P6", "N6"), ("BUFP", "BUFN"), ("OUTP", "OUTN")):
        difference = abs(core.lengths[first] - core.lengths[second])
        if difference > 0.5:
            sys.exit(f"error: {first} and {second} differ by {difference:.2f} um")

    # NB return: each tail row's ground against the replica's, at running current
    print("ground drop from each tail row's rail to the band at running current:")
    worst = 0.0
    for name, (spans_gnd, counts) in ground.items():
        ohms = stack_ohms(counts)
        if name in strap:
            x0, x1 = strap[name]
            ohms += SHEET["TopMetal2"] * 1e-3 * (core.box(name)[1] - band_top) / (x1 - x0)
        millivolts = CURRENT[name] * ohms
        print(f"  {name}: {CURRENT[name]:.1f} mA through {ohms * 1000:.0f} mohm, {millivolts:.2f} mV")
        if name != "jali_bias":
            worst = max(worst, millivolts)
    print(f"  largest tail-to-band drop {worst:.2f} mV, limit 1 mV")
    if worst >= 1.0:
        sys.exit("error: a tail row's ground drop reaches 1 mV")

    # write the hierarchy
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(core.cell, *core.cell.dependencies(True))
    path = os.path.join(kit.BUILD, "jali_core.gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    print(f"wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
