import functools
import math
import pathlib

import pytest

from sagprim import kits
from sagprim.analysis.charge import dummy_charge, switch_charge
from sagprim.blocks.scamp import corners
from sagprim.blocks.scamp.design import CLOCK_EDGE, fingers
from sagprim.simulation import SimulationError, run_deck
from sagprim.sizing import gmid

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "sizing"
KITS = ("sky130", "sg13g2")
POINT = "tt"


# RUNNER
@functools.cache
def loaded(kit):
    return kits.load(kit)


def instance(kit, polarity, name, drain, gate, source, bulk, width, length, fingers=1):
    return loaded(kit).subckt_line(name, drain, gate, source, bulk, polarity, width, length, fingers)


def number(value):
    return "0" if value == 0 else f"{value:.6g}"


def simulate(folder, kit, template, names, **fields):
    """Fill a deck from tests/cases/sizing, run it in folder and return its result figures."""
    process, temperature = gmid.points(kit)[POINT]
    (folder / "models.spice").write_text("\n".join(loaded(kit).model_lines(process)) + "\n")
    (folder / ".spiceinit").write_text("\n".join(loaded(kit).spiceinit_lines()) + "\n")
    deck = (CASES / template).read_text().format(temperature=temperature, **fields)
    (folder / template).write_text(deck)
    log, _ = run_deck(folder, template)
    return parse(log, names, temperature, folder)


def parse(log, names, temperature, folder="."):
    temperatures = [line for line in log.splitlines() if line.startswith("Doing analysis at TEMP")]
    expected = f"Doing analysis at TEMP = {temperature:.6f}"
    if not temperatures or not all(line.startswith(expected) for line in temperatures):
        raise SimulationError(f"no analysis at {temperature} C in {folder}")
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "result":
            continue
        if len(words) % 2 != 1:
            raise SimulationError(f"garbled result line in {folder}: {line!r}")
        for name, text in zip(words[1::2], words[2::2]):
            try:
                value = float(text)
            except ValueError:
                raise SimulationError(f"garbled {name} in {folder}: {text!r}") from None
            if name in figures or not math.isfinite(value):
                raise SimulationError(f"{name} repeated or not finite in {folder}")
            figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in {folder}")
    return figures


@functools.cache
def design(kit):
    return corners.build(kit)


def table(kit, polarity, width=gmid.WIDTH):
    return gmid.table(kit, kits.facts(kit).devices[polarity], POINT, width)


def ratio_line(label, measured, hand):
    return f"{label}: measured {measured:.4g}, hand {hand:.4g}, ratio {measured / hand:.3f}"


def marked(cases, misses, reason):
    """Parameter sets, with a strict xfail where the hand model is known to miss."""
    return [pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=reason.format(misses[case])))
            if case in misses else pytest.param(*case) for case in cases]


# GM/ID TABLE AGAINST A DIRECT OPERATING POINT
TABLE_VDS = {"sky130": 0.4, "sg13g2": 0.3}


@pytest.mark.parametrize("part_name", ["N1", "P1"])
@pytest.mark.parametrize("kit", KITS)
def test_table_point_matches_direct_operating_point(tmp_path, kit, part_name):
    part = design(kit).devices[part_name]
    own = table(kit, part.polarity, part.finger_width)
    two = table(kit, part.polarity)
    vds, vsb = TABLE_VDS[kit], 0.0
    # the tabulated vgs nearest the design's gm/Id, so no interpolation in vgs
    target = own.at_gm_id(part.length, vds, vsb, part.gm_id)["vgs"]
    vgs = min(gmid.grid(*kits.facts(kit).sweep.vgs), key=lambda value: abs(value - target))

    sign = 1 if part.polarity == "n" else -1
    single = dict(width=gmid.WIDTH, length=part.length, fingers=1)
    sized = dict(width=part.width, length=part.length, fingers=part.fingers)
    figures = simulate(
        tmp_path, kit, "table_point.sp",
        ["one_drain", "wide_drain", "one_gm", "one_gds", "wide_gm", "wide_gds"],
        gate=number(sign * vgs), drain=number(sign * vds), bulk=number(-sign * vsb),
        one_gm=instance(kit, part.polarity, "one_gm", "one_gm_drain", "gate_ac", "0", "bulk", **single),
        one_gds=instance(kit, part.polarity, "one_gds", "one_gds_drain", "gate", "0", "bulk", **single),
        wide_gm=instance(kit, part.polarity, "wide_gm", "wide_gm_drain", "gate_ac", "0", "bulk", **sized),
        wide_gds=instance(kit, part.polarity, "wide_gds", "wide_gds_drain", "gate", "0", "bulk", **sized),
    )
    # the drain source's current is minus the NMOS drain current and plus the PMOS one;
    # the small-signal currents are minus gm and gds for either polarity
    # one 2 um finger against the 2 um table; the sized device against the table of its own finger
    checks = [
        ("one", gmid.WIDTH, two.at_vgs(part.length, vds, vsb, vgs), dict(id=0.03, gm=0.03, gds=0.10)),
        ("wide", part.width, own.at_vgs(part.length, vds, vsb, vgs), dict(id=0.05, gm=0.05)),
    ]
    for label, width, hand, tolerances in checks:
        measured = dict(id=-sign * figures[f"{label}_drain"], gm=-figures[f"{label}_gm"],
                        gds=-figures[f"{label}_gds"])
        for key in measured:
            print(ratio_line(f"{kit} {part_name} {label} {key}", measured[key], hand[key] * width))
        for key, tolerance in tolerances.items():
            assert measured[key] == pytest.approx(hand[key] * width, rel=tolerance), (label, key)


# FINGER WIDTH: THE 2 AND 8 UM TABLES AGAINST WHAT THE HAND DESIGN READS
# one device per kit whose finger lies between two swept widths; drain current per um at its design point
FINGER_CASES = {"sky130": "N1", "sg13g2": "N6"}


@pytest.mark.parametrize("kit", KITS)
def test_own_finger_table_against_2_and_8_um(tmp_path, kit):
    part = design(kit).devices[FINGER_CASES[kit]]
    assert part.finger_width not in gmid.WIDTHS
    vds, vsb = TABLE_VDS[kit], 0.0
    own = table(kit, part.polarity, part.finger_width)
    # the tabulated vgs nearest the design's gm/Id, so no interpolation in vgs
    target = own.at_gm_id(part.length, vds, vsb, part.gm_id)["vgs"]
    vgs = min(gmid.grid(*kits.facts(kit).sweep.vgs), key=lambda value: abs(value - target))
    hand = {label: table(kit, part.polarity, width).at_vgs(part.length, vds, vsb, vgs)["id"]
            for label, width in (("two", 2.0), ("eight", 8.0), ("sized", part.finger_width))}
    sign = 1 if part.polarity == "n" else -1
    figures = simulate(
        tmp_path, kit, "finger_widths.sp", ["two", "eight", "sized"],
        gate=number(sign * vgs), drain=number(sign * vds), bulk=number(-sign * vsb),
        two=instance(kit, part.polarity, "two", "two_drain", "gate", "0", "bulk", 2.0, part.length),
        eight=instance(kit, part.polarity, "eight", "eight_drain", "gate", "0", "bulk", 8.0, part.length),
        sized=instance(kit, part.polarity, "sized", "sized_drain", "gate", "0", "bulk", part.width, part.length,
                       part.fingers),
    )
    widths = {"two": 2.0, "eight": 8.0, "sized": part.width}
    measured = {label: -sign * figures[label] / widths[label] for label in widths}
    print(f"{kit} {part.name}, {part.fingers} fingers of {part.finger_width:.2f} um, vgs {vgs:.3f} V, "
          f"vds {vds} V; uA per um")
    for label in widths:
        print(f"  {label:6} table {hand[label] * 1e6:.4f}, simulated {measured[label] * 1e6:.4f}, "
              f"ratio {measured[label] / hand[label]:.3f}")
    # each swept table reads its own finger, and the own-finger reading is nearer the device than the 2 um one
    assert measured["two"] == pytest.approx(hand["two"], rel=0.01)
    assert measured["eight"] == pytest.approx(hand["eight"], rel=0.01)
    assert measured["sized"] == pytest.approx(hand["sized"], rel=0.03)
    assert abs(measured["sized"] / hand["two"] - 1) > abs(measured["sized"] / hand["sized"] - 1)


# G2 OF ONE COMMON-SOURCE STAGE
@pytest.mark.parametrize("kit", KITS)
def test_common_source_gain_matches_hand_g2(tmp_path, kit):
    parts = design(kit).devices
    amplifier, load = parts["N6"], parts["P5"]
    vdd = corners.Corner(kit, POINT).vdd
    # mid-supply is a point of both tables' vds grid
    middle = vdd / 2
    assert min(abs(middle - vds) for vds in kits.facts(kit).sweep.vds) < 1e-6
    corner = corners.Corner(kit, POINT)
    load_vsg = corner.op(load, middle)["vgs"]
    figures = simulate(
        tmp_path, kit, "common_source.sp", ["output", "gate", "gain_real", "gain_imaginary"],
        vdd=number(vdd), half_supply=number(vdd / 2), load_gate=number(vdd - load_vsg), middle=number(middle),
        gate_guess=number(corner.op(amplifier, middle)["vgs"]),
        amplifier=instance(kit, "n", "amplifier", "output", "gate", "0", "0",
                           amplifier.width, amplifier.length, amplifier.fingers),
        load=instance(kit, "p", "load", "output", "load_gate", "vdd", "vdd", load.width, load.length, load.fingers),
    )
    # the loop holds the output within 1 mV of mid-supply, so both tables are read there
    assert figures["output"] == pytest.approx(middle, abs=1e-3)
    n6 = corner.table(amplifier).at_vgs(amplifier.length, middle, 0.0, figures["gate"])
    p5 = corner.table(load).at_vgs(load.length, middle, 0.0, load_vsg)
    hand = n6["gm"] * amplifier.width / (n6["gds"] * amplifier.width + p5["gds"] * load.width)
    measured = -figures["gain_real"]
    print(ratio_line(f"{kit} G2", measured, hand))
    assert abs(figures["gain_imaginary"]) < 0.01 * abs(figures["gain_real"])
    assert measured == pytest.approx(hand, rel=0.20)


# CHARGE OF ONE SWITCH
HOLD = 200e-15
FALL_START = 1e-9
AFTER = 1.4e-9  # s after the main edge starts
STOP = 3e-9
SWITCH_CHECKS = ("alone", "half_dummy", "half_dummy_hand", "full_dummy")
# the hand model treats A3's side as a source and puts the half-width residual near zero
SWITCH_MISSES = {
    ("sky130", "half_dummy_hand"): "residual -3.6 mV on 200 fF by ngspice, +0.5 mV by hand",
    ("sg13g2", "half_dummy_hand"): "residual -2.0 mV on 200 fF by ngspice, +1.4 mV by hand",
}
SWITCH_CASES = marked(
    [(kit, check) for kit in KITS for check in SWITCH_CHECKS], SWITCH_MISSES,
    "{}: the half-width dummy's residual is the difference of two charges, each within 30 % of the hand "
    "model, so the hand model does not predict it; listed as a miss")


@pytest.mark.parametrize("kit, check", SWITCH_CASES)
def test_switch_charge_matches_hand(tmp_path, kit, check):
    sized = design(kit)
    physics = kits.facts(kit).physics
    vdd = corners.Corner(kit, POINT).vdd
    width, length = sized.switch_widths["S3"], sized.switch_length
    node = round(corners.evaluate(sized, POINT)["charge"]["S3"]["node_v"], 3)
    edge = CLOCK_EDGE

    # vth and beta as the design's charge() takes them
    vth = table(kit, "n").triode("vth", vdd - node, node)
    drive = vdd - node - vth
    beta = corners.Corner(kit, POINT).conductance("n", width, vdd - node, node) / max(drive, 1e-3)
    main = switch_charge(physics.cox, physics.overlap, physics.length_offset, width, length, node, vdd, vth,
                               beta, HOLD, edge)
    full = dummy_charge(physics.cox, physics.overlap, physics.length_offset, width, length, node, vdd, vth)

    # fingers as the sizes table lists them
    def main_switch(case):
        return instance(kit, "n", f"main_{case}", f"source_{case}", "clock", f"held_{case}", "0", width, length,
                        fingers(width))

    def dummy_switch(case, dummy_width):
        return instance(kit, "n", f"dummy_{case}", f"held_{case}", "inverse", f"held_{case}", "0",
                        dummy_width, length, fingers(dummy_width))

    figures = simulate(
        tmp_path, kit, "switch_charge.sp", ["before_alone", "step_alone", "step_half", "step_full"],
        node=number(node), vdd=number(vdd), hold=number(HOLD),
        fall_start=number(FALL_START), fall_end=number(FALL_START + edge), rise_end=number(FALL_START + 2 * edge),
        step="1p", stop=number(STOP),
        before_start=number(FALL_START - 0.4e-9), before_end=number(FALL_START - 0.1e-9),
        after_start=number(FALL_START + AFTER),
        main_alone=main_switch("alone"),
        main_half=main_switch("half"), dummy_half=dummy_switch("half", width / 2),
        main_full=main_switch("full"), dummy_full=dummy_switch("full", width),
    )
    assert figures["before_alone"] == pytest.approx(node, abs=1e-4)
    alone, half, full_step = figures["step_alone"], figures["step_half"], figures["step_full"]
    assert main < 0 and alone < 0
    if check == "alone":
        print(ratio_line(f"{kit} S3 alone step V", alone, main / HOLD))
        assert alone == pytest.approx(main / HOLD, rel=0.30)
    elif check == "half_dummy_hand":
        dummy = dummy_charge(physics.cox, physics.overlap, physics.length_offset, width / 2, length, node, vdd, vth)
        hand_residual = (main + dummy) / HOLD
        print(ratio_line(f"{kit} S3 half-width dummy residual V", half, hand_residual))
        assert half * hand_residual > 0
        assert 0.5 <= half / hand_residual <= 2.0
    elif check == "half_dummy":
        print(f"{kit} S3 half-width dummy residual: {half:.4g} V, quarter of alone {abs(alone) / 4:.4g} V")
        assert abs(half) < abs(alone) / 4
    else:
        print(ratio_line(f"{kit} S3 full-width dummy step V", full_step, (main + full) / HOLD))
        assert full_step * alone < 0
        assert 0.5 <= full_step / ((main + full) / HOLD) <= 2.0


# TRIODE RESISTANCE
TRIODE_NODE = {"sky130": 0.9, "sg13g2": 0.6}
TRIODE_MISSES = {
    ("sky130", "single_finger", "n"): "nfet 4/0.15 measures 2296 Ohm against the hand 2592 Ohm (0.886)",
    ("sky130", "single_finger", "p"): "pfet 8/0.15 measures 13250 Ohm against the hand 10080 Ohm (1.315)",
    ("sg13g2", "single_finger", "n"): "nmos 6/0.13 measures 1215 Ohm against the hand 1670 Ohm (0.728)",
}
TRIODE_CASES = marked(
    [(kit, layout, polarity) for kit in KITS for layout in ("single_finger", "table_fingers") for polarity in "np"],
    TRIODE_MISSES,
    "{}: a single finger wider than the table's 2 um conducts a different amount per um, so the design draws "
    "every switch in fingers of at most 2 um; these cases keep the single finger as a listed miss")


@pytest.mark.parametrize("kit, layout, polarity", TRIODE_CASES)
def test_triode_resistance_matches_table(tmp_path, kit, layout, polarity):
    sized = design(kit)
    vdd = corners.Corner(kit, POINT).vdd
    node = TRIODE_NODE[kit]
    shortest = kits.facts(kit).sweep.lengths[0]
    widths = dict(zip("np", sized.reset_widths["OUT"]))
    if layout == "single_finger":
        fingers = dict(n=1, p=1)
    else:
        fingers = {kind: round(width / gmid.WIDTH) for kind, width in widths.items()}
        assert all(fingers[kind] * gmid.WIDTH == pytest.approx(width) for kind, width in widths.items())
    figures = simulate(
        tmp_path, kit, "triode.sp", ["nmos_current", "pmos_current"],
        vdd=number(vdd), node=number(node), drop=number(gmid.TRIODE_VDS),
        nmos=instance(kit, "n", "nmos", "nmos_drain", "vdd", "node", "0", widths["n"], shortest, fingers["n"]),
        pmos=instance(kit, "p", "pmos", "pmos_drain", "0", "node", "vdd", widths["p"], shortest, fingers["p"]),
    )
    # resistance is minus each drop over its source's current
    measured = dict(n=-gmid.TRIODE_VDS / figures["nmos_current"], p=gmid.TRIODE_VDS / figures["pmos_current"])
    hand = dict(
        n=1 / table(kit, "n").conductance(vdd - node, node) / widths["n"],
        p=1 / table(kit, "p").conductance(node, vdd - node) / widths["p"],
    )
    print(ratio_line(f"{kit} {layout} {polarity}mos triode Ohm", measured[polarity], hand[polarity]))
    assert measured[polarity] == pytest.approx(hand[polarity], rel=0.10)


# A FAILED RUN RAISES
@pytest.mark.parametrize("kit", KITS)
def test_garbled_model_name_raises(tmp_path, kit):
    model = loaded(kit).nmos_model
    line = instance(kit, "n", "garbled", "drain", "gate", "0", "0", 2.0, 0.5)
    device = line.replace(f" {model} ", f" {model}_garbled ")
    assert device != line
    with pytest.raises(SimulationError, match=f"unknown subckt.* {model}_garbled "):
        simulate(tmp_path, kit, "garbled_model.sp", ["drain"], gate="0.6", drain="0.3", device=device)


GOOD_LOG = """
Circuit: test
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
result one 1.5 two -2E-06
"""


def test_parse_good_log():
    assert parse(GOOD_LOG, ["one", "two"], 27) == {"one": 1.5, "two": -2e-6}


BAD_LOGS = {
    "missing figure": GOOD_LOG.replace(" two -2E-06", ""),
    "garbled figure": GOOD_LOG.replace("-2E-06", "abc"),
    "odd result line": GOOD_LOG.replace(" -2E-06", ""),
    "repeated figure": GOOD_LOG + "result one 1.5\n",
    "nan figure": GOOD_LOG.replace("1.5", "nan"),
    "wrong temperature": GOOD_LOG.replace("TEMP = 27.0", "TEMP = 85.0"),
    "no temperature": GOOD_LOG.replace("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""),
}


@pytest.mark.parametrize("case", BAD_LOGS)
def test_parse_bad_log_raises(case):
    with pytest.raises(SimulationError):
        parse(BAD_LOGS[case], ["one", "two"], 27)
