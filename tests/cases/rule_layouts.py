"""Small layouts with known LU.b and wide-line spacing figures."""

import gdstk

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def write(path, *cells):
    """Write cells into one GDS file in um, as the layout scripts do."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path


# LU.b

def tie(cell, x0, y0, x1, y1):
    """A pSD-PWell tie: Activ under pSD."""
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def n_plus(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)


def beside_tie(farthest, name="beside"):
    """A 2 x 2 um N+ area to the right of a tie, its far edge the given distance from it."""
    cell = gdstk.Cell(name)
    tie(cell, -2.0, 0.0, 0.0, 2.0)
    n_plus(cell, farthest - 2.0, 0.0, farthest, 2.0)
    return cell


def strip_between_ties(farthest, name="strip"):
    """A 0.5 um N+ strip with a tie 0.5 um off each end, its middle the given distance from both."""
    length = 2 * (farthest - 0.5)
    cell = gdstk.Cell(name)
    tie(cell, -1.5, 0.0, -0.5, 0.5)
    tie(cell, length + 0.5, 0.0, length + 1.5, 0.5)
    n_plus(cell, 0.0, 0.0, length, 0.5)
    return cell


def ringed_square(farthest, name="ringed"):
    """A square N+ area in a tie ring 0.5 um off it, its centre the given distance from the ring."""
    side = 2 * (farthest - 0.5)
    low, high = -0.5, side + 0.5
    cell = gdstk.Cell(name)
    for x0, y0, x1, y1 in [(low - 1, low - 1, high + 1, low), (low - 1, high, high + 1, high + 1),
                           (low - 1, low, low, high), (high, low, high + 1, high)]:
        tie(cell, x0, y0, x1, y1)
    n_plus(cell, 0.0, 0.0, side, side)
    return cell


def uncounted_areas():
    """One N+ area 5 um from a tie, and N+ that the deck does not count: in NWell, under nSD:block,
    and a pSD Activ in NWell that is no tie."""
    cell = beside_tie(5.0, "uncounted")
    box(cell, NWELL, 48.0, -2.0, 56.0, 6.0)
    n_plus(cell, 50.0, 0.0, 54.0, 4.0)
    box(cell, ACTIV, -60.0, 0.0, -56.0, 4.0)
    box(cell, NSD_BLOCK, -60.2, -0.2, -55.8, 4.2)
    box(cell, NWELL, 4.0, 2.5, 8.0, 6.5)
    tie(cell, 4.5, 3.0, 7.5, 6.0)
    return cell


def npn_block_corner():
    """An nSD:block with 45-degree corners that lie off Activ, as the npn13G2 draws it."""
    cell = beside_tie(3.0, "npn_block")
    corners = [(10, 0), (10, 1.5), (10.4, 1.9), (11.6, 1.9), (12, 1.5), (12, 0)]
    cell.add(gdstk.Polygon(corners, layer=NSD_BLOCK[0], datatype=NSD_BLOCK[1]))
    return cell


def two_areas(first, second, name):
    """Two N+ areas beside their own ties, drawn in the given order."""
    cell = gdstk.Cell(name)
    for index, distance in enumerate([first, second]):
        y = 10.0 * index
        tie(cell, -2.0, y, 0.0, y + 2.0)
        n_plus(cell, distance - 2.0, y, distance, y + 2.0)
    return cell


def without_tie():
    cell = gdstk.Cell("untied")
    n_plus(cell, 0.0, 0.0, 2.0, 2.0)
    return cell


# wide-line spacing

def line_pair(layer, width, space, run, neighbour=0.2, name="pair"):
    """A line of the given width and a neighbour above it, both as long as the run."""
    cell = gdstk.Cell(name)
    box(cell, METAL[layer], 0.0, 0.0, run, width)
    box(cell, METAL[layer], 0.0, width + space, run, width + space + neighbour)
    return cell


def offset_pair(layer, width, space, overlap, name="offset"):
    """A wide line and a neighbour that runs beside it over only the given overlap."""
    cell = gdstk.Cell(name)
    box(cell, METAL[layer], 0.0, 0.0, 5.0, width)
    box(cell, METAL[layer], 5.0 - overlap, width + space, 10.0 - overlap, width + space + 0.2)
    return cell


def side_by_side(layer, width, space, run, name="columns"):
    """A wide column with a narrow column to its right, so the gap is horizontal."""
    cell = gdstk.Cell(name)
    box(cell, METAL[layer], 0.0, 0.0, width, run)
    box(cell, METAL[layer], width + space, 0.0, width + space + 0.2, run)
    return cell


def two_spaces(first, second, name):
    """A wide Metal1 line with a neighbour on each side, drawn in the given order of spaces."""
    cell = gdstk.Cell(name)
    box(cell, METAL["Metal1"], 0.0, 0.0, 4.0, 1.0)
    box(cell, METAL["Metal1"], 0.0, 1.0 + first, 4.0, 1.2 + first)
    box(cell, METAL["Metal1"], 0.0, -second - 0.2, 4.0, -second)
    return cell


def inductor_pair(space):
    """Two wide TopMetal2 lines under IND, which TM2.bR does not check."""
    cell = line_pair("TopMetal2", 6.0, space, 60.0, neighbour=6.0, name="inductor")
    box(cell, IND, -1.0, -1.0, 61.0, 13.0 + space)
    return cell


def slanted_metal():
    cell = gdstk.Cell("slanted")
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=8, datatype=0))
    return cell
