# jali_ladder layout

import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

SCHEMATIC = os.path.join(kit.ROOT, "cells", "jali_ladder.spice")
NODES = 7

MIM_GAP = 2.0          # between capacitors along a row
PLATE_MARGIN = 0.6     # Metal5 bottom plate beyond the MIM
TIE_GAP = 1.7          # dummy tie pad to its MIM, keeps TopMetal1 1.64 um off the plate
TIE_PAD = 2.0
STRAP = 2.0            # TopMetal2 straps and tracks, its minimum width
TRACK_FAR = 5.0        # P6 and N6 returns, from the midline
TRACK_NEAR = 11.0      # P0 and N0 exits, from the midline
CHANNEL = 13.0         # row planes, from the midline
STACK_GAP = 0.3        # via stack to the termination contact
RESISTOR_GAP = 2.0
SUPPLY_STRAP = 2.0
RAIL = 4.0
RAIL_GAP = 1.5
TIE = 1.0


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


# read the device sizes
size = sizes()
for node in range(NODES):
    if size.get(f"XCP{node}") != size.get(f"XCN{node}"):
        sys.exit(f"error: {SCHEMATIC} needs XCP{node} and XCN{node} of one size, since the rows mirror")
    if f"XCP{node}" not in size and node != NODES - 1:
        sys.exit(f"error: {SCHEMATIC} has no XCP{node}; only the far end may go without a capacitor")
if size.get("XRP6") is None or size["XRP6"] != size.get("XRN6"):
    sys.exit(f"error: {SCHEMATIC} needs XRP6 and XRN6 of one size")
print(f"read {len(size)} device sizes from {os.path.relpath(SCHEMATIC, kit.ROOT)}")

# draw about the midline between the rows, then move the leaf up
cell = gdstk.Cell("jali_ladder_centred")

# lay out a row, a dummy at each end
# A far end whose device load fills its half section has no capacitor, only a
# port slot, and the dummy takes the last capacitor's size.
drawn = [node for node in range(NODES) if f"XCP{node}" in size]
row = [("dummy", size["XCP0"])] + [(node, size.get(f"XCP{node}")) for node in range(NODES)] \
    + [("dummy", size[f"XCP{drawn[-1]}"])]
row_height = max(dimensions[1] for _, dimensions in row if dimensions)
row_middle = CHANNEL + PLATE_MARGIN + row_height / 2
row_left = TIE_GAP + TIE_PAD + TIE_GAP
slots = []
x = row_left
for node, dimensions in row:
    width, length = dimensions or (STRAP + MIM_GAP, 0.0)
    slots.append((node, x, width, length))
    x += width + MIM_GAP
row_right = x - MIM_GAP + TIE_GAP + TIE_PAD + TIE_GAP

# place both rows, N mirrored under P
plates = []
ports_only = []
for node, x0, width, length in slots:
    if length == 0.0:
        ports_only.append((node, x0 + width / 2))
        continue
    master = kit.device("cmim", w=f"{width:g}u", l=f"{length:g}u")
    for sign in (1, -1):
        placed = kit.place(cell, master, x0, sign * row_middle - length / 2)
        plates.append((node, sign, x0, width, kit.shapes(placed, "TopMetal1")[0]))

# join the bottom plates into one GND plane a row
plane_outer = row_middle + row_height / 2 + PLATE_MARGIN
for sign in (1, -1):
    kit.rect(cell, "Metal5", row_left - TIE_GAP - TIE_PAD, sign * CHANNEL, row_right, sign * plane_outer)

# strap each top plate and run its coil port out to the edge
top_rail = plane_outer + RAIL_GAP
top_edge = top_rail + RAIL
centres = {}
for node, sign, x0, width, (px0, py0, px1, py1) in plates:
    if node == "dummy":
        continue
    centre = centres[node] = (px0 + px1) / 2
    kit.via(cell, "TopMetal1", "TopMetal2", centre - STRAP / 2, py0, centre + STRAP / 2, py1)
    kit.rect(cell, "TopMetal2", centre - STRAP / 2, (py0 + py1) / 2, centre + STRAP / 2, sign * top_edge)
    kit.label(cell, "TopMetal2", f"{'P' if sign > 0 else 'N'}{node}", centre, sign * (top_edge - STRAP / 2))

# run the coil ports of a node without a capacitor from its return track
for node, centre in ports_only:
    centres[node] = centre
    for sign, side in ((1, "P"), (-1, "N")):
        kit.rect(cell, "TopMetal2", centre - STRAP / 2, sign * TRACK_FAR, centre + STRAP / 2, sign * top_edge)
        kit.label(cell, "TopMetal2", f"{side}{node}", centre, sign * (top_edge - STRAP / 2))

# tie each dummy's top plate to the plane beside it
for node, sign, x0, width, (px0, py0, px1, py1) in plates:
    if node != "dummy":
        continue
    left_end = x0 < row_left + 1
    pad = x0 - TIE_GAP - TIE_PAD if left_end else x0 + width + TIE_GAP
    middle = (py0 + py1) / 2
    kit.via(cell, "Metal5", "TopMetal2", pad, middle - TIE_PAD / 2, pad + TIE_PAD, middle + TIE_PAD / 2)
    kit.via(cell, "TopMetal1", "TopMetal2", px0, middle - STRAP / 2, px1, middle + STRAP / 2)
    kit.rect(cell, "TopMetal2", pad, middle - STRAP / 2, px0 if left_end else px1, middle + STRAP / 2)

# place the terminations past the right dummies
# Their bodies turn along the row, so the return track meets one end and VCC the other.
terminations = {}
resistor_x = row_right + RESISTOR_GAP
for sign, name in ((1, "XRP6"), (-1, "XRN6")):
    width, length = size[name]
    master = kit.device("rppd", w=f"{width:g}u", l=f"{length:g}u")
    placed = kit.place(cell, master, 0, 0, rotation=1)
    x0, y0, x1, y1 = kit.bbox(placed)
    placed.origin = (kit.snap(resistor_x - x0), kit.snap(sign * TRACK_FAR - (y0 + y1) / 2))
    terminations[sign] = kit.shapes(placed, "Metal1")

# run the far-end returns and the near-end exits to the left edge
far_end = NODES - 1
for sign, side in ((1, "P"), (-1, "N")):
    (ax0, ay0, ax1, ay1), _ = terminations[sign]
    far = sign * TRACK_FAR
    near = sign * TRACK_NEAR
    stack = ax0 - STACK_GAP
    kit.rect(cell, "TopMetal2", 0, far - STRAP / 2, stack, far + STRAP / 2)
    kit.via(cell, "Metal1", "TopMetal2", stack - STRAP, far - STRAP / 2, stack, far + STRAP / 2)
    kit.rect(cell, "Metal1", stack - STRAP, ay0, ax1, ay1)
    kit.rect(cell, "TopMetal2", 0, near - STRAP / 2, centres[0] + STRAP / 2, near + STRAP / 2)
    for node, level in ((0, near), (far_end, far)):
        if node in dict(ports_only):
            continue
        kit.rect(cell, "TopMetal2", centres[node] - STRAP / 2, level, centres[node] + STRAP / 2,
                 sign * row_middle)
    kit.label(cell, "TopMetal2", f"{side}0", STRAP / 2, near)
    kit.label(cell, "TopMetal2", f"{side}{far_end}", STRAP / 2, far)

# bring VCC down to the terminations
supply_x = max(box[2] for boxes in terminations.values() for box in boxes) + 1.0
for sign in (1, -1):
    _, (bx0, by0, bx1, by1) = terminations[sign]
    kit.rect(cell, "Metal1", bx0, by0, supply_x + SUPPLY_STRAP, by1)
    kit.via(cell, "Metal1", "Metal2", supply_x, by0, supply_x + SUPPLY_STRAP, by1)
kit.rect(cell, "Metal2", supply_x, -TRACK_FAR - RESISTOR_GAP - 0.5, supply_x + SUPPLY_STRAP, top_rail)

# join both planes to the GND rail on the right
ground_x = supply_x + SUPPLY_STRAP + 1.0
right_edge = ground_x + SUPPLY_STRAP
for sign in (1, -1):
    kit.rect(cell, "Metal5", row_right, sign * CHANNEL, right_edge, sign * plane_outer)
kit.rect(cell, "Metal5", ground_x, -top_edge, right_edge, plane_outer)
kit.via(cell, "Metal2", "Metal5", ground_x, -top_edge, right_edge, -top_rail)

# draw the rails and the substrate tie
kit.via(cell, "Metal1", "Metal2", 0, top_rail, right_edge, top_edge)
kit.via(cell, "Metal1", "Metal2", 0, -top_edge, right_edge, -top_rail)
kit.ptap(cell, 0.5, -top_edge + (RAIL - TIE) / 2, right_edge - 0.5, -top_rail - (RAIL - TIE) / 2)
kit.label(cell, "Metal2", "VCC", RAIL / 2, top_edge - RAIL / 2)
kit.label(cell, "Metal2", "GND", RAIL / 2, -top_edge + RAIL / 2)

# move the origin to the lower left corner
leaf = gdstk.Cell("jali_ladder")
leaf.add(gdstk.Reference(cell, (0, top_edge)))
kit.write(leaf)
