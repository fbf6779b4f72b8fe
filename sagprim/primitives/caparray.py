import math
from dataclasses import dataclass
from typing import NamedTuple

import klayout.db as db

from .. import devices, draw
from ..schematic.xschem import Cell, Part

DUMMY = "DUMMY"         # instance and sizes-row prefix of the dummy units


class Terminal(NamedTuple):
    name: str
    top: str            # top-plate net
    bottom: str         # bottom-plate net
    units: int


@dataclass
class Plate:
    """Geometry of a generated MIM cell, in its own um."""
    cell: object
    mim: tuple
    bottom: tuple       # bottom metal, the contact tab included
    top: tuple          # top metal over the MIM
    contact: tuple      # top metal on the bottom plate, off the MIM
    tab: tuple | None   # drawn here where the generator brings no contact up

    @classmethod
    def read(cls, cell, kit):
        dbu = cell.layout().dbu

        def region(role):
            return draw.region(cell, kit, kit.rule(role)).merged()

        mim = region("mim_layer")
        top_metal = region("mim_top")
        plate = draw.box_of(region("mim_bottom"), dbu)
        over, off = top_metal.interacting(mim), top_metal.not_interacting(mim)
        box = draw.box_of(mim, dbu)
        top = draw.box_of(over, dbu)
        if not off.is_empty():
            return cls(cell, box, plate, top, draw.box_of(off, dbu), None)

        # TAB
        # a top-metal pad on a bottom-metal tab below the plate's right end, clear of the MIM and the top plate
        pad = stub_width(kit)
        gap = max(kit.rules.get("mim_top_space", 0.0), kit.rule(f"{kit.rule('mim_top')}_space"))
        pad_top = min(box[1] - kit.rules.get("mim_top_space", 0.0), top[1] - gap)
        contact = (plate[2] - pad, pad_top - pad, plate[2], pad_top)
        tab = (contact[0], contact[1], contact[2], plate[1])
        return cls(cell, box, (plate[0], contact[1], plate[2], plate[3]), top, contact, tab)

    @property
    def top_metal(self):
        """Extent of the top plate and the contact together."""
        return (min(self.top[0], self.contact[0]), min(self.top[1], self.contact[1]),
                max(self.top[2], self.contact[2]), max(self.top[3], self.contact[3]))


def via_list(kit):
    return kit.via_between(kit.rule("mim_bottom"), kit.rule("mim_top"))


def strap_width(kit):
    via = via_list(kit)[0]
    return max(kit.rule(f"{kit.rule('mim_bottom')}_width"), via.size + 2 * via.enclosure_below)


def stub_width(kit):
    via = via_list(kit)[-1]
    return max(kit.rule(f"{kit.rule('mim_top')}_width"), via.size + 2 * via.enclosure_above)


def round_up(value, grid):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


@dataclass
class CapArray:
    """Unit MIM capacitors in a common-centroid grid inside a ring of dummy units.

    Each terminal's units sit in pairs mirrored through the grid's centre, so that every
    terminal's centroid is the centre; one terminal of odd count takes the centre cell.
    """
    kit: object
    terminals: list             # (name, top net, bottom net, units)
    unit: float                 # side of a square unit, um
    name: str = "caparray"
    dummy: str = "VSS"          # both plates of every dummy unit
    columns: int | None = None  # of the core grid, or None for a near-square grid

    def __post_init__(self):
        if not self.terminals:
            raise ValueError(f"{self.name}: the terminal list is empty")
        self.terminals = [Terminal(*terminal) for terminal in self.terminals]
        seen = set()
        for terminal in self.terminals:
            if terminal.name == DUMMY:
                raise ValueError(f"{self.name}: terminal name {DUMMY} is taken by the dummy units")
            if terminal.name in seen:
                raise ValueError(f"{self.name}: terminal name {terminal.name} is used twice")
            seen.add(terminal.name)
            if not isinstance(terminal.units, int) or terminal.units <= 0:
                raise ValueError(f"{self.name}: terminal {terminal.name} has {terminal.units} units")
            if terminal.top == terminal.bottom:
                raise ValueError(f"{self.name}: terminal {terminal.name} has both plates on {terminal.top}")
        pairs = [(t.top, t.bottom) for t in self.terminals]
        for pair in pairs:
            if pairs.count(pair) > 1:
                raise ValueError(f"{self.name}: two terminals run from {pair[0]} to {pair[1]}")
        smallest = self.kit.rule("mim_min")
        if self.unit < smallest - 1e-9:
            raise ValueError(f"{self.name}: unit side {self.unit:g} um is under {self.kit.name}'s smallest MIM "
                             f"side of {smallest:g} um")
        self.grid()

    # PLACEMENT
    def grid(self):
        """Rows and columns of the core grid."""
        total = sum(t.units for t in self.terminals)
        odd = [t for t in self.terminals if t.units % 2]
        if len(odd) > 1:
            listed = ", ".join(f"{t.name} {t.units}" for t in odd)
            raise ValueError(f"{self.name}: unit counts {listed} are odd, and only one terminal may take the "
                             "centre cell, so these cannot share a centroid")
        if self.columns is not None and self.columns < 1:
            raise ValueError(f"{self.name}: {self.columns} columns")
        columns = self.columns or math.ceil(math.sqrt(total))
        if odd and columns % 2 == 0:
            if self.columns:
                raise ValueError(f"{self.name}: terminal {odd[0].name} has an odd count ({odd[0].units}), which "
                                 f"needs the centre cell of an odd grid, and {columns} columns is even")
            columns += 1
        rows = math.ceil(total / columns)
        if odd and rows % 2 == 0:
            rows += 1
        return rows, columns

    def pattern(self):
        """Terminal name of each core cell, top row first; None for a dummy."""
        rows, columns = self.grid()
        cells = rows * columns
        middle = ((rows - 1) / 2, (columns - 1) / 2)

        def distance(index):
            row, column = divmod(index, columns)
            return (row - middle[0]) ** 2 + (column - middle[1]) ** 2

        # each terminal takes its pairs at even shares of the slots, nearest the centre first,
        # so that all terminals spread alike and the spare slots, the outermost, turn dummy
        slots = sorted(range(cells // 2), key=lambda index: (distance(index), index))
        shares = sorted(((k + 0.5) / (t.units // 2), order, t.name) for order, t in enumerate(self.terminals)
                        for k in range(t.units // 2))
        found = [None] * cells
        for slot, (_, _, name) in zip(slots, shares):
            found[slot] = found[cells - 1 - slot] = name
        for terminal in self.terminals:
            if terminal.units % 2:
                found[cells // 2] = terminal.name
        return [found[row * columns:(row + 1) * columns] for row in range(rows)]

    def layout_pattern(self):
        """The pattern inside its ring of dummies."""
        core = self.pattern()
        ring = [None] * (len(core[0]) + 2)
        return [ring] + [[None] + row + [None] for row in core] + [ring]

    # NETS
    def by_name(self):
        return {t.name: t for t in self.terminals}

    def ports(self):
        tops = [t.top for t in self.terminals]
        bottoms = [t.bottom for t in self.terminals]
        return list(dict.fromkeys(tops + bottoms + [self.dummy]))

    def trunk_order(self):
        """Nets of the trunks, nearest the array first: top plates, the dummy net, bottom plates."""
        tops = [t.top for t in self.terminals]
        bottoms = [t.bottom for t in self.terminals]
        return list(dict.fromkeys(tops + [self.dummy] + bottoms))

    def tracks(self, row):
        """Nets of the tracks below a row, top down.

        The top plates' tracks lie between two tracks of the dummy net, which stand between them and both
        the plates above and the bottom plates' tracks below. A row of dummies needs one track.
        """
        names = [name for name in row if name is not None]
        if not names:
            return [self.dummy]
        tops = [t.top for t in self.terminals if t.name in names and t.top != self.dummy]
        bottoms = [t.bottom for t in self.terminals if t.name in names and t.bottom != self.dummy]
        return [self.dummy] + list(dict.fromkeys(tops)) + [self.dummy] + list(dict.fromkeys(bottoms))

    def plates(self, name):
        """(top net, bottom net) of a cell's unit."""
        if name is None:
            return self.dummy, self.dummy
        terminal = self.by_name()[name]
        return terminal.top, terminal.bottom

    def device_list(self):
        return [devices.Device(f"{self.name}_unit", "mim", self.unit, self.unit)]

    # LAYOUT
    def build(self, layout, device_gds):
        """Top cell with labelled terminals; device_gds maps device names to generated GDS."""
        kit = self.kit
        grid = kit.rule("grid")
        device = self.device_list()[0]
        plate = Plate.read(devices.load_cell(layout, device_gds[device.name], device.name), kit)
        top = layout.create_cell(self.name)
        bottom_metal, top_metal = kit.rule("mim_bottom"), kit.rule("mim_top")
        strap, stub = strap_width(kit), stub_width(kit)
        plate_space = kit.rule("mim_plate_space")
        bottom_space = kit.rules.get("mim_bottom_space", 0.0)
        mim_top_space = kit.rules.get("mim_top_space", 0.0)
        top_space = max(kit.rule(f"{top_metal}_space"), mim_top_space)
        mim, metal = plate.mim, plate.top_metal
        top_x = (plate.top[0] + plate.top[2]) / 2
        gap = max(plate.contact[0] - (top_x + stub / 2), (top_x - stub / 2) - plate.contact[2])
        if gap < top_space - 1e-9:
            raise ValueError(f"{self.name}: a unit of {self.unit:g} um leaves {gap:.3f} um of {top_metal} between "
                             f"its top plate's stub and its bottom plate's contact, under the {top_space:g} um "
                             "that they need")

        # PITCH
        # columns with the plates, top metal and MIMs of neighbours clear of each other
        across = max(plate.bottom[2] - plate.bottom[0] + plate_space,
                     mim[2] + bottom_space - plate.bottom[0], plate.bottom[2] + bottom_space - mim[0],
                     mim[2] - mim[0] + kit.rule("mim_space"),
                     metal[2] - metal[0] + top_space,
                     metal[2] + mim_top_space - mim[0], mim[2] + mim_top_space - metal[0])
        across = round_up(across, grid)

        # rows with the tracks below a row clear of it, and the next row clear of the tracks and stub ends
        pattern = self.layout_pattern()
        tracks = [self.tracks(row) for row in pattern]
        count = max(len(row) for row in tracks)
        pitch = strap + plate_space
        first = min(plate.bottom[1] - plate_space, mim[1] - bottom_space) - strap / 2
        first = math.floor(first / grid + 1e-6) * grid
        last = first - (count - 1) * pitch
        down = max(plate.bottom[3] - (last - strap / 2 - plate_space),
                   mim[3] - (last - strap / 2 - bottom_space),
                   metal[3] - (last - stub / 2 - top_space),
                   mim[3] - (last - stub / 2 - mim_top_space))
        down = round_up(down, grid)

        # UNITS
        # MIM centres on the grid, every unit in the same orientation
        shift = (draw.snap(-(mim[0] + mim[2]) / 2), draw.snap(-(mim[1] + mim[3]) / 2))
        places = {}
        for i, row in enumerate(pattern):
            for j, name in enumerate(row):
                trans = db.DTrans(db.DVector(shift[0] + j * across, shift[1] - i * down))
                top.insert(db.DCellInstArray(plate.cell.cell_index(), trans))
                places[(i, j)] = trans
                if plate.tab:
                    self.draw_tab(top, plate, trans)

        # STUBS
        # top plate and bottom contact each run down in top metal to their net's track below the row,
        # a dummy's to the first track of the dummy net
        def track_y(row, index):
            return shift[1] - row * down + first - index * pitch

        right = None
        for (i, j), trans in places.items():
            nets = self.plates(pattern[i][j])
            for net, source in zip(nets, (plate.top, plate.contact)):
                box = draw.moved(trans, source)
                x = draw.snap((box[0] + box[2]) / 2)
                y = track_y(i, tracks[i].index(net))
                draw.rect(top, kit, top_metal, (x - stub / 2, y - stub / 2, x + stub / 2, box[1] + stub / 2))
                self.draw_via(top, x, y)
                right = x if right is None else max(right, x)

        # TRUNKS
        # One per net left of the array, the nearest first in trunk order. Every strap runs from its trunk
        # to the last column, so that each stub crosses the same straps whatever its place in the row.
        left = min(draw.moved(places[(i, 0)], metal)[0] - top_space for i in range(len(pattern)))
        left = min(left, min(draw.moved(places[(i, 0)], mim)[0] - mim_top_space for i in range(len(pattern))))
        trunk_x = {net: draw.snap(left - stub / 2 - k * (stub + top_space)) for k, net in
                   enumerate(self.trunk_order())}
        reach = {}
        for i, nets in enumerate(tracks):
            for index, net in enumerate(nets):
                y = track_y(i, index)
                x0 = trunk_x[net]
                draw.rect(top, kit, bottom_metal, (x0 - strap / 2, y - strap / 2, right + strap / 2, y + strap / 2))
                self.draw_via(top, x0, y)
                low, high = reach.get(net, (y, y))
                reach[net] = (min(low, y), max(high, y))

        # PORTS
        for net, (low, high) in reach.items():
            x = trunk_x[net]
            draw.rect(top, kit, top_metal, (x - stub / 2, low - stub / 2, x + stub / 2, high + stub / 2))
            draw.label(top, kit, top_metal, net, (x - stub / 2, high - stub / 2, x + stub / 2, high + stub / 2))
        return top

    def draw_tab(self, top, plate, trans):
        kit = self.kit
        tab = trans * db.DBox(*plate.tab)
        pad = trans * db.DBox(*plate.contact)
        draw.rect(top, kit, kit.rule("mim_bottom"), (tab.left, tab.bottom, tab.right, tab.top))
        draw.rect(top, kit, kit.rule("mim_top"), (pad.left, pad.bottom, pad.right, pad.top))
        self.draw_via(top, pad.center().x, pad.center().y)

    def draw_via(self, top, x, y):
        """Single cuts from the bottom-plate metal up to the top metal, each with its own pads."""
        layout = top.layout()
        for via in via_list(self.kit):
            half = via.size / 2
            below = half + via.enclosure_below
            above = half + via.enclosure_above
            draw.rect(top, self.kit, via.below, (x - below, y - below, x + below, y + below))
            draw.rect(top, self.kit, via.above, (x - above, y - above, x + above, y + above))
            top.shapes(layout.layer(*via.cut)).insert(db.DBox(x - half, y - half, x + half, y + half))

    # NETLIST
    def instances(self):
        """(instance name, top net, bottom net) of every unit, terminals in order and then the dummies."""
        counts = {name: 0 for name in [t.name for t in self.terminals] + [DUMMY]}
        found = {name: [] for name in counts}
        for row in self.layout_pattern():
            for name in row:
                key = name or DUMMY
                counts[key] += 1
                found[key].append((f"{key}_{counts[key]}", *self.plates(name)))
        return [unit for key in found for unit in found[key]]

    def netlist(self):
        body = [self.kit.mim_subckt_line(name, top, bottom, self.unit, self.unit)
                for name, top, bottom in self.instances()]
        return "\n".join([f".subckt {self.name} {' '.join(self.ports())}", *body, f".ends {self.name}"]) + "\n"

    def centroids(self):
        """Every terminal's (top net, bottom net) with its unit count, for the centroid check."""
        return {(t.top, t.bottom): t.units for t in self.terminals}

    # SCHEMATIC
    def schematic(self):
        """xschem cell with one part per unit, and its sizes rows."""
        parts = [Part(name, name.rsplit("_", 1)[0], {"c0": top, "c1": bottom})
                 for name, top, bottom in self.instances()]
        value = self.kit.physics.mim_capacitance(self.unit, self.unit) * 1e15
        rows = {}
        for part in parts:
            row = rows.setdefault(part.row, {
                "name": part.row, "kind": self.kit.mim, "w": self.unit, "l": self.unit, "fingers": None,
                "count": 0, "current_ua": None, "value": value,
                "role": "dummy unit" if part.row == DUMMY else f"unit of {part.row}"})
            row["count"] += 1
        return Cell(self.name, [(port, "inout") for port in self.ports()], parts), rows
