import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from held import RecordError, mean_over, post_main, read_record  # noqa: E402

RECORD = "step.txt"
COLUMNS = ("v(outp)", "v(outn)", "v(platep)", "v(platen)")

ACCURACY = 1e-3         # of the step
BEFORE = 5e-9           # the level before the step is the mean over this
TAIL = 10e-9            # the final value is the mean over the record's last TAIL
SHORTEST_AFTER = 50e-9


def last_edge(time, drive, what):
    """Time at which the drive crosses halfway through its last change, with the levels on either side."""
    moving = np.flatnonzero(np.abs(np.diff(drive)) > 1e-9)
    if not len(moving):
        raise RecordError(f"{what}: the drive does not step")
    # the last run of consecutive moving points
    gaps = np.flatnonzero(np.diff(moving) > 1)
    start = moving[gaps[-1] + 1] if len(gaps) else moving[0]
    end = moving[-1] + 1
    before, after = drive[start], drive[end]
    middle = (before + after) / 2
    index = start + int(np.argmax((drive[start:end + 1] - middle) * np.sign(after - before) >= 0))
    first, second = drive[index - 1], drive[index]
    share = (middle - first) / (second - first)
    return float(time[index - 1] + share * (time[index] - time[index - 1])), before, after


def settling(time, output, drive, what="step"):
    """Settling time from the drive's last edge, seconds, the output step, and whether the tail settled."""
    edge, _, _ = last_edge(time, drive, what)
    if time[-1] - edge < SHORTEST_AFTER:
        raise RecordError(f"{what}: {(time[-1] - edge) * 1e9:.1f} ns after the step, "
                          f"{SHORTEST_AFTER * 1e9:.0f} ns needed")
    if edge - time[0] < BEFORE:
        raise RecordError(f"{what}: the step comes {(edge - time[0]) * 1e9:.1f} ns into the record")
    initial = mean_over(time, output, edge - BEFORE, edge)
    final = mean_over(time, output, time[-1] - TAIL, time[-1])
    step = final - initial
    if step == 0:
        raise RecordError(f"{what}: the output does not move")
    band = ACCURACY * abs(step)
    after = time > edge
    error = np.abs(output[after] - final)
    times = time[after]
    if np.max(error[times >= time[-1] - TAIL]) > band:
        return float(times[-1] - edge), step, False
    outside = np.flatnonzero(error > band)
    if not len(outside):
        return 0.0, step, True
    last = outside[-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - edge), step, True


def measure(folder):
    time, data = read_record(pathlib.Path(folder) / RECORD, COLUMNS)
    output = data["v(outp)"] - data["v(outn)"]
    drive = data["v(platep)"] - data["v(platen)"]
    seconds, step, settled = settling(time, output, drive)
    lines = [f"settle_ns = {seconds * 1e9:.3f}", f"step_v = {step:.5f}"]
    if not settled:
        lines.append(f"step: not within {ACCURACY:.1%} by the end of the record, so settle_ns is the record's length")
    return lines


def main(argv=None):
    return post_main("step", "Settling time from the record of the step bench.", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
