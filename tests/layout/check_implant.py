# Implant enclosure of diffusion and tap (nsd.5a, psd.5a)
#
# The kit's KLayout deck that signoff runs has no enclosure rule for nsdm or psdm, and Magic's rules do not see the
# implants of a GDS, so this check stands in: every diffusion or tap under an implant lies 0.125 um inside it, except
# along a butting edge, where it meets active under the other implant.

import sys

import klayout.db as db

ACTIVE = [(65, 20), (65, 44)]
IMPLANTS = {"nsd.5a": ((93, 44), (94, 20)), "psd.5a": ((94, 20), (93, 44))}
ENCLOSURE = 0.125
# Edge pairs are sought up to this distance in um; an enclosure at or beyond it prints as this figure
REACH = 0.5


def enclosures(path):
    """Every enclosure under REACH, as (um, rule, x, y) at the middle of its inner edge, and any active outside both
    implants, as (area in um^2, x, y). Returns (found, outside)."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{path} holds no cell")

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    active = region(ACTIVE[0]) + region(ACTIVE[1])
    active.merge()
    if active.is_empty():
        raise ValueError(f"{path} has no diffusion or tap")
    dbu = layout.dbu
    found = []
    implants = {rule: (region(own), region(other)) for rule, (own, other) in IMPLANTS.items()}
    for rule, (own, other) in implants.items():
        under = active & own
        butting = (active & other).edges()
        inner = under.edges() - butting
        pairs = own.edges().enclosing_check(inner, int(round(REACH / dbu)))
        for pair in pairs.each():
            middle = pair.second.bbox().center()
            found.append((round(pair.distance() * dbu, 4), rule, round(middle.x * dbu, 3), round(middle.y * dbu, 3)))
    covered = implants["nsd.5a"][0] + implants["psd.5a"][0]
    outside = [(round(polygon.area() * dbu ** 2, 4), round(polygon.bbox().center().x * dbu, 3),
                round(polygon.bbox().center().y * dbu, 3)) for polygon in (active - covered).each()]
    return sorted(found), outside


def worst(found):
    """The least enclosure (um, rule, x, y), or (REACH, None, None, None) when none is under REACH."""
    return min(found, default=(REACH, None, None, None))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: check_implant.py GDS")
    try:
        found, outside = enclosures(sys.argv[1])
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"check_implant: {error}")
    short = [item for item in found if item[0] < ENCLOSURE - 1e-9]
    for distance, rule, x, y in short:
        print(f"FAIL {rule} enclosure {distance:.3f} um under {ENCLOSURE} um at ({x:.3f}, {y:.3f})")
    for area, x, y in outside:
        print(f"FAIL {area:.4f} um^2 of diffusion or tap under no implant at ({x:.3f}, {y:.3f})")
    distance, rule, x, y = worst(found)
    least = f"least {distance:.3f} um ({rule} at ({x:.3f}, {y:.3f}))" if rule else f"none under {REACH} um"
    print(f"check_implant: {len(short)} enclosures under {ENCLOSURE} um, {len(outside)} active outside implants, "
          f"{least}")
    sys.exit(1 if short or outside else 0)
