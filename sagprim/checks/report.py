import argparse
import sys
import traceback
from dataclasses import dataclass

from .. import kits
from .gds import CheckError


@dataclass
class Result:
    check: str
    cell: str
    item: str
    text: str
    passed: bool

    def line(self):
        return f"{self.check} {self.cell} {self.item}: {self.text}: {'pass' if self.passed else 'FAIL'}"


def worst(check, cell, offsets, bound):
    """One result for the largest (item, offset) against the bound; none where nothing was measured."""
    if not offsets:
        return []
    item, offset = max(offsets, key=lambda pair: pair[1])
    return [Result(check, cell, "worst", f"{item}, {offset:.3f} um (bound {bound:.3f} um)", offset <= bound)]


def main(check, measure, argv=None):
    """Run `measure(kit, gds, cell)` on every GDS named; exit 1 on a failed item, 2 where it cannot run."""
    parser = argparse.ArgumentParser(prog=f"python -m sagprim.checks.{check}")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", help="cell to check; default: the file's one top cell")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    results = []
    try:
        kit = kits.load(args.kit)
        for gds in args.gds:
            found = measure(kit, gds, args.cell)
            if not found:
                raise CheckError(f"{gds}: nothing was judged")
            results += found
    except (CheckError, kits.KitError) as error:
        for result in results:
            print(result.line())
        print(f"{check}: error: {error}", file=sys.stderr)
        return 2

    # a crash exits 2 like any other error, never 1, which means a measured failure
    except Exception:
        for result in results:
            print(result.line())
        traceback.print_exc()
        print(f"{check}: error: the check crashed", file=sys.stderr)
        return 2
    for result in results:
        print(result.line())
    return 0 if all(r.passed for r in results) else 1


__all__ = ["Result", "main", "worst"]
