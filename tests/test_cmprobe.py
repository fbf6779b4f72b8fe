import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases.scripts import changed as changed_copy
from cases.scripts import load, run_command, true_margin

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cmprobe.py"
CASES = ROOT / "tests" / "cases" / "cmprobe"
IDEAL = CASES / "ideal_loops.spice"




cmprobe = load("cmprobe")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found




# RUNS ON THE IDEAL LOOPS
# Both loops of the case netlist see the switch's 1 kOhm against a 1 kOhm load, so each loop gain at DC
# is half the gain parameter.
LOOPS = {
    "load": 1e3, "switch": 1e3,
    "loop1_gain": 2000, "loop1_first_pole": 1e3, "loop1_second_pole": 710e3,
    "loop2_gain": 200, "loop2_first_pole": 100e3, "loop2_second_pole": 6.8e6,
}


def run(folder, netlist=IDEAL, kit="sky130", environment=None, **parameters):
    """The bench command as signoff starts it, on a header that sets the ideal loops' parameters."""
    return run_command("cmprobe", folder, netlist, kit, LOOPS | parameters, environment)


def changed(folder, old, new):
    return changed_copy(IDEAL, folder, old, new)


@pytest.mark.parametrize("second_poles, above", [((710e3, 6.8e6), True), ((700e3, 6.7e6), False)])
def test_ideal_loops_just_past_45_degrees(tmp_path, second_poles, above):
    first, second = second_poles
    done = run(tmp_path, loop1_second_pole=first, loop2_second_pole=second)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for name, (gain, first_pole, second_pole) in {
        "cm1": (LOOPS["loop1_gain"] / 2, LOOPS["loop1_first_pole"], first),
        "cm2": (LOOPS["loop2_gain"] / 2, LOOPS["loop2_first_pole"], second),
    }.items():
        margin, crossover = true_margin(gain, first_pole, second_pole)
        assert (margin > 45) == above
        assert (found[f"{name}_pm_deg"] > 45) == above
        assert found[f"{name}_pm_deg"] == pytest.approx(margin, abs=0.05)
        assert found[f"{name}_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
        assert found[f"{name}_dc_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


# A gain of 1.01 crosses 1 once, a gain of 0.99 never.
@pytest.mark.parametrize("gain, crosses", [(1.01, True), (0.99, False)])
def test_ideal_loop_near_unit_gain(tmp_path, gain, crosses):
    done = run(tmp_path, loop1_gain=2 * gain)
    if crosses:
        assert done.returncode == 0, done.stderr
        assert "cm1_pm_deg" in figures(done.stdout)
    else:
        assert done.returncode == 2
        assert f"probe at D: |T| stays below 1 from {cmprobe.START:g} Hz to 1e+10 Hz" in done.stderr


def test_a_loop_that_fails_leaves_the_other_printed(tmp_path):
    done = run(tmp_path, loop1_gain=1.0)
    assert done.returncode == 2
    assert set(figures(done.stdout)) == {"cm2_pm_deg", "cm2_crossover_mhz", "cm2_dc_db", "cm2_turns"}
    assert "probe at D" in done.stderr


# SWITCH AND NETLIST
def test_missing_switch_instance_fails(tmp_path):
    done = run(tmp_path, netlist=changed(tmp_path, "XS2 PHI1", "XS20 PHI1"))
    assert done.returncode == 2
    assert "no instance XS2 in .subckt scamp" in done.stderr


def test_switch_on_another_net_fails(tmp_path):
    done = run(tmp_path, netlist=changed(tmp_path, "+ G9 VDD VSS switchpair_s3", "+ G8 VDD VSS switchpair_s3"))
    assert done.returncode == 2
    assert "XS3 holds net G8, not G9" in done.stderr


def test_switch_without_held_port_fails(tmp_path):
    netlist = changed(tmp_path, ".subckt switchpair_s2 CLK SOURCE HELD", ".subckt switchpair_s2 CLK SOURCE KEPT")
    done = run(tmp_path, netlist=netlist)
    assert done.returncode == 2
    assert "no .subckt switchpair_s2 with a port HELD" in done.stderr


def test_missing_top_cell_fails(tmp_path):
    done = run(tmp_path, netlist=changed(tmp_path, "**.subckt scamp", "**.subckt scamp_other"))
    assert done.returncode == 2
    assert "no .subckt scamp in the netlist" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, netlist=tmp_path / "absent.spice")
    assert done.returncode == 2
    assert "no file" in done.stderr and "absent.spice" in done.stderr


def test_garbled_deck_fails(tmp_path):
    netlist = changed(tmp_path, "EGAIN1 GAIN1 VSS D VSS {-loop1_gain}", "EGAIN1 GAIN1 VSS D VSS {-loop1_gain")
    done = run(tmp_path, netlist=netlist)
    assert done.returncode == 2
    assert "ngspice failed" in done.stderr
    assert not (tmp_path / "cm1_voltage.txt").exists()


@pytest.mark.parametrize("name", cmprobe.ENVIRONMENT)
def test_missing_setting_fails(tmp_path, name):
    done = run(tmp_path, environment={name: None})
    assert done.returncode == 2
    assert f"{name} not set" in done.stderr


def test_missing_kit_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "usage: cmprobe.py KIT" in done.stderr


def test_unknown_kit_fails(tmp_path):
    done = run(tmp_path, kit="nokit")
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in done.stderr


# NETLIST COPY
def signoff_style(text):
    """The netlist as signoff hands it over: top cell restored, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(re.sub(r"^\*\*(?=\.(subckt|ends))", "", line))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("style", ["xschem", "signoff"])
def test_copy_changes_only_the_held_terminals(style):
    text = IDEAL.read_text() if style == "xschem" else signoff_style(IDEAL.read_text())
    original = text.splitlines()
    copy = cmprobe.probed_netlist(text).splitlines()
    added = [line for line in copy if line.split()[:1] and line.split()[0] in
             ("VPROBE_D", "IPROBE_D", "VPROBE_G9", "IPROBE_G9")]
    assert added == ["VPROBE_D PROBE_D D dc 0 ac 0", "IPROBE_D 0 D dc 0 ac 0",
                     "VPROBE_G9 PROBE_G9 G9 dc 0 ac 0", "IPROBE_G9 0 G9 dc 0 ac 0"]
    assert copy.index(added[-1]) + 1 == next(index for index, line in enumerate(copy) if line.startswith(".ends"))
    kept = [line for line in copy if line not in added]
    assert len(kept) == len(original)
    differ = {index: (before, after) for index, (before, after) in enumerate(zip(original, kept)) if before != after}
    moved = {before: after for before, after in differ.values()}
    if style == "xschem":
        assert moved.pop("**.subckt scamp VDD VSS INP INN OUTP OUTN VREF IBIAS PHI1 RST") == \
            ".subckt scamp VDD VSS INP INN OUTP OUTN VREF IBIAS PHI1 RST"
        assert moved.pop("**.ends") == ".ends"
        assert moved == {"XS2 PHI1 CS2 D VDD VSS switchpair_s2": "XS2 PHI1 CS2 PROBE_D VDD VSS switchpair_s2",
                         "+ G9 VDD VSS switchpair_s3": "+ PROBE_G9 VDD VSS switchpair_s3"}
    else:
        assert moved == {"XS2 PHI1 CS2 D VDD VSS switchpair_s2": "XS2 PHI1 CS2 PROBE_D VDD VSS switchpair_s2",
                         "XS3 PHI1 G9A G9 VDD VSS switchpair_s3": "XS3 PHI1 G9A PROBE_G9 VDD VSS switchpair_s3"}


def test_copy_refuses_a_probe_net_that_exists():
    text = IDEAL.read_text().replace("RLOADD D VSS {load}", "RLOADD D VSS {load}\nRTAKEN PROBE_D VSS 1k")
    with pytest.raises(cmprobe.ProbeError, match="net PROBE_D is already in .subckt scamp"):
        cmprobe.probed_netlist(text)


def test_copy_refuses_two_switches_of_one_name():
    text = IDEAL.read_text().replace("XS2 PHI1 CS2 D VDD VSS switchpair_s2",
                                     "XS2 PHI1 CS2 D VDD VSS switchpair_s2\nXS2 PHI1 CS2 D VDD VSS switchpair_s2")
    with pytest.raises(cmprobe.ProbeError, match="2 instances named XS2"):
        cmprobe.probed_netlist(text)


# BENCH NETWORK
def elements(text):
    """Element lines of a deck after its title and outside its control section, lower case and single spaced."""
    found, control = [], False
    for line in text.splitlines()[1:]:
        words = line.lower().split()
        if words[:1] == [".control"]:
            control = True
        if words[:1] == [".endc"]:
            control = False
            continue
        if control or not words or words[0][0] in "*.+":
            continue
        found.append(" ".join(words))
    return found


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_deck_has_the_cmloop_network_and_levels(kit):
    bench = (ROOT / "benches" / kit / "cmloop.sp").read_text()
    steps = {"istep", "vstep"}
    expected = ["vref vref 0 {vref}" if line.startswith("vref ") else line
                for line in elements(bench) if line.split()[0] not in steps]
    deck = cmprobe.deck(Path("header.spice"), kit)
    assert elements(deck) == expected
    parameters = [line for line in bench.splitlines() if line.startswith(".param")]
    assert len(parameters) == 1 and parameters[0] in deck.splitlines()


# PROBE ARITHMETIC
# A driver of gain -A behind the switch resistance Rs feeds a load RL, and r = Rs/RL. With the series
# source at 1 from the load side to the driver side, V(load) = -1/(1 + A + r). With 1 injected into the
# joined node, the node sits at 1/(1/RL + (1 + A)/Rs), and the branch current from the driver side to
# the load side is minus the driver's share. The loop gain is A/(1 + r).
@pytest.mark.parametrize("gain", [1000, 3.2 - 5.1j, -0.4 + 2j, 0.5])
@pytest.mark.parametrize("ratio", [1e-3, 1.0, 40.0])
def test_loop_gain_of_a_loaded_driver(gain, ratio):
    load_resistance, switch_resistance = 1e3, 1e3 * ratio
    load_voltage = -1 / (1 + gain + ratio)
    driver_voltage = load_voltage + 1
    node = 1 / (1 / load_resistance + (1 + gain) / switch_resistance)
    branch = -node * (1 + gain) / switch_resistance
    found = cmprobe.loop_gain(np.array([load_voltage]), np.array([driver_voltage]), np.array([branch]))
    assert found[0] == pytest.approx(gain / (1 + ratio), rel=1e-9)


# MARGIN FROM T
def sweep(start=cmprobe.START, stop=cmprobe.STOP, per_decade=cmprobe.POINTS_PER_DECADE):
    decades = round(math.log10(stop / start))
    return start * 10 ** (np.arange(decades * per_decade + 1) / per_decade)


def single_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def single_pole_margin(gain):
    """Phase margin of gain / (1 + jf/pole), in degrees: 180 less the pole's phase at the crossover."""
    return 180 - math.degrees(math.atan(math.sqrt(gain * gain - 1)))


def test_margin_of_one_pole():
    frequency = sweep()
    dc, crossover, margin, turns = cmprobe.margin(frequency, single_pole(frequency, 1000, 1e3), "test")
    assert dc == pytest.approx(60, abs=1e-6)
    assert crossover == pytest.approx(1e3 * math.sqrt(1000 ** 2 - 1), rel=1e-3)
    assert margin == pytest.approx(single_pole_margin(1000), abs=0.01)


def test_stays_above_one_fails():
    frequency = sweep()
    with pytest.raises(cmprobe.ProbeError, match="stays above 1"):
        cmprobe.margin(frequency, single_pole(frequency, 1e6, 1e5), "test")


def test_rising_past_one_fails():
    frequency = sweep()
    with pytest.raises(cmprobe.ProbeError, match=f"below 1 at {cmprobe.START:g} Hz and rises past 1"):
        cmprobe.margin(frequency, 0.5 * (1 + 1j * frequency / 1e3), "test")


# Two zeros and two poles lift a falling |T| again. The lowest |T| before the lift is scaled to 1.01 or
# 0.99, which leaves one crossing or three.
@pytest.mark.parametrize("lowest, crossings", [(1.01, 1), (0.99, 3)])
def test_more_than_one_crossing_fails(lowest, crossings):
    frequency = sweep()
    shape = single_pole(frequency, 1, 1e3) * ((1 + 1j * frequency / 1e6) / (1 + 1j * frequency / 100e6)) ** 2
    before = frequency < 10e6
    gain = shape * lowest / np.min(np.abs(shape[before]))
    if crossings == 1:
        assert cmprobe.margin(frequency, gain, "test")[2] > 0
    else:
        with pytest.raises(cmprobe.ProbeError, match="crosses 1 3 times"):
            cmprobe.margin(frequency, gain, "test")


# A pole below the sweep's first decade changes |T| there by the share of the flat limit.
@pytest.mark.parametrize("share, flat", [(0.95, True), (1.05, False)])
def test_flat_limit(share, flat):
    frequency = sweep()
    target = share * cmprobe.FLAT_DB
    low, high = frequency[0], 1e6
    for _ in range(200):
        pole = math.sqrt(low * high)
        change = 10 * math.log10((1 + (10 * frequency[0] / pole) ** 2) / (1 + (frequency[0] / pole) ** 2))
        low, high = (pole, high) if change > target else (low, pole)
    gain = single_pole(frequency, 1e4, pole)
    if flat:
        assert cmprobe.margin(frequency, gain, "test")[0] == pytest.approx(80, abs=0.01)
    else:
        with pytest.raises(cmprobe.ProbeError, match="the first point is not DC"):
            cmprobe.margin(frequency, gain, "test")


# The phase runs from 0 at the first point to the target a decade below the crossover and stays there.
def with_phase(target):
    frequency = sweep()
    magnitude = np.abs(single_pole(frequency, 1000, 1e3))
    crossover = 1e6
    ramp = np.clip(np.log10(frequency / frequency[0]) / np.log10(crossover / 10 / frequency[0]), 0, 1)
    return frequency, magnitude * np.exp(1j * np.radians(target * ramp))


# a phase above 0 at the crossover is read one turn down, as right-half-plane poles of T leave it
@pytest.mark.parametrize("target, margin, turns", [(-0.5, 179.5, 0), (-359.5, -179.5, 0), (0.5, -179.5, 1),
                                                   (255.0, 75.0, 1), (359.5, 179.5, 1), (-360.5, None, 0),
                                                   (360.5, None, 1)])
def test_phase_limits(target, margin, turns):
    frequency, gain = with_phase(target)
    if margin is not None:
        result = cmprobe.margin(frequency, gain, "test")
        assert result[2] == pytest.approx(margin, abs=1e-6)
        assert result[3] == turns
    else:
        with pytest.raises(cmprobe.ProbeError, match="outside -360 to 360 deg"):
            cmprobe.margin(frequency, gain, "test")


# T negative at DC, with its phase just below and just above 180 at the first point
@pytest.mark.parametrize("tilt", [1e-6, -1e-6])
def test_positive_feedback_at_dc_reads_below_zero(tilt):
    frequency = sweep()
    gain = -single_pole(frequency, 1000, 1e3) * np.exp(1j * tilt)
    assert cmprobe.margin(frequency, gain, "test")[2] == pytest.approx(single_pole_margin(1000) - 180, abs=0.01)


# RECORDS
def write_record(path, names, columns):
    """A record as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + "".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_records(folder, gain=1000.0, pole=1e3, ratio=1.0):
    """Both records of the cm1 probe for the loaded driver above, with gain/(1 + jf/pole) as its A."""
    frequency = sweep()
    driver_gain = single_pole(frequency, gain, pole)
    load_voltage = -1 / (1 + driver_gain + ratio)
    node = 1 / (1e-3 + (1 + driver_gain) / (1e3 * ratio))
    branch = -node * (1 + driver_gain) / (1e3 * ratio)
    voltage = write_record(folder / "cm1_voltage.txt",
                           ["frequency", "load_real", "load_imag", "driver_real", "driver_imag"],
                           [frequency, load_voltage.real, load_voltage.imag, (load_voltage + 1).real,
                            (load_voltage + 1).imag])
    current = write_record(folder / "cm1_current.txt", ["frequency", "branch_real", "branch_imag"],
                           [frequency, branch.real, branch.imag])
    return voltage, current


FIRST = cmprobe.PROBES[:1]


def test_records_give_the_loop(tmp_path):
    loop_records(tmp_path)
    lines, reasons = cmprobe.measure(tmp_path, FIRST)
    assert reasons == []
    found = figures("\n".join(lines))
    assert found["cm1_dc_db"] == pytest.approx(20 * math.log10(500), abs=0.01)
    assert found["cm1_pm_deg"] == pytest.approx(single_pole_margin(500), abs=0.01)


def replace(old, new):
    return lambda path: path.write_text(path.read_text().replace(old, new, 1))


def drop_last_field(path):
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def step_back(path):
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")


BROKEN = {
    "missing file": (lambda path: path.unlink(), "no such record"),
    "empty file": (lambda path: path.write_text(""), "the first line is not"),
    "other names": (replace("driver_real", "drive_real"), "the first line is not"),
    "short row": (drop_last_field, "4 fields for 5 names"),
    "not a number": (replace("e-01", "x-01"), "not a number"),
    "not finite": (replace(" 1.0592537252e-01", " nan"), "not finite"),
    "frequency backwards": (step_back, "does not rise"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_record_fails(tmp_path, case):
    damage, message = BROKEN[case]
    voltage, _ = loop_records(tmp_path)
    damage(voltage)
    lines, reasons = cmprobe.measure(tmp_path, FIRST)
    assert lines == []
    assert len(reasons) == 1 and re.search(message, reasons[0])


def test_runs_of_other_frequencies_fail(tmp_path):
    _, current = loop_records(tmp_path)
    data = np.loadtxt(current, skiprows=1)
    data[-1, 0] *= 1.01
    write_record(current, ["frequency", "branch_real", "branch_imag"], data.T)
    assert "different frequencies" in cmprobe.measure(tmp_path, FIRST)[1][0]


def test_silent_probe_source_fails(tmp_path):
    voltage, _ = loop_records(tmp_path)
    data = np.loadtxt(voltage, skiprows=1)
    data[:, 1:] = 0
    write_record(voltage, ["frequency", "load_real", "load_imag", "driver_real", "driver_imag"], data.T)
    assert "a probe source did not act" in cmprobe.measure(tmp_path, FIRST)[1][0]


# STEP METHOD AGAINST THE PROBES
# The cmloop bench's figures against the probes' on the amplifier's schematic, from the runs recorded
# in tests/cases/cmprobe, at tt and at the corner where the probe gives the least margin.
AGREEMENT = 5.0
CORNERS = ["tt", "ss_hot", "ff_cold", "tt_low"]


def recorded(kit):
    """Figures of each bench and corner as its run wrote them to its log, the failed runs' included."""
    runs, bench = {}, None
    for line in (CASES / f"runs_{kit}.txt").read_text().splitlines():
        header = re.match(r"\$ cat build/signoff/\w+\.sim\.(\w+)/", line)
        if header:
            bench = header.group(1)
            continue
        match = re.fullmatch(r"(\w+): (.*)", line)
        if bench is None or not match:
            continue
        corner, rest = match.groups()
        figure = runs.setdefault((bench, corner), {})
        pair = re.fullmatch(r"(\w+) = ([-+0-9.e]+)", rest)
        if pair:
            figure[pair.group(1)] = float(pair.group(2))
    return runs


# the corner of least probe margin per kit and loop, none where no corner gives a probe figure
LEAST = {("sky130", "cm1"): "ff_cold", ("sky130", "cm2"): "ff_cold",
         ("sg13g2", "cm1"): "ff_cold", ("sg13g2", "cm2"): "ss_hot"}


@pytest.mark.parametrize("kit, loop", LEAST)
def test_records_hold_every_corner_and_the_least_margin(kit, loop):
    runs = recorded(kit)
    assert set(runs) == {(bench, corner) for bench in ("cmloop", "cmprobe") for corner in CORNERS}
    margins = {corner: runs[("cmprobe", corner)][f"{loop}_pm_deg"]
               for corner in CORNERS if f"{loop}_pm_deg" in runs[("cmprobe", corner)]}
    if LEAST[(kit, loop)] is None:
        assert margins == {}
    else:
        assert min(margins, key=margins.get) == LEAST[(kit, loop)]


def miss(reason):
    return pytest.mark.xfail(strict=True, reason=reason)


COMPARISONS = [
    pytest.param("sky130", "cm1", "tt", marks=miss(
        "SKY130 first loop at tt: the step method prints no figure (1 ringing peak above 0.2 %), "
        "the probe at D gives 63.1 deg")),
    pytest.param("sky130", "cm1", "ff_cold", marks=miss(
        "SKY130 first loop at ff_cold: the step method prints no figure (1 ringing peak above 0.2 %), "
        "the probe at D gives 60.0 deg")),
    pytest.param("sky130", "cm2", "tt", marks=miss(
        "SKY130 second loop at tt: the VREF step reads 59.6 deg, the probe at G9 70.1 deg")),
    pytest.param("sky130", "cm2", "ff_cold", marks=miss(
        "SKY130 second loop at ff_cold: the VREF step reads 60.0 deg, the probe at G9 68.0 deg")),
    pytest.param("sg13g2", "cm1", "tt", marks=miss(
        "SG13G2 first loop at tt: the step method prints no figure (no ringing peak above 0.2 %), the probe "
        "at D gives 70.7 deg")),
    pytest.param("sg13g2", "cm1", "ff_cold", marks=miss(
        "SG13G2 first loop at ff_cold: the step method prints no figure (no ringing peak above 0.2 %), the "
        "probe at D gives 69.3 deg")),
    pytest.param("sg13g2", "cm2", "tt", marks=miss(
        "SG13G2 second loop at tt: the VREF step reads 66.1 deg, the probe at G9 81.1 deg")),
    pytest.param("sg13g2", "cm2", "ss_hot", marks=miss(
        "SG13G2 second loop at ss_hot: the VREF step reads 61.7 deg, the probe at G9 74.6 deg")),
]


@pytest.mark.parametrize("kit, loop, corner", COMPARISONS)
def test_step_method_agrees_with_probe(kit, loop, corner):
    runs = recorded(kit)
    name = f"{loop}_pm_deg"
    step, probe = runs[("cmloop", corner)].get(name), runs[("cmprobe", corner)].get(name)
    assert step is not None, f"the cmloop bench prints no {name} at {corner}"
    assert probe is not None, f"the cmprobe bench prints no {name} at {corner}"
    assert abs(step - probe) <= AGREEMENT
