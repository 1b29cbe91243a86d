import argparse
import math
import sys
from pathlib import Path

import klayout.db as db


LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# rule, layer, least space, beside a line wider than, over a run longer than (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

DISC_VERTICES = 128


class RuleError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"cell {cell_name} is not in {path}")
    return layout, cell


def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def layer_label(name):
    layer, datatype = LAYERS[name]
    return f"{name} {layer}/{datatype}"


def point_text(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def inscribed_disc(radius):
    # vertices rounded towards the centre
    points = []
    for step in range(DISC_VERTICES):
        angle = 2 * math.pi * step / DISC_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def substrate_tie_reach(layout, cell):
    dbu = layout.dbu
    activ = flat(layout, cell, "Activ")
    psd = flat(layout, cell, "pSD")
    outside_well = activ - flat(layout, cell, "NWell")

    # N+ area and substrate ties outside the n-well
    nplus = outside_well - (psd + flat(layout, cell, "nSD.block"))
    ties = (outside_well & psd).interacting(flat(layout, cell, "Cont"))

    # The 128-gon inside the circle leaves N+ up to 8 nm short of 20 um reported as beyond it (errs strict).
    reached = ties.minkowski_sum(inscribed_disc(round(TIE_REACH / dbu)))
    beyond = nplus - reached

    violations = []
    for area in nplus.interacting(beyond).each():
        part = (beyond & db.Region(area)).bbox()
        violations.append(
            f"LU.b on {layer_label('Activ')} at {point_text(part.center(), dbu)} um: "
            f"N+ area from {point_text(part.p1, dbu)} to {point_text(part.p2, dbu)} um "
            f"lies beyond {TIE_REACH:g} um of a substrate tie")
    return violations


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def wide_metal_spacing(layout, cell):
    dbu = layout.dbu
    violations = []
    for rule, name, space, width, run in WIDE_SPACING:
        metal = flat(layout, cell, name)
        if metal.is_empty():
            continue

        # wide part of each shape
        # Exact on Manhattan shapes, but a bevelled slanted corner can drop a sliver of the wide part (errs lenient).
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # facing edges closer than the space over a longer run
        # Shielding is off, because with it a wide line's own edge hides the line from a wide neighbour. A pair may
        # then be measured through a shape between them (errs strict).
        # The run is taken edge by edge, so a jog in a facing edge splits the run (errs lenient).
        pairs = metal.separation_check(wide, round(space / dbu), shielded=False,
                                       min_projection=round(run / dbu) + 1)

        # each pair once
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
            if key in seen:
                continue
            seen.add(key)
            violations.append(
                f"{rule} on {layer_label(name)} at {point_text(pair.bbox().center(), dbu)} um: "
                f"space {pair.distance() * dbu:.3f} um beside a line wider than {width:g} um "
                f"over a run above {run:g} um, at least {space:g} um")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on a flattened cell.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", required=True, help="top cell to measure")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        lu_b = substrate_tie_reach(layout, cell)
        wide_spacing = wide_metal_spacing(layout, cell)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    # counts, then each violation
    print(f"lu_b_violations = {len(lu_b)}")
    print(f"wide_metal_spacing_violations = {len(wide_spacing)}")
    for line in lu_b + wide_spacing:
        print(line)
    return 1 if lu_b or wide_spacing else 0


if __name__ == "__main__":
    sys.exit(main())
