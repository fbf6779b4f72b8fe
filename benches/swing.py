import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from held import RecordError, post_main, read_held  # noqa: E402

RECORD = "swing.txt"
GAIN_ERROR = 1e-3
LEAST_LEVELS = 3        # per sign: the small-signal level and two of the staircase


def small_signal(readings):
    """Gain and offset of the line through the smallest level of each sign."""
    positive = [held for held in readings if held.input_diff > 0]
    negative = [held for held in readings if held.input_diff < 0]
    for name, side in (("positive", positive), ("negative", negative)):
        if len(side) < LEAST_LEVELS:
            raise RecordError(f"{len(side)} {name} input levels, at least {LEAST_LEVELS} needed")
    low = min(positive, key=lambda held: held.input_diff)
    high = max(negative, key=lambda held: held.input_diff)
    gain = (low.output_diff - high.output_diff) / (low.input_diff - high.input_diff)
    offset = low.output_diff - gain * low.input_diff
    return gain, offset, (low, high)


def reach(levels, what):
    """Output amplitude at which the gain error crosses the limit, from (amplitude, error) in rising amplitude."""
    if not levels:
        raise RecordError(f"{what}: no staircase level")
    if levels[0][1] > GAIN_ERROR:
        return 0.0
    for (inner, inner_error), (outer, outer_error) in zip(levels, levels[1:]):
        if outer_error > GAIN_ERROR:
            return inner + (GAIN_ERROR - inner_error) * (outer - inner) / (outer_error - inner_error)
    raise RecordError(f"{what}: every level up to {levels[-1][0]:.3f} V is within {GAIN_ERROR:.1%}, "
                      f"so the staircase is too short")


def swing(readings):
    """Lines with vpp_diff, twice the smaller reach of the two output signs, and each reach."""
    gain, offset, small = small_signal(readings)
    lines = [f"gain_small = {gain:.6f}"]
    if not np.isfinite(gain) or gain == 0:
        return lines + ["vpp_diff = 0", "swing: no small-signal gain, so no level is within the limit"]
    reaches = {}
    for name, sign in (("pos", 1), ("neg", -1)):
        levels = []
        for held in readings:
            ideal = gain * held.input_diff
            if any(held is reference for reference in small) or np.sign(ideal) != sign:
                continue
            levels.append((abs(ideal), abs(held.output_diff - offset - ideal) / abs(ideal)))
        reaches[name] = reach(sorted(levels), f"{name} output")
    lines += [f"reach_{name}_v = {value:.4f}" for name, value in reaches.items()]
    lines.append(f"vpp_diff = {2 * min(reaches.values()):.4f}")
    return lines


def measure(folder):
    return swing(read_held(pathlib.Path(folder) / RECORD))


def main(argv=None):
    return post_main("swing", "Differential swing at 0.1 % gain error from the swing bench.", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
