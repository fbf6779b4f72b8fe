import klayout.db as db
import pytest

from sagprim import cells, devices, draw, kits
from sagprim.blocks.scamp.sizes import mim_side, read_sizes
from sagprim.checks import centroid, mim
from sagprim.devices import Device, GeneratorError
from sagprim.primitives.caparray import CapArray
from sagprim.schematic.xschem import write

KITS = ["sky130", "sg13g2"]
PAIR = [("C1", "ZN", "OUTP", 4), ("C2", "ZP", "OUTN", 4)]
C1_PORTS = ["ZN", "ZP", "OUTP", "OUTN", "VSS"]
PGA_PORTS = ["SUMP", "SUMN", "FBP", "HP", "I1P", "I2P", "I4P", "FBN", "HN", "I1N", "I2N", "I4N", "VSS"]


@pytest.fixture(scope="module", params=KITS)
def built(request, tmp_path_factory):
    """Both test cells of a kit, built through the primitive into a temporary folder."""
    kit = kits.load(request.param)
    out = tmp_path_factory.mktemp(kit.name)
    arrays = [cells.caparray_c1(kit, read_sizes(kit.name)), cells.caparray_pga(kit)]
    gds = devices.generate(kit, [d for a in arrays for d in a.device_list()], out / "devices")
    found = {}
    for array in arrays:
        layout = db.Layout()
        layout.dbu = 0.001
        top = array.build(layout, gds)
        path = out / f"{array.name}.gds"
        layout.write(str(path))
        found[array.name] = (array, path, layout, top)
    return kit, found


# REFUSALS
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("terminals, unit, columns, message", [
    ([], 10.0, None, "terminal list is empty"),
    ([("C1", "A", "B", 4), ("C1", "C", "D", 4)], 10.0, None, "terminal name C1 is used twice"),
    ([("DUMMY", "A", "B", 4)], 10.0, None, "terminal name DUMMY is taken by the dummy units"),
    ([("C1", "A", "B", 0)], 10.0, None, "C1 has 0 units"),
    ([("C1", "A", "B", -2)], 10.0, None, "C1 has -2 units"),
    ([("C1", "A", "B", 3), ("C2", "C", "D", 5)], 10.0, None, "C1 3, C2 5 are odd"),
    ([("C1", "A", "B", 3), ("C2", "C", "D", 4)], 10.0, 4, "C1 has an odd count \\(3\\).*4 columns is even"),
    ([("C1", "A", "A", 4)], 10.0, None, "both plates on A"),
    ([("C1", "A", "B", 4), ("C2", "A", "B", 4)], 10.0, None, "two terminals run from A to B"),
])
def test_refusals(kit_name, terminals, unit, columns, message):
    with pytest.raises(ValueError, match=message):
        CapArray(kits.facts(kit_name), terminals, unit, columns=columns)


@pytest.mark.parametrize("kit_name, unit, smallest", [("sky130", 1.99, "2"), ("sg13g2", 1.14, "1.145")])
def test_unit_under_the_kit_minimum(kit_name, unit, smallest):
    with pytest.raises(ValueError, match=f"unit side {unit:g} um is under {kit_name}'s smallest MIM side of "
                                         f"{smallest} um"):
        CapArray(kits.facts(kit_name), PAIR, unit)


@pytest.mark.parametrize("kit_name, unit", [("sky130", 2.0), ("sg13g2", 1.145)])
def test_unit_at_the_kit_minimum(kit_name, unit):
    CapArray(kits.facts(kit_name), PAIR, unit)


# PATTERN
def cells_of(pattern):
    return [(r, c, name) for r, row in enumerate(pattern) for c, name in enumerate(row)]


@pytest.mark.parametrize("terminals, columns", [
    (PAIR, 4),
    (PAIR, None),
    ([("A", "a", "x", 3), ("B", "b", "x", 4), ("C", "c", "x", 2)], None),
    ([("A", "a", "x", 5), ("B", "b", "x", 8)], 5),
])
def test_pattern_is_point_symmetric(terminals, columns):
    array = CapArray(kits.facts("sky130"), terminals, 10.0, columns=columns)
    pattern = array.pattern()
    rows, width = len(pattern), len(pattern[0])
    for r, c, name in cells_of(pattern):
        assert pattern[rows - 1 - r][width - 1 - c] == name
    for name, _, _, units in terminals:
        assert sum(1 for _, _, found in cells_of(pattern) if found == name) == units
    odd = [name for name, _, _, units in terminals if units % 2]
    if odd:
        assert pattern[rows // 2][width // 2] == odd[0]


def test_ring_of_dummies():
    pattern = CapArray(kits.facts("sg13g2"), PAIR, 10.0, columns=4).layout_pattern()
    assert len(pattern) == 4 and all(len(row) == 6 for row in pattern)
    edge = pattern[0] + pattern[-1] + [row[0] for row in pattern] + [row[-1] for row in pattern]
    assert edge == [None] * len(edge)


# TEST CELLS
@pytest.mark.parametrize("kit_name", KITS)
def test_the_two_test_cells(kit_name):
    kit = kits.facts(kit_name)
    c1, pga = cells.caparray_c1(kit, read_sizes(kit.name)), cells.caparray_pga(kit)
    assert (c1.name, pga.name) == ("caparray_c1", "caparray_pga")
    assert c1.ports() == C1_PORTS and pga.ports() == PGA_PORTS
    assert c1.unit == pytest.approx(mim_side(kit_name, read_sizes(kit_name)["C1"]["value"] * 1e-15 / 4))
    assert pga.unit == pytest.approx(mim_side(kit_name, 250e-15))
    assert sum(t.units for t in pga.terminals) == 44
    assert [t.units for t in pga.terminals if t.top == "SUMP"] == [4, 2, 4, 4, 8]


@pytest.mark.parametrize("kit_name", KITS)
def test_netlist_has_one_instance_per_unit(kit_name):
    kit = kits.facts(kit_name)
    array = cells.caparray_pga(kit)
    lines = array.netlist().splitlines()
    assert lines[0] == f".subckt caparray_pga {' '.join(PGA_PORTS)}"
    body = lines[1:-1]
    assert len(body) == len(array.layout_pattern()) * len(array.layout_pattern()[0])
    for line in body:
        assert kit.mim in line and line.endswith(" m=1")
    # top plate first
    assert sum(1 for line in body if line.split()[1:3] == ["SUMP", "I4P"]) == 8


@pytest.mark.parametrize("kit_name", KITS)
def test_schematic_parts_and_rows(kit_name):
    kit = kits.facts(kit_name)
    array = cells.caparray_c1(kit, read_sizes(kit.name))
    cell, sizes = array.schematic()
    assert cell.name == "caparray_c1" and [name for name, _ in cell.ports] == C1_PORTS
    assert len(cell.parts) == 24
    assert {part.row for part in cell.parts} == {"C1", "C2", "DUMMY"}
    assert sizes["C1"]["count"] == 4 and sizes["DUMMY"]["count"] == 16
    for row in sizes.values():
        assert row["kind"] == kit.mim and row["w"] == row["l"] == array.unit
    assert [p.pins for p in cell.parts if p.row == "C2"][0] == {"c0": "ZP", "c1": "OUTN"}


@pytest.mark.parametrize("kit_name", KITS)
def test_schematic_writes(kit_name, tmp_path):
    kit = kits.facts(kit_name)
    cell, sizes = cells.caparray_pga(kit).schematic()
    paths = write(kit, [cell], sizes, tmp_path, "tests/test_caparray.py")
    text = [path for path in paths if path.suffix == ".sch"][0].read_text()
    assert text.count(kit.symbols["cap"]) == 80


# BUILT CELLS
def test_terminal_counts(built):
    kit, cells = built
    for array, path, _, _ in cells.values():
        _, found = mim.units(kit, path)
        counts = {}
        for unit in found:
            counts[(unit.top, unit.bottom)] = counts.get((unit.top, unit.bottom), 0) + 1
        dummies = counts.pop((array.dummy, array.dummy))
        assert counts == {(t.top, t.bottom): t.units for t in array.terminals}
        assert dummies + sum(t.units for t in array.terminals) == len(found)
        for unit in found:
            assert unit.area == pytest.approx(array.unit ** 2, abs=1e-6)


def test_centroids_at_the_grid_centre(built):
    kit, cells = built
    for array, path, _, _ in cells.values():
        results = mim.check(kit, path, centroid.BOUND, expected=array.centroids())
        assert len(results) == len(array.terminals) + 1
        assert all(r.passed for r in results), [r.line() for r in results if not r.passed]


def test_ports_labelled_on_metal(built):
    kit, cells = built
    for array, _, layout, top in cells.values():
        text_layer, _ = kit.labels[kit.rule("mim_top")]
        found = [s.text.string for s in top.shapes(layout.find_layer(*text_layer)).each() if s.is_text()]
        assert sorted(found) == sorted(array.ports())


def test_bottom_metal_stays_off_other_plates(built):
    """No bottom-plate metal but a unit's own plate comes nearer a MIM than the kit allows."""
    kit, cells = built
    space = max(kit.rules.get("mim_bottom_space", 0.0), kit.rule("mim_plate_space"))
    for _, _, layout, top in cells.values():
        plates = draw.region(top, kit, kit.rule("mim_bottom")).merged()
        mims = draw.region(top, kit, kit.rule("mim_layer"))
        near = mims.sized(int(round(space / layout.dbu)))
        others = plates.not_interacting(mims)
        assert (others & near).is_empty()


@pytest.mark.parametrize("side, gap", [(6.95, 1.615), (7.0, None)])
def test_unit_too_small_for_its_stubs(side, gap, tmp_path):
    # SG13G2's bottom contact is a TopMetal1 pad of 1.64 um below the plate's right end, which reaches
    # 0.6 um past the MIM, and the top plate's stub of 1.64 um runs down its middle. The gap is
    # side + 0.6 - 1.64 - (side / 2 + 0.82) = side / 2 - 1.86, and TopMetal1 needs 1.64 um.
    kit = kits.load("sg13g2")
    array = CapArray(kit, PAIR, side)
    gds = devices.generate(kit, array.device_list(), tmp_path)
    layout = db.Layout()
    layout.dbu = 0.001
    if gap is None:
        array.build(layout, gds)
        return
    with pytest.raises(ValueError, match=f"a unit of {side:g} um leaves {gap:.3f} um of topmetal1 between"):
        array.build(layout, gds)


def test_metals_below_the_plates_stay_free(built):
    kit, cells = built
    below = kit.metals[:kit.metals.index(kit.rule("mim_bottom"))]
    assert below
    for _, _, _, top in cells.values():
        for metal in below:
            assert draw.region(top, kit, metal).is_empty(), metal


# DEVICES
@pytest.mark.parametrize("kit_name", KITS)
def test_generated_unit_is_checked(kit_name, tmp_path):
    kit = kits.load(kit_name)
    unit = Device("mim_unit", "mim", 6.0, 5.0)
    path = devices.generate(kit, [unit], tmp_path)["mim_unit"]
    with pytest.raises(GeneratorError, match="MIM drawn 6 x 5 um, asked 6 x 6 um"):
        devices.inspect(kit, Device("mim_unit", "mim", 6.0, 6.0), path, tmp_path / "log")


@pytest.mark.parametrize("kit_name, side", [("sky130", 1.99), ("sg13g2", 1.14)])
def test_device_under_the_minimum(kit_name, side, tmp_path):
    with pytest.raises(ValueError, match=f"MIM plate {side:g} x {side:g} um is under"):
        devices.generate(kit_name, [Device("small", "mim", side, side)], tmp_path)


def test_mim_is_one_plate():
    with pytest.raises(ValueError, match="nf=2"):
        Device("twice", "mim", 5.0, 5.0, 2)
