from pathlib import Path

import klayout.db as db

# LAYERS
# per kit: the MIM, its bottom and top metals with their texts, and the cut from the MIM to the top metal
KITS = {
    "sky130": {"mim": (89, 44), "bottom": (70, 20), "bottom_text": (70, 5), "top": (71, 20), "top_text": (71, 5),
               "cut": (70, 44), "cut_size": 0.2},
    "sg13g2": {"mim": (36, 0), "bottom": (67, 0), "bottom_text": (67, 25), "top": (126, 0), "top_text": (126, 25),
               "cut": (129, 0), "cut_size": 0.42},
}

# GEOMETRY, um
SIDE = 5.0
PITCH = 10.0
PLATE = 0.6             # bottom plate beyond the MIM
INSET = 0.5             # top metal inside the MIM

# letter -> (top net, bottom net), in a 4 x 4 grid whose ring is all dummies
NETS = {"A": ("TA", "BA"), "B": ("TB", "BB"), "D": ("VSS", "VSS"), "a": (None, "BA")}
CORE = ["DDDD", "DABD", "DBAD", "DDDD"]


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def text(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(name, db.DTrans(x, y)))


def unit(cell, layers, letter, x, y, mim=True):
    """One unit with its MIM centred on (x, y); a net of None leaves that plate unlabelled."""
    top, bottom = NETS[letter]
    half = SIDE / 2
    box(cell, layers["bottom"], x - half - PLATE, y - half - PLATE, x + half + PLATE, y + half + PLATE)
    if mim:
        box(cell, layers["mim"], x - half, y - half, x + half, y + half)
    cut = layers["cut_size"] / 2
    box(cell, layers["cut"], x - cut, y - cut, x + cut, y + cut)
    box(cell, layers["top"], x - half + INSET, y - half + INSET, x + half - INSET, y + half - INSET)
    if top:
        text(cell, layers["top_text"], top, x, y)
    text(cell, layers["bottom_text"], bottom, x - half - PLATE / 2, y)


def write(path, kit, rows=CORE, shift=None, mim=True):
    """Units at PITCH, one row per string, top row first; shift moves unit (row, column) by (dx, dy)."""
    layers = KITS[kit]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mimcase")
    shift = shift or {}
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            dx, dy = shift.get((row, column), (0.0, 0.0))
            unit(cell, layers, letter, column * PITCH + dx, -row * PITCH + dy, mim)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


CASES = {
    "symmetric": dict(),
    "shift_inside": dict(shift={(1, 1): (0.015, 0.0)}),
    "shift_past": dict(shift={(1, 1): (0.025, 0.0)}),
    "two_terminals": dict(shift={(1, 1): (0.1, 0.0), (1, 2): (0.0, 0.05)}),
    "two_terminals_reversed": dict(shift={(1, 1): (0.05, 0.0), (1, 2): (0.0, 0.1)}),
    "no_mim": dict(mim=False),
    "unlabelled_top": dict(rows=["DDDD", "DaBD", "DBAD", "DDDD"]),
}


def write_case(folder, kit, case):
    return write(Path(folder) / f"{kit}_{case}.gds", kit, **CASES[case])
