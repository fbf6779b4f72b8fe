import math

from sagprim import kits, spec
from sagprim.analysis.charge import dummy_charge, switch_charge
from sagprim.analysis.loop import booster_loop, linear_settling, loop, parallel
from sagprim.sizing import gmid
from sagprim.sizing.gmid import TableError

from .design import (ACCURACY, CI, CLOCK_EDGE, CO, FEEDBACK, INTEGRATOR_TAIL, LOAD, MARGIN, PHASE, STEP,
                     SizingError, a3_diode_current, design_of, device_table, references, size)


BOOSTER_START = 2 * math.pi * 1e6  # rad/s, where the booster loops are read from

# OPERATING POINTS
class Corner:
    def __init__(self, kit, name):
        self.kit = kits.canonical(kit)
        known = gmid.corners(self.kit)
        if name not in known:
            raise SizingError(f"no corner {name!r}; known: {', '.join(known)}")
        self.name = name
        self.point, self.vdd = known[name]
        self.clamped = []

    def table(self, part):
        """The table of a device's own finger width."""
        return device_table(self.kit, part.polarity, self.point, part.finger_width)

    def op(self, part, vds, vsb=0.0):
        table = self.table(part)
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


# ONE CORNER
def evaluate(design, corner_name):
    corner = Corner(design.kit, corner_name)
    swing = spec.bound(design.kit, "swing", "min")
    parts = design.devices
    vdd = corner.vdd
    result = {"corner": corner_name, "vdd": vdd}
    vx, vsd3 = references(design, corner)
    result["vx"], result["vsd3"] = vx, vsd3

    # tail node and input pair, with N1's body effect
    tail = vdd / 6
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
    a2 = booster(corner, parts, "A2", n4["cgg"], design.booster_caps["A2"])
    a1 = booster(corner, parts, "A1", p1["cgg"], design.booster_caps["A1"])

    # HEADROOM
    ops = dict(n1=n1, n3=n3, n8=n8, n4=n4, p1=p1, p3=p3, n6=n6, p5=p5, a1=a1, a2=a2)
    rows = headroom_rows(design, vdd, swing, ops, dict(tail=tail, cs2=cs2, x1=x1, vx=vx, vsd3=vsd3))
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

    # BOOSTER LOOPS
    # The main-stage load is X1 with C1 across the second stage to the loaded output. Below a few MHz the
    # outer loops hold X1, which this load leaves out, so the loops are read from BOOSTER_START up.
    second_stage = n6["gds"] + p5["gds"]

    def x1_load(s):
        return s * x1_cap + s * design.c1 * (1 + n6["gm"] / (second_stage + s * (loop_main["load"] + design.c1)))

    loop_a1 = booster_margin(a1, p1, p3["cdb"] + p3["cgd"] + p1["cdb"], p3["gds"], x1_load)
    loop_a2 = booster_margin(a2, n4, n1["cdb"] + n1["cgd"] + n4["cdb"], n1["gds"], x1_load)

    # BOOSTER WINDOW
    low_edge = loop_main["beta_ugf"]
    high_edge = loop_main["p2"]
    result["boosters"] = {}
    for name, part, booster_loop_result in (("A1", a1, loop_a1), ("A2", a2, loop_a2)):
        result["boosters"][name] = dict(
            loop_crossover_mhz=booster_loop_result["crossover_mhz"], loop_pm_deg=booster_loop_result["pm_deg"],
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

    # HOLD-PHASE COMMON MODE
    hold_ops = dict(n1=n1, n3=n3, n8=n8, n9=n9, p5=p5,
                    tail_follows=follower_gain(corner, parts["N1"], vx - tail),
                    cs2_follows=1.0 if design.n6_body_on_source else follower_gain(corner, parts["N6"], design.vref - cs2))
    result["hold"] = hold_error(design, corner, hold_ops, result["charge"], swing, x1_cap + design.c1)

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


def booster(corner, parts, name, load, capacitor):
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
    own_cap = capacitor + foldcasc["cdb"] + mirrorcasc["cdb"] + foldcasc["cgd"] + mirrorcasc["cgd"]
    output_cap = load + own_cap
    # folding node under the cascode, and the mirror's gate node
    fold_cap = fold["cdb"] + fold["cgd"] + entry["cdb"] + entry["cgd"] + foldcasc["cgg"] - foldcasc["cgd"] \
        + foldcasc["cdb"]
    mirror_cap = 2 * mirror["cgg"] + mirrorcasc["cdb"] + mirrorcasc["cgd"] + foldcasc["cdb"] + foldcasc["cgd"]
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
                input_high=input_high, input_low=input_low, gm_in=entry["gm"], input_cap=entry["cgg"],
                own_cap=own_cap, fold_pole=foldcasc["gm"] / fold_cap, mirror_pole=mirror["gm"] / mirror_cap)


def booster_margin(booster, cascode, source_cap, source_conductance, drain_admittance):
    """Crossover in MHz and margin in degrees of one booster around its cascode."""
    device = dict(gm=cascode["gm"], gds=cascode["gds"], cgs=cascode["cgg"] - cascode["cgd"], cgd=cascode["cgd"])
    crossover, margin = booster_loop(booster["gm_in"], booster["gain"], booster["own_cap"], booster["fold_pole"],
                                     booster["mirror_pole"], device, source_cap + booster["input_cap"],
                                     source_conductance, drain_admittance, BOOSTER_START)
    return dict(crossover_mhz=crossover / (2 * math.pi) / 1e6, pm_deg=margin)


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


def charge(design, corner, cs2, vgs9, cgg8, cgg9):
    physics = kits.facts(design.kit).physics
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
        main = switch_charge(physics.cox, physics.overlap, physics.length_offset, width, length, node, vdd, vth,
                             beta, held, CLOCK_EDGE)
        entry = {"node_v": node, "vth": vth, "held_f": held, "main_c": main}
        for label, ratio in (("none", 0.0), ("half", 0.5), ("full", 1.0)):
            dummy = dummy_charge(physics.cox, physics.overlap, physics.length_offset, width * ratio, length, node,
                                 vdd, vth)
            net = main + (dummy if ratio else 0.0)
            # the loop in hold keeps the gate voltage, so the charge sits on the two capacitors
            entry[label] = dict(charge_c=net, shift_v=-net / (2 * cap))
        rows[name] = entry
    rows["a3_output_ohm"] = design.a3_output_ohm
    # A3's diode is a scaled copy of N9; the model holds while its time constant is under the edge
    diode_cap = cgg9 * a3_diode_current(design) / design.devices["N9"].current
    rows["a3_time_constant_s"] = design.a3_output_ohm * diode_cap
    return rows


# HOLD-PHASE COMMON MODE
INPUT_SHIFTS = (-10e-3, 0.0, 10e-3)  # V, input common mode against VREF, as the hold bench takes it
LEVELS = ("neg", "zero", "pos")
HOLD_READ = 47.5e-9  # s into the hold phase, where the hold bench reads


def drain_current(corner, part, vgs, vds, vsb=0.0):
    """Drain current of a whole device at a gate and drain voltage, straight beyond the table's drain range."""
    table = corner.table(part)
    grid = table.vds_grid
    inside = min(max(vds, grid[0]), grid[-1])
    density = table.at_vgs(part.length, inside, vsb, vgs)["id"]
    if vds != inside:
        low, high = (grid[0], grid[1]) if vds < grid[0] else (grid[-2], grid[-1])
        slope = (table.at_vgs(part.length, high, vsb, vgs)["id"] - table.at_vgs(part.length, low, vsb, vgs)["id"]) \
            / (high - low)
        density += slope * (vds - inside)
    return density * part.width


def follower_gain(corner, part, vds):
    """Source follower's gain with its body on VSS, from the threshold's rise with source-body voltage."""
    table = corner.table(part)
    low, high = table.vsb_grid[0], table.vsb_grid[-1]
    slope = (corner.op(part, vds, high)["vth"] - corner.op(part, vds, low)["vth"]) / (high - low)
    return 1 / (1 + slope)


def hold_error(design, corner, ops, charge_result, swing, x1_common_cap):
    """The held output common mode against VREF in four parts, per input common mode and held level.

    In the hold phase D and G9 float on C3/C4 and C5/C6, so the tail, X1 and the output move towards the
    point where the currents balance with the gates moved only by those capacitive dividers. X1 gets
    there through N8 alone and is read before it has, so its part is scaled by the share it has covered.
    """
    parts, bias = design.devices, design.bias
    n1, n3, n8, n9, p5 = (ops[key] for key in ("n1", "n3", "n8", "n9", "p5"))
    vdd, vref = corner.vdd, design.vref

    # held dividers
    d_cap = 2 * design.c3 + n8["cgg"]
    g9_cap = 2 * design.c5 + n9["cgg"]
    k1, k8 = 2 * design.c3 / d_cap, n8["cgd"] / d_cap
    k2, k9 = 2 * design.c5 / g9_cap, n9["cgd"] / g9_cap
    # X1 rise per volt of tail fall, output common mode per volt of X1 (through CS2 and N9)
    first = (n3["gds"] + n8["gds"] + n8["gm"] * k8) / (n8["gm"] * k1) * ops["tail_follows"]
    x1_tau = 2 * x1_common_cap / (n8["gm"] * k1)
    first *= 1 - math.exp(-HOLD_READ / x1_tau)
    output_conductance = n9["gm"] * k2 + 2 * p5["gds"]
    second = -(n9["gm"] * k9 + n9["gds"]) / output_conductance * ops["cs2_follows"]
    # Co returns the output common mode to the summing nodes
    total_cap = CI + CO + n1["cgg"]
    beta, gamma = CO / total_cap, (CI + CO) / total_cap
    feedback = 1 + second * first * beta

    # 1: A3 in phase 1, after its integrator, which takes up what A3's pairs and mirror push into the diode
    g9a = n9["vgs"]  # the output diode is an N9 replica with its drain at CS2
    load = corner.op(parts["A3_load"], 0.3)
    load_vsg = load["vgs"]
    mirror = drain_current(corner, parts["A3_load"], load_vsg, vdd - g9a) \
        - drain_current(corner, parts["A3_load"], load_vsg, load_vsg)
    entry = corner.op(parts["A3_in"], 0.3, 0.2)
    pushed = mirror + 2 * entry["gds"] * (vdd - load_vsg - g9a)
    source = corner.op(bias["A3_source"], 0.3)
    integrator_in = corner.op(bias["A3I_in"], 0.3, 0.3)
    integrator_load = corner.op(bias["A3I_load"], 0.3)
    integrator_gain = 2 * integrator_in["gm"] / (integrator_load["gds"] + 2 * integrator_in["gds"])
    phase1 = -(pushed / source["gm"]) / integrator_gain

    # 2: charge of S3 on G9 and of S2 on D, each held by its loop; the widened-dummy fault with full-width dummies
    switch = charge_result["S3"]["half"]["shift_v"] + second * charge_result["S2"]["half"]["shift_v"]
    fault = charge_result["S3"]["full"]["shift_v"] + second * charge_result["S2"]["full"]["shift_v"]

    # 3: P5 and P6 at the held levels; the output with more headroom gains less than the other loses
    quarter = swing / 4
    base = drain_current(corner, parts["P5"], p5["vgs"], vdd - vref)
    extremes = drain_current(corner, parts["P5"], p5["vgs"], vdd - vref - quarter) \
        + drain_current(corner, parts["P5"], p5["vgs"], vdd - vref + quarter) - 2 * base
    levels = {"neg": extremes / output_conductance, "zero": 0.0, "pos": extremes / output_conductance}

    # 4: the input common mode, through the summing nodes and the held first loop
    per_volt = second * first * gamma

    def nine(charge_part):
        return {(shift, level): (phase1 + charge_part + levels[level] + per_volt * shift) / feedback
                for shift in INPUT_SHIFTS for level in LEVELS}

    readings, faulted = nine(switch), nine(fault)
    worst = max(readings, key=lambda key: abs(readings[key]))
    return dict(phase1_v=phase1 / feedback, switch_v=switch / feedback, load_v=levels["pos"] / feedback,
                fault_error_v=max(abs(value) for value in faulted.values()), k1=k1, k2=k2, x1_tau_s=x1_tau,
                x1_per_tail=first, output_per_x1=second, readings=readings, worst=worst,
                error_v=abs(readings[worst]), shift_per_10mv=per_volt / feedback * 10e-3)


# SUPPLY
def supply(design):
    parts = design.devices
    first = 2 * parts["P3"].current
    second = 2 * parts["P5"].current
    boosters = 2 * (2 * parts["A1_tail"].current) + 2 * (2 * parts["A2_tail"].current)
    a3 = 2 * parts["A3_tail"].current + a3_diode_current(design) + 2 * INTEGRATOR_TAIL
    # IBIAS's own branch, then one branch behind each sink and each source
    bias = sum(design.bias[name].current * design.bias[name].count
               for name in ("B_REF", "B_SINK", "B_SOURCE") if name in design.bias)
    return dict(first=first, second=second, boosters=boosters, a3=a3, bias=bias,
                total=first + second + boosters + a3 + bias)


# LEVELS
def choose_levels(design):
    """VREF at the middle of the output range every locked corner shares; VCMI likewise."""
    rated = kits.facts(design.kit).supply
    swing = spec.bound(design.kit, "swing", "min")
    design.vref = rated * 0.58
    design.vcmi = rated * 0.55
    for _ in range(4):
        lows, highs, cmi_lows, cmi_highs = [], [], [], []
        for name in gmid.locked(design.kit):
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
        vref=(max(lows) + swing / 4, min(highs) - swing / 4),
        vcmi=(max(cmi_lows), min(cmi_highs)),
    )
    return design


def build(kit):
    design = size(design_of(kit))
    return choose_levels(design)
