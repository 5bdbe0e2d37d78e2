# Known answers for the implant enclosure check

import os
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import broken_inputs  # noqa: E402
import check_implant  # noqa: E402

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
failures = 0


def verdict(ok, text):
    global failures
    failures += not ok
    print(f"{'ok' if ok else 'FAIL'}  {text}")


def write_case(path, boxes):
    """(layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def run(boxes):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "case.gds")
        write_case(path, boxes)
        return check_implant.enclosures(path)


def expect(title, boxes, answer, outside=0):
    """answer: the worst (um, rule, x, y), with x and y None where they are not checked, or "error"."""
    try:
        found, uncovered = run(boxes)
        distance, rule, x, y = check_implant.worst(found)
        placed = answer != "error" and answer[2] is not None
        got = (distance, rule) + ((x, y) if placed else (None, None)), len(uncovered)
    except ValueError:
        got = "error", None
    verdict(got == (answer, outside), f"{title}: got {got}, expected {(answer, outside)}")


def tap(x, y, x_margin, y_margin, layer="tap", implant="nsdm"):
    """A 0.41 x 0.4 um active centred on (x, y) with its implant x_margin and y_margin beyond it."""
    return [(layer, x - 0.205, y - 0.2, x + 0.205, y + 0.2),
            (implant, x - 0.205 - x_margin, y - 0.2 - y_margin, x + 0.205 + x_margin, y + 0.2 + y_margin)]


# Check known enclosures, in both directions and for both implants
expect("the old group's well tie, 0.1 um above and below", tap(0, 0, 0.125, 0.1), (0.1, "nsd.5a", 0.0, -0.2))
expect("0.125 um all round", tap(0, 0, 0.125, 0.125), (0.125, "nsd.5a", None, None))
expect("0.06 um at the sides", tap(0, 0, 0.06, 0.125), (0.06, "nsd.5a", -0.205, 0.0))
expect("p diffusion 0.12 um in psdm", tap(0, 0, 0.2, 0.12, "diff", "psdm"), (0.12, "psd.5a", 0.0, -0.2))
expect("wide margins", tap(0, 0, 0.6, 0.6), (0.5, None, None, None))
expect("one side only, 0.11 um on the right",
       [("diff", 0, 0, 1, 0.42), ("nsdm", -0.2, -0.2, 1.11, 0.62)], (0.11, "nsd.5a", 1.0, 0.21))

# Check the butting edge: an n diffusion whose nsdm ends on its right edge, where a p tap under psdm meets it
butted = [("diff", 0, 0, 1, 0.42), ("nsdm", -0.2, -0.2, 1, 0.62), ("tap", 1, 0, 1.4, 0.42), ("psdm", 1, -0.2, 1.6, 0.62)]
expect("butting edge exempt", butted, (0.2, "nsd.5a", None, None))
expect("the same edge with no tap beside it", butted[:2], (0.0, "nsd.5a", 1.0, 0.21))

# Check an implant that stops inside its active: the edge outside is no pass
expect("nsdm 0.05 um short of the diffusion",
       [("diff", 0, 0, 1, 0.42), ("nsdm", -0.2, -0.2, 0.95, 0.62)], (0.0, "nsd.5a", 0.95, 0.21), outside=1)

# Check the worst of two taps in both orders
expect("second tap worse", tap(0, 0, 0.125, 0.11) + tap(5, 0, 0.125, 0.1), (0.1, "nsd.5a", 5.0, -0.2))
expect("first tap worse", tap(0, 0, 0.125, 0.1) + tap(5, 0, 0.125, 0.11), (0.1, "nsd.5a", 0.0, -0.2))

# Check broken inputs
expect("no diffusion", [("nsdm", 0, 0, 1, 1)], "error", outside=None)
for refused, text in broken_inputs.refusals(check_implant.enclosures):
    verdict(refused, text)

print(f"test_check_implant: {failures} failed")
sys.exit(1 if failures else 0)
