from pathlib import Path

import pytest

from cases import pair_cases
from sagprim import kits
from sagprim.checks import CheckError, centroid
from sagprim.checks.layout import assign, extract
from sagprim.primitives import DiffPair

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]
PAIR = {"N1": {"gate": "GA", "sd": "DA"}, "N2": {"gate": "GB", "sd": "DB"}}
TWO_PAIRS = dict(PAIR, N3={"gate": "GC", "sd": "DC"}, N4={"gate": "GE", "sd": "DE"})


def case(tmp_path, kit, name):
    return pair_cases.write_case(tmp_path, kit, name)


def by_item(results):
    return {r.item: r for r in results}


# BUILT PAIR
@pytest.mark.parametrize("kit_name", KITS)
def test_built_pair_is_common_centroid(kit_name):
    kit = kits.load(kit_name)
    gds = ROOT / "build" / kit.name / "gds" / "diffpair.gds"
    results = by_item(centroid.measure(kit, gds))
    assert results["N1/N2"].passed and results["worst"].passed

    # hand figure: a symmetric pattern puts both centroids midway between the outer device fingers, on the S track
    owned = assign(extract(kit, gds).fingers, DiffPair(kit).matched()[0])
    everything = owned["N1"] + owned["N2"]
    middle = (min(f.x for f in everything) + max(f.x for f in everything)) / 2
    for fingers in owned.values():
        found = centroid.centroid(fingers)
        assert found.fingers == 8
        assert found.x == pytest.approx(middle, abs=0.001)
        assert found.y == pytest.approx(0.0, abs=0.001)


# CASES OF KNOWN GEOMETRY
@pytest.mark.parametrize("kit_name", KITS)
def test_common_centroid_case(kit_name, tmp_path):
    results = centroid.check(kits.load(kit_name), case(tmp_path, kit_name, "common_centroid"), PAIR, [("N1", "N2")])
    assert all(r.passed for r in results)
    assert "differ by 0.000 um" in results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_swapped_units_against_hand_figure(kit_name, tmp_path):
    kit = kits.load(kit_name)
    gds = case(tmp_path, kit_name, "swapped_units")
    owned = assign(extract(kit, gds).fingers, PAIR)
    a, b = centroid.centroid(owned["N1"]), centroid.centroid(owned["N2"])

    # top row D B A B A D, bottom D B A A B D: N1 sits at mean index 2.75, N2 at 2.25
    assert a.x - b.x == pytest.approx(pair_cases.PITCH / 2, abs=0.001)
    assert a.y == pytest.approx(b.y, abs=0.001)
    results = centroid.check(kit, gds, PAIR, [("N1", "N2")])
    assert not results[0].passed
    assert f"differ by {pair_cases.PITCH / 2:.3f} um" in results[0].text


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name, shift, passed", [("shift_inside", 0.035, True), ("shift_past", 0.045, False)])
def test_bound_on_both_sides(kit_name, name, shift, passed, tmp_path):
    results = centroid.check(kits.load(kit_name), case(tmp_path, kit_name, name), PAIR, [("N1", "N2")])
    item = by_item(results)["N1/N2"]
    # one of four N2 fingers moved by `shift`
    assert f"differ by {shift / 4:.3f} um" in item.text
    assert item.passed is passed
    assert by_item(results)["worst"].passed is passed


def test_unequal_finger_counts(tmp_path):
    results = centroid.check(kits.load("sky130"), case(tmp_path, "sky130", "unequal_counts"), PAIR, [("N1", "N2")])
    assert not results[0].passed
    assert "N1 has 5 fingers" in results[0].text and "N2 has 4" in results[0].text


@pytest.mark.parametrize("name, worst, offset", [("two_pairs", "N1/N2", 0.1), ("two_pairs_reversed", "N3/N4", 0.1)])
def test_worst_pair_in_both_orders(name, worst, offset, tmp_path):
    results = by_item(centroid.check(kits.load("sg13g2"), case(tmp_path, "sg13g2", name), TWO_PAIRS,
                                     [("N1", "N2"), ("N3", "N4")]))
    other = "N3/N4" if worst == "N1/N2" else "N1/N2"
    assert f"differ by {offset:.3f} um" in results[worst].text
    assert f"differ by {offset / 2:.3f} um" in results[other].text
    assert results["worst"].text.startswith(f"{worst}, {offset:.3f} um")
    assert not results["worst"].passed


def test_device_without_fingers(tmp_path):
    gds = case(tmp_path, "sky130", "common_centroid")
    with pytest.raises(CheckError, match="no finger of N3"):
        centroid.check(kits.load("sky130"), gds, TWO_PAIRS, [("N1", "N3")])


# COMMAND LINE
def test_command_line_codes(tmp_path, capsys):
    good = case(tmp_path, "sky130", "common_centroid")
    bad = case(tmp_path, "sky130", "swapped_units")
    assert centroid_main(["--kit", "sky130", str(good)]) == 0
    assert centroid_main(["--kit", "sky130", str(good), str(bad)]) == 1
    out = capsys.readouterr().out
    assert out.count(": pass") == 4 and out.count(": FAIL") == 2


def centroid_main(argv):
    from sagprim.checks import report
    return report.main("centroid", centroid.measure, argv)


def bad_inputs(tmp_path):
    real = ROOT / "build" / "sky130" / "gds" / "diffpair.gds"
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(real.read_bytes()[:200])
    return {
        "missing": (tmp_path / "missing.gds", "no GDS file"),
        "empty": (empty, "is empty"),
        "garbled": (garbled, "not readable GDS"),
        "cut short": (cut, "not readable GDS"),
    }


@pytest.mark.parametrize("which", ["missing", "empty", "garbled", "cut short"])
def test_bad_gds_fails(which, tmp_path, capsys):
    path, message = bad_inputs(tmp_path)[which]
    assert centroid_main(["--kit", "sky130", str(path)]) == 2
    assert message in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    gds = case(tmp_path, "sky130", "common_centroid")
    assert centroid_main(["--kit", "nokit", str(gds)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_cell_that_no_primitive_draws(tmp_path, capsys):
    gds = pair_cases.write(tmp_path / "other.gds", "sky130", ["DABBAD", "DBAABD"], name="other")
    assert centroid_main(["--kit", "sky130", str(gds)]) == 2
    assert "no primitive draws a cell named other" in capsys.readouterr().err


def test_horizontal_gate_refused(tmp_path):
    layers = pair_cases.KITS["sky130"]
    gds = tmp_path / "horizontal.gds"
    layout = pair_cases.db.Layout()
    cell = layout.create_cell("diffpair")
    pair_cases.box(cell, layers["diff"], 0, 0, 2, 1.5)
    pair_cases.box(cell, layers["poly"], -0.5, 0.5, 2.5, 1.0)
    layout.write(str(gds))
    with pytest.raises(CheckError, match="does not run vertically"):
        extract(kits.load("sky130"), gds)
