"""Our own check of LU.b and the wide-metal spacing rules of SG13G2, on a flattened GDS cell."""

import math
import sys
from pathlib import Path

import klayout.db as db

# Layers of the kit's layer map (sg13g2.lyp)
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, from section 7.2.2 of the SG13G2 Layout Rules
LU_B_UM = 20.0

# Spacing beside a wide line: rule, width above, run above, space, all in um.
# Sections 5.16, 5.17 and 5.25 of the SG13G2 Layout Rules. TM2.bR is a recommended
# rule there and is not checked inside IND, but we hold every TopMetal2 line to it.
WIDE_RULES = {
    "Metal1": [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)],
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}
for number in range(2, 6):
    WIDE_RULES[f"Metal{number}"] = [
        (f"M{number}.e", 0.39, 1.0, 0.24),
        (f"M{number}.f", 10.0, 10.0, 0.6),
    ]

GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(1)


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"{path}: unreadable GDS ({error})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        fail(f"{path}: no top cell")
    if len(tops) > 1:
        names = " ".join(top.name for top in tops)
        fail(f"{path}: several top cells ({names}), name one")
    return layout, tops[0]


def lu_b(layout, region):
    activ = region(ACTIV)
    nwell = region(NWELL)
    pplus = activ & region(PSD)

    # N+ Activ is Activ AND nSD, where nSD is NOT (pSD OR nSD:block) OR nSD:drawing.
    # The document holds N+ inside PWell to LU.b; we take all N+ outside NWell, which
    # adds the areas under PWell:block, so it is the stricter of the two.
    nplus = (activ - region(PSD) - region(NSD_BLOCK)) + (activ & region(NSD))
    nplus = nplus.merged() - nwell

    # A tie is P+ Activ in PWell (not under PWell:block unless PWell is drawn there)
    # and outside NWell. The document does not ask for a contact, but we count only
    # ties with a contact wholly under Metal1, because an open tie holds nothing down.
    pwell_block = region(PWELL_BLOCK) - region(PWELL)
    ties = (pplus - nwell - pwell_block).merged()
    landed = region(CONT).overlapping(ties).inside(region(METALS["Metal1"]))
    ties = ties.overlapping(landed)

    # Grow the ties by a 128-gon inscribed in the 20 um circle. It lies inside the
    # true circle by at most 6 nm, so the reach errs on the short side.
    radius = LU_B_UM / layout.dbu
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * step / 128)),
                 round(radius * math.sin(2 * math.pi * step / 128)))
        for step in range(128)
    ]
    reach = ties.minkowski_sum(db.Polygon(points)).merged()

    notes = []
    for piece in (nplus - reach).each_merged():
        centre = piece.bbox().center().to_dtype(layout.dbu)
        notes.append(f"LU.b N+ Activ beyond {LU_B_UM:g} um of a substrate tie "
                     f"at ({centre.x:.3f}, {centre.y:.3f})")
    return notes


def wide_metal(layout, region):
    notes = []
    for name, layer in METALS.items():
        metal = region(layer).merged()
        for rule, width, run, space in WIDE_RULES[name]:
            # Opening by half the width keeps only what is wider than the width
            half = round(width / 2 / layout.dbu)
            wide = metal.sized(-half).sized(half)
            limit = round(space / layout.dbu)
            longer = round(run / layout.dbu) + 1

            # Checked against the rest of the metal, the wide part's own edges would
            # shield every gap, so the wide part is checked against itself and then
            # against what the opening took away
            pairs = wide.space_check(limit, min_projection=longer)
            pairs += wide.separation_check(
                metal - wide, limit, min_projection=longer,
                zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)

            # One gap can come as several edge pairs, so the markers are merged
            for marker in pairs.polygons().each_merged():
                box = marker.bbox()
                gap = min(pair.distance() for pair in pairs if pair.bbox().touches(box))
                centre = box.center().to_dtype(layout.dbu)
                notes.append(f"{rule} {name} space {gap * layout.dbu:.3f} um "
                             f"under {space:g} um at ({centre.x:.3f}, {centre.y:.3f})")
    return notes


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: python3 layout/rules.py GDS [CELL]")
    layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    needed = [ACTIV, *METALS.values()]
    if all(region(layer).is_empty() for layer in needed):
        fail(f"cell {cell.name} has no Activ and no metal to check")

    lu_notes = lu_b(layout, region)
    metal_notes = wide_metal(layout, region)

    print(f"lu_b_violations = {len(lu_notes)}")
    print(f"wide_metal_violations = {len(metal_notes)}")
    for note in lu_notes + metal_notes:
        print(f"note: {note}")


if __name__ == "__main__":
    main(sys.argv)
