import argparse
import sys
import time
from pathlib import Path

import klayout.db as db

from . import devices, kits
from .cells import NAMES, test_cells


def build_kit(kit_name, out, cells=None):
    kit = kits.load(kit_name)
    out = Path(out) / kit.name
    known = test_cells(kit)
    unknown = [name for name in cells or () if name not in known]
    if unknown:
        raise ValueError(f"no test cell {', '.join(unknown)}; known: {', '.join(known)}")
    primitives = [known[name] for name in (cells or NAMES)]
    device_list = [d for p in primitives for d in p.device_list()]
    started = time.time()
    gds = devices.generate(kit, device_list, out / "devices")
    written = []
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for primitive in primitives:
        layout = db.Layout()
        layout.dbu = 0.001
        top = primitive.build(layout, gds)
        path = out / "gds" / f"{primitive.name}.gds"
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(top.cell_index())
        layout.write(str(path), options)
        written.append(path)
        print(f"{kit.name}: {path} {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
    print(f"{kit.name}: layouts in {time.time() - started:.1f} s")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sagprim.build", description="Build the layouts of one kit.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        build_kit(args.kit, args.out, args.cells or None)
    except (kits.KitError, devices.GeneratorError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
