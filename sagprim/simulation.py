import math
import os
import re
import shutil
import subprocess
from pathlib import Path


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
ERROR_LINE = re.compile(r"\s*(error|fatal)\b", re.I)
MEASURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)")


def run_deck(folder, deck, log="ngspice.log", outputs=(), measures=()):
    """Run ngspice on one deck in its folder, one thread; returns its output and the measures asked for.

    The run fails on a missing ngspice, a non-zero exit, an error or fatal line, an output file it did
    not write, or a measure it did not print as a finite number.
    """
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    # stale outputs
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              errors="replace", env=os.environ | {"OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise SimulationError(f"ngspice did not start in {folder}: {error}") from None
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    where = f"its output is in {folder / log}"

    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {done.returncode}"
        raise SimulationError(f"ngspice failed ({reason}), {where}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)}, {where}")
    return text, measured(text, measures, where)


def measured(text, names, where="in its output"):
    """The last value printed for each measure, as name = number."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"measure {match.group(1)} is not a number ({line.strip()}), {where}")
        found[match.group(1).lower()] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"no measure {', '.join(missing)}, {where}")
    return {name: found[name.lower()] for name in names}
