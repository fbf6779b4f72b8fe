import pytest

from cases import mim_cases
from sagprim import kits
from sagprim.checks import CheckError, centroid, mim

KITS = ["sky130", "sg13g2"]


def case(tmp_path, kit, name):
    return mim_cases.write_case(tmp_path, kit, name)


def by_item(results):
    return {r.item: r for r in results}


@pytest.mark.parametrize("kit_name", KITS)
def test_symmetric_case(kit_name, tmp_path):
    kit = kits.load(kit_name)
    name, found = mim.units(kit, case(tmp_path, kit_name, "symmetric"))
    assert name == "mimcase" and len(found) == 16
    assert {(u.top, u.bottom) for u in found} == {("TA", "BA"), ("TB", "BB"), ("VSS", "VSS")}
    assert all(u.area == pytest.approx(mim_cases.SIDE ** 2) for u in found)

    # hand figure: the 4 x 4 grid's centre is 1.5 pitches right and down of the first unit
    arrays = mim.centroids(found)
    middle = 1.5 * mim_cases.PITCH
    assert arrays.centre == pytest.approx((middle, -middle))
    assert arrays.terminals[("TA", "BA")].units == 2
    results = by_item(mim.compare_terminals(kit.name, name, arrays, centroid.BOUND))
    assert set(results) == {"TA/BA", "TB/BB", "worst"}
    assert all(r.passed for r in results.values())
    assert "offset 0.000 um" in results["TA/BA"].text


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name, offset, passed", [("shift_inside", 0.0075, True), ("shift_past", 0.0125, False)])
def test_bound_on_both_sides(kit_name, name, offset, passed, tmp_path):
    # one of the two TA units moved right, by 0.015 or 0.025 um
    kit = kits.load(kit_name)
    name, found = mim.units(kit, case(tmp_path, kit_name, name))
    arrays = mim.centroids(found)
    moved = arrays.terminals[("TA", "BA")]
    assert moved.x - arrays.centre[0] == pytest.approx(offset, abs=1e-6)
    assert moved.y - arrays.centre[1] == pytest.approx(0.0, abs=1e-6)
    results = by_item(mim.compare_terminals(kit.name, name, arrays, centroid.BOUND))
    assert results["TA/BA"].passed is passed
    assert results["TB/BB"].passed
    assert results["worst"].passed is passed


@pytest.mark.parametrize("name, worst, offset", [("two_terminals", "TA/BA", 0.05),
                                                 ("two_terminals_reversed", "TB/BB", 0.05)])
def test_worst_terminal_in_both_orders(name, worst, offset, tmp_path):
    results = by_item(mim.check(kits.load("sg13g2"), case(tmp_path, "sg13g2", name), centroid.BOUND))
    other = "TB/BB" if worst == "TA/BA" else "TA/BA"
    assert f"offset {offset:.3f} um" in results[worst].text
    assert f"offset {offset / 2:.3f} um" in results[other].text
    assert results["worst"].text.startswith(f"{worst}, {offset:.3f} um")
    assert not results["worst"].passed


@pytest.mark.parametrize("kit_name", KITS)
def test_missing_gds(kit_name, tmp_path):
    with pytest.raises(CheckError, match="no GDS file"):
        mim.check(kits.load(kit_name), tmp_path / "missing.gds", centroid.BOUND)


@pytest.mark.parametrize("kit_name", KITS)
def test_gds_without_mim(kit_name, tmp_path):
    with pytest.raises(CheckError, match="holds no MIM"):
        mim.check(kits.load(kit_name), case(tmp_path, kit_name, "no_mim"), centroid.BOUND)


@pytest.mark.parametrize("kit_name", KITS)
def test_plate_without_net(kit_name, tmp_path):
    with pytest.raises(CheckError, match="top plate of the MIM at x=10.000 y=-10.000 has no net"):
        mim.check(kits.load(kit_name), case(tmp_path, kit_name, "unlabelled_top"), centroid.BOUND)


@pytest.mark.parametrize("kit_name", KITS)
def test_declared_terminals(kit_name, tmp_path):
    kit = kits.load(kit_name)
    gds = case(tmp_path, kit_name, "symmetric")
    results = by_item(mim.check(kit, gds, centroid.BOUND, expected={("TA", "BA"): 2, ("TB", "BB"): 3}))
    assert results["TA/BA"].passed
    assert not results["TB/BB"].passed and results["TB/BB"].text == "2 units drawn, 3 declared"
    with pytest.raises(CheckError, match="no MIM unit runs from TC to BC"):
        mim.check(kit, gds, centroid.BOUND, expected={("TA", "BA"): 2, ("TC", "BC"): 2})


def test_only_dummies():
    arrays = mim.centroids([mim.Unit(0.0, 0.0, 1.0, "VSS", "VSS")])
    with pytest.raises(CheckError, match="no terminal"):
        mim.compare_terminals("sky130", "dummies", arrays, centroid.BOUND)
