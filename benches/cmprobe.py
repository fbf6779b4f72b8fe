import pathlib
import re
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
REPOSITORY = BENCHES.parent
# run as a script from benches/, so the library is found by path
sys.path.insert(0, str(REPOSITORY))

from sagprim.kits import KitError, canonical  # noqa: E402
from sagprim.netlist import NetlistError, read_cards, subckt_cards, subckt_ports  # noqa: E402
from sagprim.simulation import COMMAND_ENVIRONMENT, SimulationError, command_files, run_deck  # noqa: E402

# PROBES
# figure prefix, switch instance in the top cell, the net its HELD terminal drives
PROBES = (("cm1", "XS2", "D"), ("cm2", "XS3", "G9"))
TOP = "scamp"
HELD = "HELD"

# SWEEP
# The DC gain is |T| at the first point, which must lie within FLAT_DB of |T| a decade higher. The
# first loop's |T| falls by 0.09 dB from 0.1 Hz to 1 Hz on SG13G2 at tt, so the sweep starts at 0.01 Hz.
POINTS_PER_DECADE = 40
START = 0.01
STOP = 10e9
FLAT_DB = 0.1

# FILES
# written into the run folder
COPY = "probed.spice"
DECK = "cmprobe.sp"
LOG = "cmprobe.log"
VOLTAGE_COLUMNS = ("load", "driver")
CURRENT_COLUMNS = ("branch",)

ENVIRONMENT = COMMAND_ENVIRONMENT

# BENCH NETWORK
# the cmloop bench without its step sources: the gain-of-2 hold configuration, PHI1 high, RST low
NETWORK = """\
* SUPPLY, BIAS AND CLOCKS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 {vref}
vphi1 phi1 0 {vdd}
vrst rst 0 0
vcm vcm 0 {vcmi}

* AMPLIFIER
xdut vdd 0 inp inn outp outn vref ibias phi1 rst scamp

* FEEDBACK NETWORK AND LOADS
cop outp inn 1p
con outn inp 1p
cip inp vcm 1p
cin inn vcm 1p
cloadp outp 0 1p
cloadn outn 0 1p

* SUMMING-NODE BIAS
* 100 MOhm to vcmi, with the DC-only differential servo of the loopgain bench
bbiasp biasp 0 V = {vcmi} - V(servo)/2
bbiasn biasn 0 V = {vcmi} + V(servo)/2
rbiasp inp biasp 100meg
rbiasn inn biasn 100meg
bsense sense 0 V = V(outp,outn)
rservo sense servo 1
cservo servo 0 1e6
"""


class ProbeError(Exception):
    pass


# NETLIST COPY
def probe_net(held):
    return f"PROBE_{held}"


def probed_netlist(text, probes=PROBES, port=HELD):
    """The netlist with each instance's `port` terminal on a net of its own and a probe from there to its net."""
    lines = text.splitlines()
    try:
        cards = read_cards(text)
        header, *body, ends = subckt_cards(cards, TOP)
    except NetlistError as error:
        raise ProbeError(str(error)) from None
    for card in (header, ends):
        if card.commented:
            lines[card.first] = lines[card.first][card.words[0].start:]
    nets = {word.text.lower() for word in header.positional[1:]}
    nets |= {word.text.lower() for card in body for word in card.words[1:]}
    added = []
    for name, instance, held in probes:
        matches = [card for card in body if card.head == instance.lower()]
        if not matches:
            raise ProbeError(f"no instance {instance} in .subckt {TOP}")
        if len(matches) > 1:
            raise ProbeError(f"{len(matches)} instances named {instance} in .subckt {TOP}")
        positional = matches[0].positional
        if len(positional) < 2:
            raise ProbeError(f"{instance} names no nets and subcircuit")
        model = positional[-1].text
        what = f"the {port} terminal of {instance}"
        try:
            ports = [entry.upper() for entry in subckt_ports(cards, model)]
        except NetlistError as error:
            raise ProbeError(f"{error}, so {what} is not known") from None
        if port not in ports:
            raise ProbeError(f"no .subckt {model} with a port {port}, so {what} is not known")
        if len(positional) - 1 != len(ports):
            raise ProbeError(f"{instance} has {len(positional) - 1} nets for the {len(ports)} ports of {model}")
        word = positional[ports.index(port)]
        if word.text.lower() != held.lower():
            verb = "holds" if port == HELD else "drives"
            raise ProbeError(f"{instance} {verb} net {word.text}, not {held}")
        new = probe_net(held)
        if new.lower() in nets:
            raise ProbeError(f"net {new} is already in .subckt {TOP}")
        lines[word.line] = lines[word.line][:word.start] + new + lines[word.line][word.end:]
        added += [f"V{new} {new} {word.text} dc 0 ac 0", f"I{new} 0 {word.text} dc 0 ac 0"]
    lines[ends.first:ends.first] = added
    return "\n".join(lines) + "\n"


# DECK
def levels(kit):
    """The .param line of the kit's cmloop deck, which the levels test holds to the sizes table."""
    deck = BENCHES / kit / "cmloop.sp"
    if not deck.is_file():
        raise ProbeError(f"no deck {deck} to take the levels from")
    found = [line for line in deck.read_text().splitlines() if line.lower().startswith(".param")]
    if len(found) != 1 or not all(re.search(rf"\b{name}\s*=", found[0]) for name in ("vcmi", "vref")):
        raise ProbeError(f"{deck}: no single .param line with vcmi and vref")
    return found[0]


def runs(probes):
    """Control lines of the two AC runs of each probe, each with one probe source at 1 and one record."""
    lines = []
    for name, _, held in probes:
        net = probe_net(held).lower()
        voltages = (f"v(xdut.{held.lower()})", f"v(xdut.{net})")
        vectors = {
            ("voltage", f"v.xdut.v{net}"): dict(zip(VOLTAGE_COLUMNS, voltages)),
            ("current", f"i.xdut.i{net}"): dict(zip(CURRENT_COLUMNS, (f"v.xdut.v{net}#branch",))),
        }
        for (kind, source), columns in vectors.items():
            lines += [f"alter @{source}[acmag]=1", f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}"]
            names = []
            for column, vector in columns.items():
                for part in ("real", "imag"):
                    names.append(f"{column}_{part}")
                    lines.append(f"let {names[-1]} = {part}({vector})")
            lines += [f"wrdata {name}_{kind}.txt {' '.join(names)}", f"alter @{source}[acmag]=0"]
    return lines


def ac_deck(title, header, kit, control, copy=COPY):
    """A deck of AC runs on the probed copy in the hold network, with its control lines."""
    return "\n".join([
        f"{title}, {kit}",
        f".include {header}",
        f".include {copy}",
        "",
        "* LEVELS",
        levels(kit),
        "",
        NETWORK,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        *control,
        ".endc",
        "",
        ".end",
    ]) + "\n"


def deck(header, kit, probes=PROBES):
    return ac_deck("scamp common-mode loop gains by Tian probes at the held nets", header, kit, runs(probes))


# RECORDS
def read_record(path, columns):
    """Frequency and the complex columns of one wrdata record, refused whole if anything is off."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ProbeError(f"{path.name}: no such record")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    names = [f"{column}_{part}" for column in columns for part in ("real", "imag")]
    if not rows or rows[0] != ["frequency", *names]:
        raise ProbeError(f"{path.name}: the first line is not frequency {' '.join(names)}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(rows[0]):
            raise ProbeError(f"{path.name}, line {number}: {len(row)} fields for {len(rows[0])} names")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]]).reshape(-1, len(rows[0]))
    except ValueError:
        raise ProbeError(f"{path.name}: a value is not a number") from None
    if len(data) < 2:
        raise ProbeError(f"{path.name}: {len(data)} points, not a sweep")
    if not np.all(np.isfinite(data)):
        raise ProbeError(f"{path.name}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ProbeError(f"{path.name}: frequency does not rise at every point")
    return frequency, [data[:, 1 + 2 * number] + 1j * data[:, 2 + 2 * number] for number in range(len(columns))]


# PROBE ARITHMETIC
def loop_gain(load_voltage, driver_voltage, branch_current, injected=1.0):
    """Loop gain T from the two runs of a Tian probe.

    The voltage run drives the probe's series source from the load side to the driver side. The current
    run injects `injected` into the joined node and reads the series source's branch current, which
    ngspice counts from the driver side to the load side.
    """
    voltage_ratio = -driver_voltage / load_voltage
    into_driver = -branch_current
    into_load = injected - into_driver
    current_ratio = into_driver / into_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain, what):
    """DC gain in dB, crossover in Hz and phase margin in degrees of one loop gain."""
    magnitude = 20 * np.log10(np.abs(gain))
    decade = int(np.searchsorted(frequency, 10 * frequency[0]))
    if decade == len(frequency):
        raise ProbeError(f"{what}: the sweep spans less than a decade")
    change = magnitude[decade] - magnitude[0]
    if abs(change) > FLAT_DB:
        raise ProbeError(f"{what}: |T| changes by {change:+.3f} dB over the decade from {frequency[0]:g} Hz, "
                         f"more than {FLAT_DB} dB, so the first point is not DC")

    # CROSSING
    above = magnitude >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        side = "above" if above[0] else "below"
        raise ProbeError(f"{what}: |T| stays {side} 1 from {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    if len(crossings) > 1:
        near = ", ".join(f"{frequency[index]:.4g} Hz" for index in crossings)
        raise ProbeError(f"{what}: |T| crosses 1 {len(crossings)} times, near {near}, so no one crossing "
                         f"gives the margin")
    index = int(crossings[0])
    if not above[0]:
        raise ProbeError(f"{what}: |T| is below 1 at {frequency[0]:g} Hz and rises past 1 near "
                         f"{frequency[index]:.4g} Hz")
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logs = np.log10(frequency[index:index + 2])
    crossover = 10 ** (logs[0] + share * (logs[1] - logs[0]))

    # PHASE
    # T is real at DC, so its phase there is 0, or 180 for a loop that is positive feedback at DC. The
    # first point's phase is taken in (-270, 90], where the latter reads -180 from either side and gives
    # a margin near or below 0, and is then followed point by point.
    start = float(np.angle(gain[0], deg=True))
    if start > 90:
        start -= 360
    phase = start + np.degrees(np.unwrap(np.angle(gain)) - np.angle(gain[0]))
    there = phase[index] + share * (phase[index + 1] - phase[index])
    # Above 0 at the crossover, T has turned the other way from DC, as a pair of right-half-plane poles of T
    # makes it turn: the circuit is unstable with this loop broken, and the closed loop's stability is shown
    # by its transients. The margin is then read one turn down, and the turn is printed with it. At -360 or
    # below, or a turn or more above 0, no margin is read.
    turns = 0
    if 0 < there <= 360:
        there -= 360
        turns = 1
    if not -360 < there <= 0:
        raise ProbeError(f"{what}: the phase of T followed from DC is {there + 360 * turns:+.1f} deg at the "
                         f"crossover, {crossover / 1e6:.4g} MHz, outside -360 to 360 deg, so no phase margin is "
                         f"read (|T| is {magnitude[0]:.1f} dB at {frequency[0]:g} Hz)")
    return float(magnitude[0]), float(crossover), float(180 + there), turns


# RUN
def environment(arguments, script="cmprobe.py"):
    if len(arguments) != 1:
        raise ProbeError(f"usage: {script} KIT, in a signoff command bench")
    try:
        kit = canonical(arguments[0])
        netlist, header, folder = command_files()
    except (KitError, SimulationError) as error:
        raise ProbeError(str(error)) from None
    return kit, netlist, header, folder


def run_copy(folder, copy, deck_text, records, deck_name=DECK, log=LOG):
    """Write the probed copy and the deck into the folder, clear the records and run ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / COPY).write_text(copy)
    (folder / deck_name).write_text(deck_text)
    for record in records:
        (folder / record).unlink(missing_ok=True)
    try:
        run_deck(folder, deck_name, log)
    except SimulationError as error:
        raise ProbeError(str(error)) from None


def simulate(folder, kit, netlist, header, probes=PROBES):
    records = [f"{name}_{kind}.txt" for name, _, _ in probes for kind in ("voltage", "current")]
    run_copy(folder, probed_netlist(netlist.read_text(), probes), deck(header, kit, probes), records)


def measure(folder, probes=PROBES):
    """Figure lines of every probe that gives a margin, and the reason of each that does not."""
    lines, reasons = [], []
    for name, _, held in probes:
        try:
            frequency, (load, driver) = read_record(folder / f"{name}_voltage.txt", VOLTAGE_COLUMNS)
            current_frequency, (branch,) = read_record(folder / f"{name}_current.txt", CURRENT_COLUMNS)
            if not np.array_equal(frequency, current_frequency):
                raise ProbeError(f"{name}: the voltage and current runs have different frequencies")
            with np.errstate(divide="ignore", invalid="ignore"):
                gain = loop_gain(load, driver, branch)
            if not np.all(np.isfinite(gain)) or np.any(gain == 0):
                raise ProbeError(f"probe at {held}: T is 0 or not finite at a point, so a probe source did not act")
            dc, crossover, phase_margin, turns = margin(frequency, gain, f"probe at {held}")
        except ProbeError as error:
            reasons.append(str(error))
            continue
        lines += [f"{name}_pm_deg = {phase_margin:.3f}", f"{name}_crossover_mhz = {crossover / 1e6:.4g}",
                  f"{name}_dc_db = {dc:.2f}", f"{name}_turns = {turns}"]
    return lines, reasons


def command_main(name, simulate_bench, measure_bench):
    """Run a probe bench as signoff's command: its figures on stdout, its reasons on stderr."""
    try:
        kit, netlist, header, folder = environment(sys.argv[1:], f"{name}.py")
        simulate_bench(folder, kit, netlist, header)
    except ProbeError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    lines, reasons = measure_bench(folder)
    if lines:
        print("\n".join(lines))
    for reason in reasons:
        print(f"{name}: {reason}", file=sys.stderr)
    return 2 if reasons else 0


def main():
    return command_main("cmprobe", simulate, measure)


if __name__ == "__main__":
    sys.exit(main())
