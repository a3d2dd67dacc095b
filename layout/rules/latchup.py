"""LU.b substrate tie distance"""

import math

import klayout.db as db

import common

TAG = "latchup"
REACH_UM = 20.0
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]


def disk(radius, layout):
    """Polygon inside a circle of the radius, within two database units of it."""
    radius_dbu = radius / layout.dbu
    count = 8
    while radius_dbu * (1 - math.cos(math.pi / count)) > 0.5:
        count *= 2

    # Truncate toward the centre to keep every vertex inside the circle
    points = [db.Point(int(radius_dbu * math.cos(2 * math.pi * step / count)), int(radius_dbu * math.sin(2 * math.pi * step / count)))
              for step in range(count)]
    return db.Polygon(points)


def check(options):
    layers = common.read_layer_map(options.layers or common.default_map(), LAYERS)
    print(f"{TAG}: reading {options.gds}, top cell {options.top}", flush=True)
    layout, top = common.load(options.gds, options.top)
    shapes = {name: common.region(layout, top, layer) for name, layer in layers.items()}
    if shapes["Activ.drawing"].is_empty():
        raise common.RuleError(f"cell {options.top} has no Activ.drawing shapes {layers['Activ.drawing']}")

    # Derive substrate, N+ and ties as the kit does
    substrate = db.Region(top.bbox()) - shapes["NWell.drawing"] - shapes["PWell.block"]
    active = shapes["Activ.drawing"]
    n_plus = (active - shapes["pSD.drawing"] - shapes["nSD.block"]) & substrate
    ties = (active & shapes["pSD.drawing"]) & substrate
    print(f"{TAG}: {n_plus.count()} N+ areas and {ties.count()} substrate ties outside NWell", flush=True)

    # Grow the ties by a round 20 um and keep the N+ left outside
    reach = ties.minkowski_sum(disk(REACH_UM, layout)).merged()
    beyond = (n_plus - reach).merged()

    # Report each N+ part beyond reach
    for polygon in sorted(beyond.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"{TAG}: LU.b violation: N+ at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um "
              f"lies more than {REACH_UM:g} um from a substrate tie", flush=True)

    print(f"lub_violations = {beyond.count()}", flush=True)
    return beyond.count()


if __name__ == "__main__":
    common.run(TAG, lambda: check(common.arguments("LU.b: every N+ area outside NWell within 20 um of a substrate tie")))
