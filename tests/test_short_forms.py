import re
from pathlib import Path

import pytest

from cases.scripts import printed_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "standin"
KITS = ("sky130", "sg13g2")

# CI form against the long form on the stand-in at tt: figure pattern, tolerance, relative or absolute
TOLERANCES = {
    "hold": (r"cm_\w+_\w+_mv|cm_error_mv", 0.05, "abs"),
    "swing": (r"vpp_diff", 0.002, "rel"),
    "fft": (r"sfdr_db", 3.0, "abs"),  # near 90 dB the SFDR moves by 2 dB between any two steps
    "step": (r"settle_ns", 0.05, "abs"),
    "supply": (r"idd_ma", 0.001, "rel"),
}
# the step in each CI deck
CI_STEP = {"hold": "  tran 0.5n 350n", "swing": "tran 0.5n 2250n", "fft": "tran 0.5n 3250n",
           "step": "tran 0.5n 270n", "supply": "tran 0.5n 200n"}


def misses(bench, long, short):
    """Figures of the short form outside the tolerance of the long form's."""
    pattern, tolerance, kind = TOLERANCES[bench]
    names = [name for name in long if re.fullmatch(pattern, name)]
    if not names:
        raise KeyError(f"{bench}: no figure matches {pattern}")
    found = []
    for name in names:
        if name not in short:
            found.append(f"{name} missing")
            continue
        limit = tolerance * abs(long[name]) if kind == "rel" else tolerance
        if abs(short[name] - long[name]) > limit:
            found.append(f"{name} {short[name]} against {long[name]}")
    return found


def recorded(kit, form, bench):
    figures = printed_figures(CASES / f"{form}_{kit}.txt", bench)
    assert "tt" in figures, f"no {bench} at tt in the {form} record of {kit}"
    return figures["tt"]


@pytest.mark.parametrize("bench", TOLERANCES)
@pytest.mark.parametrize("kit", KITS)
def test_short_form_agrees_with_the_long_form(kit, bench):
    assert misses(bench, recorded(kit, "long", bench), recorded(kit, "short", bench)) == []


@pytest.mark.parametrize("bench", CI_STEP)
@pytest.mark.parametrize("kit", KITS)
def test_ci_decks_are_the_recorded_short_forms(kit, bench):
    assert CI_STEP[bench] + "\n" in (ROOT / "benches" / kit / f"{bench}.sp").read_text()


# THE COMPARISON ITSELF
@pytest.mark.parametrize("long, short", [(1.0, 1.0501), (1.0501, 1.0)])
def test_a_hold_reading_just_past_50_uv_is_a_miss_in_either_order(long, short):
    assert misses("hold", {"cm_high_zero_mv": long}, {"cm_high_zero_mv": short})
    assert not misses("hold", {"cm_high_zero_mv": long}, {"cm_high_zero_mv": long + 0.0499})


@pytest.mark.parametrize("long, short", [(2.0, 2.0041), (2.0041, 2.0)])
def test_a_relative_tolerance_just_past_is_a_miss_in_either_order(long, short):
    assert misses("swing", {"vpp_diff": long}, {"vpp_diff": short})


def test_a_figure_missing_from_the_short_form_is_a_miss():
    assert misses("fft", {"sfdr_db": 90.0}, {}) == ["sfdr_db missing"]


def test_a_long_form_without_the_figure_fails():
    with pytest.raises(KeyError):
        misses("step", {"step_v": 1.0}, {"step_v": 1.0})
