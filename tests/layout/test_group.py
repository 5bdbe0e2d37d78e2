# Structure of the drawn header group

import os
import re
import sys

import klayout.db as db

LABEL_ON = {(67, 5): (67, 20), (68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}
DRAWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (70, 44), (71, 20), (69, 13), (93, 44), (94, 20), (95, 20)]
FUSE_MARKER = (69, 13)
NECK = (0.14, 1.4)

# Asymmetries the cell is drawn with: the IN_LOW and BL column taps, the BL bar and the one MDA device
CELL_EXCEPTIONS = [(-6.0, 0.0, -5.49, 50.0), (5.49, 0.0, 6.0, 50.0), (-6.0, 22.55, 6.0, 22.95),
                   (-4.6, 10.9, -3.3, 11.8), (3.3, 10.9, 4.6, 11.8)]

failures = 0


def report(ok, text):
    global failures
    failures += not ok
    print(f"{'ok' if ok else 'FAIL'}  {text}")


def flat(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def um_box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


if len(sys.argv) != 3:
    sys.exit("usage: test_group.py GDS SCHEMATIC")
gds, schematic = sys.argv[1:]
layout = db.Layout()
try:
    layout.read(gds)
    with open(schematic) as handle:
        header = re.search(r"^\.subckt\s+awakey_group\s+(.*)$", handle.read(), re.M | re.I)
except (RuntimeError, OSError) as error:
    sys.exit(f"test_group: {error}")
if header is None:
    sys.exit(f"test_group: {schematic} has no awakey_group")
ports = header.group(1).split()
top = layout.cell("awakey_group")
if top is None:
    sys.exit(f"test_group: {gds} has no awakey_group cell")

# Check that every port is labelled on metal in the top cell
labels = {}
for text_layer, metal in LABEL_ON.items():
    index = layout.find_layer(*text_layer)
    if index is None:
        continue
    metal_region = flat(layout, top, metal)
    for shape in top.shapes(index).each():
        if shape.is_text():
            point = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
            labels[shape.text.string] = not (metal_region & db.Region(point)).is_empty()
for port in ports:
    report(labels.get(port, False), f"port {port} labelled on metal in the top cell")

# Check the four fuse necks and their met2
markers = [polygon.bbox() for polygon in flat(layout, top, FUSE_MARKER).each()]
report(len(markers) == 4, f"{len(markers)} met2 resistor markers, 4 expected")
metal2 = flat(layout, top, (69, 20))
for box in markers:
    size = (round(box.width() / 1000, 3), round(box.height() / 1000, 3))
    covered = (db.Region(box) - metal2).is_empty()
    report(size == NECK and covered, f"neck at {box.center().x / 1000:.2f} um is {size[0]} x {size[1]} um on met2")

# Check the four cells, mirrored in pairs
cells = sorted((instance for instance in top.each_inst() if instance.cell.name == "awakey_cell"),
               key=lambda instance: instance.trans.disp.x)
mirrors = [instance.trans.is_mirror() for instance in cells]
report(mirrors == [False, True, False, True], f"four cells mirrored in pairs, mirror flags {mirrors}")

# Check that the core is point-symmetric
core = layout.cell("awakey_core")
turned = [spec for spec in DRAWN if not (flat(layout, core, spec) ^ flat(layout, core, spec).transformed(
    db.Trans(2, False, 0, 0))).is_empty()]
report(core is not None and not turned, f"core equal to itself turned by 180 degrees, differing layers {turned}")

# Check that the cell outside its core is mirror-symmetric
cell = layout.cell("awakey_cell")
core_area = db.Region([instance.bbox() for instance in cell.each_inst() if instance.cell.name == "awakey_core"])
allowed = core_area + db.Region([um_box(*window) for window in CELL_EXCEPTIONS])
mirrored = [spec for spec in DRAWN if not ((flat(layout, cell, spec) ^ flat(layout, cell, spec).transformed(
    db.Trans(db.Trans.M90))) - allowed).is_empty()]
report(not mirrored, f"cell mirror-symmetric outside its core and column taps, differing layers {mirrored}")

print(f"test_group: {failures} failed")
sys.exit(1 if failures else 0)
