import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "benches" / "switch_ron.py"


def load():
    spec = importlib.util.spec_from_file_location("switch_ron", DRIVER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


driver = load()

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
    parsed = driver.parse("sky130", 27, 0, GOOD_LOG)
    assert parsed["status"] == "ok"
    assert parsed["rows"] == [
        dict(node="1.04", resistance=2326.34, nmos=2.96864e-07, pmos=4.00173e-06),
        dict(node="0.90", resistance=1912.85, nmos=4.35482e-06, pmos=8.72986e-07),
    ]


BAD_LOGS = {
    "exit": (1, GOOD_LOG),
    "error line": (0, GOOD_LOG + "Error: no such vector nmos\n"),
    "wrong temperature": (0, GOOD_LOG.replace(TEMPERATURE_LINE, TEMPERATURE_LINE.replace("27.0", "85.0"), 1)),
    "no temperature": (0, GOOD_LOG.replace(TEMPERATURE_LINE, "")),
    "garbled temperature": (0, GOOD_LOG.replace(TEMPERATURE_LINE, "Doing analysis at TEMP = abc", 1)),
    "missing node": (0, GOOD_LOG.replace(SECOND_RESULT, "")),
    "garbled resistance": (0, GOOD_LOG.replace(FIRST_RESULT, "result node 1.04 resistance abc")),
    "no resistance": (0, GOOD_LOG.replace(FIRST_RESULT, "result node 1.04 nmos 2.96864E-07 pmos 4.00173E-06")),
    "nan resistance": (0, GOOD_LOG.replace("resistance 2326.34", "resistance nan")),
    "negative resistance": (0, GOOD_LOG.replace("resistance 2326.34", "resistance -2326.34")),
}


@pytest.mark.parametrize("case", BAD_LOGS)
def test_parse_bad_log_gives_no_figure(case):
    returncode, text = BAD_LOGS[case]
    parsed = driver.parse("sky130", 27, returncode, text)
    assert parsed["status"].startswith(("failed", "unparsed"))
    assert parsed["rows"] == []


# MISSING SETUP
def test_import_and_missing_pdk_root(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    module = load()
    with pytest.raises(module.SetupError, match="PDK_ROOT is not set"):
        module.pdk_root()
    assert module.main(["--runs", str(tmp_path)]) != 0
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_missing_model_files(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    assert driver.main(["--runs", str(tmp_path / "runs")]) != 0
    assert "model file(s) missing" in capsys.readouterr().err


def test_failed_run_fails_main(monkeypatch, tmp_path):
    def failed(kit, name, corner, temperature, supply, root, runs):
        return dict(kit=kit, name=name, corner=corner, temperature=temperature, supply=supply,
                    folder=runs, elapsed=0.0, status="failed, exit 1", rows=[])

    monkeypatch.setattr(driver, "run", failed)
    assert driver.main(["--runs", str(tmp_path)]) == 1


# SECOND SIMULATION
# The AC point sits at half the driver's 10 mV drop, where the small-signal resistance equals the
# driver's secant; at zero drop it reads 4 % higher. A factor of 2, a lost device or a swapped sense
# is far outside 1 %.
AC_DECK = """switch on-resistance by AC, SKY130
.include corner.spice
.temp 27
vsupply vdd 0 1.8
vnode near 0 1.04
vfar far near dc 5m ac 1
vsensenmos nearnmos near 0
vsensepmos nearpmos near 0
{devices}
.control
set num_threads=1
ac lin 1 1k 1k
let resistance = 1 / mag(i(vfar))
echo "result resistance $&resistance"
.endc
.end
"""


def ac_resistance(folder, root):
    bench = (ROOT / "benches" / "sky130" / "switch_ron.sp").read_text().splitlines()
    devices = [line for line in bench if line.startswith(("xnmos", "xpmos"))]
    assert len(devices) == 2
    folder.mkdir()
    (folder / "switch_ron_ac.sp").write_text(AC_DECK.format(devices="\n".join(devices)))
    (folder / "corner.spice").write_text("\n".join(driver.model_lines("sky130", root, "tt")) + "\n")
    (folder / ".spiceinit").write_text("\n".join(driver.spiceinit_lines("sky130", root)) + "\n")

    result = subprocess.run(
        ["ngspice", "-b", "switch_ron_ac.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    assert "Doing analysis at TEMP = 27.000000" in log, log
    results = [line.split() for line in log.splitlines() if line.startswith("result ")]
    assert len(results) == 1 and results[0][1] == "resistance", log
    return float(results[0][2])


def test_sky130_tt_agrees_with_ac(tmp_path):
    root = driver.pdk_root()
    driver.check_setup(root)

    name, corner, temperature, supply = driver.POINTS["sky130"][0]
    assert (name, corner, temperature, supply) == ("tt", "tt", 27, 1.8)
    entry = driver.run("sky130", name, corner, temperature, supply, root, tmp_path / "runs")
    assert entry["status"] == "ok", f"{entry['status']} ({entry['folder']})"
    row = entry["rows"][0]
    assert row["node"] == "1.04"

    expected = ac_resistance(tmp_path / "ac", root)
    assert row["resistance"] == pytest.approx(expected, rel=0.01)
