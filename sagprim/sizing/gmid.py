import argparse
import concurrent.futures
import math
import pathlib
import shutil
import sys
import time

import numpy

from sagprim import kits, spec
from sagprim.kits import KitError, ModelError, canonical
from sagprim.simulation import SimulationError, run_deck

TABLES = pathlib.Path(__file__).resolve().parent / "tables"
RUNS = pathlib.Path("build") / "gmid"
WIDTH = 2.0  # um, finger of the switches, and the triode sweep's
WIDTHS = (1.0, 2.0, 4.0, 8.0)  # um, finger widths swept; a finger between two is read between their tables
TRIODE_VDS = 0.01

HEADER = "l,vds,vsb,vgs,id,gm,gds,vth,vdsat,cgg,cgd,cdb"
COLUMNS = HEADER.split(",")


class TableError(RuntimeError):
    pass


# POINTS
# every locked corner and crossing shares a table with the first corner of its process and temperature
def corners(kit):
    """Corner or crossing name -> table point, supply."""
    found, named = {}, {}
    for corner in spec.corners(kit) + spec.crossings(kit):
        key = (corner.process, corner.temp)
        named.setdefault(key, corner.name)
        found[corner.name] = (named[key], corner.vdd)
    return found


def points(kit):
    """Table point -> process, temperature."""
    shared = corners(kit)
    return {corner.name: (corner.process, corner.temp)
            for corner in spec.corners(kit) + spec.crossings(kit) if shared[corner.name][0] == corner.name}


def locked(kit):
    return tuple(corner.name for corner in spec.corners(kit))


def crossings(kit):
    return tuple(corner.name for corner in spec.crossings(kit))


def grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [round(start + index * step, 6) for index in range(count + 1)]


# DECK
def deck(kit, device, process, temperature):
    sweep = kit.sweep
    sign = 1 if kit.polarity(device) == "n" else -1
    lines = [f"gm/Id sweep, {kit.name} {device}, {process} at {temperature} C"]
    lines += kit.model_lines(process)
    lines += [f".temp {temperature}", "vd d 0 0", "vg g 0 0", "vb b 0 0"]
    names = {(length, width): instance(index, column) for index, length in enumerate(sweep.lengths)
             for column, width in enumerate(WIDTHS)}
    for (length, width), name in names.items():
        lines.append(kit.subckt_line(name, "d", "g", "0", "b", kit.polarity(device), width, length, 1))
    names = list(names.values())
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=6"]
    saves = []
    for name in names:
        saves += kit.probes(device, name).values()
    lines.append("save " + " ".join(saves))

    start, stop, step = sweep.vgs
    for vsb in sweep.vsb:
        for vds in sweep.vds:
            lines.append(f"alter vb dc={-sign * vsb}")
            lines.append(f"alter vd dc={sign * vds}")
            lines.append(f"dc vg {sign * start} {sign * stop} {sign * step}")
            for name in names:
                vectors = " ".join(kit.probes(device, name).values())
                lines.append(f"wrdata sat_{name}_{vds}_{vsb}.txt {vectors}")
            lines.append("destroy all")

    start, stop, step = sweep.triode_vgs
    lines.append(f"alter vd dc={sign * TRIODE_VDS}")
    triode = instance(0, WIDTHS.index(WIDTH))
    for vsb in grid(*sweep.triode_vsb):
        lines.append(f"alter vb dc={-sign * vsb}")
        lines.append(f"dc vg {sign * start} {sign * stop} {sign * step}")
        vectors = " ".join(kit.probes(device, triode).values())
        lines.append(f"wrdata triode_{triode}_{vsb}.txt {vectors}")
        lines.append("destroy all")
    lines += ["echo sweeps done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def instance(length_index, width_index):
    return f"l{length_index}w{width_index}"


def table_name(device, width, point):
    return f"{device}_w{width:g}_{point}.csv"


# RUN
def run(kit, device, point, runs, out):
    """Sweep one device at one table point and write its table under out/KIT."""
    process, temperature = points(kit.name)[point]
    folder = runs / kit.name / f"{device}_{point}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        deck_text = deck(kit, device, process, temperature)
        (folder / "sweep.sp").write_text(deck_text)
        (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
    except ModelError as error:
        raise TableError(str(error)) from None

    # every file the deck writes
    records = [line.split()[1] for line in deck_text.splitlines() if line.startswith("wrdata ")]
    try:
        output, _ = run_deck(folder, "sweep.sp", outputs=records)
    except SimulationError as error:
        raise TableError(str(error)) from None
    if "sweeps done" not in output:
        raise TableError(f"ngspice stopped before the end of its sweeps in {folder}")
    count = 0
    for width in WIDTHS:
        rows = collect(kit, device, folder, width)
        write(out / kit.name / table_name(device, width, point), kit.name, device, process, temperature, width, rows)
        count += len(rows)
    return count


def read_wrdata(path, names):
    text = path.read_text().split("\n")
    data = numpy.loadtxt(text[1:]) if len(text) > 2 else None
    if data is None or data.ndim != 2 or data.shape[1] != 1 + len(names):
        raise TableError(f"{path} does not hold {len(names)} vectors")
    return data


def collect(kit, device, folder, width):
    """Rows of one finger width; the triode sweep belongs to the switches' width alone."""
    sweep = kit.sweep
    column = WIDTHS.index(width)
    keys = list(kit.probes(device, instance(0, column)))
    rows = []

    def convert(length, vds, vsb, line):
        values = dict(zip(keys, line[1:]))
        return [
            length, vds, vsb, round(abs(line[0]), 6),
            abs(values["id"]) / width,
            values["gm"] / width,
            values["gds"] / width,
            abs(values["vth"]),
            abs(values["vdsat"]),
            (values["cgg"] + values["cgso"] + values["cgdo"]) / width,
            (abs(values["cgd"]) + values["cgdo"]) / width,
            values["cdb"] / width,
        ]

    for vsb in sweep.vsb:
        for vds in sweep.vds:
            for index, length in enumerate(sweep.lengths):
                data = read_wrdata(folder / f"sat_{instance(index, column)}_{vds}_{vsb}.txt", keys)
                rows += [convert(length, vds, vsb, line) for line in data]
    if width == WIDTH:
        for vsb in grid(*sweep.triode_vsb):
            data = read_wrdata(folder / f"triode_{instance(0, column)}_{vsb}.txt", keys)
            rows += [convert(sweep.lengths[0], TRIODE_VDS, vsb, line) for line in data]
    return rows


def write(path, kit, device, process, temperature, width, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        "# generated by python -m sagprim.sizing.gmid from ngspice sweeps; do not edit",
        f"# {kit} {device}, {process} at {temperature} C, one finger W = {width:g} um; id, gm, gds, cgg, cgd, cdb per um of W",
        HEADER,
    ]
    for row in rows:
        lines.append(",".join(format_value(value) for value in row))
    path.write_text("\n".join(lines) + "\n")


def format_value(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


# READ
class Curve:
    """One vgs sweep at fixed l, vds and vsb."""

    def __init__(self, columns):
        order = numpy.argsort(columns["vgs"])
        self.columns = {key: numpy.asarray(values)[order] for key, values in columns.items()}

    def at_vgs(self, key, vgs):
        vgs_values = self.columns["vgs"]
        if not vgs_values[0] - 1e-9 <= vgs <= vgs_values[-1] + 1e-9:
            raise TableError(f"vgs {vgs:.3f} V is outside the table ({vgs_values[0]:.3f} to {vgs_values[-1]:.3f} V)")
        return float(numpy.interp(vgs, vgs_values, self.columns[key]))

    def vgs_for(self, key, value):
        """vgs at which a monotonic column takes a value (log scale for id)."""
        values = self.columns[key]
        vgs_values = self.columns["vgs"]
        if key == "id":
            positive = values > 0
            values, vgs_values, value = numpy.log(values[positive]), vgs_values[positive], math.log(value)
        if key == "gm_id":
            values, vgs_values = values[::-1], vgs_values[::-1]
        monotonic = numpy.all(numpy.diff(values) > 0)
        if not monotonic:
            # keep the strictly rising part from the start of the sweep
            keep = numpy.concatenate([[True], numpy.cumprod(numpy.diff(values) > 0).astype(bool)])
            values, vgs_values = values[keep], vgs_values[keep]
        if not values[0] <= value <= values[-1]:
            raise TableError(f"{key} outside the table")
        return float(numpy.interp(value, values, vgs_values))


class Lookup:
    """Operating points from a blend of curves; a subclass says how curves are blended."""

    # neighbours on the vds and vsb grid, with weights
    def _weights(self, grid_values, value, name):
        if not grid_values[0] - 1e-9 <= value <= grid_values[-1] + 1e-9:
            raise TableError(f"{name} {value:.3f} V is outside the table ({grid_values[0]} to {grid_values[-1]} V)")
        for low, high in zip(grid_values, grid_values[1:]):
            if value <= high + 1e-9:
                fraction = (value - low) / (high - low)
                return [(low, 1 - fraction), (high, fraction)]
        return [(grid_values[-1], 1.0)]

    def _length(self, length):
        for known in self.lengths:
            if abs(known - length) < 1e-9:
                return known
        raise TableError(f"l {length} um is not a tabulated length ({', '.join(map(str, self.lengths))} um)")

    def at_vgs(self, length, vds, vsb, vgs):
        """Every column at a gate voltage (magnitudes for a PMOS)."""
        point = {key: self._blend(length, vds, vsb, lambda curve, key=key: curve.at_vgs(key, vgs))
                 for key in ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd", "cdb")}
        point["vgs"] = vgs
        return point

    def vgs_at_current(self, length, vds, vsb, current_density):
        # the blended curve is monotonic in vgs, so bisect on it
        low, high = self.sweep.vgs[0], self.sweep.vgs[1]
        density = lambda vgs: self._blend(length, vds, vsb, lambda curve: curve.at_vgs("id", vgs))
        if not density(low) <= current_density <= density(high):
            raise TableError(f"{self.device}: {current_density:.3g} A/um at l {length} is outside the table")
        for _ in range(40):
            middle = 0.5 * (low + high)
            if density(middle) < current_density:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def at_current(self, length, vds, vsb, current_density):
        return self.at_vgs(length, vds, vsb, self.vgs_at_current(length, vds, vsb, current_density))

    def at_gm_id(self, length, vds, vsb, gm_id):
        """Operating point where gm/Id takes a value."""
        start, stop, step = self.sweep.vgs
        ratio = lambda vgs: (lambda p: p["gm"] / p["id"])(self.at_vgs(length, vds, vsb, vgs))
        # gm/Id falls monotonically only above its peak, which the table's low end may pass
        low = max(grid(start, stop, step), key=ratio)
        high = stop
        if not ratio(high) <= gm_id <= ratio(low):
            raise TableError(f"{self.device}: gm/Id {gm_id} at l {length} is outside the table "
                             f"({ratio(high):.1f} to {ratio(low):.1f} /V)")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if ratio(middle) > gm_id:
                low = middle
            else:
                high = middle
        return self.at_vgs(length, vds, vsb, 0.5 * (low + high))


class Table(Lookup):
    """One finger width's table, as swept."""

    def __init__(self, kit, device, point, folder=None, width=WIDTH):
        facts = kits.facts(kit)
        self.kit = facts.name
        try:
            self.polarity = facts.polarity(device)
        except KitError as error:
            raise TableError(str(error)) from None
        known = points(self.kit)
        if point not in known:
            raise TableError(f"no table point {point!r}; known: {', '.join(known)}")
        if width not in WIDTHS:
            swept = ", ".join(f"{known:g}" for known in WIDTHS)
            raise TableError(f"no table at a finger width of {width:g} um; swept: {swept} um")
        self.device = device
        self.point = point
        self.width = width
        self.path = pathlib.Path(folder or TABLES) / self.kit / table_name(device, width, point)
        self.rows = load(self.path)
        self.sweep = sweep = facts.sweep
        self.lengths = sweep.lengths
        self.vds_grid = sweep.vds
        self.vsb_grid = sweep.vsb
        self.curves = {}
        for row in self.rows:
            key = (row["l"], row["vds"], row["vsb"])
            self.curves.setdefault(key, []).append(row)
        self.curves = {key: Curve(columns_of(rows)) for key, rows in self.curves.items()}
        for length in self.lengths:
            for vds in self.vds_grid:
                for vsb in self.vsb_grid:
                    if (length, vds, vsb) not in self.curves:
                        raise TableError(f"{self.path}: no sweep at l {length}, vds {vds}, vsb {vsb}")
        for vsb in grid(*sweep.triode_vsb) if width == WIDTH else ():
            if (self.lengths[0], TRIODE_VDS, vsb) not in self.curves:
                raise TableError(f"{self.path}: no triode sweep at vsb {vsb}")

    def _blend(self, length, vds, vsb, function):
        length = self._length(length)
        total = 0.0
        for vds_node, vds_weight in self._weights(self.vds_grid, vds, "vds"):
            for vsb_node, vsb_weight in self._weights(self.vsb_grid, vsb, "vsb"):
                weight = vds_weight * vsb_weight
                if weight:
                    total += weight * function(self.curves[(length, vds_node, vsb_node)])
        return total

    def triode(self, key, vgs, vsb):
        """A column of the deep-triode sweep at the shortest length."""
        if self.width != WIDTH:
            raise TableError(f"{self.path}: no triode sweep; the switches' {WIDTH:g} um table holds it")
        sweep = self.sweep
        total = 0.0
        for vsb_node, weight in self._weights(grid(*sweep.triode_vsb), vsb, "vsb"):
            if weight:
                curve = self.curves[(self.lengths[0], TRIODE_VDS, vsb_node)]
                total += weight * curve.at_vgs(key, vgs)
        return total

    def conductance(self, vgs, vsb):
        """Channel conductance per um of W at the shortest length, in deep triode."""
        return self.triode("id", vgs, vsb) / TRIODE_VDS


def columns_of(rows):
    return {key: [row[key] for row in rows] for key in COLUMNS}


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"no gm/Id table {path}; run python -m sagprim.sizing.gmid")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != HEADER:
        raise TableError(f"{path}: the header is not {HEADER}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}: garbled row {number}: {line[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}: row {number} is not finite")
        rows.append(dict(zip(COLUMNS, values)))
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


class Between(Lookup):
    """A finger width between two swept ones, read linearly in width between their tables."""

    def __init__(self, narrow, wide, width):
        self.narrow, self.wide, self.width = narrow, wide, width
        self.fraction = (width - narrow.width) / (wide.width - narrow.width)
        for key in ("kit", "polarity", "device", "point", "sweep", "lengths", "vds_grid", "vsb_grid"):
            setattr(self, key, getattr(narrow, key))

    def _blend(self, length, vds, vsb, function):
        return (1 - self.fraction) * self.narrow._blend(length, vds, vsb, function) \
            + self.fraction * self.wide._blend(length, vds, vsb, function)


_CACHE = {}


def swept(kit, device, point, width):
    key = (canonical(kit), device, point, width)
    if key not in _CACHE:
        _CACHE[key] = Table(*key[:3], width=width)
    return _CACHE[key]


def table(kit, device, point, width=WIDTH):
    """The table of one finger width; a finger narrower than the narrowest swept is read at that one."""
    if not width > 0 or width > WIDTHS[-1] + 1e-9:
        raise TableError(f"a finger of {width:g} um is outside the swept widths ({WIDTHS[0]:g} to {WIDTHS[-1]:g} um)")
    if width <= WIDTHS[0] + 1e-9:
        return swept(kit, device, point, WIDTHS[0])
    for narrow, wide in zip(WIDTHS, WIDTHS[1:]):
        if abs(width - narrow) < 1e-9:
            return swept(kit, device, point, narrow)
        if narrow < width < wide - 1e-9:
            return Between(swept(kit, device, point, narrow), swept(kit, device, point, wide), width)
    return swept(kit, device, point, WIDTHS[-1])


# MAIN
def main(arguments=None):
    parser = argparse.ArgumentParser(description="gm/Id tables of both kits by ngspice sweeps")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="table folder, one subfolder per kit")
    parser.add_argument("--kit", action="append", help="one kit (default both)")
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    try:
        loaded = [kits.load(kit) for kit in (options.kit or kits.KITS)]
        jobs = [(kit, device, point) for kit in loaded for device in kit.devices.values() for point in points(kit.name)]
    except (KitError, spec.SpecError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    start = time.monotonic()
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(run, *job, options.runs.resolve(), options.out): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            kit, device, point = futures[future]
            try:
                print(f"{kit.name} {device} {point}: {future.result()} rows")
            except TableError as error:
                failed += 1
                print(f"{kit.name} {device} {point}: {error}", file=sys.stderr)
    print(f"{len(jobs)} sweeps, {options.jobs} at a time, {time.monotonic() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
