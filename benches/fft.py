import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from held import RecordError, post_main, read_held  # noqa: E402

RECORD = "fft.txt"
SAMPLES = 32
SPACING_TOLERANCE = 1e-11   # s, between sampling instants


def amplitudes(values):
    """Amplitude of each bin from 1 to N/2 of a real record of N samples."""
    spectrum = np.abs(np.fft.rfft(values)) / len(values)
    spectrum[1:len(values) // 2] *= 2
    return spectrum[1:]


def sfdr(values):
    """SFDR in dB and the fundamental's bin, from a coherently sampled record."""
    values = np.asarray(values, dtype=float)
    if len(values) != SAMPLES:
        raise RecordError(f"{len(values)} samples, {SAMPLES} expected")
    if not np.all(np.isfinite(values)):
        raise RecordError("a sample is not finite")
    bins = amplitudes(values)
    tone = int(np.argmax(bins))
    number = tone + 1
    if math.gcd(number, SAMPLES) != 1:
        raise RecordError(f"the largest bin is {number}, which shares a factor with {SAMPLES}, so the record "
                          f"is not coherent with a prime number of input cycles")
    spurs = bins.copy()
    spurs[tone] = 0
    spur = int(np.argmax(spurs))
    if spurs[spur] == 0:
        raise RecordError("every bin but the tone is exactly zero, which no simulation gives")
    return 20 * math.log10(bins[tone] / spurs[spur]), number, spur + 1


def measure(folder):
    readings = read_held(pathlib.Path(folder) / RECORD, SAMPLES)[-SAMPLES:]
    instants = np.array([held.sampled_at for held in readings])
    spacing = np.diff(instants)
    if np.ptp(spacing) > SPACING_TOLERANCE:
        raise RecordError(f"the sampling instants are not evenly spaced ({np.ptp(spacing) * 1e9:.3f} ns apart)")
    decibels, tone, spur = sfdr([held.output_diff for held in readings])
    return [f"sfdr_db = {decibels:.2f}", f"fft: tone in bin {tone}, largest spur in bin {spur}"]


def main(argv=None):
    return post_main("fft", "SFDR of the held samples of the fft bench.", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
