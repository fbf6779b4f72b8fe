import argparse
import statistics
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

from .. import kits
from ..netlist import NetlistError, parse_value, read_cards, subckt_cards
from . import report

# One unit more or less on the largest terminal (8 units in caparray_pga) moves its ratio by about 12 %,
# and the built arrays' ratios lie within 0.1 % of their counts, so 1 % leaves room both ways.
TOLERANCE = 0.01


class RatioError(RuntimeError):
    pass


@dataclass
class Mim:
    name: str
    top: str
    bottom: str
    farads: float


def read_extracted(kit, path, cell, nets):
    """MIM devices and the wiring capacitance between each pair of nets, from an extracted netlist.

    nets are the array's own; a resistor on one of them, or on a piece of one, is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise RatioError(f"no extracted netlist {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise RatioError(f"{path} is empty")
    try:
        _, *body, _ = subckt_cards(read_cards(text), cell)
    except NetlistError as error:
        raise RatioError(f"{path}: {error}") from None
    mims, wiring = [], {}
    for card in body:
        words = [card.words[0].text] + [word.text for word in card.positional]
        where = f"{path}, line {card.first + 1}: {str(card)!r}"
        try:
            if card.head.startswith("c"):
                if len(words) != 4:
                    raise RatioError(f"{where} is no capacitor between two nets")
                key = frozenset(words[1:3])
                wiring[key] = wiring.get(key, 0.0) + parse_value(words[3])
            elif card.head.startswith("r"):
                # signoff ties the untied substrate to ground through resistors of its own
                if any(node in nets or node.split("__")[0] in nets for node in words[1:3]):
                    raise RatioError(f"{where} is a wire resistor, which splits the array's nets; the check reads "
                                     'netlists extracted with parasitics = "c"')
            elif not card.head.startswith("x") or len(words) < 3:
                raise RatioError(f"{where} is neither a capacitor nor a subcircuit device")
            elif words[-1].lower().endswith(kit.mim.lower()):
                params = {}
                for word in card.parameters:
                    key, value = word.text.split("=", 1)
                    params[key.lower()] = parse_value(value)
                if len(words) != 4 or "w" not in params or "l" not in params:
                    raise RatioError(f"{where} is no MIM with two plates, w and l")
                width, length = params["w"] * kit.netlist_scale, params["l"] * kit.netlist_scale
                farads = kit.physics.mim_capacitance(width, length) * params.get("m", 1.0)
                mims.append(Mim(words[0], words[1], words[2], farads))
        except NetlistError as error:
            raise RatioError(f"{where}: {error}") from None
    if not mims:
        raise RatioError(f"{path}: no {kit.mim} device in {cell}")
    return mims, wiring


@dataclass
class Ratio:
    terminal: object
    devices: int
    device_farads: float
    wiring_farads: float    # extracted directly between the terminal's two nets
    unit: float             # F, one unit of the array
    ratio: float

    @property
    def error(self):
        return self.ratio / self.terminal.units - 1


def ratios(array, mims, wiring):
    """Each terminal's ratio to one unit, and the devices that sit on no terminal the right way up."""
    terminals = {(t.top, t.bottom): t for t in array.terminals}
    found = {pair: [] for pair in terminals}
    astray = []
    for mim in mims:
        pair = (mim.top, mim.bottom)
        if pair in found:
            found[pair].append(mim)
        elif mim.top == mim.bottom:
            continue
        elif pair[::-1] in terminals:
            other = terminals[pair[::-1]]
            astray.append((mim, f"top plate on {mim.top} and bottom plate on {mim.bottom}, the reverse of "
                                f"{other.name} ({other.top}/{other.bottom})"))
        else:
            astray.append((mim, f"between {mim.top} and {mim.bottom}, which is no terminal of the array"))

    # UNIT
    # The median over the terminals of each one's capacitance per unit. What every unit brings alike
    # (Magic's overlap of the top plate over the bottom plate among it) then leaves the ratios alone,
    # and one wrong terminal does not move the others.
    devices = {pair: sum(m.farads for m in found[pair]) for pair in terminals}
    farads = {pair: devices[pair] + wiring.get(frozenset(pair), 0.0) for pair in terminals}
    unit = statistics.median(farads[pair] / terminal.units for pair, terminal in terminals.items())
    if unit <= 0:
        raise RatioError(f"{array.name}: no terminal has any capacitance")
    found = [Ratio(terminal, len(found[pair]), devices[pair], farads[pair] - devices[pair], unit, farads[pair] / unit)
             for pair, terminal in terminals.items()]
    return found, astray


def judge(array, mims, wiring, tolerance=TOLERANCE):
    """One result a terminal, then one for each device astray."""
    found, astray = ratios(array, mims, wiring)
    results = []
    for item in found:
        terminal = item.terminal
        passed = abs(item.error) <= tolerance
        text = (f"{terminal.units} units, {item.devices} devices of {item.device_farads * 1e15:.2f} fF and "
                f"{item.wiring_farads * 1e15:.2f} fF of wiring, ratio {item.ratio:.4f} to one unit of "
                f"{item.unit * 1e15:.2f} fF, {item.error * 100:+.2f} % ({'within' if passed else 'over'} "
                f"{tolerance * 100:g} %)")
        results.append(report.Result("capratio", array.name, f"{terminal.name} ({terminal.top}/{terminal.bottom})",
                                     text, passed))
    for mim, text in astray:
        results.append(report.Result("capratio", array.name, mim.name, text, False))
    return results


def array_of(kit, cell):
    from ..cells import test_cells
    arrays = {name: array for name, array in test_cells(kit).items() if hasattr(array, "centroids")}
    if cell not in arrays:
        raise RatioError(f"no capacitor array named {cell}; known: {', '.join(sorted(arrays))}")
    return arrays[cell]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sagprim.checks.capratio",
                                     description="Capacitance ratios of a capacitor array's terminals, from "
                                                 "signoff's extracted netlist.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        kit = kits.facts(args.kit)
        array = array_of(kit, args.cell)
        results = judge(array, *read_extracted(kit, args.netlist, args.cell, array.ports()))
    except (RatioError, kits.KitError) as error:
        print(f"capratio: error: {error}", file=sys.stderr)
        return 2

    # a crash exits 2 like any other error, never 1, which means a measured failure
    except Exception:
        traceback.print_exc()
        print("capratio: error: the check crashed", file=sys.stderr)
        return 2
    for result in results:
        print(result.line())
    return 0 if all(r.passed for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
