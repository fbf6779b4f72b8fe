import math

import klayout.db as db


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def rect(cell, kit, name, box):
    layout = cell.layout()
    index = layout.layer(*kit.layer(name))
    cell.shapes(index).insert(db.DBox(*[snap(v) for v in box]))


def region(cell, kit, name):
    """Shapes of kit layer `name` in `cell` and below; empty where the layout lacks the layer."""
    layout = cell.layout()
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def box_of(region, dbu):
    bbox = region.bbox()
    return (bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu)


def moved(trans, box):
    """A box (x0, y0, x1, y1) in um under a cell's transformation."""
    b = trans * db.DBox(*box)
    return (b.left, b.bottom, b.right, b.top)


def cut_positions(start, stop, cut, space, margin, grid=0.005):
    """Centres of as many cuts as fit in [start, stop], each `margin` in from the ends, on the drawing grid."""
    pitch = math.ceil((cut + space) / grid - 1e-9) * grid
    low, high = start + margin + cut / 2, stop - margin - cut / 2
    count = int(math.floor((high - low) / pitch + 1e-9)) + 1 if high >= low - 1e-9 else 0
    while count:
        span = (count - 1) * pitch
        first = round((low + high - span) / 2 / grid) * grid
        # an edge off the grid can push the rounded row out by half a step
        for shift in (0, grid, -grid):
            if first + shift >= low - 1e-9 and first + shift + span <= high + 1e-9:
                return [round(first + shift + i * pitch, 6) for i in range(count)]
        count -= 1
    return []


def cut_array(cell, kit, name, box, cut, space, margin):
    """Fill `box` with square cuts; returns how many."""
    x0, y0, x1, y1 = box
    xs = cut_positions(x0, x1, cut, space, margin)
    ys = cut_positions(y0, y1, cut, space, margin)
    for x in xs:
        for y in ys:
            x, y = snap(x), snap(y)
            rect(cell, kit, name, (x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2))
    return len(xs) * len(ys)


def via_pad(kit, via):
    return via.size + 2 * max(via.enclosure_below, via.enclosure_above)


def via_stack(cell, kit, x, y, lower, upper):
    """Single-cut vias at (x, y) from metal `lower` up to `upper`, with square pads."""
    x, y = snap(x), snap(y)
    for via in kit.via_between(lower, upper):
        half = via.size / 2
        pad = via_pad(kit, via) / 2
        rect(cell, kit, via.below, (x - pad, y - pad, x + pad, y + pad))
        rect(cell, kit, via.above, (x - pad, y - pad, x + pad, y + pad))
        layout = cell.layout()
        cell.shapes(layout.layer(*via.cut)).insert(db.DBox(x - half, y - half, x + half, y + half))


def label(cell, kit, metal, text, box):
    """Port label: text at the centre of `box` and a pin shape over it."""
    layout = cell.layout()
    text_layer, pin_layer = kit.labels[metal]
    x0, y0, x1, y1 = [snap(v) for v in box]
    cell.shapes(layout.layer(*pin_layer)).insert(db.DBox(x0, y0, x1, y1))
    cell.shapes(layout.layer(*text_layer)).insert(db.DText(text, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))
