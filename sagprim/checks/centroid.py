import math
import sys
from dataclasses import dataclass

from . import mim, report
from .gds import CheckError, read_top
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
    """One result a pair, then the worst pair; a third item in a pair is the first device's finger ratio."""
    results = []
    offsets = []
    for pair in pairs:
        first, second = pair[:2]
        ratio = pair[2] if len(pair) > 2 else 1
        for name in (first, second):
            if not owned.get(name):
                raise CheckError(f"{cell}: no finger of {name} was found")
        a, b = centroid(owned[first]), centroid(owned[second])
        item = f"{first}/{second}"
        if not (math.isclose(a.fingers, ratio * b.fingers, rel_tol=1e-9)
                and math.isclose(a.area, ratio * b.area, rel_tol=1e-3)):
            wanted = "as many" if ratio == 1 else f"{ratio:g} times as many"
            results.append(report.Result("centroid", cell, item, f"{first} has {a.fingers} fingers of "
                                         f"{a.area:.3f} um2 in all, {second} has {b.fingers} of {b.area:.3f} um2, "
                                         f"not {wanted}", False))
            continue
        dx, dy = b.x - a.x, b.y - a.y
        offset = math.hypot(dx, dy)
        passed = offset <= bound
        counts = f"{a.fingers} fingers each" if a.fingers == b.fingers else f"{a.fingers} and {b.fingers} fingers"
        text = (f"{kit_name}, {counts}, {first} at ({um(a.x)}, {um(a.y)}), {second} at "
                f"({um(b.x)}, {um(b.y)}), centroids of {first} and {second} differ by {um(offset)} um "
                f"(dx {um(dx)}, dy {um(dy)}), {'within' if passed else 'over'} the {um(bound)} um bound")
        results.append(report.Result("centroid", cell, item, text, passed))
        offsets.append((item, offset))
    return results + report.worst("centroid", cell, offsets, bound)


def check(kit, gds, devices, pairs, cell=None, bound=BOUND):
    extraction = extract(kit, gds, cell)
    owned = assign(extraction.fingers, devices)
    return compare(kit.name, extraction.cell, owned, pairs, bound)


def measure(kit, gds, cell=None):
    """The check of a built primitive: its matched devices, or its capacitor terminals against the array's centre."""
    layout, top = read_top(gds, cell)
    name = top.name
    drawn = primitive(kit, name)
    if hasattr(drawn, "centroids"):
        return mim.check(kit, gds, BOUND, cell, expected=drawn.centroids())
    extraction = extract(kit, gds, cell)
    devices, pairs = drawn.matched()
    owned = assign(extraction.fingers, devices)
    return compare(kit.name, extraction.cell, owned, pairs)


if __name__ == "__main__":
    sys.exit(report.main("centroid", measure))
