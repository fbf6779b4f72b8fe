import cmath
import functools
import inspect
import math
import string
from pathlib import Path

import pytest

from sagprim.analysis import loop as loops
from sagprim.blocks.scamp import corners
from sagprim.blocks.scamp.design import ACCURACY
from sagprim.blocks.scamp.design import FEEDBACK as DESIGN_FEEDBACK
from sagprim.simulation import SimulationError, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tests" / "cases" / "sizing_loop"
KITS = ["sky130", "sg13g2"]

# per side
FEEDBACK = {"gain of 2": (1e-12, 1e-12), "-6 dB code": (0.5e-12, 1e-12)}
STEP = 1e-3  # V at the input, far inside the linear range

# TOLERANCES
CROSSOVER_TOLERANCE = 0.05  # relative
MARGIN_TOLERANCE = 3.0  # degrees
SETTLING_TOLERANCE = 0.10  # relative
LEAST_MARGIN_DROP = 15.0  # degrees, with C1 at a quarter


# DESIGN NUMBERS
@functools.cache
def design_numbers(kit):
    """The arguments evaluate() hands to loop() at tt, and evaluate()'s result."""
    calls = []
    original = loops.loop

    def recorder(*arguments, **keywords):
        calls.append(dict(inspect.signature(original).bind(*arguments, **keywords).arguments))
        return original(*arguments, **keywords)

    design = corners.build(kit)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(corners, "loop", recorder)
        result = corners.evaluate(design, "tt")
    main = [call for call in calls if (call["ci"], call["co"]) == DESIGN_FEEDBACK["gain of 2"]]
    if not main:
        pytest.fail(f"evaluate() never called loop() with the gain-of-2 feedback; calls: {calls}")
    # only the feedback network may change between evaluate()'s loops
    fixed = [{name: value for name, value in call.items() if name not in ("ci", "co")} for call in calls]
    if any(entry != fixed[0] for entry in fixed):
        pytest.fail(f"evaluate()'s loops differ beyond the feedback network: {calls}")
    return main[0], result


def hand_loop(arguments, ci, co, c1_factor=1.0):
    return loops.loop(**dict(arguments, ci=ci, co=co, c1=arguments["c1"] * c1_factor))


def model_numbers(arguments, ci, co, c1_factor=1.0):
    return dict(
        ci=ci, co=co, input_cap=arguments["input_cap"],
        gm1=arguments["gm1"], first_resistance=arguments["g1"] / arguments["gm1"], x1_cap=arguments["x1_cap"],
        c1=arguments["c1"] * c1_factor, rz=arguments["rz"],
        gm6=arguments["gm6"], second_resistance=arguments["g2"] / arguments["gm6"], load=arguments["load"],
    )


# DECKS
def fill(template, numbers):
    """A template's {name} fields, every one given and none left over."""
    fields = {field for _, field, _, _ in string.Formatter().parse(template) if field is not None}
    if fields != set(numbers):
        raise ValueError(f"template fields {sorted(fields)} but numbers for {sorted(numbers)}")
    return template.format(**{name: f"{value:.9g}" for name, value in numbers.items()})


def simulate(folder, deck, model, analysis, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "half_circuit.sp").write_text(fill((DECKS / "half_circuit.sp").read_text(), model))
    (folder / deck).write_text(fill((DECKS / deck).read_text(), analysis))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    log, _ = run_deck(folder, deck)
    return parse(log, names)


# PARSE
def parse(log, names):
    """The `result NAME VALUE` lines, each name once; anything odd raises."""
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "result":
            continue
        if len(words) != 3 or words[1] not in names or words[1] in figures:
            raise SimulationError(f"unexpected result line: {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise SimulationError(f"unparsed result line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"result not finite: {line.strip()!r}")
        figures[words[1]] = value
    missing = set(names) - set(figures)
    if missing:
        raise SimulationError(f"no result for {', '.join(sorted(missing))}")
    return figures


def loop_gain(folder, model):
    figures = simulate(folder, "loop_gain.sp", model, {}, ["crossover_hz", "margin_deg"])
    return 2 * math.pi * figures["crossover_hz"], figures["margin_deg"]


def settling(folder, model, tau):
    stop = 40 * tau
    analysis = dict(step=STEP, time_step=tau / 200, stop=stop, accuracy=ACCURACY)
    figures = simulate(folder, "settling.sp", model, analysis, ["final_v", "settle_s"])
    # the run must have settled: its last value is the closed-loop gain at DC
    loop = nodal_loop_gain(model, 0.0).real
    expected = -STEP * model["ci"] / model["co"] * loop / (1 + loop)
    if abs(figures["final_v"] / expected - 1) > 1e-5 or figures["settle_s"] > stop / 2:
        raise SimulationError(f"not settled in {stop:.3g} s: final {figures['final_v']:.6g} V, "
                              f"expected {expected:.6g} V, settled at {figures['settle_s']:.3g} s")
    return figures["settle_s"]


def nodal_loop_gain(model, omega):
    """Loop gain of the same half circuit from its two node equations."""
    s = 1j * omega
    total = model["ci"] + model["co"] + model["input_cap"]
    beta = model["co"] / total
    load = model["load"] + model["co"] * (model["ci"] + model["input_cap"]) / total
    miller = s * model["c1"] / (1 + s * model["c1"] * model["rz"])
    x1_x1 = 1 / model["first_resistance"] + s * model["x1_cap"] + miller
    out_x1 = model["gm6"] - miller
    out_out = 1 / model["second_resistance"] + s * load + miller
    out = -model["gm1"] * out_x1 / (x1_x1 * out_out + miller * out_x1)
    return -beta * out


def feedback_cases():
    return [pytest.param(kit, label, id=f"{kit}-{label}") for kit in KITS for label in FEEDBACK]


def megahertz(omega):
    return omega / (2 * math.pi) / 1e6


# CROSSOVER AND PHASE MARGIN
@pytest.mark.parametrize("kit, label", feedback_cases())
def test_deck_is_the_half_circuit(kit, label, tmp_path):
    arguments, _ = design_numbers(kit)
    model = model_numbers(arguments, *FEEDBACK[label])
    crossover, margin = loop_gain(tmp_path, model)
    gain = nodal_loop_gain(model, crossover)
    assert abs(gain) == pytest.approx(1, abs=0.01)
    assert 180 + math.degrees(cmath.phase(gain)) == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("kit, label", feedback_cases())
def test_crossover_and_phase_margin(kit, label, tmp_path):
    arguments, _ = design_numbers(kit)
    ci, co = FEEDBACK[label]
    hand = hand_loop(arguments, ci, co)
    crossover, margin = loop_gain(tmp_path, model_numbers(arguments, ci, co))
    figures = (f"crossover {megahertz(hand['crossover']):.1f} MHz by loop(), {megahertz(crossover):.1f} MHz "
               f"by ngspice; PM {hand['pm_deg']:.1f} vs {margin:.1f} deg")
    assert hand["crossover"] == pytest.approx(crossover, rel=CROSSOVER_TOLERANCE), figures
    assert hand["pm_deg"] == pytest.approx(margin, abs=MARGIN_TOLERANCE), figures


# GROSS ERROR
@pytest.mark.parametrize("kit", KITS)
def test_quarter_miller_capacitor_loses_margin(kit, tmp_path):
    arguments, _ = design_numbers(kit)
    ci, co = FEEDBACK["gain of 2"]
    hand_design = hand_loop(arguments, ci, co)["pm_deg"]
    hand_quarter = hand_loop(arguments, ci, co, 0.25)["pm_deg"]
    _, simulated_design = loop_gain(tmp_path / "design", model_numbers(arguments, ci, co))
    _, simulated_quarter = loop_gain(tmp_path / "quarter", model_numbers(arguments, ci, co, 0.25))
    figures = (f"PM {hand_design:.1f} to {hand_quarter:.1f} deg by loop(), "
               f"{simulated_design:.1f} to {simulated_quarter:.1f} deg by ngspice")
    assert hand_design - hand_quarter >= LEAST_MARGIN_DROP, figures
    assert simulated_design - simulated_quarter >= LEAST_MARGIN_DROP, figures


# a margin is 180 degrees plus a phase in (-360, 0], so a loop past -180 degrees must read negative
@pytest.mark.parametrize("kit, label", feedback_cases())
def test_quarter_miller_margin_does_not_wrap(kit, label):
    arguments, _ = design_numbers(kit)
    margin = hand_loop(arguments, *FEEDBACK[label], 0.25)["pm_deg"]
    assert -180 < margin <= 180, f"PM {margin:.1f} deg by loop()"


# LINEAR SETTLING
@pytest.mark.parametrize("kit", KITS)
def test_linear_settling(kit, tmp_path):
    arguments, result = design_numbers(kit)
    ci, co = FEEDBACK["gain of 2"]
    tau = result["tau_ns"] * 1e-9
    settle = settling(tmp_path, model_numbers(arguments, ci, co), tau)
    hand = loops.linear_settling(hand_loop(arguments, ci, co), ACCURACY)
    figures = (f"{ACCURACY:.1%} settling {hand * 1e9:.2f} ns by linear_settling(), "
               f"{settle * 1e9:.2f} ns by ngspice")
    assert hand == pytest.approx(settle, rel=SETTLING_TOLERANCE), figures


# PARSER
GOOD_LOG = """
Circuit: scamp loop gain, half-circuit macromodel broken at the first stage's control

No. of Data Rows : 2401
crossover           =  2.111e+08
crossover_phase     =  -1.108e+02
result crossover_hz 2.111E+08
result margin_deg 69.2
Note: Simulation executed from .control section
"""
NAMES = ["crossover_hz", "margin_deg"]

BAD_LOGS = {
    "empty": "",
    "missing result": GOOD_LOG.replace("result margin_deg 69.2\n", ""),
    "empty value": GOOD_LOG.replace("result margin_deg 69.2", "result margin_deg "),
    "garbled value": GOOD_LOG.replace("69.2", "6x9.2"),
    "nan value": GOOD_LOG.replace("69.2", "nan"),
    "repeated result": GOOD_LOG + "result margin_deg 69.2\n",
    "unknown result": GOOD_LOG + "result gain_db 12\n",
}


def test_parse_good_log():
    assert parse(GOOD_LOG, NAMES) == dict(crossover_hz=2.111e8, margin_deg=69.2)


@pytest.mark.parametrize("case", BAD_LOGS)
def test_parse_bad_log_raises(case):
    with pytest.raises(SimulationError):
        parse(BAD_LOGS[case], NAMES)


def test_fill_needs_every_field():
    with pytest.raises(ValueError):
        fill("r1 a b {resistance}\n", {})
    with pytest.raises(ValueError):
        fill("r1 a b 1k\n", {"resistance": 1e3})
    assert fill("r1 a b {resistance}\n", {"resistance": 1e3}) == "r1 a b 1000\n"
