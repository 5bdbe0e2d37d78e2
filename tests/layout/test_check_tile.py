# Known answers for the tile wiring check

import os
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check_tile  # noqa: E402

failures = 0


def variant(source, target, cut=None, bridge=None, drop=None):
    """Write a flat copy of the tile with a gap cut out of the wire labelled cut[0] at height cut[1], a met2
    bridge between the wires labelled bridge, or the label drop removed."""
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.flatten(True)
    where = {}
    for spec in ((68, 5), (69, 5)):
        for shape in top.shapes(layout.layer(*spec)).each():
            where[shape.text.string] = shape
    if cut:
        name, y = cut
        point = where[name].text.trans.disp
        metal = layout.layer(69, 20) if name.startswith(("BL", "IN_LOW")) else layout.layer(68, 20)
        gap = db.Box(point.x - 400, y - 500, point.x + 400, y + 500) if metal == layout.layer(69, 20) else \
            db.Box(y - 500, point.y - 400, y + 500, point.y + 400)
        region = db.Region(top.shapes(metal)) - db.Region(gap)
        top.shapes(metal).clear()
        top.shapes(metal).insert(region)
    if bridge:
        first, second = (where[name].text.trans.disp for name in bridge)
        top.shapes(layout.layer(69, 20)).insert(db.Box(min(first.x, second.x), first.y - 100, max(first.x, second.x),
                                                       first.y + 100))
    if drop:
        top.shapes(layout.layer(69, 5)).erase(where[drop])
    layout.write(target)


def expect(title, path, answer):
    global failures
    try:
        got = check_tile.faults(check_tile.spans(path), check_tile.expected_names(12, 3))
    except (RuntimeError, ValueError, OSError):
        got = "error"
    verdict = "ok" if got == answer else "FAIL"
    failures += verdict == "FAIL"
    print(f"{verdict}  {title}: got {got}, expected {answer}")


if len(sys.argv) != 2:
    sys.exit("usage: test_check_tile.py TILE_GDS")
tile = sys.argv[1]
with tempfile.TemporaryDirectory() as folder:
    # Check the drawn tile and a flat copy of it
    expect("drawn tile", tile, [])
    flat = os.path.join(folder, "flat.gds")
    variant(tile, flat)
    expect("flat copy", flat, [])

    # Check broken wires and lines
    layout = db.Layout()
    layout.read(tile)
    height, width = layout.top_cell().bbox().height(), layout.top_cell().bbox().width()
    cases = [
        ("BL5 cut in the middle row", dict(cut=("BL5", height // 2)), ["BL5 does not reach the top edge"]),
        ("IN_LOW11 cut in the top row", dict(cut=("IN_LOW11", height * 5 // 6)), ["IN_LOW11 does not reach the top edge"]),
        ("WL1 cut in the last group", dict(cut=("WL1", width * 5 // 6)), ["WL1 does not reach the right edge"]),
        ("BL0 and BL1 bridged", dict(bridge=("BL0", "BL1")), ["BL0 is joined to BL1", "BL1 is joined to BL0"]),
        ("BL1 and BL0 bridged", dict(bridge=("BL1", "BL0")), ["BL0 is joined to BL1", "BL1 is joined to BL0"]),
        ("IN_LOW7 label missing", dict(drop="IN_LOW7"), ["IN_LOW7 not labelled"]),
    ]
    for title, change, answer in cases:
        path = os.path.join(folder, "case.gds")
        variant(tile, path, **change)
        expect(title, path, answer)

    # Check broken inputs
    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("not a stream\n")
    expect("garbled layout", garbled, "error")
    expect("missing layout", os.path.join(folder, "missing.gds"), "error")

print(f"test_check_tile: {failures} failed")
sys.exit(1 if failures else 0)
