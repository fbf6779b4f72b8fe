import argparse
import pathlib
import sys

from sagprim import kits, spec
from sagprim.analysis.loop import LoopError
from sagprim.kits import KitError
from sagprim.sizing import gmid
from sagprim.sizing.gmid import TableError

from .corners import HOLD_READ, build, evaluate
from .design import CLOCK_EDGE, FEEDBACK, PHASE, SizingError
from .sizes import write_sizes

# ROWS OF THE SPECIFICATION
# report name, hand figure, specification row
ROWS = [
    ("dc_gain", "gain_db", "dc_gain"),
    ("phase_margin", "pm_deg", "phase_margin"),
    ("phase_margin_-6dB", "pm_6db_deg", "phase_margin"),
    ("swing", "vpp_diff", "swing"),
    ("settling", "settle_ns", "settling"),
    ("cm_error", "cm_error_mv", "cm_error"),
    ("supply_current", "supply_ma", "supply_current"),
]


def figures(result):
    return dict(
        gain_db=result["gain_db"],
        pm_deg=result["loops"]["gain of 2"]["pm_deg"],
        pm_6db_deg=result["loops"]["-6 dB code"]["pm_deg"],
        vpp_diff=result["vpp_diff"],
        settle_ns=result["settle_ns"],
        cm_error_mv=result["hold"]["error_v"] * 1e3,
        supply_ma=result["supply_a"]["total"] * 1e3,
    )


def limit_of(kit, row):
    """Sense, limit and corners of a specification row."""
    found = spec.rows(kit).get(row)
    if found is None:
        raise SizingError(f"the specification of scamp on {kit} has no row {row}")
    senses = [sense for sense in ("min", "max") if sense in found]
    if len(senses) != 1:
        raise SizingError(f"row {row} on {kit} has {len(senses)} limits, the report reads exactly one")
    return senses[0], float(found[senses[0]]), tuple(found.get("corners", gmid.locked(kit)))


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
    for name, key, row in ROWS:
        sense, limit, corners = limit_of(kit, row)
        values = [(corner, figures(results[corner])[key]) for corner in corners]
        corner, value = worst(values, sense)
        lines.append(dict(row=name, corner=corner, value=value, limit=limit, sense=sense,
                          margin=margin(sense, value, limit)))
    return lines


# REPORT
def report(kit):
    kit = kits.canonical(kit)
    design = build(kit)
    results = {name: evaluate(design, name) for name in gmid.corners(kit)}
    return design, results


def print_report(kit, design, results, out=None):
    out = out or sys.stdout
    corners = list(gmid.corners(kit))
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
        row("  crossover MHz", lambda r, l=label: r["loops"][l]["crossover_mhz"], "{:>9.0f}")
        row("  p2 MHz", lambda r, l=label: r["loops"][l]["p2_mhz"], "{:>9.0f}")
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
        row("  inside window", lambda r, n=name: "yes" if r["boosters"][n]["inside"] else "NO", "{:>9}")
    row("  window low MHz", lambda r: r["boosters"]["A1"]["low_mhz"], "{:>9.0f}")
    row("  window high MHz", lambda r: r["boosters"]["A1"]["high_mhz"], "{:>9.0f}")
    say()
    say("booster loops around their cascodes, per side (the loops bench reads both sides at once)")
    for name in ("A1", "A2"):
        row(f"{name} crossover MHz", lambda r, n=name: r["boosters"][n]["loop_crossover_mhz"], "{:>9.0f}")
        row("  margin deg", lambda r, n=name: r["boosters"][n]["loop_pm_deg"], "{:>9.1f}")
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
    say(f"hold-phase output common mode against VREF, mV, read {HOLD_READ * 1e9:g} ns into the hold phase")
    row("A3 in phase 1", lambda r: r["hold"]["phase1_v"] * 1e3)
    row("S2 and S3 charge", lambda r: r["hold"]["switch_v"] * 1e3)
    row("held at the swing extremes", lambda r: r["hold"]["load_v"] * 1e3)
    row("per 10 mV of input CM", lambda r: r["hold"]["shift_per_10mv"] * 1e3)
    row("  C3/C4 share of D", lambda r: r["hold"]["k1"])
    row("  C5/C6 share of G9", lambda r: r["hold"]["k2"])
    row("  X1 per V of tail", lambda r: r["hold"]["x1_per_tail"])
    row("  output per V of X1", lambda r: r["hold"]["output_per_x1"], "{:>9.3f}")
    row("  X1 time constant ns", lambda r: r["hold"]["x1_tau_s"] * 1e9, "{:>9.0f}")
    row("worst of nine", lambda r: r["hold"]["error_v"] * 1e3)
    row("  at input CM mV, level", lambda r: f"{r['hold']['worst'][0] * 1e3:+.0f},{r['hold']['worst'][1]}", "{:>9}")
    say()
    fault = [(name, results[name]["hold"]["fault_error_v"] * 1e3) for name in gmid.locked(kit)]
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
    for corner in gmid.crossings(kit):
        for entry in results[corner]["headroom"]:
            if entry["margin"] < 0:
                crossing_misses.append(f"{entry['name']} at {corner} ({entry['margin'] * 1e3:+.0f} mV)")
    for name, key, row in ROWS:
        sense, limit, locked = limit_of(kit, row)
        if locked != gmid.locked(kit):
            continue
        for corner in gmid.crossings(kit):
            value = figures(results[corner])[key]
            if margin(sense, value, limit) < 0:
                crossing_misses.append(f"{name} at {corner} ({value:.3g})")
    say("crossings that miss: " + (", ".join(crossing_misses) if crossing_misses else "none"))
    say()


def main(arguments=None):
    parser = argparse.ArgumentParser(description="hand design of scamp at every corner and crossing")
    parser.add_argument("--kit", action="append", help="one kit (default both)")
    parser.add_argument("--write", type=pathlib.Path, metavar="FOLDER", help="write the sizes tables there")
    options = parser.parse_args(arguments)
    try:
        for kit in [kits.canonical(kit) for kit in (options.kit or kits.KITS)]:
            design, results = report(kit)
            print_report(kit, design, results)
            if options.write:
                write_sizes(design, options.write / f"scamp_{kit}.csv")
    except (KitError, TableError, SizingError, LoopError, spec.SpecError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
