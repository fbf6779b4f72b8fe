import numpy as np

# CLOCKING
# the benches' own: a 100 ns cycle that starts in the hold phase, 0.1 ns edges
PERIOD = 100e-9
HOLD_END = 48.9e-9
SAMPLE_START = 50.1e-9
SAMPLE_END = 98.9e-9
EDGE = 0.1e-9
SPACING = 0.5e-9
VREF = 1.0
HELD = ["time", "v(outp)", "v(outn)", "v(vref)", "v(sigp)", "v(sign)", "v(hold)", "v(sample)"]


def write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def clock(time, start, end):
    """1 from start to end within each cycle, with linear edges."""
    phase = np.mod(time, PERIOD)
    rise = np.clip((phase - start) / EDGE, 0, 1)
    fall = np.clip((end - phase) / EDGE, 0, 1)
    return np.minimum(rise, fall)


def clocked(path, cycles, spacing=SPACING):
    """A held record: cycle k samples cycles[k] and the next cycle holds it.

    Each entry is (input_diff, input_common, output_diff, output_common), the commons against vref. The
    first hold phase holds zero. The outputs sit at vref while sampling.
    """
    count = len(cycles) + 1
    time = np.arange(0, count * PERIOD - (PERIOD - HOLD_END) + spacing / 2, spacing)
    index = np.minimum((time // PERIOD).astype(int), count - 1)
    sampled = np.array([(0, 0, 0, 0)] + list(cycles), dtype=float)
    current = np.array(list(cycles) + [cycles[-1]], dtype=float)
    hold = clock(time, -1.0, HOLD_END)
    sample = clock(time, SAMPLE_START, SAMPLE_END)
    held = sampled[index]
    output_diff = np.where(hold > 0, held[:, 2], 0.0)
    output_common = np.where(hold > 0, held[:, 3], 0.0)
    inputs = current[index]
    columns = [
        time,
        VREF + output_common + output_diff / 2,
        VREF + output_common - output_diff / 2,
        np.full_like(time, VREF),
        VREF + inputs[:, 1] + inputs[:, 0] / 2,
        VREF + inputs[:, 1] - inputs[:, 0] / 2,
        hold,
        sample,
    ]
    write(path, HELD, columns)
    return time


STEP = ["time", "v(outp)", "v(outn)", "v(platep)", "v(platen)"]


def step(path, output, drive, time):
    """A step record from the differential output and drive, both split evenly about vref."""
    write(path, STEP, [time, VREF + output / 2, VREF - output / 2, VREF + drive / 2, VREF - drive / 2])
