import math
import subprocess
import sys
from pathlib import Path

import pytest

from cases.ihp_rules_cases import write_cases
from sagprim.checks.gds import CheckError
from sagprim.checks.ihp_rules import LU_B, WIDE_RULES, measure
from sagprim.kits import KitError

ROOT = Path(__file__).resolve().parents[1]
BROKEN = ("empty", "garbled", "two_tops")
RULES = ["LU.b"] + [rule.name for rule in WIDE_RULES]

# An LU.b figure is never below the true distance and at most 0.01 um, 2 nm and 0.0075 % above it.
LU_SLACK = 0.015


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("ihp_rules"))


@pytest.fixture(scope="module")
def measured(cases):
    return {name: {result.rule: result for result in measure(path)}
            for name, path in cases.items() if name not in BROKEN}


def run(*args):
    return subprocess.run([sys.executable, "-m", "sagprim.checks.ihp_rules", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_every_rule_once(measured):
    for name, results in measured.items():
        assert list(results) == RULES, name


# LU.B
@pytest.mark.parametrize("name, hand, passed", [
    ("lu_corner", math.hypot(13 - 1, 10 - 1), True),
    ("lu_19_9", math.hypot(11.94, 15.92), True),
    ("lu_20_1", math.hypot(12.06, 16.08), False),
    # along an axis the circle polygon has a vertex on the circle, so exactly the limit passes
    ("lu_20_0_straight", 21 - 1, True),
    ("lu_islands_far_first", math.hypot(7.2, 9.6), True),
    ("lu_islands_far_second", math.hypot(7.2, 9.6), True),
    ("lu_ring", 15.0, True),
    ("lu_abutted", 1.3 - 1, True),
    ("lu_nwell", math.hypot(3, 4), True),
])
def test_lu_b_figure(measured, name, hand, passed):
    result = measured[name]["LU.b"]
    assert hand - 1e-9 <= result.figure <= hand + LU_SLACK, result.line()
    assert result.passed is passed
    assert result.limit == LU_B
    assert f"{result.figure:.2f} um greatest distance" in result.message


def test_lu_b_hand_figures():
    assert math.hypot(13 - 1, 10 - 1) == pytest.approx(15.0)
    assert math.hypot(11.94, 15.92) == pytest.approx(19.9)
    assert math.hypot(12.06, 16.08) == pytest.approx(20.1)
    assert math.hypot(7.2, 9.6) == pytest.approx(12.0)


@pytest.mark.parametrize("name", ["lu_no_tie", "lu_tie_in_nwell"])
def test_lu_b_without_tie_fails(measured, name):
    result = measured[name]["LU.b"]
    assert result.figure is None
    assert not result.passed
    assert result.message == "N+ area outside NWell but no substrate tie"


@pytest.mark.parametrize("name", ["lu_no_nplus", "m1_e_fail"])
def test_lu_b_without_nplus(measured, name):
    result = measured[name]["LU.b"]
    assert result.figure is None
    assert result.passed
    assert result.message == "no N+ area outside NWell"


# WIDE METAL
WIDE_CASES = [
    ("m1_e_fail", "M1.e", 0.215, False, 1),
    ("m1_e_pass", "M1.e", 0.22, True, 1),
    ("m1_e_not_wide", "M1.e", None, True, 0),
    ("m1_e_run_1_0", "M1.e", None, True, 1),
    ("m1_e_run_1_005", "M1.e", 0.215, False, 1),
    ("m1_e_overlap_0_8", "M1.e", None, True, 1),
    ("m1_e_overlap_1_2", "M1.e", 0.215, False, 1),
    ("m1_e_two_wide", "M1.e", 0.215, False, 2),
    ("m1_e_notch", "M1.e", 0.2, False, 1),
    ("m1_e_alone", "M1.e", None, True, 3),
    ("m1_e_spaces_near_first", "M1.e", 0.215, False, 1),
    ("m1_e_spaces_near_second", "M1.e", 0.215, False, 1),
    ("m1_f_spaces_near_first", "M1.f", 0.21, False, 1),
    ("m1_f_spaces_near_second", "M1.f", 0.21, False, 1),
    ("tm2_fail", "TM2.bR", 4.995, False, 1),
    ("tm2_pass", "TM2.bR", 5.0, True, 1),
    ("tm2_not_wide", "TM2.bR", None, True, 0),
    ("tm2_run_50_0", "TM2.bR", None, True, 1),
]
for number in range(2, 6):
    WIDE_CASES += [
        (f"m{number}_e_fail", f"M{number}.e", 0.235, False, 1),
        (f"m{number}_e_pass", f"M{number}.e", 0.24, True, 1),
        (f"m{number}_e_not_wide", f"M{number}.e", None, True, 0),
    ]
for number in (1, 3):
    WIDE_CASES += [
        (f"m{number}_f_fail", f"M{number}.f", 0.595, False, 1),
        (f"m{number}_f_pass", f"M{number}.f", 0.6, True, 1),
        (f"m{number}_f_not_wide", f"M{number}.f", None, True, 0),
        (f"m{number}_f_run_10_0", f"M{number}.f", None, True, 1),
    ]


@pytest.mark.parametrize("name, rule, space, passed, wide_lines", WIDE_CASES)
def test_wide_metal_figure(measured, name, rule, space, passed, wide_lines):
    result = measured[name][rule]
    assert result.passed is passed, result.line()
    assert result.wide_lines == wide_lines
    lines = f"{wide_lines} wide line{'' if wide_lines == 1 else 's'}"
    if space is None:
        search = 2 * result.limit
        assert result.figure is None
        assert result.message == f"none within {search:g} um, {lines}"
    else:
        assert result.figure == pytest.approx(space, abs=1e-6)
        assert result.message == f"{space:.3f} um smallest space, {lines}"


@pytest.mark.parametrize("name, failing", [
    ("lu_20_1", {"LU.b"}),
    ("lu_no_tie", {"LU.b"}),
    ("m1_e_fail", {"M1.e"}),
    ("m2_e_fail", {"M2.e"}),
    ("m3_e_fail", {"M3.e"}),
    ("m4_e_fail", {"M4.e"}),
    ("m5_e_fail", {"M5.e"}),
    ("m1_f_fail", {"M1.f"}),
    ("m3_f_fail", {"M3.f"}),
    ("m1_f_spaces_near_first", {"M1.e", "M1.f"}),
    ("tm2_fail", {"TM2.bR"}),
    ("m1_e_pass", set()),
])
def test_only_the_rule_of_the_case_fails(measured, name, failing):
    assert {rule for rule, result in measured[name].items() if not result.passed} == failing


# ERRORS
@pytest.mark.parametrize("name, message", [
    ("missing", "no GDS file"),
    ("empty", "is empty"),
    ("garbled", "is not readable GDS"),
    ("two_tops", "should hold one top cell"),
])
def test_broken_gds_refused(cases, tmp_path, name, message):
    path = cases.get(name, tmp_path / "missing.gds")
    with pytest.raises(CheckError, match=message):
        measure(path)
    done = run("--kit", "sg13g2", path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert message in done.stderr


def test_error_outranks_fail(cases):
    done = run("--kit", "sg13g2", cases["lu_20_1"], cases["garbled"])
    assert done.returncode == 2
    assert len(done.stdout.splitlines()) == len(RULES)
    assert "is not readable GDS" in done.stderr


def test_unknown_kit(cases):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        measure(cases["m1_e_pass"], kit="nokit")
    done = run("--kit", "nokit", cases["m1_e_pass"])
    assert done.returncode == 2
    assert done.stdout == ""
    assert "unknown kit 'nokit'" in done.stderr


@pytest.mark.parametrize("spelling", ["sky130", "SKY130A"])
def test_sky130_refused(cases, spelling):
    with pytest.raises(CheckError, match="ihp_rules measures SG13G2 rules only"):
        measure(cases["m1_e_pass"], kit=spelling)
    done = run("--kit", spelling, cases["m1_e_pass"])
    assert done.returncode == 2
    assert done.stdout == ""
    assert "ihp_rules measures SG13G2 rules only" in done.stderr


# COMMAND LINE
@pytest.mark.parametrize("spelling", ["sg13g2", "IHP-SG13G2", "ihp_sg13g2"])
def test_cli_pass(cases, spelling):
    done = run("--kit", spelling, cases["m1_e_pass"])
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == len(RULES)
    assert all(line.startswith("ihp_rules m1_e_pass ") and line.endswith(" pass") for line in lines)
    assert "ihp_rules m1_e_pass M1.e: 0.220 um smallest space, 1 wide line (limit 0.22 um) pass" in lines
    assert "ihp_rules m1_e_pass LU.b: no N+ area outside NWell (limit 20 um) pass" in lines


def test_cli_fail(cases):
    done = run("--kit", "sg13g2", cases["m1_e_pass"], cases["lu_20_1"])
    assert done.returncode == 1, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 2 * len(RULES)
    assert [line for line in lines if line.endswith("FAIL")] == [
        "ihp_rules lu_20_1 LU.b: 20.11 um greatest distance from N+ to a substrate tie (limit 20 um) FAIL"]


# BUILT DIFFPAIR
def test_built_diffpair():
    path = ROOT / "build" / "sg13g2" / "gds" / "diffpair.gds"
    assert path.is_file(), f"no {path}: run make in the repository first"
    results = measure(path)
    for result in results:
        print(result.line())
    assert [result.rule for result in results] == RULES
    assert all(result.passed for result in results)
    lu_b = results[0]
    assert lu_b.figure is not None and 0 < lu_b.figure < LU_B
