"""Layout kit for the jali-loop core."""

import json
import math
import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "gds")
DEVICES = os.path.join(BUILD, "devices")

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {
    "Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
    "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut, size, space, space in large arrays, lower and upper metal enclosure (kit rules V1 to TV2)
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 1.06, 0.5, 0.5),
}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# kit devices

_cache = {}


def device(pcell, **params):
    """A flattened kit PCell variant, exported once by KLayout and read back."""
    text = {key: (value if isinstance(value, int) else str(value)) for key, value in sorted(params.items())}
    key = pcell + "_" + "_".join(f"{name}{value}" for name, value in text.items())
    key = re.sub(r"[^A-Za-z0-9_]", "p", key)
    if key in _cache:
        return _cache[key]
    path = os.path.join(DEVICES, key + ".gds")
    if not os.path.exists(path):
        os.makedirs(DEVICES, exist_ok=True)
        python = os.environ.get("PYTHON_EXE", "python3")
        command = [python, os.path.join(ROOT, "layout", "pcell.py"), pcell, json.dumps(text), path]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(path):
            sys.exit(f"error: PCell {pcell} {text} failed:\n{result.stdout}{result.stderr}")
    cells = [cell for cell in gdstk.read_gds(path).cells if cell.name == key]
    if not cells:
        sys.exit(f"error: {path} holds no cell {key}")
    _cache[key] = cells[0]
    return cells[0]


def place(cell, master, x=0.0, y=0.0, rotation=0, mirror=False):
    """Place a device; rotation in quarter turns, mirror about the x axis before rotating."""
    reference = gdstk.Reference(master, (snap(x), snap(y)), rotation=rotation * 1.5707963267948966,
                                x_reflection=mirror)
    cell.add(reference)
    return reference


def shapes(reference, layer):
    """Bounding boxes (x0, y0, x1, y1) of a placed device's polygons on one drawing layer."""
    number, datatype = LAYER[layer]
    boxes = []
    for polygon in reference.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(boxes)


def bbox(reference):
    (x0, y0), (x1, y1) = reference.bounding_box()
    return snap(x0), snap(y0), snap(x1), snap(y1)


# drawing

def rect(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle, corners in any order."""
    number, datatype = LAYER[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def wire(cell, layer, points, width):
    """Draw a Manhattan path of rectangles with square ends extended by half the width."""
    half = width / 2.0
    for (xa, ya), (xb, yb) in zip(points[:-1], points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {xa, ya} to {xb, yb} is not Manhattan")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def fit(room, size, space):
    """Cuts that fit in a row of the given room; a room of exactly one cut holds one."""
    return int(math.floor((room - size) / (size + space) + 1e-6)) + 1


def cuts(cell, cut, x0, y0, x1, y1, size, space, space_large, enclosure):
    """Fill a rectangle with a cut array inside the given enclosure; returns the count."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    room_x = x1 - x0 - 2 * enclosure
    room_y = y1 - y0 - 2 * enclosure
    if room_x < size - 1e-9 or room_y < size - 1e-9:
        raise ValueError(f"{cut}: {x1 - x0:.3f} x {y1 - y0:.3f} um holds no cut")
    columns = fit(room_x, size, space)
    rows = fit(room_y, size, space)
    space_x = space
    # widen one direction of a large array (rules V*.b1)
    if columns > 3 and rows > 3:
        space_x = space_large
        columns = fit(room_x, size, space_x)
    pitch_x, pitch_y = size + space_x, size + space
    # snap the corner once, so every pitch stays exact
    start_x = snap(x0 + (x1 - x0 - (columns * size + (columns - 1) * space_x)) / 2)
    start_y = snap(y0 + (y1 - y0 - (rows * size + (rows - 1) * space)) / 2)
    for column in range(columns):
        for row in range(rows):
            left = snap(start_x + column * pitch_x)
            bottom = snap(start_y + row * pitch_y)
            rect(cell, cut, left, bottom, left + size, bottom + size)
    return columns * rows


def via(cell, bottom, top, x0, y0, x1, y1):
    """Join two metals over a rectangle: every metal between them covers it, each level filled with cuts."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    if len(levels) < 2:
        raise ValueError(f"via from {bottom} to {top}")
    for metal in levels:
        rect(cell, metal, x0, y0, x1, y1)
    for lower in levels[:-1]:
        cut, size, space, space_large, lower_enclosure, upper_enclosure = CUTS[lower]
        cuts(cell, cut, x0, y0, x1, y1, size, space, space_large, max(lower_enclosure, upper_enclosure))


def ptap(cell, x0, y0, x1, y1):
    """Substrate tie of the kit's ptap1 over a rectangle, on Metal1."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    tie = device("ptap1", w=f"{snap(x1 - x0):g}u", l=f"{snap(y1 - y0):g}u")
    return place(cell, tie, x0, y0)


def label(cell, layer, text, x, y):
    """Label a port on a metal's text layer."""
    number, datatype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def write(cell, name=None):
    """Flatten a leaf and write it to build/gds/NAME.gds."""
    name = name or cell.name
    flat = cell.copy(name, deep_copy=True).flatten()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(flat)
    os.makedirs(BUILD, exist_ok=True)
    path = os.path.join(BUILD, name + ".gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = flat.bounding_box()
    print(f"wrote {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    return path
