import pathlib
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

from cmprobe import (POINTS_PER_DECADE, STOP, ProbeError, ac_deck, command_main, loop_gain,  # noqa: E402
                     margin, probe_net, probed_netlist, read_record, run_copy)

# PAIRS
# figure prefix, and the booster instance and the cascode-gate net it drives on each side
PAIRS = (("a1", ("XA1N", "GP1"), ("XA1P", "GP2")),
         ("a2", ("XA2N", "GN4"), ("XA2P", "GN5")))
PORT = "OUT"
# mode, and the phase of the second side's probe against the first's
MODES = (("dm", 180), ("cm", 0))

# SWEEP
# Below about 10 Hz the differential mode's |T| moves with the summing-node bias and the outer loop (0.8 dB
# from 1 to 10 Hz for A2 on SG13G2 at tt_low). The boosters' own first poles lie near 10 to 100 kHz.
START = 100

# FILES
DECK = "loops.sp"
LOG = "loops.log"
VOLTAGE_COLUMNS = ("load1", "driver1", "load2", "driver2")
CURRENT_COLUMNS = ("branch1", "branch2")


def probes(pairs=PAIRS):
    return [(f"{name}{side}", instance, net)
            for name, *sides in pairs for side, (instance, net) in enumerate(sides, start=1)]


# DECK
def runs(pairs=PAIRS):
    """Control lines of the two AC runs of each pair and mode, both probes of the pair driven at once."""
    lines = []
    for name, *sides in pairs:
        nets = [probe_net(net).lower() for _, net in sides]
        voltages = [vector for (_, net), new in zip(sides, nets)
                    for vector in (f"v(xdut.{net.lower()})", f"v(xdut.{new})")]
        branches = [f"v.xdut.v{new}#branch" for new in nets]
        for mode, phase in MODES:
            for kind, sources, columns in (("voltage", [f"v.xdut.v{new}" for new in nets],
                                            dict(zip(VOLTAGE_COLUMNS, voltages))),
                                           ("current", [f"i.xdut.i{new}" for new in nets],
                                            dict(zip(CURRENT_COLUMNS, branches)))):
                lines += [f"alter @{sources[0]}[acmag]=1", f"alter @{sources[1]}[acmag]=1",
                          f"alter @{sources[1]}[acphase]={phase}",
                          f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}"]
                names = []
                for column, vector in columns.items():
                    for part in ("real", "imag"):
                        names.append(f"{column}_{part}")
                        lines.append(f"let {names[-1]} = {part}({vector})")
                lines += [f"wrdata {name}_{mode}_{kind}.txt {' '.join(names)}",
                          f"alter @{sources[0]}[acmag]=0", f"alter @{sources[1]}[acmag]=0",
                          f"alter @{sources[1]}[acphase]=0"]
    return lines


def deck(header, kit, pairs=PAIRS):
    return ac_deck("scamp booster loop gains by probes at both outputs of each booster pair", header, kit,
                   runs(pairs))


# MODES
def mode_gain(folder, name, mode, phase):
    """Frequency and loop gain of one mode of a pair from its two records."""
    frequency, (load1, driver1, load2, driver2) = read_record(folder / f"{name}_{mode}_voltage.txt",
                                                              VOLTAGE_COLUMNS)
    current_frequency, (branch1, branch2) = read_record(folder / f"{name}_{mode}_current.txt", CURRENT_COLUMNS)
    if not np.array_equal(frequency, current_frequency):
        raise ProbeError(f"{name} {mode}: the voltage and current runs have different frequencies")
    # second side counted with the sign it was driven with, so each mode quantity is per unit drive
    sign = np.cos(np.radians(phase))
    load, driver, branch = ((first + sign * second) / 2 for first, second in
                            ((load1, load2), (driver1, driver2), (branch1, branch2)))
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = loop_gain(load, driver, branch)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ProbeError(f"{name} {mode}: T is 0 or not finite at a point, so a probe source did not act")
    return frequency, gain


def measure(folder, pairs=PAIRS):
    """Figure lines of every pair whose modes both give a margin, and the reason of each that does not."""
    folder = pathlib.Path(folder)
    lines, reasons = [], []
    for name, *_ in pairs:
        modes = {}
        for mode, phase in MODES:
            try:
                frequency, gain = mode_gain(folder, name, mode, phase)
                modes[mode] = margin(frequency, gain, f"{name} {mode}")
            except ProbeError as error:
                reasons.append(str(error))
        for mode, (dc, crossover, phase_margin, turns) in modes.items():
            lines += [f"{name}_{mode}_pm_deg = {phase_margin:.3f}",
                      f"{name}_{mode}_crossover_mhz = {crossover / 1e6:.4g}",
                      f"{name}_{mode}_dc_db = {dc:.2f}", f"{name}_{mode}_turns = {turns}"]
        if len(modes) == len(MODES):
            worse = min(modes, key=lambda mode: modes[mode][2])
            _, crossover, phase_margin, turns = modes[worse]
            lines += [f"{name}_pm_deg = {phase_margin:.3f}", f"{name}_crossover_mhz = {crossover / 1e6:.4g}",
                      f"{name}_turns = {turns}"]
    return lines, reasons


# RUN
def simulate(folder, kit, netlist, header, pairs=PAIRS):
    records = [f"{name}_{mode}_{kind}.txt" for name, *_ in pairs for mode, _ in MODES
               for kind in ("voltage", "current")]
    copy = probed_netlist(netlist.read_text(), probes(pairs), port=PORT)
    run_copy(folder, copy, deck(header, kit, pairs), records, DECK, LOG)


def main():
    return command_main("loops", simulate, measure)


if __name__ == "__main__":
    sys.exit(main())
