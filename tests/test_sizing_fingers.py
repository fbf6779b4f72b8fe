import functools
import math

import pytest

from sagprim import kits
from sagprim.blocks.scamp import corners, design as hand
from sagprim.blocks.scamp.design import SATURATION_FINGER, Device, SizingError, check_split, split
from sagprim.blocks.scamp.sizes import read_sizes
from sagprim.sizing import gmid
from sagprim.sizing.gmid import TableError

KITS = ("sky130", "sg13g2")
# rows in triode: fingers of at most 2 um (sizing:model:wide_finger)
TRIODE = ("S2_", "S3_", "RST_", "RZ_", "T1_", "RSTINV_")


@functools.cache
def design(kit):
    return corners.build(kit)


def every_part(kit):
    return list(design(kit).devices.values()) + list(design(kit).bias.values())


# FINGERS OF THE SIZES TABLE
@pytest.mark.parametrize("kit", KITS)
def test_fingers_are_at_most_8_um_and_switches_2_um(kit):
    rows = [row for row in read_sizes(kit).values() if row["fingers"]]
    assert rows
    for row in rows:
        finger = row["w"] / row["fingers"]
        limit = gmid.WIDTH if row["name"].startswith(TRIODE) else SATURATION_FINGER
        assert finger <= limit + 1e-9, (row["name"], finger)


@pytest.mark.parametrize("kit", KITS)
def test_matched_devices_have_even_counts(kit):
    matched = [part for part in every_part(kit) if part.matched]
    assert {"N1", "N4", "P1", "P3", "N6", "P5", "N3", "B_N3", "B_P3", "A3_in", "A3I_in"} <= {p.name for p in matched}
    for part in matched:
        assert part.fingers % 2 == 0, (part.name, part.fingers)


@pytest.mark.parametrize("kit", KITS)
def test_mirrors_share_one_finger_at_whole_ratios(kit):
    parts = {part.name: part for part in every_part(kit)}
    for output, diode in hand.MIRRORS.items():
        assert parts[output].finger_width == pytest.approx(parts[diode].finger_width, abs=1e-9)
        ratio = parts[output].current / parts[diode].current
        assert parts[output].fingers == pytest.approx(ratio * parts[diode].fingers)


@pytest.mark.parametrize("kit", KITS)
def test_split_width_within_1_percent_of_the_hand_width(kit):
    # the hand width at each device's own finger; LVS compares widths within 1 %
    for part in design(kit).devices.values():
        table = hand.device_table(kit, part.polarity, "tt", part.finger_width)
        point = table.at_gm_id(part.length, part.vds, part.vsb, part.gm_id)
        wanted = max(part.current / point["id"], kits.facts(kit).min_width)
        assert part.width == pytest.approx(wanted, rel=0.01), part.name


# SPLIT AND ITS REFUSALS
def test_split_just_past_8_um():
    assert split(16.0) == (2, 8.0)
    assert split(16.02) == (3, 5.34)
    assert split(16.02, matched=True) == (4, 4.0)
    assert split(7.9, matched=True) == (2, 3.95)


def test_split_in_whole_steps_of_a_mirror():
    # N3 at 70 uA over a 10 uA diode: the count a multiple of 14
    assert split(26.0, matched=True, step=7) == (14, 1.86)


def test_zero_width_is_refused():
    with pytest.raises(SizingError, match="width 0"):
        split(0.0, name="N1")


def test_odd_count_on_a_matched_device_is_refused():
    part = Device("N1", "n", 0.5, 40e-6, width=26.0, fingers=13, matched=True)
    with pytest.raises(SizingError, match="N1: 13 fingers"):
        check_split(part)
    check_split(Device("N1", "n", 0.5, 40e-6, width=26.0, fingers=14, matched=True))
    check_split(Device("N8", "n", 0.5, 40e-6, width=26.0, fingers=13))


def test_finger_wider_than_8_um_is_refused():
    with pytest.raises(SizingError, match="8.01 um"):
        check_split(Device("P5", "p", 0.5, 300e-6, width=16.02, fingers=2))


def test_mirror_diode_at_an_odd_count_is_refused():
    sized = design("sky130")
    output = sized.devices["N3"]
    # 70 uA in 14 fingers: a 5 uA diode would take one finger
    with pytest.raises(SizingError, match="whole, even count"):
        hand.replica(sized, "B_N3", "N3", output.current / output.fingers, "test")


# TABLES BETWEEN SWEPT WIDTHS
def test_a_finger_between_two_widths_reads_linearly_between_them():
    narrow = gmid.table("sky130", "nfet_01v8", "tt", 4.0)
    wide = gmid.table("sky130", "nfet_01v8", "tt", 8.0)
    between = gmid.table("sky130", "nfet_01v8", "tt", 7.0)
    args = (0.5, 0.4, 0.0, 0.7)
    low, high, found = narrow.at_vgs(*args)["id"], wide.at_vgs(*args)["id"], between.at_vgs(*args)["id"]
    assert low != pytest.approx(high, rel=0.02)
    assert found == pytest.approx(0.25 * low + 0.75 * high, rel=1e-9)


def test_a_swept_width_reads_its_own_table():
    assert gmid.table("sg13g2", "sg13_lv_pmos", "tt", 8.0).path.name == "sg13_lv_pmos_w8_tt.csv"
    assert gmid.table("sg13g2", "sg13_lv_pmos", "tt").width == gmid.WIDTH


def test_a_narrow_finger_reads_the_narrowest_table():
    assert gmid.table("sky130", "pfet_01v8", "tt", 0.5).width == gmid.WIDTHS[0]


@pytest.mark.parametrize("width", [8.01, 0.0, -1.0])
def test_a_finger_outside_the_sweep_fails(width):
    with pytest.raises(TableError, match="outside the swept widths"):
        gmid.table("sky130", "nfet_01v8", "tt", width)


def test_a_missing_wide_table_fails(tmp_path, monkeypatch):
    folder = tmp_path / "tables"
    (folder / "sky130").mkdir(parents=True)
    for width in gmid.WIDTHS[:-1]:
        name = gmid.table_name("nfet_01v8", width, "tt")
        (folder / "sky130" / name).write_text((gmid.TABLES / "sky130" / name).read_text())
    monkeypatch.setattr(gmid, "TABLES", folder)
    monkeypatch.setattr(gmid, "_CACHE", {})
    assert gmid.table("sky130", "nfet_01v8", "tt", 4.0).rows
    with pytest.raises(TableError, match="no gm/Id table"):
        gmid.table("sky130", "nfet_01v8", "tt", 6.0)


def test_only_the_switch_width_holds_the_triode_sweep():
    with pytest.raises(TableError, match="no triode"):
        gmid.table("sky130", "nfet_01v8", "tt", 8.0).triode("id", 1.0, 0.0)
    assert gmid.table("sky130", "nfet_01v8", "tt").conductance(1.0, 0.0) > 0
    assert not math.isnan(gmid.table("sky130", "nfet_01v8", "tt").conductance(1.0, 0.0))
