#!/usr/bin/env python3
# Latch-up and wide-metal spacing figures
import argparse
import math
import os
import re
import sys

import klayout.db as db

LATCHUP_UM = 20.0

# layer, width above, parallel run above, least space, search radius
SPACING = [
    ("Metal1", 0.3, 1.0, 0.22, 2.0),
    ("Metal1", 10.0, 10.0, 0.6, 5.0),
] + [
    (f"Metal{number}", width, run, space, radius)
    for number in range(2, 6)
    for width, run, space, radius in ((0.39, 1.0, 0.24, 2.0), (10.0, 10.0, 0.6, 5.0))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0, 20.0),
]

DECK_LAYERS = {
    "Activ": "activ_drw", "pSD": "psd_drw", "nSD:block": "nsd_block", "NWell": "nwell_drw",
    "PWell:block": "pwell_block", "Metal1": "metal1_drw", "Metal2": "metal2_drw", "Metal3": "metal3_drw",
    "Metal4": "metal4_drw", "Metal5": "metal5_drw", "TopMetal2": "topmetal2_drw",
}


class Unreadable(Exception):
    pass


def kit_layers(pdk_root=None):
    """GDS layer and datatype of each layer used here, as the kit's DRC deck defines them."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "layers_def.drc")
    try:
        text = open(path).read()
    except OSError as error:
        raise Unreadable(f"cannot read the kit's layer definitions: {error}")
    found = {name: (int(layer), int(datatype))
             for name, layer, datatype in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}
    missing = [deck for deck in DECK_LAYERS.values() if deck not in found]
    if missing:
        raise Unreadable(f"{path} defines no {', '.join(missing)}")
    return {name: found[deck] for name, deck in DECK_LAYERS.items()}


def read(path, top_name=None):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    tops = [cell for cell in layout.top_cells()]
    if top_name:
        tops = [cell for cell in tops if cell.name == top_name]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise Unreadable(f"{path}: needs exactly one top cell{' named ' + top_name if top_name else ''} (found {names})")
    return layout, tops[0]


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return None
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, dbu, points=64):
    # vertices on the circle, so a growth never exceeds the radius
    steps = [2 * math.pi * step / points for step in range(points)]
    return db.Polygon([db.Point(round(radius * math.cos(angle) / dbu), round(radius * math.sin(angle) / dbu))
                       for angle in steps])


def latchup(layout, cell, layers):
    """Largest distance from any N+ Activ outside NWell to a substrate tie, in um; None if there is no N+."""
    active = region(layout, cell, layers["Activ"])
    if active is None:
        raise Unreadable("no Activ layer")
    empty = db.Region()
    p_plus = region(layout, cell, layers["pSD"]) or empty
    n_block = region(layout, cell, layers["nSD:block"]) or empty
    well = (region(layout, cell, layers["NWell"]) or empty) + (region(layout, cell, layers["PWell:block"]) or empty)
    n_active = active - p_plus - n_block - well
    ties = (active & p_plus) - well
    if n_active.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # bisect on the growth of the ties until N+ is covered, to 1 nm
    dbu = layout.dbu
    box = (n_active + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    for _ in range(40):
        if high - low < 0.001:
            break
        middle = (low + high) / 2
        grown = ties.minkowski_sum(circle(middle, dbu)) if middle > 0 else ties
        if (n_active - grown).is_empty():
            high = middle
        else:
            low = middle
    return high


def smallest_space(layout, cell, number, width, run, radius):
    """Smallest space beside metal wider than width over a parallel run above run, within radius, in um."""
    metal = region(layout, cell, number)
    if metal is None:
        return None
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    # Shielding stays off because the wide part coincides with its own line, and a shielded check
    # between the two then finds no pair at all.
    pairs = metal.separation_check(wide, round(radius / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    return min(distances) if distances else math.inf


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the file holds several")
    parser.add_argument("--rules", default="latchup,spacing", help="latchup, spacing or both (default)")
    options = parser.parse_args(argv)
    chosen = set(options.rules.split(","))

    try:
        layers = kit_layers()
        layout, cell = read(options.gds, options.top)
        print(f"rules: {options.gds}, top cell {cell.name}")
        present = [name for name, number in layers.items() if layout.find_layer(*number) is not None]
        if "latchup" in chosen and "Activ" not in present:
            raise Unreadable("no Activ layer (1/0) for LU.b")
        metals = sorted({entry[0] for entry in SPACING})
        if "spacing" in chosen and not any(name in present for name in metals):
            raise Unreadable("none of " + ", ".join(metals) + " for the spacing rules")
    except Unreadable as error:
        print(f"rules: error: {error}")
        return 2

    violations = 0

    # latch-up
    if "latchup" in chosen:
        distance = latchup(layout, cell, layers)
        if distance is None:
            print("LU.b: no N+ Activ outside NWell")
        else:
            failed = distance > LATCHUP_UM + 1e-6
            violations += failed
            shown = "no substrate tie" if math.isinf(distance) else f"{distance:.3f} um"
            print(f"LU.b: largest distance from N+ Activ to a substrate tie = {shown} "
                  f"(at most {LATCHUP_UM:g}){'  VIOLATION' if failed else ''}")

    # wide-metal spacing
    if "spacing" in chosen:
        for name, width, run, space, radius in SPACING:
            found = smallest_space(layout, cell, layers[name], width, run, radius)
            rule = f"{name} wider than {width:g} um, run above {run:g} um"
            if found is None:
                print(f"{rule}: no such line")
            elif math.isinf(found):
                print(f"{rule}: no space under {radius:g} um")
            else:
                failed = found < space - 1e-6
                violations += failed
                print(f"{rule}: smallest space = {found:.3f} um (at least {space:g}){'  VIOLATION' if failed else ''}")

    print(f"rules: {violations} violation{'s' * (violations != 1)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
