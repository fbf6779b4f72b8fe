from dataclasses import dataclass

import klayout.db as db

from .. import devices, draw
from .guardring import GuardRing

PORTS = ("GA", "GB", "DA", "DB", "S", "B")

# spacings of our own wiring, um
UNIT_GAP = 0.6          # diffusion to diffusion along a row
TRACK_PITCH = 0.8
TRACK_MARGIN = 0.6      # row edge to first track
RING_MARGIN = 1.0       # devices to the ring's inner edge


@dataclass
class Unit:
    """Geometry of a generated device cell, in its own um."""
    cell: object
    diff: tuple
    fingers: list       # poly over diffusion, left to right
    strips: list        # metal 1 on the source and drain diffusions, left to right
    top: float          # highest shape

    @classmethod
    def read(cls, cell, kit):
        layout = cell.layout()
        dbu = layout.dbu

        def region(name):
            return draw.region(cell, kit, name)

        diffusion = region("diff")
        fingers = sorted((draw.box_of(db.Region(p), dbu) for p in (region("poly") & diffusion).each()),
                         key=lambda b: b[0])
        strips = sorted((draw.box_of(db.Region(p), dbu) for p in region("met1").interacting(diffusion).merged().each()),
                        key=lambda b: b[0])
        bbox = cell.dbbox()
        return cls(cell, draw.box_of(diffusion, dbu), fingers, strips, bbox.top)


@dataclass
class DiffPair:
    """Common-centroid NMOS pair: rows of units in an ABBA pattern, end dummies, guard ring."""
    kit: object
    w: float = 2.0              # finger width, um
    l: float = 0.5
    fingers: int = 8            # per device
    unit_fingers: int = 2
    ring: bool = True
    name: str = "diffpair"
    body: str = "B"             # ring and dummies

    def __post_init__(self):
        units = self.fingers // self.unit_fingers
        if self.fingers % self.unit_fingers or units % 2 or units < 2:
            raise ValueError(f"{self.name}: {self.fingers} fingers do not split into two rows "
                             f"of {self.unit_fingers}-finger units")

    def pattern(self):
        """Row letters, top row first; every row has as many A as B units."""
        per_row = self.fingers // self.unit_fingers
        first = ("ABBA" * per_row)[:per_row]
        return [first, first.translate(str.maketrans("AB", "BA"))]

    def matched(self):
        """Devices by their nets, and the pairs that share a centroid."""
        devices = {"N1": {"gate": "GA", "sd": "DA"}, "N2": {"gate": "GB", "sd": "DB"}}
        return devices, [("N1", "N2")]

    def ring_stack(self):
        return self.kit.ring

    def device_list(self):
        return [
            devices.Device(f"{self.name}_unit", "nmos", self.w, self.l, self.unit_fingers),
            devices.Device(f"{self.name}_dummy", "nmos", self.w, self.l, 1),
        ]

    # LAYOUT
    def build(self, layout, device_gds):
        """Top cell with labelled terminals; device_gds maps device names to generated GDS."""
        kit = self.kit
        unit_list = self.device_list()
        unit = Unit.read(devices.load_cell(layout, device_gds[unit_list[0].name], unit_list[0].name), kit)
        dummy = Unit.read(devices.load_cell(layout, device_gds[unit_list[1].name], unit_list[1].name), kit)
        top = layout.create_cell(self.name)

        gate_shapes = {unit.cell.name: kit.join_gates(unit), dummy.cell.name: kit.join_gates(dummy)}
        gate_top = max(box[3] for _, box in gate_shapes[unit.cell.name][0]) - unit.diff[1]
        track_width = max(draw.via_pad(kit, kit.vias["via1"]), kit.rule("met2_width"))
        join_width = max(draw.via_pad(kit, kit.vias["via2"]), kit.rule("met3_width"))

        # ROW PLACEMENT
        # row 0 above the shared tracks, row 1 mirrored below, a dummy (D) at each end
        half = TRACK_MARGIN + 2.5 * TRACK_PITCH
        rows = ["D" + letters + "D" for letters in self.pattern()]
        placed = []     # (letter, row, trans, geometry)
        x = 0.0
        for column in range(len(rows[0])):
            # both rows hold the same kind (unit or dummy) in each column
            for row, letters in enumerate(rows):
                geometry = dummy if letters[column] == "D" else unit
                dx = x - geometry.diff[0]
                if row == 0:
                    trans = db.DTrans(db.DTrans.R0, db.DVector(dx, half - geometry.diff[1]))
                else:
                    trans = db.DTrans(db.DTrans.M0, db.DVector(dx, -half + geometry.diff[1]))
                top.insert(db.DCellInstArray(geometry.cell.cell_index(), trans))
                placed.append((letters[column], row, trans, geometry))
            x += geometry.diff[2] - geometry.diff[0] + UNIT_GAP

        # one implant over each row, so that no narrow gaps are left between units
        implant = kit.rules.get("nmos_implant")
        if implant:
            for row in range(2):
                cover_implant(top, kit, implant, [(t, g) for _, r, t, g in placed if r == row], self.name)

        # TRACKS
        # y of each metal 2 track; A takes the outer track above the rows and B the outer one below,
        # so the cell is the same under a half turn with A and B exchanged
        track_y = {
            ("D", "A", 0): TRACK_PITCH * 2, ("D", "B", 0): TRACK_PITCH, "S": 0.0,
            ("D", "A", 1): -TRACK_PITCH, ("D", "B", 1): -TRACK_PITCH * 2,
        }
        gate_base = half + max(unit.top - unit.diff[1], gate_top) + TRACK_MARGIN
        track_y[("G", "B", 0)] = gate_base
        track_y[("G", "A", 0)] = gate_base + TRACK_PITCH
        track_y[("G", "A", 1)] = -gate_base
        track_y[("G", "B", 1)] = -gate_base - TRACK_PITCH

        # WIRING OF EACH UNIT
        for letter, row, trans, geometry in placed:
            if letter == "D":
                continue
            strips = [draw.moved(trans, s) for s in geometry.strips]
            for index, strip in enumerate(strips):
                centre = (strip[0] + strip[2]) / 2
                target = track_y["S"] if index % 2 == 0 else track_y[("D", letter, row)]
                edge = strip[1] if row == 0 else strip[3]
                y0, y1 = sorted((edge, target))
                draw.rect(top, kit, "met1", (strip[0], y0, strip[2], y1))
                draw.via_stack(top, kit, centre, target, "met1", "met2")
            bar = draw_gate(top, kit, gate_shapes[geometry.cell.name], trans)
            centre = (bar[0] + bar[2]) / 2
            target = track_y[("G", letter, row)]
            y0, y1 = sorted(((bar[1] + bar[3]) / 2, target))
            strap = kit.rule("met1_width") + 0.1
            draw.rect(top, kit, "met1", (centre - strap / 2, y0, centre + strap / 2, y1))
            draw.via_stack(top, kit, centre, target, "met1", "met2")

        # CONTENT BOX
        units_only = [draw.moved(t, g.diff) for letter, _, t, g in placed if letter != "D"]
        left = min(b[0] for b in units_only)
        right = max(b[2] for b in units_only)
        everything = top.dbbox()
        extent = (everything.left, min(track_y.values()) - track_width, everything.right,
                  max(track_y.values()) + track_width)
        ring_box = (extent[0] - RING_MARGIN, extent[1] - RING_MARGIN, extent[2] + RING_MARGIN, extent[3] + RING_MARGIN)

        # SIDE JOINS
        # A nets joined on the left, B nets on the right, in metal 3
        joins = {
            "GA": ring_box[0] + RING_MARGIN / 2, "DA": ring_box[0] + RING_MARGIN / 2 + 2 * join_width,
            "GB": ring_box[2] - RING_MARGIN / 2, "DB": ring_box[2] - RING_MARGIN / 2 - 2 * join_width,
        }
        wide = track_width / 2
        for net, x in joins.items():
            kind, letter = net[0], net[1]
            ys = [track_y[(kind, letter, 0)], track_y[(kind, letter, 1)]]
            for y in ys:
                x0, x1 = (x, right) if letter == "A" else (left, x)
                draw.rect(top, kit, "met2", (x0 - wide, y - wide, x1 + wide, y + wide))
                draw.via_stack(top, kit, x, y, "met2", "met3")
            draw.rect(top, kit, "met3", (x - join_width / 2, ys[1], x + join_width / 2, ys[0]))
        draw.rect(top, kit, "met2", (left - wide, -wide, right + wide, wide))

        # DUMMIES
        # gate, source and drain on the ring
        plates = []
        for letter, row, trans, geometry in placed:
            if letter == "D":
                outward_left = draw.moved(trans, geometry.diff)[0] < left
                plates.append(tie_dummy(top, kit, gate_shapes[geometry.cell.name], trans, geometry, ring_box,
                                        outward_left))

        # RING
        # without it the level above ties the dummies, through B on a dummy plate
        if self.ring:
            GuardRing(kit, ring_box, "B").draw_into(top)
        else:
            draw.label(top, kit, "met1", "B", plates[-1])

        # PORTS
        for net in ("GA", "GB", "DA", "DB"):
            y = track_y[(net[0], net[1], 0)]
            x = joins[net]
            draw.label(top, kit, "met2", net, (x - wide, y - wide, x + wide, y + wide))
        draw.label(top, kit, "met2", "S", (left - wide, -wide, left + wide, wide))
        return top

    # NETLIST
    def netlist(self):
        total = self.w * self.fingers
        body = [self.kit.subckt_line(name, drain, gate, "S", "B", "n", total, self.l, self.fingers)
                for name, drain, gate in (("N1", "DA", "GA"), ("N2", "DB", "GB"))]
        return "\n".join([f".subckt {self.name} {' '.join(PORTS)}", *body, f".ends {self.name}"]) + "\n"


def cover_implant(top, kit, implant, units, owner):
    """One implant box over a row of (trans, geometry) units, so that no narrow gaps are left between them."""
    boxes = []
    for trans, geometry in units:
        shapes = draw.region(geometry.cell, kit, implant)
        if shapes.is_empty():
            raise ValueError(f"{owner}: device cell {geometry.cell.name} has no {implant}")
        boxes.append(trans * shapes.bbox().to_dtype(top.layout().dbu))
    draw.rect(top, kit, implant, (min(b.left for b in boxes), min(b.bottom for b in boxes),
                                  max(b.right for b in boxes), max(b.top for b in boxes)))


def tie_dummy(top, kit, shapes, trans, geometry, ring_box, outward_left):
    """Gate, source and drain of a dummy on one metal 1 plate out to the ring's inner edge; returns the plate."""
    bar = draw_gate(top, kit, shapes, trans)
    strips = [draw.moved(trans, s) for s in geometry.strips]
    y0 = min([s[1] for s in strips] + [bar[1]])
    y1 = max([s[3] for s in strips] + [bar[3]])
    if outward_left:
        plate = (ring_box[0], y0, max(s[2] for s in strips), y1)
    else:
        plate = (min(s[0] for s in strips), y0, ring_box[2], y1)
    draw.rect(top, kit, "met1", plate)
    return plate


def draw_gate(top, kit, shapes, trans):
    """Draw a unit's gate shapes at `trans`; returns the metal 1 bar in top-cell um."""
    boxes, cuts = shapes
    placed = []
    for name, box in boxes:
        moved = trans * db.DBox(*box)
        placed.append((moved.left, moved.bottom, moved.right, moved.top))
        draw.rect(top, kit, name, placed[-1])
    for name, box, cut, space, margin in cuts:
        moved = trans * db.DBox(*box)
        draw.cut_array(top, kit, name, (moved.left, moved.bottom, moved.right, moved.top), cut, space, margin)
    return placed[0]
