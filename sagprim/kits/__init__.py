import importlib
import os
from pathlib import Path

from .base import Kit, KitError, ModelError

# every spelling in use: ours, signoff's and the PDK folders'
KIT_NAMES = {
    "sky130": "sky130",
    "sky130a": "sky130",
    "sg13g2": "sg13g2",
    "ihp-sg13g2": "sg13g2",
    "ihp_sg13g2": "sg13g2",
}

KITS = ("sky130", "sg13g2")


def canonical(name):
    key = str(name).strip().lower()
    if key not in KIT_NAMES:
        raise KitError(f"unknown kit {name!r}: sagprim knows sky130 and sg13g2 "
                       f"(also spelled {', '.join(sorted(set(KIT_NAMES) - set(KITS)))})")
    return KIT_NAMES[key]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A and ihp-sg13g2")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {path} is not a folder")
    return path


def facts(name):
    """A kit's facts without its files, so without PDK_ROOT."""
    module = importlib.import_module(f".{canonical(name)}", __name__)
    return module.make(None)


def load(name):
    module = importlib.import_module(f".{canonical(name)}", __name__)
    kit = module.make(pdk_root())
    kit.require_files()
    return kit


__all__ = ["Kit", "KitError", "ModelError", "KIT_NAMES", "KITS", "canonical", "facts", "load", "pdk_root"]
