from pathlib import Path

import pytest

from cases.scripts import load
from sagprim import kits, spec
from sagprim.simulation import run_deck

ROOT = Path(__file__).resolve().parents[1]
AC_DECK = ROOT / "tests" / "cases" / "simulation" / "switch_ron_ac.sp"




driver = load("switch_ron")

GOOD_LOG = """
Note: Compatibility modes selected: hs a

Circuit: switch on-resistance, cmos transmission gate, sky130

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
result node 1.04 resistance 2326.34 nmos 2.96864E-07 pmos 4.00173E-06
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
result node 0.90 resistance 1912.85 nmos 4.35482E-06 pmos 8.72986E-07
Note: Simulation executed from .control section
"""

FIRST_RESULT = "result node 1.04 resistance 2326.34 nmos 2.96864E-07 pmos 4.00173E-06"
SECOND_RESULT = "result node 0.90 resistance 1912.85 nmos 4.35482E-06 pmos 8.72986E-07"
TEMPERATURE_LINE = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"


# BUDGET
def test_budget_limit():
    assert driver.BUDGET == pytest.approx(12.5e-9 / 7 / 1e-12)
    assert driver.meets_budget(1.78e3)
    assert not driver.meets_budget(1.79e3)


# PARSE
def test_parse_good_log():
    parsed = driver.parse("sky130", 27, GOOD_LOG)
    assert parsed["status"] == "ok"
    assert parsed["rows"] == [
        dict(node="1.04", resistance=2326.34, nmos=2.96864e-07, pmos=4.00173e-06),
        dict(node="0.90", resistance=1912.85, nmos=4.35482e-06, pmos=8.72986e-07),
    ]


BAD_LOGS = {
    "wrong temperature": GOOD_LOG.replace(TEMPERATURE_LINE, TEMPERATURE_LINE.replace("27.0", "85.0"), 1),
    "no temperature": GOOD_LOG.replace(TEMPERATURE_LINE, ""),
    "garbled temperature": GOOD_LOG.replace(TEMPERATURE_LINE, "Doing analysis at TEMP = abc", 1),
    "missing node": GOOD_LOG.replace(SECOND_RESULT, ""),
    "garbled resistance": GOOD_LOG.replace(FIRST_RESULT, "result node 1.04 resistance abc"),
    "no resistance": GOOD_LOG.replace(FIRST_RESULT, "result node 1.04 nmos 2.96864E-07 pmos 4.00173E-06"),
    "nan resistance": GOOD_LOG.replace("resistance 2326.34", "resistance nan"),
    "negative resistance": GOOD_LOG.replace("resistance 2326.34", "resistance -2326.34"),
}


@pytest.mark.parametrize("case", BAD_LOGS)
def test_parse_bad_log_gives_no_figure(case):
    parsed = driver.parse("sky130", 27, BAD_LOGS[case])
    assert parsed["status"].startswith(("failed", "unparsed"))
    assert parsed["rows"] == []


# MISSING SETUP
def test_import_and_missing_pdk_root(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    module = load("switch_ron")
    assert module.main(["--runs", str(tmp_path)]) != 0
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_missing_model_files(monkeypatch, tmp_path, capsys):
    # every file the kits require, but no models
    for name in kits.KITS:
        facts = kits.facts(name)
        for path in facts.file_names.values():
            (tmp_path / "pdk" / facts.folder / path).mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert driver.main(["--runs", str(tmp_path / "runs")]) != 0
    assert "model file(s) missing" in capsys.readouterr().err


def test_unknown_point_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(driver, "POINTS", ("tt", "nocorner"))
    assert driver.main(["--runs", str(tmp_path)]) != 0
    assert "no corner nocorner" in capsys.readouterr().err


def test_points_come_from_the_limits_files():
    for name in kits.KITS:
        found = driver.points(name)
        assert [point.name for point in found] == list(driver.POINTS)
        known = {corner.name: corner for corner in spec.corners(name) + spec.crossings(name)}
        assert found == [known[point] for point in driver.POINTS]


# FAILED RUNS
def test_failed_run_fails_main(monkeypatch, tmp_path):
    def failed(kit, point, runs):
        return dict(kit=kit.name, name=point.name, corner=point.process, temperature=point.temp,
                    supply=point.vdd, folder=runs, elapsed=0.0, status="failed, exit 1", rows=[])

    monkeypatch.setattr(driver, "run", failed)
    assert driver.main(["--runs", str(tmp_path)]) == 1


def test_ngspice_error_gives_failed_status(monkeypatch, tmp_path):
    kit = kits.load("sky130")
    bench = (ROOT / "benches" / kit.name / "switch_ron.sp").read_text()
    garbled = bench.replace(f" {kit.nmos_model} ", f" {kit.nmos_model}_garbled ")
    assert garbled != bench
    (tmp_path / "benches" / kit.name).mkdir(parents=True)
    (tmp_path / "benches" / kit.name / "switch_ron.sp").write_text(garbled)
    monkeypatch.setattr(driver, "BENCHES", tmp_path / "benches")

    entry = driver.run(kit, driver.points(kit.name)[0], tmp_path / "runs")
    assert entry["status"].startswith("failed, ngspice failed (Error: unknown subckt")
    assert entry["rows"] == []


# SECOND SIMULATION
# The AC point sits at half the driver's 10 mV drop, where the small-signal resistance equals the
# driver's secant; at zero drop it reads 4 % higher. A factor of 2, a lost device or a swapped sense
# is far outside 1 %.
def ac_resistance(folder, kit, point):
    bench = (ROOT / "benches" / kit.name / "switch_ron.sp").read_text().splitlines()
    devices = [line for line in bench if line.startswith(("xnmos", "xpmos"))]
    assert len(devices) == 2
    folder.mkdir()
    deck = AC_DECK.read_text().format(devices="\n".join(devices), supply=point.vdd, temperature=point.temp)
    (folder / AC_DECK.name).write_text(deck)
    (folder / "corner.spice").write_text("\n".join(kit.model_lines(point.process)) + "\n")
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")

    text, values = run_deck(folder, AC_DECK.name, measures=["resistance"])
    assert f"Doing analysis at TEMP = {point.temp:.6f}" in text, text
    return values["resistance"]


def test_sky130_tt_agrees_with_ac(tmp_path):
    kit = kits.load("sky130")
    point = driver.points(kit.name)[0]
    assert point.name == "tt"
    entry = driver.run(kit, point, tmp_path / "runs")
    assert entry["status"] == "ok", f"{entry['status']} ({entry['folder']})"
    row = entry["rows"][0]
    assert row["node"] == "1.04"

    expected = ac_resistance(tmp_path / "ac", kit, point)
    assert row["resistance"] == pytest.approx(expected, rel=0.01)
