import math
import sys
from dataclasses import dataclass

from . import report
from .gds import CheckError
from .layout import assign, extract, primitive

# Matched devices drawn in a common-centroid pattern share their centroid exactly,
# so the bound only admits rounding to the 5 nm drawing grid.
BOUND = 0.01            # um


@dataclass
class Centroid:
    x: float
    y: float
    fingers: int
    area: float         # gate area, um2


def um(value):
    return f"{round(value, 3) + 0.0:.3f}"


def centroid(fingers):
    """Gate-area weighted centre of a device's fingers."""
    area = sum(f.w * f.l for f in fingers)
    x = sum(f.x * f.w * f.l for f in fingers) / area
    y = sum(f.y * f.w * f.l for f in fingers) / area
    return Centroid(x, y, len(fingers), area)


def compare(kit_name, cell, owned, pairs, bound=BOUND):
    """One result a pair, then the worst pair."""
    results = []
    worst = None
    for first, second in pairs:
        for name in (first, second):
            if not owned.get(name):
                raise CheckError(f"{cell}: no finger of {name} was found")
        a, b = centroid(owned[first]), centroid(owned[second])
        item = f"{first}/{second}"
        if a.fingers != b.fingers or not math.isclose(a.area, b.area, rel_tol=1e-3):
            results.append(report.Result("centroid", cell, item, f"{first} has {a.fingers} fingers of "
                                         f"{a.area:.3f} um2 in all, {second} has {b.fingers} of {b.area:.3f} um2",
                                         False))
            continue
        dx, dy = b.x - a.x, b.y - a.y
        offset = math.hypot(dx, dy)
        passed = offset <= bound
        text = (f"{kit_name}, {a.fingers} fingers each, {first} at ({um(a.x)}, {um(a.y)}), {second} at "
                f"({um(b.x)}, {um(b.y)}), centroids of {first} and {second} differ by {um(offset)} um "
                f"(dx {um(dx)}, dy {um(dy)}), {'within' if passed else 'over'} the {um(bound)} um bound")
        results.append(report.Result("centroid", cell, item, text, passed))
        if worst is None or offset > worst[1]:
            worst = (item, offset)
    if worst is not None:
        results.append(report.Result("centroid", cell, "worst", f"{worst[0]}, {um(worst[1])} um "
                                     f"(bound {um(bound)} um)", worst[1] <= bound))
    return results


def check(kit, gds, devices, pairs, cell=None, bound=BOUND):
    extraction = extract(kit, gds, cell)
    owned = assign(extraction.fingers, devices)
    return compare(kit.name, extraction.cell, owned, pairs, bound)


def measure(kit, gds, cell=None):
    """The check of a built primitive, with the devices it declares matched."""
    extraction = extract(kit, gds, cell)
    devices, pairs = primitive(kit, extraction.cell).matched()
    owned = assign(extraction.fingers, devices)
    return compare(kit.name, extraction.cell, owned, pairs)


if __name__ == "__main__":
    sys.exit(report.main("centroid", measure))
