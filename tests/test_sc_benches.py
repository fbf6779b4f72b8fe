import math
import sys
from pathlib import Path

import numpy as np
import pytest

from cases.printed import figures
from cases.sc import records
from cases.scripts import load

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))




import held  # noqa: E402  the scripts' own copy, so that their RecordError is this one

step = load("step")
swing = load("swing")
fft = load("fft")
hold = load("hold")


# HELD SAMPLES
def test_each_hold_phase_after_a_sample_is_read(tmp_path):
    cycles = [(0.1, 0.0, -0.2, 0.001), (0.0, 0.01, 0.0, -0.002), (-0.4, -0.01, 0.8, 0.003)]
    records.clocked(tmp_path / "r.txt", cycles)
    readings = held.read_held(tmp_path / "r.txt")
    assert len(readings) == 3
    for reading, (input_diff, input_common, output_diff, output_common) in zip(readings, cycles):
        assert reading.input_diff == pytest.approx(input_diff, abs=1e-9)
        assert reading.input_common == pytest.approx(input_common, abs=1e-9)
        assert reading.output_diff == pytest.approx(output_diff, abs=1e-9)
        assert reading.output_common == pytest.approx(output_common, abs=1e-9)


def test_the_window_mean_of_a_ramp_is_its_middle():
    time = np.linspace(0, 10e-9, 11)
    assert held.mean_over(time, time * 1e9, 2.5e-9, 6.5e-9) == pytest.approx(4.5)


def test_the_reading_comes_from_the_end_of_the_hold_phase(tmp_path):
    path = tmp_path / "r.txt"
    time = records.clocked(path, [(0.1, 0.0, -0.2, 0.0), (0.0, 0.0, 0.0, 0.0)])
    # the held output moves early in the hold phase, which the reading must not see
    text = path.read_text().splitlines()
    lines = [text[0]]
    for line, moment in zip(text[1:], time):
        words = line.split()
        phase = moment % records.PERIOD
        if moment > records.PERIOD and phase < 20e-9:
            words[1] = f"{float(words[1]) + 0.5:.10e}"
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")
    assert held.read_held(path)[0].output_diff == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("v(sample)", "v(phase)"), r"no column v\(sample\)"),
    (lambda text: text.replace("e-", "x-", 1).replace("0.0000000000e+00", "zero", 1), "not a number"),
    (lambda text: "\n".join(text.splitlines()[:50]), "fewer than"),
    (lambda text: "\n".join(text.splitlines()[1:]), "no time column"),
    (lambda text: "", "empty"),
])
def test_a_garbled_record_fails(tmp_path, damage, message):
    path = tmp_path / "r.txt"
    records.clocked(path, [(0.1, 0.0, -0.2, 0.0), (0.0, 0.0, 0.0, 0.0)])
    path.write_text(damage(path.read_text()))
    with pytest.raises(held.RecordError, match=message):
        held.read_held(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(held.RecordError, match="no such record"):
        held.read_held(tmp_path / "none.txt")


def test_too_few_held_samples_fail(tmp_path):
    records.clocked(tmp_path / "r.txt", [(0.1, 0.0, -0.2, 0.0)] * 3)
    with pytest.raises(held.RecordError, match="3 held samples, 4 expected"):
        held.read_held(tmp_path / "r.txt", 4)


def test_a_clock_glitch_fails(tmp_path):
    time = np.arange(0, 300e-9, 0.5e-9)
    clock = np.where((time > 100e-9) & (time < 105e-9), 1.0, 0.0)
    with pytest.raises(held.RecordError, match="a phase of"):
        held.phases(time, clock, "clock")


# STEP
def step_record(path, output, spacing=0.02e-9, length=270e-9, edge=120e-9):
    time = np.arange(0, length + spacing / 2, spacing)
    drive = np.where(time < 70e-9, 0.0, np.where(time < edge, -0.5, 0.5))
    records.step(path, output(time), drive, time)
    return time


def first_order(tau, edge=120e-9, low=-0.5, high=0.5):
    return lambda time: np.where(time < edge, low, high - (high - low) * np.exp(-np.clip(time - edge, 0, None) / tau))


def test_first_order_settling_is_tau_ln_1000(tmp_path):
    tau = 4e-9
    step_record(tmp_path / "step.txt", first_order(tau))
    found = figures(step.measure(tmp_path))
    assert found["settle_ns"] == pytest.approx(tau * math.log(1000) * 1e9, abs=0.05)
    assert found["step_v"] == pytest.approx(1.0, abs=1e-6)


def test_the_step_is_the_drive_s_last_edge(tmp_path):
    time = step_record(tmp_path / "step.txt", first_order(2e-9))
    _, data = held.read_record(tmp_path / "step.txt", step.COLUMNS)
    edge, before, after = step.last_edge(time, data["v(platep)"] - data["v(platen)"], "step")
    assert edge == pytest.approx(120e-9 + 0.01e-9, abs=0.02e-9)
    assert (before, after) == pytest.approx((-0.5, 0.5))


@pytest.mark.parametrize("bump, late", [(1.02e-3, True), (0.98e-3, False)])
def test_a_late_bump_just_past_the_band_sets_the_time(tmp_path, bump, late):
    # a 1 V step settled by 20 ns, with a slow bump peaking at 60 ns after the edge
    def output(time):
        base = first_order(2e-9)(time)
        return base + bump * np.exp(-((time - 180e-9) / 3e-9) ** 2)
    step_record(tmp_path / "step.txt", output)
    settle = figures(step.measure(tmp_path))["settle_ns"]
    assert (settle > 55) == late
    assert settle < 65


def test_a_ring_that_does_not_decay_reads_the_whole_record(tmp_path):
    ring = lambda time: first_order(2e-9)(time) + 5e-3 * np.sin(2 * np.pi * 225e6 * time) * (time > 120e-9)
    step_record(tmp_path / "step.txt", ring)
    lines = step.measure(tmp_path)
    assert figures(lines)["settle_ns"] == pytest.approx(150, abs=0.1)
    assert any("not within" in line for line in lines)


def test_a_step_too_close_to_the_end_fails(tmp_path):
    step_record(tmp_path / "step.txt", first_order(2e-9), length=160e-9)
    with pytest.raises(held.RecordError, match="after the step"):
        step.measure(tmp_path)


def test_a_drive_that_never_steps_fails(tmp_path):
    time = np.arange(0, 200e-9, 0.1e-9)
    records.step(tmp_path / "step.txt", np.zeros_like(time), np.zeros_like(time), time)
    with pytest.raises(held.RecordError, match="does not step"):
        step.measure(tmp_path)


def test_a_missing_step_record_fails(tmp_path):
    with pytest.raises(held.RecordError, match="no such record"):
        step.measure(tmp_path)


# SWING
def swing_cycles(errors, gain=-2.0, offset=0.003):
    """Held samples of the swing staircase, the error of each output level given (level: error)."""
    cycles = []
    for level, error in [(0.1, 0.0)] + sorted(errors.items(), key=lambda item: abs(item[0])):
        for sign in ((1, -1) if level == 0.1 else (1,)):
            output = sign * level
            cycles.append((output / gain, 0.0, offset + output * (1 - error), 0.0))
    return cycles


def staircase(positive, negative):
    errors = {level: error for level, error in positive.items()}
    errors.update({-level: error for level, error in negative.items()})
    return errors


def swing_of(tmp_path, errors):
    records.clocked(tmp_path / "swing.txt", swing_cycles(errors))
    return figures(swing.measure(tmp_path))


def test_swing_interpolates_the_crossing(tmp_path):
    side = {0.7: 0.0, 0.8: 0.5e-3, 0.9: 1.5e-3, 1.0: 5e-3}
    found = swing_of(tmp_path, staircase(side, side))
    assert found["reach_pos_v"] == pytest.approx(0.85, abs=1e-4)
    assert found["vpp_diff"] == pytest.approx(1.7, abs=2e-4)
    assert found["gain_small"] == pytest.approx(-2.0, abs=1e-6)


@pytest.mark.parametrize("order", ["positive smaller", "negative smaller"])
def test_swing_takes_the_smaller_sign_in_both_orders(tmp_path, order):
    short = {0.7: 0.0, 0.8: 0.5e-3, 0.9: 1.5e-3}
    long = {0.7: 0.0, 0.9: 0.5e-3, 1.0: 1.5e-3}
    errors = staircase(short, long) if order == "positive smaller" else staircase(long, short)
    found = swing_of(tmp_path, errors)
    assert found["vpp_diff"] == pytest.approx(1.7, abs=2e-4)


def test_swing_is_zero_where_the_first_level_misses(tmp_path):
    side = {0.7: 2e-3, 0.8: 3e-3, 0.9: 5e-3}
    assert swing_of(tmp_path, staircase(side, side))["vpp_diff"] == 0


@pytest.mark.parametrize("first, zero", [(1.01e-3, True), (0.99e-3, False)])
def test_swing_first_level_just_past_the_limit(tmp_path, first, zero):
    side = {0.7: first, 0.8: 3e-3, 0.9: 5e-3}
    assert (swing_of(tmp_path, staircase(side, side))["vpp_diff"] == 0) == zero


def test_swing_fails_where_no_level_misses(tmp_path):
    side = {0.7: 0.0, 0.8: 0.2e-3, 0.9: 0.5e-3}
    records.clocked(tmp_path / "swing.txt", swing_cycles(staircase(side, side)))
    with pytest.raises(held.RecordError, match="staircase is too short"):
        swing.measure(tmp_path)


def test_swing_of_a_railed_output_is_zero(tmp_path):
    levels = [0.1, -0.1, 0.7, -0.7, 0.8, -0.8]
    records.clocked(tmp_path / "swing.txt", [(level / -2, 0.0, 0.9, 0.0) for level in levels])
    assert figures(swing.measure(tmp_path))["vpp_diff"] == 0


def test_swing_with_too_few_levels_fails(tmp_path):
    records.clocked(tmp_path / "swing.txt", swing_cycles(staircase({0.7: 0.0}, {0.7: 0.0})))
    with pytest.raises(held.RecordError, match="at least 3 needed"):
        swing.measure(tmp_path)


# FFT
def tone(amplitude=1.0, cycles=7, phase=0.3, spurs=()):
    index = np.arange(fft.SAMPLES)
    values = amplitude * np.sin(2 * np.pi * cycles * index / fft.SAMPLES + phase)
    for number, size in spurs:
        values = values + size * np.cos(2 * np.pi * number * index / fft.SAMPLES + 1.1)
    return values


def test_sfdr_of_a_known_spur():
    decibels, number, spur = fft.sfdr(tone(spurs=[(3, 1e-4)]))
    assert decibels == pytest.approx(80.0, abs=1e-6)
    assert (number, spur) == (7, 3)


def test_sfdr_of_a_spur_at_nyquist():
    values = tone() + 1e-3 * np.cos(np.pi * np.arange(fft.SAMPLES))
    decibels, _, spur = fft.sfdr(values)
    assert decibels == pytest.approx(60.0, abs=1e-6)
    assert spur == 16


@pytest.mark.parametrize("spurs", [[(3, 1e-4), (11, 3e-4)], [(3, 3e-4), (11, 1e-4)]])
def test_sfdr_takes_the_larger_spur_in_both_orders(spurs):
    decibels, _, _ = fft.sfdr(tone(spurs=spurs))
    assert decibels == pytest.approx(-20 * math.log10(3e-4), abs=1e-6)


def test_sfdr_of_a_tone_in_an_even_bin_fails():
    with pytest.raises(held.RecordError, match="not coherent"):
        fft.sfdr(tone(cycles=6, spurs=[(3, 1e-4)]))


@pytest.mark.parametrize("values, message", [
    (tone()[:31], "31 samples"),
    (np.where(np.arange(32) == 5, np.nan, tone()), "not finite"),
])
def test_sfdr_of_a_bad_record_fails(values, message):
    with pytest.raises(held.RecordError, match=message):
        fft.sfdr(values)


def test_fft_reads_the_last_32_held_samples(tmp_path):
    values = tone(0.8, spurs=[(3, 8e-5)])
    cycles = [(0.0, 0.0, 0.123, 0.0)] + [(-value / 2, 0.0, value, 0.0) for value in values]
    records.clocked(tmp_path / "fft.txt", cycles)
    found = figures(fft.measure(tmp_path))
    assert found["sfdr_db"] == pytest.approx(80.0, abs=1e-3)


def test_fft_of_a_short_record_fails(tmp_path):
    records.clocked(tmp_path / "fft.txt", [(0.1, 0.0, -0.2, 0.0)] * 20)
    with pytest.raises(held.RecordError, match="20 held samples, 32 expected"):
        fft.measure(tmp_path)


# HOLD
def hold_readings(values):
    """Readings keyed (shift, level) from a list of nine values in the order low, mid, high by neg, zero, pos."""
    keys = [(shift, level) for shift in (-10, 0, 10) for level in hold.LEVELS]
    return dict(zip(keys, values))


NINE = [1.0, -2.0, 0.5, -1.0, -3.0, -1.5, -3.0, -4.0, -3.5]


def test_hold_takes_the_worst_of_nine():
    found = figures(hold.figures(hold_readings(NINE), 10.0)[0])
    assert found["cm_error_mv"] == pytest.approx(4.0)
    assert found["cm_within"] == 1
    # (high - low)/2 per level: (-3 - 1)/2, (-4 + 2)/2, (-3.5 - 0.5)/2
    assert found["cm_shift_mv"] == pytest.approx((-2.0 - 1.0 - 2.0) / 3, abs=1e-4)


@pytest.mark.parametrize("first, second", [(-12.0, 11.0), (11.0, -12.0)])
def test_hold_worst_is_found_in_both_orders(first, second):
    values = list(NINE)
    values[0], values[8] = first, second
    lines, worst = hold.figures(hold_readings(values), 10.0)
    assert figures(lines)["cm_error_mv"] == pytest.approx(12.0)
    assert worst == ((-10, "neg") if first == -12.0 else (10, "pos"))


@pytest.mark.parametrize("value, within", [(10.001, 0), (9.999, 1), (-10.001, 0)])
def test_hold_just_past_the_limit(value, within):
    values = list(NINE)
    values[4] = value
    assert figures(hold.figures(hold_readings(values), 10.0)[0])["cm_within"] == within


@pytest.mark.parametrize("low, high, side", [(-5.0, -6.0, 10), (-6.0, -5.0, -10)])
def test_hold_worse_side_in_both_orders(low, high, side):
    values = [low, low, low, 0.0, 0.0, 0.0, high, high, high]
    assert hold.worse_side(hold_readings(values)) == side


def test_hold_sides_that_read_the_same_fail():
    with pytest.raises(hold.HoldError, match="neither is worse"):
        hold.worse_side(hold_readings([-5.0] * 3 + [0.0] * 3 + [5.0] * 3))


def hold_record(folder, shift, outputs, vin=0.4):
    inputs = [vin, 0.0, -vin]
    cycles = [(diff, shift * 1e-3, -2 * diff, value * 1e-3) for diff, value in zip(inputs, outputs)]
    records.clocked(folder / hold.RECORD.format(shift=shift), cycles)


DECK = "title\n.param vin=0.4\n.param yield_shift=10\nforeach shift -10 0 10\nend\n"


def test_hold_measures_nine_readings(tmp_path):
    for shift, outputs in zip((-10, 0, 10), ([1.0, -2.0, 0.5], [-1.0, -3.0, -1.5], [-3.0, -4.0, -3.5])):
        hold_record(tmp_path, shift, outputs)
    found = figures(hold.measure(tmp_path, DECK, False, 10.0))
    assert found["cm_error_mv"] == pytest.approx(4.0, abs=1e-6)
    assert found["cm_mid_zero_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert found["worse_side_mv"] == 10
    assert found["yield_side_ok"] == 1


def test_hold_sample_reads_only_its_side(tmp_path):
    hold_record(tmp_path, 10, [-3.0, -11.0, -3.5])
    found = figures(hold.measure(tmp_path, DECK, True, 10.0))
    assert found["cm_error_mv"] == pytest.approx(11.0, abs=1e-6)
    assert found["cm_within"] == 0
    assert "cm_shift_mv" not in found


def test_hold_with_a_reading_missing_fails(tmp_path):
    records.clocked(tmp_path / hold.RECORD.format(shift=10), [(0.4, 0.01, -0.8, 0.0), (0.0, 0.01, 0.0, 0.0)])
    with pytest.raises(hold.HoldError, match="2 held samples, 3 expected"):
        hold.measure(tmp_path, DECK, True, 10.0)


def test_hold_with_a_wrong_level_fails(tmp_path):
    hold_record(tmp_path, 10, [-3.0, -4.0, -3.5], vin=0.3)
    with pytest.raises(hold.HoldError, match="the deck gives"):
        hold.measure(tmp_path, DECK, True, 10.0)


def test_hold_with_a_garbled_record_fails(tmp_path):
    hold_record(tmp_path, 10, [-3.0, -4.0, -3.5])
    path = tmp_path / hold.RECORD.format(shift=10)
    path.write_text(path.read_text().replace("e-", "e--", 3))
    with pytest.raises(held.RecordError, match="not a number"):
        hold.measure(tmp_path, DECK, True, 10.0)


def test_hold_sample_deck_runs_one_side():
    text = (BENCHES / "sky130" / "hold.sp").read_text()
    assert hold.shifts(text) == [-10, 0, 10]
    sample = hold.run_deck_text(text, "H", "N", True)
    assert hold.shifts(sample) == [hold.yield_shift(text)]
    assert sample.splitlines()[1:3] == [".include H", ".include N"]
    assert hold.shifts(hold.run_deck_text(text, "H", "N", False)) == [-10, 0, 10]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_hold_decks_name_their_levels(kit):
    text = (BENCHES / kit / "hold.sp").read_text()
    assert hold.deck_vin(text) > 0
    assert hold.yield_shift(text) in hold.shifts(text)


def test_a_deck_without_its_loop_fails():
    with pytest.raises(hold.HoldError, match="0 'foreach shift' lines"):
        hold.shifts("title\n.param vin=0.4\n")


def test_hold_of_an_unknown_kit_fails(capsys):
    assert hold.main(["nokit"]) == 2
    assert "unknown kit" in capsys.readouterr().err


# LEVELS AGAINST THE SPECIFICATION
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_held_extremes_are_the_swing_row(kit):
    from sagprim import spec
    swing_row = spec.bound(kit, "swing", "min")
    # the stage doubles, so each sign of the held output is swing/2 for an input of swing/4
    assert hold.deck_vin((BENCHES / kit / "hold.sp").read_text()) == pytest.approx(swing_row / 4)
    text = (BENCHES / kit / "fft.sp").read_text()
    assert f"vpeak={swing_row / 2:g}" in text


def test_a_changed_swing_row_is_seen(tmp_path, monkeypatch):
    from sagprim import spec
    copy = tmp_path / "scamp_sky130.limits.toml"
    copy.write_text((spec.LIMITS / "scamp_sky130.limits.toml").read_text().replace("min = 1.6", "min = 1.7"))
    monkeypatch.setattr(spec, "LIMITS", tmp_path)
    assert spec.bound("sky130", "swing", "min") == 1.7
    with pytest.raises(spec.SpecError, match="no limits file"):
        spec.bound("sg13g2", "swing", "min")
    with pytest.raises(spec.SpecError, match="no max for row swing"):
        spec.bound("sky130", "swing", "max")


def test_hold_outside_signoff_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert hold.main(["sky130"]) == 2
    assert "not set, as signoff sets them" in capsys.readouterr().err
