import argparse
import concurrent.futures
import math
import pathlib
import shutil
import sys
import time

BENCHES = pathlib.Path(__file__).resolve().parent
REPOSITORY = BENCHES.parent
# run as a script from benches/, so the library is found by path
sys.path.insert(0, str(REPOSITORY))

from sagprim import kits, simulation, spec  # noqa: E402

RUNS = REPOSITORY / "build" / "switch_ron"
PARALLEL_RUNS = 2

# seven time constants with 1 pF in a quarter of the 50 ns phase
PHASE = 50e-9
LOAD = 1e-12
BUDGET = PHASE / 4 / 7 / LOAD

# POINTS
# locked corners and crossings by name, in the table's order; supplies and temperatures are the limits files'
POINTS = ("tt", "tt_low", "ss_hot", "ff_cold", "ss_cold")

# node voltages each deck steps through
NODES = {"sky130": ["1.04", "0.90"], "sg13g2": ["0.60"]}


class SetupError(Exception):
    pass


def meets_budget(resistance):
    return resistance <= BUDGET


# SETUP
def points(kit):
    """The table's corners of one kit, each with its process, supply and temperature."""
    try:
        known = {corner.name: corner for corner in spec.corners(kit) + spec.crossings(kit)}
    except spec.SpecError as error:
        raise SetupError(str(error)) from None
    missing = [name for name in POINTS if name not in known]
    if missing:
        raise SetupError(f"{kit}: the limits file has no corner {', '.join(missing)}")
    return [known[name] for name in POINTS]


def setup():
    """Each kit with its points, every model file checked."""
    if shutil.which("ngspice") is None:
        raise SetupError("ngspice is not on PATH")
    found = []
    for name in kits.KITS:
        kit_points = points(name)
        try:
            kit = kits.load(name)
            for point in kit_points:
                kit.model_lines(point.process)
            kit.spiceinit_lines()
        except kits.KitError as error:
            raise SetupError(str(error)) from None
        found.append((kit, kit_points))
    return found


# ONE RUN
def run(kit, point, runs):
    folder = runs / f"{kit.name}_{point.name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(BENCHES / kit.name / "switch_ron.sp", folder / "switch_ron.sp")
    parameters = [f".param supply={point.vdd} temperature={point.temp}"]
    (folder / "corner.spice").write_text("\n".join(kit.model_lines(point.process) + parameters) + "\n")
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")

    start = time.monotonic()
    try:
        text, _ = simulation.run_deck(folder, "switch_ron.sp")
        result = parse(kit.name, point.temp, text)
    except simulation.SimulationError as error:
        result = dict(status=f"failed, {error}", rows=[])
    elapsed = time.monotonic() - start
    return dict(
        kit=kit.name,
        name=point.name,
        corner=point.process,
        temperature=point.temp,
        supply=point.vdd,
        folder=folder,
        elapsed=elapsed,
        **result,
    )


# PARSE
def parse(kit, temperature, text):
    # the temperature ngspice reports must be the one asked for
    try:
        temperatures = [
            float(line.split("=")[1].split()[0])
            for line in text.splitlines()
            if line.startswith("Doing analysis at TEMP")
        ]
    except (IndexError, ValueError):
        return dict(status="unparsed, temperature", rows=[])
    if not temperatures or any(abs(t - temperature) > 1e-6 for t in temperatures):
        return dict(status="unparsed, temperature", rows=[])

    # result lines
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "result":
            continue
        try:
            fields = dict(zip(words[1::2], words[2::2]))
            row = dict(
                node=fields["node"],
                resistance=float(fields["resistance"]),
                nmos=float(fields["nmos"]),
                pmos=float(fields["pmos"]),
            )
        except (KeyError, ValueError):
            return dict(status="unparsed, result line", rows=[])
        if not all(math.isfinite(row[key]) for key in ("resistance", "nmos", "pmos")):
            return dict(status="unparsed, result line", rows=[])
        # a current against the sense would pass the budget as a negative resistance
        if row["resistance"] <= 0:
            return dict(status="failed, resistance not positive", rows=[])
        rows.append(row)
    if [row["node"] for row in rows] != NODES[kit]:
        return dict(status="unparsed, missing nodes", rows=[])
    return dict(status="ok", rows=rows)


# TABLE
def table(runs):
    header = (
        f"{'kit':<7} {'point':<8} {'corner':<6} {'temp C':>6} {'supply V':>8} "
        f"{'node V':>6} {'R kOhm':>9} {'NMOS uA':>9} {'PMOS uA':>9} {'budget':<6}"
    )
    print(header)
    print("-" * len(header))
    for entry in runs:
        start = (
            f"{entry['kit']:<7} {entry['name']:<8} {entry['corner']:<6} "
            f"{entry['temperature']:>6} {entry['supply']:>8.2f}"
        )
        if entry["status"] != "ok":
            print(f"{start} {entry['status']} ({entry['folder']})")
            continue
        for row in entry["rows"]:
            verdict = "meets" if meets_budget(row["resistance"]) else "misses"
            print(
                f"{start} {row['node']:>6} {row['resistance'] / 1e3:>9.2f} "
                f"{row['nmos'] * 1e6:>#9.3g} {row['pmos'] * 1e6:>#9.3g} {verdict:<6}"
            )


def main(arguments=None):
    parser = argparse.ArgumentParser(description="CMOS switch on-resistance at the corners of both kits")
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS, help=f"run folder (default {RUNS})")
    options = parser.parse_args(arguments)

    try:
        found = setup()
    except SetupError as error:
        print(f"switch_ron: {error}", file=sys.stderr)
        return 2

    options.runs.mkdir(parents=True, exist_ok=True)
    jobs = [(kit, point) for kit, points in found for point in points]
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = list(pool.map(lambda job: run(*job, options.runs), jobs))
    elapsed = time.monotonic() - start
    table(runs)
    print()
    print(f"budget R <= {BUDGET / 1e3:.3f} kOhm (7 R C <= {PHASE / 4 * 1e9:.1f} ns, C = 1 pF)")
    print(f"{len(runs)} runs, {PARALLEL_RUNS} at a time, {elapsed:.1f} s wall")
    print(f"slowest run {max(entry['elapsed'] for entry in runs):.2f} s")
    return 0 if all(entry["status"] == "ok" for entry in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
