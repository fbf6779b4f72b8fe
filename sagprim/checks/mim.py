import math
from dataclasses import dataclass

from . import report
from .gds import CheckError
from .layout import Connectivity


@dataclass
class Unit:
    x: float            # centre, um
    y: float
    area: float         # plate area, um2
    top: str            # nets of the plates, by the cell's labels
    bottom: str


@dataclass
class Centroid:
    x: float
    y: float
    units: int
    area: float         # um2, all units together


@dataclass
class Centroids:
    centre: tuple       # middle of the extent of every unit's centre, dummies included
    terminals: dict     # (top net, bottom net) -> Centroid


def um(value):
    return f"{round(value, 3) + 0.0:.3f}"


def units(kit, gds, cell=None):
    """Every MIM unit of the cell: centre, plate area and the nets of both plates."""
    nets = Connectivity(kit, gds, cell)
    flat, top, l2n = nets.flat, nets.top, nets.l2n
    polygons = nets.layer

    plate, metal, mim = (polygons(kit.rule(role)) for role in ("mim_bottom", "mim_top", "mim_layer"))
    if mim.is_empty():
        raise CheckError(f"{gds}: cell {top.name} holds no MIM ({kit.rule('mim_layer')})")

    # CONNECTIVITY
    # The cut on the MIM joins the top plate to its metal. A cut off the MIM joins the bottom plate to the
    # same metal, and on SKY130 both are via3, so the two are told apart by the MIM.
    on = polygons(kit.rule("mim_contact")) & mim
    off = polygons(kit.rule("mim_via")) - mim
    l2n.register(on, "mim_contact_on")
    l2n.register(off, "mim_via_off")
    for layer in (plate, metal, mim, on, off):
        l2n.connect(layer)
    l2n.connect(mim, on)
    l2n.connect(on, metal)
    l2n.connect(plate, off)
    l2n.connect(off, metal)
    for role, layer in (("mim_bottom", plate), ("mim_top", metal)):
        nets.label(kit.rule(role), layer)
    l2n.extract_netlist()

    # UNITS
    dbu = flat.dbu
    found = []
    for polygon in mim.merged().each():
        box = polygon.bbox()
        centre = box.center()
        nets = []
        for role, layer in (("top", mim), ("bottom", plate)):
            net = l2n.probe_net(layer, centre)
            name = net.name if net is not None else ""
            if not name:
                raise CheckError(f"{top.name}: the {role} plate of the MIM at x={centre.x * dbu:.3f} "
                                 f"y={centre.y * dbu:.3f} has no net (no label reaches it)")
            nets.append(name)
        found.append(Unit(centre.x * dbu, centre.y * dbu, polygon.area() * dbu * dbu, *nets))
    found.sort(key=lambda u: (-round(u.y, 3), u.x))
    return top.name, found


def centroids(found):
    """Area-weighted centroid of each terminal's units; units with both plates on one net are dummies."""
    if not found:
        raise CheckError("no MIM unit to take a centroid of")
    xs, ys = [u.x for u in found], [u.y for u in found]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    grouped = {}
    for unit in found:
        if unit.top != unit.bottom:
            grouped.setdefault((unit.top, unit.bottom), []).append(unit)
    terminals = {}
    for pair, members in grouped.items():
        area = sum(u.area for u in members)
        terminals[pair] = Centroid(sum(u.x * u.area for u in members) / area, sum(u.y * u.area for u in members) / area,
                                   len(members), area)
    return Centroids(centre, terminals)


def compare_terminals(kit_name, cell, centroids, bound, expected=None):
    """One result a terminal against the array's centre, then the worst terminal.

    expected, where given, maps each terminal's (top net, bottom net) to its unit count, as the
    primitive's centroids() gives it; a terminal without units in the layout is then an error.
    """
    if not centroids.terminals:
        raise CheckError(f"{cell}: every MIM unit has both plates on one net, so there is no terminal")
    for pair in expected or {}:
        if pair not in centroids.terminals:
            raise CheckError(f"{cell}: no MIM unit runs from {pair[0]} to {pair[1]}")
    cx, cy = centroids.centre
    results = []
    offsets = []
    for (top, bottom), found in centroids.terminals.items():
        item = f"{top}/{bottom}"
        if expected is not None and expected.get((top, bottom)) != found.units:
            results.append(report.Result("centroid", cell, item, f"{found.units} units drawn, "
                                         f"{expected.get((top, bottom), 0)} declared", False))
            continue
        dx, dy = found.x - cx, found.y - cy
        offset = math.hypot(dx, dy)
        passed = offset <= bound
        text = (f"{kit_name}, {found.units} units of {found.area:.2f} um2 in all at ({um(found.x)}, {um(found.y)}), "
                f"array centre ({um(cx)}, {um(cy)}), offset {um(offset)} um (dx {um(dx)}, dy {um(dy)}), "
                f"{'within' if passed else 'over'} the {um(bound)} um bound")
        results.append(report.Result("centroid", cell, item, text, passed))
        offsets.append((item, offset))
    return results + report.worst("centroid", cell, offsets, bound)


def check(kit, gds, bound, cell=None, expected=None):
    name, found = units(kit, gds, cell)
    return compare_terminals(kit.name, name, centroids(found), bound, expected)
