import math
import sys
from dataclasses import dataclass

import klayout.db as db

from sagprim import draw, kits
from sagprim.checks import report
from sagprim.checks.gds import CheckError, read_top

# LIMITS
# SG13G2 Layout Rules, section 7.2
LU_B = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    width: float        # a line wider than this, um
    run: float          # over a parallel run longer than this, um
    space: float        # needs at least this space, um


# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25
WIDE_RULES = (
    WideRule("M1.e", "met1", 0.30, 1.0, 0.22),
    WideRule("M1.f", "met1", 10.0, 10.0, 0.6),
    WideRule("M2.e", "met2", 0.39, 1.0, 0.24),
    WideRule("M2.f", "met2", 10.0, 10.0, 0.6),
    WideRule("M3.e", "met3", 0.39, 1.0, 0.24),
    WideRule("M3.f", "met3", 10.0, 10.0, 0.6),
    WideRule("M4.e", "met4", 0.39, 1.0, 0.24),
    WideRule("M4.f", "met4", 10.0, 10.0, 0.6),
    WideRule("M5.e", "met5", 0.39, 1.0, 0.24),
    WideRule("M5.f", "met5", 10.0, 10.0, 0.6),
    WideRule("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
)

SEARCH = 2.0            # spaces are looked for up to this many times the limit
CIRCLE_SIDES = 256
FIGURE_STEP = 0.01      # um


@dataclass
class Result:
    cell: str
    rule: str
    figure: float | None    # um; None where there was nothing to measure
    limit: float
    passed: bool
    message: str
    wide_lines: int | None = None

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return f"ihp_rules {self.cell} {self.rule}: {self.message} (limit {self.limit:g} um) {verdict}"


def ruled_kit(name):
    kit = kits.load(name)
    if "ihp_rules" not in kit.own_checks:
        raise CheckError(f"ihp_rules measures SG13G2 rules only, not {name}")
    return kit


# LU.B
def disc(radius):
    """Many-sided polygon inside the circle of `radius` (dbu) about the origin."""
    # Truncate the vertices towards the origin, never round them: one rounded outwards would
    # leave the circle and could pass N+ that is just out of reach.
    points = []
    for i in range(CIRCLE_SIDES):
        angle = 2 * math.pi * i / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(top, kit):
    dbu = top.layout().dbu

    # N+ and ties
    activ = draw.region(top, kit, "diff")
    psd = draw.region(top, kit, "psd")
    nwell = draw.region(top, kit, "nwell")
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell

    if nplus.is_empty():
        return Result(top.name, "LU.b", None, LU_B, True, "no N+ area outside NWell")
    if ties.is_empty():
        return Result(top.name, "LU.b", None, LU_B, False, "N+ area outside NWell but no substrate tie")

    # Grow convex pieces of the ties rather than the ties themselves, so that a ring's hole
    # is never taken for covered whatever the Minkowski sum makes of holes.
    pieces = list(ties.decompose_convex_to_region().each())

    def covered(distance):
        circle = disc(distance)
        grown = db.Region([piece.minkowski_sum(circle, False) for piece in pieces])
        return (nplus - grown).is_empty()

    # Precision: what the grown ties cover lies truly within the distance, so the figure is
    # never below the true one. It is above it by at most one FIGURE_STEP, 2 dbu and the
    # polygon's shortfall of 1 - cos(pi / 256) = 0.0075 % (1.5 nm at 20 um). The verdict is
    # taken at the limit itself and errs only towards a FAIL, by 3 nm at most with 1 nm units.
    step = max(1, round(FIGURE_STEP / dbu))
    limit = round(LU_B / dbu)

    # verdict at the limit
    passed = covered(limit)
    if passed:
        low, high = 0, limit
    else:
        both = nplus.bbox() + ties.bbox()
        reach = math.hypot(both.width(), both.height())
        enough = math.ceil((reach + 2) / math.cos(math.pi / CIRCLE_SIDES))
        low, high = limit, limit + max(1, math.ceil((enough - limit) / step)) * step
        if not covered(high):
            raise CheckError(f"{top.name} LU.b: ties grown by {high * dbu:.2f} um still leave N+ uncovered")

    # bisection
    while high - low > step:
        middle = low + max(1, (high - low) // (2 * step)) * step
        if covered(middle):
            high = middle
        else:
            low = middle

    figure = round(high * dbu, 6)
    return Result(top.name, "LU.b", figure, LU_B, passed,
                  f"{figure:.2f} um greatest distance from N+ to a substrate tie")


# WIDE METAL
def wide_metal(top, kit, rule):
    dbu = top.layout().dbu
    metal = draw.region(top, kit, rule.metal)

    # wide parts
    # Opening by half the rule width, rounded up to the database unit: a part exactly as wide
    # as the rule shrinks to nothing, one a grid step wider survives. So on the 5 nm grid a
    # 0.30 um Metal1 line is not wide and a 0.305 um one is.
    half = math.ceil(round(rule.width / dbu) / 2)
    wide = metal.sized(-half).sized(half)
    count = wide.count()

    # spaces over the run
    # min_projection counts a projection equal to it, hence one dbu over the run for "longer
    # than". Keep shielding off: with it on, KLayout 0.30 drops the space between two wide
    # lines and between a wide line and a stepped neighbour; off, it only adds the spaces to
    # lines behind nearer ones. The run is the projection of whole edges: the parallel run on
    # Manhattan edges, but a slanted edge counts in full even where it is out of reach.
    search = round(SEARCH * rule.space / dbu)
    run = round(rule.run / dbu)
    pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None, run + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]

    # figure
    lines = f"{count} wide line{'' if count == 1 else 's'}"
    if not distances:
        return Result(top.name, rule.name, None, rule.space, True,
                      f"none within {search * dbu:g} um, {lines}", count)
    smallest = min(distances)
    figure = round(smallest * dbu, 6)
    return Result(top.name, rule.name, figure, rule.space, smallest >= round(rule.space / dbu),
                  f"{figure:.3f} um smallest space, {lines}", count)


def measure(gds, cell=None, kit="sg13g2"):
    kit = ruled_kit(kit)
    # Keep the layout referenced until the end: its cells go invalid with it.
    layout, top = read_top(gds, cell)
    return [lu_b(top, kit)] + [wide_metal(top, kit, rule) for rule in WIDE_RULES]


# COMMAND LINE
def main(argv=None):
    return report.main("ihp_rules", lambda kit, gds, cell: measure(gds, cell, kit.name), argv)


if __name__ == "__main__":
    sys.exit(main())
