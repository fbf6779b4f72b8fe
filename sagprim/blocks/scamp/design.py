import dataclasses
import math

from sagprim import kits
from sagprim.sizing import gmid

# BENCH CONDITIONS
CI = 1e-12  # per side
CO = 1e-12
LOAD = 1e-12  # per output
STEP = 1.0  # differential output step, -0.5 V to +0.5 V
ACCURACY = 1e-3
PHASE = 50e-9
CLOCK_EDGE = 0.2e-9  # PHI1 fall at the switch gates
FEEDBACK = {"gain of 2": (CI, CO), "-6 dB code": (CI / 2, CO)}
MARGIN = 0.05  # V, every headroom inequality


class SizingError(RuntimeError):
    pass


# DESIGN
@dataclasses.dataclass
class Device:
    name: str
    polarity: str  # n or p
    length: float  # um
    current: float  # A, drain current of one device
    gm_id: float = 0.0  # /V at tt, sets the width
    vds: float = 0.0  # V, where gm_id is read
    vsb: float = 0.0
    width: float = 0.0  # um, set by size()
    fingers: int = 1
    role: str = ""
    count: int = 1  # identical devices in the amplifier
    matched: bool = False  # drawn common-centroid with its twin, so an even finger count

    @property
    def finger_width(self):
        return self.width / self.fingers


@dataclasses.dataclass
class Design:
    kit: str
    devices: dict
    c1: float  # Miller capacitor, F
    c3: float  # first-stage CMFB capacitors, F each
    c5: float  # second-stage CMFB capacitors, F each
    booster_caps: dict  # booster: output capacitor to its rail, F, one in each booster
    vx: float  # N1 drain, from A2's reference
    vsd3: float  # P3 source-drain, from A1's reference
    n6_body_on_source: bool  # isolated p-well under N6/N7
    switch_widths: dict  # N10 of S2 and S3, um
    switch_length: float
    reset_widths: dict  # node: (nmos W, pmos W), um, at the shortest length
    nulling_widths: tuple  # NMOS (gate at VDD) and PMOS (gate at VSS) in triode, um, shortest length
    a3_output_ohm: float
    vref: float = 0.0  # set by choose_levels()
    vcmi: float = 0.0
    bias: dict = dataclasses.field(default_factory=dict)  # set by bias_design()
    logic: dict = dataclasses.field(default_factory=dict)  # inverters: (nmos W, pmos W), shortest length


def device(name, polarity, length, current, gm_id, vds, vsb=0.0, role="", count=1, matched=False):
    return Device(name, polarity, length, current, gm_id, vds, vsb, role=role, count=count, matched=matched)


def design_sky130():
    i1, i6, ib, ia = 40e-6, 300e-6, 10e-6, 20e-6
    f8 = 0.125
    parts = [
        device("N1", "n", 0.5, i1, 15, 0.4, 0.25, "input pair (and N2)", 2, matched=True),
        device("N3", "n", 1.0, 2 * i1 * (1 - f8), 12, 0.4, 0, "first-stage tail"),
        device("N8", "n", 2.0, 2 * i1 * f8, 22, 0.4, 0, "first-stage CMFB tail"),
        device("N4", "n", 0.5, i1, 15, 0.4, 0.5, "NMOS cascode (and N5)", 2, matched=True),
        device("P1", "p", 0.5, i1, 14, 0.4, 0.2, "PMOS cascode (and P2)", 2, matched=True),
        device("P3", "p", 1.0, i1, 14, 0.15, 0, "PMOS source (and P4)", 2, matched=True),
        device("N6", "n", 0.5, i6, 15, 0.4, 0, "second-stage pair (and N7)", 2, matched=True),
        device("P5", "p", 0.5, i6, 14, 0.4, 0, "second-stage load (and P6)", 2, matched=True),
        device("N9", "n", 0.5, 2 * i6, 15, 0.4, 0, "second-stage tail"),
    ]
    # A1 drives P1's wide gate and A2 N4's narrow one; the output capacitors of booster_caps set the unity gain
    # of each booster's loop around its cascode
    # the pfet's weak inversion needs very wide devices, so no PMOS here runs above gm/Id 14; A2's input pair is short
    # because the short pfet's lower threshold keeps V(X) inside its input range
    parts += booster_devices("A2", "p", 0.7 * ib, 0.5, input_length=0.15, ceiling={"p": 14})
    parts += booster_devices("A1", "n", 2.5 * ib, 0.5, ceiling={"p": 14})
    parts += a3_devices(ia, 0.5)
    return Design(
        kit="sky130", devices={part.name: part for part in parts},
        c1=0.6e-12, c3=200e-15, c5=400e-15, vx=0.6, vsd3=0.18, n6_body_on_source=True,
        booster_caps={"A1": 200e-15, "A2": 50e-15},
        switch_widths={"S2": 4.0, "S3": 8.0}, switch_length=0.15,
        reset_widths={"X1": (2.0, 4.0), "OUT": (4.0, 8.0)},
        nulling_widths=(0.0, 8.0), a3_output_ohm=2e3,
        logic={"T1": (1.0, 2.0), "RSTINV": (1.0, 2.0)})


def design_sg13g2():
    i1, i6, ib, ia = 40e-6, 300e-6, 10e-6, 20e-6
    f8 = 0.125
    parts = [
        device("N1", "n", 0.5, i1, 18, 0.2, 0.2, "input pair (and N2)", 2, matched=True),
        device("N3", "n", 1.0, 2 * i1 * (1 - f8), 20, 0.3, 0, "first-stage tail"),
        device("N8", "n", 2.0, 2 * i1 * f8, 26, 0.3, 0, "first-stage CMFB tail"),
        device("N4", "n", 0.5, i1, 24, 0.3, 0.4, "NMOS cascode (and N5)", 2, matched=True),
        device("P1", "p", 0.5, i1, 18, 0.3, 0.2, "PMOS cascode (and P2)", 2, matched=True),
        device("P3", "p", 2.0, i1, 20, 0.2, 0, "PMOS source (and P4)", 2, matched=True),
        device("N6", "n", 0.13, i6, 22, 0.3, 0.3, "second-stage pair (and N7)", 2, matched=True),
        device("P5", "p", 0.5, i6, 16, 0.3, 0, "second-stage load (and P6)", 2, matched=True),
        device("N9", "n", 0.5, 2 * i6, 15, 0.3, 0, "second-stage tail"),
    ]
    # A1 drives P1's wide gate and A2 N4's narrow one; the output capacitors of booster_caps set the unity gain
    # of each booster's loop around its cascode
    parts += booster_devices("A2", "p", 1.5 * ib, 0.5, input_gm_id=20) + booster_devices("A1", "n", 3.5 * ib, 0.5)
    parts += a3_devices(ia, 0.5)
    return Design(
        kit="sg13g2", devices={part.name: part for part in parts},
        c1=0.6e-12, c3=200e-15, c5=400e-15, vx=0.42, vsd3=0.2, n6_body_on_source=False,
        booster_caps={"A1": 250e-15, "A2": 200e-15},
        switch_widths={"S2": 2.0, "S3": 6.0}, switch_length=0.13,
        reset_widths={"X1": (4.0, 8.0), "OUT": (6.0, 12.0)},
        nulling_widths=(6.0, 12.0), a3_output_ohm=2e3,
        logic={"T1": (1.0, 2.0), "RSTINV": (1.0, 2.0)})


def booster_devices(name, input_polarity, ib, length, input_gm_id=15, input_length=None, ceiling=None):
    """Folded cascode with a cascoded mirror, single-ended output."""
    other = "n" if input_polarity == "p" else "p"
    vds = 0.3
    parts = [
        device(f"{name}_tail", input_polarity, length, ib, 18, vds, 0, f"{name} tail", 2),
        device(f"{name}_in", input_polarity, input_length or length, ib / 2, input_gm_id, vds, 0,
               f"{name} input pair", 4, matched=True),
        device(f"{name}_fold", other, length, ib, 12, vds, 0, f"{name} folding sources", 4),
        device(f"{name}_foldcasc", other, length, ib / 2, 15, vds, 0.2, f"{name} folded cascodes", 4),
        device(f"{name}_mirrorcasc", input_polarity, length, ib / 2, 20, vds, 0.2, f"{name} mirror cascodes", 4),
        device(f"{name}_mirror", input_polarity, length, ib / 2, 18, vds, 0, f"{name} mirror", 4),
    ]
    for part in parts:
        limit = (ceiling or {}).get(part.polarity)
        if limit:
            part.gm_id = min(part.gm_id, limit)
    return parts


def a3_devices(ia, length):
    """Two NMOS pairs on PMOS loads, output into a diode that N9 mirrors."""
    return [
        device("A3_in", "n", length, ia / 2, 20, 0.3, 0.2, "A3 input pairs", 4, matched=True),
        device("A3_tail", "n", length, ia, 12, 0.3, 0, "A3 tails", 2),
        device("A3_load", "p", length, ia, 12, 0.3, 0, "A3 loads", 2, matched=True),
    ]


DESIGNS = {"sky130": design_sky130, "sg13g2": design_sg13g2}


# SIZING AT tt
SATURATION_FINGER = 8.0  # um, widest finger of a device in saturation
FINGER_GRID = 0.01  # um
# drawn as one mirror with its bias diode, at one finger width and an even count each: output, diode
MIRRORS = {"N3": "B_N3", "P3": "B_P3"}


def device_table(kit, polarity, point, width=gmid.WIDTH):
    """The gm/Id table of one finger width."""
    return gmid.table(kit, kits.facts(kit).devices[polarity], point, width)


def fingers(width):
    """Fingers of a switch, reset, nulling or logic device: at most 2 um, as a wide finger in triode departs
    from the tables (sizing:model:wide_finger)."""
    return max(1, math.ceil(width / gmid.WIDTH - 1e-9))


def on_grid(width, count):
    """Finger width of `count` fingers sharing `width`, on the drawing grid."""
    return round(round(width / count / FINGER_GRID) * FINGER_GRID, 2)


def split(width, matched=False, step=1, name="device", widest=SATURATION_FINGER):
    """Finger count and width of a device in saturation: fingers of at most 8 um, the count a multiple of step,
    and even where the device is matched."""
    if not width > 0:
        raise SizingError(f"{name}: width {width} um cannot be drawn")
    unit = 2 * step if matched else step
    count = max(1, math.ceil(width / widest - 1e-9))
    count = math.ceil(count / unit) * unit
    return count, on_grid(width, count)


def own_split(kit, polarity, width_at, matched=False, step=1, widest=SATURATION_FINGER, name="device"):
    """Finger count and width found from the table of its own finger width: width_at(table) -> um."""
    finger = gmid.WIDTH
    # halfway steps: under 2 um the density moves fast with the finger, and full steps swing
    for _ in range(30):
        number, settled = split(width_at(device_table(kit, polarity, "tt", finger)), matched, step, name, widest)
        if abs(settled - finger) < FINGER_GRID / 2:
            break
        finger = (finger + settled) / 2
    return number, settled


def own_width(kit, polarity, width_at):
    number, finger = own_split(kit, polarity, width_at)
    return number * finger


def check_split(part):
    """Refuse an odd count on a matched device, or a finger wider than 8 um."""
    if part.matched and part.fingers % 2:
        raise SizingError(f"{part.name}: {part.fingers} fingers; a matched device needs an even count")
    if part.finger_width > SATURATION_FINGER + 1e-9:
        raise SizingError(f"{part.name}: fingers of {part.finger_width:.2f} um, wider than {SATURATION_FINGER:g} um")


def mirror_step(part):
    """Finger step of a mirror's output, so that its diode at BRANCH gets a whole, even count."""
    if part.name not in MIRRORS:
        return 1
    ratio = part.current / BRANCH
    if abs(ratio - round(ratio)) > 1e-6:
        raise SizingError(f"{part.name}: {part.current * 1e6:g} uA is not a whole multiple of its diode's "
                          f"{BRANCH * 1e6:g} uA")
    return round(ratio)


def size(design):
    """Every main device at its gm/Id, read from the table of its own finger width."""
    smallest = kits.facts(design.kit).min_width
    for part in design.devices.values():
        part.matched = part.matched or part.name in MIRRORS

        def width_at(table, part=part):
            return max(part.current / table.at_gm_id(part.length, part.vds, part.vsb, part.gm_id)["id"], smallest)

        part.fingers, finger = own_split(design.kit, part.polarity, width_at, part.matched, mirror_step(part),
                                         name=part.name)
        part.width = round(part.fingers * finger, 2)
    bias_design(design)
    for part in list(design.devices.values()) + list(design.bias.values()):
        check_split(part)
    return design


# BIAS BLOCK
BRANCH = 10e-6  # A, every bias branch
CASCODE_STEP = 0.2  # V, drain-source of the device under each booster cascode
DIODE_LENGTH = 2.0  # um, gate-bias diodes that are no replica
REFERENCE_GM_ID = 10  # /V, reference and branch mirrors


def sized(name, polarity, length, width, current, role, count=1, matched=False, widest=SATURATION_FINGER):
    number, finger = split(width, matched, name=name, widest=widest)
    return Device(name, polarity, length, current, role=role, count=count, width=round(number * finger, 2),
                  fingers=number, matched=matched)


def replica(design, name, of, current, role, count=1):
    """A copy of a device at another current; a mirror's diode at its output's finger and a whole count."""
    part = design.devices[of]
    width = part.width * current / part.current
    if of in MIRRORS:
        number = part.fingers * current / part.current
        if abs(number - round(number)) > 1e-6 or round(number) % 2:
            raise SizingError(f"{name}: {number:g} fingers of {of}'s {part.finger_width:g} um; "
                              f"the mirror needs a whole, even count")
        number = round(number)
        return Device(name, part.polarity, part.length, current, role=role, count=count,
                      width=round(number * part.finger_width, 2), fingers=number, matched=True)
    # other copies keep near their original's finger width
    number = max(1, round(width / part.finger_width), math.ceil(width / SATURATION_FINGER - 1e-9))
    return Device(name, part.polarity, part.length, current, role=role, count=count,
                  width=round(number * on_grid(width, number), 2), fingers=number)


def diode_vgs(table, length, density):
    """Gate voltage of a diode-connected device, whose drain sits at its gate."""
    low, high = table.vds_grid[0], table.vds_grid[-1]
    vgs = 0.5 * (low + high)
    for _ in range(6):
        vgs = table.vgs_at_current(length, min(max(vgs, low), high), 0.0, density)
    return vgs


def diode_width(table, length, vgs, current):
    vds = min(max(vgs, table.vds_grid[0]), table.vds_grid[-1])
    return current / table.at_vgs(length, vds, 0.0, vgs)["id"]


def cascode_gate(design, name, step):
    """Gate-source voltage of a booster cascode at tt, plus the step under its source."""
    part = design.devices[name]
    table = device_table(design.kit, part.polarity, "tt", part.finger_width)
    return step + table.at_current(part.length, 0.3, step, part.current / part.width)["vgs"]


def bias_design(design):
    """IBIAS into a long reference diode; every bias voltage from a diode on a branch of its own."""
    kit = design.kit
    # long reference and mirror devices: their drains sit far from their diodes' gate voltage
    reference = {}
    for polarity in "np":
        reference[polarity] = own_width(kit, polarity, lambda table: BRANCH / table.at_gm_id(
            DIODE_LENGTH, table.vds_grid[1], 0.0, REFERENCE_GM_ID)["id"])
    parts = [
        sized("B_REF", "n", DIODE_LENGTH, reference["n"], BRANCH, "bias reference diode (IBIAS)"),
        sized("B_SINK", "n", DIODE_LENGTH, reference["n"], BRANCH, "bias branch sinks", count=8),
        sized("B_PREF", "p", DIODE_LENGTH, reference["p"], BRANCH, "bias source diode"),
        sized("B_SOURCE", "p", DIODE_LENGTH, reference["p"], BRANCH, "bias branch sources", count=8),
        replica(design, "B_N3", "N3", BRANCH, "N3 gate diode"),
        replica(design, "B_P3", "P3", BRANCH, "P3 gate diode"),
        replica(design, "B_P5", "P5", BRANCH, "P5 gate diode"),
        replica(design, "B_A2T", "A2_tail", BRANCH, "A2 tail gate diode"),
        replica(design, "B_A2F", "A2_fold", BRANCH, "A2 folding source gate diode"),
        replica(design, "B_A1T", "A1_tail", BRANCH, "A1 tail gate diode"),
        replica(design, "B_A1F", "A1_fold", BRANCH, "A1 folding source gate diode"),
        replica(design, "B_A3T", "A3_tail", BRANCH, "A3 tail gate diode"),
    ]
    for name, cascode in (("B_A2NC", "A2_foldcasc"), ("B_A2PC", "A2_mirrorcasc"),
                          ("B_A1PC", "A1_foldcasc"), ("B_A1NC", "A1_mirrorcasc")):
        polarity = design.devices[cascode].polarity
        vgs = cascode_gate(design, cascode, CASCODE_STEP)
        width = own_width(kit, polarity, lambda table: diode_width(table, DIODE_LENGTH, vgs, BRANCH))
        parts.append(sized(name, polarity, DIODE_LENGTH, width, BRANCH, f"{cascode.replace('_', ' ')} gate diode"))

    # VX: a diode at the A2 reference level
    width = own_width(kit, "n", lambda table: diode_width(table, DIODE_LENGTH, design.vx, BRANCH))
    parts.append(sized("B_VX", "n", DIODE_LENGTH, width, BRANCH, "A2 reference diode (VX)"))

    # VY = VDD - VSD3: a P1 replica under a diode whose source-gate voltage is VSD3 larger
    follower = replica(design, "B_VYR", "P1", BRANCH, "A1 reference follower (VY), P1 replica")
    ptable = device_table(kit, "p", "tt", follower.finger_width)
    vsg = ptable.at_current(follower.length, ptable.vds_grid[-1], design.vsd3, BRANCH / follower.width)["vgs"]
    parts.append(follower)
    width = own_width(kit, "p", lambda table: diode_width(table, DIODE_LENGTH, vsg + design.vsd3, BRANCH))
    parts.append(sized("B_VYC", "p", DIODE_LENGTH, width, BRANCH, "A1 reference diode (VY)"))

    # A3's output diode and its source
    diode_current = a3_diode_current(design)
    parts.append(replica(design, "A3_diode", "N9", diode_current, "A3 output diode, N9 replica"))
    parts.append(replica(design, "A3_level", "N6", diode_current / 2, "A3 diode's drain at CS2, N6 replicas", count=2))
    reference = next(part for part in parts if part.name == "B_REF")
    parts += integrator_devices(kit, reference, diode_current)
    design.bias = {part.name: part for part in parts}
    return design


# A3 INTEGRATOR
# A3's pairs and mirror work at unequal drain voltages, and a P5 replica feeding the diode would sit at VDD - V(G9A)
# while P5 sits at VDD - VREF, so a fixed source leaves a corner-dependent error of several mV. A slow second DDA
# integrates the output common mode against VREF and sets the diode's source instead.
INTEGRATOR_TAIL = 2.5e-6  # A, each pair
INTEGRATOR_LENGTH = 2.0  # um, loads and the steered source
INTEGRATOR_GM_ID = 12  # /V, steered source and loads at one current density
INTEGRATOR_INPUT = (8.0, 2.0)  # um, W and L of each input device, sized for matching
# At the SKY130 ss -40 C crossing the integrator's pairs sit within tens of mV of triode under H. A 2 um finger
# of the pfet needs less gate voltage than a wider one near threshold, and a 2 um nfet finger more, so the
# source, its loads and the pairs keep fingers of 2 um.
INTEGRATOR_FINGER = 2.0  # um


def integrator_devices(kit, reference, steered):
    """Tails, pairs and mirror of the integrating DDA, and the diode's source it sets."""
    # loads at the source's finger and current density, so that its gate sits at the mirror's diode level:
    # the source is drawn as a mirror of the loads, with an even count in each
    ratio = steered / INTEGRATOR_TAIL
    if abs(ratio - round(ratio)) > 1e-6:
        raise SizingError(f"A3_source: {steered * 1e6:g} uA is not a whole multiple of the integrator's "
                          f"{INTEGRATOR_TAIL * 1e6:g} uA")
    number, finger = own_split(kit, "p", lambda table: steered / table.at_gm_id(
        INTEGRATOR_LENGTH, table.vds_grid[-1] / 2, 0.0, INTEGRATOR_GM_ID)["id"], matched=True, step=round(ratio),
        widest=INTEGRATOR_FINGER)
    loads = number // round(ratio)
    width, length = INTEGRATOR_INPUT
    return [
        Device("A3_source", "p", INTEGRATOR_LENGTH, steered, role="A3 output diode source, set by the integrator",
               width=round(number * finger, 2), fingers=number, matched=True),
        sized("A3I_tail", "n", reference.length, reference.width * INTEGRATOR_TAIL / BRANCH, INTEGRATOR_TAIL,
              "A3 integrator tails, IBIAS diode replicas", count=2),
        sized("A3I_in", "n", length, width, INTEGRATOR_TAIL / 2, "A3 integrator input pairs", count=4, matched=True,
              widest=INTEGRATOR_FINGER),
        Device("A3I_load", "p", INTEGRATOR_LENGTH, INTEGRATOR_TAIL, role="A3 integrator loads", count=2,
               width=round(loads * finger, 2), fingers=loads, matched=True),
    ]


def references(design, corner):
    """VX and VSD3 as the bias block makes them at a corner."""
    vx_diode = design.bias["B_VX"]
    vx = diode_vgs(corner.table(vx_diode), vx_diode.length, vx_diode.current / vx_diode.width)
    diode, follower = design.bias["B_VYC"], design.bias["B_VYR"]
    vsg_diode = diode_vgs(corner.table(diode), diode.length, diode.current / diode.width)
    ptable = corner.table(follower)
    vsd3 = design.vsd3
    for _ in range(4):
        vsg = ptable.at_current(follower.length, ptable.vds_grid[-1], vsd3,
                                follower.current / follower.width)["vgs"]
        vsd3 = vsg_diode - vsg
    return vx, vsd3


def a3_diode_current(design):
    # the diode that sets A3's output resistance carries gm / (gm/Id) at gm/Id 10
    return (1 / design.a3_output_ohm) / 10


def design_of(kit):
    """The kit's design before sizing."""
    facts = kits.facts(kit)
    design = DESIGNS[facts.name]()
    if design.n6_body_on_source and not facts.isolated_pwell:
        raise SizingError(f"{facts.name} has no p-well of its own to put under N6 and N7")
    return design
