import tomllib
from pathlib import Path

from .kits import canonical

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


class SpecError(Exception):
    pass


def rows(kit, block="scamp"):
    """The specification's rows of one block and kit, by name, from its locked limits file."""
    path = SIGNOFF / f"{block}_{canonical(kit)}.limits.toml"
    if not path.is_file():
        raise SpecError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None
    return {row["name"]: row for row in data.get("spec", [])}


def bound(kit, name, side, block="scamp"):
    """The min or max of one row."""
    found = rows(kit, block)
    if name not in found or side not in found[name]:
        raise SpecError(f"{block} on {kit}: the specification has no {side} for row {name}")
    return float(found[name][side])
