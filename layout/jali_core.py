"""jali_core floorplan."""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# leaf spacing, um
GAP = 2.0

# nets that leave one leaf for another, with the leaves' port names (leaf, port)
JOINS = {
    "NB": [("jali_bias", "NB"), ("jali_inv", "NB"), ("jali_buf", "NB")],
    "VC": [("jali_bias", "VC"), ("jali_inv", "VC"), ("jali_buf", "VC")],
    "NS": [("jali_bias", "NS"), ("jali_inv", "NS")],
    "START": [("jali_bias", "START"), ("jali_inv", "START")],
    "P0": [("jali_inv", "OUTP"), ("jali_ladder", "P0")],
    "N0": [("jali_inv", "OUTN"), ("jali_ladder", "N0")],
    "P6": [("jali_ladder", "P6"), ("jali_inv", "INP"), ("jali_buf", "INP")],
    "N6": [("jali_ladder", "N6"), ("jali_inv", "INN"), ("jali_buf", "INN")],
}


def leaf(name):
    path = os.path.join(kit.BUILD, name + ".gds")
    if not os.path.exists(path):
        sys.exit(f"error: {path} is missing; run the leaf's script first")
    cells = [cell for cell in gdstk.read_gds(path).cells if cell.name == name]
    if not cells:
        sys.exit(f"error: {path} holds no cell {name}")
    return cells[0]


def ports(reference):
    """Port labels of a placed leaf in core coordinates, each name with every place it is labelled."""
    found = {}
    for label in reference.get_labels(depth=0):
        if label.texttype == 25:
            found.setdefault(label.text, []).append(tuple(label.origin))
    return found


def mean_y(cell, names, edge):
    """Mean height of the named port labels nearest one edge of a leaf."""
    (x0, _), (x1, _) = cell.bounding_box()
    heights = []
    for name in names:
        places = [label.origin for label in cell.labels if label.text == name and label.texttype == 25]
        if not places:
            sys.exit(f"error: {cell.name} has no port {name}")
        place = min(places, key=lambda xy: abs(xy[0] - (x1 if edge == "right" else x0)))
        heights.append(place[1])
    return sum(heights) / len(heights)


def main():
    core = gdstk.Cell("jali_core")
    leaves = {name: leaf(name) for name in ("jali_bias", "jali_inv", "jali_buf", "jali_ladder")}
    size = {}
    for name, cell in leaves.items():
        (x0, y0), (x1, y1) = cell.bounding_box()
        size[name] = (x0, y0, x1 - x0, y1 - y0)

    # stack the inverter over the buffer in one column
    column_width = max(size["jali_inv"][2], size["jali_buf"][2])
    column_height = size["jali_inv"][3] + GAP + size["jali_buf"][3]
    height = max(column_height, size["jali_bias"][3], size["jali_ladder"][3])

    # place bias, column and ladder left to right, centred on the row
    origin = {}
    x = 0.0
    origin["jali_bias"] = (x, (height - size["jali_bias"][3]) / 2)
    x += size["jali_bias"][2] + GAP
    bottom = (height - column_height) / 2
    origin["jali_buf"] = (x + column_width - size["jali_buf"][2], bottom)
    origin["jali_inv"] = (x + column_width - size["jali_inv"][2], bottom + size["jali_buf"][3] + GAP)
    x += column_width + GAP

    # line the ladder's near-end ports up with the inverter's outputs
    inverter_y = mean_y(leaves["jali_inv"], ("OUTP", "OUTN", "INP", "INN"), "right") - size["jali_inv"][1]
    ladder_y = mean_y(leaves["jali_ladder"], ("P0", "N0", "P6", "N6"), "left") - size["jali_ladder"][1]
    low = origin["jali_inv"][1] + inverter_y - ladder_y
    low = min(max(low, 0.0), height - size["jali_ladder"][3])
    origin["jali_ladder"] = (x, low)

    references = {}
    for name, cell in leaves.items():
        left, low = origin[name]
        references[name] = gdstk.Reference(cell, (kit.snap(left - size[name][0]), kit.snap(low - size[name][1])))
        core.add(references[name])

    # measure the joins that stay wire estimates
    labels = {name: ports(reference) for name, reference in references.items()}
    print("joins between leaves, shortest Manhattan length from the first port to each other one:")
    for net, members in JOINS.items():
        for leaf_name, port in members:
            if port not in labels[leaf_name]:
                sys.exit(f"error: {leaf_name} has no port {port}")
        first_leaf, first_port = members[0]
        for other_leaf, other_port in members[1:]:
            length = min(abs(xb - xa) + abs(yb - ya) for xa, ya in labels[first_leaf][first_port]
                         for xb, yb in labels[other_leaf][other_port])
            print(f"  {net}: {first_leaf}.{first_port} to {other_leaf}.{other_port} {length:.1f} um")

    # write the hierarchy as it stands
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(core, *core.dependencies(True))
    path = os.path.join(kit.BUILD, "jali_core.gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
