"""Own checks of two SG13G2 layout rules: latch-up tie distance (LU.b) and wide-metal spacing."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

LU_B_MAX_UM = 20.0
LU_B_RESOLUTION_UM = 0.01


class Rule:
    """Space beside lines wider than width_um, over a common run above run_um."""

    def __init__(self, name, layer, width_um, run_um, space_um):
        self.name = name
        self.layer = layer
        self.width_um = width_um
        self.run_um = run_um
        self.space_um = space_um


WIDE_RULES = [
    Rule("M1.e", (8, 0), 0.3, 1.0, 0.22),
    Rule("M1.f", (8, 0), 10.0, 10.0, 0.6),
]
for level, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES.append(Rule(f"M{level}.e", layer, 0.39, 1.0, 0.24))
    WIDE_RULES.append(Rule(f"M{level}.f", layer, 10.0, 10.0, 0.6))
WIDE_RULES.append(Rule("TM2.wide", (134, 0), 5.0, 50.0, 5.0))


class LayoutError(ValueError):
    """A layout that cannot be checked."""


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({error})") from error
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def lu_b_distance_um(layout, cell):
    """Largest distance from any N+ point outside NWell to the nearest substrate tie, or None without N+."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    if nplus.is_empty():
        return None
    ties = (activ & psd) - nwell
    if ties.is_empty():
        return float("inf")

    # Bisection on the tie growth. Mode 5 keeps square corners, so a strip that runs along an
    # axis from its tie reads its true length.
    def covered(um):
        return (nplus - ties.sized(to_dbu(layout, um), 5)).is_empty()

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, 2 * high
        if high > 1e4:
            return float("inf")
    while high - low > LU_B_RESOLUTION_UM:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def wide_space_pairs(layout, cell, rule):
    """Edge pairs closer than the rule's space, along a run above its limit, beside a wide line."""
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return []
    half = to_dbu(layout, rule.width_um / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(
        to_dbu(layout, rule.space_um), False, db.Metrics.Projection, None,
        to_dbu(layout, rule.run_um) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = db.Edges([edge]) & wide_edges
            if beside.length() > to_dbu(layout, rule.run_um):
                found.append(pair)
                break
    return found


def check(path, top):
    """Figures of both rules and the list of violations."""
    layout, cell = load(path, top)
    figures = {}
    violations = []

    distance = lu_b_distance_um(layout, cell)
    figures["lu_b_max_um"] = distance
    if distance is not None and distance > LU_B_MAX_UM:
        violations.append(f"LU.b: N+ reaches {distance:.2f} um from a substrate tie (limit {LU_B_MAX_UM:g})")

    for rule in WIDE_RULES:
        pairs = wide_space_pairs(layout, cell, rule)
        key = rule.name.lower().replace(".", "_")
        figures[f"{key}_count"] = len(pairs)
        if pairs:
            closest = min(pair.distance() for pair in pairs) * layout.dbu
            figures[f"{key}_min_um"] = closest
            violations.append(
                f"{rule.name}: {len(pairs)} places under {rule.space_um:g} um beside lines wider than "
                f"{rule.width_um:g} um, closest {closest:.3f} um")
    return figures, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    try:
        figures, violations = check(args.gds, args.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {'none' if value is None else value}")
    for line in violations:
        print(f"violation: {line}")
    print(f"layout_rules: {'FAIL' if violations else 'PASS'} on {args.top}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
