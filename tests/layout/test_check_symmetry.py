# Known answers for the Q and QB wiring check

import os
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import broken_inputs  # noqa: E402
import check_symmetry  # noqa: E402

failures = 0


def write_case(path, wires):
    """One li wire 0.2 um wide per (label, length) at its own height, each carrying its label."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    li = layout.layer(67, 20)
    text = layout.layer(67, 5)
    for row, (name, layer, length) in enumerate(wires):
        y = row * 2000
        shape_layer = layout.layer(*check_symmetry.LAYERS[layer])
        top.shapes(li).insert(db.Box(0, y, 200, y + 200))
        top.shapes(shape_layer).insert(db.Box(0, y, int(length * 1000), y + 200))
        if layer != "li":
            top.shapes(layout.layer(67, 44)).insert(db.Box(15, y + 15, 185, y + 185))
            top.shapes(layout.layer(68, 20)).insert(db.Box(0, y, 200, y + 200))
        top.shapes(text).insert(db.Text(name, 100, y + 100))
    layout.write(path)


def expect(title, wires, answer):
    global failures
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "case.gds")
        write_case(path, wires)
        try:
            got = check_symmetry.worst_mismatch(check_symmetry.wire_areas(path))
            got = (got[0], got[1], round(got[2], 3))
        except ValueError:
            got = "error"
    verdict = "ok" if got == answer else "FAIL"
    failures += verdict == "FAIL"
    print(f"{verdict}  {title}: got {got}, expected {answer}")


# Check known answers in both orders
expect("equal wires", [("X0/Q", "li", 5), ("X0/QB", "li", 5)], ("", "", 0.0))
expect("Q twice QB", [("X0/Q", "li", 10), ("X0/QB", "li", 5)], ("X0", "li", -1.0))
expect("QB twice Q", [("X0/Q", "li", 5), ("X0/QB", "li", 10)], ("X0", "li", 1.0))
expect("worse in second cell", [("X0/Q", "met1", 3), ("X0/QB", "met1", 4), ("X1/Q", "met1", 3), ("X1/QB", "met1", 6)],
       ("X1", "met1", 0.6))
expect("worse in first cell", [("X0/Q", "met1", 3), ("X0/QB", "met1", 6), ("X1/Q", "met1", 3), ("X1/QB", "met1", 4)],
       ("X0", "met1", 0.6))

# Check broken inputs
expect("QB label missing", [("X0/Q", "li", 5), ("X1/Q", "li", 5)], "error")
expect("no labels", [("A", "li", 5)], "error")
for refused, text in broken_inputs.refusals(check_symmetry.wire_areas):
    failures += not refused
    print(f"{'ok' if refused else 'FAIL'}  {text}")

print(f"test_check_symmetry: {failures} failed")
sys.exit(1 if failures else 0)
