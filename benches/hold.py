import argparse
import os
import pathlib
import re
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
REPOSITORY = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(REPOSITORY))

from held import RecordError, read_held  # noqa: E402
from sagprim import spec  # noqa: E402
from sagprim.kits import KitError, canonical  # noqa: E402
from sagprim.simulation import SimulationError, command_files, run_deck  # noqa: E402

# RUN FILES
DECK = "hold.sp"
LOG = "hold.log"
RECORD = "hold_{shift}.txt"

# the deck's loop over input common modes, in mV from vref
LOOP = re.compile(r"^\s*foreach\s+shift\s+(.+)$", re.M)

LEVELS = ("neg", "zero", "pos")     # by the sign of the held output, in the deck's order
SIDES = {-10: "low", 0: "mid", 10: "high"}
# The sampled input must lie within this of what the deck says, or the deck and this script disagree.
INPUT_TOLERANCE = 1e-4


class HoldError(Exception):
    pass


# DECK
def deck_text(kit):
    path = BENCHES / kit / DECK
    if not path.is_file():
        raise HoldError(f"no deck {path}")
    return path.read_text()


def shifts(text):
    """Input common modes of the deck's loop, in mV."""
    found = LOOP.findall(text)
    if len(found) != 1:
        raise HoldError(f"the hold deck has {len(found)} 'foreach shift' lines, one expected")
    try:
        return [int(word) for word in found[0].split()]
    except ValueError:
        raise HoldError(f"the hold deck's loop is not in whole mV: {found[0]}") from None


def yield_shift(text):
    """The input common mode that the mismatch samples run at."""
    found = re.findall(r"^\.param\s.*\byield_shift\s*=\s*(-?\d+)\b", text, re.M | re.I)
    if len(found) != 1:
        raise HoldError("the hold deck has no single .param yield_shift")
    return int(found[0])


def run_deck_text(text, header, netlist, sample):
    """The deck with the run's models and cells, and the samples' single input common mode."""
    title, _, body = text.partition("\n")
    if sample:
        body = LOOP.sub(f"foreach shift {yield_shift(text)}", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


# FIGURES
def readings_of(records, vin):
    """Output common mode of each level at each shift, mV, checked against what the deck sampled."""
    found = {}
    for shift, held in records.items():
        if len(held) != len(LEVELS):
            raise HoldError(f"input common mode {shift:+d} mV: {len(held)} held samples, {len(LEVELS)} expected")
        for level, sample in zip(LEVELS, held):
            # the flip-around stage inverts, so a positive input holds a negative output
            expected = {"neg": vin, "zero": 0.0, "pos": -vin}[level]
            if abs(sample.input_diff - expected) > INPUT_TOLERANCE:
                raise HoldError(f"input common mode {shift:+d} mV, level {level}: sampled "
                                f"{sample.input_diff:.4f} V, the deck gives {expected:.4f} V")
            if abs(sample.input_common - shift * 1e-3) > INPUT_TOLERANCE:
                raise HoldError(f"level {level}: sampled common mode {sample.input_common * 1e3:+.2f} mV "
                                f"where the deck gives {shift:+d} mV")
            found[shift, level] = sample.output_common * 1e3
    return found


def figures(readings, limit_mv):
    """Figure lines from the readings in mV, keyed (shift, level)."""
    if not readings:
        raise HoldError("no reading")
    lines = []
    for (shift, level), value in sorted(readings.items()):
        lines.append(f"cm_{SIDES.get(shift, shift)}_{level}_mv = {value:.4f}")
    worst = max(readings, key=lambda key: abs(readings[key]))
    error = abs(readings[worst])
    lines += [f"cm_error_mv = {error:.4f}", f"cm_within = {1 if error <= limit_mv else 0}"]
    shifts_found = sorted({shift for shift, _ in readings})
    if len(shifts_found) > 1:
        low, high = shifts_found[0], shifts_found[-1]
        # mean over the levels, per 10 mV of input common mode
        slopes = [(readings[high, level] - readings[low, level]) / (high - low) * 10 for level in LEVELS]
        lines.append(f"cm_shift_mv = {sum(slopes) / len(slopes):.4f}")
    return lines, worst


def worse_side(readings):
    """The shift, other than zero, whose worst reading is larger."""
    sides = sorted({shift for shift, _ in readings if shift != 0})
    if len(sides) != 2:
        raise HoldError(f"readings at {len(sides)} shifts beside zero, two needed to find the worse side")
    worst = {side: max(abs(value) for (shift, _), value in readings.items() if shift == side) for side in sides}
    if worst[sides[0]] == worst[sides[1]]:
        raise HoldError("both sides read the same, so neither is worse")
    return max(sides, key=worst.get)


def measure(folder, text, sample, limit_mv):
    vin = deck_vin(text)
    chosen = [yield_shift(text)] if sample else shifts(text)
    records = {shift: read_held(folder / RECORD.format(shift=shift)) for shift in chosen}
    readings = readings_of(records, vin)
    lines, worst = figures(readings, limit_mv)
    lines.append(f"hold: worst reading at input common mode {worst[0]:+d} mV, level {worst[1]}")
    if not sample:
        side = worse_side(readings)
        lines.append(f"worse_side_mv = {side}")
        lines.append(f"yield_side_ok = {1 if side == yield_shift(text) else 0}")
    return lines


def deck_vin(text):
    found = re.findall(r"^\.param\s.*\bvin\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if len(found) != 1:
        raise HoldError("the hold deck has no single .param vin")
    return float(found[0])


# MAIN
def environment():
    netlist, header, folder = command_files()
    # signoff sets SIGNOFF_SEED, empty at a corner, for every mismatch sample
    return netlist, header, folder, bool(os.environ.get("SIGNOFF_SEED"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold-phase output common mode, a signoff command bench.")
    parser.add_argument("kit")
    parser.add_argument("--measure", metavar="FOLDER", help="only read the records already in FOLDER")
    parser.add_argument("--sample", action="store_true", help="with --measure: a mismatch sample's records")
    arguments = parser.parse_args(argv)
    try:
        kit = canonical(arguments.kit)
        text = deck_text(kit)
        limit_mv = spec.bound(kit, "cm_error", "max")
        if arguments.measure:
            folder, sample = pathlib.Path(arguments.measure), arguments.sample
        else:
            netlist, header, folder, sample = environment()
            (folder / DECK).write_text(run_deck_text(text, header, netlist, sample))
            for shift in shifts(text) + [yield_shift(text)]:
                (folder / RECORD.format(shift=shift)).unlink(missing_ok=True)
            run_deck(folder, DECK, LOG)
        lines = measure(folder, text, sample, limit_mv)
    except (HoldError, RecordError, SimulationError, KitError, spec.SpecError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
