import dataclasses
import importlib.resources
import tomllib
from pathlib import Path

from .kits import canonical


def limits_folder():
    # installed: package data; in the repository: signoff/, where the locked copies sit
    installed = Path(str(importlib.resources.files("sagprim"))) / "limits"
    if installed.is_dir():
        return installed
    return Path(__file__).resolve().parent.parent / "signoff"


LIMITS = limits_folder()


class SpecError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read(kit, block="scamp"):
    path = LIMITS / f"{block}_{canonical(kit)}.limits.toml"
    if not path.is_file():
        raise SpecError(f"no limits file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def rows(kit, block="scamp"):
    """The specification's rows of one block and kit, by name, from its locked limits file."""
    return {row["name"]: row for row in read(kit, block).get("spec", [])}


def bound(kit, name, side, block="scamp"):
    """The min or max of one row."""
    found = rows(kit, block)
    if name not in found or side not in found[name]:
        raise SpecError(f"{block} on {kit}: the specification has no {side} for row {name}")
    return float(found[name][side])


# CORNERS
def corners(kit, block="scamp"):
    """The locked corners, in the limits file's order."""
    found = []
    for entry in read(kit, block).get("corner", []):
        values = [entry.get(key) for key in ("name", "process", "vdd", "temp")]
        if not all(isinstance(value, str) for value in values[:2]) or \
                not all(isinstance(value, (int, float)) for value in values[2:]):
            raise SpecError(f"{block} on {kit}: corner {entry.get('name', '?')} lacks a process, vdd or temp")
        found.append(Corner(*values))
    if not found:
        raise SpecError(f"{block} on {kit}: the limits file has no corner")
    return found


def crossings(kit, block="scamp"):
    """Each skewed process at the other temperature extreme and the lowest locked supply."""
    locked = corners(kit, block)
    coldest, hottest = min(c.temp for c in locked), max(c.temp for c in locked)
    lowest = min(c.vdd for c in locked)
    typical = locked[0].process
    found = []
    for corner in locked:
        if corner.process == typical or corner.temp not in (coldest, hottest):
            continue
        temp, side = (hottest, "hot") if corner.temp == coldest else (coldest, "cold")
        found.append(Corner(f"{corner.process}_{side}", corner.process, lowest, temp))
    if not found:
        raise SpecError(f"{block} on {kit}: no skewed corner at a temperature extreme to cross")
    return found
