import pathlib
import subprocess

import pytest

from sagprim import kits
from sagprim.blocks.scamp import standin, standin_times
from sagprim.blocks.scamp.sizes import read_sizes
from sagprim.blocks.scamp.standin import StandinError, split_netlist, transistors
from sagprim.blocks.scamp.standin_times import TimingError, figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")


def schematic(kit):
    path = ROOT / "build" / kit / "netlist" / "scamp.spice"
    assert path.is_file(), f"{path} is missing; make netlists first"
    return path.read_text()


# COUNTS
@pytest.mark.parametrize("kit", KITS)
def test_stand_in_counts_every_finger_of_the_sizes_table(kit):
    facts = kits.facts(kit)
    expected = sum(row["fingers"] * row["count"] for row in read_sizes(kit).values() if row["fingers"])
    split = split_netlist(schematic(kit), facts)
    assert transistors(split, facts, "scamp") == expected
    # and the schematic has one instance per device
    devices = sum(row["count"] for row in read_sizes(kit).values() if row["fingers"])
    assert transistors(schematic(kit), facts, "scamp") == devices


@pytest.mark.parametrize("kit", KITS)
def test_committed_make_output_is_the_generator_output(kit):
    path = ROOT / "build" / kit / "netlist" / "scamp_split.spice"
    assert path.is_file(), f"{path} is missing; make standins first"
    assert path.read_text().split("\n", 1)[1] == split_netlist(schematic(kit), kits.facts(kit))


# ONE CARD
SKY = ("**.subckt top A B\n"
       "XM1 A G B B sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=3 ad='int((nf+1)/2) * W/nf * 0.29'\n"
       "+ mult=1 m=1\n"
       "XC1 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\n"
       "**.ends\n")
IHP = ".subckt top A B\nXM1 A G B B sg13_lv_pmos w=24.6u l=0.5u ng=4 m=1\n.ends\n"


def test_sky130_card_splits_with_its_expressions():
    lines = split_netlist(SKY, kits.facts("sky130")).splitlines()
    mos = [line for line in lines if line.startswith("XM1_F")]
    assert len(mos) == 3
    assert all(" W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1" in line for line in mos)
    assert any(line.startswith("XC1 A B") for line in lines)
    assert lines[0].startswith("**.subckt top") and lines[-1] == "**.ends"


def test_sg13g2_card_keeps_its_unit():
    mos = [line for line in split_netlist(IHP, kits.facts("sg13g2")).splitlines() if "_F" in line]
    assert mos == [f"XM1_F{index} A G B B sg13_lv_pmos w=6.15u l=0.5u ng=1 m=1" for index in range(1, 5)]


def test_nested_subcircuits_are_counted():
    text = IHP + ".subckt twice A B\nX1 A B top\nX2 A B top\n.ends\n"
    assert transistors(split_netlist(text, kits.facts("sg13g2")), kits.facts("sg13g2"), "twice") == 8


@pytest.mark.parametrize("text, message", [
    (IHP.replace(" ng=4", ""), "0 ng= parameters"),
    (IHP.replace("w=24.6u", "w=wide"), "'wide' is not a number"),
    (IHP.replace("ng=4", "ng=2.5"), "2.5 fingers"),
    (IHP.replace("ng=4", "ng=0"), "0 fingers"),
    (IHP.replace("w=24.6u", "w='24.6u"), "quote left open"),
])
def test_garbled_card_fails(text, message):
    with pytest.raises(StandinError, match=message):
        split_netlist(text, kits.facts("sg13g2"))


def test_missing_netlist_fails(tmp_path, capsys):
    assert standin.main(["--kit", "sky130", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_missing_top_cell_fails():
    with pytest.raises(StandinError, match="no .subckt scamp"):
        transistors(IHP, kits.facts("sg13g2"), "scamp")


def test_nokit_fails(tmp_path, capsys):
    path = tmp_path / "in.spice"
    path.write_text(IHP)
    assert standin.main(["--kit", "nokit", str(path), str(tmp_path / "out.spice")]) == 1
    assert "nokit" in capsys.readouterr().err


# TIMING OUTPUT
PRINTED = "ac tt: vcmi_v=1.049, gain_db=146.15, ugf_mhz=147.68\nrow dc_gain, met on the schematic: 146 dB\n"


def test_figures_of_one_bench():
    assert figures(PRINTED, "ac") == {"vcmi_v": "1.049", "gain_db": "146.15", "ugf_mhz": "147.68"}


@pytest.mark.parametrize("text, message", [
    ("", "no figures of ac"),
    ("ac ss_hot: gain_db=1\n", "no figures of ac"),
    (PRINTED + PRINTED, "printed twice"),
    (PRINTED.replace("146.15", "ngspice: Error"), "not a number"),
])
def test_garbled_timing_output_fails(text, message):
    with pytest.raises(TimingError, match=message):
        figures(text, "ac")


def test_each_form_runs_alone_on_its_core(tmp_path):
    command = standin_times.command("sg13g2", "stand-in with KLU", "hold+2", 3, tmp_path)
    assert command[:3] == ["taskset", "-c", "3"]
    assert "signoff/standin/scamp_sg13g2_klu.toml" in command and "netlist=scamp_split" in command
    assert command[command.index("-j") + 1] == "1" and command[command.index("--samples") + 1] == "2"
    plain = standin_times.command("sky130", "schematic", "ac", 2, tmp_path)
    assert "signoff/scamp_sky130.toml" in plain and "netlist=scamp" in plain
    assert plain[plain.index("--samples") + 1] == "0"


def test_a_failed_run_is_no_time(tmp_path, monkeypatch):
    def failed(command, **options):
        return subprocess.CompletedProcess(command, 1, PRINTED, "")

    monkeypatch.setattr(standin_times.subprocess, "run", failed)
    with pytest.raises(TimingError, match="exited 1"):
        standin_times.timed("sky130", "schematic", "ac", 2, tmp_path)
