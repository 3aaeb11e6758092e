import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULE VALUES
TIE_REACH = 20.0
# The circle is inscribed, so a covered point is truly within reach; the cost is a
# few nanometres of false distance at 20 um.
CIRCLE_POINTS = 256
WORST_DISTANCE_STEP = 0.01


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(rule for number in range(2, 6) for rule in (
        SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    )),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)


class LayoutRuleError(ValueError):
    pass


@dataclass
class LatchupResult:
    n_plus_areas: int
    ties: int
    violations: list
    worst_distance: float | None


# LAYOUT LOADING
def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutRuleError(f"{path}: file is empty")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRuleError(f"{path}: not a readable layout ({error})") from None
    if layout.cells() == 0:
        raise LayoutRuleError(f"{path}: layout has no cell")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutRuleError(f"{path}: no cell named {cell_name!r}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise LayoutRuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutRuleError(f"{path}: cell {cell.name!r} has no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def box_in_microns(layout, box):
    return tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))


# LU.B SUBSTRATE TIES
def circle(radius):
    return kdb.Polygon([
        kdb.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                  round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])


def reach(ties, radius):
    return ties.minkowski_sum(circle(radius)) if radius > 0 else ties.dup()


def worst_distance(layout, n_plus, ties):
    # Bisect on the tie reach until all N+ is covered; the result is an upper bound.
    low, high = 0, to_dbu(layout, TIE_REACH)
    while not (n_plus - reach(ties, high)).is_empty():
        low, high = high, 2 * high
    step = max(1, to_dbu(layout, WORST_DISTANCE_STEP))
    while high - low > step:
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def check_latchup(layout, cell):
    # Follows the kit's nactiv, pwell, ptap and nact_fet derivations, with gates counted as
    # N+ as there. The kit only flags an N+ shape that no grown tie touches at all and grows
    # ties in 0.5 um octagon steps; here every part beyond 20 um (Euclidean) is flagged.
    # The one-nanometre DigiSub gap in the kit's pwell is left out.
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = (kdb.Region(cell.bbox())
             - region(layout, cell, NWELL)
             - region(layout, cell, PWELL_BLOCK))
    n_plus = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell

    if n_plus.is_empty():
        far, worst = kdb.Region(), None
    elif ties.is_empty():
        far, worst = n_plus.merged(), math.inf
    else:
        far = n_plus - reach(ties, to_dbu(layout, TIE_REACH))
        worst = worst_distance(layout, n_plus, ties)

    violations = [box_in_microns(layout, polygon.bbox()) for polygon in far.each()]
    return LatchupResult(n_plus.count(), ties.count(), violations, worst)


# WIDE-METAL SPACING
def check_spacing(layout, cell, rule):
    metal = region(layout, cell, METALS[rule.layer])
    # Unlike the kit deck, inductor turns on TopMetal2 get no exemption
    half_width = to_dbu(layout, rule.width / 2)

    # Opening keeps only parts strictly wider than the rule width
    wide = metal.sized(-half_width).sized(half_width)

    # Run must be strictly longer than the rule run, space strictly below the rule flags
    pairs = metal.separation_check(wide, to_dbu(layout, rule.space), False, kdb.Region.Euclidian,
                                   None, to_dbu(layout, rule.run) + 1, None)
    markers = pairs.polygons().merged()
    return [box_in_microns(layout, polygon.bbox()) for polygon in markers.each()]


# REPORT
def run(path, cell_name=None):
    layout, cell = load(path, cell_name)
    latchup = check_latchup(layout, cell)
    spacing = {rule: check_spacing(layout, cell, rule) for rule in SPACING_RULES}
    return cell.name, latchup, spacing


def report(cell_name, latchup, spacing):
    lines = [f"cell = {cell_name}", f"lu_b_violations = {len(latchup.violations)}",
             f"lu_b_n_plus_areas = {latchup.n_plus_areas}", f"lu_b_substrate_ties = {latchup.ties}"]
    if latchup.worst_distance is None:
        lines.append("lu_b_worst_distance_um = none (no N+ area)")
    elif math.isinf(latchup.worst_distance):
        lines.append("lu_b_worst_distance_um = inf (no substrate tie)")
    else:
        lines.append(f"lu_b_worst_distance_um = {latchup.worst_distance:.2f}")
    lines += [f"LU.b violation at {box} um" for box in latchup.violations]

    lines.append(f"wide_metal_violations = {sum(len(boxes) for boxes in spacing.values())}")
    for rule, boxes in spacing.items():
        lines.append(f"{rule.name} {rule.layer} wider than {rule.width} um, run over {rule.run} um, "
                     f"space {rule.space} um: violations = {len(boxes)}")
        lines += [f"{rule.name} violation at {box} um" for box in boxes]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        cell_name, latchup, spacing = run(arguments.gds, arguments.cell)
    except LayoutRuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    for line in report(cell_name, latchup, spacing):
        print(line)
    failed = latchup.violations or any(spacing.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
