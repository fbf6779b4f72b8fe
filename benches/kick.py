import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from held import RecordError, post_main, read_record  # noqa: E402
from step import last_edge  # noqa: E402

# KICKS
# figure prefix, record, mode of the outputs that the kick excites
KICKS = (("diff", "kick_diff.txt", "differential"),
         ("cm", "kick_cm.txt", "common"),
         ("clocked", "kick_clocked.txt", "differential"))
COLUMNS = ("v(outp)", "v(outn)", "v(platep)", "v(platen)")

# WINDOWS
# The early window opens DELAY after the kick, about two periods of the 225 MHz ring of review R21, so
# that it holds the kick's own decay; the late window is the record's last WINDOW.
DELAY = 10e-9
WINDOW = 100e-9
TIME_STEP = 0.1e-9
STEP_TOLERANCE = 1.01       # wrdata's time points may run a hair over the set step
MIN_POINTS = 200            # in each window


def mode(columns, prefix, kind):
    first, second = columns[f"v({prefix}p)"], columns[f"v({prefix}n)"]
    if kind == "differential":
        return first - second
    if kind == "common":
        return (first + second) / 2
    raise RecordError(f"no mode {kind}")


def ripple(time, signal, start, end, what):
    """Peak-to-peak of a signal over [start, end], refused when the window holds too few or too coarse points."""
    inside = np.flatnonzero((time >= start) & (time <= end))
    count = len(inside)
    if count < MIN_POINTS:
        raise RecordError(f"{what}: {count} points from {start * 1e9:.1f} to {end * 1e9:.1f} ns, "
                          f"fewer than {MIN_POINTS}")
    # the points on either side of the window count, so that a gap across its edge is seen
    first = max(int(inside[0]) - 1, 0)
    last = min(int(inside[-1]) + 1, len(time) - 1)
    widest = float(np.max(np.diff(time[first:last + 1])))
    if widest > TIME_STEP * STEP_TOLERANCE:
        raise RecordError(f"{what}: a time step of {widest * 1e9:.3f} ns from {start * 1e9:.1f} to "
                          f"{end * 1e9:.1f} ns, over {TIME_STEP * 1e9:g} ns")
    window = signal[inside]
    return float(np.max(window) - np.min(window))


def kick(time, columns, kind, what):
    """Ripple in the early and in the late window of one kick, volts."""
    edge, _, _ = last_edge(time, mode(columns, "plate", kind), what)
    early = (edge + DELAY, edge + DELAY + WINDOW)
    late = (time[-1] - WINDOW, time[-1])
    if late[0] < early[1]:
        raise RecordError(f"{what}: the record ends {(time[-1] - edge) * 1e9:.1f} ns after the kick, "
                          f"{(DELAY + 2 * WINDOW) * 1e9:.0f} ns needed for two windows")
    output = mode(columns, "out", kind)
    first = ripple(time, output, *early, f"{what}, early window")
    last = ripple(time, output, *late, f"{what}, late window")
    if first == 0:
        raise RecordError(f"{what}: the output does not move in the early window")
    return first, last


def figures(kicks):
    """Figure lines from (name, early, late) of every kick; growth and late_mv are the worst of them."""
    if not kicks:
        raise RecordError("no kicks")
    lines = []
    for name, early, late in kicks:
        lines += [f"{name}_early_mv = {early * 1e3:.5g}", f"{name}_late_mv = {late * 1e3:.5g}",
                  f"{name}_growth = {late / early:.5g}"]
    lines += [f"growth = {max(late / early for _, early, late in kicks):.5g}",
              f"late_mv = {max(late for _, _, late in kicks) * 1e3:.5g}"]
    return lines


def measure(folder):
    kicks = []
    for name, record, kind in KICKS:
        time, columns = read_record(pathlib.Path(folder) / record, COLUMNS)
        kicks.append((name, *kick(time, columns, kind, record)))
    return figures(kicks)


def main(argv=None):
    return post_main("kick", "Early and late ripple after each kick of the kick bench.", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
