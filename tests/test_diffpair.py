from pathlib import Path

import klayout.db as db
import pytest

from sagprim import devices, draw, kits
from sagprim.netlist import read_subckt
from sagprim.primitives import DiffPair
from sagprim.primitives.diffpair import PORTS

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def built(request, tmp_path_factory):
    kit = kits.load(request.param)
    pair = DiffPair(kit)
    gds = devices.generate(kit, pair.device_list(), tmp_path_factory.mktemp(kit.name))
    layout = db.Layout()
    top = pair.build(layout, gds)
    return kit, pair, layout, top


def test_patterns():
    kit = kits.load("sky130")
    assert DiffPair(kit).pattern() == ["ABBA", "BAAB"]
    assert DiffPair(kit, fingers=16).pattern() == ["ABBAABBA", "BAABBAAB"]
    assert DiffPair(kit, fingers=4).pattern() == ["AB", "BA"]
    for fingers in (4, 8, 12, 16):
        for row in DiffPair(kit, fingers=fingers).pattern():
            assert row.count("A") == row.count("B")


@pytest.mark.parametrize("fingers, unit_fingers", [(7, 2), (6, 4), (2, 2)])
def test_fingers_that_do_not_split(fingers, unit_fingers):
    with pytest.raises(ValueError, match="do not split"):
        DiffPair(kits.load("sky130"), fingers=fingers, unit_fingers=unit_fingers)


def test_gate_count(built):
    kit, pair, layout, top = built
    gates = (draw.region(top, kit, "poly") & draw.region(top, kit, "diff")).merged()
    # 8 fingers each, one dummy finger at each end of both rows
    assert gates.count() == 2 * pair.fingers + 4


def labels(kit, layout, top):
    found = {}
    for metal, (text_layer, _) in kit.labels.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = metal
    return found


def test_ports_labelled_on_metal(built):
    kit, pair, layout, top = built
    found = labels(kit, layout, top)
    assert set(found) == set(PORTS)
    assert all(metal.startswith("met") for metal in found.values())


def size_um(value):
    return value * 1e6 if value < 1e-3 else value


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_schematic_matches_primitive(kit_name, tmp_path):
    kit = kits.load(kit_name)
    schematic = read_subckt(ROOT / "build" / kit.name / "netlist" / "diffpair.spice", "diffpair")
    source = tmp_path / "primitive.spice"
    source.write_text(DiffPair(kit).netlist())
    primitive = read_subckt(source, "diffpair")
    assert schematic.ports == list(PORTS) == primitive.ports
    drawn = {i.name[1:]: i for i in schematic.instances}
    meant = {i.name[1:]: i for i in primitive.instances}
    assert drawn.keys() == meant.keys() == {"N1", "N2"}
    for name, instance in meant.items():
        other = drawn[name]
        assert other.model == instance.model
        assert other.nets == instance.nets
        for key in ("w", "l"):
            assert size_um(other.params[key]) == pytest.approx(size_um(instance.params[key]))
        fingers = "nf" if kit.name == "sky130" else "ng"
        assert int(other.params[fingers]) == int(instance.params[fingers])


def test_without_ring_still_has_body_port(tmp_path):
    kit = kits.load("sky130")
    pair = DiffPair(kit, ring=False)
    gds = devices.generate(kit, pair.device_list(), tmp_path)
    layout = db.Layout()
    top = pair.build(layout, gds)
    assert set(labels(kit, layout, top)) == set(PORTS)
    assert draw.region(top, kit, "tap").is_empty()


def test_device_without_implant_refused(tmp_path):
    kit = kits.load("sky130")
    pair = DiffPair(kit)
    gds = devices.generate(kit, pair.device_list(), tmp_path)
    name, path = next(iter(gds.items()))
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*kit.layer("nsdm")))
    layout.write(str(path))
    with pytest.raises(ValueError, match=f"{name} has no nsdm"):
        pair.build(db.Layout(), gds)
