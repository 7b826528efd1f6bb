import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_DISTANCE = 20.0

# rule, layer, wider than, parallel run above, space (um)
WIDE_SPACING = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *[(f"M{n}.{rule}", layer, width, run, space)
      for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
      for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))],
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def circle(radius, dbu):
    # the inscribed polygon, so a distance that passes here passes for the circle too
    size = round(radius / dbu)
    return db.Polygon.ellipse(db.Box(-size, -size, size, size), 128)


def latchup(layout, cell):
    """N+ diffusion outside every NWell that lies farther than 20 um from a substrate tie, and the farthest distance."""
    dbu = layout.dbu
    activ, implant, well = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    diffusion = activ - implant - well
    ties = (activ & implant) - well
    if diffusion.is_empty():
        return [], 0.0
    if ties.is_empty():
        return [("LU.b", box, "no substrate tie in the layout") for box in (p.bbox() for p in diffusion.each())], float("inf")

    def beyond(distance):
        return diffusion - ties.minkowski_sum(circle(distance, dbu))

    far = beyond(TIE_DISTANCE)
    violations = [("LU.b", piece.bbox(), f"N+ diffusion farther than {TIE_DISTANCE:g} um from a substrate tie")
                  for piece in far.each()]
    low, high = 0.0, TIE_DISTANCE
    while not beyond(high).is_empty():
        low, high = high, 2 * high
    while high - low > 0.05:
        middle = (low + high) / 2
        low, high = (middle, high) if not beyond(middle).is_empty() else (low, middle)
    return violations, high


def wide_spacing(layout, cell):
    """Spaces to a wide line, over a long enough parallel run, below the rule's value."""
    dbu = layout.dbu
    violations = []
    for rule, layer, width, run, space in WIDE_SPACING:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            violations.append((rule, pair.bbox(), f"space {distance:.3f} um to a line wider than {width:g} um, {space:g} um needed"))
    return violations


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, one expected")
    cell = tops[0]
    tie_violations, farthest = latchup(layout, cell)
    return tie_violations + wide_spacing(layout, cell), farthest, layout.dbu


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    violations, farthest, dbu = check(argv[1])
    for rule, box, text in violations:
        print(f"{rule} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}): {text}")
    print(f"farthest_tie_um = {farthest:.2f}")
    print(f"violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
