import argparse
import os
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

# LIMITS
MIN_POINTS = 100
THRESHOLD = 0.5         # the bench switches' vt
# A held output is read as its mean over WINDOW ending GUARD before the hold switch opens, the last
# moment at which a following stage would still sample it.
WINDOW = 2e-9
GUARD = 0.5e-9
# A hold or sampling phase shorter than this is a glitch or a cut record, not a phase
SHORTEST_PHASE = 10e-9


class RecordError(Exception):
    pass


# READING
def read_record(path, names, min_points=MIN_POINTS):
    """Time and the named columns of one wrdata record, refused whole if anything is off."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty")
    header = [word.lower() for word in lines[0]]
    if header[:1] != ["time"]:
        raise RecordError(f"{path}: the first line names no time column, as when wrdata runs without wr_vecnames")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} among {' '.join(header)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise RecordError(f"{path}, line {number}: {len(words)} fields for {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}, line {number}: not a number in {' '.join(words)}") from None
    if len(rows) < min_points:
        raise RecordError(f"{path}: {len(rows)} points, fewer than {min_points}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise at every point")
    return time, {name: data[:, header.index(name)] for name in names}


# PHASES
def crossings(time, clock, rising):
    """Times at which a clock crosses the threshold in one direction, interpolated."""
    above = clock > THRESHOLD
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = [index for index in edges if above[index + 1] == rising]
    found = []
    for index in edges:
        first, second = clock[index], clock[index + 1]
        share = (THRESHOLD - first) / (second - first)
        found.append(float(time[index] + share * (time[index + 1] - time[index])))
    return found


def phases(time, clock, what):
    """(start, end) of every complete high interval of a clock; one open at either end of the record is left out."""
    starts, ends = crossings(time, clock, True), crossings(time, clock, False)
    intervals = []
    for start in starts:
        later = [end for end in ends if end > start]
        if later:
            intervals.append((start, later[0]))
    for start, end in intervals:
        if end - start < SHORTEST_PHASE:
            raise RecordError(f"{what}: a phase of {(end - start) * 1e9:.2f} ns at {start * 1e9:.1f} ns")
    return intervals


def mean_over(time, signal, start, end):
    """Time average of a signal over [start, end], interpolating at both ends."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (end - start))


# HELD SAMPLES
@dataclass
class Held:
    sampled_at: float       # the sampling switch opens
    input_diff: float       # sigp - sign at that moment
    input_common: float     # (sigp + sign)/2 - vref at that moment
    output_diff: float      # outp - outn, mean over the window
    output_common: float    # (outp + outn)/2 - vref, mean over the window


def held_samples(time, columns, what="record"):
    """One reading for every hold phase that follows a sampling phase, in order.

    columns holds v(outp), v(outn), v(vref), v(sigp), v(sign), v(hold) and v(sample). The hold phase that a
    record starts in holds the .ic levels, not a sample, and is not read.
    """
    holds = phases(time, columns["v(hold)"], f"{what}, hold clock")
    samples = phases(time, columns["v(sample)"], f"{what}, sampling clock")
    readings = []
    for start, end in holds:
        before = [sample for sample in samples if sample[1] <= start]
        if not before:
            continue
        sampled_at = before[-1][1]
        if end - start < WINDOW + GUARD:
            raise RecordError(f"{what}: the hold phase at {start * 1e9:.1f} ns is shorter than the reading window")
        value = {name: float(np.interp(sampled_at, time, columns[name])) for name in ("v(sigp)", "v(sign)", "v(vref)")}
        window = (end - GUARD - WINDOW, end - GUARD)
        outp, outn, vref = (mean_over(time, columns[name], *window) for name in ("v(outp)", "v(outn)", "v(vref)"))
        readings.append(Held(
            sampled_at=sampled_at,
            input_diff=value["v(sigp)"] - value["v(sign)"],
            input_common=(value["v(sigp)"] + value["v(sign)"]) / 2 - value["v(vref)"],
            output_diff=outp - outn,
            output_common=(outp + outn) / 2 - vref,
        ))
    return readings


COLUMNS = ("v(outp)", "v(outn)", "v(vref)", "v(sigp)", "v(sign)", "v(hold)", "v(sample)")


def read_held(path, count=None):
    """The held samples of one record, which must hold at least `count` of them."""
    time, columns = read_record(path, COLUMNS)
    readings = held_samples(time, columns, pathlib.Path(path).name)
    if count is not None and len(readings) < count:
        raise RecordError(f"{pathlib.Path(path).name}: {len(readings)} held samples, {count} expected")
    return readings


# POST SCRIPTS
def post_main(name, description, measure, argv=None):
    """Command line of a post script: read the run folder's records and print the figures."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", help="run folder; default $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no run folder, so give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = measure(folder)
    except RecordError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0
