import pytest

from sagprim import kits
from sagprim.kits import KitError


@pytest.mark.parametrize("name, expected", [
    ("sky130", "sky130"), ("sky130A", "sky130"), ("SKY130", "sky130"),
    ("sg13g2", "sg13g2"), ("ihp-sg13g2", "sg13g2"), ("ihp_sg13g2", "sg13g2"),
])
def test_spellings(name, expected):
    assert kits.canonical(name) == expected


def test_signoff_spelling_round_trip():
    for name in kits.KITS:
        kit = kits.load(name)
        assert kits.canonical(kit.signoff_name) == name


def test_unknown_kit_names_both():
    with pytest.raises(KitError) as error:
        kits.load("nokit")
    assert "nokit" in str(error.value)
    assert "sky130" in str(error.value) and "sg13g2" in str(error.value)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kits.load("sky130")


def test_pdk_root_not_a_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(KitError, match="absent"):
        kits.load("sg13g2")


@pytest.mark.parametrize("name, missing", [
    ("sky130", "sky130A/libs.tech/magic/sky130A.magicrc"),
    ("sg13g2", "ihp-sg13g2/libs.tech/klayout"),
])
def test_missing_kit_file(monkeypatch, tmp_path, name, missing):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as error:
        kits.load(name)
    assert str(tmp_path / missing) in str(error.value)


def test_one_file_missing(monkeypatch, tmp_path, pdk_root):
    # a copy of the kit's file list with only the xschemrc left out
    kit = kits.load("sky130")
    for key, path in kit.files.items():
        if key == "xschemrc":
            continue
        copy = tmp_path / path.relative_to(pdk_root)
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as error:
        kits.load("sky130")
    message = str(error.value)
    assert "xschemrc" in message and "magicrc" not in message


def test_via_stack_order():
    kit = kits.load("sky130")
    assert [v.below for v in kit.via_between("met1", "met3")] == ["met1", "met2"]
    assert kit.via_between("met2", "met2") == []


# FACTS
@pytest.mark.parametrize("name", kits.KITS)
def test_facts_load_without_pdk_root(monkeypatch, name):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    kit = kits.facts(name)
    assert kit.name == name
    assert set(kit.devices) == {"n", "p"} and set(kit.symbols) == {"n", "p", "cap"}
    assert kit.polarity(kit.devices["p"]) == "p"
    assert kit.min_width >= kit.rule("min_w")
    with pytest.raises(KitError, match="without PDK_ROOT"):
        kit.model_lines("tt")


def test_facts_refuse_nokit():
    with pytest.raises(KitError, match="nokit"):
        kits.facts("nokit")


def test_unknown_device_is_refused():
    with pytest.raises(KitError, match="no device 'sg13_lv_nmos' in kit sky130"):
        kits.facts("sky130").polarity("sg13_lv_nmos")


@pytest.mark.parametrize("name", kits.KITS)
def test_every_kit_answers_every_kit_question(name):
    kit = kits.load(name)
    assert kit.model_lines("tt") and kit.spiceinit_lines()
    line = kit.subckt_line("N1", "D", "G", "S", "B", "n", 4, 0.5, 2)
    assert line.split()[:5] == ["XN1", "D", "G", "S", "B"] and kit.nmos_model in line
    assert kit.probes(kit.devices["n"], "l0").keys() >= {"id", "gm", "gds", "vth", "cgg"}
    size = {"kind": kit.devices["p"], "w": 4.0, "l": 0.5, "fingers": 2}
    assert f"model={kit.devices['p']}" in kit.properties("M1", size)


def test_missing_model_file_is_named(monkeypatch, tmp_path, pdk_root):
    kit = kits.load("sg13g2")
    kit.root = tmp_path
    with pytest.raises(kits.ModelError, match="cornerMOSlv.lib"):
        kit.model_lines("tt")
