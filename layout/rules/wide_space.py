"""Space beside wide metal lines"""

import klayout.db as db

import common

TAG = "wide_space"

# Set each rule's layer, width above, run above and least space in um
RULES = [
    ("M1.e", "Metal1.drawing", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1.drawing", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2.drawing", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2.drawing", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3.drawing", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3.drawing", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4.drawing", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4.drawing", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5.drawing", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5.drawing", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0),
]


def to_dbu(value, layout):
    return round(value / layout.dbu)


def neighbours(layout, top, index, edge, space):
    """Metal within space outside one edge, as (gap, run, marker) with gap and run in database units."""
    length = edge.length()
    along = db.DVector(edge.dx() / length, edge.dy() / length)

    # Hull edges run clockwise, so the outside lies to the left
    outward = db.DVector(-along.y, along.x)
    start = db.DPoint(edge.p1.x, edge.p1.y)
    band = db.Polygon([edge.p1, edge.p2, (start + along * length + outward * space).to_itype(1),
                       (start + outward * space).to_itype(1)])
    nearby = db.Region(top.begin_shapes_rec_touching(index, band.bbox())).merged()
    found = []
    for piece in (nearby & db.Region(band)).merged().each():
        points = [db.DPoint(point.x, point.y) - start for point in piece.each_point_hull()]
        positions = [point.sprod(along) for point in points]
        offsets = [point.sprod(outward) for point in points]
        low, high, gap = max(min(positions), 0.0), min(max(positions), length), max(min(offsets), 0.0)

        # Give the marker a depth of at least one unit so that metal touching the edge at a point is kept
        depth = outward * max(gap, 1.0)
        marker = db.Polygon([(start + along * low).to_itype(1), (start + along * high).to_itype(1),
                             (start + along * high + depth).to_itype(1), (start + along * low + depth).to_itype(1)])
        found.append((gap, high - low, marker))
    return found


def check_rule(layout, top, layers, rule):
    name, layer_name, width, run, space = rule
    layer = layers[layer_name]
    metal = common.region(layout, top, layer)
    if metal.is_empty():
        print(f"{TAG}: {name}: no {layer_name} shapes", flush=True)
        return 0

    # Keep the parts wider than the limit by an opening
    width_dbu = to_dbu(width, layout)
    if width_dbu % 2:
        raise common.RuleError(f"{name}: width {width} um is an odd count of database units")
    wide = metal.sized(-width_dbu // 2).sized(width_dbu // 2)
    sides = (metal.edges() & wide.edges()).merged()
    run_dbu, space_dbu = to_dbu(run, layout), to_dbu(space, layout)
    print(f"{TAG}: {name}: {metal.count()} {layer_name} shapes, {wide.count()} wider than {width:g} um, "
          f"checking {space:g} um over runs above {run:g} um", flush=True)

    # Look outside every side of a wide part
    index = layout.find_layer(*layer)
    candidates = []
    for edge in sides.each():
        if edge.length() <= run_dbu:
            continue
        candidates += [found for found in neighbours(layout, top, index, edge, space_dbu) if found[1] > run_dbu]

    # Merge the two views of one gap and report each
    markers = db.Region([marker for _, _, marker in candidates]).merged()
    for polygon in sorted(markers.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        inside = [(gap, length) for gap, length, marker in candidates if polygon.bbox().contains(marker.bbox().center())]
        gap = min(gap for gap, _ in inside) * layout.dbu
        length = max(length for _, length in inside) * layout.dbu
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"{TAG}: {name} violation: space {gap:.3f} um over {length:.3f} um at ({box.left:.3f}, {box.bottom:.3f}) "
              f"to ({box.right:.3f}, {box.top:.3f}) um, least {space:g} um beside {layer_name.split('.')[0]} wider than {width:g} um",
              flush=True)
    return markers.count()


def check(options):
    layers = common.read_layer_map(options.layers or common.default_map(), sorted({rule[1] for rule in RULES}))
    print(f"{TAG}: reading {options.gds}, top cell {options.top}", flush=True)
    layout, top = common.load(options.gds, options.top)
    if all(common.region(layout, top, layer).is_empty() for layer in layers.values()):
        raise common.RuleError(f"cell {options.top} has no shapes on {', '.join(layers)}")
    violations = sum(check_rule(layout, top, layers, rule) for rule in RULES)
    print(f"wide_space_violations = {violations}", flush=True)
    return violations


if __name__ == "__main__":
    common.run(TAG, lambda: check(common.arguments("Space beside wide Metal1 to Metal5 and TopMetal2 lines")))
