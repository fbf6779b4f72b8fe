import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import devices, draw
from ..schematic.xschem import Cell, Part
from .diffpair import RING_MARGIN, TRACK_MARGIN, TRACK_PITCH, UNIT_GAP, Unit, cover_implant, draw_gate, tie_dummy
from .guardring import GuardRing

SIDE_MARGIN = 1.0       # row ends to the first joining column, um
TIE_BAND = 1.2          # between rows, for a tap strip


@dataclass
class Output:
    """One output branch: a mirror device and, where cascoded, the cascode above it."""
    name: str
    ratio: int          # mirror fingers per reference finger
    drain: str          # the cascode's source, where there is one
    cascode: str = ""
    cascode_gate: str = ""
    cascode_drain: str = ""


def palindrome(counts, rows):
    """Branch names in rows that read the same under a half turn of the array, or None.

    Every branch then has its centroid at the array's centre. A branch with an odd count takes the centre cell,
    so at most one may be odd.
    """
    total = sum(counts.values())
    odd = [name for name, count in counts.items() if count % 2]
    if rows < 1 or total % rows or len(odd) > 1:
        return None
    width = total // rows
    halves = {name: count // 2 for name, count in counts.items()}
    half_total = total // 2
    placed = {name: 0 for name in counts}
    half = []
    for position in range(half_total):
        # the branch furthest behind its even share goes next
        name = max(counts, key=lambda b: ((position + 1) * halves[b] / half_total - placed[b], halves[b]))
        half.append(name)
        placed[name] += 1
    sequence = half + odd + half[::-1]
    return [sequence[row * width:(row + 1) * width] for row in range(rows)]


@dataclass
class Group:
    """Rows of one kind of device (mirror or cascode), with their units and tracks."""
    role: str
    w: float
    l: float
    unit_fingers: int
    counts: dict        # branch -> units
    rows: list          # branch names per row, left to right
    gate_nets: list     # gate tracks above each row
    side_nets: list     # source and drain tracks below each row
    source: dict        # branch -> net on even strips
    drain: dict         # branch -> net on odd strips
    gate: dict          # branch -> gate net


@dataclass
class Mirror:
    """Cascoded current mirror: interdigitated rows of mirror devices and of cascodes, a dummy at every row end."""
    kit: object
    kind: str = "nmos"
    w: float = 2.0              # finger width, um
    l: float = 1.0
    fingers: int = 2            # of the reference
    outputs: list = field(default_factory=lambda: [Output("M1", 1, "D1")])
    reference: str = "MREF"
    gate: str = "G"             # the reference's gate and drain
    rail: str = "VSS"           # sources, body, dummies and ring
    cascode_w: float = 0.0
    cascode_l: float = 0.0
    cascode_fingers: int = 0    # per cascode
    rows: int = 0               # mirror rows; 0 picks the squarest
    cascode_rows: int = 0
    name: str = "mirror"

    def __post_init__(self):
        if self.kind not in ("nmos", "pmos"):
            raise ValueError(f"{self.name}: kind must be nmos or pmos, not {self.kind!r}")
        if self.fingers < 1:
            raise ValueError(f"{self.name}: the reference needs at least one finger, not {self.fingers}")
        if not self.outputs:
            raise ValueError(f"{self.name}: no output branch")
        for output in self.outputs:
            if not isinstance(output.ratio, int) or output.ratio < 1:
                raise ValueError(f"{self.name}: ratio {output.ratio!r} of {output.name} is not a whole number "
                                 "of at least 1")
        cascoded = [bool(output.cascode) for output in self.outputs]
        if any(cascoded) and not all(cascoded):
            raise ValueError(f"{self.name}: either every output has a cascode or none has")
        if any(cascoded) and (self.cascode_fingers < 1 or self.cascode_w <= 0 or self.cascode_l <= 0):
            raise ValueError(f"{self.name}: cascodes need fingers, width and length ({self.cascode_fingers}, "
                             f"{self.cascode_w}, {self.cascode_l})")
        names = [self.reference] + [o.name for o in self.outputs] + [o.cascode for o in self.outputs if o.cascode]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: device names repeat: {names}")
        self.groups = [self.group("mirror", self.w, self.l, self.mirror_fingers(), self.rows)]
        if self.cascoded:
            counts = {o.cascode: self.cascode_fingers for o in self.outputs}
            self.groups.append(self.group("cascode", self.cascode_w, self.cascode_l, counts, self.cascode_rows))

    @property
    def cascoded(self):
        return bool(self.outputs[0].cascode)

    @property
    def polarity(self):
        return self.kind[0]

    def mirror_fingers(self):
        counts = {self.reference: self.fingers}
        counts.update({o.name: o.ratio * self.fingers for o in self.outputs})
        return counts

    # PATTERN
    def group(self, role, w, l, fingers, rows):
        """Two-finger units where the counts allow it, else single fingers; the squarest row count."""
        for unit_fingers in (2, 1):
            if any(count % unit_fingers for count in fingers.values()):
                continue
            counts = {name: count // unit_fingers for name, count in fingers.items()}
            total = sum(counts.values())
            choices = [rows] if rows else range(1, total + 1)
            found = [(r, palindrome(counts, r)) for r in choices]
            found = [(r, pattern) for r, pattern in found if pattern]
            if found:
                pitch = l * unit_fingers + 1.0 + UNIT_GAP
                _, pattern = min(found, key=lambda item: abs(math.log(len(item[1][0]) * pitch / (item[0] * (w + 4)))))
                return self.describe(role, w, l, unit_fingers, counts, pattern)
        asked = ", ".join(f"{name} {count}" for name, count in fingers.items())
        where = f" in {rows} rows" if rows else ""
        raise ValueError(f"{self.name}: {role} fingers ({asked}) do not interdigitate{where} with every branch "
                         "centred: at most one branch may have an odd count of units")

    def describe(self, role, w, l, unit_fingers, counts, pattern):
        if role == "mirror":
            drain = {self.reference: self.gate, **{o.name: o.drain for o in self.outputs}}
            source = {name: self.rail for name in drain}
            gate = {name: self.gate for name in drain}
            side_nets = [o.drain for o in self.outputs] + [self.gate, self.rail]
            gate_nets = [self.gate]
        else:
            drain = {o.cascode: o.cascode_drain for o in self.outputs}
            source = {o.cascode: o.drain for o in self.outputs}
            gate = {o.cascode: o.cascode_gate for o in self.outputs}
            side_nets = [o.drain for o in self.outputs] + [o.cascode_drain for o in self.outputs]
            gate_nets = [o.cascode_gate for o in self.outputs]
        return Group(role, w, l, unit_fingers, counts, pattern, gate_nets, side_nets, source, drain, gate)

    def matched(self):
        """Devices by their nets, and the pairs that share a centroid (with a finger ratio where unequal)."""
        devices = {self.reference: {"gate": self.gate, "sd": self.gate}}
        for output in self.outputs:
            devices[output.name] = {"gate": self.gate, "sd": output.drain}
            if output.cascode:
                devices[output.cascode] = {"gate": output.cascode_gate, "sd": output.cascode_drain}
        first = self.outputs[0]
        pairs = [(first.name, self.reference, first.ratio)]
        for other in self.outputs[1:]:
            pairs.append((first.name, other.name, first.ratio / other.ratio))
            if first.cascode:
                pairs.append((first.cascode, other.cascode, 1))
        return devices, pairs

    @property
    def body(self):
        return self.rail

    def ring_stack(self):
        return self.kit.well_ring if self.kind == "pmos" else self.kit.ring

    def ports(self):
        nets = [self.rail, self.gate] + [o.drain for o in self.outputs]
        nets += [o.cascode_drain for o in self.outputs if o.cascode]
        nets += [o.cascode_gate for o in self.outputs if o.cascode]
        return nets

    def device_list(self):
        listed = []
        for group in self.groups:
            listed += [
                devices.Device(f"{self.name}_{group.role}_unit", self.kind, group.w, group.l, group.unit_fingers),
                devices.Device(f"{self.name}_{group.role}_dummy", self.kind, group.w, group.l, 1),
            ]
        return listed

    # LAYOUT
    def build(self, layout, device_gds):
        """Top cell with labelled terminals; device_gds maps device names to generated GDS."""
        kit = self.kit
        top = layout.create_cell(self.name)
        track_width = max(draw.via_pad(kit, kit.vias["via1"]), kit.rule("met2_width"))
        join_width = max(draw.via_pad(kit, kit.vias["via2"]), kit.rule("met3_width"))
        implant = kit.rules.get(f"{self.kind}_implant")

        # ROWS
        # groups from the top down, each row with its gates above and its source and drain tracks below
        tracks = []         # (net, y, x0, x1)
        placed = []         # (branch or D, group, trans, geometry)
        cursor = 0.0
        row_ends = []
        ties = []           # y of the tap strips between rows
        for group in self.groups:
            cells = {}
            for part in ("unit", "dummy"):
                name = f"{self.name}_{group.role}_{part}"
                cells[part] = Unit.read(devices.load_cell(layout, device_gds[name], name), kit)
            unit, dummy = cells["unit"], cells["dummy"]
            group.shapes = {unit.cell.name: kit.join_gates(unit), dummy.cell.name: kit.join_gates(dummy)}
            gate_top = max(box[3] for _, box in group.shapes[unit.cell.name][0]) - unit.diff[1]
            above = max(unit.top - unit.diff[1], gate_top) + TRACK_MARGIN
            below = TRACK_MARGIN + (len(group.side_nets) - 1) * TRACK_PITCH
            height = above + (len(group.gate_nets) - 1) * TRACK_PITCH + TRACK_PITCH / 2
            depth = below + TRACK_PITCH / 2
            unit_pitch = unit.diff[2] - unit.diff[0] + UNIT_GAP
            dummy_pitch = dummy.diff[2] - dummy.diff[0] + UNIT_GAP
            length = len(group.rows[0]) * unit_pitch + 2 * dummy_pitch - UNIT_GAP
            for letters in group.rows:
                base = cursor - height
                x = -length / 2
                row = []
                for letter in ["D"] + letters + ["D"]:
                    geometry = dummy if letter == "D" else unit
                    trans = db.DTrans(db.DTrans.R0, db.DVector(x - geometry.diff[0], base - geometry.diff[1]))
                    top.insert(db.DCellInstArray(geometry.cell.cell_index(), trans))
                    row.append((letter, group, trans, geometry))
                    x += geometry.diff[2] - geometry.diff[0] + UNIT_GAP
                placed += row
                row_ends.append((-length / 2, length / 2))
                for index, net in enumerate(group.gate_nets):
                    tracks.append((net, base + above + index * TRACK_PITCH, group))
                for index, net in enumerate(group.side_nets):
                    tracks.append((net, base - TRACK_MARGIN - index * TRACK_PITCH, group))
                if implant:
                    cover_implant(top, kit, implant, [(t, g) for _, _, t, g in row], self.name)
                cursor = base - depth
                ties.append(cursor - TIE_BAND / 2)
                cursor -= TIE_BAND
        ties.pop()

        # WIRING OF EACH UNIT
        for letter, group, trans, geometry in placed:
            if letter == "D":
                continue
            diff = draw.moved(trans, geometry.diff)
            own = [t for t in tracks if t[2] is group]
            below = [t for t in own if t[1] < diff[1]]
            above = [t for t in own if t[1] > diff[3]]
            for index, strip in enumerate(draw.moved(trans, s) for s in geometry.strips):
                net = group.source[letter] if index % 2 == 0 else group.drain[letter]
                y = nearest(below, net, diff[1])
                draw.rect(top, kit, "met1", (strip[0], y, strip[2], strip[1]))
                draw.via_stack(top, kit, (strip[0] + strip[2]) / 2, y, "met1", "met2")
            bar = draw_gate(top, kit, group.shapes[geometry.cell.name], trans)
            centre = (bar[0] + bar[2]) / 2
            y = nearest(above, group.gate[letter], diff[3])
            strap = kit.rule("met1_width") + 0.1
            draw.rect(top, kit, "met1", (centre - strap / 2, (bar[1] + bar[3]) / 2, centre + strap / 2, y))
            draw.via_stack(top, kit, centre, y, "met1", "met2")

        # JOINING COLUMNS
        # one metal 3 column per net, the first output's nets on the left and the second's on the right
        left_edge = min(end[0] for end in row_ends)
        right_edge = max(end[1] for end in row_ends)
        sides = {self.gate: "left"}
        for index, output in enumerate(self.outputs):
            side = "left" if index % 2 == 0 else "right"
            for net in (output.drain, output.cascode_drain, output.cascode_gate):
                if net:
                    sides[net] = side
        columns = {}
        counters = {"left": 0, "right": 0}
        for net, side in sides.items():
            step = SIDE_MARGIN + counters[side] * TRACK_PITCH
            columns[net] = left_edge - step if side == "left" else right_edge + step
            counters[side] += 1
        everything = top.dbbox()
        low = min(t[1] for t in tracks) - track_width
        high = max(everything.top, max(t[1] for t in tracks) + track_width)
        ring_box = (min(columns.values(), default=left_edge) - RING_MARGIN - join_width / 2,
                    min(everything.bottom, low) - RING_MARGIN,
                    max(columns.values(), default=right_edge) + RING_MARGIN + join_width / 2,
                    high + RING_MARGIN)
        ring_box = (min(ring_box[0], everything.left - RING_MARGIN), ring_box[1],
                    max(ring_box[2], everything.right + RING_MARGIN), ring_box[3])

        wide = track_width / 2
        for net, y, _ in tracks:
            if net == self.rail:
                # to the ring on metal 1 at the left
                draw.rect(top, kit, "met2", (left_edge - wide, y - wide, right_edge + wide, y + wide))
                draw.via_stack(top, kit, left_edge, y, "met1", "met2")
                draw.rect(top, kit, "met1", (ring_box[0], y - wide, left_edge + wide, y + wide))
                continue
            x = columns[net]
            draw.rect(top, kit, "met2", (min(x, left_edge) - wide, y - wide, max(x, right_edge) + wide, y + wide))
            draw.via_stack(top, kit, x, y, "met2", "met3")
        for net, x in columns.items():
            ys = [y for n, y, _ in tracks if n == net]
            draw.rect(top, kit, "met3", (x - join_width / 2, min(ys) - wide, x + join_width / 2, max(ys) + wide))

        # DUMMIES
        # gate, source and drain on the rail, through a plate to the ring
        for letter, group, trans, geometry in placed:
            if letter == "D":
                outward_left = draw.moved(trans, geometry.diff)[0] < 0
                tie_dummy(top, kit, group.shapes[geometry.cell.name], trans, geometry, ring_box, outward_left)

        # RING AND PORTS
        # tap strips between the rows keep every device within the kit's latch-up distance of a tie
        ring = GuardRing(kit, ring_box, self.rail, well=self.kind == "pmos")
        ring.draw_into(top)
        stack = ring.stack()
        half = stack["width"] / 2
        clear = kit.rule("diff_space") + 0.1
        for y in ties:
            box = (ring_box[0] + clear, y - half, ring_box[2] - clear, y + half)
            draw.rect(top, kit, stack["diffusion"], box)
            if stack["implant"]:
                grow = stack["implant_enclosure"]
                draw.rect(top, kit, stack["implant"], (ring_box[0], box[1] - grow, ring_box[2], box[3] + grow))
            for metal in stack["metals"]:
                draw.rect(top, kit, metal, (ring_box[0], box[1], ring_box[2], box[3]))
            for layer, cut, space, margin in stack["cuts"]:
                draw.cut_array(top, kit, layer, box, cut, space, margin)
        for net, x in columns.items():
            y = max(y for n, y, _ in tracks if n == net)
            draw.label(top, kit, "met2", net, (x - wide, y - wide, x + wide, y + wide))
        return top

    # NETLIST
    def instances(self):
        """(name, drain, gate, source, width, length, fingers) of every device."""
        rows = [(self.reference, self.gate, self.gate, self.rail, self.w, self.l, self.fingers)]
        for output in self.outputs:
            fingers = output.ratio * self.fingers
            rows.append((output.name, output.drain, self.gate, self.rail, self.w, self.l, fingers))
        for output in self.outputs:
            if output.cascode:
                rows.append((output.cascode, output.cascode_drain, output.cascode_gate, output.drain,
                             self.cascode_w, self.cascode_l, self.cascode_fingers))
        return rows

    def netlist(self):
        body = [self.kit.subckt_line(name, drain, gate, source, self.rail, self.polarity,
                                     round(w * fingers, 6), l, fingers)
                for name, drain, gate, source, w, l, fingers in self.instances()]
        return "\n".join([f".subckt {self.name} {' '.join(self.ports())}", *body, f".ends {self.name}"]) + "\n"

    def schematic(self):
        """xschem cell and its sizes rows."""
        kind = self.kit.devices[self.polarity]
        parts, sizes = [], {}
        for name, drain, gate, source, w, l, fingers in self.instances():
            sizes[name] = {"kind": kind, "w": round(w * fingers, 6), "l": l, "fingers": fingers}
            parts.append(Part(name, name, {"d": drain, "g": gate, "s": source, "b": self.rail}))
        return Cell(self.name, [(net, "inout") for net in self.ports()], parts), sizes


def nearest(tracks, net, edge):
    """y of the track of `net` nearest to `edge`."""
    found = [t[1] for t in tracks if t[0] == net]
    if not found:
        raise ValueError(f"no track of {net}")
    return min(found, key=lambda y: abs(y - edge))
