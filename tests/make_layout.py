"""Small test layouts for the rule scripts"""

import json
import sys

import klayout.db as db


def shape(layout, cell, item):
    """Insert a box [layer, datatype, x1, y1, x2, y2] or a polygon [layer, datatype, [[x, y], ...]] in um."""
    index = layout.layer(item[0], item[1])
    if len(item) == 3:
        cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in item[2]]))
    else:
        cell.shapes(index).insert(db.DBox(*item[2:]))


def write(spec, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: layout.create_cell(name) for name in spec.get("cells", {})}
    for name, items in spec.get("cells", {}).items():
        for item in items:
            shape(layout, cells[name], item)

    # Fill the top cell and place the child cells
    top = layout.create_cell(spec["top"])
    for item in spec.get("shapes", []):
        shape(layout, top, item)
    for name, x, y in spec.get("instances", []):
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(path)


if __name__ == "__main__":
    # Read a list of [spec, path] pairs as JSON from standard input
    jobs = json.load(sys.stdin)
    for spec, path in jobs:
        write(spec, path)
        print(f"make_layout: wrote {path}")
