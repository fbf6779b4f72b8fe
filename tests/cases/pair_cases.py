import argparse
from pathlib import Path

import klayout.db as db

# LAYERS
# per kit: diffusion, poly, the cut and metal that contact them, that metal's text,
# and the ring's tap, implant, cuts and metals (the last one labelled)
KITS = {
    "sky130": {
        "diff": (65, 20), "poly": (66, 20), "cut": (66, 44), "metal": (67, 20), "text": (67, 5),
        "tap": (65, 44), "implant": (94, 20),
        "ring_cuts": [(66, 44), (67, 44)], "ring_metals": [(67, 20), (68, 20)], "ring_text": (68, 5),
    },
    "sg13g2": {
        "diff": (1, 0), "poly": (5, 0), "cut": (6, 0), "metal": (8, 0), "text": (8, 25),
        "tap": (1, 0), "implant": (14, 0),
        "ring_cuts": [(6, 0)], "ring_metals": [(8, 0)], "ring_text": (8, 25),
    },
}

# GEOMETRY, um
W = 2.0
L = 0.5
SD = 0.5                # source or drain beside the gate
GAP = 0.6               # diffusion to diffusion
PITCH = L + 2 * SD + GAP
ROW_PITCH = 5.0
CUT = 0.17
PAD = 0.3
RING_MARGIN = 1.0
RING_WIDTH = 0.4
CUT_PITCH = 0.4

# letter -> gate net, source/drain nets (left, right)
NETS = {
    "A": ("GA", "S", "DA"),
    "B": ("GB", "S", "DB"),
    "C": ("GC", "S", "DC"),
    "E": ("GE", "S", "DE"),
    "D": ("B", "B", "B"),       # dummy, tied to the body
    "d": ("S", "B", "B"),       # a dummy whose gate is not tied
}


def box(cell, layer, x0, y0, x1, y1):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def text(cell, layer, name, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DText(name, db.DTrans(x, y)))


def contact(cell, layers, net, x, y):
    half = CUT / 2
    box(cell, layers["cut"], x - half, y - half, x + half, y + half)
    box(cell, layers["metal"], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    text(cell, layers["text"], net, x, y)


def finger(cell, layers, letter, x, y, length=L):
    """One finger on its own diffusion island; x is the island's left edge, y its centre."""
    gate, left, right = NETS[letter]
    width = length + 2 * SD
    box(cell, layers["diff"], x, y - W / 2, x + width, y + W / 2)
    box(cell, layers["poly"], x + SD, y - W / 2 - 0.2, x + SD + length, y + W / 2 + 0.6)
    contact(cell, layers, left, x + SD / 2, y)
    contact(cell, layers, right, x + width - SD / 2, y)
    contact(cell, layers, gate, x + SD + length / 2, y + W / 2 + 0.4)
    return x + width


def ring(cell, layers, inner, net="B", open_side=False, implant_sides=("bottom", "top", "left", "right"),
         metal_sides=("bottom", "top", "left", "right"), cut_gaps=None):
    """Tap ring around `inner`; cut_gaps maps a side to the length left without cuts at its middle."""
    x0, y0, x1, y1 = inner
    w = RING_WIDTH
    sides = {
        "bottom": (x0 - w, y0 - w, x1 + w, y0),
        "top": (x0 - w, y1, x1 + w, y1 + w),
        "left": (x0 - w, y0, x0, y1),
        "right": (x1, y0, x1 + w, y1),
    }
    for side, (a, b, c, d) in sides.items():
        if open_side and side == "right":
            middle = (b + d) / 2
            box(cell, layers["tap"], a, b, c, middle - 0.25)
            box(cell, layers["tap"], a, middle + 0.25, c, d)
        else:
            box(cell, layers["tap"], a, b, c, d)
        if side in implant_sides:
            box(cell, layers["implant"], a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        if side in metal_sides:
            for metal in layers["ring_metals"]:
                box(cell, metal, a, b, c, d)

        # CUTS
        # along the centre line at CUT_PITCH; the left and right sides stop short of the corners
        horizontal = side in ("bottom", "top")
        start, stop = (a, c) if horizontal else (b + w / 2, d - w / 2)
        across = (b + d) / 2 if horizontal else (a + c) / 2
        count = int((stop - start - CUT) / CUT_PITCH + 1e-9) + 1
        first = (start + stop) / 2 - (count - 1) * CUT_PITCH / 2
        # a gap is exactly its length between two cuts placed at its edges
        middle = (start + stop) / 2
        gap = (cut_gaps or {}).get(side)
        places = [first + index * CUT_PITCH for index in range(count)]
        if gap:
            places = [p for p in places if abs(p - middle) >= gap / 2 + 1.5 * CUT]
            places += [middle - (gap + CUT) / 2, middle + (gap + CUT) / 2]
        for along in places:
            cx, cy = (along, across) if horizontal else (across, along)
            for cut in layers["ring_cuts"]:
                box(cell, cut, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
    text(cell, layers["ring_text"], net, (sides["left"][0] + sides["left"][2]) / 2, (y0 + y1) / 2)


def write(path, kit, rows, *, shift=None, dummy_l=L, dummy_gaps=None, name="diffpair", **ring_options):
    """A pair of one-finger units, one row per string, top row first.

    shift moves finger (row, index) right by dx; dummy_gaps sets the gap (left, right) between each
    row's end fingers and their neighbours; ring_options go to ring(), or ring=False leaves it out.
    """
    layers = KITS[kit]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    shift = shift or {}
    for row, letters in enumerate(rows):
        y = -row * ROW_PITCH
        x = 0.0
        for index, letter in enumerate(letters):
            if index == len(letters) - 1 and dummy_gaps:
                x += dummy_gaps[1] - GAP
            length = dummy_l if letter in "Dd" else L
            right = finger(cell, layers, letter, x + shift.get((row, index), 0.0), y, length)
            x = right - shift.get((row, index), 0.0) + (dummy_gaps[0] if index == 0 and dummy_gaps else GAP)
    if ring_options.pop("ring", True):
        bbox = cell.dbbox()
        inner = (bbox.left - RING_MARGIN, bbox.bottom - RING_MARGIN, bbox.right + RING_MARGIN, bbox.top + RING_MARGIN)
        ring(cell, layers, inner, **ring_options)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


CASES = {
    "common_centroid": dict(rows=["DABBAD", "DBAABD"]),
    "swapped_units": dict(rows=["DBABAD", "DBAABD"]),
    "shift_inside": dict(rows=["DABBAD", "DBAABD"], shift={(0, 2): 0.035}),
    "shift_past": dict(rows=["DABBAD", "DBAABD"], shift={(0, 2): 0.045}),
    "unequal_counts": dict(rows=["DABBAAD", "DBAABD"]),
    "two_pairs": dict(rows=["DABBAD", "DBAABD", "DCEECD"], shift={(0, 2): 0.4, (2, 2): 0.1}),
    "two_pairs_reversed": dict(rows=["DABBAD", "DBAABD", "DCEECD"], shift={(0, 2): 0.2, (2, 2): 0.2}),
    "no_ring": dict(rows=["DABBAD", "DBAABD"], ring=False),
    "open_ring": dict(rows=["DABBAD", "DBAABD"], open_side=True),
    "implant_short": dict(rows=["DABBAD", "DBAABD"], implant_sides=("bottom", "top", "left")),
    "metal_short": dict(rows=["DABBAD", "DBAABD"], metal_sides=("bottom", "top", "right")),
    "ring_wrong_net": dict(rows=["DABBAD", "DBAABD"], net="VSS"),
    "contact_gap_inside": dict(rows=["DABBAD", "DBAABD"], cut_gaps={"left": 1.9}),
    "contact_gap_past": dict(rows=["DABBAD", "DBAABD"], cut_gaps={"left": 2.1}),
    "contact_gaps_left_worse": dict(rows=["DABBAD", "DBAABD"], cut_gaps={"left": 1.7, "right": 1.1}),
    "contact_gaps_right_worse": dict(rows=["DABBAD", "DBAABD"], cut_gaps={"left": 1.1, "right": 1.7}),
    "no_dummies": dict(rows=["ABBA", "BAAB"]),
    "untied_dummy": dict(rows=["dABBAD", "DBAABD"]),
    "long_dummy": dict(rows=["DABBAD", "DBAABD"], dummy_l=0.6),
    "dummy_gap_inside": dict(rows=["DABBAD", "DBAABD"], dummy_gaps=(0.605, 0.6)),
    "dummy_gap_left_past": dict(rows=["DABBAD", "DBAABD"], dummy_gaps=(0.61, 0.6)),
    "dummy_gap_right_past": dict(rows=["DABBAD", "DBAABD"], dummy_gaps=(0.6, 0.61)),
}


def write_case(folder, kit, case):
    return write(Path(folder) / f"{kit}_{case}.gds", kit, **CASES[case])


def main():
    parser = argparse.ArgumentParser(description="Write the pair cases of both kits into a folder.")
    parser.add_argument("folder")
    args = parser.parse_args()
    for kit in KITS:
        for case in CASES:
            print(write_case(args.folder, kit, case))


if __name__ == "__main__":
    main()
