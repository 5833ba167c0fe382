# jali_inv layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import levelshift  # noqa: E402

# pitches
UNIT_PITCH = 2.6        # tail and sink columns, room for a gate contact between two
NPN_PITCH = 6.7         # input pair, substrate rings abutted
HOLD_LEFT = 6.5         # left edge of the hold cascode rings
HOLD_GAP = 0.5          # between the two hold cascode rings
PAIR_GAP = 3.1          # hold cascodes to the input pair, room for the sink array beside the tail array
EDGE = 0.4              # right edge beyond the pair

# rails
GND_TOP = 3.0
VCC_HEIGHT = 4.0

# tail array, 10u/0.5u units with a dummy column at each end
# The column inside each dummy is the base shift unit of one side, P at the left.
TAIL_COLUMNS = 14
SHIFT_COLUMNS = {1: "P", 12: "N"}
SHIFT_PAD = (16.2, 16.8)                # shift unit drains, Metal1 to Metal3
SOURCE_Y = 4.1
CASCODE_Y = 10.3
TAIL_JOIN = (9.5, 9.8)                  # source drain to cascode source
EMITTER_BAR = (16.2, 16.8)              # cascode drains, Metal1
EMITTER_BUS = (16.2, 18.2)              # Metal2

# sink array, two rows of 10u/0.5u units with a dummy column at each end
SINK_COLUMNS = 13
SINK_X = 7.2
SINK_A_Y = 4.1
SINK_B_Y = 12.5
MIDDLE_BUS = (9.5, 12.1)                # row B sources, Metal2 to the dummies
MIDDLE_PAD = 11.76
SINK_BAR = (18.5, 19.1)                 # row B drains, Metal1
SINK_BUS = (18.5, 21.9)                 # Metal2 to Metal4

# hold switches
SWITCH_Y = 23.3
SWITCH_SOURCE = (22.3, 22.9)
SWITCH_DRAIN = (34.3, 34.9)

# rows of the hold cascodes and the input pair
ROW_Y = 38.55
IN_LOW = (32.5, 33.1)                   # Metal2 tracks
IN_HIGH = (34.1, 34.7)
OUT_LOW = (42.8, 44.8)                  # Metal3 and Metal4 tracks
OUT_HIGH = (47.8, 49.8)
LOAD_Y = 50.6
VCC_Y = 52.6

# divider and its foot at the left edge
DIVIDER_BOTTOM_X = 0.8
DIVIDER_ARM_X = {"N": 2.9, "P": 4.8}    # the arms from OUTN and OUTP
DIVIDER_ARM_Y = 28.4
DIVIDER_BOTTOM_Y = 13.0
DIVIDER_ROUTE = (2.2, 2.5)              # holdbase and holdfoot, Metal1
FOOT_X = 3.2
FOOT_Y = 4.1
FOOT_DRAIN_Y = 15.3

# control lines from the left edge
NS_Y = 3.74
NB_Y = 6.5
VC_Y = 14.46

# Swap both pairs of tracks at the middle of the pair, so that OUTP and OUTN
# (and INP and INN) run beside the same neighbours for the same length.
OUT_JOG = 2.6
IN_JOG = 1.2

# input level shift, a column right of the pair with N over P
CAP = 16.3                              # XCshiftP and XCshiftN, w = l
PLATE_MARGIN = 0.6                      # Metal5 bottom plate beyond the MIM
PLATE_GAP = 2.0
COLUMN_GAP = 3.0                        # pair edge to the MIMs, room for the base jogs
BASE_JOG = {"P": 0.3, "N": 1.3}         # from the pair edge
HEAD_PAD = 1.0                          # Metal1 beyond a resistor head, for its via stack
ISLAND = 2.2                            # Metal5 landing of a top plate, beside its bottom plate
ISLAND_GAP = 0.4

# wire widths
PAIR_COLLECTOR = 1.2
PAIR_BASE = 0.6
HOLD_COLLECTOR = 5.8                    # from the outer end of the collector strip
LOAD_WIDTH = 4.0
LOAD_STUB = 3.0
EMITTER_STRAP = 3.0
CONTROL = 0.4
PAD = (0.30, 0.36)                      # Metal1 over a gate contact, fits between two strips
VIA_PAD = 0.4
CONTACT_OFFSET = 0.75                   # gate contact beyond the last finger

PAIR = "PNNPPNNP"
OUT_TRACK = {("P", True): OUT_LOW, ("N", True): OUT_HIGH, ("P", False): OUT_HIGH, ("N", False): OUT_LOW}
IN_TRACK = {("P", True): IN_HIGH, ("N", True): IN_LOW, ("P", False): IN_LOW, ("N", False): IN_HIGH}

cell = gdstk.Cell("jali_inv")
unit = kit.device("nmosHV", w="10u", l="0.5u", ng="2")
foot_device = kit.device("nmosHV", w="20u", l="0.45u", ng="2")
switch = kit.device("nmosHV", w="100u", l="0.45u", ng="10")
npn = kit.device("npn13G2", Nx=1)
hold = kit.device("npn13G2", Nx=4)
load = kit.device("rppd", w="4u", l="1.27u")
shift_cap = kit.device("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u")
shift_resistor = kit.device("rppd", w="2u", l="2.8u")


def extent(master):
    """Left, right and middle x of a master's outline."""
    (left, _), (right, _) = master.bounding_box()
    return left, right, (left + right) / 2


def m1(x0, y0, x1, y1):
    kit.rect(cell, "Metal1", x0, y0, x1, y1)


def mos(master, x, y, rotation=0, mirror=False):
    """Place a MOS; returns its Metal1 strips and gate fingers, left to right."""
    placed = kit.place(cell, master, x, y, rotation, mirror)
    return kit.shapes(placed, "Metal1"), kit.shapes(placed, "GatPoly")


def bar_below(bottom):
    """Poly bar joining the finger ends under a row."""
    return (bottom - 0.62, bottom - 0.1)


def bar_above(top):
    """Poly bar joining the finger ends over a row."""
    return (top + 0.1, top + 0.62)


def gate_contact(x, y, top="Metal1"):
    """Contact a poly bar at (x, y) and take it up to a metal."""
    kit.rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    kit.rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    pad = (x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)
    m1(*pad)
    if top != "Metal1":
        kit.via(cell, "Metal1", "Metal2", *pad)
        half = VIA_PAD / 2
        kit.rect(cell, "Metal2", x - half, y - half, x + half, y + half)
        if top != "Metal2":
            kit.via(cell, "Metal2", top, x - half, y - half, x + half, y + half)


def dummy_column(x, y0, y1, bars):
    """Tie every strip and gate of a dummy column to GND under one Metal1 block."""
    m1(x, y0, x + unit_width, y1)
    for fingers, (bar0, bar1) in bars:
        kit.rect(cell, "GatPoly", fingers[0][0], bar0, fingers[-1][2], bar1)
        gate_contact((fingers[0][2] + fingers[-1][0]) / 2, (bar0 + bar1) / 2)


def stack(bottom, top, x0, y0, x1, y1):
    """Run a wire on several metals, its cuts kept back from the ends so that pieces can abut."""
    for metal in kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]:
        kit.rect(cell, metal, x0, y0, x1, y1)
    kit.via(cell, bottom, top, min(x0, x1) + 0.15, min(y0, y1) + 0.15, max(x0, x1) - 0.15, max(y0, y1) - 0.15)


# read the unit sizes from the kit's cells
unit_strips = kit.shapes(kit.place(gdstk.Cell("probe"), unit), "Metal1")
unit_width = unit_strips[-1][2] + unit_strips[0][0]
unit_height = unit_strips[0][3]
npn_left, npn_right, _ = extent(npn)
hold_left, hold_right, hold_middle = extent(hold)

# place the top row first, since it sets the width
hold_x = HOLD_LEFT - hold_left
hold_axis = hold_x + hold_right + HOLD_GAP / 2
pair_left = hold_axis + HOLD_GAP / 2 + hold_right - hold_left + PAIR_GAP
pair_x = [pair_left - npn_left + index * NPN_PITCH for index in range(len(PAIR))]
middle = pair_left + len(PAIR) * NPN_PITCH / 2
pair_edge = kit.snap(pair_left + len(PAIR) * NPN_PITCH + EDGE)
column_x = pair_edge + COLUMN_GAP
island_x0 = column_x + CAP + PLATE_MARGIN + ISLAND_GAP
island_x1 = island_x0 + ISLAND
width = kit.snap(island_x1 + 0.5)
height = VCC_Y + VCC_HEIGHT

# draw the rails and the substrate tie under GND
kit.via(cell, "Metal1", "Metal4", 0, 0, width, GND_TOP)
kit.ptap(cell, 0.5, 0.8, width - 0.5, 2.2)
kit.via(cell, "Metal1", "Metal4", 0, VCC_Y, width, height)

# draw the tail array under the middle of the pair
tail_x = kit.snap(middle - ((TAIL_COLUMNS - 1) * UNIT_PITCH + unit_width) / 2)
tail_right = tail_x + (TAIL_COLUMNS - 1) * UNIT_PITCH + unit_width
source_fingers, cascode_fingers, cascode_drains = [], [], []
shift_drains = {}
for column in range(TAIL_COLUMNS):
    x = tail_x + column * UNIT_PITCH
    source, source_gate = mos(unit, x, SOURCE_Y)
    cascode, cascode_gate = mos(unit, x, CASCODE_Y)
    if column in (0, TAIL_COLUMNS - 1):
        dummy_column(x, GND_TOP - 0.2, bar_above(CASCODE_Y + unit_height)[1] + 0.1,
                     [(source_gate, bar_below(SOURCE_Y)), (cascode_gate, bar_above(CASCODE_Y + unit_height))])
        continue
    source_fingers += source_gate
    cascode_fingers += cascode_gate

    # take the sources down to GND
    for strip in (source[0], source[2]):
        m1(strip[0], GND_TOP - 0.2, strip[2], SOURCE_Y)

    # join each source drain to its own cascode
    m1(source[1][0], SOURCE_Y + unit_height, source[1][2], TAIL_JOIN[1])
    m1(source[0][0], TAIL_JOIN[0], source[2][2], TAIL_JOIN[1])
    for strip in (cascode[0], cascode[2]):
        m1(strip[0], TAIL_JOIN[0], strip[2], CASCODE_Y)

    if column in SHIFT_COLUMNS:
        # lift the shift unit's drain to Metal3, for its base track
        side = SHIFT_COLUMNS[column]
        kit.label(cell, "Metal1", f"shift_tail{side}", x + unit_width / 2, sum(TAIL_JOIN) / 2)
        centre = (cascode[1][0] + cascode[1][2]) / 2
        m1(cascode[1][0], CASCODE_Y + unit_height, cascode[1][2], SHIFT_PAD[1])
        kit.via(cell, "Metal1", "Metal3", centre - 0.3, SHIFT_PAD[0], centre + 0.3, SHIFT_PAD[1])
        shift_drains[side] = centre
        continue

    # Name each join as in the schematic. The ten stacks are alike, so LVS
    # could not tell them apart, and the gate testbench probes tail1.
    kit.label(cell, "Metal1", f"tail{column - 1}", x + unit_width / 2, sum(TAIL_JOIN) / 2)

    # take the cascode drain up to the emitter bar
    m1(cascode[1][0], CASCODE_Y + unit_height, cascode[1][2], EMITTER_BAR[1])
    cascode_drains.append(cascode[1])

# merge the thick oxide over the array
kit.rect(cell, "ThickGateOx", tail_x - 0.27, SOURCE_Y - 0.52, tail_right + 0.27, CASCODE_Y + unit_height + 0.52)

# contact the tail gates in the middle gap
tail_gap = tail_x + (TAIL_COLUMNS // 2 - 1) * UNIT_PITCH + (unit_width + UNIT_PITCH) / 2
nb_bar, vc_bar = bar_below(SOURCE_Y), bar_above(CASCODE_Y + unit_height)
kit.rect(cell, "GatPoly", source_fingers[0][0], nb_bar[0], source_fingers[-1][2], nb_bar[1])
kit.rect(cell, "GatPoly", cascode_fingers[0][0], vc_bar[0], cascode_fingers[-1][2], vc_bar[1])
gate_contact(tail_gap, sum(nb_bar) / 2, "Metal4")
gate_contact(tail_gap, sum(vc_bar) / 2, "Metal4")

# run the emitter bus over the cascodes
left, right = cascode_drains[0][0], cascode_drains[-1][2]
m1(left, EMITTER_BAR[0], right, EMITTER_BAR[1])
kit.via(cell, "Metal1", "Metal2", left, EMITTER_BAR[0], right, EMITTER_BAR[1])
kit.rect(cell, "Metal2", left, EMITTER_BUS[0], right, EMITTER_BUS[1])

# draw the sink array under the hold path
sink_right = SINK_X + (SINK_COLUMNS - 1) * UNIT_PITCH + unit_width
sink_fingers_a, sink_fingers_b, sink_drains = [], [], []
for column in range(SINK_COLUMNS):
    x = SINK_X + column * UNIT_PITCH
    row_a, gate_a = mos(unit, x, SINK_A_Y)
    row_b, gate_b = mos(unit, x, SINK_B_Y)
    if column in (0, SINK_COLUMNS - 1):
        top = SWITCH_SOURCE[1] if column else bar_above(SINK_B_Y + unit_height)[1] + 0.1
        dummy_column(x, GND_TOP - 0.2, top,
                     [(gate_a, bar_below(SINK_A_Y)), (gate_b, bar_above(SINK_B_Y + unit_height))])
        kit.rect(cell, "Metal2", x, GND_TOP - 0.2, x + unit_width, GND_TOP + 0.2)
        kit.via(cell, "Metal1", "Metal2", x, GND_TOP + 0.2, x + unit_width, MIDDLE_BUS[1])
        continue
    sink_fingers_a += gate_a
    sink_fingers_b += gate_b

    # take row A sources to GND and row B sources to the middle bus
    for strip in (row_a[0], row_a[2]):
        m1(strip[0], GND_TOP - 0.2, strip[2], SINK_A_Y)
    for strip in (row_b[0], row_b[2]):
        centre = (strip[0] + strip[2]) / 2
        m1(strip[0], MIDDLE_PAD, strip[2], SINK_B_Y)
        kit.via(cell, "Metal1", "Metal2", centre - PAD[0] / 2, MIDDLE_PAD - PAD[1] / 2,
                centre + PAD[0] / 2, MIDDLE_PAD + PAD[1] / 2)

    # join the drains of both rows and take them up to the sink bar
    m1(row_a[1][0], SINK_A_Y + unit_height, row_a[1][2], SINK_B_Y)
    m1(row_b[1][0], SINK_B_Y + unit_height, row_b[1][2], SINK_BAR[1])
    sink_drains.append(row_b[1])

# merge the thick oxide over the array
kit.rect(cell, "ThickGateOx", SINK_X - 0.27, SINK_A_Y - 0.52, sink_right + 0.27, SINK_B_Y + unit_height + 0.52)

# run the middle bus out to the dummy columns
kit.rect(cell, "Metal2", SINK_X, MIDDLE_BUS[0], sink_right, MIDDLE_BUS[1])

# contact the sink gates in the middle gap
sink_gap = SINK_X + (SINK_COLUMNS // 2 - 1) * UNIT_PITCH + (unit_width + UNIT_PITCH) / 2
ns_bar_a, ns_bar_b = bar_below(SINK_A_Y), bar_above(SINK_B_Y + unit_height)
kit.rect(cell, "GatPoly", sink_fingers_a[0][0], ns_bar_a[0], sink_fingers_a[-1][2], ns_bar_a[1])
kit.rect(cell, "GatPoly", sink_fingers_b[0][0], ns_bar_b[0], sink_fingers_b[-1][2], ns_bar_b[1])
gate_contact(sink_gap, sum(ns_bar_a) / 2, "Metal3")
gate_contact(sink_gap, sum(ns_bar_b) / 2, "Metal3")
kit.rect(cell, "Metal3", sink_gap - CONTROL / 2, sum(ns_bar_a) / 2, sink_gap + CONTROL / 2, sum(ns_bar_b) / 2)

# run the sink bus over the array
left, right = sink_drains[0][0], sink_drains[-1][2]
m1(left, SINK_BAR[0], right, SINK_BAR[1])
kit.via(cell, "Metal1", "Metal2", left, SINK_BAR[0], right, SINK_BAR[1])
stack("Metal2", "Metal4", SINK_X + UNIT_PITCH, SINK_BUS[0], sink_right - UNIT_PITCH, SINK_BUS[1])

# place the divider foot on VC
foot, foot_gate = mos(foot_device, FOOT_X, FOOT_Y)
foot_top = foot[0][3]
for strip in (foot[0], foot[2]):
    m1(strip[0], GND_TOP - 0.2, strip[2], FOOT_Y)
foot_bar = bar_above(foot_top)
foot_contact = foot_gate[-1][2] + CONTACT_OFFSET
kit.rect(cell, "GatPoly", foot_gate[0][0], foot_bar[0], foot_contact + 0.15, foot_bar[1])
gate_contact(foot_contact, sum(foot_bar) / 2, "Metal4")
m1(foot[1][0], foot_top, foot[1][2], FOOT_DRAIN_Y)

# place the divider resistors, the long one up the left edge
divider_bottom = kit.place(cell, kit.device("rppd", w="1u", l="30.4u"), DIVIDER_BOTTOM_X, DIVIDER_BOTTOM_Y)
foot_end, base_end = kit.shapes(divider_bottom, "Metal1")
arm = kit.device("rppd", w="1u", l="15.1u")
arm_ends = {side: kit.shapes(kit.place(cell, arm, x, DIVIDER_ARM_Y), "Metal1") for side, x in DIVIDER_ARM_X.items()}

# join holdfoot from the foot drain to the long resistor
m1(DIVIDER_ROUTE[0], FOOT_DRAIN_Y - 0.3, foot[1][2], FOOT_DRAIN_Y)
m1(DIVIDER_ROUTE[0], foot_end[1], DIVIDER_ROUTE[1], FOOT_DRAIN_Y)
m1(foot_end[0], foot_end[1], DIVIDER_ROUTE[1], foot_end[3])

# place the hold switches mirrored under the hold cascodes
switch_x = hold_x + hold_middle - extent(switch)[2]
hold_emitters = []
for side, (x, rotation, mirror) in enumerate([(switch_x, 0, False), (2 * hold_axis - switch_x, 2, True)]):
    strips, fingers = mos(switch, x, SWITCH_Y, rotation, mirror)
    sources, drains = strips[0::2], strips[1::2]
    switch_top = strips[0][3]

    # join the sources below, and the drains above over the gate bar
    for strip in sources:
        m1(strip[0], SWITCH_SOURCE[0], strip[2], SWITCH_Y)
    m1(sources[0][0], SWITCH_SOURCE[0], sources[-1][2], SWITCH_SOURCE[1])
    for strip in drains:
        m1(strip[0], switch_top, strip[2], SWITCH_DRAIN[1])
    m1(drains[0][0], SWITCH_DRAIN[0], drains[-1][2], SWITCH_DRAIN[1])
    hold_emitters.append((drains[0][0], drains[-1][2]))

    # contact the gate bar beyond the outer source
    bar = bar_above(switch_top)
    outer = fingers[0][0] - CONTACT_OFFSET if side == 0 else fingers[-1][2] + CONTACT_OFFSET
    kit.rect(cell, "GatPoly", min(outer - 0.15, fingers[0][0]), bar[0], max(outer + 0.15, fingers[-1][2]), bar[1])
    if side == 0:
        # drive XMswitchP from START and put its sources on the sink bus
        start_contact = (outer, sum(bar) / 2)
        gate_contact(*start_contact, "Metal2")
        kit.via(cell, "Metal1", "Metal2", sources[0][0], SWITCH_SOURCE[0], sources[-1][2], SWITCH_SOURCE[1])
        stack("Metal2", "Metal3", sources[0][0], SINK_BUS[1], sources[-1][2], SWITCH_SOURCE[1])
    else:
        # tie the XMswitchN gate and sources to GND through the end dummy of the sink
        gate_contact(outer, sum(bar) / 2)
        m1(sources[-1][0], switch_top, sources[-1][2], sum(bar) / 2 + PAD[1] / 2)
        m1(sources[-1][0], sum(bar) / 2 - PAD[1] / 2, outer, sum(bar) / 2 + PAD[1] / 2)
        m1(sources[0][0], SWITCH_SOURCE[0], sink_right, SWITCH_SOURCE[1])

# place the hold cascodes mirrored, collectors up
hold_refs = [kit.place(cell, hold, hold_x, ROW_Y), kit.place(cell, hold, 2 * hold_axis - hold_x, ROW_Y, 2, True)]
hold_bases, hold_collectors = [], []
for side, placed in enumerate(hold_refs):
    emitter = kit.shapes(placed, "Metal2")[0]
    strips = sorted(kit.shapes(placed, "Metal1"), key=lambda box: box[2] - box[0])
    base, collector = sorted(strips[-2:], key=lambda box: box[1])
    hold_bases.append(base)
    hold_collectors.append(collector)

    kit.label(cell, "Metal2", ("hold", "spare")[side], (emitter[0] + emitter[2]) / 2, (emitter[1] + emitter[3]) / 2)

    # take each emitter down to its switch drain
    x0, x1 = max(emitter[0], hold_emitters[side][0]), min(emitter[2], hold_emitters[side][1])
    kit.via(cell, "Metal1", "Metal2", x0, SWITCH_DRAIN[0], x1, SWITCH_DRAIN[1])
    kit.via(cell, "Metal2", "Metal3", x0, SWITCH_DRAIN[0], x1, emitter[3])

# join holdbase from the divider to both bases
base_left, base_right = hold_bases
kit.label(cell, "Metal1", "holdbase", (base_left[0] + base_left[2]) / 2, (base_left[1] + base_left[3]) / 2)
m1(DIVIDER_ROUTE[0], base_left[1] - 0.16, base_left[0], base_left[3])
m1(base_left[2], base_left[1], base_right[0], base_left[3])
arm_bottoms = [ends[0] for ends in arm_ends.values()]
m1(DIVIDER_ROUTE[0], arm_bottoms[0][1], DIVIDER_ROUTE[1], base_end[3])
m1(base_end[0], base_end[1], DIVIDER_ROUTE[1], base_end[3])
m1(DIVIDER_ROUTE[0], arm_bottoms[0][1], max(box[2] for box in arm_bottoms), arm_bottoms[0][3])

# run the output tracks from the left hold collector to the right edge
track_left = hold_collectors[0][0]
half = (OUT_LOW[1] - OUT_LOW[0]) / 2
stack("Metal3", "Metal4", track_left, OUT_LOW[0], middle - half, OUT_LOW[1])
stack("Metal3", "Metal4", middle - half, OUT_LOW[0], middle + half, OUT_HIGH[1])
stack("Metal3", "Metal4", middle + half, OUT_HIGH[0], width, OUT_HIGH[1])
stack("Metal3", "Metal4", track_left, OUT_HIGH[0], middle - OUT_JOG + half, OUT_HIGH[1])
stack("Metal3", "Metal4", middle + OUT_JOG - half, OUT_LOW[0], width, OUT_LOW[1])

# take the divider arms' tops to the output tracks, OUTN up on Metal2
_, top = arm_ends["P"]
kit.via(cell, "Metal1", "Metal3", *top)
kit.rect(cell, "Metal3", top[0], OUT_LOW[0], track_left, OUT_LOW[1])
_, top = arm_ends["N"]
kit.via(cell, "Metal1", "Metal2", *top)
kit.rect(cell, "Metal2", top[0], top[1], top[2], sum(OUT_HIGH) / 2 + 0.3)
kit.via(cell, "Metal2", "Metal3", top[0], sum(OUT_HIGH) / 2 - 0.3, top[2], sum(OUT_HIGH) / 2 + 0.3)
kit.rect(cell, "Metal3", top[0], OUT_HIGH[0], track_left, OUT_HIGH[1])

# take OUTN over the OUTP jog on Metal5
crossing = (OUT_LOW[1] + OUT_HIGH[0]) / 2
kit.wire(cell, "Metal5", [(middle - OUT_JOG, sum(OUT_HIGH) / 2), (middle - OUT_JOG, crossing),
                          (middle + OUT_JOG, crossing), (middle + OUT_JOG, sum(OUT_LOW) / 2)], 2 * half)
for x, track in [(middle - OUT_JOG, OUT_HIGH), (middle + OUT_JOG, OUT_LOW)]:
    kit.via(cell, "Metal4", "Metal5", x - half, track[0], x + half, track[1])

# take the hold collectors up to their tracks
for side, collector in enumerate(hold_collectors):
    track = OUT_TRACK["PN"[side], True]
    x0, x1 = (collector[0], collector[0] + HOLD_COLLECTOR) if side == 0 else (collector[2] - HOLD_COLLECTOR, collector[2])
    if side == 0:
        kit.via(cell, "Metal1", "Metal2", x0, collector[1], x1, track[1])
    else:
        # cross the OUTP track on Metal1 alone, since the off side carries no current
        kit.via(cell, "Metal1", "Metal2", x0, collector[1], x1, OUT_LOW[0] - 0.3)
        m1(x0, OUT_LOW[0] - 0.3, x1, OUT_LOW[1] + 0.3)
        kit.via(cell, "Metal1", "Metal2", x0, OUT_LOW[1] + 0.3, x1, track[1])
    kit.via(cell, "Metal2", "Metal3", x0, track[0], x1, track[1])

# place the collector loads side by side on the hold axis
for side, x in enumerate([hold_axis - HOLD_GAP - LOAD_WIDTH, hold_axis + HOLD_GAP]):
    placed = kit.place(cell, load, x, LOAD_Y)
    output_end, vcc_end = kit.shapes(placed, "Metal1")
    m1(vcc_end[0], vcc_end[1], vcc_end[2], VCC_Y + 0.5)
    track = OUT_TRACK["PN"[side], True]
    centre = x + LOAD_WIDTH / 2
    kit.via(cell, "Metal1", "Metal2", centre - LOAD_STUB / 2, track[0], centre + LOAD_STUB / 2, output_end[3])
    kit.via(cell, "Metal2", "Metal3", centre - LOAD_STUB / 2, track[0], centre + LOAD_STUB / 2, track[1])

# place the input pair, interdigitated
for x, side in zip(pair_x, PAIR):
    placed = kit.place(cell, npn, x, ROW_Y)
    strips = sorted(kit.shapes(placed, "Metal1"), key=lambda box: box[1])
    base, collector = strips[0], strips[-1]
    pair_emitter = kit.shapes(placed, "Metal2")[0]
    out_track, in_track = OUT_TRACK[side, x < middle], IN_TRACK[side, x < middle]

    # take the collector up to its output track
    m1(x - PAIR_COLLECTOR / 2, collector[1], x + PAIR_COLLECTOR / 2, out_track[1])
    kit.via(cell, "Metal1", "Metal3", x - PAIR_COLLECTOR / 2, out_track[0], x + PAIR_COLLECTOR / 2, out_track[1])

    # take the base down to its input track
    m1(x - PAIR_BASE / 2, in_track[0], x + PAIR_BASE / 2, base[3])
    kit.via(cell, "Metal1", "Metal2", x - PAIR_BASE / 2, in_track[0], x + PAIR_BASE / 2, in_track[1])

# run the base tracks out to the level shift column
half = PAIR_BASE / 2
jog_x = {side: pair_edge + offset for side, offset in BASE_JOG.items()}
kit.rect(cell, "Metal2", pair_x[0] - half, IN_HIGH[0], middle + half, IN_HIGH[1])
kit.rect(cell, "Metal2", middle - half, IN_LOW[0], middle + half, IN_HIGH[1])
kit.rect(cell, "Metal2", middle - half, IN_LOW[0], jog_x["P"] + half, IN_LOW[1])
kit.rect(cell, "Metal2", pair_x[0] - half, IN_LOW[0], middle - IN_JOG + half, IN_LOW[1])
kit.rect(cell, "Metal2", middle + IN_JOG - half, IN_HIGH[0], jog_x["N"] + half, IN_HIGH[1])
kit.label(cell, "Metal2", "baseP", pair_edge - 1.0, sum(IN_TRACK["P", False]) / 2)
kit.label(cell, "Metal2", "baseN", pair_edge - 1.0, sum(IN_TRACK["N", False]) / 2)

# lift the shift units' drains to their base tracks on Metal3
for side, x in shift_drains.items():
    track = IN_TRACK[side, x < middle]
    kit.rect(cell, "Metal3", x - 0.3, SHIFT_PAD[0], x + 0.3, track[1])
    kit.via(cell, "Metal2", "Metal3", x - 0.3, track[0], x + 0.3, track[1])

# stack the shift capacitors, N over P, mirrored about the gap between them
# Each resistor lies under its own capacitor, which it shunts, so the plate
# over it adds only to that capacitor.
axis = GND_TOP + PLATE_MARGIN + CAP + 2 * PLATE_MARGIN + PLATE_GAP / 2
for side, net, sign in (("N", "INN", 1), ("P", "INP", -1)):
    mim_y0 = axis + PLATE_GAP / 2 + PLATE_MARGIN if sign > 0 else axis - PLATE_GAP / 2 - PLATE_MARGIN - CAP
    centre_y, base_pad, net_pad = levelshift.place(cell, shift_cap, shift_resistor, column_x, mim_y0, CAP)

    # turn the base track down to the resistor's base end
    track = IN_TRACK[side, False]
    x = jog_x[side]
    kit.rect(cell, "Metal2", x - half, min(track[0], centre_y - half), x + half, max(track[1], centre_y + half))
    kit.rect(cell, "Metal2", x - half, centre_y - half, base_pad[0] + HEAD_PAD / 2, centre_y + half)

    # take the top plate out to its landing, and the input to the right edge
    reach = ISLAND / 2
    kit.rect(cell, "Metal4", net_pad[2] - HEAD_PAD, centre_y - reach, island_x1, centre_y + reach)
    kit.via(cell, "Metal2", "TopMetal1", island_x0, centre_y - reach, island_x1, centre_y + reach)
    kit.rect(cell, "TopMetal1", column_x + CAP - 1.0, centre_y - reach, island_x1, centre_y + reach)
    kit.rect(cell, "Metal2", island_x0, centre_y - half, width, centre_y + half)
    kit.label(cell, "Metal2", net, width - 0.2, centre_y)

# take INN under the INP jog on Metal1
crossing = (IN_LOW[1] + IN_HIGH[0]) / 2
kit.wire(cell, "Metal1", [(middle - IN_JOG, sum(IN_LOW) / 2), (middle - IN_JOG, crossing),
                          (middle + IN_JOG, crossing), (middle + IN_JOG, sum(IN_HIGH) / 2)], 2 * half)
for x, track in [(middle - IN_JOG, IN_LOW), (middle + IN_JOG, IN_HIGH)]:
    kit.via(cell, "Metal1", "Metal2", x - half, track[0], x + half, track[1])

# join the emitters along the row and strap them down to the tail
emitter_half = (pair_emitter[2] - pair_emitter[0]) / 2
kit.label(cell, "Metal2", "emitter", pair_x[0], (pair_emitter[1] + pair_emitter[3]) / 2)
kit.via(cell, "Metal2", "Metal3", pair_x[0] - emitter_half, pair_emitter[1], pair_x[-1] + emitter_half, pair_emitter[3])
strap = (middle - EMITTER_STRAP / 2, middle + EMITTER_STRAP / 2)
kit.via(cell, "Metal3", "Metal4", strap[0], EMITTER_BUS[0], strap[1], pair_emitter[3])
kit.via(cell, "Metal2", "Metal3", strap[0], EMITTER_BUS[0], strap[1], EMITTER_BUS[1])

# run the control lines in from the left edge
kit.rect(cell, "Metal3", 0, NS_Y - CONTROL / 2, sink_gap, NS_Y + CONTROL / 2)
kit.rect(cell, "Metal4", 0, NB_Y - CONTROL / 2, tail_gap + CONTROL / 2, NB_Y + CONTROL / 2)
kit.rect(cell, "Metal4", tail_gap - CONTROL / 2, sum(nb_bar) / 2, tail_gap + CONTROL / 2, NB_Y)
kit.rect(cell, "Metal2", 0, VC_Y - CONTROL / 2, foot_contact, VC_Y + CONTROL / 2)
kit.rect(cell, "Metal4", foot_contact - CONTROL / 2, sum(foot_bar) / 2, foot_contact + CONTROL / 2, sum(vc_bar) / 2)
kit.rect(cell, "Metal4", foot_contact - CONTROL / 2, sum(vc_bar) / 2 - CONTROL / 2,
         tail_gap, sum(vc_bar) / 2 + CONTROL / 2)
kit.rect(cell, "Metal2", 0, start_contact[1] - CONTROL / 2, start_contact[0], start_contact[1] + CONTROL / 2)

# label the ports
kit.label(cell, "Metal2", "START", 0.2, start_contact[1])
kit.label(cell, "Metal2", "VC", 0.2, VC_Y)
kit.label(cell, "Metal4", "NB", 0.2, NB_Y)
kit.label(cell, "Metal3", "NS", 0.2, NS_Y)
kit.label(cell, "Metal3", "OUTP", width - 0.2, sum(OUT_TRACK["P", False]) / 2)
kit.label(cell, "Metal3", "OUTN", width - 0.2, sum(OUT_TRACK["N", False]) / 2)
kit.label(cell, "Metal3", "VCC", width / 2, VCC_Y + VCC_HEIGHT / 2)
kit.label(cell, "Metal3", "GND", width / 2, GND_TOP / 2)

kit.write(cell)
print(f"area {width * height:.0f} um2")
