"""SKY130's rules on the extent of the thick-oxide marker hvi, which the sign-off's DRC does not report.

hvdifftap.21: no diff or tap straddles hvi. hvdifftap.22: hvi encloses each diff and tap inside it by
0.18 um. hvdifftap.23: a diff or tap outside hvi keeps 0.18 um from it. The exemption inside uhvi does not
apply, as no block draws that layer. python3 -m lulad.hvi GDS ... exits 1 on any miss or unreadable file.
"""

import sys

import klayout.db as db

HVI, DIFF, TAP = (75, 20), (65, 20), (65, 44)
ENCLOSURE_UM = 0.18   # hvdifftap.22
SPACE_UM = 0.18       # hvdifftap.23


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def place(box, dbu):
    centre = box.center()
    return round(centre.x * dbu, 3), round(centre.y * dbu, 3)


def misses(layout):
    """Every miss of the three rules in a layout with one top cell: (rule, (x, y) in um, text)."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells, one expected")
    top, dbu = tops[0], layout.dbu
    hvi = region(layout, top, HVI)
    difftap = (region(layout, top, DIFF) + region(layout, top, TAP)).merged()
    found = []
    for shape in difftap.overlapping(hvi).not_inside(hvi).each():
        found.append(("hvdifftap.21", place(shape.bbox(), dbu), "diff or tap straddles hvi"))
    inside = difftap.inside(hvi)
    enclosure, space = round(ENCLOSURE_UM / dbu), round(SPACE_UM / dbu)
    for pair in hvi.enclosing_check(inside, enclosure, False, db.Metrics.Euclidian).each():
        found.append(("hvdifftap.22", place(pair.bbox(), dbu),
                      f"{pair.distance() * dbu:.3f} um of hvi around diff or tap, {ENCLOSURE_UM} um asked"))
    outside = difftap.not_overlapping(hvi)
    for pair in outside.separation_check(hvi, space, False, db.Metrics.Euclidian).each():
        found.append(("hvdifftap.23", place(pair.bbox(), dbu),
                      f"{pair.distance() * dbu:.3f} um from diff or tap outside hvi to hvi, {SPACE_UM} um asked"))
    return found


def main(paths):
    if not paths:
        print("hvi: no GDS given")
        return 1
    failed = 0
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
            found = misses(layout)
        except (RuntimeError, ValueError) as error:
            print(f"hvi: {path}: cannot check: {error}")
            failed += 1
            continue
        for rule, (x, y), text in found:
            print(f"hvi: {path}: {rule} at ({x}, {y}): {text}")
        print(f"hvi: {path}: {len(found)} misses of hvdifftap.21 to .23")
        failed += bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
