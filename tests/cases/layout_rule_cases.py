"""Small SG13G2 layouts for the layout rule tests, drawn with gdstk (lengths in um)."""
import math
from pathlib import Path

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4,
          "Metal5": METAL5, "TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}

CELL = "case"


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def tie(cell, x1, y1, x2, y2):
    box(cell, ACTIV, x1, y1, x2, y2)
    box(cell, PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def new_case():
    library = gdstk.Library()
    return library, library.new_cell(CELL)


def write(library, folder, name):
    path = Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return path


# background for the other rule

def spare_metal(cell):
    box(cell, METAL1, -100, -100, -99.8, -99.8)


def spare_device(cell):
    tie(cell, -100, -110, -99, -109)
    box(cell, ACTIV, -98, -110, -97, -109)


# LU.b

def island(cell, far, y=0.0):
    """Tie from x 0 to 1 and N+ from x 3 to far, so the farthest N+ lies far - 1 from the tie."""
    tie(cell, 0, y, 1, y + 10)
    box(cell, ACTIV, 3, y + 4, far, y + 6)


def lu_b_island(far):
    library, cell = new_case()
    island(cell, far)
    spare_metal(cell)
    return library


def lu_b_islands(*distances):
    library, cell = new_case()
    for number, distance in enumerate(distances):
        island(cell, distance + 1, y=100.0 * number)
    spare_metal(cell)
    return library


def lu_b_diagonal(corner):
    """N+ square beyond the corner of a square tie, its far corner corner * sqrt(2) away."""
    library, cell = new_case()
    tie(cell, 0, 0, 1, 1)
    box(cell, ACTIV, corner, corner, corner + 1, corner + 1)
    spare_metal(cell)
    return library


def lu_b_gate(with_poly):
    """An NMOS between two ties 44 um apart, its channel in the middle."""
    library, cell = new_case()
    tie(cell, 0, 0, 1, 10)
    tie(cell, 45, 0, 46, 10)
    box(cell, ACTIV, 3, 4, 43, 6)
    if with_poly:
        box(cell, GATPOLY, 19, 3, 27, 7)
    spare_metal(cell)
    return library


def lu_b_between_ties(right):
    """N+ from x 3 to 40 between a tie at x 0 to 1 and another at right to right + 1."""
    library, cell = new_case()
    tie(cell, 0, 0, 1, 10)
    tie(cell, right, 0, right + 1, 10)
    box(cell, ACTIV, 3, 4, 40, 6)
    spare_metal(cell)
    return library


def lu_b_triangle():
    """A right-angled N+ triangle with its 45-degree side away from a small tie at its corner."""
    library, cell = new_case()
    tie(cell, 0, 0, 1, 1)
    cell.add(gdstk.Polygon([(3, 0), (13, 0), (3, 10)], layer=ACTIV[0], datatype=ACTIV[1]))
    spare_metal(cell)
    return library


def lu_b_tie_under_nwell(nwell_right):
    """A tie from x 0 to 10 with NWell over its left part up to nwell_right, N+ to its left."""
    library, cell = new_case()
    tie(cell, 0, 0, 10, 10)
    if nwell_right > 0:
        box(cell, NWELL, -1, -5, nwell_right, 15)
    box(cell, ACTIV, -17, 4, -3, 6)
    spare_metal(cell)
    return library


def lu_b_under_block(layer, block_left):
    """N+ from x 3 to 30 whose right part lies under a blocking layer from block_left on."""
    library, cell = new_case()
    tie(cell, 0, 0, 1, 10)
    box(cell, ACTIV, 3, 4, 30, 6)
    box(cell, layer, block_left, -5, 40, 15)
    spare_metal(cell)
    return library


def lu_b_nwell_edge(nwell_left):
    """N+ from x 3 to 30 whose right part lies in an NWell starting at nwell_left."""
    return lu_b_under_block(NWELL, nwell_left)


def lu_b_in_subcells(far):
    """Three islands, the tie and the N+ each in their own cell, placed as turned 3 x 1 arrays."""
    library, cell = new_case()
    tie_cell = library.new_cell("tie")
    tie(tie_cell, 0, 0, 1, 10)
    device = library.new_cell("device")
    box(device, ACTIV, 3, 4, far, 6)
    for part in (tie_cell, device):
        cell.add(gdstk.Reference(part, (0, 0), rotation=math.pi / 2, rows=3, spacing=(0, 100)))
    spare_metal(cell)
    return library


def lu_b_no_tie():
    library, cell = new_case()
    box(cell, ACTIV, 0, 0, 5, 2)
    box(cell, ACTIV, 0, 10, 5, 12)
    spare_metal(cell)
    return library


def lu_b_ties_only():
    library, cell = new_case()
    tie(cell, 0, 0, 1, 10)
    spare_metal(cell)
    return library


# wide-metal spacing

def line_pair(cell, layer, width, space, run, length=None, neighbor=0.2, y=0.0):
    """A wide line from x 0 to length and a neighbor above it, centred, over the given run."""
    length = max(length or 0.0, run)
    start = (length - run) / 2
    box(cell, layer, 0, y, length, y + width)
    box(cell, layer, start, y + width + space, start + run, y + width + space + neighbor)


def metal_pair(metal, width, space, run, length=None, neighbor=0.2):
    library, cell = new_case()
    line_pair(cell, METALS[metal], width, space, run, length, neighbor)
    spare_device(cell)
    return library


def metal1_pairs(*spaces):
    library, cell = new_case()
    for number, space in enumerate(spaces):
        line_pair(cell, METAL1, 0.5, space, 2.0, y=10.0 * number)
    spare_device(cell)
    return library


def metal1_in_subcells(space):
    """A wide Metal1 line in its own cell placed mirrored, its neighbor in the top cell."""
    library, cell = new_case()
    line = library.new_cell("line")
    box(line, METAL1, 0, -0.5, 2, 0)
    cell.add(gdstk.Reference(line, (0, 0), x_reflection=True))
    box(cell, METAL1, 0, 0.5 + space, 2, 0.7 + space)
    spare_device(cell)
    return library


def metal1_notch(space):
    """One Metal1 shape folded back on itself: a 0.5 um arm, a 0.2 um arm, a notch 3 um deep."""
    library, cell = new_case()
    top = 0.5 + space
    polygon = gdstk.Polygon([(0, 0), (3.2, 0), (3.2, top + 0.2), (0, top + 0.2), (0, top),
                             (3.0, top), (3.0, 0.5), (0, 0.5)], layer=METAL1[0], datatype=METAL1[1])
    cell.add(polygon)
    spare_device(cell)
    return library


def metal1_bridge(space, length):
    """A 0.5 um line and a 0.2 um line joined by a 0.2 um bridge halfway, which splits the run."""
    library, cell = new_case()
    box(cell, METAL1, 0, 0, length, 0.5)
    box(cell, METAL1, 0, 0.5 + space, length, 0.7 + space)
    middle = length / 2
    box(cell, METAL1, middle - 0.1, 0.5, middle + 0.1, 0.5 + space)
    spare_device(cell)
    return library


def metal1_fin(space, length):
    """A 0.5 um line with a 0.2 um fin halfway along, under a 0.2 um line: the fin splits the run."""
    library, cell = new_case()
    box(cell, METAL1, 0, 0, length, 0.5)
    middle = length / 2
    box(cell, METAL1, middle - 0.1, 0.5, middle + 0.1, 0.6)
    box(cell, METAL1, 0, 0.5 + space, length, 0.7 + space)
    spare_device(cell)
    return library


def metal1_diagonal(space):
    """The Metal1 line pair turned by 45 degrees, so its corners come off the grid."""
    library, cell = new_case()
    line_pair(cell, METAL1, 0.5, space, 2.0)
    for polygon in cell.polygons:
        polygon.rotate(math.pi / 4)
    spare_device(cell)
    return library


def topmetal2_pair(width, space, run, under_ind=False):
    library, cell = new_case()
    line_pair(cell, TOPMETAL2, width, space, run, length=60.0, neighbor=2.0)
    if under_ind:
        box(cell, IND, -5, -5, 65, width + 1)
    spare_device(cell)
    return library


def topmetal1_pair(space):
    library, cell = new_case()
    line_pair(cell, TOPMETAL1, 6.0, space, 60.0, neighbor=2.0)
    spare_device(cell)
    return library


# failures of the input

def no_activ():
    library, cell = new_case()
    spare_metal(cell)
    return library


def no_metal():
    library, cell = new_case()
    spare_device(cell)
    return library


def two_top_cells():
    library = lu_b_island(10)
    other = library.new_cell("other")
    spare_metal(other)
    return library

