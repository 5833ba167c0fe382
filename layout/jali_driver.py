# jali_driver layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import tailrow  # noqa: E402

UNITS = 16             # 16 x 0.5 mA, the 8 mA tail
NX = 4                 # two Nx=4 a side, as the schematic has them
NPN_PITCH = 10.55      # emitter strip 7.4 um, rings overlapping as in jali_buf
NPN_CENTRE = 2.775     # emitter strip centre from the device origin
PAIR_GAP = 8.0         # TAIL bus to the pair, room for the base buses
BASE_OFFSET = 3.0
COLLECTOR_OFFSET = 3.8
EDGE_MARGIN = 2.5      # outer devices to the side edges
RAIL = 3.0
TIE = 1.0
RAIL_GAP = 1.1         # rail to source active, room for the NB gate contacts


BUS = 8.0              # collector buses, 8 mA at 1 mA/um
BUS_GAP = 2.0
BASE_BUS = 0.5
BASE_GAP = 2.5
TAIL_BUS = 4.0         # TAIL bus, 8 mA fed from both halves
TAIL_TRUNK = 8.0       # TAIL trunk, 8 mA
STUB = 4.0             # collector stubs, 4 mA a device

cell = gdstk.Cell("jali_driver_body")



def via1(x, y):
    """One Via1 with its landings at (x, y)."""
    tailrow.via1(cell, x, y)


# draw the tail row, a dummy column at each end
tail = tailrow.draw(cell, UNITS, RAIL, RAIL + RAIL_GAP, TAIL_BUS)
nb_y, vc_y0, vc_y1, tail_y0, tail_y1 = tail.nb_y, tail.vc_y0, tail.vc_y1, tail.tail_y0, tail.tail_y1

# place the pair, P N N P
pair_y = tail_y1 + PAIR_GAP
npn = kit.device("npn13G2", Nx=NX)
pair = tailrow.pair(cell, npn, NPN_PITCH, NPN_CENTRE, pair_y, tail, TAIL_TRUNK)

# run the bases down to buses of one length, both out to the left
# INP takes the nearer bus. Every stub runs on Metal1 down to the farther bus, so
# each input crosses the other's bus twice and both see the same wiring.
base_near = pair_y - BASE_OFFSET
base_far = base_near - BASE_GAP
right_edge = max(1.5 * NPN_PITCH + 6.2, (UNITS + 2) * tailrow.UNIT_PITCH / 2) + EDGE_MARGIN
left_edge = -right_edge
outer = [x for side, x, *_ in pair if side == "P"]
for side, x, base, collector, _ in pair:
    level = base_near if side == "P" else base_far
    kit.rect(cell, "Metal1", x - 0.25, base_far - BASE_BUS / 2, x + 0.25, base[3])
    kit.via(cell, "Metal1", "Metal3", x - 0.25, level - BASE_BUS / 2, x + 0.25, level + BASE_BUS / 2)
for net, level in (("INP", base_near), ("INN", base_far)):
    kit.rect(cell, "Metal3", left_edge, level - BASE_BUS / 2, outer[1] + 0.25, level + BASE_BUS / 2)
    kit.label(cell, "Metal3", net, left_edge + 0.5, level)

# run the collectors up to buses of one length, both out to the right
# OUTN takes the nearer bus, and the OUTP stubs pass under it on Metal2.
collector_near = pair_y + COLLECTOR_OFFSET + BUS / 2
collector_far = collector_near + BUS + BUS_GAP
levels = {"OUTN": collector_near, "OUTP": collector_far}
for side, x, base, collector, _ in pair:
    level = levels["OUTN" if side == "P" else "OUTP"]
    kit.rect(cell, "Metal1", x - STUB / 2, collector[1], x + STUB / 2, collector[3] + 0.9)
    kit.via(cell, "Metal1", "Metal2", x - STUB / 2, collector[3] + 0.2, x + STUB / 2, collector[3] + 0.9)
    kit.rect(cell, "Metal2", x - STUB / 2, collector[3] + 0.2, x + STUB / 2, level + BUS / 2)
    kit.via(cell, "Metal2", "Metal3", x - STUB / 2, level - BUS / 2, x + STUB / 2, level + BUS / 2)
for net, level in levels.items():
    kit.rect(cell, "Metal3", outer[0] - STUB / 2, level - BUS / 2, right_edge, level + BUS / 2)
    kit.label(cell, "Metal3", net, right_edge - 0.5, level)

# draw the rails and the substrate tie
top_rail = collector_far + BUS / 2 + 1.0
top_edge = top_rail + RAIL
kit.via(cell, "Metal1", "Metal2", left_edge, 0, right_edge, RAIL)
kit.rect(cell, "Metal2", left_edge, top_rail, right_edge, top_edge)
kit.ptap(cell, left_edge + 0.5, (RAIL - TIE) / 2, right_edge - 0.5, (RAIL + TIE) / 2)
kit.label(cell, "Metal2", "VCC", left_edge + RAIL / 2, top_edge - RAIL / 2)
kit.label(cell, "Metal2", "GND", left_edge + RAIL / 2, RAIL / 2)

# bring NB and VC out to the left edge
kit.rect(cell, "Metal2", left_edge, nb_y - 0.2, tail.nb_pads[-1][2] + 0.1, nb_y + 0.2)
kit.rect(cell, "Metal1", left_edge, vc_y0, tail.vc_pads[-1][2], vc_y1)
kit.label(cell, "Metal2", "NB", left_edge + 0.2, nb_y)
kit.label(cell, "Metal1", "VC", left_edge + 0.2, (vc_y0 + vc_y1) / 2)

# move the origin to the lower left corner
leaf = gdstk.Cell("jali_driver")
leaf.add(gdstk.Reference(cell, (-left_edge, 0)))
kit.write(leaf)
