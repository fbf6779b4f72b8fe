import argparse
import pathlib
import sys

from sagprim import kits
from sagprim.kits import KitError
from sagprim.netlist import read_subckt
from sagprim.schematic.xschem import Cell, Part, SchematicError, Use, kind_of, write

from .design import SizingError, design_of
from .sizes import read_sizes

GENERATOR = "python -m sagprim.blocks.scamp.schematic from the sizes table"
SUPPLY = [("VDD", "inout"), ("VSS", "inout")]


def mos(name, row, d, g, s, b):
    return Part(name, row, {"d": d, "g": g, "s": s, "b": b})


def cap(name, row, top, bottom):
    return Part(name, row, {"c0": top, "c1": bottom})


# BOOSTERS
def booster(name, tail_rail, fold_rail, input_body, fold_gate, mirror_gate):
    """Folded cascode with a cascoded mirror on the tail's rail and its output capacitor to the other rail.

    OUT falls as SENSE rises.
    """
    row = f"{name}_"
    parts = [
        mos("MTAIL", row + "tail", "T", "VBT", tail_rail, tail_rail),
        mos("MREF", row + "in", "FA", "REF", "T", input_body),
        mos("MSENSE", row + "in", "FB", "SENSE", "T", input_body),
        mos("MFOLDA", row + "fold", "FA", "VBF", fold_rail, fold_rail),
        mos("MFOLDB", row + "fold", "FB", "VBF", fold_rail, fold_rail),
        mos("MCASCA", row + "foldcasc", "MA", fold_gate, "FA", fold_rail),
        mos("MCASCB", row + "foldcasc", "OUT", fold_gate, "FB", fold_rail),
        mos("MMCASCA", row + "mirrorcasc", "MA", mirror_gate, "MCA", tail_rail),
        mos("MMCASCB", row + "mirrorcasc", "OUT", mirror_gate, "MCB", tail_rail),
        mos("MMIRA", row + "mirror", "MCA", "MA", tail_rail, tail_rail),
        mos("MMIRB", row + "mirror", "MCB", "MA", tail_rail, tail_rail),
        cap("CC", f"C{name}", "OUT", fold_rail),
    ]
    ports = [("SENSE", "in"), ("REF", "in"), ("VBT", "in"), ("VBF", "in"), (fold_gate, "in"), (mirror_gate, "in"),
             ("OUT", "out")] + SUPPLY
    return Cell(f"booster_{name.lower()}", ports, parts)


def booster_a2():
    """PMOS input with NMOS folding sinks, mirror on VDD."""
    return booster("A2", "VDD", "VSS", "T", "VBNC", "VBPC")


def booster_a1():
    """NMOS input with PMOS folding sources, mirror on VSS."""
    return booster("A1", "VSS", "VDD", "VSS", "VBPC", "VBNC")


# SECOND-STAGE CMFB AMPLIFIER
def cmfb_a3(design):
    """Two NMOS pairs on one PMOS mirror; OUT rises with the output common mode against VREF."""
    body = "LEVEL" if design.n6_body_on_source else "VSS"  # as N6/N7
    parts = [
        mos("MTAILP", "A3_tail", "SP", "VBT", "VSS", "VSS"),
        mos("MTAILN", "A3_tail", "SN", "VBT", "VSS", "VSS"),
        mos("MOUTP", "A3_in", "LA", "OUTP", "SP", "VSS"),
        mos("MREFP", "A3_in", "OUT", "VREF", "SP", "VSS"),
        mos("MOUTN", "A3_in", "LA", "OUTN", "SN", "VSS"),
        mos("MREFN", "A3_in", "OUT", "VREF", "SN", "VSS"),
        mos("MLOADA", "A3_load", "LA", "LA", "VDD", "VDD"),
        mos("MLOADB", "A3_load", "OUT", "LA", "VDD", "VDD"),
        # the diode sets the output resistance near 2 kOhm, so the switch's dummy cancels; the N6/N7
        # replicas above it hold its drain at CS2, so that it mirrors N9 exactly
        mos("MLEVELP", "A3_level", "OUT", "X1N", "LEVEL", body),
        mos("MLEVELN", "A3_level", "OUT", "X1P", "LEVEL", body),
        mos("MDIODE", "A3_diode", "LEVEL", "OUT", "VSS", "VSS"),
        # integrator: slow DDA, high-impedance output H on the gate of the diode's source
        mos("MSOURCE", "A3_source", "OUT", "H", "VDD", "VDD"),
        mos("MITAILP", "A3I_tail", "IP", "VBI", "VSS", "VSS"),
        mos("MITAILN", "A3I_tail", "IN", "VBI", "VSS", "VSS"),
        mos("MIOUTP", "A3I_in", "H", "OUTP", "IP", "VSS"),
        mos("MIREFP", "A3I_in", "LI", "VREF", "IP", "VSS"),
        mos("MIOUTN", "A3I_in", "H", "OUTN", "IN", "VSS"),
        mos("MIREFN", "A3I_in", "LI", "VREF", "IN", "VSS"),
        mos("MILOADA", "A3I_load", "LI", "LI", "VDD", "VDD"),
        mos("MILOADB", "A3I_load", "H", "LI", "VDD", "VDD"),
    ]
    ports = [("OUTP", "in"), ("OUTN", "in"), ("VREF", "in"), ("X1P", "in"), ("X1N", "in"), ("VBT", "in"),
             ("VBI", "in"), ("OUT", "out")] + SUPPLY
    return Cell("cmfb_a3", ports, parts)


# CHARGE-CANCELLING SWITCHES
def switchpair(name):
    parts = [
        mos("MMAIN", f"{name}_N10", "SOURCE", "CLK", "HELD", "VSS"),
        mos("MDUMMY", f"{name}_N11", "HELD", "CLKB", "HELD", "VSS"),
        mos("MINVN", "T1_N", "CLKB", "CLK", "VSS", "VSS"),
        mos("MINVP", "T1_P", "CLKB", "CLK", "VDD", "VDD"),
    ]
    ports = [("CLK", "in"), ("SOURCE", "inout"), ("HELD", "inout")] + SUPPLY
    return Cell(f"switchpair_{name.lower()}", ports, parts)


# BIAS
# PMOS diodes fed by sinks, NMOS diodes fed by sources, net names as the amplifier uses them
PMOS_DIODES = [("B_PREF", "VBPREF"), ("B_P3", "VBP3"), ("B_P5", "VBP5"), ("B_A2T", "VBT2"), ("B_A1F", "VBF1"),
               ("B_A2PC", "VBPC2"), ("B_A1PC", "VBPC1"), ("B_VYC", "VYC")]
NMOS_DIODES = [("B_N3", "VBN3"), ("B_A2F", "VBF2"), ("B_A1T", "VBT1"), ("B_A3T", "VBT3"), ("B_A2NC", "VBNC2"),
               ("B_A1NC", "VBNC1"), ("B_VX", "VX")]


def bias():
    parts = [mos("MREF", "B_REF", "IBIAS", "IBIAS", "VSS", "VSS")]
    for row, net in PMOS_DIODES:
        parts.append(mos(f"MSINK_{net}", "B_SINK", net, "IBIAS", "VSS", "VSS"))
        parts.append(mos(f"MD_{net}", row, net, net, "VDD", "VDD"))
    for row, net in NMOS_DIODES:
        parts.append(mos(f"MSRC_{net}", "B_SOURCE", net, "VBPREF", "VDD", "VDD"))
        parts.append(mos(f"MD_{net}", row, net, net, "VSS", "VSS"))
    # VY follows VYC by one P1 replica's source-gate voltage
    parts.append(mos("MSRC_VY", "B_SOURCE", "VY", "VBPREF", "VDD", "VDD"))
    parts.append(mos("MFOLLOW_VY", "B_VYR", "VSS", "VYC", "VY", "VDD"))
    outputs = [net for _, net in PMOS_DIODES + NMOS_DIODES if net not in ("VYC", "VBPREF")] + ["VY"]
    ports = [("IBIAS", "inout")] + [(net, "out") for net in outputs] + SUPPLY
    return Cell("bias", ports, parts)


# AMPLIFIER
def scamp(design, sizes):
    body6 = "CS2" if design.n6_body_on_source else "VSS"
    parts = [
        mos("N1", "N1", "XN", "INP", "TAIL", "VSS"),
        mos("N2", "N1", "XP", "INN", "TAIL", "VSS"),
        mos("N3", "N3", "TAIL", "VBN3", "VSS", "VSS"),
        mos("N8", "N8", "TAIL", "D", "VSS", "VSS"),
        mos("N4", "N4", "X1N", "GN4", "XN", "VSS"),
        mos("N5", "N4", "X1P", "GN5", "XP", "VSS"),
        mos("P1", "P1", "X1N", "GP1", "YN", "VDD"),
        mos("P2", "P1", "X1P", "GP2", "YP", "VDD"),
        mos("P3", "P3", "YN", "VBP3", "VDD", "VDD"),
        mos("P4", "P3", "YP", "VBP3", "VDD", "VDD"),
        mos("N6", "N6", "OUTP", "X1N", "CS2", body6),
        mos("N7", "N6", "OUTN", "X1P", "CS2", body6),
        mos("P5", "P5", "OUTP", "VBP5", "VDD", "VDD"),
        mos("P6", "P5", "OUTN", "VBP5", "VDD", "VDD"),
        mos("N9", "N9", "CS2", "G9", "VSS", "VSS"),
        cap("C1", "C1", "ZN", "OUTP"),
        cap("C2", "C1", "ZP", "OUTN"),
        mos("RZ1P", "RZ_P", "ZN", "VSS", "X1N", "VDD"),
        mos("RZ2P", "RZ_P", "ZP", "VSS", "X1P", "VDD"),
    ]
    if "RZ_N" in sizes:
        parts += [mos("RZ1N", "RZ_N", "ZN", "VDD", "X1N", "VSS"), mos("RZ2N", "RZ_N", "ZP", "VDD", "X1P", "VSS")]
    parts += [
        # bottom plates on the held nodes
        cap("C3", "C3", "X1N", "D"),
        cap("C4", "C3", "X1P", "D"),
        cap("C5", "C5", "OUTP", "G9"),
        cap("C6", "C5", "OUTN", "G9"),
        mos("RSTX1N", "RST_X1_N", "X1P", "RST", "X1N", "VSS"),
        mos("RSTX1P", "RST_X1_P", "X1P", "RSTB", "X1N", "VDD"),
        mos("RSTOUTN", "RST_OUT_N", "OUTP", "RST", "OUTN", "VSS"),
        mos("RSTOUTP", "RST_OUT_P", "OUTP", "RSTB", "OUTN", "VDD"),
        mos("RSTINVN", "RSTINV_N", "RSTB", "RST", "VSS", "VSS"),
        mos("RSTINVP", "RSTINV_P", "RSTB", "RST", "VDD", "VDD"),
    ]
    supply = {"VDD": "VDD", "VSS": "VSS"}
    a2 = {"REF": "VX", "VBT": "VBT2", "VBF": "VBF2", "VBNC": "VBNC2", "VBPC": "VBPC2", **supply}
    a1 = {"REF": "VY", "VBT": "VBT1", "VBF": "VBF1", "VBPC": "VBPC1", "VBNC": "VBNC1", **supply}
    bias_cell = bias()
    uses = [
        Use("XA2N", "booster_a2", {"SENSE": "XN", "OUT": "GN4", **a2}),
        Use("XA2P", "booster_a2", {"SENSE": "XP", "OUT": "GN5", **a2}),
        Use("XA1N", "booster_a1", {"SENSE": "YN", "OUT": "GP1", **a1}),
        Use("XA1P", "booster_a1", {"SENSE": "YP", "OUT": "GP2", **a1}),
        Use("XA3", "cmfb_a3", {"OUTP": "OUTP", "OUTN": "OUTN", "VREF": "VREF", "X1P": "X1P", "X1N": "X1N",
                               "VBT": "VBT3", "VBI": "IBIAS",
                               "OUT": "G9A", **supply}),
        Use("XS2", "switchpair_s2", {"CLK": "PHI1", "SOURCE": "CS2", "HELD": "D", **supply}),
        Use("XS3", "switchpair_s3", {"CLK": "PHI1", "SOURCE": "G9A", "HELD": "G9", **supply}),
        Use("XBIAS", "bias", {name: name for name, _ in bias_cell.ports}),
    ]
    ports = [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"),
             ("VREF", "in"), ("IBIAS", "inout"), ("PHI1", "in"), ("RST", "in")]
    return Cell("scamp", ports, parts, uses)


def cells(kit, sizes):
    design = design_of(kit)
    return [booster_a2(), booster_a1(), cmfb_a3(design), switchpair("S2"), switchpair("S3"), bias(),
            scamp(design, sizes)]


# NETLIST AGAINST THE SIZES TABLE
TOLERANCE = 1e-6  # relative; the schematic carries the table's own digits


def netlist_value(params, key, kit):
    value = params.get(key)
    if value is None:
        raise SchematicError(f"no {key}= on the device")
    if isinstance(value, str):
        raise SchematicError(f"{key}={value} is not a number")
    return value * kit.netlist_scale if key in ("w", "l") else value


def is_device(kit, row):
    try:
        kind_of(kit, row)
    except KitError:
        return False
    return True


def compare_netlist(kit, netlist, sizes):
    """Every device of the netlist's scamp against its sizes-table row; returns the differences."""
    kit = kits.facts(kit)
    by_name = {cell.name: cell for cell in cells(kit.name, sizes)}
    differences, counts = [], {}

    def visit(cell_name, path):
        cell = by_name[cell_name]
        subckt = read_subckt(netlist, cell_name)
        parts = {part.name.upper(): part for part in cell.parts}
        uses = {use.name.upper(): use for use in cell.uses}
        for instance in subckt.instances:
            name = instance.name.upper()
            where = f"{path}.{instance.name}"
            if name in uses:
                if instance.model != uses[name].cell:
                    differences.append(f"{where}: instance of {instance.model}, expected {uses[name].cell}")
                    continue
                visit(uses[name].cell, where)
                continue
            part = parts.get(name[1:]) if name.startswith("X") else None
            if part is None:
                differences.append(f"{where}: no such part in the schematic source")
                continue
            row = sizes[part.row]
            counts[part.row] = counts.get(part.row, 0) + 1
            if not instance.model.endswith(row["kind"]):
                differences.append(f"{where}: model {instance.model}, row {part.row} says {row['kind']}")
                continue
            keys = (("w", "w"), ("l", "l")) if kind_of(kit, row) == "cap" else \
                (("w", "w"), ("l", "l"), (kit.finger_key, "fingers"))
            for key, column in keys:
                try:
                    value = netlist_value(instance.params, key, kit)
                except SchematicError as error:
                    differences.append(f"{where}: {error}")
                    continue
                expected = row[column]
                if abs(value - expected) > TOLERANCE * abs(expected):
                    differences.append(f"{where}: {key} {value:g}, row {part.row} says {expected:g}")
        return subckt

    visit("scamp", "scamp")
    for name, row in sizes.items():
        if is_device(kit, row) and counts.get(name, 0) != row["count"]:
            differences.append(f"row {name}: {counts.get(name, 0)} devices in the netlist, the table counts "
                               f"{row['count']}")
    return differences


def main(arguments=None):
    parser = argparse.ArgumentParser(description="xschem schematics and symbols of scamp from the sizes table")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("xschem"),
                        help="schematic folder, one subfolder per kit (default xschem)")
    parser.add_argument("--kit", action="append", help="one kit (default both)")
    options = parser.parse_args(arguments)
    try:
        for kit in [kits.facts(kit) for kit in (options.kit or kits.KITS)]:
            sizes = read_sizes(kit.name)
            for path in write(kit, cells(kit.name, sizes), sizes, options.out / kit.name, GENERATOR):
                print(path)
    except (KitError, SizingError, SchematicError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
