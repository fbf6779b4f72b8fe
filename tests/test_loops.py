import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases.printed import figures
from cases.scripts import changed as changed_copy
from cases.scripts import load, run_command, true_margin
from sagprim.simulation import COMMAND_ENVIRONMENT

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loops.py"
IDEAL = ROOT / "tests" / "cases" / "loops" / "ideal_boosters.spice"




loops = load("loops")

MODES = ("dm", "cm")
PAIRS = ("a1", "a2")


def names(pair, mode=None):
    if mode is None:
        return {f"{pair}_{figure}" for figure in ("pm_deg", "crossover_mhz", "turns")}
    return {f"{pair}_{mode}_{figure}" for figure in ("pm_deg", "crossover_mhz", "dc_db", "turns")}




# RUNS ON THE IDEAL BOOSTERS
# The default second poles put the common mode of each pair just above 45 deg.
LOOPS = {
    "load": 1e3, "output": 1e3,
    "a1_gain": 400, "a1_cross": 0.2, "a1_first_pole": 100e3, "a1_second_pole": 16.9e6,
    "a2_gain": 100, "a2_cross": 0.3, "a2_first_pole": 1e6, "a2_second_pole": 43.5e6,
}


def expected(values, pair):
    """DC gain, margin and crossover of each mode of a pair of the case netlist.

    The booster's output resistance and the load halve the booster gain, and the other side's gate net
    adds cross times its own, which is minus the side's in differential mode.
    """
    gain = values[f"{pair}_gain"] * values["load"] / (values["load"] + values["output"])
    found = {}
    for mode, sign in (("dm", -1), ("cm", 1)):
        mode_gain = gain * (1 + sign * values[f"{pair}_cross"])
        margin, crossover = true_margin(mode_gain, values[f"{pair}_first_pole"], values[f"{pair}_second_pole"])
        found[mode] = (20 * math.log10(mode_gain), margin, crossover)
    return found


def run(folder, netlist=IDEAL, kit="sky130", environment=None, **parameters):
    """The bench command as signoff starts it, on a header that sets the ideal boosters' parameters."""
    return run_command("loops", folder, netlist, kit, LOOPS | parameters, environment)


def check_pair(found, values, pair):
    """Both modes' printed figures against the case's loop gain; returns the true margin of each mode."""
    margins = {}
    for mode, (dc, margin, crossover) in expected(values, pair).items():
        assert found[f"{pair}_{mode}_pm_deg"] == pytest.approx(margin, abs=0.05)
        assert found[f"{pair}_{mode}_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
        assert found[f"{pair}_{mode}_dc_db"] == pytest.approx(dc, abs=0.01)
        assert found[f"{pair}_{mode}_turns"] == 0
        margins[mode] = margin
    return margins


def changed(folder, old, new):
    return changed_copy(IDEAL, folder, old, new)


@pytest.mark.parametrize("second_poles, above", [((16.9e6, 43.5e6), True), ((16.5e6, 42.5e6), False)])
def test_ideal_pairs_just_past_45_degrees(tmp_path, second_poles, above):
    values = LOOPS | {"a1_second_pole": second_poles[0], "a2_second_pole": second_poles[1]}
    done = run(tmp_path, **values)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout.splitlines())
    assert set(found) == set().union(*(names(pair) | names(pair, "dm") | names(pair, "cm") for pair in PAIRS))
    for pair in PAIRS:
        margins = check_pair(found, values, pair)
        assert margins["dm"] > 50
        assert (margins["cm"] > 45) == above
        assert (found[f"{pair}_pm_deg"] > 45) == above
        assert found[f"{pair}_pm_deg"] == pytest.approx(margins["cm"], abs=0.05)


# A positive cross gain lifts the common mode's loop gain and a negative one the differential mode's.
@pytest.mark.parametrize("sign, worse", [(1, "cm"), (-1, "dm")])
def test_worse_mode_gives_the_pair_figures(tmp_path, sign, worse):
    values = LOOPS | {"a1_cross": sign * LOOPS["a1_cross"], "a2_cross": sign * LOOPS["a2_cross"]}
    done = run(tmp_path, **values)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout.splitlines())
    for pair in PAIRS:
        margins = check_pair(found, values, pair)
        assert min(margins, key=margins.get) == worse
        assert found[f"{pair}_pm_deg"] == found[f"{pair}_{worse}_pm_deg"]
        assert found[f"{pair}_pm_deg"] == min(found[f"{pair}_{mode}_pm_deg"] for mode in MODES)
        assert found[f"{pair}_crossover_mhz"] == found[f"{pair}_{worse}_crossover_mhz"]
        assert found[f"{pair}_turns"] == found[f"{pair}_{worse}_turns"]


@pytest.mark.parametrize("second_poles, lesser", [((40e6, 38e6), "a2"), ((15e6, 60e6), "a1")])
def test_unequal_pairs_keep_their_own_figures(tmp_path, second_poles, lesser):
    values = LOOPS | {"a1_second_pole": second_poles[0], "a2_second_pole": second_poles[1]}
    done = run(tmp_path, **values)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout.splitlines())
    worst = {pair: min(check_pair(found, values, pair).values()) for pair in PAIRS}
    assert min(worst, key=worst.get) == lesser
    for pair in PAIRS:
        assert found[f"{pair}_pm_deg"] == pytest.approx(worst[pair], abs=0.05)
    assert abs(worst["a1"] - worst["a2"]) > 5


# With a booster gain of 2 the common mode of A1 crosses 1 at 1.2 and its differential mode stays at 0.8.
def test_a_mode_without_margin_leaves_the_rest_printed(tmp_path):
    done = run(tmp_path, a1_gain=2)
    assert done.returncode == 2
    assert set(figures(done.stdout.splitlines())) == names("a1", "cm") | names("a2") | names("a2", "dm") | \
        names("a2", "cm")
    assert f"loops: a1 dm: |T| stays below 1 from {loops.START:g} Hz to 1e+10 Hz" in done.stderr.splitlines()


def test_garbled_deck_fails(tmp_path):
    done = run(tmp_path, netlist=changed(tmp_path, "{-a1_gain}", "{-a1_gain"))
    assert done.returncode == 2
    assert done.stdout == ""
    assert "ngspice failed" in done.stderr
    assert not (tmp_path / "a1_dm_voltage.txt").exists()


# BOOSTERS AND NETLIST
@pytest.mark.parametrize("old, new, message", [
    ("XA1N YN", "XA1Q YN", "no instance XA1N in .subckt scamp"),
    ("XA2P XP", "XA2Q XP", "no instance XA2P in .subckt scamp"),
    ("XA1N YN VREF GP1", "XA1N YN VREF GP2", "XA1N drives net GP2, not GP1"),
    ("+ GN5 VDD VSS booster_a2", "+ GN4 VDD VSS booster_a2", "XA2P drives net GN4, not GN5"),
    (".subckt booster_a1 SENSE REF OUT", ".subckt booster_a1 SENSE REF DRIVE",
     "no .subckt booster_a1 with a port OUT, so the OUT terminal of XA1N is not known"),
    ("**.subckt scamp", "**.subckt scamp_other", "no .subckt scamp in the netlist"),
])
def test_netlist_error_fails(tmp_path, old, new, message):
    done = run(tmp_path, netlist=changed(tmp_path, old, new))
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.strip() == f"loops: {message}"


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, netlist=tmp_path / "absent.spice")
    assert done.returncode == 2
    assert "no file" in done.stderr and "absent.spice" in done.stderr


@pytest.mark.parametrize("name", COMMAND_ENVIRONMENT)
def test_missing_setting_fails(tmp_path, name):
    done = run(tmp_path, environment={name: None})
    assert done.returncode == 2
    assert f"{name} not set" in done.stderr


def test_missing_kit_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "usage: loops.py KIT" in done.stderr


def test_unknown_kit_fails(tmp_path):
    done = run(tmp_path, kit="nokit")
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in done.stderr


# NETLIST COPY
def test_copy_changes_only_the_driven_terminals():
    original = IDEAL.read_text().splitlines()
    copy = loops.probed_netlist(IDEAL.read_text(), loops.probes(), port=loops.PORT).splitlines()
    added = []
    for net in ("GP1", "GP2", "GN4", "GN5"):
        added += [f"VPROBE_{net} PROBE_{net} {net} dc 0 ac 0", f"IPROBE_{net} 0 {net} dc 0 ac 0"]
    ends = next(index for index, line in enumerate(copy) if line.startswith(".ends"))
    assert copy[ends - len(added):ends] == added
    kept = copy[:ends - len(added)] + copy[ends:]
    assert len(kept) == len(original)
    moved = {before: after for before, after in zip(original, kept) if before != after}
    assert moved == {
        "**.subckt scamp VDD VSS INP INN OUTP OUTN VREF IBIAS PHI1 RST":
            ".subckt scamp VDD VSS INP INN OUTP OUTN VREF IBIAS PHI1 RST",
        "**.ends": ".ends",
        "XA1N YN VREF GP1 VDD VSS booster_a1": "XA1N YN VREF PROBE_GP1 VDD VSS booster_a1",
        "XA1P YP VREF GP2 VDD VSS booster_a1": "XA1P YP VREF PROBE_GP2 VDD VSS booster_a1",
        "XA2N XN VREF GN4 VDD VSS booster_a2": "XA2N XN VREF PROBE_GN4 VDD VSS booster_a2",
        "+ GN5 VDD VSS booster_a2": "+ PROBE_GN5 VDD VSS booster_a2",
    }


# RECORDS
def sweep():
    per_decade = loops.POINTS_PER_DECADE
    decades = round(math.log10(loops.STOP / loops.START))
    return loops.START * 10 ** (np.arange(decades * per_decade + 1) / per_decade)


def two_poles(frequency, gain, first_pole=100e3, second_pole=20e6):
    return gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def write_record(path, names, columns):
    """A record as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + "".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def parts(*vectors):
    return [part for vector in vectors for part in (vector.real, vector.imag)]


# Each side is a driver of gain -A behind 1 kOhm into a 1 kOhm load, so the loop gain is A/2. With the
# series source at 1, V(load) = -1/(2 + A). With 1 injected into the joined node, the node sits at
# 1/(1/RL + (1 + A)/Rs) and the branch current from the driver side to the load side is minus the
# driver's share. The second side is driven at 180 deg in differential mode and reads the opposite.
def pair_records(folder, pair, loop_gains):
    """The four records of a pair whose modes have the given loop gains on the sweep."""
    frequency = sweep()
    for mode, sign in (("dm", -1), ("cm", 1)):
        driver_gain = 2 * loop_gains[mode]
        load = -1 / (2 + driver_gain)
        node = 1 / (1e-3 + (1 + driver_gain) / 1e3)
        branch = -node * (1 + driver_gain) / 1e3
        write_record(folder / f"{pair}_{mode}_voltage.txt",
                     ["frequency", "load1_real", "load1_imag", "driver1_real", "driver1_imag",
                      "load2_real", "load2_imag", "driver2_real", "driver2_imag"],
                     [frequency, *parts(load, load + 1, sign * load, sign * (load + 1))])
        write_record(folder / f"{pair}_{mode}_current.txt",
                     ["frequency", "branch1_real", "branch1_imag", "branch2_real", "branch2_imag"],
                     [frequency, *parts(branch, sign * branch)])


RECORDED = {"a1": {"dm": 200, "cm": 300}, "a2": {"dm": 150, "cm": 100}}


def records(folder, gains=RECORDED):
    frequency = sweep()
    for pair, modes in gains.items():
        pair_records(folder, pair, {mode: two_poles(frequency, gain) for mode, gain in modes.items()})


def test_records_give_both_pairs(tmp_path):
    records(tmp_path)
    lines, reasons = loops.measure(tmp_path)
    assert reasons == []
    found = figures(lines)
    for pair, modes in RECORDED.items():
        for mode, gain in modes.items():
            margin, crossover = true_margin(gain, 100e3, 20e6)
            assert found[f"{pair}_{mode}_pm_deg"] == pytest.approx(margin, abs=0.05)
            assert found[f"{pair}_{mode}_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
            assert found[f"{pair}_{mode}_dc_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
        margin, crossover = true_margin(max(modes.values()), 100e3, 20e6)
        assert found[f"{pair}_pm_deg"] == pytest.approx(margin, abs=0.05)
        assert found[f"{pair}_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
        assert found[f"{pair}_turns"] == 0


def garble(path):
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[2] = words[2].replace("e", "x")
    lines[5] = " " + " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def shift_last_frequency(path):
    data = np.loadtxt(path, skiprows=1)
    data[-1, 0] *= 1.01
    write_record(path, path.read_text().split("\n", 1)[0].split(), data.T)


def zero_loop_gain(folder):
    pair_records(folder, "a1", {"dm": np.zeros(len(sweep())), "cm": two_poles(sweep(), 300)})


BROKEN = {
    "missing record": (lambda folder: (folder / "a1_dm_current.txt").unlink(), "dm",
                       "a1_dm_current.txt: no such record"),
    "garbled number": (lambda folder: garble(folder / "a1_cm_voltage.txt"), "cm",
                       "a1_cm_voltage.txt: a value is not a number"),
    "other frequencies": (lambda folder: shift_last_frequency(folder / "a1_dm_current.txt"), "dm",
                          "a1 dm: the voltage and current runs have different frequencies"),
    "zero loop gain": (zero_loop_gain, "dm", "a1 dm: T is 0 or not finite at a point, so a probe source did not act"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_record_leaves_the_other_pair(tmp_path, case):
    damage, mode, message = BROKEN[case]
    records(tmp_path)
    damage(tmp_path)
    lines, reasons = loops.measure(tmp_path)
    assert reasons == [message]
    other = "cm" if mode == "dm" else "dm"
    assert set(figures(lines)) == names("a1", other) | names("a2") | names("a2", "dm") | names("a2", "cm")


@pytest.mark.parametrize("pair", PAIRS)
def test_unequal_modes_in_both_orders_give_one_worse_figure(tmp_path, pair):
    frequency = sweep()
    worse = {}
    for order, gains in enumerate(({"dm": 200, "cm": 300}, {"dm": 300, "cm": 200})):
        folder = tmp_path / str(order)
        folder.mkdir()
        records(folder)
        pair_records(folder, pair, {mode: two_poles(frequency, gain) for mode, gain in gains.items()})
        lines, reasons = loops.measure(folder)
        assert reasons == []
        found = figures(lines)
        lesser = max(gains, key=gains.get)
        assert found[f"{pair}_pm_deg"] == found[f"{pair}_{lesser}_pm_deg"]
        worse[order] = {name: found[name] for name in names(pair)}
    assert worse[0] == worse[1]
    assert worse[0][f"{pair}_pm_deg"] == pytest.approx(true_margin(300, 100e3, 20e6)[0], abs=0.05)


# The phase of T runs from 0 at the first point to the target a decade below the crossover and stays
# there. At +255 deg the margin is read one turn down as 75 deg, at +200 deg as 20 deg.
def with_phase(frequency, target):
    magnitude = 1000 / np.hypot(1, frequency / 100e3)
    ramp = np.clip(np.log10(frequency / frequency[0]) / np.log10(10e6 / frequency[0]), 0, 1)
    return magnitude * np.exp(1j * np.radians(target * ramp))


@pytest.mark.parametrize("turned, margin, turns", [(255.0, 50.0, 0), (200.0, 20.0, 1)])
@pytest.mark.parametrize("first", MODES)
def test_worse_mode_carries_its_turns(tmp_path, turned, margin, turns, first):
    frequency = sweep()
    second = "cm" if first == "dm" else "dm"
    records(tmp_path)
    pair_records(tmp_path, "a1", {first: with_phase(frequency, -130.0), second: with_phase(frequency, turned)})
    lines, reasons = loops.measure(tmp_path)
    assert reasons == []
    found = figures(lines)
    assert found[f"a1_{first}_turns"] == 0 and found[f"a1_{second}_turns"] == 1
    assert found["a1_pm_deg"] == pytest.approx(margin, abs=1e-6)
    assert found["a1_turns"] == turns


# DECK
ALTER = re.compile(r"alter @(\S+)\[(acmag|acphase)\]=(\S+)")
LET = re.compile(r"let (\w+)_(real|imag) = (real|imag)\((\S+)\)")


def deck_runs(text):
    """Each AC run of a deck: its record, every probe source's magnitude and phase then, and its vectors."""
    state, runs, vectors, sources = {}, [], {}, None
    for line in text.splitlines():
        alter, let = ALTER.fullmatch(line), LET.fullmatch(line)
        if alter:
            source, field, value = alter.groups()
            state.setdefault(source, {"acmag": 0.0, "acphase": 0.0})[field] = float(value)
        elif line.startswith("ac "):
            sources = {source: dict(values) for source, values in state.items()}
            vectors = {}
        elif let:
            column, part, function, vector = let.groups()
            assert part == function
            vectors[column] = vector
        elif line.startswith("wrdata "):
            runs.append((line.split()[1], sources, vectors))
            sources = None
    return runs, state


def test_deck_drives_both_probes_of_a_pair_in_each_run():
    runs, last = deck_runs(loops.deck(Path("header.spice"), "sky130"))
    nets = {"a1": ("gp1", "gp2"), "a2": ("gn4", "gn5")}
    assert [record for record, _, _ in runs] == [f"{pair}_{mode}_{kind}.txt" for pair in PAIRS for mode in MODES
                                                 for kind in ("voltage", "current")]
    for record, sources, vectors in runs:
        pair, mode, kind = record.removesuffix(".txt").split("_")
        letter = {"voltage": "v", "current": "i"}[kind]
        probes = [f"{letter}.xdut.{letter}probe_{net}" for net in nets[pair]]
        driven = {source for source, values in sources.items() if values["acmag"] != 0}
        assert driven == set(probes), record
        assert {source.split(".")[0] for source in driven} == {letter}
        assert all(sources[source]["acmag"] == 1 for source in probes)
        assert sources[probes[0]]["acphase"] == 0
        assert sources[probes[1]]["acphase"] == (180 if mode == "dm" else 0)
        assert all(values["acphase"] == 0 for source, values in sources.items() if source not in probes)
        if kind == "voltage":
            assert vectors == {"load1": f"v(xdut.{nets[pair][0]})", "driver1": f"v(xdut.probe_{nets[pair][0]})",
                               "load2": f"v(xdut.{nets[pair][1]})", "driver2": f"v(xdut.probe_{nets[pair][1]})"}
        else:
            assert vectors == {"branch1": f"v.xdut.vprobe_{nets[pair][0]}#branch",
                               "branch2": f"v.xdut.vprobe_{nets[pair][1]}#branch"}
    assert len(last) == 8
    assert all(values == {"acmag": 0, "acphase": 0} for values in last.values())


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_deck_has_the_cmloop_levels_and_one_thread(kit):
    bench = (ROOT / "benches" / kit / "cmloop.sp").read_text()
    parameters = [line for line in bench.splitlines() if line.startswith(".param")]
    lines = loops.deck(Path("header.spice"), kit).splitlines()
    assert len(parameters) == 1 and parameters[0] in lines
    assert "xdut vdd 0 inp inn outp outn vref ibias phi1 rst scamp" in lines
    assert "set num_threads=1" in lines


def test_deck_of_unknown_kit_fails():
    with pytest.raises(loops.ProbeError, match="no deck .*nokit"):
        loops.deck(Path("header.spice"), "nokit")
