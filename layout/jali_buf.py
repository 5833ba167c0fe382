# jali_buf layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import levelshift  # noqa: E402
import tailrow  # noqa: E402

UNITS = 4
NPN_PITCH = 5.0        # the kit's npn13G2 rings may overlap at this pitch
PAIR_GAP = 8.0         # TAIL bus to the pair, room for the base buses
BASE_OFFSET = 3.0
COLLECTOR_OFFSET = 3.8
EDGE_MARGIN = 3.5      # outer devices to the side edges
RAIL = 3.0
TIE = 1.0
RAIL_GAP = 1.1         # rail to source active, room for the NB gate contacts


BUS = 2.0              # collector buses, 2 mA
BUS_GAP = 2.0
BASE_BUS = 0.5
BASE_GAP = 2.5
TAIL_BUS = 2.0
TAIL_TRUNK = 2.0
STUB = 1.0             # collector stubs, 1 mA
RISER = 2.0            # load risers, 2 mA
OUTPUT = 0.5
OUTPUT_X = 5.0         # OUTN and OUTP drops, between the inner and outer devices
LOAD_X = 4.5           # load and riser centres, clear of the inner collector stubs
RESISTOR_GAP = 1.5

# input level shift, a column right of the pair with P over N
JOG_X = 12.0           # base buses turn to their resistors
CAP = 12.9             # XCINP and XCINN, w = l
PLATE_MARGIN = 0.6     # Metal5 bottom plate beyond the MIM
PLATE_GAP = 2.0        # between the two bottom plates
COLUMN_X = 14.5        # left edge of the MIMs
HEAD_PAD = 1.0         # Metal1 beyond a resistor head, for its via stack
ISLAND = 2.2           # Metal5 landing of a top plate, beside its bottom plate
ISLAND_GAP = 0.4

cell = gdstk.Cell("jali_buf_body")


def via1(x, y):
    """One Via1 with its landings at (x, y)."""
    tailrow.via1(cell, x, y)


# draw the tail row, a dummy column at each end
tail = tailrow.draw(cell, UNITS, RAIL, RAIL + RAIL_GAP, TAIL_BUS, ends=1)
nb_y, vc_y0, vc_y1, tail_y0, tail_y1 = tail.nb_y, tail.vc_y0, tail.vc_y1, tail.tail_y0, tail.tail_y1

# place the pair, P N N P
pair_y = tail_y1 + PAIR_GAP
npn = kit.device("npn13G2", Nx=1)
pair = tailrow.pair(cell, npn, NPN_PITCH, 0, pair_y, tail, TAIL_TRUNK)

# run the bases down to buses of one length, both out to the right
# BASEP takes the nearer bus. Every stub runs on Metal1 down to the farther bus, so
# each base crosses the other's bus twice and both see the same wiring.
base_near = pair_y - BASE_OFFSET
base_far = base_near - BASE_GAP
left_edge = -(2 * NPN_PITCH + EDGE_MARGIN)
outer = [x for side, x, *_ in pair if side == "P"]
for side, x, base, collector, _ in pair:
    level = base_near if side == "P" else base_far
    kit.rect(cell, "Metal1", x - 0.25, base_far - BASE_BUS / 2, x + 0.25, base[3])
    kit.via(cell, "Metal1", "Metal3", x - 0.25, level - BASE_BUS / 2, x + 0.25, level + BASE_BUS / 2)
for net, level in (("BASEP", base_near), ("BASEN", base_far)):
    kit.rect(cell, "Metal3", outer[0] - 0.25, level - BASE_BUS / 2, JOG_X + BASE_BUS / 2, level + BASE_BUS / 2)
    kit.label(cell, "Metal3", net, JOG_X - 1.0, level)

# lift the shift units' drains to the base buses, P at the left end
for strip, level in zip(tail.end_drains, (base_near, base_far)):
    centre = (strip[0] + strip[2]) / 2
    x0, x1 = centre - 0.2, centre + 0.2
    if level == base_near:
        # meet the outer P base's via, which stands 0.05 um off
        x0 = min(x0, outer[0] - 0.25)
    kit.rect(cell, "Metal2", x0, tail.tail_y1 - 0.5, x1, level + BASE_BUS / 2)
    kit.via(cell, "Metal2", "Metal3", centre - 0.2, level - BASE_BUS / 2, centre + 0.2, level + BASE_BUS / 2)

# stack the shift capacitors right of the pair, mirrored about the base buses
# Each resistor lies under its own capacitor, which it shunts, so the plate
# over it adds only to that capacitor.
middle_y = (base_near + base_far) / 2
mim = kit.device("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u")
resistor = kit.device("rppd", w="2u", l="3.57u")
island_x0 = COLUMN_X + CAP + PLATE_MARGIN + ISLAND_GAP
island_x1 = island_x0 + ISLAND
right_edge = kit.snap(island_x1 + 0.5)
for net, base, level, sign in (("INP", "BASEP", base_near, 1), ("INN", "BASEN", base_far, -1)):
    mim_y0 = middle_y + PLATE_GAP / 2 + PLATE_MARGIN if sign > 0 else middle_y - PLATE_GAP / 2 - PLATE_MARGIN - CAP
    centre_y, base_pad, net_pad = levelshift.place(cell, mim, resistor, COLUMN_X, mim_y0, CAP)

    # turn the base bus to the resistor's base end
    kit.rect(cell, "Metal3", JOG_X - BASE_BUS / 2, min(level, centre_y) - BASE_BUS / 2, JOG_X + BASE_BUS / 2,
             max(level, centre_y) + BASE_BUS / 2)
    kit.rect(cell, "Metal3", JOG_X - BASE_BUS / 2, centre_y - BASE_BUS / 2, base_pad[0] + HEAD_PAD / 2,
             centre_y + BASE_BUS / 2)

    # take the top plate out to its landing, and the input to the right edge
    half = ISLAND / 2
    kit.rect(cell, "Metal4", net_pad[2] - HEAD_PAD, centre_y - half, island_x1, centre_y + half)
    kit.via(cell, "Metal3", "TopMetal1", island_x0, centre_y - half, island_x1, centre_y + half)
    kit.rect(cell, "TopMetal1", COLUMN_X + CAP - 1.0, centre_y - half, island_x1, centre_y + half)
    kit.rect(cell, "Metal3", island_x0, centre_y - BASE_BUS / 2, right_edge, centre_y + BASE_BUS / 2)
    kit.label(cell, "Metal3", net, right_edge - 0.5, centre_y)

# run the collectors up to buses of one length
# OUTN takes the nearer bus, and the OUTP stubs pass under it on Metal2.
collector_near = pair_y + COLLECTOR_OFFSET
collector_far = collector_near + BUS + BUS_GAP
levels = {"OUTN": collector_near, "OUTP": collector_far}
for side, x, base, collector, _ in pair:
    level = levels["OUTN" if side == "P" else "OUTP"]
    kit.rect(cell, "Metal1", x - 0.4, collector[1], x + 0.4, collector[3] + 0.9)
    kit.via(cell, "Metal1", "Metal2", x - 0.4, collector[3] + 0.2, x + 0.4, collector[3] + 0.9)
    kit.rect(cell, "Metal2", x - STUB / 2, collector[3] + 0.2, x + STUB / 2, level + BUS / 2)
    kit.via(cell, "Metal2", "Metal3", x - STUB / 2, level - BUS / 2, x + STUB / 2, level + BUS / 2)
for level in levels.values():
    kit.rect(cell, "Metal3", outer[0] - STUB / 2, level - BUS / 2, outer[1] + STUB / 2, level + BUS / 2)

# place the loads side by side, OUTN left, and the level shift over them
load = kit.device("rppd", w="4u", l="0.97u")
shift = kit.device("rppd", w="8u", l="4.34u")
load_y = collector_far + BUS / 2 + RESISTOR_GAP
loads = {}
for sign, net in ((-1, "OUTN"), (1, "OUTP")):
    placed = kit.place(cell, load, 0, 0)
    x0, _, x1, _ = kit.bbox(placed)
    placed.origin = (kit.snap(sign * LOAD_X - (x0 + x1) / 2), load_y)
    loads[net] = kit.shapes(placed, "Metal1")
load_top = kit.bbox(placed)[3]
placed = kit.place(cell, shift, 0, 0)
x0, y0, x1, _ = kit.bbox(placed)
placed.origin = (kit.snap(-(x0 + x1) / 2), kit.snap(load_top + RESISTOR_GAP - y0))
shift_bottom, shift_top = kit.shapes(placed, "Metal1")

# join SHIFT between the load tops and the shift bottom
for net, (bottom, top) in loads.items():
    kit.rect(cell, "Metal1", top[0], top[1], top[2], shift_bottom[3])
kit.rect(cell, "Metal1", loads["OUTN"][1][0], shift_bottom[1], loads["OUTP"][1][2], shift_bottom[3])

# drop each load to its bus, and each bus to its output at the bottom edge
for net, sign in (("OUTN", -1), ("OUTP", 1)):
    level = levels[net]
    bottom = loads[net][0]
    riser = sign * LOAD_X
    kit.via(cell, "Metal1", "Metal2", riser - RISER / 2, bottom[1], riser + RISER / 2, bottom[3] + 0.3)
    kit.rect(cell, "Metal2", riser - RISER / 2, level - BUS / 2, riser + RISER / 2, bottom[3] + 0.3)
    kit.via(cell, "Metal2", "Metal3", riser - RISER / 2, level - BUS / 2, riser + RISER / 2, level + BUS / 2)
    drop = sign * OUTPUT_X
    kit.via(cell, "Metal3", "Metal4", drop - OUTPUT / 2 - 0.1, level - BUS / 2, drop + OUTPUT / 2 + 0.1,
            level + BUS / 2)
    kit.rect(cell, "Metal4", drop - OUTPUT / 2, 0, drop + OUTPUT / 2, level)
    kit.label(cell, "Metal4", net, drop, 0.5)

# draw the rails and the substrate tie
top_rail = kit.bbox(placed)[3] + 0.5
top_edge = top_rail + RAIL
kit.rect(cell, "Metal1", shift_top[0], shift_top[1], shift_top[2], top_rail)
kit.via(cell, "Metal1", "Metal2", left_edge, 0, right_edge, RAIL)
kit.via(cell, "Metal1", "Metal2", left_edge, top_rail, right_edge, top_edge)
kit.ptap(cell, left_edge + 0.5, (RAIL - TIE) / 2, right_edge - 0.5, (RAIL + TIE) / 2)
kit.label(cell, "Metal2", "VCC", left_edge + RAIL / 2, top_edge - RAIL / 2)
kit.label(cell, "Metal2", "GND", left_edge + RAIL / 2, RAIL / 2)

# bring NB and VC out to the left edge
kit.rect(cell, "Metal2", left_edge, nb_y - 0.2, tail.nb_pads[-1][2] + 0.1, nb_y + 0.2)
kit.rect(cell, "Metal1", left_edge, vc_y0, tail.vc_pads[-1][2], vc_y1)
kit.label(cell, "Metal2", "NB", left_edge + 0.2, nb_y)
kit.label(cell, "Metal1", "VC", left_edge + 0.2, (vc_y0 + vc_y1) / 2)

# move the origin to the lower left corner
leaf = gdstk.Cell("jali_buf")
leaf.add(gdstk.Reference(cell, (-left_edge, 0)))
kit.write(leaf)
