import filecmp
from pathlib import Path

import klayout.db as db
import pytest

from sagprim import cells, devices, draw, kits
from sagprim.blocks.scamp.sizes import read_sizes
from sagprim.checks import centroid, rings
from sagprim.checks.layout import Finger
from sagprim.netlist import read_subckt
from sagprim.primitives.mirror import Mirror, Output, palindrome

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]


@pytest.fixture(scope="module", params=[(k, c) for k in KITS for c in ("mirror_p3", "mirror_n3")],
                ids=lambda p: "-".join(p))
def built(request, tmp_path_factory):
    kit_name, name = request.param
    kit = kits.load(kit_name)
    mirror = cells.test_cells(kit)[name]
    folder = tmp_path_factory.mktemp(f"{kit_name}_{name}")
    gds = devices.generate(kit, mirror.device_list(), folder / "devices")
    layout = db.Layout()
    layout.dbu = 0.001
    top = mirror.build(layout, gds)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return kit, mirror, layout, top, path


# PATTERN
@pytest.mark.parametrize("counts, rows", [({"A": 8, "B": 8, "R": 2}, 2), ({"A": 28, "B": 28, "R": 7}, 7),
                                          ({"A": 6, "R": 1}, 1), ({"A": 3, "B": 2}, 1), ({"B": 2, "A": 3}, 1)])
def test_pattern_reads_the_same_under_a_half_turn(counts, rows):
    pattern = palindrome(counts, rows)
    flat = [letter for row in pattern for letter in row]
    assert flat == flat[::-1]
    assert len(pattern) == rows and len({len(row) for row in pattern}) == 1
    assert {name: flat.count(name) for name in counts} == counts


@pytest.mark.parametrize("counts, rows", [({"A": 3, "B": 3}, 1), ({"A": 7, "R": 1}, 2), ({"A": 6, "B": 2}, 3),
                                          ({"A": 4, "B": 4}, 0)])
def test_pattern_refused(counts, rows):
    assert palindrome(counts, rows) is None


def test_tail_pattern_spreads_the_diode():
    kit = kits.load("sky130")
    mirror = cells.test_cells(kit)["mirror_n3"]
    rows = mirror.groups[0].rows
    # single fingers, N3 14 and the diode 2, one diode finger in each row, off the row ends
    assert mirror.groups[0].unit_fingers == 1
    assert [row.count("B_N3") for row in rows] == [1, 1]
    assert all(row[0] != "B_N3" and row[-1] != "B_N3" for row in rows)


# REFUSALS
def test_ratio_not_whole():
    with pytest.raises(ValueError, match="ratio 2.5 of M1"):
        Mirror(kits.load("sky130"), outputs=[Output("M1", 2.5, "D1")])


def test_fingers_that_do_not_interdigitate():
    # reference 3 fingers, two outputs of 3: three odd counts
    with pytest.raises(ValueError, match=r"fingers \(MREF 3, M1 3, M2 3\) do not interdigitate"):
        Mirror(kits.load("sg13g2"), fingers=3, outputs=[Output("M1", 1, "D1"), Output("M2", 1, "D2")])


def test_rows_that_do_not_divide():
    with pytest.raises(ValueError, match="do not interdigitate in 3 rows"):
        Mirror(kits.load("sky130"), fingers=2, outputs=[Output("M1", 3, "D1")], rows=3)


def test_half_cascoded():
    with pytest.raises(ValueError, match="every output has a cascode or none"):
        Mirror(kits.load("sky130"), outputs=[Output("M1", 1, "D1", "C1", "G1", "E1"), Output("M2", 1, "D2")],
               cascode_w=1, cascode_l=0.5, cascode_fingers=2)


def test_wrong_kind():
    with pytest.raises(ValueError, match="'nfet'"):
        Mirror(kits.load("sky130"), kind="nfet")


def test_test_cell_ratio_read_from_sizes():
    sizes = read_sizes("sky130")
    assert cells.ratio(sizes["P3"], sizes["B_P3"]) == 4
    assert cells.ratio(sizes["N3"], sizes["B_N3"]) == 7
    with pytest.raises(ValueError, match="P1 is no whole multiple of B_P3"):
        cells.ratio(sizes["P1"], sizes["B_P3"])


# BUILT CELLS
def test_fingers_and_dummies(built):
    kit, mirror, layout, top, _ = built
    gates = (draw.region(top, kit, "poly") & draw.region(top, kit, "diff")).merged()
    fingers = sum(f for *_, f in mirror.instances())
    rows = sum(len(group.rows) for group in mirror.groups)
    assert gates.count() == fingers + 2 * rows


def test_common_centroid(built):
    kit, mirror, _, _, path = built
    results = centroid.measure(kit, path)
    assert results and all(r.passed for r in results), [r.line() for r in results]
    assert len(results) == len(mirror.matched()[1]) + 1


def test_ring_and_end_dummies(built):
    kit, mirror, _, _, path = built
    results = rings.check(kit, path, mirror.matched()[0], mirror.body, stack=mirror.ring_stack())
    assert all(r.passed for r in results), [r.line() for r in results if not r.passed]
    ring = results[0].text
    assert ("without" if kit.name == "sg13g2" and mirror.kind == "pmos" else "with") in ring


def test_ports_labelled(built):
    kit, mirror, layout, top, _ = built
    found = set()
    for metal, (text_layer, _) in kit.labels.items():
        index = layout.find_layer(*text_layer)
        if index is not None:
            found |= {s.text.string for s in top.shapes(index).each() if s.is_text()}
    assert found == set(mirror.ports())


def test_netlist(built, tmp_path):
    kit, mirror, *_ = built
    path = tmp_path / "mirror.spice"
    path.write_text(mirror.netlist())
    subckt = read_subckt(path, mirror.name)
    assert subckt.ports == mirror.ports()
    assert len(subckt.instances) == len(mirror.instances())


def test_committed_schematics_match_generator(tmp_path):
    cells.write_schematics(tmp_path)
    for kit_name in KITS:
        generated = [name for name in cells.NAMES if name != "diffpair"]
        for name in generated:
            for suffix in (".sch", ".sym"):
                path = f"{kit_name}/{name}{suffix}"
                assert filecmp.cmp(tmp_path / path, ROOT / "xschem" / path, shallow=False), path


# CENTROID OF A RATIO
def finger(x, gate, side):
    return Finger(x, 0.0, 2.0, 1.0, gate, "S", side, (x - 1, -1, x + 1, 1))


@pytest.mark.parametrize("order", [0, 1])
def test_ratio_pair(order):
    owned = {"M1": [finger(x, "G", "D1") for x in (-3, -1, 1, 3)], "MREF": [finger(0, "G", "G")]}
    pairs = [("M1", "MREF", 4), ("MREF", "M1", 0.25)]
    results = centroid.compare("sky130", "cell", owned, [pairs[order]])
    assert results[0].passed
    assert ("4 and 1 fingers" if order == 0 else "1 and 4 fingers") in results[0].text


def test_ratio_pair_miscounted():
    owned = {"M1": [finger(x, "G", "D1") for x in (-3, -1, 1)], "MREF": [finger(0, "G", "G")]}
    results = centroid.compare("sky130", "cell", owned, [("M1", "MREF", 4)])
    assert not results[0].passed
    assert "not 4 times as many" in results[0].text


@pytest.mark.parametrize("offsets", [(0.02, 0.004), (0.004, 0.02)])
def test_worst_of_ratio_pairs(offsets):
    owned = {"A": [finger(x, "G", "DA") for x in (-1, 1)], "B": [finger(offsets[0], "G", "DB")],
             "C": [finger(offsets[1], "G", "DC")]}
    results = centroid.compare("sky130", "cell", owned, [("A", "B", 2), ("A", "C", 2)])
    worst = results[-1]
    assert not worst.passed
    assert worst.text.startswith("A/B" if offsets[0] > offsets[1] else "A/C")
    assert "0.020 um" in worst.text
