"""LEF abstract of a drawn cell."""

import argparse
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# GDS layer of each routing metal, bottom up, as the tech LEF lists them
METAL_NUMBERS = [8, 10, 30, 50, 67, 126, 134]
DRAWING = 0
PORT_TEXT = 25
TECH_LEF = os.path.join("platforms", "ihp-sg13g2", "lef", "sg13g2_tech.lef")

SUPPLIES = {"VCC": "POWER", "GND": "GROUND"}
OUTPUTS = {"OUTP", "OUTN"}
COIL_PORT = re.compile(r"[PN][0-6]$")
TOUCH = 1e-6


class LefError(Exception):
    pass


def routing_layers(tech_lef):
    """Map GDS layer numbers to the tech LEF's routing layer names."""
    names = []
    layer = None
    with open(tech_lef) as lines:
        for line in lines:
            words = line.split()
            if len(words) == 2 and words[0] == "LAYER" and layer is None:
                layer = words[1]
            elif layer and words[:2] == ["END", layer]:
                layer = None
            elif layer and words[:2] == ["TYPE", "ROUTING"]:
                names.append(layer)
    if len(names) != len(METAL_NUMBERS):
        raise LefError(f"{tech_lef} lists {len(names)} routing layers, expected {len(METAL_NUMBERS)}")
    return dict(zip(METAL_NUMBERS, names))


def subcircuit_ports(path, cell_name):
    """Port names of one .subckt, following continuation lines."""
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return [word for word in words[2:] if "=" not in word]
    raise LefError(f"{path} holds no .subckt {cell_name}")


def pin_kind(name):
    """DIRECTION and USE of a pin, from its name."""
    if name in SUPPLIES:
        return "INOUT", SUPPLIES[name]
    if name in OUTPUTS:
        return "OUTPUT", "SIGNAL"
    if COIL_PORT.match(name):
        return "INOUT", "SIGNAL"
    return "INPUT", "SIGNAL"


def on_segment(point, start, end):
    (px, py), (ax, ay), (bx, by) = point, start, end
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return (px - ax - t * dx) ** 2 + (py - ay - t * dy) ** 2 <= TOUCH * TOUCH


def touches(polygon, point):
    """True when a point lies inside a polygon or on its edge."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if not (x0 - TOUCH <= point[0] <= x1 + TOUCH and y0 - TOUCH <= point[1] <= y1 + TOUCH):
        return False
    if gdstk.inside([point], [polygon])[0]:
        return True
    points = [tuple(p) for p in polygon.points]
    return any(on_segment(point, a, b) for a, b in zip(points, points[1:] + points[:1]))


def abstract(cell, layers, ports=None):
    """Pins, obstructions and bounding box of a cell, flattened."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    metal = {number: cell.get_polygons(layer=number, datatype=DRAWING) for number in layers}

    # gather the port labels of the top cell
    labels = {}
    for label in cell.labels:
        if label.texttype != PORT_TEXT or label.layer not in layers:
            continue
        if ports is not None and label.text not in ports:
            print(f"  label {label.text} on {layers[label.layer]} is no port, left under OBS")
            continue
        labels.setdefault(label.text, []).append(label)
    if ports is not None:
        missing = [name for name in ports if name not in labels]
        if missing:
            raise LefError(f"{cell.name}: no port label for {' '.join(missing)}")
    if not labels:
        raise LefError(f"{cell.name}: no port labels on any metal's text layer")

    # take the metal under each label as its pin
    used = {}
    pins = []
    for name in (ports if ports is not None else sorted(labels)):
        shapes = []
        for label in labels[name]:
            point = tuple(label.origin)
            found = [index for index, polygon in enumerate(metal[label.layer]) if touches(polygon, point)]
            if not found:
                raise LefError(f"{cell.name}: label {name} at {point} touches no {layers[label.layer]}")
            for index in found:
                owner = used.setdefault((label.layer, index), name)
                if owner != name:
                    raise LefError(f"{cell.name}: ports {owner} and {name} share one {layers[label.layer]} shape")
                if not any(shape is metal[label.layer][index] for _, shape in shapes):
                    shapes.append((label.layer, metal[label.layer][index]))
        pins.append((name, shapes))

    # leave every other metal shape as an obstruction
    obstructions = [(number, polygon) for number in layers for index, polygon in enumerate(metal[number])
                    if (number, index) not in used]
    return (x0, y0, x1, y1), pins, obstructions


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def geometry(polygon, indent):
    points = [(float(x), float(y)) for x, y in polygon.points]
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"{indent}RECT {number(xs[0])} {number(ys[0])} {number(xs[1])} {number(ys[1])} ;"
    return f"{indent}POLYGON " + " ".join(f"{number(x)} {number(y)}" for x, y in points) + " ;"


def layer_groups(shapes, layers, indent):
    lines = []
    for layer_number in layers:
        polygons = [polygon for number_, polygon in shapes if number_ == layer_number]
        if polygons:
            lines.append(f"{indent}LAYER {layers[layer_number]} ;")
            lines.extend(geometry(polygon, indent + "  ") for polygon in polygons)
    return lines


def lef_text(name, box, pins, obstructions, layers):
    x0, y0, x1, y1 = box
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} ;",
        f"  ORIGIN {number(-x0)} {number(-y0)} ;",
        f"  SIZE {number(x1 - x0)} BY {number(y1 - y0)} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin, shapes in pins:
        direction, use = pin_kind(pin)
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        lines += layer_groups(shapes, layers, "      ")
        lines += ["    END", f"  END {pin}"]
    if obstructions:
        lines.append("  OBS")
        lines += layer_groups(obstructions, layers, "    ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, cell_name, lef, tech_lef, ports=None):
    layers = routing_layers(tech_lef)
    cells = [cell for cell in gdstk.read_gds(gds).cells if cell.name == cell_name]
    if not cells:
        raise LefError(f"{gds} holds no cell {cell_name}")
    print(f"read {gds}, cell {cell_name}")
    box, pins, obstructions = abstract(cells[0], layers, ports)
    os.makedirs(os.path.dirname(os.path.abspath(lef)), exist_ok=True)
    with open(lef, "w") as out:
        out.write(lef_text(cell_name, box, pins, obstructions, layers))
    for pin, shapes in pins:
        print(f"  pin {pin}: {len(shapes)} shape(s) on {', '.join(sorted({layers[n] for n, _ in shapes}))}")
    print(f"wrote {lef}, {box[2] - box[0]:.3f} x {box[3] - box[1]:.3f} um, "
          f"{len(pins)} pins, {len(obstructions)} obstruction shapes")
    return lef


def main():
    parser = argparse.ArgumentParser(description="Write a LEF abstract of a drawn cell from its GDS.")
    parser.add_argument("cell", nargs="?", default="jali_core")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--lef", help="default build/lef/CELL.lef")
    parser.add_argument("--schematic", help="ports from its .subckt; default cells/CELL.spice if present, "
                                            "'' to take every label as a port")
    parser.add_argument("--tech-lef", help="default $FLOW_HOME/" + TECH_LEF)
    args = parser.parse_args()

    # resolve the default paths
    gds = args.gds or os.path.join(ROOT, "build", "gds", args.cell + ".gds")
    lef = args.lef or os.path.join(ROOT, "build", "lef", args.cell + ".lef")
    tech_lef = args.tech_lef
    if not tech_lef:
        if "FLOW_HOME" not in os.environ:
            sys.exit("error: FLOW_HOME is not set and no --tech-lef given")
        tech_lef = os.path.join(os.environ["FLOW_HOME"], TECH_LEF)
    schematic = args.schematic
    if schematic is None:
        default = os.path.join(ROOT, "cells", args.cell + ".spice")
        schematic = default if os.path.exists(default) else ""

    # read the ports, then write the abstract
    try:
        ports = subcircuit_ports(schematic, args.cell) if schematic else None
        write_lef(gds, args.cell, lef, tech_lef, ports)
    except (LefError, OSError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
