"""Latch-up and wide-line spacing on the drawn GDS.

Every top cell of each file is measured flat, as the kit's KLayout DRC deck sees it.

LU.b (kit layout rules, section 7.2 Latch-up) requires every point of N+ Activ in PWell to lie within
20 um of a pSD-PWell tie. The layers follow the deck's common derivations:

    nactiv   = Activ not (pSD or nSD:block)
    pwell    = extent not (PWell:block or NWell or the 1 nm rim of DigiSub)
    nact_fet = nactiv and pwell          the N+ areas
    ptap     = Activ and pSD and pwell   the ties

so nSD drawing (7/0) and nBuLay play no part, and the Activ that an npn13G2 draws without pSD or
nSD:block counts as N+ in PWell. The figure is the largest Euclidean distance from any point of an N+
area to its nearest tie, to 0.5 nm, and each N+ area with a point beyond 20 um is one violation. This
is stricter than the deck, which grows the ties by 20 um in octagonal steps of 0.5 um and flags an N+
area only when no part of it reaches them.

Wide-line spacing (sections 5.16 Metal1, 5.17 Metaln and 5.25 TopMetal2: M1.e, M1.f, M2.e to M5.e,
M2.f to M5.f and TM2.bR) requires the rule's space wherever a wide line faces metal over a parallel run
longer than the rule's run. As in the deck, the wide part of a layer is what survives shrinking it by
half the rule's width and growing it back (for TopMetal2, the layer outside IND), so a line exactly as
wide as the rule is not wide. Here a space is the open gap straight across from an edge of the wide part
to the next metal, and its parallel run is the length over which the gap keeps the same two edges. The
figure is the smallest such space over every run longer than the rule's run, however large.

The deck pairs each metal edge with the edges of the layer's wide part in a shielded separation check.
The neighbour's own metal edge then shields a neighbour that is itself wide, so the deck does not see
a space between two wide lines, which is measured here. Where a gap is flanked in turn by wide parts on
either side, its run is counted here as one.

Edges are checked on what is measured (the N+ areas, the ties, each metal and its wide part), so a slanted
mask edge counts only where it shapes them. The npn13G2's nSD:block has 45-degree corners, and they lie
off Activ. A non-Manhattan edge on a measured layer, a missing or unreadable file and a cell with no
shapes are errors, and the script then exits non-zero without a figure.
"""

import argparse
import math
import sys

import gdstk
import numpy as np

NM = 1000
LAYERS = {
    "Activ": (1, 0), "nSD:block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell:block": (46, 21),
    "DigiSub": (60, 0), "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0
TOLERANCE = 0.0005

# rule, layer, wider than (um), run over (um), space (um)
SPACINGS = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[rule for level in range(2, 6) for rule in [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                                                   (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60)]],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """A layout that cannot be measured."""


# reading

def read_cells(path):
    """Top cells of a GDS file, with coordinates in um."""
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise RuleError(f"{path}: cannot read ({error})") from None
    cells = library.top_level()
    if not cells:
        raise RuleError(f"{path}: holds no cell")
    return cells


def check_not_empty(cell):
    if not cell.get_polygons():
        raise RuleError(f"cell {cell.name} holds no shapes")


def shapes(cell, name):
    """Polygons of one layer, flattened."""
    layer, datatype = LAYERS[name]
    return cell.get_polygons(layer=layer, datatype=datatype)


def measured(polygons, cell, what):
    """Polygons in integer nm, after checking that every edge is Manhattan."""
    result = []
    for polygon in polygons:
        points = np.rint(polygon.points * NM).astype(np.int64)
        step = np.roll(points, -1, axis=0) - points
        slanted = np.nonzero((step[:, 0] != 0) & (step[:, 1] != 0))[0]
        if len(slanted):
            x, y = points[slanted[0]] / NM
            raise RuleError(f"cell {cell.name}: non-Manhattan edge on {what} at ({x:.3f}, {y:.3f}) um, "
                            "which this script cannot measure")
        result.append(points)
    return result


# Manhattan geometry in integer nm

def horizontal_edges(polygons):
    """Rows (left, right, y) of every horizontal edge."""
    rows = [np.zeros((0, 3), dtype=np.int64)]
    for points in polygons:
        ahead = np.roll(points, -1, axis=0)
        flat = (points[:, 1] == ahead[:, 1]) & (points[:, 0] != ahead[:, 0])
        left = np.minimum(points[flat, 0], ahead[flat, 0])
        right = np.maximum(points[flat, 0], ahead[flat, 0])
        rows.append(np.column_stack([left, right, points[flat, 1]]))
    return np.vstack(rows)


def spans(crossings):
    """Pair sorted edge heights into filled spans, joining spans that touch (a hole's cut line)."""
    joined = []
    for bottom, top in zip(crossings[0::2], crossings[1::2]):
        if bottom == top:
            continue
        if joined and joined[-1][1] == bottom:
            joined[-1][1] = top
        else:
            joined.append([bottom, top])
    return joined


def strips(polygons, xs):
    """Cut a merged region at every x of the grid: (left, right, spans) for each strip."""
    edges = horizontal_edges(polygons)
    result = []
    for left, right in zip(xs[:-1], xs[1:]):
        middle = (left + right) / 2
        crossing = np.sort(edges[(edges[:, 0] < middle) & (edges[:, 1] > middle), 2])
        result.append((int(left), int(right), spans(crossing)))
    return result


def grid(*groups):
    points = [polygon[:, 0] for group in groups for polygon in group]
    return np.unique(np.concatenate(points)) if points else np.zeros(0, dtype=np.int64)


def rectangles(polygons):
    """Rows (left, right, bottom, top) covering a merged region without overlap."""
    rows = [(left, right, bottom, top)
            for left, right, filled in strips(polygons, grid(polygons))
            for bottom, top in filled]
    return np.array(rows, dtype=np.int64).reshape(-1, 4)


def transposed(polygons):
    return [polygon[:, ::-1] for polygon in polygons]


# LU.b

def latchup_layers(cell):
    """N+ Activ in PWell and pSD-PWell ties, as the kit's deck derives them."""
    activ = shapes(cell, "Activ")
    p_plus = shapes(cell, "pSD")
    digisub = shapes(cell, "DigiSub")
    rim = gdstk.boolean(digisub, gdstk.offset(digisub, -0.001, join="miter"), "not")
    wells = shapes(cell, "NWell") + shapes(cell, "PWell:block") + rim
    n_active = gdstk.boolean(activ, p_plus + shapes(cell, "nSD:block"), "not")
    n_plus = gdstk.boolean(n_active, wells, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, p_plus, "and"), wells, "not")
    return measured(n_plus, cell, "N+ Activ in PWell"), measured(ties, cell, "pSD-PWell ties")


def corner_distances(cells, ties):
    """Distances (cell, corner, tie) in um from each corner of each box to each tie box."""
    xs = cells[:, [0, 1, 1, 0]][:, :, None]
    ys = cells[:, [2, 2, 3, 3]][:, :, None]
    left, right, bottom, top = (ties[:, index][None, None, :] for index in range(4))
    dx = np.maximum(np.maximum(left - xs, xs - right), 0.0)
    dy = np.maximum(np.maximum(bottom - ys, ys - top), 0.0)
    return np.hypot(dx, dy)


def halves(cells):
    """Split each box across its longer side."""
    left, right, bottom, top = cells.T
    wide = (right - left) >= (top - bottom)
    middle_x = (left + right) / 2
    middle_y = (bottom + top) / 2
    first = np.column_stack([left, np.where(wide, middle_x, right), bottom, np.where(wide, top, middle_y)])
    second = np.column_stack([np.where(wide, middle_x, left), right, np.where(wide, bottom, middle_y), top])
    return np.vstack([first, second])


def farthest_from_ties(boxes, ties):
    """Largest distance (um) from any point of the boxes to its nearest tie, within TOLERANCE.

    The distance to one tie box is convex, so over a box it peaks at a corner. A box whose farthest corner
    from its best single tie is no farther than the best point found so far cannot hold the maximum and is
    dropped, and every other box is halved.
    """
    if not len(ties):
        return math.inf
    best = 0.0
    cells = boxes
    while len(cells):
        distance = corner_distances(cells, ties)
        nearest = distance.min(axis=2).max(axis=1)
        bound = distance.max(axis=1).min(axis=1)
        best = max(best, float(nearest.max()))
        cells = halves(cells[bound > best + TOLERANCE])
    return best


def check_latchup(cell):
    """LU.b: (largest distance, violations, areas measured)."""
    n_plus, ties = latchup_layers(cell)
    tie_boxes = rectangles(ties) / NM
    distances = [farthest_from_ties(rectangles([area]) / NM, tie_boxes) for area in n_plus]
    worst = max(distances, default=None)
    violations = sum(distance > LATCHUP_REACH for distance in distances)
    return worst, violations, len(n_plus)


# wide-line spacing

def wide_part(polygons, width):
    """What survives shrinking by half the width and growing back: the parts wider than width."""
    if not polygons:
        return []
    half = width / 2
    shrunk = gdstk.offset(polygons, -half, join="miter", use_union=True)
    return gdstk.offset(shrunk, half, join="miter") if shrunk else []


def wide_gaps(metal, wide):
    """Open gaps straight up from a metal span to the next, in each strip where either side is wide.

    Rows (left, right, bottom, top) in nm. Metal and wide parts are cut on one grid, so a wide part's
    edge lies exactly on the metal edge it belongs to.
    """
    xs = grid(metal, wide)
    rows = []
    for (left, right, filled), (_, _, wide_filled) in zip(strips(metal, xs), strips(wide, xs)):
        wide_tops = {top for _, top in wide_filled}
        wide_bottoms = {bottom for bottom, _ in wide_filled}
        for (_, low), (high, _) in zip(filled[:-1], filled[1:]):
            if low in wide_tops or high in wide_bottoms:
                rows.append((left, right, low, high))
    return rows


def parallel_runs(gaps):
    """Join gaps with the same two edges in strips that touch: rows (run, space) in nm."""
    runs = []
    last = None
    for left, right, low, high in sorted(gaps, key=lambda row: (row[2], row[3], row[0])):
        if last and last[2:] == [low, high] and last[1] == left:
            last[1] = right
        else:
            last = [left, right, low, high]
            runs.append(last)
    return [(right - left, high - low) for left, right, low, high in runs]


def check_spacing(cell, rule):
    """One wide-line spacing rule: (smallest space, violations, runs measured)."""
    _, layer, width, run, space = rule
    metal = gdstk.boolean(shapes(cell, layer), [], "or")
    lines = gdstk.boolean(metal, shapes(cell, "IND"), "not") if layer == "TopMetal2" else metal
    metal_nm = measured(metal, cell, layer)
    wide_nm = measured(wide_part(lines, width), cell, f"the wide part of {layer}")

    # both directions: gaps across x-strips, then across the transposed layout
    runs = parallel_runs(wide_gaps(metal_nm, wide_nm))
    runs += parallel_runs(wide_gaps(transposed(metal_nm), transposed(wide_nm)))
    spaces = [gap for length, gap in runs if length > round(run * NM)]
    worst = min(spaces, default=None)
    violations = sum(gap < round(space * NM) for gap in spaces)
    return (None if worst is None else worst / NM), violations, len(spaces)


# report

def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def latchup_line(cell):
    worst, violations, areas = check_latchup(cell)
    if worst is None:
        figure = "no N+ Activ in PWell"
    elif math.isinf(worst):
        figure = f"no tie for {counted(areas, 'N+ area')}"
    else:
        figure = (f"farthest N+ point {worst:.3f} um from a tie, at most {LATCHUP_REACH:g} "
                  f"({counted(areas, 'N+ area')})")
    return violations, f"LU.b    {figure}, {counted(violations, 'violation')}"


def spacing_line(cell, rule):
    name, layer, width, run, space = rule
    worst, violations, runs = check_spacing(cell, rule)
    lines = f"{layer} wider than {width:g} um, run over {run:g} um"
    if worst is None:
        figure = f"no wide line faces metal ({lines})"
    else:
        figure = f"smallest space {worst:.3f} um, at least {space:g} ({lines}, {counted(runs, 'run')})"
    return violations, f"{name:7} {figure}, {counted(violations, 'violation')}"


def measure_cell(cell):
    """Print every rule's line for one cell; returns (violations, errors)."""
    check_not_empty(cell)
    violations = errors = 0
    checks = [(latchup_line, ())] + [(spacing_line, (rule,)) for rule in SPACINGS]
    for check, arguments in checks:
        try:
            found, line = check(cell, *arguments)
        except RuleError as error:
            found, line = 0, f"error: {error}"
            errors += 1
        violations += found
        print(f"  {cell.name}: {line}", flush=True)
    return violations, errors


def measure_file(path):
    """Measure every top cell of one file; returns (violations, errors)."""
    print(f"== {path}", flush=True)
    violations = errors = 0
    try:
        for cell in read_cells(path):
            found, failed = measure_cell(cell)
            violations += found
            errors += failed
    except RuleError as error:
        print(f"  error: {error}", flush=True)
        errors += 1
    return violations, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS files to measure")
    arguments = parser.parse_args(argv)

    violations = errors = 0
    for path in arguments.gds:
        found, failed = measure_file(path)
        violations += found
        errors += failed

    # verdict
    if violations or errors:
        print(f"rules: FAIL, {counted(violations, 'violation')} and {counted(errors, 'error')} "
              f"in {counted(len(arguments.gds), 'file')}")
        return 1
    print(f"rules: PASS, {counted(len(arguments.gds), 'file')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
