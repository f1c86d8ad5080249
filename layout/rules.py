"""Own layout rule checks"""

import argparse
import math
import os
import sys

import klayout.db as db

# Kit layers as the SG13G2 DRC deck reads them (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# Wide-line spacing in um: layer, wider than, run above, space
WIDE_RULES = [
    ("metal1", 0.30, 1.0, 0.22),
    ("metal1", 10.0, 10.0, 0.60),
    ("metal2", 0.39, 1.0, 0.24),
    ("metal2", 10.0, 10.0, 0.60),
    ("metal3", 0.39, 1.0, 0.24),
    ("metal3", 10.0, 10.0, 0.60),
    ("metal4", 0.39, 1.0, 0.24),
    ("metal4", 10.0, 10.0, 0.60),
    ("metal5", 0.39, 1.0, 0.24),
    ("metal5", 10.0, 10.0, 0.60),
    ("topmetal2", 5.0, 50.0, 5.0),
]

LU_B_LIMIT = 20.0

CHECKS = ("lu_b", "wide_metal")

# Sides of the polygon that stands in for a circle, so the distance reads high by at most 0.03 %
DISK_SIDES = 128

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def progress(message):
    print(f"rules: {message}", file=sys.stderr, flush=True)


def load(path):
    """The top cell of a GDS file and its layout."""
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDS stream file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} must hold exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    """A regular polygon inside the circle of radius dbu around the origin."""
    radius -= 1
    points = []
    for k in range(DISK_SIDES):
        angle = 2 * math.pi * k / DISK_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def covered(nplus, ties, radius):
    return (nplus - ties.minkowski_sum(disk(radius)).merged()).is_empty()


def lu_b_distance(nplus, ties):
    """Largest distance in dbu from any point of nplus to its nearest tie."""
    # Bisect on the tie growth that covers every part of the N+ area. The grown ties lie
    # inside the true circles, so the result never reads below the exact distance.
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = int(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES)) + 2
    if not covered(nplus, ties, high):
        raise RuleError("LU.b: the grown ties do not cover the layout's extent")
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high


def check_lu_b(layout, top):
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    pwell_block = flat_region(layout, top, PWELL_BLOCK)

    # Derive N+ and ties as the kit's deck does
    nactiv = activ - (psd + flat_region(layout, top, NSD_BLOCK))
    pactiv = activ & psd
    ties = pactiv - nwell - pwell_block

    # Keep N+ under a PWell block, because it still sits in the substrate
    nplus = nactiv - nwell
    progress(f"N+ outside NWell: {nplus.count()} polygons, {nplus.area() * layout.dbu ** 2:.1f} um2; "
             f"substrate ties: {ties.count()} polygons")

    if nplus.is_empty():
        progress("no N+ outside NWell, so LU.b has nothing to measure and reads 0")
        return 0.0
    if ties.is_empty():
        raise RuleError("LU.b: the layout has N+ outside NWell but no substrate tie")

    # Round up to 1 nm so that the printed figure never reads low
    nanometres = round(lu_b_distance(nplus, ties) * layout.dbu * 1000, 6)
    distance = math.ceil(nanometres) / 1000
    verdict = "within" if distance <= LU_B_LIMIT else "beyond"
    progress(f"LU.b largest distance from N+ to a tie {distance:.3f} um, {verdict} {LU_B_LIMIT:g} um")
    return distance


def wide_spacing_pairs(metal, dbu, wider, run, space):
    """Distinct edge pairs closer than space beside a part wider than wider."""
    # Open the metal by half the width to keep its wide parts, then check the edges
    # that bound a wide part against every metal edge. Edges are checked rather than
    # regions because a shielded region check of the metal against its own wide part,
    # as the kit's deck makes, misses the gap between two wide lines.
    half = int(round(wider / 2 / dbu))
    edges = metal.edges()
    wide_edges = edges & metal.sized(-half).sized(half).edges()
    pairs = wide_edges.separation_check(
        edges, int(round(space / dbu)), False, db.Edges.Projection, None,
        int(round(run / dbu)) + 1, None)

    # Count a gap between two wide lines once
    distinct = set()
    for pair in pairs.each():
        ends = [tuple(sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)))) for e in (pair.first, pair.second)]
        distinct.add(tuple(sorted(ends)))
    return len(distinct)


def check_wide_metal(layout, top):
    counts = {}
    for name, layer in METALS.items():
        metal = flat_region(layout, top, layer)
        counts[name] = 0
        if metal.is_empty():
            progress(f"{name}: no shapes")
            continue
        for rule_layer, wider, run, space in WIDE_RULES:
            if rule_layer != name:
                continue
            found = wide_spacing_pairs(metal, layout.dbu, wider, run, space)
            progress(f"{name}: {found} spaces below {space:g} um beside lines wider than "
                     f"{wider:g} um over a run above {run:g} um")
            counts[name] += found
    return counts


def check_netlist(path, cell):
    """Fail unless the netlist defines a subcircuit named cell."""
    if not os.path.isfile(path):
        raise RuleError(f"no such netlist: {path}")
    with open(path, errors="replace") as stream:
        names = [line.split()[1].lower() for line in stream
                 if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if cell.lower() not in names:
        raise RuleError(f"the netlist {path} defines no subcircuit {cell}, so it is not this layout's")
    progress(f"netlist {path} holds subcircuit {cell}")


def main(argv):
    parser = argparse.ArgumentParser(prog="rules.py", description="Own layout rule checks")
    parser.add_argument("layout", help="GDS file of one drawn block")
    parser.add_argument("--netlist", help="netlist extracted from the same layout, checked for its cell")
    parser.add_argument("--checks", default=",".join(CHECKS),
                        help=f"comma-separated checks to run, from {', '.join(CHECKS)} (default: all)")
    args = parser.parse_args(argv[1:])
    path = args.layout
    checks = [name.strip() for name in args.checks.split(",") if name.strip()]
    unknown = [name for name in checks if name not in CHECKS]
    if unknown or not checks:
        raise RuleError(f"--checks must name some of {', '.join(CHECKS)}, got '{args.checks}'")

    # Read the layout
    progress(f"reading {path}")
    layout, top = load(path)
    progress(f"top cell {top.name}, database unit {layout.dbu:g} um")
    if args.netlist is not None:
        check_netlist(args.netlist, top.name)
    if "lu_b" in checks:
        for label, layer in (("Activ", ACTIV), ("Metal1", METALS["metal1"])):
            if flat_region(layout, top, layer).is_empty():
                raise RuleError(f"missing layer {label} ({layer[0]}/{layer[1]}) in {path}")
    elif all(flat_region(layout, top, layer).is_empty() for layer in METALS.values()):
        raise RuleError(f"no shapes on any of {', '.join(METALS)} in {path}")

    # Measure the rules
    if "lu_b" in checks:
        distance = check_lu_b(layout, top)
        print(f"lu_b_distance_um = {distance:.3f}")
    if "wide_metal" in checks:
        counts = check_wide_metal(layout, top)
        print(f"wide_metal_violations = {sum(counts.values())}")
        for name, count in counts.items():
            print(f"wide_metal_violations_{name} = {count}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        sys.exit(1)
