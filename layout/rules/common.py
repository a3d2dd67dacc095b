"""Layer map and layout loading for the rule scripts"""

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

MAP_IN_KIT = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


class RuleError(Exception):
    pass


def default_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set and no --layers was given")
    return os.path.join(root, MAP_IN_KIT)


def read_layer_map(path, names):
    """GDS layer and datatype of each name (such as Metal1.drawing) in a KLayout layer properties file."""
    if not os.path.isfile(path):
        raise RuleError(f"layer map {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise RuleError(f"layer map {path} is unreadable ({error})")

    # Collect every named entry with a plain layer/datatype source
    found = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if name and match:
            found.setdefault(name, (int(match.group(1)), int(match.group(2))))

    missing = [name for name in names if name not in found]
    if missing:
        raise RuleError(f"layer map {path} has no {', '.join(missing)}")
    return {name: found[name] for name in names}


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"layout {path} is unreadable ({error})")
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"layout {path} has no cell {top_name}")
    if top.bbox().empty():
        raise RuleError(f"cell {top_name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    """Every shape on one layer under top, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", help="layout file")
    parser.add_argument("top", help="top cell name")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's sg13g2.lyp under PDK_ROOT)")
    return parser.parse_args()


def run(tag, check):
    """Exit 0 when clean, 1 on a violation and 2 when the check cannot run."""
    try:
        violations = check()
    except RuleError as error:
        print(f"{tag}: error: {error}", flush=True)
        sys.exit(2)
    sys.exit(1 if violations else 0)
