import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from held import MIN_POINTS, RecordError, post_main, read_record  # noqa: E402,F401

# RECORDS
# written by benches/KIT/cmloop.sp with wrdata, wr_singlescale and wr_vecnames
FIRST_LOOP = ("cmloop_ibias.txt", ("v(xdut.x1p)", "v(xdut.x1n)", "@istep[current]"))
SECOND_LOOP = ("cmloop_vref.txt", ("v(outp)", "v(outn)", "v(vref)"))

# LIMITS
# A ringing peak must stand above FLOOR times the largest excursion after the step. The last TAIL of the
# record gives the final value and must lie within SETTLED times that excursion, which is below FLOOR,
# so that a settled tail holds no peak.
FLOOR = 2e-3
SETTLED = 1e-3
TAIL = 0.1

# The level before a step is read up to the last point where the stimulus has moved by less than QUIET
# times its change, because the circuit answers within the stimulus's own edge.
QUIET = 1e-6


# STEP
def step_indices(time, stimulus, what):
    """The last point before the stimulus starts to change, and the first past half of its change."""
    change = stimulus[-1] - stimulus[0]
    if change == 0:
        raise RecordError(f"{what}: the stimulus does not change")
    moved = np.abs(stimulus - stimulus[0])
    begin = int(np.argmax(moved > QUIET * abs(change)))
    if begin < 2:
        raise RecordError(f"{what}: the step comes at the record's first point, so no level before it")
    return begin, int(np.argmax(moved > abs(change) / 2))


def settled_deviation(time, signal, start, what):
    """Deviation from the final value from the step on, after checking that the record has settled."""
    tail = time >= time[-1] - TAIL * (time[-1] - time[start])
    final = float(np.mean(signal[tail]))
    deviation = signal[start:] - final
    excursion = float(np.max(np.abs(deviation)))
    if excursion == 0:
        raise RecordError(f"{what}: the signal does not move after the step")
    residue = float(np.max(np.abs(signal[tail] - final)))
    if residue > SETTLED * excursion:
        raise RecordError(f"{what}: the last {TAIL:.0%} of the record moves by {residue / excursion:.2%} of the "
                          f"excursion, over {SETTLED:.2%}, so the record is too short")
    return final, deviation, excursion


# LOBES
def vertex(time, signal, index):
    """Peak value of the parabola through a sample and its two neighbours."""
    if index == 0 or index == len(signal) - 1:
        return float(signal[index])
    # in units of the step after the sample, so that the fit stays well conditioned
    scale = time[index + 1] - time[index]
    before, after = (time[index - 1] - time[index]) / scale, 1.0
    low, middle, high = signal[index - 1:index + 2]
    slope_before, slope_after = (low - middle) / before, (high - middle) / after
    curvature = (slope_after - slope_before) / (after - before)
    if curvature == 0:
        return float(middle)
    linear = slope_after - curvature * after
    at = -linear / (2 * curvature)
    if not before <= at <= after:
        return float(middle)
    return float(middle - linear * linear / (4 * curvature))


def lobes(time, deviation, floor, what):
    """Signed peak of each lobe of one sign that rises past the floor, in order."""
    starts, signs = [], []
    for index, value in enumerate(deviation):
        if abs(value) > floor and (not signs or np.sign(value) != signs[-1]):
            starts.append(index)
            signs.append(np.sign(value))
    peaks = []
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(deviation)
        index = start + int(np.argmax(signs[number] * deviation[start:end]))
        if index == len(deviation) - 1:
            raise RecordError(f"{what}: a lobe peaks at the record's end, so the record is too short")
        peaks.append(vertex(time, deviation, index))
    return peaks


# SECOND-ORDER RELATIONS
def damping_from_ratio(ratio):
    """Damping of a second-order pair whose extrema shrink by ratio every half period."""
    decrement = -math.log(ratio)
    return decrement / math.hypot(math.pi, decrement)


def margin_from_damping(damping):
    """Phase margin, degrees, of the loop ws^2 / (s (s + 2 damping ws)) whose closed loop has that damping."""
    square = damping * damping
    return math.degrees(math.atan2(2 * damping, math.sqrt(math.sqrt(1 + 4 * square * square) - 2 * square)))


# LOOPS
def first_loop(time, x1p, x1n, stimulus, what="first loop"):
    """Phase margin from the decay of the ringing peaks of the X1 common mode, or None without two peaks."""
    _, start = step_indices(time, stimulus, what)
    _, deviation, excursion = settled_deviation(time, (x1p + x1n) / 2, start, what)
    # the first lobe holds the step itself, so only the ones after it are ringing
    ringing = lobes(time[start:], deviation, FLOOR * excursion, what)[1:]
    if len(ringing) < 2:
        return None, f"{what}: {len(ringing)} ringing peak(s) above {FLOOR:.1%} of the excursion, two needed"
    logs = np.log(np.abs(ringing))
    slope = np.polyfit(np.arange(len(logs)), logs, 1)[0]
    if slope >= 0:
        raise RecordError(f"{what}: the ringing peaks do not shrink")
    damping = damping_from_ratio(math.exp(slope))
    return margin_from_damping(damping), f"{what}: {len(ringing)} ringing peaks, damping {damping:.3f}"


def second_loop(time, outp, outn, vref, what="second loop"):
    """Phase margin from the overshoot of the output common mode, or None where it does not overshoot."""
    begin, start = step_indices(time, vref, what)
    level = (outp + outn) / 2
    before = level[:begin]
    initial = float(np.mean(before))
    final, deviation, excursion = settled_deviation(time, level, start, what)
    step = final - initial
    if np.max(np.abs(before - initial)) > SETTLED * abs(step):
        raise RecordError(f"{what}: the output common mode moves before the step")
    peaks = lobes(time[start:], deviation, FLOOR * excursion, what)
    overshoot = peaks[1] / step if len(peaks) > 1 else 0.0
    if overshoot <= 0:
        return None, f"{what}: no overshoot above {FLOOR:.1%} of the step"
    damping = damping_from_ratio(overshoot)
    return margin_from_damping(damping), f"{what}: overshoot {overshoot:.2%}, damping {damping:.3f}"


# MAIN
def measure(folder):
    """Lines to print for both loops. A loop without ringing prints its reason and no figure."""
    lines = []
    name, columns = FIRST_LOOP
    time, data = read_record(pathlib.Path(folder) / name, columns)
    margin, note = first_loop(time, *(data[column] for column in columns))
    lines.append(f"cmloop: {note}")
    if margin is not None:
        lines.append(f"cm1_pm_deg = {margin:.3f}")
    name, columns = SECOND_LOOP
    time, data = read_record(pathlib.Path(folder) / name, columns)
    margin, note = second_loop(time, *(data[column] for column in columns))
    lines.append(f"cmloop: {note}")
    if margin is not None:
        lines.append(f"cm2_pm_deg = {margin:.3f}")
    return lines


def main(argv=None):
    return post_main("cmloop", "Common-mode loop margins from the records of the cmloop bench.", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
