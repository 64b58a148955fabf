"""Implant enclosure of the drawn core: the kit's rules nsd.5a and psd.5a.

The sign-off's DRC runs the kit's KLayout deck sky130A_mr.drc and Magic's rules, and neither holds
these two, so this check stands in for them. Each implant must enclose the diffusion and
tap inside it by 0.125 um, except along a butting edge, where it meets the other implant.

    python layout/implants.py build/gds/core.gds [CELL]

Prints one line for each rule and exits 1 when either has a miss, 2 when it can't judge.
"""
import sys

import klayout.db as db

ENCLOSURE = 125  # nm, nsd.5a and psd.5a
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
RULES = [("nsd.5a", "nsdm", "psdm"), ("psd.5a", "psdm", "nsdm")]
SHOWN = 3


def misses(layout, cell):
    """{rule: [edge pair]} of the implant edges nearer than ENCLOSURE to what they enclose."""
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    found = {}
    for rule, implant, other in RULES:
        inside = (regions["diff"] + regions["tap"]) & regions[implant]
        butting = regions[implant].edges() & regions[other].edges()
        pairs = regions[implant].enclosing_check(inside, ENCLOSURE, False, db.Metrics.Euclidian)
        found[rule] = [pair for pair in pairs.each() if not (db.Edges(pair.first) - butting).is_empty()]
    return regions, found


def main(path, name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"error: {path} could not be read: {error}")
        return 2
    cell = layout.cell(name) if name else layout.top_cell()
    if cell is None:
        print(f"error: {path} holds no cell {name}")
        return 2
    regions, found = misses(layout, cell)
    empty = [layer for layer in LAYERS if regions[layer].is_empty()]
    if empty:
        print(f"error: {cell.name} has no shapes on {', '.join(empty)}, so its implants can't be judged")
        return 2
    for rule, pairs in found.items():
        places = ", ".join(f"({pair.bbox().center().x / 1000:g}, {pair.bbox().center().y / 1000:g})" for pair in pairs[:SHOWN])
        more = f" and {len(pairs) - SHOWN} more" if len(pairs) > SHOWN else ""
        print(f"{'FAIL' if pairs else 'PASS'}  {cell.name}/{rule}: {len(pairs)} implant edges nearer than "
              f"{ENCLOSURE / 1000} um to diffusion or tap{' at ' + places + more if pairs else ''}")
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
