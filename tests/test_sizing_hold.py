import re
from pathlib import Path

import pytest

from cases.scripts import printed_figures
from sagprim.blocks.scamp import corners
from sagprim.sizing import gmid

CASES = Path(__file__).resolve().parent / "cases" / "hold"
LOCKED = {"tt", "ss_hot", "ff_cold", "tt_low"}
READING = re.compile(r"cm_(low|mid|high)_(neg|zero|pos)_mv")
SHIFTS = {"low": -10e-3, "mid": 0.0, "high": 10e-3}

# hand against bench, either way; a factor of 2 in the hand design falls outside
FACTOR = 1.41
SG13G2_WORST = ("the hand design holds -4.10 mV at tt_low (+10 mV, negative level) against the bench's -2.24 mV, "
                "a factor of 1.83: it puts 1.8 mV per 10 mV of input common mode where the bench reads 0.9 "
                "(signoff/pending sizing:sg13g2:hold_model)")
SG13G2_SHIFT = ("the hand design moves the output 1.79 mV per 10 mV of input common mode at tt, the bench 0.90 mV, "
                "a factor of 2.0 (signoff/pending sizing:sg13g2:hold_model)")


def miss(reason):
    return pytest.mark.xfail(strict=True, reason=reason)


# RECORDS
def bench_figures(kit):
    """Figures per corner from the recorded output of the hold bench."""
    return printed_figures(CASES / f"bench_{kit}.txt", "hold")


def worst_reading(figures):
    """Corner, input common mode and level of the bench's largest reading."""
    corner = max(figures, key=lambda name: figures[name]["cm_error_mv"])
    name = max((key for key in figures[corner] if READING.fullmatch(key)), key=lambda key: abs(figures[corner][key]))
    side, level = READING.fullmatch(name).groups()
    return corner, SHIFTS[side], level, figures[corner][name]


def hand_reading(kit, corner, shift, level):
    return corners.evaluate(corners.build(kit), corner)["hold"]["readings"][(shift, level)] * 1e3


def agrees(hand, bench):
    return hand * bench > 0 and 1 / FACTOR < hand / bench < FACTOR


def test_the_records_hold_every_locked_corner():
    for kit in ("sky130", "sg13g2"):
        figures = bench_figures(kit)
        assert set(figures) == LOCKED
        for values in figures.values():
            assert sum(1 for key in values if READING.fullmatch(key)) == 9


def test_the_worst_reading_is_the_bench_figure():
    for kit in ("sky130", "sg13g2"):
        corner, _, _, value = worst_reading(bench_figures(kit))
        assert abs(value) == pytest.approx(bench_figures(kit)[corner]["cm_error_mv"], abs=1e-4)


# AGAINST THE BENCH
@pytest.mark.parametrize("kit", ["sky130", pytest.param("sg13g2", marks=miss(SG13G2_WORST))])
def test_hand_total_against_the_bench_at_its_worst_reading(kit):
    corner, shift, level, bench = worst_reading(bench_figures(kit))
    hand = hand_reading(kit, corner, shift, level)
    assert agrees(hand, bench), (corner, shift, level, hand, bench)


@pytest.mark.parametrize("kit", ["sky130", pytest.param("sg13g2", marks=miss(SG13G2_SHIFT))])
def test_hand_input_sensitivity_against_the_bench_at_tt(kit):
    bench = bench_figures(kit)["tt"]["cm_shift_mv"]
    hand = corners.evaluate(corners.build(kit), "tt")["hold"]["shift_per_10mv"] * 1e3
    assert agrees(hand, bench), (hand, bench)


def test_a_factor_of_2_or_a_swapped_sign_is_caught():
    corner, shift, level, bench = worst_reading(bench_figures("sky130"))
    hand = hand_reading("sky130", corner, shift, level)
    for wrong in (2 * hand, hand / 2, -hand):
        assert not agrees(wrong, bench), wrong


def test_unequal_readings_pick_the_largest_in_either_order():
    low = {"cm_error_mv": 3.0, "cm_low_neg_mv": -3.0, **{f"cm_mid_{level}_mv": 0.5 for level in ("neg", "zero")}}
    high = {"cm_error_mv": 4.0, "cm_high_pos_mv": 4.0, "cm_mid_zero_mv": -1.0}
    for order in ((("tt", low), ("ss_hot", high)), (("ss_hot", high), ("tt", low))):
        assert worst_reading(dict(order)) == ("ss_hot", 10e-3, "pos", 4.0)


# THE HAND MODEL
def test_held_error_parts_add_up_per_reading():
    hold = corners.evaluate(corners.build("sky130"), "tt")["hold"]
    readings = hold["readings"]
    assert len(readings) == 9
    # the input common mode enters linearly, so the three shifts of one level are evenly spaced
    for level in ("neg", "zero", "pos"):
        step_up = readings[(10e-3, level)] - readings[(0.0, level)]
        step_down = readings[(0.0, level)] - readings[(-10e-3, level)]
        assert step_up == pytest.approx(step_down, rel=1e-9)
        assert step_up == pytest.approx(hold["shift_per_10mv"], rel=1e-9)
    # a higher input common mode lowers the held output, through the tail, X1, CS2 and N9
    assert hold["shift_per_10mv"] < 0
    assert hold["error_v"] == max(abs(value) for value in readings.values())


def test_larger_hold_capacitors_lower_the_sensitivity():
    design = corners.build("sg13g2")
    base = corners.evaluate(design, "tt")["hold"]["shift_per_10mv"]
    design.c3, design.c5 = 4 * design.c3, 4 * design.c5
    larger = corners.evaluate(design, "tt")["hold"]["shift_per_10mv"]
    assert abs(larger) < abs(base) / 2


def test_drain_current_runs_straight_past_the_table():
    load = corners.build("sg13g2").devices["P5"]
    corner = corners.Corner("sg13g2", "tt")
    vgs = corner.op(load, 0.3)["vgs"]
    grid = corner.table(load).vds_grid
    end = corners.drain_current(corner, load, vgs, grid[-1])
    before = corners.drain_current(corner, load, vgs, grid[-2])
    beyond = corners.drain_current(corner, load, vgs, grid[-1] + 0.1)
    slope = (end - before) / (grid[-1] - grid[-2])
    assert beyond == pytest.approx(end + 0.1 * slope, rel=1e-9)
    assert corners.drain_current(corner, load, vgs, grid[0]) < end
    # the table of P5's own finger, not the switches' 2 um one
    two = gmid.table("sg13g2", "sg13_lv_pmos", "tt").at_vgs(load.length, grid[-1], 0.0, vgs)["id"] * load.width
    assert abs(end / two - 1) > 0.01
