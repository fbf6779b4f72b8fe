import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases.printed import figures
from cases.cmloop import records
from cases.scripts import load
from sagprim import kits, spec
from sagprim.simulation import run_deck

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cmloop.py"
STANDIN = ROOT / "tests" / "cases" / "benches" / "scamp_standin.sp"
PROBE = ROOT / "tests" / "cases" / "cmloop" / "probe.sp"




cmloop = load("cmloop")


def both_loops(folder, first_margin, second_margin):
    records.first_loop(folder, records.damping(first_margin))
    records.second_loop(folder, records.damping(second_margin))
    return cmloop.measure(folder)


# SECOND-ORDER RELATIONS
def test_margin_from_damping_matches_the_loop_equation():
    for zeta in (0.2, 0.42, 0.6, 0.9, 1.0):
        assert cmloop.margin_from_damping(zeta) == pytest.approx(records.margin(zeta), abs=1e-6)
    assert cmloop.margin_from_damping(1.0) == pytest.approx(76.35, abs=0.01)


def test_damping_from_ratio_inverts_the_decay():
    for zeta in (0.1, 0.42, 0.7):
        assert cmloop.damping_from_ratio(records.half_period_ratio(zeta)) == pytest.approx(zeta, rel=1e-9)


# KNOWN DAMPING
def test_known_damping(tmp_path):
    found = figures(both_loops(tmp_path, 60, 55))
    assert found["cm1_pm_deg"] == pytest.approx(60, abs=0.05)
    assert found["cm2_pm_deg"] == pytest.approx(55, abs=0.05)


@pytest.mark.parametrize("true", [44.7, 45.3])
def test_just_past_45_degrees(tmp_path, true):
    found = figures(both_loops(tmp_path, true, true))
    for name in ("cm1_pm_deg", "cm2_pm_deg"):
        assert (found[name] > 45) == (true > 45)
        assert found[name] == pytest.approx(true, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_down_reads_as_step_up(tmp_path, sign):
    records.first_loop(tmp_path, records.damping(50), sign=sign)
    records.second_loop(tmp_path, records.damping(50), step=sign * 10e-3)
    found = figures(cmloop.measure(tmp_path))
    assert found == pytest.approx({"cm1_pm_deg": 50, "cm2_pm_deg": 50}, abs=0.05)


def test_first_loop_reads_the_common_mode(tmp_path):
    def differential(time):
        return 20e-3 * records.ringing(time, 0.1, 35e6)

    records.first_loop(tmp_path, records.damping(52), differential=differential)
    records.second_loop(tmp_path, records.damping(52))
    assert figures(cmloop.measure(tmp_path))["cm1_pm_deg"] == pytest.approx(52, abs=0.05)


# NO RINGING
def test_no_peaks_prints_its_reason_and_no_figure(tmp_path, capsys):
    records.first_loop(tmp_path, 1.5)
    records.second_loop(tmp_path, 1.5)
    assert cmloop.main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "first loop: 0 ringing peak(s) above 0.2% of the excursion, two needed" in out
    assert "second loop: no overshoot above 0.2% of the step" in out
    assert " = " not in out


# FLOOR
# The lobes of a decaying sine shrink by a fixed ratio. With the third lobe's peak at 1.05 or 0.95 times
# the floor, two ringing peaks or one stand above it.
@pytest.mark.parametrize("share, printed", [(1.05, True), (0.95, False)])
def test_floor(tmp_path, share, printed):
    ratio = math.sqrt(cmloop.FLOOR * share)
    zeta = cmloop.damping_from_ratio(ratio)
    records.first_loop(tmp_path, zeta)
    records.second_loop(tmp_path, records.damping(50))
    found = figures(cmloop.measure(tmp_path))
    assert ("cm1_pm_deg" in found) == printed
    if printed:
        assert found["cm1_pm_deg"] == pytest.approx(cmloop.margin_from_damping(zeta), abs=0.05)


def test_overshoot_just_past_floor(tmp_path):
    records.first_loop(tmp_path, records.damping(50))
    above = cmloop.damping_from_ratio(cmloop.FLOOR * 1.05)
    records.second_loop(tmp_path, above)
    assert "cm2_pm_deg" in figures(cmloop.measure(tmp_path))
    records.second_loop(tmp_path, cmloop.damping_from_ratio(cmloop.FLOOR * 0.95))
    assert "cm2_pm_deg" not in figures(cmloop.measure(tmp_path))


# SETTLING
# A jump of twice the share in the middle of the last tenth leaves the share either side of its mean.
@pytest.mark.parametrize("share, settled", [(0.95, True), (1.05, False)])
def test_settled_limit(tmp_path, share, settled):
    time = records.time_axis()
    swing = records.ringing(time, records.damping(50))
    tail_start = time[-1] - cmloop.TAIL * (time[-1] - records.STEP)
    jump = 2 * share * cmloop.SETTLED * np.max(np.abs(swing))
    common = 1.288 + 5e-3 * (swing + np.where(time > (tail_start + time[-1]) / 2, jump, 0))
    current = records.stimulus(time, 0, 0.5e-6)
    records.write(tmp_path / "cmloop_ibias.txt", records.FIRST_NAMES, [time, common, common, current])
    records.second_loop(tmp_path, records.damping(50))
    if settled:
        assert "cm1_pm_deg" in figures(cmloop.measure(tmp_path))
    else:
        with pytest.raises(cmloop.RecordError, match="too short"):
            cmloop.measure(tmp_path)


# SHRINKING PEAKS
# Four periods of ringing whose peaks change by the factor every half period, then a flat tail
@pytest.mark.parametrize("factor, refused", [(0.999, False), (1.001, True)])
def test_peaks_must_shrink(tmp_path, factor, refused):
    time = records.time_axis()
    after = np.clip(time - records.STEP, 0, None)
    half = 0.5 / records.RINGING
    envelope = factor ** (after / half)
    swing = np.where((time >= records.STEP) & (after <= 8 * half), envelope * np.sin(math.pi * after / half), 0)
    current = records.stimulus(time, 0, 0.5e-6)
    common = 1.288 + 5e-3 * swing
    records.write(tmp_path / "cmloop_ibias.txt", records.FIRST_NAMES, [time, common, common, current])
    records.second_loop(tmp_path, records.damping(50))
    if refused:
        with pytest.raises(cmloop.RecordError, match="do not shrink"):
            cmloop.measure(tmp_path)
    else:
        assert figures(cmloop.measure(tmp_path))["cm1_pm_deg"] == pytest.approx(0, abs=0.1)


# LEVEL BEFORE THE STEP
# a wiggle of the share of the settling limit on the output common mode before the VREF step
@pytest.mark.parametrize("share, refused", [(0.95, False), (1.05, True)])
def test_level_before_step(tmp_path, share, refused):
    time = records.time_axis()
    records.first_loop(tmp_path, records.damping(50), time=time)
    wiggle = np.where(time < records.STEP, np.sin(2 * math.pi * time / records.STEP), 0)
    common = 1.0885 + 10e-3 * (records.step_response(time, records.damping(50)) + share * cmloop.SETTLED * wiggle)
    reference = records.stimulus(time, 1.085, 1.095)
    records.write(tmp_path / "cmloop_vref.txt", records.SECOND_NAMES, [time, common, common, reference])
    if refused:
        with pytest.raises(cmloop.RecordError, match="moves before the step"):
            cmloop.measure(tmp_path)
    else:
        assert figures(cmloop.measure(tmp_path))["cm2_pm_deg"] == pytest.approx(50, abs=0.05)


# BROKEN RECORDS
def test_garbled_record_fails(tmp_path, capsys):
    path = records.first_loop(tmp_path, records.damping(50))
    records.second_loop(tmp_path, records.damping(50))
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    assert cmloop.main(["--folder", str(tmp_path)]) == 2
    assert "line 201: not a number" in capsys.readouterr().err


def test_short_record_fails(tmp_path, capsys):
    records.first_loop(tmp_path, records.damping(50), time=records.time_axis(60e-9))
    records.second_loop(tmp_path, records.damping(50))
    assert cmloop.main(["--folder", str(tmp_path)]) == 2
    assert "too short" in capsys.readouterr().err


def test_growing_ringing_fails(tmp_path):
    time = records.time_axis()
    records.first_loop(tmp_path, records.damping(50), time=time)
    after = np.clip(time - records.STEP, 0, None)
    growing = np.where(time >= records.STEP, np.exp(after / 100e-9) * np.sin(2 * math.pi * 20e6 * after), 0)
    common = 1.0885 + 1e-3 * growing
    reference = records.stimulus(time, 1.085, 1.095)
    records.write(tmp_path / "cmloop_vref.txt", records.SECOND_NAMES, [time, common, common, reference])
    with pytest.raises(cmloop.RecordError, match="too short"):
        cmloop.measure(tmp_path)


@pytest.mark.parametrize("count, refused", [(cmloop.MIN_POINTS - 1, True), (cmloop.MIN_POINTS, False)])
def test_point_count_limit(tmp_path, count, refused):
    time = np.linspace(0, 1e-6, count)
    path = records.write(tmp_path / "record.txt", ["time", "v(a)"], [time, np.ones(count)])
    if refused:
        with pytest.raises(cmloop.RecordError, match=f"{count} points, fewer than"):
            cmloop.read_record(path, ["v(a)"])
    else:
        assert len(cmloop.read_record(path, ["v(a)"])[0]) == count


def replace(old, new):
    return lambda path: path.write_text(path.read_text().replace(old, new, 1))


BROKEN = {
    "missing file": (lambda path: path.unlink(), "no such record"),
    "empty file": (lambda path: path.write_text(""), "empty"),
    "no names": (lambda path: path.write_text("\n".join(path.read_text().splitlines()[1:])), "names no time column"),
    "missing column": (replace("v(xdut.x1n)", "v(xdut.x9n)"), "no column v\\(xdut.x1n\\)"),
    "short row": (replace(" 5.0000000000e-07 \n", "\n"), "3 fields for 4"),
    "not finite": (replace("5.0000000000e-07", "nan"), "not finite"),
    "time backwards": (replace(" 1.0000000000e-10", " 5.0000000000e-10"), "time does not rise"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_first_record_fails(tmp_path, case):
    damage, message = BROKEN[case]
    path = records.first_loop(tmp_path, records.damping(50))
    records.second_loop(tmp_path, records.damping(50))
    damage(path)
    with pytest.raises(cmloop.RecordError, match=message):
        cmloop.measure(tmp_path)


def test_stimulus_without_step_fails(tmp_path):
    time = records.time_axis()
    path = records.first_loop(tmp_path, records.damping(50), time=time)
    data = np.loadtxt(path, skiprows=1)
    data[:, 3] = 0
    records.write(path, records.FIRST_NAMES, data.T)
    records.second_loop(tmp_path, records.damping(50))
    with pytest.raises(cmloop.RecordError, match="does not change"):
        cmloop.measure(tmp_path)


def test_step_at_first_point_fails(tmp_path):
    records.first_loop(tmp_path, records.damping(50))
    path = records.second_loop(tmp_path, records.damping(50))
    data = np.loadtxt(path, skiprows=1)
    data[1:, 3] = 1.095
    records.write(path, records.SECOND_NAMES, data.T)
    with pytest.raises(cmloop.RecordError, match="first point"):
        cmloop.measure(tmp_path)


# QUIET
# VREF creeps by the share of the quiet limit at the second point, long before its step
@pytest.mark.parametrize("share, refused", [(0.95, False), (1.05, True)])
def test_quiet_limit(tmp_path, share, refused):
    records.first_loop(tmp_path, records.damping(50))
    path = records.second_loop(tmp_path, records.damping(50))
    data = np.loadtxt(path, skiprows=1)
    data[1:, 3] += share * cmloop.QUIET * 10e-3
    records.write(path, records.SECOND_NAMES, data.T)
    if refused:
        with pytest.raises(cmloop.RecordError, match="first point"):
            cmloop.measure(tmp_path)
    else:
        assert figures(cmloop.measure(tmp_path))["cm2_pm_deg"] == pytest.approx(50, abs=0.05)


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cmloop.main([]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_reads_signoff_dir(monkeypatch, tmp_path):
    both_loops(tmp_path, 50, 50)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout.splitlines()) == pytest.approx({"cm1_pm_deg": 50, "cm2_pm_deg": 50}, abs=0.05)


# BENCH ON THE STAND-IN
# The kit's cmloop deck on the behavioural stand-in, run by ngspice as signoff would run it but without
# models, which the stand-in does not use.
def ngspice(folder, deck, outputs=(), measures=()):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return run_deck(folder, deck, Path(deck).with_suffix(".log").name, outputs, measures)


def run_bench(folder, kit):
    """The kit's cmloop deck at the supply of its first locked corner."""
    supply = spec.corners(kit)[0].vdd
    body = (ROOT / "benches" / kit / "cmloop.sp").read_text().split("\n", 1)[1]
    (folder / "bench.sp").write_text(f"cmloop bench on the stand-in\n.param vdd={supply}\n.include {STANDIN}\n{body}")
    ngspice(folder, "bench.sp", outputs=[cmloop.FIRST_LOOP[0], cmloop.SECOND_LOOP[0]])


@pytest.mark.parametrize("kit", kits.KITS)
def test_deck_records_give_both_figures(tmp_path, kit):
    run_bench(tmp_path, kit)
    assert set(figures(cmloop.measure(tmp_path))) == {"cm1_pm_deg", "cm2_pm_deg"}


# PROBES
# the switch that drives each held node, as the stand-in has it and with the probe between
OPENED = {
    "d": ("BS2 D CS2 I = V(D,CS2)", "BS2 DS CS2 I = V(DS,CS2)"),
    "g9": ("BS3 G9A G9 I = V(G9A,G9)", "BS3 G9A G9S I = V(G9A,G9S)"),
}


def probe_margin(folder, node):
    """Phase margin of one common-mode loop by a Tian probe inside a copy of the stand-in."""
    switch, opened = OPENED[node]
    text = STANDIN.read_text()
    assert switch in text
    held = node.upper()
    probe = f"VT {held} {held}S dc 0 ac {{vinj}}\nIT 0 {held} dc 0 ac {{iinj}}\n.ends scamp"
    (folder / "probed.sp").write_text(text.replace(switch, opened).replace(".ends scamp", probe))
    bench = (ROOT / "benches" / "sky130" / "cmloop.sp").read_text().splitlines()
    (folder / "levels.sp").write_text("".join(line + "\n" for line in bench if line.startswith(".param vcmi")))
    (folder / "probe.sp").write_text(PROBE.read_text().replace("HELD", node))
    _, found = ngspice(folder, "probe.sp", measures=["margin_deg"])
    return found["margin_deg"]


# The second-order map reads the overshoot of the stand-in's second loop, whose excess phase comes from
# two poles (A3 and G9), as a larger margin than the probe at G9 measures.
MISS = "the overshoot through the second-order map reads about 58 deg against 53.6 deg at the G9 probe"


@pytest.mark.parametrize("node, figure", [
    ("d", "cm1_pm_deg"),
    pytest.param("g9", "cm2_pm_deg", marks=pytest.mark.xfail(strict=True, reason=MISS)),
])
def test_bench_against_probe(tmp_path, node, figure):
    run_bench(tmp_path, "sky130")
    read = figures(cmloop.measure(tmp_path))[figure]
    assert read == pytest.approx(probe_margin(tmp_path, node), abs=2)
