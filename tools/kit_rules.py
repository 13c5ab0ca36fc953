"""Our own check of the SG13G2 rules LU.b and the wide-line spaces, on a flattened GDS."""

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LU_B_REACH = 20.0

# rule, layer, limit, wider than, run above (um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[("Mn.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[("Mn.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

LAYER_NAMES = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub", "IND",
               "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class InputError(Exception):
    pass


def read_layer_numbers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"can't read the layer file {path}: {error}")

    numbers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (entry.findtext("source") or "").strip())
        if match:
            numbers[name.removesuffix(".drawing")] = (int(match[1]), int(match[2]))

    missing = [name for name in LAYER_NAMES if name not in numbers]
    if missing:
        raise InputError(f"{path} has no layer {', '.join(missing)}")
    return numbers


def read_layout(gds, cell_name, numbers):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise InputError(f"can't read {gds}: {error}")
    top = layout.cell(cell_name)
    if top is None:
        raise InputError(f"{gds} has no cell {cell_name}")

    regions = {}
    for name in LAYER_NAMES:
        index = layout.find_layer(db.LayerInfo(*numbers[name]))
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    regions["extent"] = db.Region(top.bbox())
    return layout, regions


def um_box(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def within(region, distance):
    # The 64-gon lies inside the circle, so a reach can come up short by 0.12 %
    # (24 nm at 20 um), which errs towards a violation.
    circle = db.Polygon.ellipse(db.Box(-distance, -distance, distance, distance), 64)
    return region.minkowski_sum(circle).merged()


def check_lu_b(regions, dbu):
    # N+ and substrate tie as the kit's deck derives them
    digisub = regions["DigiSub"]
    pwell = regions["extent"] - regions["PWell.block"] - regions["NWell"] - (digisub - digisub.sized(-1))
    activ = regions["Activ"]
    nplus = (activ - (regions["pSD"] + regions["nSD.block"])) & pwell
    ties = (activ & regions["pSD"]) & pwell

    if nplus.is_empty():
        print("LU.b: no N+ outside NWell, passes trivially")
        return 0, None
    if ties.is_empty():
        for part in nplus.each():
            print(f"LU.b: N+ with no substrate tie at {um_box(part.bbox(), dbu)}")
        return nplus.count(), None

    # The kit's deck flags only N+ areas wholly out of reach, and we flag every part beyond it.
    beyond = nplus - within(ties, round(LU_B_REACH / dbu))
    for part in beyond.each():
        print(f"LU.b: N+ over {LU_B_REACH:g} um from a substrate tie at {um_box(part.bbox(), dbu)}")

    # farthest N+ point from a tie, by bisection of the reach
    low, high = 0, (nplus + ties).bbox().perimeter() // 2
    for _ in range(40):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if (nplus - within(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return beyond.count(), high * dbu


def check_wide_space(regions, dbu):
    violations = []
    for rule, layer, limit, width, run in WIDE_SPACE_RULES:
        metal = regions[layer]
        wide = metal - regions["IND"] if layer == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = wide.sized(-half).sized(half)

        # Shielding must be off, because the wide lines are also in the metal layer and their
        # edges would shield every gap. Min spacing leaves no gap to see through another line.
        pairs = metal.separation_check(wide, round(limit / dbu), False, db.Metrics.Projection,
                                       None, round(run / dbu) + 1, None, False)

        # one violation per gap, as each gap is found from both sides
        for gap in pairs.polygons().merged().each():
            space = min(pair.distance() for pair in pairs.each() if gap.inside(pair.first.p1)) * dbu
            print(f"{rule}: {layer} space {space:.3f} um under {limit:g} um at {um_box(gap.bbox(), dbu)}")
            violations.append((limit - space, space, rule, limit))
    return violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--layers", help="KLayout layer file (default: the kit's sg13g2.lyp)")
    args = parser.parse_args()

    try:
        layers = args.layers
        if layers is None:
            if not os.environ.get("PDK_ROOT"):
                raise InputError("PDK_ROOT is not set and no --layers was given")
            layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
        # the regions read the layout lazily, so it must be kept
        layout, regions = read_layout(args.gds, args.cell, read_layer_numbers(layers))
    except InputError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2

    lu_b_count, lu_b_worst = check_lu_b(regions, layout.dbu)
    space_violations = check_wide_space(regions, layout.dbu)

    print(f"lu_b_violations = {lu_b_count}")
    print(f"lu_b_worst_um = {'none' if lu_b_worst is None else f'{lu_b_worst:.3f}'}")
    print(f"wide_space_violations = {len(space_violations)}")
    if space_violations:
        _, space, rule, limit = max(space_violations)
        print(f"wide_space_worst_um = {space:.3f} ({rule}, limit {limit:g} um)")
    else:
        print("wide_space_worst_um = none")
    return 1 if lu_b_count or space_violations else 0


if __name__ == "__main__":
    sys.exit(main())
