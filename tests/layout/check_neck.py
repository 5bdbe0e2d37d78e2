# Fuse neck clearance to the metal above

import math
import sys

import klayout.db as db

NECK_MARKER = (69, 13)
# Plan-view spacing the kit asks of met3 (m3.2) and met4 (m4.2), in um
ABOVE = {"met3": ((70, 20), 0.3), "met4": ((71, 20), 0.3)}


def box_distance(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


def clearances(path):
    """Plan-view distance in um from every neck to the nearest shape of each metal above, keyed (neck, layer).

    A neck that a metal overlaps gets a negative distance, minus the overlap's area in um^2.
    """
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{path} holds no cell")
    marker = layout.find_layer(*NECK_MARKER)
    necks = [] if marker is None else sorted(
        (polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(marker)).merged().each()),
        key=lambda neck: (neck.left, neck.bottom))
    if not necks:
        raise ValueError(f"{path} has no fuse neck")
    found = {}
    for name, (spec, _) in ABOVE.items():
        index = layout.find_layer(*spec)
        metal = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        for number, neck in enumerate(necks):
            window = db.Region(neck.enlarged(20000, 20000))
            nearby = metal & window
            overlap = (nearby & db.Region(neck)).area()
            if overlap:
                found[number, name] = -overlap * layout.dbu ** 2
                continue
            distance = min((box_distance(neck, edge.bbox()) for polygon in nearby.each()
                            for edge in polygon.each_edge()), default=20000)
            found[number, name] = distance * layout.dbu
    return found


def worst(found):
    """The (neck, layer, um) with the least margin to its kit spacing."""
    key = min(found, key=lambda item: (found[item] - ABOVE[item[1]][1], item))
    return key[0], key[1], found[key]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: check_neck.py GDS")
    try:
        found = clearances(sys.argv[1])
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"check_neck: {error}")
    for (neck, layer), distance in sorted(found.items()):
        print(f"check_neck: neck {neck} to {layer} {distance:.3f} um (spacing {ABOVE[layer][1]} um)")
    neck, layer, distance = worst(found)
    if distance < ABOVE[layer][1]:
        sys.exit(f"check_neck: neck {neck} lies {distance:.3f} um from {layer}, under the kit's {ABOVE[layer][1]} um")
    print(f"check_neck: {len(found) // len(ABOVE)} necks clear, least {distance:.3f} um to {layer}")
