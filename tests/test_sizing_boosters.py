import math
from pathlib import Path

import pytest

from cases.scripts import printed_figures, true_margin
from sagprim.analysis.loop import LoopError, booster_loop
from sagprim.blocks.scamp import corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loops"

# hand crossover against the probe's, either way; a factor of 2 in the hand design falls outside
CROSSOVER_FACTOR = 1.41
MARGIN_TOLERANCE = 20.0  # degrees, a coarse guard only
SKY130_A2 = ("the hand design puts SKY130's A2 loop at 120 MHz at tt against the probe's 74 MHz, a factor "
             "of 1.63; its output node carries more than the table's capacitance (signoff/pending "
             "sizing:sky130:a2_loop)")


# KNOWN LOOPS
def ideal_cascode(gm=1.0):
    return dict(gm=gm, gds=0.0, cgs=0.0, cgd=0.0)


def never(s):
    return 1.0 + 0 * s




def test_one_pole_booster_crosses_at_gm_over_c():
    gm_in, gain, capacitance = 50e-6, 1000.0, 100e-15
    crossover, margin = booster_loop(gm_in, gain, capacitance, 1e15, 1e15, ideal_cascode(), 0.0, 0.0, never, 1e3)
    output_conductance = gm_in / gain
    expected = math.sqrt(gm_in ** 2 - output_conductance ** 2) / capacitance
    assert crossover == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected * capacitance / output_conductance)),
                                   abs=0.05)


@pytest.mark.parametrize("source_cap, above", [(280e-15, True), (285e-15, False)])
def test_source_node_pole_just_past_45_degrees(source_cap, above):
    gm_in, gain, capacitance, gm = 50e-6, 1000.0, 100e-15, 100e-6
    crossover, margin = booster_loop(gm_in, gain, capacitance, 1e15, 1e15, ideal_cascode(gm), source_cap, 0.0,
                                     never, 1e3)
    expected_margin, expected_crossover = true_margin(gain, gm_in / gain / capacitance, gm / source_cap)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)
    assert (margin > 45) == above


def test_mirror_half_loses_half_the_gain_above_its_pole():
    gm_in, gain, capacitance = 50e-6, 1e6, 10e-15
    # mirror pole far below the crossover: the loop crosses at half of gm/C
    crossover, _ = booster_loop(gm_in, gain, capacitance, 1e15, 1e3, ideal_cascode(), 0.0, 0.0, never, 1.0)
    assert crossover == pytest.approx(gm_in / 2 / capacitance, rel=1e-2)


def test_a_loop_below_one_at_its_start_fails():
    with pytest.raises(LoopError, match="does not exceed one"):
        booster_loop(50e-6, 1000.0, 100e-15, 1e15, 1e15, ideal_cascode(), 0.0, 0.0, never, 1e12)


# AGAINST THE PROBES
def probe_figures(kit):
    """Figures per corner from the recorded output of the loops bench."""
    return printed_figures(CASES / f"probe_{kit}.txt", "loops")


def test_the_records_hold_every_locked_corner():
    for kit in ("sky130", "sg13g2"):
        assert set(probe_figures(kit)) == {"tt", "ss_hot", "ff_cold", "tt_low"}


CASES_AT_TT = [("sg13g2", "A1"), ("sg13g2", "A2"), ("sky130", "A1"),
               pytest.param("sky130", "A2", marks=pytest.mark.xfail(strict=True, reason=SKY130_A2))]


@pytest.mark.parametrize("kit, booster", CASES_AT_TT)
def test_hand_booster_loop_against_the_probe_at_tt(kit, booster):
    hand = corners.evaluate(corners.build(kit), "tt")["boosters"][booster]
    probe = probe_figures(kit)["tt"]
    name = booster.lower()
    ratio = hand["loop_crossover_mhz"] / probe[f"{name}_crossover_mhz"]
    assert 1 / CROSSOVER_FACTOR < ratio < CROSSOVER_FACTOR, ratio
    assert hand["loop_pm_deg"] == pytest.approx(probe[f"{name}_pm_deg"], abs=MARGIN_TOLERANCE)


def test_a_factor_of_2_in_the_hand_crossover_is_caught():
    for kit, booster in (("sg13g2", "A1"), ("sg13g2", "A2"), ("sky130", "A1")):
        hand = corners.evaluate(corners.build(kit), "tt")["boosters"][booster]
        probe = probe_figures(kit)["tt"][f"{booster.lower()}_crossover_mhz"]
        for factor in (2.0, 0.5):
            ratio = factor * hand["loop_crossover_mhz"] / probe
            assert not 1 / CROSSOVER_FACTOR < ratio < CROSSOVER_FACTOR, (kit, booster, factor)
