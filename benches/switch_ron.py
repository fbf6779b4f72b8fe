import argparse
import concurrent.futures
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time

BENCHES = pathlib.Path(__file__).resolve().parent
REPOSITORY = BENCHES.parent
# run as a script from benches/, so the library is found by path
sys.path.insert(0, str(REPOSITORY))

from sagprim import simulation  # noqa: E402
RUNS = REPOSITORY / "build" / "switch_ron"
PARALLEL_RUNS = 2

# seven time constants with 1 pF in a quarter of the 50 ns phase
PHASE = 50e-9
LOAD = 1e-12
BUDGET = PHASE / 4 / 7 / LOAD

# POINTS
# name, model corner, temperature, supply
POINTS = {
    "sky130": [
        ("tt", "tt", 27, 1.8),
        ("tt_low", "tt", 27, 1.62),
        ("ss_hot", "ss", 85, 1.62),
        ("ff_cold", "ff", -40, 1.8),
        ("ss_cold", "ss", -40, 1.62),
    ],
    "sg13g2": [
        ("tt", "tt", 27, 1.2),
        ("tt_low", "tt", 27, 1.08),
        ("ss_hot", "ss", 85, 1.08),
        ("ff_cold", "ff", -40, 1.2),
        ("ss_cold", "ss", -40, 1.08),
    ],
}

# node voltages each deck steps through
NODES = {"sky130": ["1.04", "0.90"], "sg13g2": ["0.60"]}


class SetupError(Exception):
    pass


def meets_budget(resistance):
    return resistance <= BUDGET


# SETUP
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SetupError("PDK_ROOT is not set; it must name the folder that holds sky130A and ihp-sg13g2")
    return pathlib.Path(value)


def check_setup(root):
    if shutil.which("ngspice") is None:
        raise SetupError("ngspice is not on PATH")
    for kit, points in POINTS.items():
        for _, corner, _, _ in points:
            model_lines(kit, root, corner)
        spiceinit_lines(kit, root)


# MODELS
def model_lines(kit, root, corner):
    try:
        return simulation.model_lines(kit, root, corner)
    except simulation.ModelError as error:
        raise SetupError(str(error)) from None


def spiceinit_lines(kit, root):
    try:
        return simulation.spiceinit_lines(kit, root)
    except simulation.ModelError as error:
        raise SetupError(str(error)) from None


# ONE RUN
def run(kit, name, corner, temperature, supply, root, runs):
    folder = runs / f"{kit}_{name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(BENCHES / kit / "switch_ron.sp", folder / "switch_ron.sp")
    point = [f".param supply={supply} temperature={temperature}"]
    (folder / "corner.spice").write_text("\n".join(model_lines(kit, root, corner) + point) + "\n")
    (folder / ".spiceinit").write_text("\n".join(spiceinit_lines(kit, root)) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "switch_ron.sp"],
            cwd=folder,
            stdout=log,
            stderr=subprocess.STDOUT,
            env=environment,
        )
    elapsed = time.monotonic() - start
    text = (folder / "ngspice.log").read_text(errors="replace")
    return dict(
        kit=kit,
        name=name,
        corner=corner,
        temperature=temperature,
        supply=supply,
        folder=folder,
        elapsed=elapsed,
        **parse(kit, temperature, result.returncode, text),
    )


# PARSE
def parse(kit, temperature, returncode, text):
    if returncode != 0:
        return dict(status=f"failed, exit {returncode}", rows=[])
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if errors:
        return dict(status=f"failed, {errors[0].strip()}", rows=[])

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
        root = pdk_root()
        check_setup(root)
    except SetupError as error:
        print(f"switch_ron: {error}", file=sys.stderr)
        return 2

    options.runs.mkdir(parents=True, exist_ok=True)
    jobs = [(kit, *point) for kit, points in POINTS.items() for point in points]
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = list(pool.map(lambda job: run(*job, root, options.runs), jobs))
    elapsed = time.monotonic() - start
    table(runs)
    print()
    print(f"budget R <= {BUDGET / 1e3:.3f} kOhm (7 R C <= {PHASE / 4 * 1e9:.1f} ns, C = 1 pF)")
    print(f"{len(runs)} runs, {PARALLEL_RUNS} at a time, {elapsed:.1f} s wall")
    print(f"slowest run {max(entry['elapsed'] for entry in runs):.2f} s")
    return 0 if all(entry["status"] == "ok" for entry in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
