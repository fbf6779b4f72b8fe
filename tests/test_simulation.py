import math
from pathlib import Path

import pytest

from sagprim.simulation import SimulationError, measured, run_deck

CASES = Path(__file__).resolve().parent / "cases" / "simulation"
DELAY = 1e3 * 1e-9 * math.log(2)  # s, half-way delay of the RC decks


def copy(folder, deck, **fields):
    (folder / deck).write_text((CASES / deck).read_text().format(**fields))
    return deck


# GOOD RUN
def test_good_run_returns_its_measure(tmp_path):
    text, values = run_deck(tmp_path, copy(tmp_path, "rc.sp"), outputs=["rc.txt"], measures=["delay"])
    assert values == {"delay": pytest.approx(DELAY, rel=0.01)}
    assert (tmp_path / "ngspice.log").read_text() == text
    assert (tmp_path / "rc.txt").is_file()


def test_last_printed_value_is_taken():
    assert measured("delay = 1\ndelay = 2\n", ["delay"]) == {"delay": 2.0}
    assert measured("delay = 2\ndelay = 1\n", ["delay"]) == {"delay": 1.0}


# FAILED RUNS
def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="exit 3"):
        run_deck(tmp_path, copy(tmp_path, "exit.sp"), measures=["delay"])


def test_error_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="unknown subckt"):
        run_deck(tmp_path, copy(tmp_path, "unknown_subckt.sp"))


def test_failed_measure_fails(tmp_path):
    with pytest.raises(SimulationError, match="measure +delay"):
        run_deck(tmp_path, copy(tmp_path, "failed_meas.sp"), outputs=["rc.txt"])


def test_measure_not_printed_fails(tmp_path):
    with pytest.raises(SimulationError, match="no measure rise"):
        run_deck(tmp_path, copy(tmp_path, "rc.sp"), measures=["delay", "rise"])


@pytest.mark.parametrize("value", ["abc", "nan", "inf"])
def test_measure_not_a_number_fails(tmp_path, value):
    with pytest.raises(SimulationError, match="not a number"):
        run_deck(tmp_path, copy(tmp_path, "printed.sp", value=value), measures=["delay"])


def test_measure_without_value_fails(tmp_path):
    with pytest.raises(SimulationError, match="no measure delay"):
        run_deck(tmp_path, copy(tmp_path, "printed.sp", value=""), measures=["delay"])


# OUTPUT FILES
def test_missing_output_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no never.txt"):
        run_deck(tmp_path, copy(tmp_path, "rc.sp"), outputs=["rc.txt", "never.txt"])


def test_stale_output_is_not_taken(tmp_path):
    (tmp_path / "never.txt").write_text("from an earlier run\n")
    with pytest.raises(SimulationError, match="wrote no never.txt"):
        run_deck(tmp_path, copy(tmp_path, "rc.sp"), outputs=["never.txt"])
    assert not (tmp_path / "never.txt").exists()


# MISSING NGSPICE
def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        run_deck(tmp_path, copy(tmp_path, "rc.sp"), measures=["delay"])
    assert not (tmp_path / "ngspice.log").exists()
