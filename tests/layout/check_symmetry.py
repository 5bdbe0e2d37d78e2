# Q and QB wiring of the drawn group

import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20),
}
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
WIRES = ["poly", "li", "met1", "met2", "met3", "met4"]
TOLERANCE = 0.01


def wire_areas(path):
    """Area of every wiring layer on each labelled Q and QB net, in um^2, keyed by cell name."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{path} holds no cell")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    labels = extractor.make_text_layer(layout.layer(67, 5), "li_labels")

    # cut the fuse necks and the channels out of the wires
    regions["met2"] = regions["met2"] - extractor.make_layer(layout.layer(69, 13), "met2_resistor")
    regions["diff"] = regions["diff"] - regions["poly"]

    # connect the stack
    for region in regions.values():
        extractor.connect(region)
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(regions[lower], regions[upper])
    for name in ("poly", "diff", "tap"):
        extractor.connect(regions[name], regions["licon"])
    extractor.connect(regions["licon"], regions["li"])
    extractor.connect(regions["li"], labels)
    extractor.extract_netlist()

    # collect the Q and QB nets
    circuit = extractor.netlist().circuit_by_name(top.name)
    areas = {}
    for net in circuit.each_net():
        for name in net.name.split(","):
            if "/" not in name:
                continue
            cell, node = name.rsplit("/", 1)
            if node not in ("Q", "QB"):
                continue
            if node in areas.get(cell, {}):
                raise ValueError(f"{name} is labelled on two nets")
            areas.setdefault(cell, {})[node] = {
                layer: extractor.shapes_of_net(net, regions[layer], True).area() * layout.dbu ** 2 for layer in WIRES
            }
    if not areas:
        raise ValueError(f"{path} has no Q or QB label")
    for cell, nodes in areas.items():
        if set(nodes) != {"Q", "QB"}:
            raise ValueError(f"{cell} lacks a Q or QB label")
    return areas


def worst_mismatch(areas):
    """The cell and layer with the largest QB minus Q wire area, signed, as (cell, layer, um^2)."""
    worst = ("", "", 0.0)
    for cell in sorted(areas):
        for layer in WIRES:
            difference = areas[cell]["QB"][layer] - areas[cell]["Q"][layer]
            if abs(difference) > abs(worst[2]):
                worst = (cell, layer, difference)
    return worst


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: check_symmetry.py GDS")
    try:
        found = wire_areas(sys.argv[1])
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"check_symmetry: {error}")
    cell, layer, difference = worst_mismatch(found)
    where = f"{cell} {layer}" if cell else "no layer differs"
    print(f"check_symmetry: {len(found)} cells, worst QB - Q = {difference:+.3f} um^2 ({where})")
    if abs(difference) > TOLERANCE:
        sys.exit(f"check_symmetry: {cell} QB and Q wiring differ on {layer}")
