# Column wires and row lines through the drawn tile

import re
import sys

import klayout.db as db

WIRES = {"met2": ((69, 20), (69, 5), r"(BL|IN_LOW)\d+$", "y"), "met1": ((68, 20), (68, 5), r"(WL|PWSB)\d+$", "x")}


def spans(path):
    """For every column wire and row line label: (edges it reaches, labels on its polygon), keyed by label.

    Column wires must reach the tile's bottom and top on met2, row lines its left and right edges on met1.
    """
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{path} holds no cell")
    frame = top.bbox()
    found = {}
    for metal_name, (metal, text, pattern, axis) in WIRES.items():
        metal_index, text_index = layout.find_layer(*metal), layout.find_layer(*text)
        if metal_index is None or text_index is None:
            continue
        polygons = list(db.Region(top.begin_shapes_rec(metal_index)).merged().each())
        points = {}
        for shape in top.shapes(text_index).each():
            if shape.is_text() and re.match(pattern, shape.text.string):
                points[shape.text.string] = shape.text.trans.disp
        owner = {}
        for name, point in points.items():
            hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
            owner[name] = hits[0] if hits else None
        for name, index in owner.items():
            edges = set()
            if index is not None:
                box = polygons[index].bbox()
                if axis == "y":
                    edges |= {"bottom"} if box.bottom <= frame.bottom else set()
                    edges |= {"top"} if box.top >= frame.top else set()
                else:
                    edges |= {"left"} if box.left <= frame.left else set()
                    edges |= {"right"} if box.right >= frame.right else set()
            sharing = sorted(other for other, where in owner.items() if where is not None and where == index)
            found[name] = (edges, sharing)
    if not found:
        raise ValueError(f"{path} has no column wire or row line label")
    return found


def faults(found, expected):
    """What is wrong: missing labels, wires short of an edge, and wires joined to another label."""
    wrong = [f"{name} not labelled" for name in expected if name not in found]
    for name, (edges, sharing) in sorted(found.items()):
        need = {"bottom", "top"} if name.startswith(("BL", "IN_LOW")) else {"left", "right"}
        if need - edges:
            wrong.append(f"{name} does not reach the {' and '.join(sorted(need - edges))} edge")
        if sharing != [name]:
            wrong.append(f"{name} is joined to {', '.join(other for other in sharing if other != name) or 'nothing'}")
    return wrong


def expected_names(columns, rows):
    return [f"{stem}{index}" for stem in ("BL", "IN_LOW") for index in range(columns)] + [
        f"{stem}{index}" for stem in ("WL", "PWSB") for index in range(rows)]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: check_tile.py GDS")
    try:
        found = spans(sys.argv[1])
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"check_tile: {error}")
    wrong = faults(found, expected_names(12, 3))
    for line in wrong:
        print(f"check_tile: {line}")
    print(f"check_tile: {len(found)} wires and lines, {len(wrong)} faults")
    sys.exit(1 if wrong else 0)
