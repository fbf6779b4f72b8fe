import math
from pathlib import Path

import numpy as np

# RECORD SHAPE
# even 0.1 ns points over 400 ns, the step at 10 ns and ringing near 20 MHz, close to the bench's records
STEP = 10e-9
LENGTH = 400e-9
SPACING = 0.1e-9
RINGING = 20e6

FIRST_NAMES = ["time", "v(xdut.x1p)", "v(xdut.x1n)", "@istep[current]"]
SECOND_NAMES = ["time", "v(outp)", "v(outn)", "v(vref)"]


# SECOND-ORDER RELATIONS
# written here from the loop's own equation, not taken from the script under test
def margin(damping):
    """Phase margin, degrees, of w^2 / (s (s + 2 damping w)) at its crossover, by bisection on |T| = 1."""
    low, high = 1e-6, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if 1 / (middle * math.hypot(middle, 2 * damping)) > 1:
            low = middle
        else:
            high = middle
    return 90 - math.degrees(math.atan2(middle, 2 * damping))


def damping(phase_margin):
    """Damping whose loop has the given phase margin, by bisection."""
    low, high = 1e-4, 3.0
    for _ in range(200):
        middle = (low + high) / 2
        if margin(middle) < phase_margin:
            low = middle
        else:
            high = middle
    return middle


def half_period_ratio(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


# WAVEFORMS
def time_axis(length=LENGTH, spacing=SPACING):
    return np.arange(0, length + spacing / 2, spacing)


def ringing(time, zeta, frequency=RINGING):
    """Decaying sine from the step on: zero before it, first lobe at the step, then the ringing."""
    after = np.clip(time - STEP, 0, None)
    angular = 2 * math.pi * frequency
    decay = zeta * angular / math.sqrt(1 - zeta * zeta)
    return np.where(time >= STEP, np.exp(-decay * after) * np.sin(angular * after), 0.0)


def step_response(time, zeta, frequency=RINGING):
    """Unit step response of the second-order closed loop with that damping, damped frequency as given."""
    after = np.clip(time - STEP, 0, None)
    angular = 2 * math.pi * frequency
    if zeta < 1:
        decay = zeta * angular / math.sqrt(1 - zeta * zeta)
        response = 1 - np.exp(-decay * after) * (np.cos(angular * after) + decay / angular * np.sin(angular * after))
    else:
        # overdamped: two real poles of the same natural frequency as a lightly damped loop would have
        natural = angular
        root = natural * math.sqrt(zeta * zeta - 1)
        fast, slow = zeta * natural + root, zeta * natural - root
        response = 1 - (fast * np.exp(-slow * after) - slow * np.exp(-fast * after)) / (fast - slow)
    return np.where(time >= STEP, response, 0.0)


def stimulus(time, before, after):
    return np.where(time >= STEP, after, before)


# FILES
def write(path, names, columns):
    """A record as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def first_loop(folder, zeta, amplitude=5e-3, sign=1, level=1.288, time=None, differential=None):
    """X1P/X1N after an IBIAS step: a decaying sine, or a monotonic move from damping 1 on.
    sign -1 steps IBIAS down and swings the other way."""
    time = time_axis() if time is None else time
    swing = ringing(time, zeta) if zeta < 1 else step_response(time, zeta)
    common = level + sign * amplitude * swing
    apart = np.zeros_like(time) if differential is None else differential(time)
    current = stimulus(time, 0, sign * 0.5e-6)
    return write(Path(folder) / "cmloop_ibias.txt", FIRST_NAMES, [time, common + apart, common - apart, current])


def second_loop(folder, zeta, step=10e-3, level=1.0885, time=None):
    """Output common mode after a VREF step of the given sign."""
    time = time_axis() if time is None else time
    common = level + step * step_response(time, zeta)
    reference = stimulus(time, 1.085, 1.085 + step)
    return write(Path(folder) / "cmloop_vref.txt", SECOND_NAMES, [time, common, common, reference])
