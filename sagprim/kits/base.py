from dataclasses import dataclass, field
from pathlib import Path


class KitError(RuntimeError):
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


@dataclass
class Kit:
    name: str
    signoff_name: str
    pdk_dir: Path
    layers: dict        # name -> (layer, datatype)
    labels: dict        # metal name -> (text layer, pin layer)
    rules: dict         # um
    vias: dict          # name -> Via, bottom up
    metals: list        # metal names, bottom up
    nmos_model: str
    pmos_model: str
    files: dict = field(default_factory=dict)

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
