"""Layout rule test cases."""

import math
from pathlib import Path

import gdstk

ACTIV = (1, 0)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
TOP = "kotar_core"


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie_cell():
    # substrate tie with its strap, 1 um square
    cell = gdstk.Cell("ptap")
    box(cell, ACTIV, 0, 0, 1, 1)
    box(cell, PSD, -0.1, -0.1, 1.1, 1.1)
    box(cell, METAL1, 0, 0, 1, 1)
    return cell


def write(folder, name, top, subcells=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *subcells)
    path = Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return path


def tied(folder, name, draw, tie_at=(0, 0)):
    """Write a case whose top cell holds one placed substrate tie and what draw adds."""
    tie = tie_cell()
    top = gdstk.Cell(TOP)
    top.add(gdstk.Reference(tie, tie_at))
    draw(top)
    return write(folder, name, top, [tie])


# LU.b

def n_active(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)


def lu_b_along_x(folder, name, far_edge, nwell=False):
    """N+ strip to the right of the tie at the origin, its far edge far_edge um from the tie."""

    def draw(top):
        n_active(top, 1 + far_edge - 2, 0, 1 + far_edge, 1)
        if nwell:
            box(top, NWELL, far_edge - 2, -1, far_edge + 2, 2)

    return tied(folder, name, draw)


def lu_b_diagonal(folder, name, distance):
    """N+ square beyond the tie's upper right corner, its far corner distance um away."""
    step = round(distance / math.sqrt(2), 3)

    def draw(top):
        n_active(top, 1 + step - 0.5, 1 + step - 0.5, 1 + step, 1 + step)

    return tied(folder, name, draw)


def lu_b_both_sides(folder, name, far_edge):
    """Two N+ strips, left and right of the tie, each far_edge um from it."""

    def draw(top):
        n_active(top, 1 + far_edge - 2, 0, 1 + far_edge, 1)
        n_active(top, -far_edge, 0, -far_edge + 2, 1)

    return tied(folder, name, draw)


def lu_b_long_strip(folder, name, near_edge, far_edge):
    """One N+ strip that starts near the tie and ends far from it."""

    def draw(top):
        n_active(top, 1 + near_edge, 0, 1 + far_edge, 1)

    return tied(folder, name, draw)


# wide-metal spacing

def beside(folder, name, metal, wide_width, run, space, neighbour_width, neighbour_run=None, ind=False):
    """A wide line along x at y = 0 and a neighbour above it, both with the given run.

    The wide line is 1 um longer than the run at each end, so the run is set by the neighbour.
    """
    layer = METALS[metal]
    neighbour_run = run if neighbour_run is None else neighbour_run

    def draw(top):
        box(top, layer, -1, 0, run + 1, wide_width)
        box(top, layer, 0, wide_width + space, neighbour_run, wide_width + space + neighbour_width)
        if ind:
            box(top, IND, -2, -1, run + 2, wide_width + 0.1)

    return tied(folder, name, draw, tie_at=(-100, -100))


def between(folder, name, metal, wide_width, run, space, neighbour_width):
    """A narrow line between two wide lines, at the given space from each."""
    layer = METALS[metal]

    def draw(top):
        box(top, layer, -1, 0, run + 1, wide_width)
        middle = wide_width + space
        box(top, layer, 0, middle, run, middle + neighbour_width)
        upper = middle + neighbour_width + space
        box(top, layer, -1, upper, run + 1, upper + wide_width)

    return tied(folder, name, draw, tie_at=(-100, -100))


def two_wide(folder, name, metal, wide_width, run, space):
    """Two wide lines of the same run side by side."""
    layer = METALS[metal]

    def draw(top):
        box(top, layer, 0, 0, run, wide_width)
        box(top, layer, 0, wide_width + space, run, 2 * wide_width + space)

    return tied(folder, name, draw, tie_at=(-100, -100))


# unusable files

def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(b"KOTAR core layout\n" + bytes(range(256)) * 4)
    return path


def truncated(folder):
    path = beside(folder, "truncated", "metal1", 0.31, 1.1, 0.21, 0.2)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def no_cell(folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    path = Path(folder) / "no_cell.gds"
    library.write_gds(str(path))
    return path


def metal_only(folder):
    top = gdstk.Cell(TOP)
    box(top, METAL1, 0, 0, 10, 1)
    return write(folder, "metal_only", top)


def no_metal1(folder):
    top = gdstk.Cell(TOP)
    box(top, ACTIV, 0, 0, 1, 1)
    box(top, PSD, -0.1, -0.1, 1.1, 1.1)
    return write(folder, "no_metal1", top)
