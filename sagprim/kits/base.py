from dataclasses import dataclass, field
from pathlib import Path


class KitError(RuntimeError):
    pass


class ModelError(KitError):
    pass


@dataclass
class Via:
    cut: tuple          # layer, datatype
    size: float         # cut edge, um
    space: float        # cut to cut
    below: str          # metal names
    above: str
    enclosure_below: float
    enclosure_above: float


@dataclass(frozen=True)
class Sweep:
    """Grid of the gm/Id sweeps, V and um."""
    lengths: tuple
    vds: tuple
    vsb: tuple
    vgs: tuple          # start, stop, step
    triode_vsb: tuple
    triode_vgs: tuple


@dataclass(frozen=True)
class Physics:
    """Hand-design constants that the models give only indirectly."""
    cox: float              # F/um2, from the gate capacitance at full drive
    overlap: float          # F per um of W, each side
    length_offset: float    # um, drawn minus effective length
    mim: float              # F/um2
    mim_grow: float = 0.0   # um the MIM model adds to each side
    mim_edge: float = 0.0   # F/um of perimeter

    def mim_capacitance(self, width, length):
        """F of one MIM plate from the model's area, grown edge and perimeter terms."""
        return (self.mim * (width + self.mim_grow) * (length + self.mim_grow)
                + self.mim_edge * 2 * (width + length))


@dataclass
class Kit:
    name: str
    signoff_name: str
    folder: str                 # below PDK_ROOT
    root: Path | None           # None: facts only, no kit files
    layers: dict                # name -> (layer, datatype)
    labels: dict                # metal name -> (text layer, pin layer)
    rules: dict                 # um
    vias: dict                  # name -> Via, bottom up
    metals: list                # metal names, bottom up
    nmos_model: str
    pmos_model: str
    devices: dict               # n, p -> device name in the tables and schematics
    mim: str
    supply: float               # rated, V
    min_width: float            # um, narrowest device the sizing draws (models and contacts)
    physics: Physics
    sweep: Sweep
    symbols: dict               # n, p, cap -> xschem symbol
    netlist_scale: float        # netlist w and l unit in um
    finger_key: str             # fingers parameter of a MOS instance
    isolated_pwell: bool        # a p-well of its own under an NMOS
    ring: dict                  # guard ring stack
    well_ring: dict             # n-well tie ring around PMOS
    conductors: list            # bottom up from poly; the first cut also lands on diffusion
    mos_line: str               # MOS instance of our own netlists, as the kit's xschem symbols write it
    mos_properties: str         # xschem properties of a MOS
    mim_properties: str         # and of a MIM capacitor
    mim_line: str               # MIM instance of our own netlists, top plate first
    probe_device: str           # operating-point name of the model device inside a MOS instance
    probe_vectors: dict         # column -> operating-point vector
    own_checks: tuple = ()
    file_names: dict = field(default_factory=dict)   # key -> path below the kit folder

    @property
    def pdk_dir(self):
        if self.root is None:
            raise KitError(f"kit {self.name}: loaded for its facts only, without PDK_ROOT")
        return self.root / self.folder

    @property
    def contacts(self):
        """Cuts from diffusion up to metal 1, as the ring stacks them."""
        return tuple(cut for cut, *_ in self.ring["cuts"])

    @property
    def files(self):
        return {key: self.pdk_dir / name for key, name in self.file_names.items()}

    def require_files(self):
        missing = [str(path) for path in self.files.values() if not Path(path).exists()]
        if missing:
            raise KitError(f"kit {self.name}: missing file {', '.join(missing)}")

    def layer(self, name):
        return self.layers[name]

    def rule(self, name):
        return self.rules[name]

    def via_between(self, lower, upper):
        """Vias from metal `lower` up to metal `upper`, in order."""
        stack = []
        index = self.metals.index(lower)
        while self.metals[index] != upper:
            below = self.metals[index]
            stack.append(next(v for v in self.vias.values() if v.below == below))
            index += 1
        return stack

    def polarity(self, device):
        for polarity, name in self.devices.items():
            if name == device:
                return polarity
        raise KitError(f"no device {device!r} in kit {self.name}; known: {', '.join(self.devices.values())}")

    def require(self, paths):
        missing = [str(path) for path in paths if not Path(path).is_file()]
        if missing:
            raise ModelError(f"{len(missing)} model file(s) missing, first {missing[0]}; is PDK_ROOT right?")

    # PER KIT
    def model_lines(self, process):
        """Deck lines that load the MOS models of one process corner."""
        raise NotImplementedError

    def spiceinit_lines(self):
        raise NotImplementedError

    def probes(self, device, name):
        """Operating-point vectors of a MOS instance, by column."""
        inner = self.probe_device.format(name=name, device=device)
        return {column: f"{inner}[{vector}]" for column, vector in self.probe_vectors.items()}

    def subckt_line(self, name, drain, gate, source, body, polarity, width, length, fingers):
        """A MOS line of our own subcircuits and decks, as the kit's xschem symbols netlist it."""
        model = self.nmos_model if polarity == "n" else self.pmos_model
        return self.mos_line.format(name=name, drain=drain, gate=gate, source=source, body=body, model=model,
                                    width=width, length=length, fingers=fingers)

    def mim_subckt_line(self, name, top, bottom, width, length):
        """A MIM line of our own subcircuits, top plate first, as the kit's xschem symbol netlists it."""
        return self.mim_line.format(name=name, top=top, bottom=bottom, model=self.mim, width=width, length=length)

    def properties(self, name, size):
        """xschem instance properties of a sizes-table row."""
        template = self.mim_properties if size["kind"] == self.mim else self.mos_properties
        return template.format(name=name, kind=size["kind"], width=size["w"], length=size["l"],
                               fingers=size["fingers"])

    def generate(self, devices, outdir):
        """Draw every device of the list in one run of the kit's generator; returns the log."""
        raise NotImplementedError

    def join_gates(self, geometry):
        """Shapes that join a unit's gates, in the unit's own um, metal 1 bar first."""
        raise NotImplementedError
