import os
import re
import subprocess
from pathlib import Path


class ModelError(RuntimeError):
    pass


# SKY130: the kit's own .lib section, without parsing the whole library file
SKY130_FILES = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SKY130_SWITCHES = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]


def require(paths):
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ModelError(f"{len(missing)} model file(s) missing, first {missing[0]}; is PDK_ROOT right?")


def model_lines(kit, root, process):
    """Deck lines that load the MOS models of one process corner."""
    if kit == "sky130":
        paths = [root / "sky130A/libs.tech/combined" / name.format(process=process) for name in SKY130_FILES]
        require(paths)
        return [f".param {switch}" for switch in SKY130_SWITCHES] + [f".include {path}" for path in paths]
    if kit == "sg13g2":
        library = root / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
        require([library])
        return [f".lib {library} mos_{process}"]
    raise ModelError(f"no models for kit {kit!r}")


def spiceinit_lines(kit, root):
    # the kit's own .spiceinit spells the path with $PDK, which may name the other kit
    if kit == "sky130":
        lines = ["set ngbehavior=hsa"]
    else:
        osdi = root / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
        require([osdi])
        lines = [f"osdi '{osdi}'"]
    return lines + ["set num_threads=1"]


class SimulationError(RuntimeError):
    pass


# COMMAND BENCHES
COMMAND_ENVIRONMENT = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")


def command_files():
    """Netlist, header and run folder that signoff gives a command bench, each checked."""
    missing = [name for name in COMMAND_ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set, as signoff sets them for a command bench")
    netlist, header = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"])
    for path in (netlist, header):
        if not path.is_file():
            raise SimulationError(f"no file {path}")
    return netlist, header, Path(os.environ["SIGNOFF_DIR"])


# RUNS
def run_deck(folder, deck, log):
    """Run ngspice on one deck in its folder, one thread. A non-zero exit or an error line fails the run."""
    folder = Path(folder)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {done.returncode}"
        raise SimulationError(f"ngspice failed ({reason}), its output is in {folder / log}")
