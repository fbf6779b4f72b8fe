import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cases import ratio_cases
from sagprim import cells, devices, kits
from sagprim.checks import capratio

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]


def run(tmp_path, kit, case, capsys):
    cell, path = ratio_cases.write_case(tmp_path, kit, case)
    code = capratio.main(["--kit", kit, "--cell", cell, str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("case", ["clean", "pga_clean", "wiring_inside"])
def test_passes(kit, case, tmp_path, capsys):
    code, out, _ = run(tmp_path, kit, case, capsys)
    assert code == 0 and "FAIL" not in out


@pytest.mark.parametrize("kit", KITS)
def test_just_past_the_tolerance(kit, tmp_path, capsys):
    code, out, _ = run(tmp_path, kit, "wiring_past", capsys)
    assert code == 1
    assert "C1 (ZN/OUTP): " in out and "+1.05 % (over 1 %): FAIL" in out
    assert "-1.05 % (over 1 %): FAIL" in out


@pytest.mark.parametrize("kit", KITS)
def test_just_inside_the_tolerance(kit, tmp_path, capsys):
    _, out, _ = run(tmp_path, kit, "wiring_inside", capsys)
    assert "+0.95 % (within 1 %): pass" in out


@pytest.mark.parametrize("kit", KITS)
def test_swapped_plate_is_named(kit, tmp_path, capsys):
    code, out, _ = run(tmp_path, kit, "swapped_plate", capsys)
    assert code == 1
    assert "X0: top plate on OUTP and bottom plate on ZN, the reverse of C1 (ZN/OUTP): FAIL" in out


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("case, devices, sign", [("unit_missing", 7, "-"), ("unit_extra", 9, "+")])
def test_one_unit_more_or_less_on_the_largest_terminal(kit, case, devices, sign, tmp_path, capsys):
    code, out, _ = run(tmp_path, kit, case, capsys)
    assert code == 1
    failed = [line for line in out.splitlines() if line.endswith("FAIL")]
    assert len(failed) == 1
    assert failed[0].startswith(f"capratio caparray_pga CI4P (SUMP/I4P): 8 units, {devices} devices")
    assert f" {sign}1" in failed[0]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("case, message", [
    ("garbled_value", "'ten' is not a number"),
    ("short_capacitor", "is no capacitor between two nets"),
    ("short_device", "is neither a capacitor nor a subcircuit device"),
    ("wire_resistor", "is a wire resistor"),
    ("no_mim", "no .* device in caparray_c1"),
    ("no_subckt", "no .subckt caparray_c1"),
    ("empty", "is empty"),
])
def test_cannot_run(kit, case, message, tmp_path, capsys):
    code, out, err = run(tmp_path, kit, case, capsys)
    assert code == 2 and out == ""
    assert re.search(message, err)


def test_missing_netlist(tmp_path, capsys):
    assert capratio.main(["--kit", "sky130", "--cell", "caparray_c1", str(tmp_path / "missing.spice")]) == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_unknown_kit(tmp_path, capsys):
    _, path = ratio_cases.write_case(tmp_path, "sky130", "clean")
    assert capratio.main(["--kit", "nokit", "--cell", "caparray_c1", str(path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_unknown_cell(tmp_path, capsys):
    _, path = ratio_cases.write_case(tmp_path, "sky130", "clean")
    assert capratio.main(["--kit", "sky130", "--cell", "diffpair", str(path)]) == 2
    assert "no capacitor array named diffpair" in capsys.readouterr().err


# BUILT ARRAY AGAINST A HAND FIGURE
@pytest.mark.parametrize("kit_name", KITS)
def test_built_pga_against_the_hand_figure(kit_name, tmp_path):
    kit = kits.load(kit_name)
    array = cells.caparray_pga(kit)
    gds = devices.generate(kit, array.device_list(), tmp_path / "devices")
    layout = db.Layout()
    layout.dbu = 0.001
    top = array.build(layout, gds)
    layout.write(str(tmp_path / "caparray_pga.gds"))
    (tmp_path / "caparray_pga.spice").write_text(array.netlist())
    config = tmp_path / "capratio.toml"
    config.write_text(f'include = "signoff/scamp_{kit.name}.limits.toml"\nname = "capratio_{kit.name}"\n\n'
                      f'[[cell]]\nname = "{top.name}"\nlayout = "{tmp_path / "caparray_pga.gds"}"\n'
                      f'schematic = "{tmp_path / "caparray_pga.spice"}"\nports = "{" ".join(array.ports())}"\n'
                      'parasitics = "c"\n')
    done = subprocess.run(["signoff", "extract", str(config), "caparray_pga", "--out", str(tmp_path / "out"),
                           "--to", str(tmp_path / "extracted"), "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    extracted = tmp_path / "extracted" / "caparray_pga.spice"
    found, astray = capratio.ratios(array, *capratio.read_extracted(kit, extracted, "caparray_pga", array.ports()))
    assert not astray

    # hand figure: each unit's area and perimeter terms, times the unit count
    physics, side = kit.physics, array.unit
    unit = physics.mim * (side + physics.mim_grow) ** 2 + physics.mim_edge * 4 * side
    for item in found:
        assert item.device_farads == pytest.approx(item.terminal.units * unit, rel=0.01)
        assert item.ratio == pytest.approx(item.terminal.units, rel=0.01)
