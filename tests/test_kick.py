import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cases.printed import figures
from cases.scripts import load

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))




import held  # noqa: E402  the script's own copy, so that its RecordError is this one

kick = load("kick")


# RECORDS
# record, length, end of the plate step, mode the kick excites
KICKS = {
    "diff": ("kick_diff.txt", 600e-9, 20e-9, "differential"),
    "cm": ("kick_cm.txt", 600e-9, 20e-9, "common"),
    "clocked": ("kick_clocked.txt", 1200e-9, 100e-9, "differential"),
}
NAMES = ["time", "v(outp)", "v(outn)", "v(platep)", "v(platen)"]
STEP = 0.1e-9
VCMI = 1.059
VREF = 1.085
SIZE = 10e-3                # of the kick
FREQUENCY = 225e6
DELAY = 10e-9               # from the kick to the early window
WINDOW = 100e-9


def write(path, columns, names=NAMES):
    """A record as ngspice's wrdata writes it with wr_singlescale, wr_vecnames and numdgt=10."""
    with path.open("w") as stream:
        stream.write("".join(f" {name:<16} " for name in names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="% .10e ", delimiter="")


def record(folder, name, envelope=None, other=None, length=None, drive_mode=None, size=SIZE):
    """One kick record: a step of the excited output at the kick, a ring of the given envelope on it.

    other rings the mode that the kick does not excite, at 225 MHz and steady amplitude.
    """
    path, default_length, kick_at, excited = KICKS[name]
    length = length or default_length
    time = np.arange(round(length / STEP) + 1) * STEP
    after = np.clip(time - kick_at, 0, None)
    kicked = (np.arange(len(time)) >= round(kick_at / STEP)).astype(float)
    output = -SIZE * kicked
    if envelope is not None:
        output = output + kicked * envelope(after) * np.sin(2 * np.pi * FREQUENCY * after)
    quiet = np.zeros_like(time) if other is None else other * np.sin(2 * np.pi * FREQUENCY * time)
    drive = size * kicked
    if (drive_mode or excited) == "differential":
        plates = (VCMI + drive / 2, VCMI - drive / 2)
    else:
        plates = (VCMI + drive, VCMI + drive)
    if excited == "differential":
        outputs = (VREF + quiet + output / 2, VREF + quiet - output / 2)
    else:
        outputs = (VREF + output + quiet / 2, VREF + output - quiet / 2)
    write(folder / path, [time, *outputs, *plates])


def damped(amplitude, tau):
    return lambda after: amplitude * np.exp(-after / tau)


def growing(amplitude, tau):
    return lambda after: amplitude * np.exp(after / tau)


def steady(amplitude):
    return lambda after: np.full_like(after, amplitude)


def windows(name, early, late):
    """Peak-to-peak `early` through the early window and `late` through the late one, geometric between."""
    _, length, kick_at, _ = KICKS[name]
    close, opening = DELAY + WINDOW + 5e-9, length - kick_at - WINDOW - 5e-9

    def envelope(after):
        share = np.clip((after - close) / (opening - close), 0, 1)
        return early / 2 * (late / early) ** share
    return envelope


def decaying(folder, skip=()):
    for name in KICKS:
        if name not in skip:
            record(folder, name, damped(5e-3, 30e-9))


def run(folder, capsys):
    status = kick.main(["--folder", str(folder)])
    out, err = capsys.readouterr()
    return status, out, err


def printed(folder, capsys):
    status, out, err = run(folder, capsys)
    assert status == 0, err
    return figures(out.splitlines())


# LIMITS
def rows(kit):
    text = tomllib.loads((ROOT / "signoff" / f"scamp_{kit}.toml").read_text())
    return {row["name"]: row for row in text["spec"] if row["name"] in ("ring_growth", "ring_late")}


LIMITS = rows("sky130")


def failing(found):
    """The kick rows that the printed figures fail, judged as signoff does: figure <= max passes."""
    failed = set()
    for name, row in LIMITS.items():
        bench, _, figure = row["figure"].partition(".")
        assert bench == "kick"
        if not found[figure] <= row["max"]:
            failed.add(name)
    return failed


GROWTH = LIMITS["ring_growth"]["max"]
LATE = LIMITS["ring_late"]["max"] * 1e-3       # volts


def test_both_kits_hold_the_same_kick_rows():
    assert set(LIMITS) == {"ring_growth", "ring_late"}
    assert rows("sg13g2") == LIMITS
    assert LIMITS["ring_late"]["unit"] == "mV"


# PASS AND FAIL
def test_a_decaying_ring_passes(tmp_path, capsys):
    decaying(tmp_path)
    found = printed(tmp_path, capsys)
    assert failing(found) == set()
    for name in KICKS:
        assert found[f"{name}_early_mv"] > 5
        assert found[f"{name}_growth"] < 1e-3


def test_the_mode_the_kick_does_not_excite_is_not_read(tmp_path, capsys):
    for name in KICKS:
        record(tmp_path, name, damped(5e-3, 30e-9), other=2e-3)
    assert failing(printed(tmp_path, capsys)) == set()


@pytest.mark.parametrize("name", list(KICKS))
def test_a_growing_ring_fails(tmp_path, capsys, name):
    decaying(tmp_path, skip=[name])
    record(tmp_path, name, growing(0.1e-3, 200e-9))
    found = printed(tmp_path, capsys)
    assert "ring_growth" in failing(found)
    assert found["growth"] > 5


@pytest.mark.parametrize("name", list(KICKS))
def test_a_steady_ring_fails(tmp_path, capsys, name):
    decaying(tmp_path, skip=[name])
    record(tmp_path, name, steady(1e-3))
    found = printed(tmp_path, capsys)
    assert failing(found) == {"ring_growth", "ring_late"}
    assert found["growth"] == pytest.approx(1, abs=0.01)
    assert found["late_mv"] == pytest.approx(2, abs=0.02)


# each case: late/early and late ripple as shares of the two limits, and the rows it fails
EDGES = {
    "growth just over": (1.03, 0.5, {"ring_growth"}),
    "growth just under": (0.97, 0.5, set()),
    "late just over": (0.5, 1.03, {"ring_late"}),
    "late just under": (0.5, 0.97, set()),
}


@pytest.mark.parametrize("name", list(KICKS))
@pytest.mark.parametrize("case", list(EDGES))
def test_a_ring_just_past_each_limit(tmp_path, capsys, name, case):
    growth_share, late_share, failed = EDGES[case]
    late = late_share * LATE
    early = late / (growth_share * GROWTH)
    decaying(tmp_path, skip=[name])
    record(tmp_path, name, windows(name, early, late))
    found = printed(tmp_path, capsys)
    assert found[f"{name}_early_mv"] == pytest.approx(early * 1e3, rel=1e-3)
    assert found["growth"] == pytest.approx(growth_share * GROWTH, rel=1e-3)
    assert found["late_mv"] == pytest.approx(late * 1e3, rel=1e-3)
    assert failing(found) == failed


@pytest.mark.parametrize("first, second", [("diff", "clocked"), ("clocked", "diff"), ("cm", "clocked"),
                                           ("clocked", "cm")])
def test_the_worst_of_unequal_kicks_in_both_orders(tmp_path, capsys, first, second):
    # the larger growth and the larger late ripple come from different kicks
    decaying(tmp_path, skip=[first, second])
    record(tmp_path, first, windows(first, 1e-3, 0.2e-3))
    record(tmp_path, second, windows(second, 0.2e-3, 0.05e-3))
    found = printed(tmp_path, capsys)
    assert found["growth"] == pytest.approx(0.25, rel=1e-3)
    assert found["late_mv"] == pytest.approx(0.2, rel=1e-3)
    assert found[f"{first}_growth"] == pytest.approx(0.2, rel=1e-3)
    assert found[f"{second}_late_mv"] == pytest.approx(0.05, rel=1e-3)


# HAND COMPARISON
def crest_to_trough(amplitude, tau, opening):
    """Peak-to-peak of A exp(-t/tau) sin(2 pi f t) over a window opening at t, when the ring rises there.

    The extrema lie where tan(2 pi f t) = 2 pi f tau, so the window holds the first crest after its
    opening and the trough half a period later, and the ring only shrinks after them.
    """
    omega = 2 * math.pi * FREQUENCY
    lead = math.atan(omega * tau)
    crest = (lead + 2 * math.pi * math.ceil((omega * opening - lead) / (2 * math.pi))) / omega
    trough = crest + math.pi / omega
    value = lambda moment: amplitude * math.exp(-moment / tau) * math.sin(omega * moment)
    return value(crest) - value(trough)


def test_early_and_late_ripple_by_hand(tmp_path, capsys):
    amplitude, tau = 10e-3, 100e-9
    for name in KICKS:
        record(tmp_path, name, damped(amplitude, tau))
    found = printed(tmp_path, capsys)
    for name, (_, length, kick_at, _) in KICKS.items():
        # the script's kick is the middle of the 0.1 ns plate ramp that ends where the ring starts
        early = crest_to_trough(amplitude, tau, DELAY - STEP / 2)
        late = crest_to_trough(amplitude, tau, length - WINDOW - kick_at)
        assert found[f"{name}_early_mv"] == pytest.approx(early * 1e3, rel=0.02)
        assert found[f"{name}_late_mv"] == pytest.approx(late * 1e3, rel=0.02)
        assert found[f"{name}_growth"] == pytest.approx(late / early, rel=0.02)
    assert found["late_mv"] == pytest.approx(max(found[f"{name}_late_mv"] for name in KICKS))
    assert found["growth"] == pytest.approx(max(found[f"{name}_growth"] for name in KICKS))


def test_the_hand_formula_near_its_envelope():
    # A (exp(-10/100) + exp(-12.2/100)) and A (exp(-480/100) + exp(-482.2/100)), times in ns
    early = crest_to_trough(10e-3, 100e-9, DELAY - STEP / 2)
    late = crest_to_trough(10e-3, 100e-9, 480e-9)
    assert early == pytest.approx(17.9e-3, rel=0.01)
    assert late == pytest.approx(0.162e-3, rel=0.01)


# FAILURES
def replace_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def drop_rows(path, start, end):
    """Leave out every row with start < time < end."""
    lines = path.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if not start < float(line.split()[0]) < end]
    path.write_text("\n".join(kept) + "\n")


def missing(folder):
    (folder / "kick_cm.txt").unlink()


def empty(folder):
    (folder / "kick_diff.txt").write_text("")


def garbled(folder):
    replace_line(folder / "kick_clocked.txt", 3000, lambda line: line.replace("e-", "x-", 1))


def no_time(folder):
    replace_line(folder / "kick_diff.txt", 0, lambda line: line.replace("time", "t   "))


def no_column(folder):
    replace_line(folder / "kick_cm.txt", 0, lambda line: line.replace("v(platen)", "v(plate) "))


def short(folder):
    record(folder, "clocked", damped(5e-3, 30e-9), length=250e-9)


def coarse_early(folder):
    drop_rows(folder / "kick_diff.txt", 60.02e-9, 60.18e-9)


def coarse_late(folder):
    drop_rows(folder / "kick_clocked.txt", 1150.02e-9, 1150.18e-9)


def never_steps(folder):
    record(folder, "cm", damped(5e-3, 30e-9), size=0)


def wrong_mode(folder):
    record(folder, "diff", damped(5e-3, 30e-9), drive_mode="common")


def still(folder):
    record(folder, "clocked")


FAILURES = {
    "missing": (missing, r"kick_cm\.txt: no such record"),
    "empty": (empty, r"kick_diff\.txt: empty"),
    "garbled": (garbled, r"kick_clocked\.txt, line 3001: not a number"),
    "no time": (no_time, "names no time column"),
    "no column": (no_column, r"no column v\(platen\)"),
    "short": (short, r"kick_clocked\.txt: the record ends 150\.0 ns after the kick, 210 ns needed"),
    "coarse early": (coarse_early, r"kick_diff\.txt, early window: a time step of 0\.200 ns"),
    "coarse late": (coarse_late, r"kick_clocked\.txt, late window: a time step of 0\.200 ns"),
    "never steps": (never_steps, r"kick_cm\.txt: the drive does not step"),
    "wrong mode": (wrong_mode, r"kick_diff\.txt: the drive does not step"),
    "still": (still, r"kick_clocked\.txt: the output does not move in the early window"),
}


@pytest.mark.parametrize("case", list(FAILURES))
def test_a_bad_record_fails(tmp_path, capsys, case):
    damage, message = FAILURES[case]
    decaying(tmp_path)
    damage(tmp_path)
    with pytest.raises(held.RecordError, match=message):
        kick.measure(tmp_path)
    status, out, err = run(tmp_path, capsys)
    assert status == 2
    assert out == ""
    assert err.startswith("kick: ")
    assert re.search(message, err)


@pytest.mark.parametrize("moved, fails", [("1.0000150000e-07", True), ("1.0000050000e-07", False)])
def test_a_time_step_just_over_0_1_ns(tmp_path, moved, fails):
    decaying(tmp_path)
    path = tmp_path / "kick_diff.txt"
    assert path.read_text().splitlines()[1001].split()[0] == "1.0000000000e-07"
    # the point at 100 ns moves 1.5 ps or 0.5 ps later; a step may run 1 ps over
    replace_line(path, 1001, lambda line: line.replace("1.0000000000e-07", moved, 1))
    if fails:
        with pytest.raises(held.RecordError, match=r"early window: a time step of 0\.101 ns"):
            kick.measure(tmp_path)
    else:
        assert figures(kick.measure(tmp_path))["growth"] < GROWTH


def test_finer_points_at_a_breakpoint_pass(tmp_path, capsys):
    decaying(tmp_path)
    path = tmp_path / "kick_diff.txt"
    lines = path.read_text().splitlines()
    # an extra point 0.03 ns after the one at 100 ns, as ngspice adds at a breakpoint
    words = lines[1001].split()
    words[0] = f"{float(words[0]) + 0.03e-9: .10e}"
    path.write_text("\n".join(lines[:1002] + [" ".join(words)] + lines[1002:]) + "\n")
    assert failing(printed(tmp_path, capsys)) == set()


def test_a_gap_across_the_late_window_s_opening_fails(tmp_path):
    decaying(tmp_path)
    drop_rows(tmp_path / "kick_diff.txt", 497e-9, 503e-9)
    with pytest.raises(held.RecordError, match="time step"):
        kick.measure(tmp_path)


# COMMAND LINE
def test_no_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(BENCHES / "kick.py")], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    assert done.returncode == 2
    assert "no run folder" in done.stderr


def test_an_empty_run_folder_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(BENCHES / "kick.py"), "--folder", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "no such record" in done.stderr


def test_the_run_folder_comes_from_signoff(tmp_path, capsys, monkeypatch):
    decaying(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert kick.main([]) == 0
    assert set(figures(capsys.readouterr().out.splitlines())) >= {"growth", "late_mv"}
