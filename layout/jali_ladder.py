# jali_ladder layout

import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import tailrow  # noqa: E402

SCHEMATIC = os.path.join(kit.ROOT, "cells", "jali_ladder.spice")
NODES = 7

# coil pitch and the core's frame, um
# Each node's P and N ports sit at the pitch of the coil footprint in cells/jali_coils.spice:
# nodes 0 to 2 along the bottom edge, 3 on the right edge, 4 to 6 back along the top edge.
PITCH = 170.0          # interwound pair footprint of 160 um and 10 um between pairs
FOOTPRINT_GAP = 10.0   # between neighbouring footprints, so node 3's edge sits half of it short
LEFT = 30.0            # room left of nodes 0 and 6 for their exits, spurs and terminations
HEIGHT = 141.7         # the core's height, so the ports lie on its edges
NEAR_EXIT = 54.3       # P0 and N0 leave level with the inverter's outputs in the core
FAR_EXIT = 100.0       # P6 and N6 leave between the inverter's and the buffer's inputs

PORT_SPACING = 13.27   # N to P at every node, the coil pair's terminal spacing
MIM_GAP = 2.0          # between capacitors of a node
PLATE_MARGIN = 0.6     # Metal5 bottom plate beyond the MIM
TIE_GAP = 1.7          # dummy tie pad to its MIM, keeps TopMetal1 1.64 um off the plate
TIE_PAD = 2.0
STRAP = 2.0            # TopMetal2 straps, stubs and exits, its minimum width
EXIT_STEP = 4.0        # between the P and N exits, and from an exit to its spur
RAIL = 4.0
RAIL_GAP = 1.5
TIE = 1.0
STACK = 2.0            # Metal1 to TopMetal2 stack on a termination's stub

# trim bank columns, um
SPINE = 2.0            # TopMetal1 spine joining a side's MIM top plates to its node
BANK_GAP = 1.5         # fixed node's plane to its bank column
ROW_GAP = 1.0          # between branch rows
TAB = 0.5              # Metal5 from a bottom plate to its stack
VIA_STACK = 0.8        # Metal1 to Metal5 stack on a bottom plate
DEVICE_GAP = 0.6       # stack to switch active
STRAP_GAP = 1.5        # switch active to the GND strap, clear of the thick oxide
GND_STRAP = 1.2        # Metal1 and Metal2 over a substrate tie
LINE_PITCH = 0.6       # TRIM lines on Metal3 and Metal4
LINE_WIDTH = 0.3
GATE_ROOM = 0.8        # row bottom to the switch's active, for its gate bar
M3_PAD = 0.4           # Metal3 landing of a gate's stack, over the least Metal3 area
TRIM_LEFT = 2.0        # first TRIM line from the leaf's left edge


def sizes():
    """Width and length in um of every cap_cmim and rppd in the schematic."""
    found = {}
    with open(SCHEMATIC) as schematic:
        for line in schematic:
            words = line.split()
            if len(words) < 2 or not words[0].upper().startswith("X"):
                continue
            if "cap_cmim" in words or "rppd" in words:
                params = dict(re.findall(r"(\w+)=([\d.]+)u\b", line))
                if "w" not in params or "l" not in params:
                    sys.exit(f"error: {words[0]} needs w and l in um: {line.strip()}")
                found[words[0].upper()] = (float(params["w"]), float(params["l"]))
    return found


def switches():
    """Width, length in um and fingers of every hv nmos in the schematic."""
    found = {}
    with open(SCHEMATIC) as schematic:
        for line in schematic:
            words = line.split()
            if len(words) < 2 or "sg13_hv_nmos" not in words:
                continue
            params = dict(re.findall(r"(\w+)=([\d.]+)u?\b", line))
            if not {"w", "l", "ng"} <= set(params):
                sys.exit(f"error: {words[0]} needs w, l and ng: {line.strip()}")
            found[words[0].upper()] = (float(params["w"]), float(params["l"]), int(params["ng"]))
    return found


# read the device sizes
size = sizes()
switch = switches()
for node in range(NODES):
    if size.get(f"XCP{node}") != size.get(f"XCN{node}"):
        sys.exit(f"error: {SCHEMATIC} needs XCP{node} and XCN{node} of one size, since P and N mirror")
    if f"XCP{node}" not in size and node != NODES - 1:
        sys.exit(f"error: {SCHEMATIC} has no XCP{node}; only the far end may go without a capacitor")
if size.get("XRP6") is None or size["XRP6"] != size.get("XRN6"):
    sys.exit(f"error: {SCHEMATIC} needs XRP6 and XRN6 of one size")
print(f"read {len(size)} device sizes from {os.path.relpath(SCHEMATIC, kit.ROOT)}")

cell = gdstk.Cell("jali_ladder")
widest = max(width for name, (width, _) in size.items() if name.startswith("XC"))
tallest = max(length for name, (_, length) in size.items() if name.startswith("XC"))
SPACING = PORT_SPACING                         # N to P, also the port spacing
if widest + MIM_GAP > SPACING:
    sys.exit(f"error: capacitors {widest} um wide do not fit the {SPACING} um port spacing")
ROW = RAIL + RAIL_GAP + PLATE_MARGIN + tallest / 2
column = [LEFT + index * PITCH for index in range(3)]
right_edge = LEFT + 3 * PITCH - FOOTPRINT_GAP / 2
spur_length = EXIT_STEP + SPACING              # P runs that much further than N at each end

# node places: (x, y) of the pair's centre and the edge that its ports reach
place = {}
for index in range(3):
    place[index] = (column[index], ROW, "bottom")
    place[NODES - 1 - index] = (column[index], HEIGHT - ROW, "top")
node_3_x = right_edge - 4.0 - PLATE_MARGIN - widest / 2
place[3] = (node_3_x, HEIGHT / 2, "right")


def capacitor(x, y, dimensions):
    """A cap_cmim centred on (x, y); returns its TopMetal1 plate box."""
    width, length = dimensions
    master = kit.device("cmim", w=f"{width:g}u", l=f"{length:g}u")
    placed = kit.place(cell, master, x - width / 2, y - length / 2)
    return kit.shapes(placed, "TopMetal1")[0]


def tie_dummy(plate, side):
    """Tie a dummy's top plate to the Metal5 plane with a pad on the given side."""
    px0, py0, px1, py1 = plate
    mx, my = (px0 + px1) / 2, (py0 + py1) / 2
    if side in ("left", "right"):
        pad = px0 - TIE_GAP - TIE_PAD if side == "left" else px1 + TIE_GAP
        kit.via(cell, "Metal5", "TopMetal2", pad, my - TIE_PAD / 2, pad + TIE_PAD, my + TIE_PAD / 2)
        kit.via(cell, "TopMetal1", "TopMetal2", px0, my - STRAP / 2, px1, my + STRAP / 2)
        kit.rect(cell, "TopMetal2", pad, my - STRAP / 2, px0 if side == "left" else px1, my + STRAP / 2)
        return pad, pad + TIE_PAD
    pad = py0 - TIE_GAP - TIE_PAD if side == "below" else py1 + TIE_GAP
    kit.via(cell, "Metal5", "TopMetal2", mx - TIE_PAD / 2, pad, mx + TIE_PAD / 2, pad + TIE_PAD)
    kit.via(cell, "TopMetal1", "TopMetal2", mx - STRAP / 2, py0, mx + STRAP / 2, py1)
    kit.rect(cell, "TopMetal2", mx - STRAP / 2, pad, mx + STRAP / 2, py0 if side == "below" else py1)
    return pad, pad + TIE_PAD


def rail_via(x0, x1, y0, y1):
    """Join a Metal5 plane to the Metal2 rail under it."""
    kit.via(cell, "Metal2", "Metal5", x0, y0, x1, y1)


# draw each node: N left of P on the edges, P over N on the right, a dummy outside each
plates = {}
for node in range(NODES):
    x, y, edge = place[node]
    name = f"XCP{node}"
    if name not in size:
        continue
    dimensions = size[name]
    width, length = dimensions
    if edge == "right":
        centres = {"dummy_top": (x, y + 1.5 * SPACING), "P": (x, y + 0.5 * SPACING),
                   "N": (x, y - 0.5 * SPACING), "dummy_bottom": (x, y - 1.5 * SPACING)}
    else:
        centres = {"dummy_left": (x - 1.5 * SPACING, y), "N": (x - 0.5 * SPACING, y),
                   "P": (x + 0.5 * SPACING, y), "dummy_right": (x + 1.5 * SPACING, y)}
    boxes = {part: capacitor(cx, cy, dimensions) for part, (cx, cy) in centres.items()}
    plates[node] = boxes

    # tie the dummies, then lay the Metal5 plane under the group and down to its rail
    if edge == "right":
        low, _ = tie_dummy(boxes["dummy_bottom"], "below")
        _, high = tie_dummy(boxes["dummy_top"], "above")
        plane = (x - width / 2 - PLATE_MARGIN, 0.0, x + width / 2 + PLATE_MARGIN, HEIGHT)
        kit.rect(cell, "Metal5", *plane)
        rail_via(plane[0], plane[2], 0.0, RAIL)
        rail_via(plane[0], plane[2], HEIGHT - RAIL, HEIGHT)
    else:
        left, _ = tie_dummy(boxes["dummy_left"], "left")
        _, right = tie_dummy(boxes["dummy_right"], "right")
        half = length / 2 + PLATE_MARGIN
        if edge == "bottom":
            plane = (left - PLATE_MARGIN, 0.0, right + PLATE_MARGIN, y + half)
            rail_via(plane[0], plane[2], 0.0, RAIL)
        else:
            plane = (left - PLATE_MARGIN, y - half, right + PLATE_MARGIN, HEIGHT)
            rail_via(plane[0], plane[2], HEIGHT - RAIL, HEIGHT)
        kit.rect(cell, "Metal5", *plane)

# strap each plate to TopMetal2 and run its port out to the edge
ports = {}
for node, boxes in plates.items():
    _, _, edge = place[node]
    for side in ("P", "N"):
        px0, py0, px1, py1 = boxes[side]
        mx, my = (px0 + px1) / 2, (py0 + py1) / 2
        if edge == "right":
            kit.via(cell, "TopMetal1", "TopMetal2", px0, my - STRAP / 2, px1, my + STRAP / 2)
            kit.rect(cell, "TopMetal2", mx, my - STRAP / 2, right_edge, my + STRAP / 2)
            kit.label(cell, "TopMetal2", f"{side}{node}", right_edge - STRAP / 2, my)
        else:
            kit.via(cell, "TopMetal1", "TopMetal2", mx - STRAP / 2, py0, mx + STRAP / 2, py1)
            end = 0.0 if edge == "bottom" else HEIGHT
            kit.rect(cell, "TopMetal2", mx - STRAP / 2, my, mx + STRAP / 2, end)
            kit.label(cell, "TopMetal2", f"{side}{node}", mx, end + (STRAP / 2 if end == 0.0 else -STRAP / 2))
        ports[side, node] = (mx, my)

# trim bank: a column of branches a node, drawn once about the node's centre and placed
# turned so that it grows from the node's capacitors into the middle of the leaf


def bank_bits(node):
    """Bits whose branches sit at a node, biggest first, with MIM side and switch sizes."""
    found = []
    for bit in range(6, -1, -1):
        mims = {side: size.get(f"XT{side}{node}B{bit}") for side in "PN"}
        switches_here = {side: switch.get(f"XS{side}{node}B{bit}") for side in "PN"}
        if mims["P"] is None and mims["N"] is None:
            continue
        if mims["P"] != mims["N"] or switches_here["P"] != switches_here["N"] or switches_here["P"] is None:
            sys.exit(f"error: bit {bit} at node {node} needs equal P and N branches with switches")
        width, length = mims["P"]
        if width != length:
            sys.exit(f"error: bit {bit} MIM at node {node} is not square")
        found.append((bit, width, switches_here["P"]))
    return found


def line_x(bit):
    """A TRIM line's offset from the column's centre."""
    return (bit - 3) * LINE_PITCH


def bank_column(node, bits, spine_reach, strap_reach, plane_via):
    """Branches of one node, P right of the centre and N left; returns the cell and its length."""
    column = gdstk.Cell(f"jali_ladder_bank{node}")
    y = 0.0
    sources = []
    oxide = {1: [], -1: []}
    outer = {1: 0.0, -1: 0.0}
    rows = []
    for bit, mim_side, (width, length, fingers) in bits:
        device = kit.device("nmosHV", w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        active_height = width / fingers
        height = max(mim_side + 2 * PLATE_MARGIN, GATE_ROOM + active_height + 0.9)
        rows.append((bit, mim_side, device, active_height, y, height))
        y += height + ROW_GAP
    total = y - ROW_GAP

    for sign in (1, -1):
        spine = sign * SPACING / 2
        for bit, mim_side, device, active_height, row_y, height in rows:
            middle = row_y + height / 2
            master = kit.device("cmim", w=f"{mim_side:g}u", l=f"{mim_side:g}u")
            kit.place(column, master, spine - mim_side / 2, middle - mim_side / 2)
            plate_edge = spine + sign * (mim_side / 2 + PLATE_MARGIN)

            # switch outside the stack, its sources on the even strips and drains on the odd
            stack_x = plate_edge + sign * (TAB + VIA_STACK / 2)
            active_y = row_y + GATE_ROOM
            placed = kit.place(column, device, 0, 0)
            ax0, _, ax1, _ = kit.shapes(placed, "Activ")[1]
            inner_active = stack_x + sign * (VIA_STACK / 2 + DEVICE_GAP)
            left = inner_active if sign > 0 else inner_active - (ax1 - ax0)
            placed.origin = (kit.snap(left - ax0), kit.snap(active_y))
            oxide[sign] += kit.shapes(placed, "ThickGateOx")
            strips = kit.shapes(placed, "Metal1")
            active_top = active_y + active_height
            outer[sign] = max(outer[sign], abs(left + (ax1 - ax0) if sign > 0 else left))

            # drains up to a bar over the active, and the bar in to the bottom plate's stack
            bar_y0, bar_y1 = active_top + 0.3, active_top + 0.6
            drains = strips[1::2]
            for strip in drains:
                kit.rect(column, "Metal1", strip[0], strip[3], strip[2], bar_y1)
            far = drains[-1][2] if sign > 0 else drains[0][0]
            kit.rect(column, "Metal1", stack_x - sign * VIA_STACK / 2, bar_y0, far, bar_y1)
            stack_y = (bar_y0 + bar_y1) / 2
            kit.via(column, "Metal1", "Metal5", stack_x - VIA_STACK / 2, stack_y - VIA_STACK / 2,
                    stack_x + VIA_STACK / 2, stack_y + VIA_STACK / 2)
            kit.rect(column, "Metal5", plate_edge - sign * 1.0, min(middle, stack_y - VIA_STACK / 2),
                     stack_x + sign * VIA_STACK / 2, max(middle, stack_y + VIA_STACK / 2))

            # sources out to the GND strap on Metal2, across the drains at mid height
            source_y = active_y + active_height / 2
            for strip in strips[0::2]:
                tailrow.via1(column, (strip[0] + strip[2]) / 2, source_y)
            inner_source = strips[0] if sign > 0 else strips[-1]
            sources.append((sign, (inner_source[0] + inner_source[2]) / 2, source_y))

            # gate bar under the fingers, its pad in to the bit's TRIM line on Metal2
            pad = tailrow.gate(column, placed, top=False)
            pad_x, pad_y = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
            tailrow.via1(column, pad_x, pad_y)
            target = line_x(bit)
            kit.rect(column, "Metal2", min(pad_x, target) - 0.15, pad_y - 0.15, max(pad_x, target) + 0.15,
                     pad_y + 0.15)
            kit.via(column, "Metal2", "Metal4", target - LINE_WIDTH / 2, pad_y - LINE_WIDTH / 2,
                    target + LINE_WIDTH / 2, pad_y + LINE_WIDTH / 2)
            kit.rect(column, "Metal3", target - M3_PAD / 2, pad_y - M3_PAD / 2, target + M3_PAD / 2,
                     pad_y + M3_PAD / 2)

        # spine over the side's MIMs, back to the node's own plate
        kit.rect(column, "TopMetal1", spine - SPINE / 2, -spine_reach, spine + SPINE / 2, total)

        # thick oxide over the side's switches
        kit.rect(column, "ThickGateOx", min(b[0] for b in oxide[sign]), min(b[1] for b in oxide[sign]),
                 max(b[2] for b in oxide[sign]), max(b[3] for b in oxide[sign]))

    # GND straps over substrate ties, run back to the rail or the node's plane
    strap = max(outer.values()) + STRAP_GAP
    for sign, x, y in sources:
        kit.rect(column, "Metal2", x, y - 0.15, sign * (strap + GND_STRAP / 2), y + 0.15)
    for sign in (1, -1):
        x0, x1 = sorted((sign * strap, sign * (strap + GND_STRAP)))
        kit.ptap(column, x0, 0.0, x1, total)
        kit.via(column, "Metal1", "Metal2", x0, 0.0, x1, total)
        for metal in ("Metal1", "Metal2"):
            kit.rect(column, metal, x0, -strap_reach, x1, 0.0)
        if plane_via:
            kit.via(column, "Metal2", "Metal5", x0, -strap_reach, x1, -strap_reach + 2.0)
    return column, total, strap + GND_STRAP


bank_reach = {}
for node in range(1, NODES - 1):
    bits = bank_bits(node)
    if not bits:
        continue
    x, y, edge = place[node]
    plate_half = size[f"XCP{node}"][1] / 2 + PLATE_MARGIN
    if edge == "right":
        start = x - plate_half - BANK_GAP
        spine_reach = x - start
        strap_reach = BANK_GAP + 2.0
        bank, length, half = bank_column(node, bits, spine_reach, strap_reach, True)
        cell.add(gdstk.Reference(bank, (start, y), rotation=1.5707963267948966))
    else:
        start = y + plate_half + BANK_GAP if edge == "bottom" else y - plate_half - BANK_GAP
        spine_reach = abs(start - y)
        strap_reach = start if edge == "bottom" else HEIGHT - start
        bank, length, half = bank_column(node, bits, spine_reach, strap_reach, False)
        cell.add(gdstk.Reference(bank, (x, start), x_reflection=(edge == "top")))
    bank_reach[node] = (start, length)
    print(f"node {node} bank: bits {', '.join(str(bit) for bit, _, _ in bits)}, {length:.1f} um long, "
          f"{2 * half:.1f} um wide")

# TRIM lines: Metal3 down from the top edge and along the middle, Metal4 through each pair of columns
trim_y = {bit: HEIGHT / 2 + line_x(bit) for bit in range(7)}
node_3_start, node_3_length = bank_reach[3]
node_3_end = node_3_start - node_3_length
for bit in range(7):
    x = TRIM_LEFT + bit * LINE_PITCH
    y = trim_y[bit]
    kit.rect(cell, "Metal3", x - LINE_WIDTH / 2, y - LINE_WIDTH / 2, x + LINE_WIDTH / 2, HEIGHT)
    kit.label(cell, "Metal3", f"TRIM{bit}", x, HEIGHT - 0.5)
    kit.rect(cell, "Metal3", x - LINE_WIDTH / 2, y - LINE_WIDTH / 2, node_3_end + LINE_WIDTH, y + LINE_WIDTH / 2)
    kit.via(cell, "Metal3", "Metal4", node_3_end, y - LINE_WIDTH / 2, node_3_end + LINE_WIDTH, y + LINE_WIDTH / 2)
    kit.rect(cell, "Metal4", node_3_end, y - LINE_WIDTH / 2, node_3_start, y + LINE_WIDTH / 2)
    for index in (1, 2):
        column_x = place[index][0] + line_x(bit)
        bottom_start, _ = bank_reach[index]
        top_start, _ = bank_reach[NODES - 1 - index]
        kit.rect(cell, "Metal4", column_x - LINE_WIDTH / 2, bottom_start, column_x + LINE_WIDTH / 2, top_start)
        kit.via(cell, "Metal3", "Metal4", column_x - LINE_WIDTH / 2, y - LINE_WIDTH / 2,
                column_x + LINE_WIDTH / 2, y + LINE_WIDTH / 2)

# far end: no capacitor, its ports run down from the top edge
far = NODES - 1
x6 = column[0]
if ("P", far) not in ports:
    for side, offset in (("N", -0.5), ("P", 0.5)):
        mx = x6 + offset * SPACING
        kit.label(cell, "TopMetal2", f"{side}{far}", mx, HEIGHT - STRAP / 2)
        ports[side, far] = (mx, HEIGHT)

# exits of both ends to the left edge
# N sits left of P, so P turns past N's end and runs EXIT_STEP plus SPACING further;
# N carries a dead-end spur of that length beside its exit, so both lines hold the same metal.
exits = {
    0: {"N": NEAR_EXIT - EXIT_STEP / 2, "P": NEAR_EXIT + EXIT_STEP / 2, "spur": NEAR_EXIT - 1.5 * EXIT_STEP},
    far: {"N": FAR_EXIT + EXIT_STEP / 2, "P": FAR_EXIT - EXIT_STEP / 2, "spur": FAR_EXIT + 1.5 * EXIT_STEP},
}
if exits[0]["spur"] - STRAP / 2 < max(box[3] for box in plates[0].values()) + STRAP:
    sys.exit("error: the near exits sit too close over the node 0 plates")
line_length = {}
for node, levels in exits.items():
    for side in ("N", "P"):
        mx, my = ports[side, node]
        level = levels[side]
        kit.rect(cell, "TopMetal2", mx - STRAP / 2, max(0.0, min(my, level) - STRAP / 2),
                 mx + STRAP / 2, min(HEIGHT, max(my, level) + STRAP / 2))
        kit.rect(cell, "TopMetal2", 0.0, level - STRAP / 2, mx + STRAP / 2, level + STRAP / 2)
        kit.label(cell, "TopMetal2", f"{side}{node}", STRAP / 2, level)
        line_length[side, node] = abs(my - level) + mx
    # the spur leaves N's own stub where it passes
    mx, _ = ports["N", node]
    spur = levels["spur"]
    kit.rect(cell, "TopMetal2", mx - spur_length, spur - STRAP / 2, mx + STRAP / 2, spur + STRAP / 2)
    line_length["N", node] += spur_length
for node in exits:
    difference = line_length["P", node] - line_length["N", node]
    print(f"node {node} exits: P {line_length['P', node]:.2f} um, N {line_length['N', node]:.2f} um with its spur")
    if abs(difference) > 0.5:
        sys.exit(f"error: P{node} and N{node} exits differ by {difference:.2f} um")

# rails: GND along both edges, VCC under the top one over the terminations
vcc_top = HEIGHT - RAIL - RAIL_GAP
vcc_bottom = vcc_top - RAIL
for y0, y1 in ((0.0, RAIL), (HEIGHT - RAIL, HEIGHT)):
    kit.via(cell, "Metal1", "Metal2", 0.0, y0, right_edge, y1)
    kit.ptap(cell, 0.5, y0 + (RAIL - TIE) / 2, right_edge - 0.5, y1 - (RAIL - TIE) / 2)

# terminations beside the far end's stubs, N's to the left and P's to the right
width, length = size["XRP6"]
master = kit.device("rppd", w=f"{width:g}u", l=f"{length:g}u")
vcc_right = 0.0
for side, direction in (("N", -1), ("P", 1)):
    mx, _ = ports[side, far]
    placed = kit.place(cell, master, 0, 0)
    x0, y0, x1, y1 = kit.bbox(placed)
    body = x1 - x0
    left = mx + STACK / 2 + 1.0 if direction > 0 else mx - STACK / 2 - 1.0 - body
    bottom = exits[far]["spur"] + STRAP / 2 + 3.0
    placed.origin = (kit.snap(left - x0), kit.snap(bottom - y0))
    (bx0, by0, bx1, by1), (tx0, ty0, tx1, ty1) = kit.shapes(placed, "Metal1")
    # bottom head to the stub through a stack, top head up to VCC
    stack_y = (by0 + by1) / 2
    kit.via(cell, "Metal1", "TopMetal2", mx - STACK / 2, stack_y - STACK / 2, mx + STACK / 2, stack_y + STACK / 2)
    kit.rect(cell, "Metal1", min(bx0, mx - STACK / 2), by0, max(bx1, mx + STACK / 2), by1)
    kit.rect(cell, "Metal1", tx0, ty0, tx1, vcc_bottom)
    vcc_right = max(vcc_right, x1 - x0 + left)
vcc_right += 2.0
kit.via(cell, "Metal1", "Metal2", 0.0, vcc_bottom, vcc_right, vcc_top)

# labels of the supplies
kit.label(cell, "Metal2", "VCC", RAIL / 2, (vcc_bottom + vcc_top) / 2)
kit.label(cell, "Metal2", "GND", RAIL / 2, RAIL / 2)
print(f"coil ports at {PITCH:g} um pitch: bottom {', '.join(f'{x:.1f}' for x in column)}, right edge at {right_edge:.1f}")
kit.write(cell)
