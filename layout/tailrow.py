# CML pair and tail row, shared by the buffer and driver leaves

import types

import kit

UNIT = dict(w="10u", l="0.5u", ng="2")
UNIT_PITCH = 2.8
UNIT_HALF = 1.03       # half the active width of one unit
ROW_GAP = 1.2          # source active top to cascode active bottom

# gate bar, contact and pad about a finger end, as the kit's contact rules want
BAR = (-0.08, 0.44)
CONTACT = (0.20, 0.36)
PAD = (0.15, 0.41)
JOIN = (0.45, 0.65)    # source join bar below an active
VIA_PAD = 0.3          # Metal1 landing for one Via1 on a 0.16 um strip


def gate(cell, placed, top):
    """Draw a gate bar with its contact across both fingers; return the Metal1 pad."""
    fingers = kit.shapes(placed, "GatPoly")
    x0, x1 = fingers[0][0], fingers[-1][2]
    middle = (x0 + x1) / 2
    edge = fingers[0][3] if top else fingers[0][1]
    sign = 1 if top else -1
    kit.rect(cell, "GatPoly", x0, edge + sign * BAR[0], x1, edge + sign * BAR[1])
    kit.rect(cell, "Cont", middle - 0.08, edge + sign * CONTACT[0], middle + 0.08, edge + sign * CONTACT[1])
    pad = (middle - 0.18, edge + sign * PAD[0], middle + 0.18, edge + sign * PAD[1])
    kit.rect(cell, "Metal1", *pad)
    return tuple(kit.snap(value) for value in (pad[0], min(pad[1], pad[3]), pad[2], max(pad[1], pad[3])))


def via1(cell, x, y):
    """One Via1 with its landings at (x, y)."""
    kit.via(cell, "Metal1", "Metal2", x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)


def draw(cell, units, rail, source_y, tail_bus, ends=0):
    """Draw the cascoded tail row with a dummy column at each end; return its nets' places.

    The first and last `ends` units inside the dummies keep their drains off the
    TAIL bus; their risers are returned left to right as end_drains.
    """
    mos = kit.device("nmosHV", **UNIT)
    columns = units + 2 * ends + 2
    cascode_y = source_y + 5.0 + ROW_GAP
    tail_drains = []
    end_drains = []
    vc_pads = []
    nb_pads = []
    for column in range(columns):
        dummy = column in (0, columns - 1)
        x = (column - (columns - 1) / 2) * UNIT_PITCH - UNIT_HALF
        source = kit.place(cell, mos, x, source_y)
        cascode = kit.place(cell, mos, x, cascode_y)
        left, middle, right = kit.shapes(source, "Metal1")
        c_left, c_middle, c_right = kit.shapes(cascode, "Metal1")

        # tie the source strips to the GND rail
        for strip in (left, right):
            kit.rect(cell, "Metal1", strip[0], rail - 0.1, strip[2], strip[3])

        # join the cascode sources and the source drain between the rows
        join_y0, join_y1 = cascode_y - JOIN[1], cascode_y - JOIN[0]
        for strip in (c_left, c_right):
            kit.rect(cell, "Metal1", strip[0], join_y0, strip[2], strip[3])
        kit.rect(cell, "Metal1", c_left[0], join_y0, c_right[2], join_y1)
        kit.rect(cell, "Metal1", middle[0], middle[1], middle[2], join_y1)

        nb_pad = gate(cell, source, top=False)
        vc_pad = gate(cell, cascode, top=True)
        if dummy:
            # tie every terminal of a dummy to GND
            kit.rect(cell, "Metal1", middle[0], rail - 0.1, middle[2], middle[3])
            kit.rect(cell, "Metal1", nb_pad[0], rail - 0.1, nb_pad[2], nb_pad[3])
            kit.rect(cell, "Metal1", c_middle[0], join_y0, c_middle[2], vc_pad[3])
            continue
        nb_pads.append(nb_pad)
        vc_pads.append(vc_pad)
        if column <= ends or column >= columns - 1 - ends:
            end_drains.append(c_middle)
        else:
            tail_drains.append(c_middle)

    # merge the thick oxide over both rows
    oxide = [box for placed in cell.references for box in kit.shapes(placed, "ThickGateOx")]
    kit.rect(cell, "ThickGateOx", min(b[0] for b in oxide), min(b[1] for b in oxide),
             max(b[2] for b in oxide), max(b[3] for b in oxide))

    # run NB on Metal2 under the source row
    nb_y = (nb_pads[0][1] + nb_pads[0][3]) / 2
    for pad in nb_pads:
        via1(cell, (pad[0] + pad[2]) / 2, nb_y)

    # run VC on Metal1 over the cascode row
    vc_y0 = vc_pads[0][3] + 0.3
    vc_y1 = vc_y0 + 0.5
    for pad in vc_pads:
        kit.rect(cell, "Metal1", pad[0], pad[1], pad[2], vc_y1)

    # lift each cascode drain to the TAIL bus on Metal2, with its riser
    tail_y0 = vc_y1 + 0.6
    tail_y1 = tail_y0 + tail_bus
    for strip in tail_drains + end_drains:
        centre = (strip[0] + strip[2]) / 2
        for y in (cascode_y + 1.0, cascode_y + 2.5, cascode_y + 4.0):
            via1(cell, centre, y)
        kit.rect(cell, "Metal2", centre - 0.2, cascode_y + 1.0 - VIA_PAD / 2, centre + 0.2, tail_y1)
    return types.SimpleNamespace(cascode_y=cascode_y, tail_drains=tail_drains, end_drains=end_drains,
                                 nb_pads=nb_pads, vc_pads=vc_pads, nb_y=nb_y, vc_y0=vc_y0, vc_y1=vc_y1, tail_y0=tail_y0, tail_y1=tail_y1)


def pair(cell, npn, pitch, shift, pair_y, tail, trunk):
    """Place the pair P N N P over the tail row, join its emitters and drop TAIL; return its devices.

    Each entry is (side, x, base, collector, emitter), with x the device's centre and
    shift the emitter strip's offset from the device origin.
    """
    devices = []
    for index, side in enumerate("PNNP"):
        x = (index - 1.5) * pitch
        placed = kit.place(cell, npn, x - shift, pair_y)
        metal1 = kit.shapes(placed, "Metal1")
        emitter = kit.shapes(placed, "Metal2")[0]
        devices.append((side, x, metal1[0], metal1[1], emitter))
    # join the emitters and drop TAIL to the tail array
    first, last = devices[0][4], devices[-1][4]
    kit.rect(cell, "Metal2", first[0], first[1], last[2], first[3])
    kit.rect(cell, "Metal2", -trunk / 2, tail.tail_y0, trunk / 2, first[3])
    kit.rect(cell, "Metal2", min(s[0] for s in tail.tail_drains) - 0.2, tail.tail_y0,
             max(s[2] for s in tail.tail_drains) + 0.2, tail.tail_y1)
    kit.label(cell, "Metal2", "TAIL", 0, (tail.tail_y0 + tail.tail_y1) / 2)
    return devices
