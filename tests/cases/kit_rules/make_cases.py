# Generates the GDS cases of tests/test_kit_rules.py into a folder; needs klayout.db.

import sys
from pathlib import Path

import klayout.db as db

# GDS numbers as in the kit's sg13g2.lyp, typed in here so that a wrong lookup in the checker shows
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def tie(x=0.0):
    return [(ACTIV, x, 0, x + 1, 1), (PSD, x - 0.2, -0.2, x + 1.2, 1.2)]


def nplus(left, right):
    return [(ACTIV, left, 0, right, 1)]


def line_pair(layer, width, space, run):
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, 2 * width + space)]


def shifted(shapes, dy):
    return [(layer, left, bottom + dy, right, top + dy) for layer, left, bottom, right, top in shapes]


# Every tie is 1 um square at x = 0 to 1, so an N+ box from x = 1 + g to 2 + g has its far
# edge at g + 1 from the tie.
CASES = {
    "lu_clean": tie() + nplus(4, 5),
    "lu_far": tie() + nplus(26, 27),
    "lu_near": tie() + nplus(16, 17),
    "lu_strip": tie() + nplus(3, 30),
    "lu_worst_first": nplus(31, 32) + tie() + nplus(-26, -25),
    "lu_worst_last": nplus(26, 27) + tie() + nplus(-31, -30),
    "lu_nwell": tie() + nplus(4, 5) + nplus(60, 61) + [(NWELL, 55, -5, 66, 6)],
    "lu_tie_in_nwell": tie() + [(NWELL, -3, -3, 4, 4)] + nplus(8, 9),
    "lu_none": [(METAL1, 0, 0, 1, 1)],
    "space_clean": (tie() + nplus(4, 5)
                    + shifted(line_pair(METAL1, 0.5, 0.3, 5), 10)
                    + shifted(line_pair(METAL2, 0.5, 0.3, 5), 20)
                    + shifted(line_pair(METAL3, 12, 0.7, 12), 30)
                    + shifted(line_pair(TOPMETAL2, 6, 6, 60), 60)),
    "m1_space_020": line_pair(METAL1, 0.5, 0.2, 2),
    "m1_space_025": line_pair(METAL1, 0.5, 0.25, 2),
    "m1_short_run": line_pair(METAL1, 0.5, 0.2, 0.8),
    "m1_narrow": line_pair(METAL1, 0.25, 0.2, 2),
    "m1_one_wide": [(METAL1, 0, 0, 2, 0.5), (METAL1, 0, 0.7, 2, 0.9)],
    "m1_worst_first": line_pair(METAL1, 0.5, 0.19, 2) + shifted(line_pair(METAL1, 0.5, 0.21, 2), 5),
    "m1_worst_last": line_pair(METAL1, 0.5, 0.21, 2) + shifted(line_pair(METAL1, 0.5, 0.19, 2), 5),
    "mn_space_022": line_pair(METAL2, 0.5, 0.22, 2) + shifted(line_pair(METAL5, 0.5, 0.22, 2), 5),
    "m3_space_050": line_pair(METAL3, 12, 0.5, 12),
    "m3_space_070": line_pair(METAL3, 12, 0.7, 12),
    "tm2_space_4": line_pair(TOPMETAL2, 6, 4, 60),
    "tm2_space_6": line_pair(TOPMETAL2, 6, 6, 60),
}


def write(path, shapes, child_shapes=(), child_offsets=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, left, bottom, right, top_edge in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))

    if child_shapes:
        child = layout.create_cell("child")
        for layer, left, bottom, right, top_edge in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
        for dx, dy in child_offsets:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))
    layout.write(str(path))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        write(folder / f"{name}.gds", shapes)

    # one 0.5 um Metal1 line placed twice at 0.2 um space, and a far N+ in a placed cell
    write(folder / "hierarchy.gds", tie(), [(METAL1, 0, 0, 2, 0.5), (ACTIV, 3, 0, 4, 1)],
          [(0, 0), (0, 0.7), (30, 0)])

    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file\n" * 20)
    (folder / "garbled.lyp").write_text("<layer-properties><properties><name>Activ")


if __name__ == "__main__":
    main(sys.argv[1])
