import klayout.db as db
import pytest

from sagprim import devices, draw, kits
from sagprim.devices import Device, GeneratorError
from sagprim.kits import sg13g2, tools

UNIT = Device("t_unit", "nmos", 1.5, 0.35, 3)
LONG = Device("t_long", "nmos", 0.5, 1.2, 1)     # length above width


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def generated(request, tmp_path_factory):
    kit = kits.load(request.param)
    out = tmp_path_factory.mktemp(kit.name)
    paths = devices.generate(kit, [UNIT, LONG], out)
    return kit, paths


def gates(kit, path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    found = (draw.region(cell, kit, "poly") & draw.region(cell, kit, "diff")).merged()
    return [(p.bbox().width() * layout.dbu, p.bbox().height() * layout.dbu) for p in found.each()]


def test_one_run_draws_the_list(generated):
    kit, paths = generated
    assert set(paths) == {"t_unit", "t_long"}
    found = gates(kit, paths["t_unit"], "t_unit")
    assert len(found) == 3
    for length, width in found:
        assert length == pytest.approx(0.35, abs=1e-6)
        assert width == pytest.approx(1.5, abs=1e-6)
    assert gates(kit, paths["t_long"], "t_long") == [pytest.approx((1.2, 0.5), abs=1e-6)]


def test_repeated_names_refused(tmp_path):
    with pytest.raises(ValueError, match="repeat"):
        devices.generate("sky130", [UNIT, UNIT], tmp_path)


@pytest.mark.parametrize("kwargs", [dict(kind="npn"), dict(nf=0), dict(w=0), dict(l=-0.1)])
def test_bad_device(kwargs):
    values = dict(name="x", kind="nmos", w=1.0, l=0.5, nf=1)
    values.update(kwargs)
    with pytest.raises(ValueError):
        Device(**values)


def test_unknown_kit(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        devices.generate("nokit", [UNIT], tmp_path)


@pytest.mark.parametrize("kit, w, l, message", [
    ("sky130", 0.41, 0.5, "0.41 um is below sky130's 0.42"),
    ("sky130", 1.0, 0.14, "length 0.14 um is below"),
    ("sg13g2", 0.14, 0.5, "0.14 um is below sg13g2's 0.15"),
    ("sg13g2", 0.255, 0.5, "multiple of 10 nm"),
])
def test_size_the_kit_cannot_take(tmp_path, kit, w, l, message):
    with pytest.raises(ValueError, match=message):
        devices.generate(kit, [Device("narrow", "nmos", w, l, 1)], tmp_path)


@pytest.mark.parametrize("kit, w", [("sky130", 0.42), ("sg13g2", 0.15), ("sg13g2", 0.26), ("sg13g2", 0.305)])
def test_size_just_inside(kit, w):
    devices.check_size(kits.load(kit), Device("edge", "nmos", w, 0.5, 1))


def test_tool_failure_shows_log(tmp_path):
    with pytest.raises(GeneratorError) as error:
        tools.run_tool(["sh", "-c", "echo drawing; echo broken >&2; exit 3"], tmp_path, "sh")
    assert "exited 3" in str(error.value) and "broken" in str(error.value)


def test_missing_tool(tmp_path):
    with pytest.raises(GeneratorError, match="not on PATH"):
        tools.run_tool(["no-such-generator-tool"], tmp_path, "none")


def copy_without(kit, source, target, name, layer):
    layout = db.Layout()
    layout.read(str(source))
    index = layout.find_layer(*kit.layer(layer))
    layout.clear_layer(index)
    layout.write(str(target))
    return target


@pytest.mark.parametrize("layer", ["poly", "met1"])
def test_damaged_device_refused(generated, tmp_path, layer):
    kit, paths = generated
    path = copy_without(kit, paths["t_unit"], tmp_path / "t_unit.gds", "t_unit", layer)
    log = tmp_path / "tool.log"
    log.write_text("generator output\n")
    with pytest.raises(GeneratorError, match="t_unit"):
        devices.inspect(kit, UNIT, path, log)


def test_contactless_device_refused(generated, tmp_path):
    kit, paths = generated
    layer = kit.contacts[0]
    path = copy_without(kit, paths["t_unit"], tmp_path / "t_unit.gds", "t_unit", layer)
    log = tmp_path / "tool.log"
    log.write_text("generator output\n")
    with pytest.raises(GeneratorError, match=f"no {layer}"):
        devices.inspect(kit, UNIT, path, log)


def test_empty_missing_and_garbled_gds(generated, tmp_path):
    kit, _ = generated
    log = tmp_path / "tool.log"
    log.write_text("generator output\n")
    with pytest.raises(GeneratorError, match="wrote no"):
        devices.inspect(kit, UNIT, tmp_path / "absent.gds", log)

    layout = db.Layout()
    layout.create_cell("t_unit")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(GeneratorError, match="empty"):
        devices.inspect(kit, UNIT, tmp_path / "empty.gds", log)

    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    with pytest.raises(GeneratorError, match="not readable"):
        devices.inspect(kit, UNIT, tmp_path / "garbled.gds", log)


def test_pcell_runs_keep_their_own_temporary_folder(tmp_path, monkeypatch):
    # two KLayout runs sharing /tmp can delete each other's preprocessed PCell modules
    seen = {}

    def record(command, outdir, tool, env=None):
        seen.update(env or {})
        raise GeneratorError("stopped after the command was built")

    monkeypatch.setattr(sg13g2, "run_tool", record)
    with pytest.raises(GeneratorError, match="stopped"):
        devices.generate("sg13g2", [Device("unit", "nmos", 1.0, 0.5)], tmp_path)
    assert seen["TMPDIR"] == str((tmp_path / "tmp").resolve())
    assert (tmp_path / "tmp").is_dir()
