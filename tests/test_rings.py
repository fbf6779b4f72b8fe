from pathlib import Path

import pytest

from cases import pair_cases
from sagprim import kits
from sagprim.checks import CheckError, report, rings

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]
PAIR = {"N1": {"gate": "GA", "sd": "DA"}, "N2": {"gate": "GB", "sd": "DB"}}


def run(tmp_path, kit_name, name):
    gds = pair_cases.write_case(tmp_path, kit_name, name)
    return {r.item: r for r in rings.check(kits.load(kit_name), gds, PAIR, "B")}


def failed(results):
    return {item: r.text for item, r in results.items() if not r.passed}


# BUILT PAIR
@pytest.mark.parametrize("kit_name", KITS)
def test_built_pair_has_ring_and_dummies(kit_name):
    kit = kits.load(kit_name)
    results = rings.measure(kit, ROOT / "build" / kit.name / "gds" / "diffpair.gds")
    assert results and all(r.passed for r in results), [r.line() for r in results]
    items = {r.item for r in results}
    assert {"guard ring", "ring net", "met1", "row 1 (y=3.600)", "row 2 (y=-3.600)"} <= items


# RING
@pytest.mark.parametrize("kit_name", KITS)
def test_clean_case_passes(kit_name, tmp_path):
    results = run(tmp_path, kit_name, "common_centroid")
    assert not failed(results)
    assert "around 12 fingers" in results["guard ring"].text


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", ["no_ring", "open_ring"])
def test_missing_or_open_ring(kit_name, name, tmp_path):
    results = run(tmp_path, kit_name, name)
    assert failed(results) == {"guard ring": f"{kit_name}, no closed guard ring of tap around the 12 fingers"}


@pytest.mark.parametrize("kit_name, implant", [("sky130", "psdm"), ("sg13g2", "psd")])
def test_ring_without_implant_on_a_side(kit_name, implant, tmp_path):
    results = run(tmp_path, kit_name, "implant_short")
    assert f"lacks {implant}" in failed(results)["guard ring"]


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_metal_short_of_a_side(kit_name, tmp_path):
    problems = failed(run(tmp_path, kit_name, "metal_short"))
    assert "met1 misses the ring" in problems["met1"]
    assert "no met1 on the ring" in problems["ring net"]


def test_ring_on_another_net(tmp_path):
    assert failed(run(tmp_path, "sg13g2", "ring_wrong_net")) == {"ring net": "ring on net VSS (body B)"}


@pytest.mark.parametrize("kit_name, cuts", [("sky130", ["licon", "mcon"]), ("sg13g2", ["cont"])])
@pytest.mark.parametrize("name, gap, passed", [("contact_gap_inside", 1.9, True), ("contact_gap_past", 2.1, False)])
def test_contact_reach_on_both_sides(kit_name, cuts, name, gap, passed, tmp_path):
    results = run(tmp_path, kit_name, name)
    for cut in cuts:
        # hand figure: the middle of a gap between cuts lies half the gap from either
        assert f"within {gap / 2:.3f} um of a {cut}" in results[cut].text
        assert results[cut].passed is passed


@pytest.mark.parametrize("name", ["contact_gaps_left_worse", "contact_gaps_right_worse"])
def test_contact_reach_takes_the_worse_side(name, tmp_path):
    results = run(tmp_path, "sky130", name)
    assert "within 0.850 um of a licon" in results["licon"].text


# DUMMIES
@pytest.mark.parametrize("kit_name", KITS)
def test_rows_without_dummies(kit_name, tmp_path):
    problems = failed(run(tmp_path, kit_name, "no_dummies"))
    assert set(problems) == {"row 1 (y=0.000)", "row 2 (y=-5.000)"}
    assert "left end finger at x=0.750 y=0.000 (N1) is not a dummy" in problems["row 1 (y=0.000)"]
    assert "right end finger" in problems["row 2 (y=-5.000)"]


def test_dummy_with_its_gate_elsewhere(tmp_path):
    problems = failed(run(tmp_path, "sg13g2", "untied_dummy"))
    assert problems == {"row 1 (y=0.000)": "the left end finger at x=0.750 y=0.000 is not a dummy: gate S, "
                                           "sides B and B"}


def test_dummy_of_another_length(tmp_path):
    problems = failed(run(tmp_path, "sky130", "long_dummy"))
    assert "the left dummy is 2.000 x 0.600 um, the devices 2.000 x 0.500 um" in problems["row 1 (y=0.000)"]


@pytest.mark.parametrize("name, passed", [("dummy_gap_inside", True), ("dummy_gap_left_past", False),
                                          ("dummy_gap_right_past", False)])
def test_dummy_spacing_on_both_sides(name, passed, tmp_path):
    results = run(tmp_path, "sky130", name)
    for row in ("row 1 (y=0.000)", "row 2 (y=-5.000)"):
        assert results[row].passed is passed
        assert "(devices 0.600 um)" in results[row].text


def test_no_matched_device(tmp_path):
    gds = pair_cases.write_case(tmp_path, "sky130", "common_centroid")
    with pytest.raises(CheckError, match="no finger of N5"):
        rings.check(kits.load("sky130"), gds, {"N5": {"gate": "GX"}}, "B")


# COMMAND LINE
def test_command_line_codes(tmp_path, capsys):
    good = pair_cases.write_case(tmp_path, "sg13g2", "common_centroid")
    bad = pair_cases.write_case(tmp_path, "sg13g2", "no_ring")
    assert report.main("rings", rings.measure, ["--kit", "ihp-sg13g2", str(good)]) == 0
    assert report.main("rings", rings.measure, ["--kit", "sg13g2", str(bad)]) == 1
    assert "no closed guard ring" in capsys.readouterr().out


@pytest.mark.parametrize("content, message", [(None, "no GDS file"), (b"", "is empty"),
                                              (b"\x00\x06\x00\x02garbage" * 8, "not readable GDS")])
def test_bad_gds_fails(content, message, tmp_path, capsys):
    path = tmp_path / "input.gds"
    if content is not None:
        path.write_bytes(content)
    assert report.main("rings", rings.measure, ["--kit", "sky130", str(path)]) == 2
    assert message in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    gds = pair_cases.write_case(tmp_path, "sky130", "common_centroid")
    assert report.main("rings", rings.measure, ["--kit", "nokit", str(gds)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_crash_is_an_error_not_a_failure(tmp_path, capsys):
    gds = pair_cases.write_case(tmp_path, "sky130", "common_centroid")

    def crashes(kit, path, cell):
        raise ZeroDivisionError("division by zero")

    assert report.main("rings", crashes, ["--kit", "sky130", str(gds)]) == 2
    assert "the check crashed" in capsys.readouterr().err
