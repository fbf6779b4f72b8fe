import argparse
import pathlib
import sys

from .blocks.scamp.design import CO
from .blocks.scamp.sizes import mim_side, read_sizes
from .primitives import DiffPair
from .primitives.caparray import CapArray
from .primitives.mirror import Mirror, Output


def finger(row):
    return round(row["w"] / row["fingers"], 6)


def ratio(row, reference):
    whole, rest = divmod(row["fingers"], reference["fingers"])
    if rest or finger(row) != finger(reference) or row["l"] != reference["l"]:
        raise ValueError(f"{row['name']} is no whole multiple of {reference['name']} "
                         f"({row['fingers']} x {finger(row)}/{row['l']} against "
                         f"{reference['fingers']} x {finger(reference)}/{reference['l']})")
    return whole


# TEST CELLS
def mirror_p3(kit, sizes):
    """The first stage's PMOS sources P3/P4 from the bias diode, with the cascodes P1/P2."""
    source, diode, cascode = sizes["P3"], sizes["B_P3"], sizes["P1"]
    step = ratio(source, diode)
    return Mirror(kit, "pmos", finger(diode), diode["l"], diode["fingers"],
                  [Output("P3", step, "YN", "P1", "GP1", "X1N"), Output("P4", step, "YP", "P2", "GP2", "X1P")],
                  reference="B_P3", gate="VBP3", rail="VDD", cascode_w=finger(cascode), cascode_l=cascode["l"],
                  cascode_fingers=cascode["fingers"], name="mirror_p3")


def mirror_n3(kit, sizes):
    """The first stage's tail N3 from its bias diode; the tail has no cascode."""
    tail, diode = sizes["N3"], sizes["B_N3"]
    return Mirror(kit, "nmos", finger(diode), diode["l"], diode["fingers"], [Output("N3", ratio(tail, diode), "TAIL")],
                  reference="B_N3", gate="VBN3", rail="VSS", name="mirror_n3")


def caparray_c1(kit, sizes):
    """The Miller pair C1/C2 at the sizing table's value, four units each."""
    unit = mim_side(kit.name, sizes["C1"]["value"] * 1e-15 / 4)
    return CapArray(kit, [("C1", "ZN", "OUTP", 4), ("C2", "ZP", "OUTN", 4)], unit, name="caparray_c1", columns=4)


def caparray_pga(kit):
    """Both sides of an array shaped like the PGA's, with Co at the benches' 1 pF."""
    # A unit of Co/4 makes the -6 dB branch (Ci = Co/2) two whole units, so that every terminal's
    # count is even. The Ci branches of gains 1, 2 and 4 are 4, 4 and 8 units.
    branches = []
    for side in "PN":
        branches += [(f"CO{side}", f"SUM{side}", f"FB{side}", 4), (f"CH{side}", f"SUM{side}", f"H{side}", 2),
                     (f"CI1{side}", f"SUM{side}", f"I1{side}", 4), (f"CI2{side}", f"SUM{side}", f"I2{side}", 4),
                     (f"CI4{side}", f"SUM{side}", f"I4{side}", 8)]
    return CapArray(kit, branches, mim_side(kit.name, CO / 4), name="caparray_pga", columns=8)


def test_cells(kit):
    """Every test cell that make lays out, by name."""
    sizes = read_sizes(kit.name)
    cells = [DiffPair(kit), mirror_p3(kit, sizes), mirror_n3(kit, sizes), caparray_c1(kit, sizes),
             caparray_pga(kit)]
    return {cell.name: cell for cell in cells}


NAMES = ("diffpair", "mirror_p3", "mirror_n3", "caparray_c1", "caparray_pga")


# SCHEMATICS
GENERATOR = "python -m sagprim.cells from the test cells' primitives"


def write_schematics(folder):
    """xschem cells of every generated test cell of both kits; the diffpair's are drawn by hand."""
    from .kits import load
    from .schematic.xschem import write
    written = []
    for kit_name in ("sky130", "sg13g2"):
        kit = load(kit_name)
        for name, cell in test_cells(kit).items():
            if name == "diffpair":
                continue
            schematic, sizes = cell.schematic()
            written += write(kit, [schematic], sizes, pathlib.Path(folder) / kit.name, GENERATOR)
    return written


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m sagprim.cells", description="Write the test cells' schematics.")
    parser.add_argument("--out", default="xschem")
    for path in write_schematics(parser.parse_args(arguments).out):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
