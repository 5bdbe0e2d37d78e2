# Known answers for the program path cut count

import os
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check_cuts  # noqa: E402

# Cuts of the drawing counted by hand from its routines: FT pad 9 x 10 via2, FB pad 10 x 25, MPROG 2 drain and 2
# source stripes a half with 2 columns of 29 licons, and 2 via2 a stripe in each of 11 strap rows of its net, 6 x 9
# via3 on the VSSP straps of each half, and 4 header segments of 10 drain and 11 source stripes with 4 via2 under
# each of two drain straps and 3 under each of three source straps
KNOWN = {
    ("FT pad", "via2"): 90, ("FB pad", "via2"): 250, ("MPROG drains", "licon"): 232, ("MPROG drains", "via2"): 88,
    ("MPROG sources", "licon"): 232, ("MPROG sources", "via2"): 88, ("VSSP straps", "via3"): 108,
    ("header drains", "via2"): 320, ("header sources", "via2"): 396,
}
failures = 0


def report(ok, text):
    global failures
    failures += not ok
    print(f"{'ok' if ok else 'FAIL'}  {text}")


def without_ft_vias(source, target):
    """A flat copy of the group with the via2 of cell 0's FT pad taken out."""
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.flatten(True)
    marker = db.Region(top.shapes(layout.layer(69, 13))).merged()
    first = min(marker.each(), key=lambda polygon: polygon.bbox().left).bbox()
    pad = db.Box(first.left - 2000, first.top, first.right + 2000, first.top + 5000)
    via2 = layout.layer(69, 44)
    kept = db.Region(top.shapes(via2)) - db.Region(pad)
    top.shapes(via2).clear()
    top.shapes(via2).insert(kept)
    layout.write(target)


def without_label(source, target, name):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    for spec in ((68, 5), (69, 5), (70, 5), (71, 5)):
        shapes = top.shapes(layout.layer(*spec))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == name:
                shapes.erase(shape)
    layout.write(target)


if len(sys.argv) != 2:
    sys.exit("usage: test_check_cuts.py GROUP_GDS")
group = sys.argv[1]

# Check hand counts of the drawn group
counts = check_cuts.count_cuts(group)
for (path, layer), count in KNOWN.items():
    report(counts[path][layer] == count, f"{path} {layer}: {counts[path][layer]} cuts, {count} by hand")

# Check the verdicts on counts set by hand, a listed miss and an unlisted one in both orders
listed = check_cuts.MISSES
check_cuts.MISSES = {("MPROG drains", "via2")}
hand = {name: {layer: 1000 for layer in layers} for name, layers, _ in check_cuts.PATHS}
hand["FT pad"]["via2"] = 83
rows = {(row[0], row[1]): row[5] for row in check_cuts.verdicts(hand)}
report(rows["FT pad", "via2"] == "FAIL", f"83 via2 at FT (39.8 mA for 40 mA) is {rows['FT pad', 'via2']}")
report(rows["MPROG drains", "via2"] == "STALE", f"a listed miss that meets is {rows['MPROG drains', 'via2']}")
hand["FT pad"]["via2"], hand["MPROG drains"]["via2"] = 84, 83
rows = {(row[0], row[1]): row[5] for row in check_cuts.verdicts(hand)}
report(rows["FT pad", "via2"] == "ok" and rows["MPROG drains", "via2"] == "MISS",
       f"84 via2 at FT and 83 on the MPROG drains are {rows['FT pad', 'via2']} and {rows['MPROG drains', 'via2']}")
check_cuts.MISSES = listed

with tempfile.TemporaryDirectory() as folder:
    # Check that the group without its FT via2 fails
    path = os.path.join(folder, "no_ft_vias.gds")
    without_ft_vias(group, path)
    counts = check_cuts.count_cuts(path)
    rows = {(row[0], row[1]): row[5] for row in check_cuts.verdicts(counts)}
    report(counts["FT pad"]["via2"] == 0 and rows["FT pad", "via2"] == "FAIL",
           f"FT pad without via2: {counts['FT pad']['via2']} cuts, {rows['FT pad', 'via2']}")

    # Check broken inputs
    path = os.path.join(folder, "no_fb0.gds")
    without_label(group, path, "FB0")
    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("not a stream\n")
    for title, broken in (("FB0 label missing", path), ("garbled layout", garbled),
                          ("missing layout", os.path.join(folder, "missing.gds"))):
        try:
            check_cuts.count_cuts(broken)
            report(False, f"{title} was counted")
        except (RuntimeError, ValueError, OSError):
            report(True, f"{title} refused")

print(f"test_check_cuts: {failures} failed")
sys.exit(1 if failures else 0)
