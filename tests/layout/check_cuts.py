# Cuts on the program path of the drawn group

import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20),
}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
NECK_MARKER = (69, 13)

# DCCURRENTDENSITY AVERAGE of sky130_fd_sc_hd__nom.tlef in mA a cut. The kit gives no figure for licon, so licon is
# held to the mcon figure.
CAPACITY = {"licon": 0.36, "mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}

# Program current at ff, 1.98 V, -20 C, in mA. A fuse alone in its group: 40 mA, over the 35.5 mA that the program
# bench measured on the drawing before MPROG was redrawn, because lower wiring resistance raises it. The group:
# 100 mA, over the 93.3 mA measured with four fuses.
LONE_FUSE_PEAK = 40.0
GROUP_PEAK = 100.0

# Paths of cell 0 and of the header, each with the cut layers in series on it and the peak it carries
PATHS = [
    ("FT pad", ["via2"], LONE_FUSE_PEAK),
    ("FB pad", ["via2"], LONE_FUSE_PEAK),
    ("MPROG drains", ["licon", "mcon", "via1", "via2"], LONE_FUSE_PEAK),
    ("MPROG sources", ["licon", "mcon", "via1", "via2"], LONE_FUSE_PEAK),
    ("VSSP straps", ["via3"], LONE_FUSE_PEAK),
    ("header drains", ["licon", "mcon", "via1", "via2", "via3"], GROUP_PEAK),
    ("header sources", ["licon", "mcon", "via1", "via2", "via3"], GROUP_PEAK),
]

# Listed misses, as (path, layer): none since MPROG was redrawn with two columns of cuts on every stripe
MISSES = set()
HEADER_MIN_AREA = 10.0
CELL_PITCH = 12.0


def extract(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{path} holds no cell")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    marker = extractor.make_layer(layout.layer(*NECK_MARKER), "neck")
    regions["met2"] = regions["met2"] - marker
    regions["diff"] = regions["diff"] - regions["poly"]
    for region in regions.values():
        extractor.connect(region)
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(regions[lower], regions[upper])
    for name in ("poly", "diff", "tap"):
        extractor.connect(regions[name], regions["licon"])
    extractor.connect(regions["licon"], regions["li"])
    for name, spec in TEXTS.items():
        extractor.connect(regions[name], extractor.make_text_layer(layout.layer(*spec), f"{name}_text"))
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    nets = {}
    for net in circuit.each_net():
        for name in net.name.split(","):
            nets.setdefault(name, net)
    drawn_diff = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).merged()
    drawn = {name: db.Region(top.begin_shapes_rec(layout.layer(*spec))) for name, spec in
             (("met2", LAYERS["met2"]), ("via2", LAYERS["via2"]), ("neck", NECK_MARKER))}
    return layout, extractor, regions, nets, drawn_diff, drawn["met2"].merged(), drawn["via2"], drawn["neck"].merged()


def count_cuts(path):
    """Cuts on every path of PATHS in the drawn group, as {path: {layer: count}}."""
    # hold the layout while the regions drawn from it are in use
    layout, extractor, regions, nets, drawn_diff, drawn_met2, drawn_via2, necks = extract(path)
    for name in ("HT", "FB0", "VSSP", "VDD"):
        if name not in nets:
            raise ValueError(f"{path} has no net labelled {name}")

    def on(net, layer):
        return extractor.shapes_of_net(nets[net], regions[layer], True)

    # find cell 0's neck and the pads on either end, its MPROG, and the header's fingers
    fb_pad = on("FB0", "met2").interacting(necks)
    neck = necks.interacting(fb_pad)
    pads = sorted((drawn_met2 - necks).interacting(neck).each(), key=lambda polygon: polygon.bbox().center().y)
    if len(pads) != 2:
        raise ValueError(f"{path}: the neck of cell 0 does not join two pads")
    fb_pad, ft_pad = (db.Region(polygon) for polygon in pads)
    program = drawn_diff.interacting(on("VSSP", "licon")).interacting(on("FB0", "licon"))
    header = drawn_diff.interacting(on("HT", "licon")).interacting(on("VDD", "licon")).with_area(
        int(HEADER_MIN_AREA * 1e6), None, False)
    if fb_pad.is_empty() or ft_pad.is_empty() or program.is_empty() or header.is_empty():
        raise ValueError(f"{path}: pads, MPROG or header not found")
    reach = program.bbox()
    straps = db.Region(reach.enlarged((int(CELL_PITCH * 1000) - reach.width()) // 2, 0))

    windows = {
        "FT pad": ("HT", ft_pad), "FB pad": ("FB0", fb_pad), "MPROG drains": ("FB0", program),
        "MPROG sources": ("VSSP", program), "VSSP straps": ("VSSP", straps), "header drains": ("HT", header),
        "header sources": ("VDD", header),
    }
    counts = {}
    for name, layers, _ in PATHS:
        net, window = windows[name]
        if name in ("FT pad", "FB pad"):
            counts[name] = {"via2": drawn_via2.interacting(window).count()}
            continue
        counts[name] = {layer: on(net, layer).interacting(window).count() for layer in layers}
    return counts


def verdicts(counts):
    """(path, layer, count, capacity in mA, peak in mA, verdict) for every cut layer of every path."""
    rows = []
    for name, layers, peak in PATHS:
        for layer in layers:
            capacity = counts[name][layer] * CAPACITY[layer]
            short = capacity < peak
            listed = (name, layer) in MISSES
            verdict = ("MISS" if listed else "FAIL") if short else ("STALE" if listed else "ok")
            rows.append((name, layer, counts[name][layer], capacity, peak, verdict))
    return rows


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: check_cuts.py GDS")
    try:
        rows = verdicts(count_cuts(sys.argv[1]))
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"check_cuts: {error}")
    for name, layer, count, capacity, peak, verdict in rows:
        print(f"{verdict:5} {name:15} {layer:6} {count:5d} cuts  {capacity:6.1f} mA for {peak:.0f} mA")
    bad = [row for row in rows if row[5] in ("FAIL", "STALE")]
    misses = sum(row[5] == "MISS" for row in rows)
    print(f"check_cuts: {len(rows)} layers, {misses} listed misses, {len(bad)} failed")
    sys.exit(1 if bad else 0)
