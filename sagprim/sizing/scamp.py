import argparse
import dataclasses
import math
import pathlib
import sys

import numpy

from sagprim.kits import KitError, canonical
from sagprim.sizing import gmid
from sagprim.sizing.gmid import CORNERS, CROSSINGS, LOCKED, TableError

SIZES = pathlib.Path(__file__).resolve().parent / "sizes"
MARGIN = 0.05  # V, every headroom inequality
SCALE = 1e9  # rad/s, frequency unit of the loop polynomials

# BENCH CONDITIONS
CI = 1e-12  # per side
CO = 1e-12
LOAD = 1e-12  # per output
STEP = 1.0  # differential output step, -0.5 V to +0.5 V
ACCURACY = 1e-3
SETTLE_LIMIT = 40e-9
PHASE = 50e-9
CLOCK_EDGE = 0.2e-9  # PHI1 fall at the switch gates
FEEDBACK = {"gain of 2": (CI, CO), "-6 dB code": (CI / 2, CO)}


class SizingError(RuntimeError):
    pass


# KIT FACTS
@dataclasses.dataclass(frozen=True)
class KitFacts:
    nmos: str
    pmos: str
    vdd: float  # nominal
    swing: float  # Vpp differential, the specification's row
    supply_limit: float  # A at tt
    cox: float  # F/um2, from the model's gate capacitance at full drive
    overlap: float  # F per um of W, each side
    length_offset: float  # um, drawn minus effective length
    mim: float  # F/um2
    min_width: float  # um, smallest width the kit models or draws for a switch
    mim_model: str = ""
    mim_grow: float = 0.0  # um the model adds to each side
    mim_edge: float = 0.0  # F/um of perimeter


FACTS = {
    "sky130": KitFacts(
        nmos="nfet_01v8", pmos="pfet_01v8", vdd=1.8, swing=1.6, supply_limit=3e-3,
        cox=8.3e-15, overlap=0.25e-15, length_offset=0.024, mim=2e-15, min_width=0.42,
        mim_model="cap_mim_m3_1", mim_grow=0.15),
    "sg13g2": KitFacts(
        nmos="sg13_lv_nmos", pmos="sg13_lv_pmos", vdd=1.2, swing=1.0, supply_limit=2.5e-3,
        cox=9.9e-15, overlap=0.64e-15, length_offset=0.059, mim=1.5e-15, min_width=0.3,
        mim_model="cap_cmim", mim_edge=40e-18),
}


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


@dataclasses.dataclass
class Design:
    kit: str
    devices: dict
    c1: float  # Miller capacitor, F
    c3: float  # first-stage CMFB capacitors, F each
    c5: float  # second-stage CMFB capacitors, F each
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
    a3_source_trim: float = 1.0  # width of A3's diode source against a P5 replica


def device(name, polarity, length, current, gm_id, vds, vsb=0.0, role="", count=1):
    return Device(name, polarity, length, current, gm_id, vds, vsb, role=role, count=count)


def design_sky130():
    i1, i6, ib, ia = 40e-6, 300e-6, 10e-6, 20e-6
    f8 = 0.125
    parts = [
        device("N1", "n", 0.5, i1, 15, 0.4, 0.25, "input pair (and N2)", 2),
        device("N3", "n", 1.0, 2 * i1 * (1 - f8), 12, 0.4, 0, "first-stage tail"),
        device("N8", "n", 2.0, 2 * i1 * f8, 22, 0.4, 0, "first-stage CMFB tail"),
        device("N4", "n", 0.5, i1, 15, 0.4, 0.5, "NMOS cascode (and N5)", 2),
        device("P1", "p", 0.5, i1, 14, 0.4, 0.2, "PMOS cascode (and P2)", 2),
        device("P3", "p", 1.0, i1, 14, 0.15, 0, "PMOS source (and P4)", 2),
        device("N6", "n", 0.5, i6, 15, 0.4, 0, "second-stage pair (and N7)", 2),
        device("P5", "p", 0.5, i6, 14, 0.4, 0, "second-stage load (and P6)", 2),
        device("N9", "n", 0.5, 2 * i6, 15, 0.4, 0, "second-stage tail"),
    ]
    # A1 drives P1's wide gate and A2 N4's narrow one; their currents keep both unity gains inside the window
    # the pfet's weak inversion needs very wide devices, so no PMOS here runs above gm/Id 14; A2's input pair is short
    # because the short pfet's lower threshold keeps V(X) inside its input range
    parts += booster_devices("A2", "p", 0.7 * ib, 0.5, input_length=0.15, ceiling={"p": 14})
    parts += booster_devices("A1", "n", 2.5 * ib, 0.5, ceiling={"p": 14})
    parts += a3_devices(ia, 0.5)
    return Design(
        kit="sky130", devices={part.name: part for part in parts},
        c1=0.6e-12, c3=50e-15, c5=50e-15, vx=0.6, vsd3=0.18, n6_body_on_source=True,
        switch_widths={"S2": 4.0, "S3": 8.0}, switch_length=0.15,
        reset_widths={"X1": (2.0, 4.0), "OUT": (4.0, 8.0)},
        nulling_widths=(0.0, 8.0), a3_output_ohm=2e3,
        logic={"T1": (1.0, 2.0), "RSTINV": (1.0, 2.0)}, a3_source_trim=0.97)


def design_sg13g2():
    i1, i6, ib, ia = 40e-6, 300e-6, 10e-6, 20e-6
    f8 = 0.125
    parts = [
        device("N1", "n", 0.5, i1, 18, 0.2, 0.2, "input pair (and N2)", 2),
        device("N3", "n", 1.0, 2 * i1 * (1 - f8), 20, 0.3, 0, "first-stage tail"),
        device("N8", "n", 2.0, 2 * i1 * f8, 26, 0.3, 0, "first-stage CMFB tail"),
        device("N4", "n", 0.5, i1, 24, 0.3, 0.4, "NMOS cascode (and N5)", 2),
        device("P1", "p", 0.5, i1, 18, 0.3, 0.2, "PMOS cascode (and P2)", 2),
        device("P3", "p", 2.0, i1, 20, 0.2, 0, "PMOS source (and P4)", 2),
        device("N6", "n", 0.13, i6, 22, 0.3, 0.3, "second-stage pair (and N7)", 2),
        device("P5", "p", 0.5, i6, 16, 0.3, 0, "second-stage load (and P6)", 2),
        device("N9", "n", 0.5, 2 * i6, 15, 0.3, 0, "second-stage tail"),
    ]
    # A1 drives P1's wide gate and A2 N4's narrow one; their currents keep both unity gains inside the window
    parts += booster_devices("A2", "p", 1.5 * ib, 0.5, input_gm_id=20) + booster_devices("A1", "n", 3.5 * ib, 0.5)
    parts += a3_devices(ia, 0.5)
    return Design(
        kit="sg13g2", devices={part.name: part for part in parts},
        c1=0.6e-12, c3=50e-15, c5=50e-15, vx=0.42, vsd3=0.2, n6_body_on_source=False,
        switch_widths={"S2": 2.0, "S3": 6.0}, switch_length=0.13,
        reset_widths={"X1": (4.0, 8.0), "OUT": (6.0, 12.0)},
        nulling_widths=(6.0, 12.0), a3_output_ohm=2e3,
        logic={"T1": (1.0, 2.0), "RSTINV": (1.0, 2.0)}, a3_source_trim=0.82)


def booster_devices(name, input_polarity, ib, length, input_gm_id=15, input_length=None, ceiling=None):
    """Folded cascode with a cascoded mirror, single-ended output."""
    other = "n" if input_polarity == "p" else "p"
    vds = 0.3
    parts = [
        device(f"{name}_tail", input_polarity, length, ib, 18, vds, 0, f"{name} tail", 2),
        device(f"{name}_in", input_polarity, input_length or length, ib / 2, input_gm_id, vds, 0,
               f"{name} input pair", 4),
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
        device("A3_in", "n", length, ia / 2, 20, 0.3, 0.2, "A3 input pairs", 4),
        device("A3_tail", "n", length, ia, 12, 0.3, 0, "A3 tails", 2),
        device("A3_load", "p", length, ia, 12, 0.3, 0, "A3 loads", 2),
    ]


DESIGNS = {"sky130": design_sky130, "sg13g2": design_sg13g2}


# SIZING AT tt
def facts(kit):
    return FACTS[canonical(kit)]


def device_table(kit, polarity, point):
    fact = facts(kit)
    return gmid.table(kit, fact.nmos if polarity == "n" else fact.pmos, point)


def round_width(width):
    # fingers of 2 um, as the tables are drawn; narrow devices keep one finger
    if width <= 2.0:
        return max(round(width, 2), 0.42), 1
    fingers = max(1, round(width / gmid.WIDTH))
    return fingers * gmid.WIDTH, fingers


def fingers(width):
    """Fingers of at most 2 um, the tables' own width: a wider single finger conducts differently per um."""
    return max(1, math.ceil(width / gmid.WIDTH - 1e-9))


def size(design):
    for part in design.devices.values():
        point = device_table(design.kit, part.polarity, "tt").at_gm_id(part.length, part.vds, part.vsb, part.gm_id)
        part.width, part.fingers = round_width(part.current / point["id"])
    return bias_design(design)


# BIAS BLOCK
BRANCH = 10e-6  # A, every bias branch
CASCODE_STEP = 0.2  # V, drain-source of the device under each booster cascode
DIODE_LENGTH = 2.0  # um, gate-bias diodes that are no replica
REFERENCE_GM_ID = 10  # /V, reference and branch mirrors


def sized(name, polarity, length, width, current, role, count=1):
    width = round(width, 2)
    return Device(name, polarity, length, current, role=role, count=count, width=width, fingers=fingers(width))


def replica(design, name, of, current, role, count=1):
    part = design.devices[of]
    return sized(name, part.polarity, part.length, part.width * current / part.current, current, role, count)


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
    table = device_table(design.kit, part.polarity, "tt")
    return step + table.at_current(part.length, 0.3, step, part.current / part.width)["vgs"]


def bias_design(design):
    """IBIAS into a long reference diode; every bias voltage from a diode on a branch of its own."""
    kit = design.kit
    ntable, ptable = device_table(kit, "n", "tt"), device_table(kit, "p", "tt")
    # long reference and mirror devices: their drains sit far from their diodes' gate voltage
    reference = {}
    for polarity, table in (("n", ntable), ("p", ptable)):
        point = table.at_gm_id(DIODE_LENGTH, table.vds_grid[1], 0.0, REFERENCE_GM_ID)
        reference[polarity] = BRANCH / point["id"]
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
        table = ntable if polarity == "n" else ptable
        vgs = cascode_gate(design, cascode, CASCODE_STEP)
        width = diode_width(table, DIODE_LENGTH, vgs, BRANCH)
        parts.append(sized(name, polarity, DIODE_LENGTH, width, BRANCH, f"{cascode.replace('_', ' ')} gate diode"))

    # VX: a diode at the A2 reference level
    parts.append(sized("B_VX", "n", DIODE_LENGTH, diode_width(ntable, DIODE_LENGTH, design.vx, BRANCH), BRANCH,
                       "A2 reference diode (VX)"))

    # VY = VDD - VSD3: a P1 replica under a diode whose source-gate voltage is VSD3 larger
    follower = replica(design, "B_VYR", "P1", BRANCH, "A1 reference follower (VY), P1 replica")
    vsg = ptable.at_current(follower.length, ptable.vds_grid[-1], design.vsd3, BRANCH / follower.width)["vgs"]
    parts.append(follower)
    parts.append(sized("B_VYC", "p", DIODE_LENGTH, diode_width(ptable, DIODE_LENGTH, vsg + design.vsd3, BRANCH),
                       BRANCH, "A1 reference diode (VY)"))

    # A3's output diode and its source
    diode_current = a3_diode_current(design)
    parts.append(replica(design, "A3_diode", "N9", diode_current, "A3 output diode, N9 replica"))
    parts.append(replica(design, "A3_level", "N6", diode_current / 2, "A3 diode's drain at CS2, N6 replicas", count=2))
    # the replica sits at VDD - V(G9), P5 at VDD - VREF, and A3's mirror sees a similar drain difference; both are
    # systematic, so the source is trimmed to put the output common mode on VREF at tt (schematic operating point)
    source = replica(design, "A3_source", "P5", diode_current, "A3 output diode source, trimmed P5 replica")
    parts.append(sized(source.name, "p", source.length, source.width * design.a3_source_trim,
                       diode_current * design.a3_source_trim, source.role))
    design.bias = {part.name: part for part in parts}
    return design


def references(design, corner):
    """VX and VSD3 as the bias block makes them at a corner."""
    ntable = device_table(design.kit, "n", corner.point)
    ptable = device_table(design.kit, "p", corner.point)
    vx_diode = design.bias["B_VX"]
    vx = diode_vgs(ntable, vx_diode.length, vx_diode.current / vx_diode.width)
    diode, follower = design.bias["B_VYC"], design.bias["B_VYR"]
    vsg_diode = diode_vgs(ptable, diode.length, diode.current / diode.width)
    vsd3 = design.vsd3
    for _ in range(4):
        vsg = ptable.at_current(follower.length, ptable.vds_grid[-1], vsd3,
                                follower.current / follower.width)["vgs"]
        vsd3 = vsg_diode - vsg
    return vx, vsd3


# OPERATING POINTS
class Corner:
    def __init__(self, kit, name):
        self.kit = canonical(kit)
        if name not in CORNERS[self.kit]:
            raise SizingError(f"no corner {name!r}; known: {', '.join(CORNERS[self.kit])}")
        self.name = name
        self.point, self.vdd = CORNERS[self.kit][name]
        self.clamped = []

    def op(self, part, vds, vsb=0.0):
        table = device_table(self.kit, part.polarity, self.point)
        low, high = table.vds_grid[0], table.vds_grid[-1]
        if not low <= vds <= high:
            # a device out of saturation shows in the headroom rows; its small-signal figures use the table's end
            self.clamped.append(f"{part.name} vds {vds:.3f} V")
            vds = min(max(vds, low), high)
        vsb = min(max(vsb, table.vsb_grid[0]), table.vsb_grid[-1])
        try:
            point = table.at_current(part.length, vds, vsb, part.current / part.width)
        except TableError as error:
            raise TableError(f"{part.name} at {self.name}: {error}") from None
        scale = part.width
        return dict(
            vgs=point["vgs"], vth=point["vth"], vdsat=point["vdsat"],
            gm=point["gm"] * scale, gds=point["gds"] * scale,
            cgg=point["cgg"] * scale, cgd=point["cgd"] * scale, cdb=point["cdb"] * scale,
        )

    def conductance(self, polarity, width, vgs, vsb):
        table = device_table(self.kit, polarity, self.point)
        return table.conductance(vgs, vsb) * width


def parallel(*values):
    return 1 / sum(1 / value for value in values)


# ONE CORNER
def evaluate(design, corner_name):
    corner = Corner(design.kit, corner_name)
    fact = facts(design.kit)
    parts = design.devices
    vdd = corner.vdd
    result = {"corner": corner_name, "vdd": vdd}
    vx, vsd3 = references(design, corner)
    result["vx"], result["vsd3"] = vx, vsd3

    # tail node and input pair, with N1's body effect
    tail = 0.3 * vdd / 1.8
    for _ in range(12):
        n8 = corner.op(parts["N8"], tail)
        n1 = corner.op(parts["N1"], vx - tail, tail)
        tail = 0.5 * tail + 0.5 * (design.vcmi - n1["vgs"])
    n3 = corner.op(parts["N3"], tail)
    cs2 = n8["vgs"]

    # second stage at VREF
    n6 = corner.op(parts["N6"], design.vref - cs2, 0.0 if design.n6_body_on_source else cs2)
    p5 = corner.op(parts["P5"], vdd - design.vref)
    n9 = corner.op(parts["N9"], cs2)
    x1 = n6["vgs"] + cs2

    # cascodes
    vy = vdd - vsd3
    n4 = corner.op(parts["N4"], x1 - vx, vx)
    p1 = corner.op(parts["P1"], vy - x1, vsd3)
    p3 = corner.op(parts["P3"], vsd3)

    # BOOSTERS
    a2 = booster(corner, parts, "A2", n4["cgg"])
    a1 = booster(corner, parts, "A1", p1["cgg"])

    # HEADROOM
    ops = dict(n1=n1, n3=n3, n8=n8, n4=n4, p1=p1, p3=p3, n6=n6, p5=p5, a1=a1, a2=a2)
    rows = headroom_rows(design, vdd, fact.swing, ops, dict(tail=tail, cs2=cs2, x1=x1, vx=vx, vsd3=vsd3))
    limits = {row["name"]: row["limit"] for row in rows}
    output_low, output_high = limits["output_low"], limits["output_high"]
    result["headroom"] = rows
    result["nodes"] = dict(tail=tail, cs2=cs2, x1=x1, x=vx, y=vy, output_low=output_low,
                           output_high=output_high, n4_gate=vx + n4["vgs"], p1_gate=vy - p1["vgs"])

    # GAIN
    down = (1 / n1["gds"]) * (1 + a2["gain"]) * n4["gm"] / n4["gds"]
    up = (1 / p3["gds"]) * (1 + a1["gain"]) * p1["gm"] / p1["gds"]
    g1 = n1["gm"] * parallel(down, up)
    g2 = n6["gm"] / (n6["gds"] + p5["gds"])
    result["g1_db"] = 20 * math.log10(g1)
    result["g2_db"] = 20 * math.log10(g2)
    result["gain_db"] = result["g1_db"] + result["g2_db"]
    result["a1_db"] = 20 * math.log10(a1["gain"])
    result["a2_db"] = 20 * math.log10(a2["gain"])

    # COMPENSATION
    x1_cap = n6["cgg"] + n4["cdb"] + p1["cdb"] + n4["cgd"] + p1["cgd"] + design.c3
    output_cap = n6["cdb"] + p5["cdb"] + p5["cgd"] + design.c5
    input_cap = n1["cgg"]
    rz = nulling(design, corner, x1)
    result["rz_ohm"] = rz
    result["gm1_ms"] = n1["gm"] * 1e3
    result["gm6_ms"] = n6["gm"] * 1e3
    result["ugf_mhz"] = n1["gm"] / design.c1 / (2 * math.pi) / 1e6
    result["loops"] = {}
    for label, (ci, co) in FEEDBACK.items():
        result["loops"][label] = loop(n1["gm"], n6["gm"], design.c1, x1_cap, ci, co, input_cap,
                                      LOAD + output_cap, rz, g1, g2)

    # SETTLING
    loop_main = result["loops"]["gain of 2"]
    slew_first = 2 * parts["N1"].current / design.c1
    slew_second = parts["N6"].current / (loop_main["load"] + design.c1)
    slew = min(slew_first, slew_second)
    linear_range = 2 * parts["N1"].current / n1["gm"] / loop_main["beta"]  # differential output
    slewed = max(0.0, STEP - linear_range)
    t_slew = slewed / (2 * slew)
    tau = 1 / loop_main["closed_bandwidth"]
    t_linear = linear_settling(loop_main, ACCURACY * STEP / min(STEP, linear_range))
    result.update(slew_v_per_us=slew / 1e6, t_slew_ns=t_slew * 1e9, tau_ns=tau * 1e9,
                  t_linear_ns=t_linear * 1e9, settle_ns=(t_slew + t_linear) * 1e9)

    # BOOSTER WINDOW
    low_edge = loop_main["beta_ugf"]
    high_edge = loop_main["p2"]
    result["boosters"] = {}
    for name, part in (("A1", a1), ("A2", a2)):
        result["boosters"][name] = dict(
            ugf_mhz=part["ugf"] / (2 * math.pi) / 1e6,
            low_mhz=low_edge / (2 * math.pi) / 1e6,
            high_mhz=high_edge / (2 * math.pi) / 1e6,
            inside=low_edge < part["ugf"] < high_edge,
            doublet_ns=1e9 / part["ugf"],
        )

    # SWING
    result["vpp_diff"] = 4 * min(design.vref - output_low, output_high - design.vref)

    # SWITCHES
    result["switches"] = switches(design, corner, x1, cs2, n9, n8, x1_cap, loop_main["load"], 1 / (2 * n6["gm"]))

    # CHARGE
    result["charge"] = charge(design, corner, cs2, n9["vgs"], n8["cgg"], n9["cgg"])

    # SUPPLY
    result["supply_a"] = supply(design)
    result["clamped"] = corner.clamped
    return result


def headroom_rows(design, vdd, swing, ops, nodes):
    """Every headroom inequality as a margin in V; negative misses."""
    rows = []

    def row(name, value, limit, sense, text):
        margin = (limit - value) if sense == "<=" else (value - limit)
        rows.append(dict(name=name, value=value, limit=limit, sense=sense, margin=margin, text=text))

    n1, n3, n8, n4, p1, p3, n6, p5, a1, a2 = (ops[key] for key in ("n1", "n3", "n8", "n4", "p1", "p3", "n6",
                                                                    "p5", "a1", "a2"))
    tail, cs2, x1 = nodes["tail"], nodes["cs2"], nodes["x1"]
    vx, vsd3 = nodes.get("vx", design.vx), nodes.get("vsd3", design.vsd3)
    vy = vdd - vsd3
    quarter = swing / 4
    row("tail", design.vcmi - n1["vgs"], n3["vdsat"] + MARGIN, ">=", "VCMI - Vgs1 >= Vdsat3 + 50 mV")
    row("tail_n8", tail, n8["vdsat"] + MARGIN, ">=", "tail node >= Vdsat8 + 50 mV")
    row("input_pair", vx, design.vcmi - n1["vth"] + MARGIN, ">=", "V(X) >= VCMI - Vth1 + 50 mV")
    row("n1_saturation", vx - tail, n1["vdsat"] + MARGIN, ">=", "V(X) - tail >= Vdsat1 + 50 mV")
    row("cascode_gate", vx + n4["vgs"], a2["high"], "<=", "V(X) + Vgs4 <= highest output of A2")
    row("n4_saturation", x1 - vx, n4["vdsat"] + MARGIN, ">=", "V(X1) - V(X) >= Vdsat4 + 50 mV")
    row("first_output", x1, vdd - p3["vdsat"] - p1["vdsat"] - MARGIN, "<=",
        "Vgs6 + Vgs8 <= VDD - Vdsat3 - Vdsat1 - 50 mV")
    row("p1_saturation", vy - x1, p1["vdsat"] + MARGIN, ">=", "VDD - VSD3 - V(X1) >= Vdsat1 + 50 mV")
    row("p3_saturation", vsd3, p3["vdsat"] + MARGIN, ">=", "VSD3 >= Vdsat3 + 50 mV")
    row("output_low", design.vref - quarter, cs2 + n6["vdsat"], ">=", "VREF - swing/4 >= Vgs8 + Vdsat6")
    row("output_high", design.vref + quarter, vdd - p5["vdsat"], "<=", "VREF + swing/4 <= VDD - Vdsat5")
    row("a2_input", vx, a2["input_high"], "<=", "V(X) inside A2's input range")
    row("a2_output_low", vx + n4["vgs"], a2["low"], ">=", "N4 gate above A2's lowest output")
    row("a1_input", vy, a1["input_low"], ">=", "VDD - VSD3 inside A1's input range")
    row("a1_output_low", vy - p1["vgs"], a1["low"], ">=", "P1 gate above A1's lowest output")
    return rows


def booster(corner, parts, name, load):
    tail = corner.op(parts[f"{name}_tail"], 0.3)
    entry = corner.op(parts[f"{name}_in"], 0.3)
    fold = corner.op(parts[f"{name}_fold"], 0.3)
    foldcasc = corner.op(parts[f"{name}_foldcasc"], 0.3, 0.2)
    mirrorcasc = corner.op(parts[f"{name}_mirrorcasc"], 0.3, 0.2)
    mirror = corner.op(parts[f"{name}_mirror"], 0.3)
    # folded side: cascode over the fold source and the input device
    folded = foldcasc["gm"] / foldcasc["gds"] / (fold["gds"] + entry["gds"])
    mirrored = mirrorcasc["gm"] / mirrorcasc["gds"] / mirror["gds"]
    gain = entry["gm"] * parallel(folded, mirrored)
    output_cap = load + foldcasc["cdb"] + mirrorcasc["cdb"] + foldcasc["cgd"] + mirrorcasc["cgd"]
    vdd = corner.vdd
    if parts[f"{name}_in"].polarity == "p":
        # PMOS input: mirror on top, folding sinks below
        high = vdd - mirror["vdsat"] - mirrorcasc["vdsat"]
        low = fold["vdsat"] + foldcasc["vdsat"]
        input_high = vdd - tail["vdsat"] - entry["vgs"]
        input_low = None
    else:
        high = vdd - fold["vdsat"] - foldcasc["vdsat"]
        low = mirror["vdsat"] + mirrorcasc["vdsat"]
        input_low = tail["vdsat"] + entry["vgs"]
        input_high = None
    return dict(gain=gain, ugf=entry["gm"] / output_cap, high=high, low=low,
                input_high=input_high, input_low=input_low)


def loop(gm1, gm6, c1, x1_cap, ci, co, input_cap, load, rz, g1, g2):
    """Gain-of-beta loop of the half circuit, from its two node equations."""
    beta = co / (ci + co + input_cap)
    c_load = load + co * (ci + input_cap) / (ci + co + input_cap)
    # polynomials in u = s / SCALE, so the coefficients stay near one
    a = numpy.poly1d([rz * c1 * SCALE, 1.0])
    miller = numpy.poly1d([c1 * SCALE, 0.0])
    numerator = gm1 * (gm6 * a - miller) * a
    denominator = ((a * numpy.poly1d([x1_cap * SCALE, gm1 / g1]) + miller)
                   * (a * numpy.poly1d([c_load * SCALE, gm6 / g2]) + miller) + miller * (gm6 * a - miller))

    def loop_gain(omega):
        u = 1j * omega / SCALE
        return beta * numerator(u) / denominator(u)

    # crossover: first fall below one, on a log grid from far below the dominant pole
    omegas = numpy.logspace(0, 13, 13 * 400 + 1)
    gains = beta * numerator(1j * omegas / SCALE) / denominator(1j * omegas / SCALE)
    if abs(gains[0]) <= 1:
        raise SizingError(f"loop gain {abs(gains[0]):.3g} at 1 rad/s does not exceed one")
    below = numpy.nonzero(numpy.abs(gains) < 1)[0]
    if not below.size:
        raise SizingError("the loop gain never falls below one")
    index = below[0]
    low, high = math.log(omegas[index - 1]), math.log(omegas[index])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(loop_gain(math.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    crossover = math.exp(0.5 * (low + high))
    # the phase is followed from DC, so a loop past -180 degrees reads a negative margin
    phases = numpy.unwrap(numpy.angle(numpy.append(gains[:index], loop_gain(crossover))))
    margin = 180 + math.degrees(phases[-1])

    # closed loop: poles and the linear step error
    closed = denominator + beta * numerator
    poles = closed.roots * SCALE
    p2 = gm6 * c1 / (x1_cap * c_load + c1 * (x1_cap + c_load))
    zero = 1 / (c1 * (rz - 1 / gm6)) if abs(rz - 1 / gm6) > 1e-12 else math.inf
    return dict(beta=beta, load=c_load, p2=p2, zero=zero, crossover=crossover, pm_deg=margin,
                poles=poles, closed_bandwidth=float(min(abs(poles))), beta_ugf=beta * gm1 / c1,
                numerator=numerator, denominator=closed, gain=g1 * g2,
                p2_mhz=p2 / (2 * math.pi) / 1e6, zero_mhz=zero / (2 * math.pi) / 1e6,
                crossover_mhz=crossover / (2 * math.pi) / 1e6)


def linear_settling(loop_result, error):
    """Time for the closed loop's step error to fall from one to error and stay there."""
    numerator, closed = loop_result["numerator"], loop_result["denominator"]
    final = float(numerator(0.0) / closed(0.0))
    # E(u) = (final closed(u) - numerator(u)) / (final u closed(u)); its poles are the loop's
    top = final * closed - numerator
    bottom = final * numpy.poly1d([1.0, 0.0]) * closed
    slope = bottom.deriv()
    poles = closed.roots
    if numpy.any(poles.real >= 0):
        return math.inf
    residues = top(poles) / slope(poles)
    horizon = 60 / float(min(abs(poles)))
    times = numpy.linspace(0, horizon, 60001)
    response = numpy.real(numpy.exp(numpy.outer(times, poles)) @ residues)
    outside = numpy.nonzero(numpy.abs(response) > error)[0]
    if not outside.size:
        return 0.0
    if outside[-1] == len(times) - 1:
        raise SizingError("the step error has not settled inside the horizon")
    return float(times[outside[-1] + 1]) / SCALE


def nulling(design, corner, x1):
    nmos, pmos = design.nulling_widths
    vdd = corner.vdd
    conductance = corner.conductance("p", pmos, x1, vdd - x1)
    if nmos:
        conductance += corner.conductance("n", nmos, vdd - x1, x1)
    return 1 / conductance


def switches(design, corner, x1, cs2, n9, n8, x1_cap, load, source):
    vdd = corner.vdd
    budget = PHASE / 4 / 7
    rows = []

    def cmos(name, node, widths, capacitance, text):
        nmos = corner.conductance("n", widths[0], vdd - node, node) if vdd - node > 0 else 0.0
        pmos = corner.conductance("p", widths[1], node, vdd - node) if node > 0 else 0.0
        total = nmos + pmos
        resistance = math.inf if total <= 0 else 1 / total
        rows.append(dict(name=name, node=node, resistance=resistance, capacitance=capacitance,
                         meets=7 * resistance * capacitance <= PHASE / 4, text=text))

    # the driving node's own resistance is in series: CS2 through the N6/N7 sources, A3's output
    def nmos_only(name, node, width, capacitance, text, series):
        conductance = corner.conductance("n", width, vdd - node, node)
        resistance = math.inf if conductance <= 0 else 1 / conductance + series
        rows.append(dict(name=name, node=node, resistance=resistance, capacitance=capacitance,
                         meets=7 * resistance * capacitance <= PHASE / 4, text=text))

    # the reset across a differential pair of nodes sees half of each side's capacitance
    cmos("reset_x1", x1, design.reset_widths["X1"], x1_cap / 2, "RST across X1P/X1N, CMOS")
    cmos("reset_out", design.vref, design.reset_widths["OUT"], load / 2, "RST across OUTP/OUTN, CMOS")
    nmos_only("s2", cs2, design.switch_widths["S2"], 2 * design.c3 + n8["cgg"], "S2, D to CS2, N10", source)
    nmos_only("s3", n9["vgs"], design.switch_widths["S3"], 2 * design.c5 + n9["cgg"], "S3, A3 to G9, N10",
              design.a3_output_ohm)
    rows.append(dict(name="nulling", node=x1, resistance=nulling(design, corner, x1), capacitance=0.0,
                     meets=True, text="nulling device in triode"))
    return dict(rows=rows, budget_s=budget)


# CHARGE INJECTION
def switch_charge(cox, overlap, length_offset, width, length, node, vdd, vth, beta, held, edge):
    """Charge the main NMOS leaves on the held node as PHI1 falls (negative: electrons).

    Channel charge splits by the Sheu-Hu slope model between the held capacitor and a source on
    the other side; the overlap adds its share after the channel has gone.
    """
    drive = vdd - node - vth
    if drive <= 0:
        return 0.0
    channel = cox * width * (length - length_offset)
    ovl = overlap * width
    slope = vdd / edge
    argument = math.sqrt(beta / (2 * slope * held)) * drive
    spread = math.sqrt(math.pi * slope * held / (2 * beta))
    during = -(ovl + channel / 2) * spread * math.erf(argument)
    after = -ovl * (node + vth)
    return during + after


def dummy_charge(cox, overlap, length_offset, width, length, node, vdd, vth):
    """Charge the dummy draws from the held node as its gate rises (positive)."""
    drive = max(0.0, vdd - node - vth)
    return cox * width * (length - length_offset) * drive + 2 * overlap * width * vdd


def charge(design, corner, cs2, vgs9, cgg8, cgg9):
    fact = facts(design.kit)
    vdd = corner.vdd
    length = design.switch_length
    table = device_table(design.kit, "n", corner.point)
    rows = {}
    for name, node, cap, held_extra in (
        ("S2", cs2, design.c3, cgg8),
        ("S3", vgs9, design.c5, cgg9),
    ):
        width = design.switch_widths[name]
        vth = table.triode("vth", vdd - node, node)
        drive = vdd - node - vth
        beta = corner.conductance("n", width, vdd - node, node) / max(drive, 1e-3)
        held = 2 * cap + held_extra
        main = switch_charge(fact.cox, fact.overlap, fact.length_offset, width, length, node, vdd, vth,
                             beta, held, CLOCK_EDGE)
        entry = {"node_v": node, "vth": vth, "held_f": held, "main_c": main}
        for label, ratio in (("none", 0.0), ("half", 0.5), ("full", 1.0)):
            dummy = dummy_charge(fact.cox, fact.overlap, fact.length_offset, width * ratio, length, node, vdd, vth)
            net = main + (dummy if ratio else 0.0)
            # the loop in hold keeps the gate voltage, so the charge sits on the two capacitors
            entry[label] = dict(charge_c=net, shift_v=-net / (2 * cap))
        rows[name] = entry
    rows["a3_output_ohm"] = design.a3_output_ohm
    # A3's diode is a scaled copy of N9; the model holds while its time constant is under the edge
    diode_cap = cgg9 * a3_diode_current(design) / design.devices["N9"].current
    rows["a3_time_constant_s"] = design.a3_output_ohm * diode_cap
    return rows


# SUPPLY
def supply(design):
    parts = design.devices
    first = 2 * parts["P3"].current
    second = 2 * parts["P5"].current
    boosters = 2 * (2 * parts["A1_tail"].current) + 2 * (2 * parts["A2_tail"].current)
    a3 = 2 * parts["A3_tail"].current + a3_diode_current(design)
    # IBIAS's own branch, then one branch behind each sink and each source
    bias = sum(design.bias[name].current * design.bias[name].count
               for name in ("B_REF", "B_SINK", "B_SOURCE") if name in design.bias)
    return dict(first=first, second=second, boosters=boosters, a3=a3, bias=bias,
                total=first + second + boosters + a3 + bias)


def a3_diode_current(design):
    # the diode that sets A3's output resistance carries gm / (gm/Id) at gm/Id 10
    return (1 / design.a3_output_ohm) / 10


# LEVELS
def choose_levels(design):
    """VREF at the middle of the output range every locked corner shares; VCMI likewise."""
    fact = facts(design.kit)
    design.vref = fact.vdd * 0.58
    design.vcmi = fact.vdd * 0.55
    for _ in range(4):
        lows, highs, cmi_lows, cmi_highs = [], [], [], []
        for name in LOCKED:
            result = evaluate(design, name)
            lows.append(result["nodes"]["output_low"])
            highs.append(result["nodes"]["output_high"])
            rows = {row["name"]: row for row in result["headroom"]}
            # the tail bounds VCMI from below, N1's saturation from above
            cmi_lows.append(design.vcmi - rows["tail"]["margin"])
            cmi_highs.append(design.vcmi + min(rows["input_pair"]["margin"], rows["n1_saturation"]["margin"]))
        design.vref = round((max(lows) + min(highs)) / 2, 3)
        design.vcmi = round((max(cmi_lows) + min(cmi_highs)) / 2, 3)
    design.windows = dict(
        output=(max(lows), min(highs)),
        vref=(max(lows) + fact.swing / 4, min(highs) - fact.swing / 4),
        vcmi=(max(cmi_lows), min(cmi_highs)),
    )
    return design


def build(kit):
    kit = canonical(kit)
    design = size(DESIGNS[kit]())
    return choose_levels(design)


# ROWS OF THE SPECIFICATION
ROWS = [
    # name, figure, sense, limit
    ("dc_gain", "gain_db", "min", 70.0),
    ("phase_margin", "pm_deg", "min", 55.0),
    ("phase_margin_-6dB", "pm_6db_deg", "min", 55.0),
    ("swing", "vpp_diff", "min", None),
    ("settling", "settle_ns", "max", 40.0),
    ("cm_error", "cm_error_mv", "max", 10.0),
    ("supply_current", "supply_ma", "max", None),
]


def figures(result):
    return dict(
        gain_db=result["gain_db"],
        pm_deg=result["loops"]["gain of 2"]["pm_deg"],
        pm_6db_deg=result["loops"]["-6 dB code"]["pm_deg"],
        vpp_diff=result["vpp_diff"],
        settle_ns=result["settle_ns"],
        cm_error_mv=abs(result["charge"]["S3"]["half"]["shift_v"]) * 1e3,
        supply_ma=result["supply_a"]["total"] * 1e3,
    )


def limit_of(kit, name, limit):
    fact = facts(kit)
    if name == "swing":
        return fact.swing
    if name == "supply_current":
        return fact.supply_limit * 1e3
    return limit


def margin(sense, value, limit):
    return value - limit if sense == "min" else limit - value


def worst(rows, sense):
    """Corner with the least margin; rows are (corner, value)."""
    if not rows:
        raise SizingError("no corner to pick the worst from")
    pick = min if sense == "min" else max
    return pick(rows, key=lambda row: row[1])


def summary(kit, results):
    lines = []
    for name, key, sense, limit in ROWS:
        limit = limit_of(kit, name, limit)
        corners = ["tt"] if name == "supply_current" else list(LOCKED)
        values = [(corner, figures(results[corner])[key]) for corner in corners]
        corner, value = worst(values, sense)
        lines.append(dict(row=name, corner=corner, value=value, limit=limit, sense=sense,
                          margin=margin(sense, value, limit)))
    return lines


# SIZES TABLE
def mim_side(kit, capacitance):
    """Side of a square MIM plate, um, from the model's area, grown edge and perimeter terms."""
    fact = facts(kit)
    # area * (w + grow)^2 + 4 * edge * w = C, solved for w
    a, b = fact.mim, 4 * fact.mim_edge
    side = (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a) - fact.mim_grow
    return round(side, 2)


def mim_value(kit, side):
    fact = facts(kit)
    return fact.mim * (side + fact.mim_grow) ** 2 + 4 * fact.mim_edge * side


def size_line(name, kind, part, role):
    return (f"{name},{kind},{part.width:g},{part.length:g},{part.fingers},{part.count},"
            f"{part.current * 1e6:.3g},,{role}")


def write_sizes(design, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        f"# generated by python -m sagprim.sizing.scamp --write from the gm/Id tables; do not edit",
        f"# {design.kit} scamp; widths and lengths in um, currents in uA, value in fF (capacitors) or V (levels)",
        "name,kind,w,l,fingers,count,current_ua,value,role",
    ]
    fact = facts(design.kit)
    kind = lambda polarity: fact.nmos if polarity == "n" else fact.pmos
    shortest = device_table(design.kit, "n", "tt").lengths[0]
    for part in design.devices.values():
        lines.append(size_line(part.name, kind(part.polarity), part, part.role))
    for name, width in design.switch_widths.items():
        lines.append(f"{name}_N10,{fact.nmos},{width:g},{design.switch_length:g},{fingers(width)},1,0,,{name} main")
        lines.append(f"{name}_N11,{fact.nmos},{width / 2:g},{design.switch_length:g},{fingers(width / 2)},1,0,,"
                     f"{name} half-width dummy")
    for node, (wn, wp) in design.reset_widths.items():
        lines.append(f"RST_{node}_N,{fact.nmos},{wn:g},{shortest:g},{fingers(wn)},1,0,,reset across {node}P/{node}N")
        lines.append(f"RST_{node}_P,{fact.pmos},{wp:g},{shortest:g},{fingers(wp)},1,0,,reset across {node}P/{node}N")
    for index, polarity in enumerate("np"):
        width = design.nulling_widths[index]
        if width:
            lines.append(f"RZ_{polarity.upper()},{kind(polarity)},{width:g},{shortest:g},{fingers(width)},2,0,,"
                         f"nulling device in triode")
    counts = {"T1": 2, "RSTINV": 1}
    roles = {"T1": "inverter T1 of S2 and S3", "RSTINV": "RST inverter of the reset switches"}
    for name, (wn, wp) in design.logic.items():
        for polarity, width in (("n", wn), ("p", wp)):
            lines.append(f"{name}_{polarity.upper()},{kind(polarity)},{width:g},{shortest:g},{fingers(width)},"
                         f"{counts[name]},0,,{roles[name]}")
    for part in design.bias.values():
        lines.append(size_line(part.name, kind(part.polarity), part, part.role))
    for name, value, role in (("C1", design.c1, "Miller capacitors C1 and C2"),
                              ("C3", design.c3, "first-stage CMFB C3 and C4"),
                              ("C5", design.c5, "second-stage CMFB C5 and C6")):
        side = mim_side(design.kit, value)
        lines.append(f"{name},{fact.mim_model},{side:g},{side:g},,2,,{mim_value(design.kit, side) * 1e15:.4g},{role}")
    lines.append(f"VREF,level,,,,,,{design.vref:g},output common mode")
    lines.append(f"VCMI,level,,,,,,{design.vcmi:g},input common mode")
    lines.append(f"VX,level,,,,,,{design.vx:g},A2 reference (N1 drain) at tt")
    lines.append(f"VSD3,level,,,,,,{design.vsd3:g},A1 reference below VDD (P3 source-drain) at tt")
    path.write_text("\n".join(lines) + "\n")


SIZE_COLUMNS = ("name", "kind", "w", "l", "fingers", "count", "current_ua", "value", "role")


def read_sizes(kit, folder=None):
    """The committed sizes table of a kit, one dict per row name."""
    path = pathlib.Path(folder or SIZES) / f"scamp_{canonical(kit)}.csv"
    if not path.is_file():
        raise SizingError(f"no sizes table {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != SIZE_COLUMNS:
        raise SizingError(f"{path}: header is not {','.join(SIZE_COLUMNS)}")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",", len(SIZE_COLUMNS) - 1)
        if len(fields) != len(SIZE_COLUMNS):
            raise SizingError(f"{path}: row {number} has {len(fields)} fields: {line!r}")
        row = dict(zip(SIZE_COLUMNS, fields))
        try:
            for key in ("w", "l", "current_ua", "value"):
                row[key] = float(row[key]) if row[key] else None
            for key in ("fingers", "count"):
                row[key] = int(row[key]) if row[key] else None
        except ValueError:
            raise SizingError(f"{path}: row {number} has a field that is not a number: {line!r}") from None
        if row["name"] in rows:
            raise SizingError(f"{path}: row {row['name']} appears twice")
        rows[row["name"]] = row
    return rows


# REPORT
def report(kit):
    kit = canonical(kit)
    design = build(kit)
    results = {name: evaluate(design, name) for name in list(LOCKED) + list(CROSSINGS)}
    return design, results


def print_report(kit, design, results, out=None):
    out = out or sys.stdout
    corners = list(LOCKED) + list(CROSSINGS)
    say = lambda text="": print(text, file=out)
    say(f"== {kit}: hand design of scamp")
    say(f"VREF {design.vref:.3f} V (window {design.windows['vref'][0]:.3f} to {design.windows['vref'][1]:.3f} V), "
        f"VCMI {design.vcmi:.3f} V (window {design.windows['vcmi'][0]:.3f} to {design.windows['vcmi'][1]:.3f} V)")
    say()
    say("specification rows at the worst locked corner")
    say(f"{'row':<18} {'corner':<8} {'hand':>9} {'limit':>9} {'margin':>9}")
    for line in summary(kit, results):
        verdict = "" if line["margin"] >= 0 else "  MISSES"
        say(f"{line['row']:<18} {line['corner']:<8} {line['value']:>9.3f} {line['sense']} {line['limit']:<5g} "
            f"{line['margin']:>9.3f}{verdict}")
    say()
    header = f"{'figure':<26}" + "".join(f"{name:>9}" for name in corners)
    say("per corner (crossings ss_cold and ff_hot last)")
    say(header)

    def row(label, function, form="{:>9.2f}"):
        values = []
        for name in corners:
            try:
                values.append(form.format(function(results[name])))
            except (KeyError, TypeError, ValueError):
                values.append(f"{'-':>9}")
        say(f"{label:<26}" + "".join(values))

    row("supply V", lambda r: r["vdd"])
    row("dc gain dB", lambda r: r["gain_db"], "{:>9.1f}")
    row("  G1 dB", lambda r: r["g1_db"], "{:>9.1f}")
    row("  G2 dB", lambda r: r["g2_db"], "{:>9.1f}")
    row("  A1, A2 dB", lambda r: f"{r['a1_db']:.0f},{r['a2_db']:.0f}", "{:>9}")
    row("gm1, gm6 mS", lambda r: f"{r['gm1_ms']:.2f},{r['gm6_ms']:.1f}", "{:>9}")
    row("unity gain MHz", lambda r: r["ugf_mhz"], "{:>9.0f}")
    for label in FEEDBACK:
        row(f"PM deg, {label}", lambda r, l=label: r["loops"][l]["pm_deg"], "{:>9.1f}")
        row(f"  crossover MHz", lambda r, l=label: r["loops"][l]["crossover_mhz"], "{:>9.0f}")
        row(f"  p2 MHz", lambda r, l=label: r["loops"][l]["p2_mhz"], "{:>9.0f}")
    row("zero MHz (LHP > 0)", lambda r: r["loops"]["gain of 2"]["zero_mhz"], "{:>9.0f}")
    row("Rz kOhm", lambda r: r["rz_ohm"] / 1e3)
    row("settling ns", lambda r: r["settle_ns"], "{:>9.1f}")
    row("  slewing ns", lambda r: r["t_slew_ns"], "{:>9.1f}")
    row("  linear ns", lambda r: r["t_linear_ns"], "{:>9.1f}")
    row("  slowest pole ns", lambda r: r["tau_ns"], "{:>9.2f}")
    row("swing Vpp", lambda r: r["vpp_diff"], "{:>9.3f}")
    row("output low V", lambda r: r["nodes"]["output_low"], "{:>9.3f}")
    row("output high V", lambda r: r["nodes"]["output_high"], "{:>9.3f}")
    row("X1 common mode V", lambda r: r["nodes"]["x1"], "{:>9.3f}")
    row("CS2 = D V", lambda r: r["nodes"]["cs2"], "{:>9.3f}")
    row("tail V", lambda r: r["nodes"]["tail"], "{:>9.3f}")
    row("V(X) from its diode V", lambda r: r["vx"], "{:>9.3f}")
    row("VSD3 from VY V", lambda r: r["vsd3"], "{:>9.3f}")
    row("N4 gate V", lambda r: r["nodes"]["n4_gate"], "{:>9.3f}")
    row("P1 gate V", lambda r: r["nodes"]["p1_gate"], "{:>9.3f}")
    say()
    say("headroom margins, V (negative misses)")
    for index, entry in enumerate(results["tt"]["headroom"]):
        row(entry["name"], lambda r, i=index: r["headroom"][i]["margin"], "{:>9.3f}")
    say()
    say("booster unity gain MHz, inside (beta ugf, p2) at the gain-of-2 loop")
    for name in ("A1", "A2"):
        row(f"{name} ugf MHz", lambda r, n=name: r["boosters"][n]["ugf_mhz"], "{:>9.0f}")
        row(f"  inside window", lambda r, n=name: "yes" if r["boosters"][n]["inside"] else "NO", "{:>9}")
    row("  window low MHz", lambda r: r["boosters"]["A1"]["low_mhz"], "{:>9.0f}")
    row("  window high MHz", lambda r: r["boosters"]["A1"]["high_mhz"], "{:>9.0f}")
    say()
    say(f"switches, kOhm (budget 7 R C <= {PHASE / 4 * 1e9:.1f} ns)")
    for index, entry in enumerate(results["tt"]["switches"]["rows"]):
        row(entry["name"], lambda r, i=index: r["switches"]["rows"][i]["resistance"] / 1e3)
        if entry["capacitance"]:
            row("  7 R C ns", lambda r, i=index: 7 * r["switches"]["rows"][i]["resistance"]
                * r["switches"]["rows"][i]["capacitance"] * 1e9, "{:>9.1f}")
    say()
    say(f"charge left by S2 and S3 (fC) and the common-mode shift it causes (mV); A3 output "
        f"{design.a3_output_ohm / 1e3:g} kOhm")
    for switch, node in (("S2", "X1"), ("S3", "output")):
        for label in ("none", "half", "full"):
            row(f"{switch} {label} fC", lambda r, s=switch, l=label: r["charge"][s][l]["charge_c"] * 1e15)
            row(f"  {node} shift mV", lambda r, s=switch, l=label: r["charge"][s][l]["shift_v"] * 1e3)
    say(f"A3 output time constant {results['tt']['charge']['a3_time_constant_s'] * 1e12:.0f} ps at tt, "
        f"against a {CLOCK_EDGE * 1e12:.0f} ps clock edge")
    say()
    fault = [(name, abs(results[name]["charge"]["S3"]["full"]["shift_v"]) * 1e3) for name in LOCKED]
    corner, value = min(fault, key=lambda item: item[1])
    say(f"widened-dummy fault: cm_error {value:.2f} mV at {corner} (least of the locked corners), "
        f"margin over 10 mV {value - 10:+.2f} mV")
    supply_tt = results["tt"]["supply_a"]
    say(f"supply current at tt {supply_tt['total'] * 1e3:.3f} mA: first stage {supply_tt['first'] * 1e6:.0f} uA, "
        f"second {supply_tt['second'] * 1e6:.0f} uA, boosters {supply_tt['boosters'] * 1e6:.0f} uA, "
        f"A3 {supply_tt['a3'] * 1e6:.0f} uA, bias {supply_tt['bias'] * 1e6:.0f} uA")
    clamped = sorted({text for name in corners for text in results[name]["clamped"]})
    if clamped:
        say("small-signal figures read at the table's end for: " + ", ".join(clamped))
    crossing_misses = []
    for corner in CROSSINGS:
        for entry in results[corner]["headroom"]:
            if entry["margin"] < 0:
                crossing_misses.append(f"{entry['name']} at {corner} ({entry['margin'] * 1e3:+.0f} mV)")
    for name, key, sense, limit in ROWS:
        limit = limit_of(kit, name, limit)
        if name == "supply_current":
            continue
        for corner in CROSSINGS:
            value = figures(results[corner])[key]
            if margin(sense, value, limit) < 0:
                crossing_misses.append(f"{name} at {corner} ({value:.3g})")
    say("crossings that miss: " + (", ".join(crossing_misses) if crossing_misses else "none"))
    say()


def main(arguments=None):
    parser = argparse.ArgumentParser(description="hand design of scamp at every corner and crossing")
    parser.add_argument("--kit", action="append", help="one kit (default both)")
    parser.add_argument("--write", action="store_true", help="write the sizes tables")
    options = parser.parse_args(arguments)
    try:
        kits = [canonical(kit) for kit in (options.kit or ["sky130", "sg13g2"])]
        for kit in kits:
            design, results = report(kit)
            print_report(kit, design, results)
            if options.write:
                write_sizes(design, SIZES / f"scamp_{kit}.csv")
    except (KitError, TableError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
