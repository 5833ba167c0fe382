# Base level shift, shared by the inverter and buffer leaves

import kit

HEAD_PAD = 1.0         # Metal1 beyond a resistor head, for its via stack


def place(cell, mim, resistor, column_x, mim_y0, cap):
    """Place one shift's MIM and the resistor under it; return the row centre and the resistor's base and net pads."""
    kit.place(cell, mim, column_x, mim_y0)
    centre_y = mim_y0 + cap / 2

    # lay the resistor along the row, base end at the left
    placed = kit.place(cell, resistor, 0, 0, rotation=1)
    x0, y0, x1, y1 = kit.bbox(placed)
    placed.origin = (kit.snap(column_x + 1.5 - x0), kit.snap(centre_y - (y0 + y1) / 2))
    base_head, net_head = sorted(kit.shapes(placed, "Metal1"))
    base_pad = (base_head[0] - HEAD_PAD, base_head[1], base_head[2], base_head[3])
    net_pad = (net_head[0], net_head[1], net_head[2] + HEAD_PAD, net_head[3])

    # land the base end on Metal5 and the net end on Metal4
    kit.rect(cell, "Metal1", *base_pad)
    kit.rect(cell, "Metal1", *net_pad)
    kit.via(cell, "Metal1", "Metal5", base_pad[0], base_pad[1], base_pad[0] + HEAD_PAD, base_pad[3])
    kit.via(cell, "Metal1", "Metal4", net_pad[2] - HEAD_PAD, net_pad[1], net_pad[2], net_pad[3])
    return centre_y, base_pad, net_pad
