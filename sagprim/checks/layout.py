from dataclasses import dataclass, field

import klayout.db as db

from .gds import CheckError, read_top

# how far beside a gate edge its source or drain is probed, um
SIDE_PROBE = 0.01


@dataclass
class Finger:
    x: float            # gate centre, um
    y: float
    w: float            # channel width, along y
    l: float            # channel length, along x
    gate: str
    left: str           # source or drain net on each side
    right: str
    diffusion: tuple    # box of its diffusion island, um

    @property
    def sides(self):
        return {self.left, self.right}

    def nets(self):
        return {self.gate, self.left, self.right}

    def tied_off(self):
        return len(self.nets()) == 1

    def where(self):
        return f"x={self.x:.3f} y={self.y:.3f}"


@dataclass
class Extraction:
    kit: object
    cell: str
    layout: object
    top: object
    l2n: object
    layers: dict        # kit layer name -> extraction layer
    fingers: list = field(default_factory=list)
    nets: set = field(default_factory=set)
    regions: dict = field(default_factory=dict)

    def region(self, name):
        """Flat shapes of a kit layer; empty where the layout lacks it."""
        if name not in self.regions:
            index = self.layout.find_layer(*self.kit.layer(name))
            self.regions[name] = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name].merge()
        return self.regions[name]

    def um(self, value):
        return round(value * self.layout.dbu, 6)

    def box(self, box):
        return (self.um(box.left), self.um(box.bottom), self.um(box.right), self.um(box.top))

    def net_at(self, name, x, y):
        """Net name of kit layer `name` at (x, y), or None."""
        net = self.l2n.probe_net(self.layers[name], db.DPoint(x, y))
        return net.expanded_name() if net is not None else None


def flatten(layout, top):
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    cell.copy_tree(top)
    cell.flatten(True)
    return flat, cell


class Connectivity:
    """A cell flattened for KLayout's net extraction, with each kit layer made once."""

    def __init__(self, kit, gds, cell=None):
        layout, top = read_top(gds, cell)
        self.kit = kit
        self.flat, self.top = flatten(layout, top)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, self.top, []))
        self.layers = {}

    def layer(self, name):
        if name not in self.layers:
            index = self.flat.find_layer(*self.kit.layer(name))
            if index is None:
                index = self.flat.layer(*self.kit.layer(name))
            self.layers[name] = self.l2n.make_layer(index, name)
        return self.layers[name]

    def label(self, metal, layer):
        """Name the nets of `layer` by the cell's port labels on `metal`, where it has any."""
        text = self.kit.labels.get(metal)
        index = self.flat.find_layer(*text[0]) if text else None
        if index is not None:
            self.l2n.connect(layer, self.l2n.make_text_layer(index, f"{metal}_text"))


def extract(kit, gds, cell=None):
    """Every MOS finger of the cell with its gate and side nets, named by the cell's labels."""
    nets = Connectivity(kit, gds, cell)
    flat, cell, l2n, layers = nets.flat, nets.top, nets.l2n, nets.layers
    polygons = nets.layer

    diffusion = polygons("diff")
    # the first cut also lands on source, drain and tap
    stack = [polygons(name) for name in kit.conductors]
    poly = stack[0]
    layers["sd"] = diffusion - poly
    l2n.register(layers["sd"], "sd")

    # CONNECTIVITY
    for layer in stack + [layers["sd"]]:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    cut = layers[kit.conductors[1]]
    l2n.connect(cut, layers["sd"])
    if kit.layer("tap") != kit.layer("diff"):
        tap = polygons("tap")
        l2n.connect(tap)
        l2n.connect(cut, tap)
    for metal in kit.labels:
        if metal in layers:
            nets.label(metal, layers[metal])
    l2n.extract_netlist()

    result = Extraction(kit, cell.name, flat, cell, l2n, layers)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"{gds}: no connectivity was extracted for {cell.name}")
    result.nets = {net.expanded_name() for net in circuit.each_net()}

    # FINGERS
    islands = list(result.region("diff").each())
    poly_shapes = result.region("poly")
    gates = result.region("diff") & poly_shapes
    for gate in gates.each():
        if not gate.is_box():
            raise CheckError(f"{cell.name}: a gate at {result.box(gate.bbox())} is not a rectangle")
        box = gate.bbox()
        x0, y0, x1, y1 = result.box(box)
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        above = db.Box(box.center().x, box.top, box.center().x + 1, box.top + 1)
        if poly_shapes.overlapping(db.Region(above)).is_empty():
            raise CheckError(f"{cell.name}: the gate at x={x:.3f} y={y:.3f} does not run vertically, "
                             "which this check does not read")
        gate_net = result.net_at("poly", x, y)
        left = result.net_at("sd", x0 - SIDE_PROBE, y)
        right = result.net_at("sd", x1 + SIDE_PROBE, y)
        if None in (gate_net, left, right):
            raise CheckError(f"{cell.name}: the finger at x={x:.3f} y={y:.3f} has no net on its "
                             f"gate, left or right side ({gate_net}, {left}, {right})")
        # on SG13G2 tap and diffusion share a layer, so the ring's box holds every finger too
        island = next(result.box(p.bbox()) for p in islands if p.inside(box.center()))
        result.fingers.append(Finger(x, y, y1 - y0, x1 - x0, gate_net, left, right, island))
    if not result.fingers:
        raise CheckError(f"{gds}: cell {cell.name} holds no MOS finger")
    result.fingers.sort(key=lambda f: (-f.y, f.x))
    return result


def primitive(kit, cell):
    """The library's primitive that draws `cell`, for its matched devices and body net."""
    from ..cells import test_cells
    known = test_cells(kit)
    if cell not in known:
        raise CheckError(f"no primitive draws a cell named {cell}; known: {', '.join(sorted(known))}")
    return known[cell]


def matches(finger, terminals):
    """True where the finger meets every terminal condition: gate net, and a net on either side."""
    for terminal, net in terminals.items():
        if terminal == "gate" and finger.gate != net:
            return False
        if terminal == "sd" and net not in finger.sides:
            return False
        if terminal not in ("gate", "sd"):
            raise CheckError(f"unknown terminal {terminal!r}: use gate or sd")
    return True


def assign(fingers, devices):
    """Fingers of each named device; a finger may belong to one device at most."""
    owned = {name: [] for name in devices}
    for finger in fingers:
        owners = [name for name, terminals in devices.items() if matches(finger, terminals)]
        if len(owners) > 1:
            raise CheckError(f"the finger at {finger.where()} fits {' and '.join(owners)}")
        if owners:
            owned[owners[0]].append(finger)
    return owned


def rows(fingers):
    """Fingers grouped by gate centre height, top row first, each left to right."""
    grouped = {}
    for finger in fingers:
        grouped.setdefault(round(finger.y, 3), []).append(finger)
    return [sorted(grouped[y], key=lambda f: f.x) for y in sorted(grouped, reverse=True)]
