from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import draw, kits
from .kits import KitError
from .kits.tools import GeneratorError, tail


@dataclass(frozen=True)
class Device:
    name: str           # cell name in the GDS
    kind: str           # nmos, pmos or mim
    w: float            # finger width, or a MIM plate's width, um
    l: float            # gate length, or a MIM plate's length, um
    nf: int = 1         # fingers

    def __post_init__(self):
        if self.kind not in ("nmos", "pmos", "mim"):
            raise ValueError(f"{self.name}: kind must be nmos, pmos or mim, not {self.kind!r}")
        if self.nf < 1 or self.w <= 0 or self.l <= 0:
            raise ValueError(f"{self.name}: w, l and nf must be positive ({self.w}, {self.l}, {self.nf})")
        if self.kind == "mim" and self.nf != 1:
            raise ValueError(f"{self.name}: a MIM capacitor is one plate, not nf={self.nf}")


def check_size(kit, device):
    """Refuse a finger that the kit draws without contacts or cannot simulate."""
    if device.kind == "mim":
        smallest = kit.rule("mim_min")
        if min(device.w, device.l) < smallest - 1e-9:
            raise ValueError(f"{device.name}: MIM plate {device.w:g} x {device.l:g} um is under {kit.name}'s "
                             f"smallest side of {smallest:g} um")
        return
    smallest = kit.rule("min_w")
    if device.w < smallest - 1e-9:
        raise ValueError(f"{device.name}: finger width {device.w:g} um is below {kit.name}'s "
                         f"{smallest:g} um, for which the kit has no model")
    if device.l < kit.rule("min_l") - 1e-9:
        raise ValueError(f"{device.name}: length {device.l:g} um is below {kit.name}'s {kit.rule('min_l'):g} um")
    below, grid = kit.rules.get("fine_w_grid", (0, 0))
    if device.w < below and abs(device.w / grid - round(device.w / grid)) > 1e-6:
        raise ValueError(f"{device.name}: finger width {device.w:g} um under {below:g} um must be a "
                         f"multiple of {grid * 1000:g} nm on {kit.name}")


def generate(kit, devices, outdir):
    """Draw every device of the list in one tool run; returns name -> GDS path."""
    if isinstance(kit, str):
        kit = kits.load(kit)
    for device in devices:
        check_size(kit, device)
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"device names repeat: {names}")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    for device in devices:
        (outdir / f"{device.name}.gds").unlink(missing_ok=True)
    log = kit.generate(devices, outdir)
    paths = {}
    for device in devices:
        path = outdir / f"{device.name}.gds"
        inspect(kit, device, path, log)
        paths[device.name] = path
    return paths


def inspect(kit, device, path, log):
    """Refuse a missing, empty or contact-less device cell."""
    if not path.exists():
        raise GeneratorError(f"{device.name}: the generator wrote no {path.name}\n{tail(log)}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeneratorError(f"{device.name}: {path} is not readable GDS ({error})\n{tail(log)}") from error
    cell = layout.cell(device.name)
    if cell is None or cell.bbox().empty():
        raise GeneratorError(f"{device.name}: cell is empty in {path}\n{tail(log)}")
    if device.kind == "mim":
        inspect_mim(kit, device, cell, log)
        return

    def region(name):
        return draw.region(cell, kit, name)

    diffusion = region("diff")
    gates = region("poly") & diffusion
    if gates.count() != device.nf:
        raise GeneratorError(f"{device.name}: {gates.count()} gates drawn, {device.nf} asked for\n{tail(log)}")
    # both generators draw vertical gates
    first = sorted(gates.each(), key=lambda p: p.bbox().left)[0].bbox()
    finger_w = first.height() * layout.dbu
    finger_l = first.width() * layout.dbu
    if abs(finger_w - device.w) > 0.001 or abs(finger_l - device.l) > 0.001:
        raise GeneratorError(f"{device.name}: finger drawn {finger_w:g} x {finger_l:g} um, "
                             f"asked {device.w:g} x {device.l:g} um")
    for name in kit.contacts:
        if (region(name) & diffusion).is_empty():
            raise GeneratorError(f"{device.name}: no {name} on the diffusion\n{tail(log)}")
    if (region("met1") & diffusion).is_empty():
        raise GeneratorError(f"{device.name}: no metal 1 on the diffusion\n{tail(log)}")


def inspect_mim(kit, device, cell, log):
    """Refuse a MIM cell without its plates, or with a plate of another size than asked."""
    dbu = cell.layout().dbu
    plates = {role: draw.region(cell, kit, kit.rule(role)).merged()
              for role in ("mim_layer", "mim_bottom", "mim_top", "mim_contact")}
    for role, found in plates.items():
        if found.is_empty():
            raise GeneratorError(f"{device.name}: no {kit.rule(role)} drawn\n{tail(log)}")
    mim = plates["mim_layer"]
    if mim.count() != 1 or not next(mim.each()).is_box():
        raise GeneratorError(f"{device.name}: {kit.rule('mim_layer')} is not one rectangle\n{tail(log)}")
    box = mim.bbox()
    width, length = box.width() * dbu, box.height() * dbu
    if abs(width - device.w) > 0.001 or abs(length - device.l) > 0.001:
        raise GeneratorError(f"{device.name}: MIM drawn {width:g} x {length:g} um, "
                             f"asked {device.w:g} x {device.l:g} um")
    if not (mim - plates["mim_bottom"]).is_empty():
        raise GeneratorError(f"{device.name}: the bottom plate ({kit.rule('mim_bottom')}) does not cover the MIM")
    if (plates["mim_top"] & mim).is_empty() or (plates["mim_contact"] & mim).is_empty():
        raise GeneratorError(f"{device.name}: no top plate contact ({kit.rule('mim_contact')} under "
                             f"{kit.rule('mim_top')}) on the MIM")


def load_cell(layout, path, name):
    """Copy device cell `name` from GDS `path` into `layout`; returns the new cell."""
    source = db.Layout()
    source.read(str(path))
    if source.dbu != layout.dbu:
        source.dbu = layout.dbu
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


__all__ = ["Device", "GeneratorError", "KitError", "generate", "load_cell"]
