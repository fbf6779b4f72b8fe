from pathlib import Path

from sagprim import kits

# device lines as signoff's extraction writes them on each kit
MIM_LINE = {
    "sky130": "X{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l={side:g} w={side:g}",
    "sg13g2": "X{index} {top} {bottom} cap_cmim l={side:g}u w={side:g}u",
}

# the two test cells' terminals: (top, bottom, units)
ARRAYS = {
    "caparray_c1": [("ZN", "OUTP", 4), ("ZP", "OUTN", 4)],
    "caparray_pga": [(f"SUM{side}", f"{bottom}{side}", units) for side in "PN"
                     for bottom, units in (("FB", 4), ("H", 2), ("I1", 4), ("I2", 4), ("I4", 8))],
}
SIDE = 10.0             # um
DUMMIES = 16
WIRING = 5e-15          # F between the plates of each terminal, and from each net to the substrate


def unit_farads(kit):
    physics = kits.facts(kit).physics
    return physics.mim * (SIDE + physics.mim_grow) ** 2 + physics.mim_edge * 4 * SIDE


def netlist(kit, cell, units=None, swapped=0, extra=None, lines=()):
    """An extracted netlist of `cell`: units overrides a terminal's count by index, swapped turns that many
    units of the first terminal upside down, extra adds farads between the first terminal's plates."""
    terminals = ARRAYS[cell]
    ports = list(dict.fromkeys([t for t, _, _ in terminals] + [b for _, b, _ in terminals] + ["VSS"]))
    body, index = [], 0
    for number, (top, bottom, count) in enumerate(terminals):
        for unit in range((units or {}).get(number, count)):
            plates = (bottom, top) if number == 0 and unit < swapped else (top, bottom)
            body.append(MIM_LINE[kit].format(index=index, top=plates[0], bottom=plates[1], side=SIDE))
            index += 1
    for _ in range(DUMMIES):
        body.append(MIM_LINE[kit].format(index=index, top="VSS", bottom="VSS", side=SIDE))
        index += 1
    wires = [(top, bottom, WIRING) for top, bottom, _ in terminals]
    wires += [(net, "untied_substrate", WIRING) for net in ports]
    if extra:
        wires.append((terminals[0][1], terminals[0][0], extra))
    body += [f"Cw{number} {a} {b} {farads:g}" for number, (a, b, farads) in enumerate(wires)]
    body += ["Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m"]
    return "\n".join([f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(ports)}", *body, *lines,
                      f".ends {cell}"]) + "\n"


def past(kit, error):
    """Farads between the first caparray_c1 terminal's plates that put its ratio `error` above its count.

    With C1 = 4 u + w and C2 = 4 u, one unit is (8 u + w) / 8, so C1's error is w / (8 u + w).
    """
    unit = unit_farads(kit) + WIRING / 4
    return error * 8 * unit / (1 - error)


def cases(kit):
    return {
        "clean": ("caparray_c1", netlist(kit, "caparray_c1")),
        "wiring_inside": ("caparray_c1", netlist(kit, "caparray_c1", extra=past(kit, 0.0095))),
        "wiring_past": ("caparray_c1", netlist(kit, "caparray_c1", extra=past(kit, 0.0105))),
        "swapped_plate": ("caparray_c1", netlist(kit, "caparray_c1", swapped=1)),
        "unit_missing": ("caparray_pga", netlist(kit, "caparray_pga", units={4: 7})),
        "unit_extra": ("caparray_pga", netlist(kit, "caparray_pga", units={4: 9})),
        "pga_clean": ("caparray_pga", netlist(kit, "caparray_pga")),
        "garbled_value": ("caparray_c1", netlist(kit, "caparray_c1", lines=["X99 ZN OUTP " + MIM_LINE[kit].split()[3]
                                                                             + " l=ten w=10"])),
        "short_capacitor": ("caparray_c1", netlist(kit, "caparray_c1", lines=["Cw99 ZN 1e-15"])),
        "short_device": ("caparray_c1", netlist(kit, "caparray_c1", lines=["X99 ZN"])),
        "wire_resistor": ("caparray_c1", netlist(kit, "caparray_c1", lines=["Rw0 ZN__1 ZN__2 12.5"])),
        "no_mim": ("caparray_c1", "* caparray_c1\n.subckt caparray_c1 ZN ZP OUTP OUTN VSS\n"
                                  "Cw0 ZN OUTP 1e-15\n.ends caparray_c1\n"),
        "no_subckt": ("caparray_c1", "\x00\x13garbage, no subcircuit\n"),
        "empty": ("caparray_c1", ""),
    }


def write_case(folder, kit, case):
    cell, text = cases(kit)[case]
    path = Path(folder) / f"{kit}_{case}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return cell, path
