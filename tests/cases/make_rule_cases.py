#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_rule_cases.py   writes small GDS cases for the layout rules
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

# Layer numbers as the kit's sg13g2.lyp gives them. They are typed out apart
# from the rule scripts so a wrong number there shows up as a failing case.
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL       = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2   = (134, 0)
IND         = (27, 0)

CASES = {}


def case(function):
    CASES[function.__name__] = function
    return function


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def library(*cells):
    lib = gdstk.Library()
    for cell in cells:
        lib.add(cell)
    return lib


# ------------------------------------------------------------------------------
# LU.b parts
# ------------------------------------------------------------------------------

def tie(cell, x1, y1, x2, y2):
    box(cell, ACTIV, x1, y1, x2, y2)
    box(cell, PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def n_plus(cell, x1, y1, x2, y2):
    box(cell, ACTIV, x1, y1, x2, y2)


def strip(end):
    cell = gdstk.Cell("top")
    tie(cell, -1, 0, 0, 1)
    n_plus(cell, 10, 0, end, 1)
    return library(cell)


# ------------------------------------------------------------------------------
# LU.b cases
# ------------------------------------------------------------------------------

@case
def lu_far_21():
    return strip(21)


@case
def lu_near_19():
    return strip(19)


@case
def lu_diagonal_far():
    cell = gdstk.Cell("top")
    tie(cell, -1, -1, 0, 0)
    n_plus(cell, 14.5, 14.5, 15, 15)
    return library(cell)


@case
def lu_diagonal_near():
    cell = gdstk.Cell("top")
    tie(cell, -1, -1, 0, 0)
    n_plus(cell, 13.5, 13.5, 14, 14)
    return library(cell)


def two_ties(near_first):
    # ties 25 um to the left and 20.5 um to the right of a 1 um N+ square
    cell = gdstk.Cell("top")
    ties = [(21.5, 0, 22.5, 1), (-26, 0, -25, 1)]
    for coordinates in ties if near_first else ties[::-1]:
        tie(cell, *coordinates)
    n_plus(cell, 0, 0, 1, 1)
    return library(cell)


@case
def lu_two_ties_near_first():
    return two_ties(True)


@case
def lu_two_ties_near_last():
    return two_ties(False)


@case
def lu_no_tie():
    cell = gdstk.Cell("top")
    n_plus(cell, 3, 4, 5, 6)
    return library(cell)


@case
def lu_tie_in_nwell():
    cell = gdstk.Cell("top")
    tie(cell, -1, 0, 0, 1)
    box(cell, NWELL, -2, -1, 1, 2)
    n_plus(cell, 5, 0, 6, 1)
    return library(cell)


@case
def lu_tie_under_pwell_block():
    cell = gdstk.Cell("top")
    tie(cell, -1, 0, 0, 1)
    box(cell, PWELL_BLOCK, -2, -1, 1, 2)
    n_plus(cell, 5, 0, 6, 1)
    return library(cell)


@case
def lu_ignored_far_shapes():
    # far away: N+ in NWell, Activ under nSD:block, and p+ active
    cell = gdstk.Cell("top")
    tie(cell, -1, 0, 0, 1)
    n_plus(cell, 5, 0, 6, 1)
    n_plus(cell, 40, 0, 41, 1)
    box(cell, NWELL, 39, -1, 42, 2)
    box(cell, ACTIV, 50, 0, 51, 1)
    box(cell, NSD_BLOCK, 49.8, -0.2, 51.2, 1.2)
    tie(cell, 60, 0, 61, 1)
    return library(cell)


@case
def lu_only_ntap():
    cell = gdstk.Cell("top")
    n_plus(cell, 0, 0, 1, 1)
    box(cell, NWELL, -1, -1, 2, 2)
    return library(cell)


@case
def lu_placed():
    inner = strip(21).cells[0]
    inner.name = "inner"
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(inner, (100, 50)))
    return library(inner, top)


# ------------------------------------------------------------------------------
# Wide-line parts
# ------------------------------------------------------------------------------

def beside(layer, width, space, run, length=20, start=5, neighbour=0.2):
    """A wide line along x from 0 and a neighbour above it."""
    cell = gdstk.Cell("top")
    box(cell, layer, 0, 0, length, width)
    box(cell, layer, start, width + space, start + run, width + space + neighbour)
    return cell


# ------------------------------------------------------------------------------
# Wide-line cases
# ------------------------------------------------------------------------------

@case
def m1_e_fail():
    return library(beside(METAL[1], 0.31, 0.21, 5))


@case
def m1_e_space_pass():
    return library(beside(METAL[1], 0.31, 0.23, 5))


@case
def m1_e_narrow_pass():
    return library(beside(METAL[1], 0.30, 0.21, 5))


@case
def m1_e_short_run():
    return library(beside(METAL[1], 0.31, 0.21, 0.9))


@case
def m1_e_long_run():
    return library(beside(METAL[1], 0.31, 0.21, 1.1))


def both_sides(above, below):
    cell = beside(METAL[1], 0.31, above, 5)
    box(cell, METAL[1], 5, -below - 0.2, 10, -below)
    return library(cell)


@case
def m1_e_sides_020_021():
    return both_sides(0.20, 0.21)


@case
def m1_e_sides_021_020():
    return both_sides(0.21, 0.20)


@case
def m1_e_notch():
    # a narrow return on the same polygon, 0.2 um above the wide line
    cell = gdstk.Cell("top")
    cell.add(gdstk.Polygon([(0, 0), (20, 0), (20, 0.71), (5, 0.71), (5, 0.51),
                            (19.8, 0.51), (19.8, 0.31), (0, 0.31)],
                           layer=METAL[1][0], datatype=METAL[1][1]))
    return library(cell)


@case
def m1_e_short_wide_part():
    # the lower line is wide for 0.5 um only, the neighbour runs 5 um
    cell = gdstk.Cell("top")
    box(cell, METAL[1], 0, 0, 20, 0.2)
    box(cell, METAL[1], 7, 0, 7.5, 0.5)
    box(cell, METAL[1], 5, 0.7, 10, 0.9)
    return library(cell)


@case
def m1_e_diagonal():
    # 45-degree lines 0.354 um wide, 0.212 um apart
    cell = gdstk.Cell("top")
    cell.add(gdstk.Polygon([(0, 0), (10, 10), (10, 10.5), (0, 0.5)], *METAL[1]))
    cell.add(gdstk.Polygon([(0, 0.8), (10, 10.8), (10, 11.1), (0, 1.1)], *METAL[1]))
    return library(cell)


@case
def m1_e_rotated():
    inner = beside(METAL[1], 0.31, 0.21, 5)
    inner.name = "inner"
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(inner, (30, 40), rotation=1.5707963267948966))
    return library(inner, top)


@case
def m1_f_fail():
    return library(beside(METAL[1], 10.5, 0.5, 11, length=30))


@case
def m1_f_space_pass():
    return library(beside(METAL[1], 10.5, 0.61, 11, length=30))


@case
def m1_f_short_run():
    return library(beside(METAL[1], 10.5, 0.5, 9, length=30))


@case
def m1_f_narrow_pass():
    return library(beside(METAL[1], 9.9, 0.5, 11, length=30))


def metal_n(number, width, space, run, length=20):
    cell = beside(METAL[number], width, space, run, length=length)
    return lambda: library(cell.copy("top"))


for _number in range(2, 6):
    CASES[f"m{_number}_e_fail"] = metal_n(_number, 0.40, 0.23, 5)
    CASES[f"m{_number}_e_space_pass"] = metal_n(_number, 0.40, 0.25, 5)
    CASES[f"m{_number}_e_narrow_pass"] = metal_n(_number, 0.39, 0.23, 5)
    CASES[f"m{_number}_f_fail"] = metal_n(_number, 10.5, 0.5, 11, length=30)


@case
def tm2_fail():
    return library(beside(TOPMETAL2, 6, 4.5, 60, length=100, start=10, neighbour=2.5))


@case
def tm2_space_pass():
    return library(beside(TOPMETAL2, 6, 5.1, 60, length=100, start=10, neighbour=2.5))


@case
def tm2_short_run():
    return library(beside(TOPMETAL2, 6, 4.5, 40, length=100, start=10, neighbour=2.5))


@case
def tm2_narrow_pass():
    return library(beside(TOPMETAL2, 4.9, 4.5, 60, length=100, start=10, neighbour=2.5))


@case
def tm2_inductor():
    cell = beside(TOPMETAL2, 6, 4.5, 60, length=100, start=10, neighbour=2.5)
    box(cell, IND, -1, -1, 101, 7)
    return library(cell)


@case
def no_metal():
    cell = gdstk.Cell("top")
    n_plus(cell, 0, 0, 1, 1)
    return library(cell)


@case
def two_tops():
    first = gdstk.Cell("first")
    second = gdstk.Cell("second")
    tie(first, -1, 0, 0, 1)
    n_plus(first, 5, 0, 6, 1)
    box(first, METAL[1], 0, 0, 1, 0.2)
    box(second, METAL[1], 0, 0, 1, 0.2)
    return library(first, second)


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in CASES.items():
        build().write_gds(str(folder / f"{name}.gds"))

    # broken inputs
    (folder / "empty.gds").write_bytes(b"")
    (folder / "text.gds").write_text("not a stream file\n")
    whole = (folder / "m1_e_fail.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py FOLDER")
    write(sys.argv[1])
