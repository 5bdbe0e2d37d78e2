# Known answers for the neck clearance check

import os
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import broken_inputs  # noqa: E402
import check_neck  # noqa: E402

LAYERS = {"met2": (69, 20), "marker": (69, 13), "met3": (70, 20), "met4": (71, 20)}
failures = 0


def write_case(path, necks, metals):
    """Necks 0.14 x 1.4 um at each (x, y) foot, and (layer, x1, y1, x2, y2) boxes of metal above."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for x, y in necks:
        neck = db.DBox(x - 0.07, y, x + 0.07, y + 1.4)
        for layer in ("met2", "marker"):
            top.shapes(layout.layer(*LAYERS[layer])).insert(neck)
    for layer, x1, y1, x2, y2 in metals:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def expect(title, necks, metals, answer):
    global failures
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "case.gds")
        write_case(path, necks, metals)
        try:
            neck, layer, distance = check_neck.worst(check_neck.clearances(path))
            got = (neck, layer, round(distance, 3))
        except ValueError:
            got = "error"
    verdict = "ok" if got == answer else "FAIL"
    failures += verdict == "FAIL"
    print(f"{verdict}  {title}: got {got}, expected {answer}")


# Check known distances
expect("met3 0.5 um above", [(0, 0)], [("met3", -3, 1.9, 3, 6), ("met4", -3, 2.9, 3, 6)], (0, "met3", 0.5))
expect("met4 nearer than met3", [(0, 0)], [("met3", -3, 2.0, 3, 6), ("met4", -3, 1.71, 3, 6)], (0, "met4", 0.31))
expect("met3 0.25 um beside", [(0, 0)], [("met3", 0.32, 0, 3, 1.4)], (0, "met3", 0.25))
expect("corner 0.3 by 0.4 um away", [(0, 0)], [("met3", 0.37, 1.8, 3, 6), ("met4", -3, 5, 3, 6)], (0, "met3", 0.5))

# Check the old group's geometry: HT strap over the top 0.4 um of the neck, VSSP band and FB strap at its foot
expect("old group geometry", [(0, 17.6)],
       [("met3", -6, 18.6, 6, 24.6), ("met4", -6, 18.6, 6, 24.6), ("met4", -6, 0.5, 6, 17.6),
        ("met3", -1.4, 13.733, 1.4, 17.4)], (0, "met3", -0.056))

# Check the worst neck in both orders
expect("second neck worse", [(0, 0), (10, 0)], [("met3", -3, 1.8, 3, 6), ("met3", 7, 1.75, 13, 6)], (1, "met3", 0.35))
expect("first neck worse", [(0, 0), (10, 0)], [("met3", -3, 1.75, 3, 6), ("met3", 7, 1.8, 13, 6)], (0, "met3", 0.35))

# Check broken inputs
expect("no neck", [], [("met3", -3, 2, 3, 6)], "error")
for refused, text in broken_inputs.refusals(check_neck.clearances):
    failures += not refused
    print(f"{'ok' if refused else 'FAIL'}  {text}")

print(f"test_check_neck: {failures} failed")
sys.exit(1 if failures else 0)
