import sys
from pathlib import Path

import klayout.db as db

# Layer numbers written out rather than taken from the kit table, so that a wrong entry
# there shows up as failing cases.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "met1": (8, 0),
    "met2": (10, 0),
    "met3": (30, 0),
    "met4": (50, 0),
    "met5": (67, 0),
    "topmetal2": (134, 0),
}

CASES = {}


def case(function):
    CASES[function.__name__] = function
    return function


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def tie(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


# LU.B
# Ties are the square (0, 0)-(1, 1); an N+ rectangle up and to the right of it has its far
# corner (x, y) at hypot(x - 1, y - 1) from the tie corner (1, 1).
@case
def lu_corner(cell):
    tie(cell, 0, 0, 1, 1)
    box(cell, ACTIV, 2, 2, 13, 10)


@case
def lu_19_9(cell):
    tie(cell, 0, 0, 1, 1)
    box(cell, ACTIV, 2, 2, 1 + 11.94, 1 + 15.92)


@case
def lu_20_1(cell):
    tie(cell, 0, 0, 1, 1)
    box(cell, ACTIV, 2, 2, 1 + 12.06, 1 + 16.08)


@case
def lu_20_0_straight(cell):
    tie(cell, 0, 0, 1, 1)
    box(cell, ACTIV, 2, 0, 21, 1)


@case
def lu_abutted(cell):
    box(cell, ACTIV, 0, 0, 1.3, 1)
    box(cell, PSD, -0.03, -0.03, 1, 1.03)


def near_island(cell):
    box(cell, ACTIV, 2, 2, 4, 5)


def far_island(cell):
    box(cell, ACTIV, -7.2, -9.6, -2, -2)


@case
def lu_islands_far_first(cell):
    tie(cell, 0, 0, 1, 1)
    far_island(cell)
    near_island(cell)


@case
def lu_islands_far_second(cell):
    tie(cell, 0, 0, 1, 1)
    near_island(cell)
    far_island(cell)


@case
def lu_ring(cell):
    tie(cell, -2, -2, 32, 0)
    tie(cell, -2, 30, 32, 32)
    tie(cell, -2, 0, 0, 30)
    tie(cell, 30, 0, 32, 30)
    box(cell, ACTIV, 14.5, 14.5, 15.5, 15.5)


@case
def lu_no_tie(cell):
    box(cell, ACTIV, 0, 0, 2, 2)


@case
def lu_no_nplus(cell):
    tie(cell, 0, 0, 1, 1)
    box(cell, NWELL, 10, 0, 20, 10)
    box(cell, ACTIV, 11, 1, 13, 3)


@case
def lu_nwell(cell):
    tie(cell, 0, 0, 1, 1)
    near_island(cell)
    box(cell, NWELL, 40, 0, 50, 10)
    box(cell, ACTIV, 41, 1, 49, 9)


@case
def lu_tie_in_nwell(cell):
    box(cell, NWELL, 0, 0, 10, 10)
    tie(cell, 1, 1, 3, 3)
    box(cell, ACTIV, 12, 0, 14, 2)


# WIDE METAL
# A line `width` wide from x = 0 to `length`, its lower edge on y = 0, and a neighbour
# `space` below it over `run` from x = 1.
def line_pair(cell, metal, width, space, run, length=None, neighbour=0.2):
    layer = METALS[metal]
    length = length or max(5.0, run + 2)
    box(cell, layer, 0, 0, length, width)
    box(cell, layer, 1, -space - neighbour, 1 + run, -space)


def pair_case(name, *args, **kwargs):
    CASES[name] = lambda cell: line_pair(cell, *args, **kwargs)


pair_case("m1_e_fail", "met1", 0.305, 0.215, 1.2)
pair_case("m1_e_pass", "met1", 0.305, 0.22, 1.2)
pair_case("m1_e_not_wide", "met1", 0.30, 0.215, 1.2)
pair_case("m1_e_run_1_0", "met1", 0.305, 0.215, 1.0)
pair_case("m1_e_run_1_005", "met1", 0.305, 0.215, 1.005)

for number in range(2, 6):
    pair_case(f"m{number}_e_fail", f"met{number}", 0.395, 0.235, 1.2)
    pair_case(f"m{number}_e_pass", f"met{number}", 0.395, 0.24, 1.2)
    pair_case(f"m{number}_e_not_wide", f"met{number}", 0.39, 0.235, 1.2)

for number in (1, 3):
    pair_case(f"m{number}_f_fail", f"met{number}", 10.005, 0.595, 10.005, length=14)
    pair_case(f"m{number}_f_pass", f"met{number}", 10.005, 0.6, 10.005, length=14)
    pair_case(f"m{number}_f_not_wide", f"met{number}", 10.0, 0.595, 10.005, length=14)
    pair_case(f"m{number}_f_run_10_0", f"met{number}", 10.005, 0.595, 10.0, length=14)

pair_case("tm2_fail", "topmetal2", 5.005, 4.995, 50.005, length=54, neighbour=2.0)
pair_case("tm2_pass", "topmetal2", 5.005, 5.0, 50.005, length=54, neighbour=2.0)
pair_case("tm2_not_wide", "topmetal2", 5.0, 4.995, 50.005, length=54, neighbour=2.0)
pair_case("tm2_run_50_0", "topmetal2", 5.005, 4.995, 50.0, length=54, neighbour=2.0)


@case
def m1_e_overlap_0_8(cell):
    layer = METALS["met1"]
    box(cell, layer, 0, 0, 5, 0.305)
    box(cell, layer, 4.2, -0.415, 10, -0.215)


@case
def m1_e_overlap_1_2(cell):
    layer = METALS["met1"]
    box(cell, layer, 0, 0, 5, 0.305)
    box(cell, layer, 3.8, -0.415, 10, -0.215)


@case
def m1_e_two_wide(cell):
    layer = METALS["met1"]
    box(cell, layer, 0, 0, 5, 0.4)
    box(cell, layer, 0, 0.615, 5, 1.015)


@case
def m1_e_notch(cell):
    layer = METALS["met1"]
    box(cell, layer, 0, 0, 5, 0.4)
    box(cell, layer, 0, 0, 0.4, 1.0)
    box(cell, layer, 0, 0.6, 5, 1.0)


@case
def m1_e_alone(cell):
    layer = METALS["met1"]
    box(cell, layer, 0, 0, 5, 0.305)
    box(cell, layer, 0, 10, 5, 10.4)
    box(cell, layer, 0, 10, 0.4, 15)
    box(cell, layer, 10, 0, 15, 0.4)
    box(cell, layer, 12.3, 0.4, 12.7, 5)


# One wide line with a near and a far neighbour on opposite sides, each over `run`
def two_spaces(cell, metal, width, near, far, run, near_first, near_below):
    layer = METALS[metal]
    length = run + 2
    below, above = (near, far) if near_below else (far, near)
    box(cell, layer, 0, 0, length, width)
    shapes = [(1, -below - 0.2, 1 + run, -below), (1, width + above, 1 + run, width + above + 0.2)]
    if near_first != near_below:
        shapes.reverse()
    for shape in shapes:
        box(cell, layer, *shape)


for near_first in (True, False):
    order = "near_first" if near_first else "near_second"
    CASES[f"m1_e_spaces_{order}"] = (
        lambda cell, near_first=near_first: two_spaces(cell, "met1", 0.305, 0.215, 0.40, 1.2, near_first, near_first))
    CASES[f"m1_f_spaces_{order}"] = (
        lambda cell, near_first=near_first: two_spaces(cell, "met1", 10.005, 0.21, 0.5, 12, near_first, not near_first))


def write_cases(folder):
    """Write every case as CASE.gds into `folder`; returns name -> path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout.create_cell(name))
        paths[name] = folder / f"{name}.gds"
        layout.write(str(paths[name]))

    # broken files
    layout = db.Layout()
    for name in ("first", "second"):
        box(layout.create_cell(name), METALS["met1"], 0, 0, 1, 1)
    paths["two_tops"] = folder / "two_tops.gds"
    layout.write(str(paths["two_tops"]))

    paths["empty"] = folder / "empty.gds"
    paths["empty"].write_bytes(b"")
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(b"this is not a GDS stream\n" * 8)
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/ihp_rules_cases.py FOLDER")
    for path in write_cases(sys.argv[1]).values():
        print(path)
