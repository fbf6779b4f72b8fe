import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[2] / "benches"


def load(name):
    """A script of benches/ as a module; benches/ goes on the path first, as when the script runs."""
    if sys.path[0] != str(BENCHES):
        sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# KNOWN LOOPS
# written from the loop's own equation, not taken from a script under test
def true_margin(gain, first_pole, second_pole):
    """Phase margin in degrees and crossover of gain / ((1 + jf/first)(1 + jf/second)), by bisection.

    The crossover comes in the poles' unit, Hz or rad/s.
    """
    low, high = 1e-3, 1e14
    for _ in range(300):
        middle = math.sqrt(low * high)
        if gain / (math.hypot(1, middle / first_pole) * math.hypot(1, middle / second_pole)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(middle / first_pole) + math.atan(middle / second_pole)), middle


# COMMAND BENCHES
def run_command(name, folder, netlist, kit, values, environment=None):
    """A command bench of benches/ as signoff starts it, on a header of .param lines from values."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n" + "".join(f".param {key}={value:.10g}\n" for key, value in values.items()))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    settings = {
        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder),
        "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1",
    } | (environment or {})
    merged = {key: value for key, value in (os.environ | settings).items() if value is not None}
    return subprocess.run([sys.executable, str(BENCHES / f"{name}.py"), kit], capture_output=True, text=True,
                          cwd=BENCHES.parent, env=merged)


def changed(source, folder, old, new):
    """A copy of a case netlist with one text replaced, which must be there."""
    text = source.read_text()
    assert old in text
    path = folder / "changed.spice"
    path.write_text(text.replace(old, new, 1))
    return path


# RECORDED RUNS
def printed_figures(path, bench):
    """Figures per corner from a recorded signoff sim output, its lines 'BENCH CORNER: name=value, ...'."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"{bench} (\w+): (.*)", line)
        if match:
            found[match.group(1)] = {name: float(value) for name, value in
                                     (item.split("=") for item in match.group(2).split(", "))}
    return found
