import pathlib
import re

import pytest

from sagprim.blocks.scamp.sizes import read_sizes

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = sorted(path for path in (ROOT / "benches").glob("*/*.sp") if "switch_ron" not in path.name)


def levels(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", line):
                found[name.lower()] = float(value)
    return found


def test_every_deck_was_found():
    assert {path.parent.name for path in DECKS} == {"sky130", "sg13g2"}
    assert len(DECKS) >= 12


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_deck_levels_are_the_sizes_table(deck):
    sizes = read_sizes(deck.parent.name)
    found = levels(deck.read_text())
    for name in ("vcmi", "vref"):
        assert name in found, f"{deck}: no .param {name}"
        assert found[name] == pytest.approx(sizes[name.upper()]["value"], abs=1e-6), f"{deck}: {name}"


def test_a_stale_level_is_found():
    sizes = read_sizes("sky130")
    found = levels(f".param vcmi={sizes['VCMI']['value'] + 0.001:g} vref=1.085")
    assert found["vcmi"] != pytest.approx(sizes["VCMI"]["value"], abs=1e-6)
