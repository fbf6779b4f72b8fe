import sys

import klayout.db as db

from . import report
from .gds import CheckError
from .layout import assign, extract, primitive, rows

CONTACT_REACH = 1.0     # um, farthest any part of the ring may lie from a contact (square measure)
SPACING_SLACK = 0.005   # um, one grid step between a dummy's gap and the devices'


def um(value):
    return f"{round(value, 3) + 0.0:.3f}"


def reach(area, cuts):
    """Smallest d (dbu) such that every part of `area` lies within d of `cuts`, both ways square."""
    if cuts.is_empty():
        return None
    low, high = 0, max(area.bbox().width(), area.bbox().height())
    if not (area - cuts.sized(high)).is_empty():
        return None
    while low < high:
        middle = (low + high) // 2
        if (area - cuts.sized(middle)).is_empty():
            high = middle
        else:
            low = middle + 1
    return low


def find_ring(extraction, fingers):
    """The tap polygon whose hole holds every finger, or None."""
    islands = db.Region()
    for finger in fingers:
        islands.insert(db.DBox(*finger.diffusion).to_itype(extraction.layout.dbu))
    for polygon in extraction.region(extraction.kit.ring["diffusion"]).each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if islands.not_inside(inside).is_empty():
                return db.Region(polygon)
    return None


def check_ring(extraction, fingers, body, stack=None):
    kit, cell = extraction.kit, extraction.cell
    stack = stack or kit.ring
    ring = find_ring(extraction, fingers)
    if ring is None:
        text = f"{kit.name}, no closed guard ring of tap around the {len(fingers)} fingers"
        return [report.Result("rings", cell, "guard ring", text, False)]
    if stack["implant"]:
        wrong = ring - extraction.region(stack["implant"])
        problem = f"lacks {stack['implant']}"
        implant = f"with {stack['implant']}"
    else:
        # an N+ tie where no P implant is drawn
        wrong = ring & extraction.region(kit.ring["implant"])
        problem = f"has {kit.ring['implant']}"
        implant = f"without {kit.ring['implant']}"
    if not wrong.is_empty():
        box = extraction.box(wrong.bbox())
        text = (f"{kit.name}, the guard ring's tap {problem} from ({um(box[0])}, {um(box[1])}) "
                f"to ({um(box[2])}, {um(box[3])})")
        return [report.Result("rings", cell, "guard ring", text, False)]

    results = []
    bbox = ring.bbox()
    outer = (extraction.um(bbox.width()), extraction.um(bbox.height()))
    results.append(report.Result("rings", cell, "guard ring", f"{kit.name}, closed tap ring of "
                                 f"{um(outer[0])} x {um(outer[1])} um {implant} around "
                                 f"{len(fingers)} fingers", True))

    # CONTACTS AND METAL
    for (cut, *_), metal in zip(stack["cuts"], stack["metals"]):
        cuts = extraction.region(cut) & ring
        found = reach(ring, cuts)
        if found is None:
            text = f"no {cut} on the ring"
            passed = False
        else:
            text = f"every part of the ring within {um(extraction.um(found))} um of a {cut} (limit {um(CONTACT_REACH)})"
            passed = extraction.um(found) <= CONTACT_REACH + 1e-9
        if found is not None and not passed:
            far = (ring - cuts.sized(round(CONTACT_REACH / extraction.layout.dbu))).bbox().center()
            text += f", farthest near ({um(extraction.um(far.x))}, {um(extraction.um(far.y))})"
        results.append(report.Result("rings", cell, cut, text, passed))
        uncovered = ring - extraction.region(metal)
        if uncovered.is_empty():
            results.append(report.Result("rings", cell, metal, f"{metal} over the whole ring", True))
        else:
            box = extraction.box(uncovered.bbox())
            results.append(report.Result("rings", cell, metal, f"{metal} misses the ring at "
                                         f"({um(box[0])}, {um(box[1])}) to ({um(box[2])}, {um(box[3])})", False))
    ring_metal = stack["metals"][-1]
    x, y = extraction.um(bbox.left) + 0.01, extraction.um(bbox.center().y)
    net = extraction.net_at(ring_metal, x, y)
    if net is None:
        text = f"no {ring_metal} on the ring at ({um(x)}, {um(y)}) to name its net (body {body})"
    else:
        text = f"ring on net {net} (body {body})"
    results.append(report.Result("rings", cell, "ring net", text, net == body))
    return results


def check_dummies(extraction, owned):
    """A tied-off finger of the devices' size at each end of every row that holds devices."""
    cell = extraction.cell
    devices = {id(f): name for name, fingers in owned.items() for f in fingers}
    results = []
    counted = 0
    for number, row in enumerate(rows(extraction.fingers), start=1):
        mine = [f for f in row if id(f) in devices]
        if not mine:
            continue
        counted += 1
        item = f"row {number} (y={um(row[0].y)})"
        sample = mine[0]
        problems = []
        ends = {"left": row[0], "right": row[-1]}
        for side, finger in ends.items():
            if id(finger) in devices:
                problems.append(f"the {side} end finger at {finger.where()} ({devices[id(finger)]}) is not a dummy")
            elif not finger.tied_off():
                problems.append(f"the {side} end finger at {finger.where()} is not a dummy: gate {finger.gate}, "
                                f"sides {finger.left} and {finger.right}")
            elif abs(finger.w - sample.w) > 1e-3 or abs(finger.l - sample.l) > 1e-3:
                problems.append(f"the {side} dummy is {um(finger.w)} x {um(finger.l)} um, the devices "
                                f"{um(sample.w)} x {um(sample.l)} um")
        if problems:
            results.append(report.Result("rings", cell, item, "; ".join(problems), False))
            continue

        # SPACING
        # a dummy only shields its neighbour from as close as the devices sit to each other
        islands = sorted({f.diffusion for f in row}, key=lambda box: box[0])
        gaps = [right[0] - left[2] for left, right in zip(islands, islands[1:])]
        device_islands = {f.diffusion for f in mine}
        inner = [gap for gap, left, right in zip(gaps, islands, islands[1:])
                 if left in device_islands and right in device_islands]
        end_gaps = [gaps[0] if gaps else 0.0, gaps[-1] if gaps else 0.0]
        reference = max(inner) if inner else max(end_gaps)
        worst = max(end_gaps)
        text = (f"dummies at both ends on net {row[0].gate} and {row[-1].gate}, {um(sample.w)} x {um(sample.l)} um "
                f"as the devices, end gaps {um(end_gaps[0])} and {um(end_gaps[1])} um (devices {um(reference)} um)")
        results.append(report.Result("rings", cell, item, text, worst <= reference + SPACING_SLACK + 1e-9))
    if not counted:
        raise CheckError(f"{cell}: no row holds a matched device")
    return results


def judge(extraction, devices, body, stack=None):
    owned = assign(extraction.fingers, devices)
    if not any(owned.values()):
        raise CheckError(f"{extraction.cell}: no finger of {', '.join(devices)} was found")
    return check_ring(extraction, extraction.fingers, body, stack) + check_dummies(extraction, owned)


def check(kit, gds, devices, body, cell=None, stack=None):
    return judge(extract(kit, gds, cell), devices, body, stack)


def measure(kit, gds, cell=None):
    """The check of a built primitive, with the devices and body net it declares."""
    extraction = extract(kit, gds, cell)
    drawn = primitive(kit, extraction.cell)
    devices, _ = drawn.matched()
    return judge(extraction, devices, drawn.body, drawn.ring_stack())


if __name__ == "__main__":
    sys.exit(report.main("rings", measure))
