# Awakey header group layout

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "met2res": (69, 13),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cut sizes, pitches and the enclosure that the metal below and above must give
CUTS = {
    "licon": (0.17, 0.34), "mcon": (0.17, 0.36), "via1": (0.15, 0.32), "via2": (0.2, 0.4), "via3": (0.2, 0.4),
}

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    return int(round(value * 200)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


def cuts(cell, layer, x1, y1, x2, y2):
    """Fill a box with cuts at their pitch, centred, at least one each way; returns the cut rows' y span."""
    size, pitch = CUTS[layer]
    count_x = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    start_x = nm((x1 + x2) / 2 - (count_x - 1) * pitch / 2) / 1000
    start_y = nm((y1 + y2) / 2 - (count_y - 1) * pitch / 2) / 1000
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * pitch, start_y + j * pitch
            box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return start_y - size / 2, start_y + (count_y - 1) * pitch + size / 2


def stack(cell, x1, y1, x2, y2, low, high):
    """Cuts and landing metal from layer low up to layer high over one box."""
    order = ["li", "met1", "met2", "met3", "met4"]
    cut_of = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}
    margin = {"mcon": 0.06, "via1": 0.085, "via2": 0.085, "via3": 0.09}
    for layer in order[order.index(low) + 1:order.index(high) + 1]:
        cut = cut_of[layer]
        cuts(cell, cut, x1 + margin[cut], y1 + margin[cut], x2 - margin[cut], y2 - margin[cut])
        box(cell, layer, x1, y1, x2, y2)
    box(cell, low, x1, y1, x2, y2)


def contact_stripe(cell, x, y1, y2, width=0.29):
    """licons up a source or drain stripe of centre x, with li over them."""
    low, high = cuts(cell, "licon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06)
    box(cell, "li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
    return low - 0.08, high + 0.08


def poly_contact(cell, x, y, wide_x=True):
    """A licon on poly with its pad, npc and li."""
    box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if wide_x:
        box(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        box(cell, "li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    else:
        box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        box(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    box(cell, "npc", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via1(cell, x, y, upright=False):
    """A via1 with the enclosure that both metals need, the wider one across x unless upright."""
    wide, narrow = (0.13, 0.16) if upright else (0.16, 0.13)
    box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - wide, y - narrow, x + wide, y + narrow)
    box(cell, "met2", x - wide, y - narrow, x + wide, y + narrow)


def row(cell, kind, x0, y, width, parts):
    """One diffusion strip from x0, centred on y, of parts ("sd", length, contacted) and ("gate", length).

    Gates get their poly over the strip and 0.13 beyond it; returns the centre of every part.
    """
    x, centres = x0, []
    for part in parts:
        length = part[1]
        if part[0] == "gate":
            box(cell, "poly", x, y - width / 2 - 0.13, x + length, y + width / 2 + 0.13)
        elif part[2]:
            contact_stripe(cell, x + length / 2, y - width / 2, y + width / 2)
        centres.append(x + length / 2)
        x += length
    box(cell, "diff", x0, y - width / 2, x, y + width / 2)
    box(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y - width / 2 - 0.125, x + 0.125, y + width / 2 + 0.125)
    return centres


# Pair and tri-states
#
# The core is drawn as its upper half and that half turned by 180 degrees, so every shape of Q has a twin of QB
# at the same distance from every other net. Q and QB then cross without a via: each gate column carries one net
# through all four rows (n, p, p, n), and each drain reaches its column in the gap on its own side.

COLUMN = 1.0
P_ROW = 0.65
N_ROW = 2.1
WIDTH = 0.42


def core_half():
    cell = layout.create_cell("awakey_core_half")

    # draw the rows
    row(cell, "p", -1.365, P_ROW, WIDTH, [("sd", 0.29, True), ("gate", 0.15), ("sd", 0.29, True)])
    box(cell, "psdm", -1.49, P_ROW - WIDTH / 2 - 0.125, 1.665, P_ROW + WIDTH / 2 + 0.125)
    row(cell, "p", -0.34, P_ROW, WIDTH, [("sd", 0.29, True), ("gate", 0.5), ("sd", 0.3, False), ("gate", 0.5), ("sd", 0.29, True)])
    row(cell, "n", -2.34, N_ROW, WIDTH, [("sd", 0.29, True), ("gate", 0.5), ("sd", 0.3, False), ("gate", 0.5), ("sd", 0.29, True)])
    row(cell, "n", 0.195, N_ROW, WIDTH, [("sd", 0.29, True), ("gate", 0.15), ("sd", 0.29, True), ("gate", 0.15), ("sd", 0.29, True)])

    # join the gate columns
    top = N_ROW + WIDTH / 2 + 0.13
    box(cell, "poly", -COLUMN - 0.075, 0, -COLUMN + 0.075, top)
    box(cell, "poly", -COLUMN - 0.25, 1.025, -COLUMN + 0.25, top)
    box(cell, "poly", COLUMN - 0.075, 0, COLUMN + 0.075, top)

    # connect the QB column to its drains
    poly_contact(cell, -COLUMN, 1.19)
    box(cell, "li", -COLUMN - 0.165, 1.105, 0.865, 1.275)
    box(cell, "li", 0.695, 0, 0.865, N_ROW + 0.165)
    box(cell, "li", -0.865, 0, -0.695, P_ROW + 0.165)

    # join both IN_LOW gates and bring them out
    box(cell, "poly", -0.05, 0.99, 0.2, 1.61)
    poly_contact(cell, 0.075, 1.61)
    box(cell, "poly", -2.05, 1.475, -1.55, N_ROW - 0.2)
    poly_contact(cell, -1.8, 1.61)
    box(cell, "li", -4.2, 1.525, 0.24, 1.695)

    # substrate tie and VSS rail
    box(cell, "tap", -2.95, N_ROW - 0.21, -2.66, N_ROW + 0.21)
    box(cell, "psdm", -3.075, N_ROW - 0.335, -2.465, N_ROW + 0.335)
    contact_stripe(cell, -2.805, N_ROW - 0.21, N_ROW + 0.21)
    for x in (-2.805, -2.195, 0.34, 1.22):
        box(cell, "mcon", x - 0.085, N_ROW - 0.085, x + 0.085, N_ROW + 0.085)
    box(cell, "met1", -2.95, N_ROW - 0.145, 1.365, N_ROW + 0.145)
    box(cell, "li", -4.985, N_ROW - 0.085, -2.72, N_ROW + 0.085)
    box(cell, "mcon", -4.985, N_ROW - 0.085, -4.815, N_ROW + 0.085)
    box(cell, "met1", -5.045, N_ROW - 0.145, -4.755, N_ROW + 0.145)
    via1(cell, -4.9, N_ROW, upright=True)

    # VC of the p row
    for x in (-1.22, -0.195):
        box(cell, "mcon", x - 0.085, P_ROW - 0.085, x + 0.085, P_ROW + 0.085)
    box(cell, "met1", -1.365, P_ROW - 0.145, -0.05, P_ROW + 0.145)

    # DA up to the ring
    box(cell, "li", -0.69, N_ROW, -0.52, 2.985)
    box(cell, "li", 1.31, 0.565, 2.035, 0.735)
    box(cell, "li", 1.865, 0.565, 2.035, 2.985)
    for x in (-0.605, 1.95):
        box(cell, "mcon", x - 0.085, 2.815, x + 0.085, 2.985)

    # PWSB of the discharge device
    box(cell, "poly", 0.485, top - 0.05, 0.635, 2.6)
    poly_contact(cell, 0.56, 2.6, wide_x=False)
    box(cell, "li", 0.475, 2.435, 0.645, 3.93)
    box(cell, "poly", 0.58, 3.6, 0.695, 3.93)

    # well tie of the p rows
    box(cell, "tap", -2.255, -0.2, -1.845, 0.2)
    box(cell, "nsdm", -2.38, -0.325, -1.72, 0.325)  # 0.125 round the tap (nsd.5a)
    contact_stripe(cell, -2.05, -0.2, 0.2)
    box(cell, "mcon", -2.135, -0.085, -1.965, 0.085)
    box(cell, "met1", -2.195, -0.145, -1.905, 0.145)
    via1(cell, -2.05, 0)
    box(cell, "met2", -4.5, -0.13, -1.89, 0.13)

    # power gate MPG, one of its two fingers
    box(cell, "diff", -0.25, 3.4, 0.25, 4.13)
    box(cell, "psdm", -0.375, 3.275, 0.375, 4.255)
    box(cell, "poly", -0.695, 3.69, 0.695, 3.84)
    for x in (-0.58, 0.58):
        poly_contact(cell, x, 3.765, wide_x=False)
    box(cell, "li", -5.435, 3.68, -0.495, 3.85)
    box(cell, "mcon", -5.435, 3.68, -5.265, 3.85)
    box(cell, "met1", -5.495, 3.62, -5.205, 3.91)
    via1(cell, -5.35, 3.765, upright=True)
    box(cell, "licon", -0.085, 3.46, 0.085, 3.63)
    box(cell, "li", -0.165, 3.46, 0.165, 3.63)
    box(cell, "mcon", -0.085, 3.46, 0.085, 3.63)
    box(cell, "met1", -0.145, 3.4, 0.145, 3.69)
    via1(cell, 0, 3.545, upright=True)
    box(cell, "met2", -0.13, 0, 0.13, 3.705)
    box(cell, "tap", -0.25, 4.4, 0.25, 4.7)
    box(cell, "nsdm", -0.375, 4.255, 0.375, 4.825)
    for y in (3.985, 4.55):
        box(cell, "licon", -0.085, y - 0.085, 0.085, y + 0.085)
    box(cell, "li", -0.165, 3.82, 0.165, 4.715)
    box(cell, "mcon", -0.085, 4.215, 0.085, 4.385)
    box(cell, "met1", -0.165, 4.17, 0.165, 4.43)
    via1(cell, 0, 4.3)
    box(cell, "met2", -4.5, 4.17, 4.5, 4.43)
    box(cell, "nwell", -0.9, 3.22, 0.9, 4.88)
    return cell


def core():
    cell = layout.create_cell("awakey_core")
    half = core_half()
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(2, False, 0, 0)))

    # p row well
    box(cell, "nwell", -2.44, -1.04, 2.44, 1.04)

    # join the inner VC stripes
    box(cell, "li", -0.28, -0.085, -0.11, P_ROW + 0.165)
    box(cell, "li", 0.11, -P_ROW - 0.165, 0.28, 0.085)
    box(cell, "li", -0.28, -0.085, 0.28, 0.085)
    box(cell, "mcon", -0.085, -0.085, 0.085, 0.085)
    box(cell, "met1", -0.145, -0.145, 0.145, 0.145)
    via1(cell, 0, 0, upright=True)

    # DA ring
    for x1, y1, x2, y2 in ((-3.4, 2.755, 3.4, 3.045), (-3.4, -3.045, 3.4, -2.755), (-3.4, -3.045, -3.11, 3.045), (3.11, -3.045, 3.4, 3.045)):
        box(cell, "met1", x1, y1, x2, y2)
    return cell


def fingers(cell, kind, x0, y0, width, length, count, via=True, stripe=0.29):
    """count gates of the given width up y from (x0, y0), every stripe contacted to met1 and, with via, to met2.

    A stripe of 0.62 um or more takes two columns of every cut. Returns the stripe centres, sources first.
    """
    half = stripe / 2
    pitch = length + stripe
    centres = [x0 + half + i * pitch for i in range(count + 1)]
    right = centres[-1] + half
    box(cell, "diff", x0, y0, right, y0 + width)
    box(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    for x in centres[:-1]:
        box(cell, "poly", x + half, y0 - 0.13, x + half + length, y0 + width + 0.13)
    double = stripe >= 0.62
    for x in centres:
        if double:
            low, high = cuts(cell, "licon", x - 0.255, y0 + 0.06, x + 0.255, y0 + width - 0.06)
            low, high = low - 0.08, high + 0.08
            box(cell, "li", x - 0.265, low, x + 0.265, high)
            cuts(cell, "mcon", x - 0.265, low, x + 0.265, high)
            box(cell, "met1", x - 0.295, y0, x + 0.295, y0 + width)
        else:
            low, high = contact_stripe(cell, x, y0, y0 + width)
            cuts(cell, "mcon", x - 0.085, low, x + 0.085, high)
            box(cell, "met1", x - 0.145, y0, x + 0.145, y0 + width)
        if via:
            reach = 0.235 if double else 0.075
            cuts(cell, "via1", x - reach, y0 + 0.1, x + reach, y0 + width - 0.1)
            reach = 0.29 if double else 0.145
            box(cell, "met2", x - reach, y0, x + reach, y0 + width)
    return centres


def gate_bar(cell, centres, y, half=0.145):
    """A poly bar across the gate ends at height y, contacted up to met1."""
    x1, x2 = centres[0] + half, centres[-1] - half
    box(cell, "poly", x1, y - 0.165, x2, y + 0.165)
    cuts(cell, "licon", x1 + 0.08, y - 0.085, x2 - 0.08, y + 0.085)
    box(cell, "npc", x1 - 0.1, y - 0.2, x2 + 0.1, y + 0.2)
    box(cell, "li", x1, y - 0.085, x2, y + 0.085)
    cuts(cell, "mcon", x1 + 0.08, y - 0.085, x2 - 0.08, y + 0.085)
    box(cell, "met1", x1, y - 0.145, x2, y + 0.145)


def extend_gates(cell, centres, length, y1, y2, half=0.145):
    for x in centres[:-1]:
        box(cell, "poly", x + half, y1, x + half + length, y2)


def strap_vias(cell, cut, x, y1, y2, margin=0.085):
    cuts(cell, cut, x - 0.1, y1 + margin, x + 0.1, y2 - margin)

# Hybrid cell
#
# The cell is mirror-symmetric about x = 0 but for its own column wires: IN_LOW on the left edge and BL on the
# right, both met2 from the bottom of the group to its top. Program current enters at FT under the HT strap,
# passes the neck to FB, and leaves through both halves of MPROG into the VSSP band on met4.

CORE_Y = 6.8
# MPROG starts at -5.54, not -5.55, so its outer stripe keeps 0.14 um from the column wire where it widens for
# via2. MREAD moves right with it to keep the 0.27 um diffusion gap.
PROGRAM_X, PROGRAM_Y, PROGRAM_W, PROGRAM_NF = -5.54, 12.4, 10.0, 3
PROGRAM_TOP = PROGRAM_Y + PROGRAM_W
STRIPE = 0.62
READ_X, READ_Y, READ_W = -2.34, PROGRAM_TOP - 4.4, 4.0
BL_Y, WL_Y = PROGRAM_TOP + 0.35, PROGRAM_TOP + 0.85
COLUMN_X = 5.78
MDA_Y = 11.36
NECK_L, NECK_W = 1.4, 0.14

# Straps across MPROG from its top down, as (net, rows of via2). Each row holds two via2 on every stripe of its net,
# so 11 rows of each net give 44 via2 a half, and no stripe carries current more than 1.9 um to its nearest strap.
PROGRAM_STRAPS = [("FB", 4), ("VSSP", 6), ("FB", 4), ("VSSP", 5), ("FB", 3)]
STRAP_GAP = 0.3


def strap_spans():
    """(net, y1, y2) of every MPROG strap, each just tall enough for its rows of via2."""
    spans, top = [], PROGRAM_TOP
    for net, rows in PROGRAM_STRAPS:
        bottom = round(top - 0.37 - 0.4 * (rows - 1), 3)
        spans.append((net, bottom, round(top, 3)))
        top = bottom - STRAP_GAP
    return spans


FB_STRAPS = [(y1, y2) for net, y1, y2 in strap_spans() if net == "FB"]
VSSP_STRAPS = [(y1, y2) for net, y1, y2 in strap_spans() if net == "VSSP"]

# The neck keeps 0.5 um in plan view from every met3 and met4 shape (0.3 um is the kit's spacing on both), so a
# blow cannot bridge up into the FB straps, the VSSP band or the HT strap.
NECK_CLEARANCE = 0.5
FB_TOP = PROGRAM_TOP
NECK_Y = FB_TOP + NECK_CLEARANCE
FB_PAD_Y = PROGRAM_Y - 0.2
FT_PAD_X = 1.8
HT_Y1 = NECK_Y + NECK_L + NECK_CLEARANCE
HT_Y2 = HT_Y1 + 4.0

# The FB pad's met2 and met3 are joined by via2 at every 0.4 um, so from its first row they carry the fuse's current
# together at 9.6 mA/um. 4.3 um of width holds 41 mA.
FB_PAD_X = 2.15


def cell_half():
    """The left half of the cell around the core; the right half is its mirror image."""
    cell = layout.create_cell("awakey_cell_half")

    # program device, one half
    width = PROGRAM_W
    program = fingers(cell, "n", PROGRAM_X, PROGRAM_Y, width, 0.15, PROGRAM_NF, stripe=STRIPE)
    extend_gates(cell, program, 0.15, PROGRAM_Y - 0.35, PROGRAM_Y, half=STRIPE / 2)
    gate_bar(cell, program, PROGRAM_Y - 0.315, half=STRIPE / 2)

    # widen each stripe under the straps of its own net for two columns of via2
    stripes = {"VSSP": program[0::2], "FB": program[1::2]}
    for net, y1, y2 in strap_spans():
        low, high = max(y1, PROGRAM_Y), min(y2, PROGRAM_Y + width)
        if high - low < 0.37:
            continue
        for x in stripes[net]:
            box(cell, "met2", x - 0.34, low, x + 0.34, high)
            cuts(cell, "via2", x - 0.3, low + 0.085, x + 0.3, high - 0.085)

    # FB straps into the pad, VSSP straps up into the band and out to the cell edge
    for y1, y2 in FB_STRAPS:
        box(cell, "met3", -5.85, y1, 0, y2)
    strap_end = stripes["VSSP"][-1] + 0.385
    for y1, y2 in VSSP_STRAPS:
        box(cell, "met3", -6.0, y1, strap_end, y2)
        cuts(cell, "via3", -5.9, y1 + 0.09, strap_end - 0.09, y2 - 0.09)

    # DA from the ring to the program gates
    box(cell, "met1", -3.4, CORE_Y + 3.045, -3.11, PROGRAM_Y - 0.17)
    box(cell, "met1", -3.4, PROGRAM_Y - 0.46, program[-1], PROGRAM_Y - 0.17)

    # read device, one half, its drain joined to FB by the pad's met2 over it
    read = fingers(cell, "n", READ_X, READ_Y, READ_W, 0.15, 2, via=False)
    box(cell, "nsdm", PROGRAM_X - 0.125, PROGRAM_Y - 0.125, read[-1] + 0.27, PROGRAM_TOP + 0.125)
    extend_gates(cell, read, 0.15, READ_Y + READ_W, READ_Y + READ_W + 0.35)
    bar_y = READ_Y + READ_W + 0.315
    x1, x2 = read[0] + 0.145, read[-1] - 0.145
    box(cell, "poly", x1, bar_y - 0.165, x2, bar_y + 0.165)
    box(cell, "licon", read[1] - 0.085, bar_y - 0.085, read[1] + 0.085, bar_y + 0.085)
    box(cell, "npc", read[1] - 0.3, bar_y - 0.2, read[1] + 0.3, bar_y + 0.2)
    box(cell, "li", read[1] - 0.085, bar_y - 0.165, read[1] + 0.085, WL_Y + 0.085)
    box(cell, "mcon", read[1] - 0.085, WL_Y - 0.085, read[1] + 0.085, WL_Y + 0.085)
    cuts(cell, "via1", read[1] - 0.075, READ_Y + 0.1, read[1] + 0.075, READ_Y + READ_W - 0.1)
    box(cell, "met2", read[1] - 0.145, READ_Y, read[1] + 0.145, READ_Y + READ_W)
    for x in (read[0], read[2]):
        box(cell, "met1", x - 0.145, READ_Y + READ_W, x + 0.145, BL_Y + 0.15)

    # supply and PWSB collectors beside the core
    for x, y1, y2 in ((-4.45, 1.3, CORE_Y + 4.45), (-4.9, 0.2, MDA_Y + 0.16), (-5.35, 0.75, CORE_Y + 4.45)):
        box(cell, "met2", x - 0.13, y1, x + 0.13, y2)
    via1(cell, -4.45, 1.45, upright=True)
    via1(cell, -4.9, 0.35, upright=True)
    via1(cell, -5.35, 0.9, upright=True)
    return cell


def awakey_cell():
    cell = layout.create_cell("awakey_cell")
    half = cell_half()
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90)))
    cell.insert(db.CellInstArray(core().cell_index(), db.Trans(0, nm(CORE_Y))))

    # FB pad, joined to the FB straps by a via2 field
    box(cell, "met2", -FB_PAD_X, FB_PAD_Y, FB_PAD_X, NECK_Y)
    box(cell, "met3", -FB_PAD_X, FB_PAD_Y, FB_PAD_X, FB_TOP)
    cuts(cell, "via2", -FB_PAD_X + 0.085, FB_PAD_Y + 0.085, FB_PAD_X - 0.085, FB_TOP - 0.085)

    # fuse neck under the resistor marker
    box(cell, "met2", -NECK_W / 2, NECK_Y, NECK_W / 2, NECK_Y + NECK_L)
    box(cell, "met2res", -NECK_W / 2, NECK_Y, NECK_W / 2, NECK_Y + NECK_L)

    # FT pad under the HT strap
    box(cell, "met2", -FT_PAD_X, NECK_Y + NECK_L, FT_PAD_X, HT_Y2)
    cuts(cell, "via2", -FT_PAD_X + 0.085, HT_Y1 + 0.085, FT_PAD_X - 0.085, HT_Y2 - 0.085)

    # read bitline bar and column wires
    box(cell, "met1", READ_X, BL_Y - 0.15, 5.91, BL_Y + 0.15)
    via1(cell, COLUMN_X, BL_Y, upright=True)
    for x in (-COLUMN_X, COLUMN_X):
        box(cell, "met2", x - 0.07, 0, x + 0.07, GROUP_H)

    # discharge device MDA beside the left DA riser
    y = MDA_Y
    row(cell, "n", -4.35, y, WIDTH, [("sd", 0.29, True), ("gate", 0.15), ("sd", 0.29, True)])
    box(cell, "li", -3.835, y - 0.085, -3.17, y + 0.085)
    box(cell, "mcon", -3.34, y - 0.085, -3.17, y + 0.085)
    box(cell, "li", -4.985, y - 0.085, -4.275, y + 0.085)
    box(cell, "mcon", -4.985, y - 0.085, -4.815, y + 0.085)
    box(cell, "met1", -5.045, y - 0.145, -4.755, y + 0.145)
    via1(cell, -4.9, y, upright=True)
    box(cell, "poly", -4.06, CORE_Y + 3.765, -3.91, y - 0.21)
    poly_contact(cell, -3.985, CORE_Y + 3.765 + 0.035, wide_x=False)

    # IN_LOW to its column, IN_HIGH to VDD
    y = CORE_Y + 1.61
    box(cell, "li", -5.865, y - 0.085, -4.2, y + 0.085)
    box(cell, "mcon", -5.865, y - 0.085, -5.695, y + 0.085)
    box(cell, "met1", -5.925, y - 0.145, -5.635, y + 0.145)
    via1(cell, -COLUMN_X, y, upright=True)
    y = CORE_Y - 1.61
    box(cell, "li", 4.2, y - 0.085, 4.535, y + 0.085)
    box(cell, "mcon", 4.365, y - 0.085, 4.535, y + 0.085)
    box(cell, "met1", 4.305, y - 0.145, 4.595, y + 0.145)
    via1(cell, 4.45, y, upright=True)
    return cell


# Program header and pull-up
#
# Four segments of 20 fingers, one above each cell between its column wires. Each is drawn upright and placed
# turned by 90 degrees, so its met1 and met2 stripes run along the group and stop short of the column wires.
# Straps of met3 and met4 across the fingers alternate source (up into the VDD band) and drain (down into the HT
# strap); a met1 line under the segments joins their gate bars.

SEGMENT_W, SEGMENT_NF, SEGMENTS = 8.75, 20, 4
SOURCE_STRAPS = [(0.0, 1.19), (3.78, 4.97), (7.56, 8.75)]
DRAIN_STRAPS = [(1.59, 3.38), (5.37, 7.16)]
HEADER_Y = HT_Y2 + 0.6
HDRB_Y = HEADER_Y - 0.6
PULL_Y = HEADER_Y + 10.3
VDD_Y1 = HEADER_Y + 11.7
VDD_Y2 = VDD_Y1 + 7.5


def header_segment():
    cell = layout.create_cell("awakey_header_segment")

    # fingers and gate bars, the bars reaching down to the HDRB line
    stripes = fingers(cell, "p", 0, 0, SEGMENT_W, 0.15, SEGMENT_NF)
    right = stripes[-1] + 0.145
    for y in (-0.465, SEGMENT_W + 0.465):
        extend_gates(cell, stripes, 0.15, min(y, SEGMENT_W / 2), max(y, SEGMENT_W / 2))
        gate_bar(cell, stripes, y)
        box(cell, "met1", HDRB_Y - HEADER_Y - 0.15, y - 0.145, stripes[0] + 0.145, y + 0.145)

    # well tie along the last stripe, taken to VDD through the source straps
    tap_x = right + 0.51
    box(cell, "tap", right + 0.31, 0, right + 0.71, SEGMENT_W)
    box(cell, "nsdm", right + 0.185, -0.125, right + 0.835, SEGMENT_W + 0.125)
    contact_stripe(cell, tap_x, 0, SEGMENT_W)
    cuts(cell, "mcon", tap_x - 0.085, 0.11, tap_x + 0.085, SEGMENT_W - 0.11)
    box(cell, "met1", tap_x - 0.145, 0, tap_x + 0.145, SEGMENT_W)
    cuts(cell, "via1", tap_x - 0.075, 0.1, tap_x + 0.075, SEGMENT_W - 0.1)
    box(cell, "met2", tap_x - 0.145, 0, tap_x + 0.145, SEGMENT_W)

    # drain and source straps
    for y1, y2 in DRAIN_STRAPS:
        for layer in ("met3", "met4"):
            box(cell, layer, HT_Y2 - 0.5 - HEADER_Y, y1, right, y2)
        cuts(cell, "via3", 0.09, y1 + 0.09, right - 0.09, y2 - 0.09)
        for x in stripes[1::2]:
            strap_vias(cell, "via2", x, y1, y2)
    for y1, y2 in SOURCE_STRAPS:
        for layer in ("met3", "met4"):
            box(cell, layer, -0.2, y1, VDD_Y1 + 0.5 - HEADER_Y, y2)
        cuts(cell, "via3", 0.09, y1 + 0.09, VDD_Y1 - HEADER_Y - 0.09, y2 - 0.09)
        for x in stripes[0::2] + [tap_x]:
            strap_vias(cell, "via2", x, y1, y2)
    return cell


def pull_up(cell, x0, tap_y):
    """MPU upright at x0 above the segments: drain up to the met3 strap over it, source to the well tie."""
    pull = fingers(cell, "p", x0, PULL_Y, 0.84, 0.15, 1, via=False)
    gate_x = (pull[0] + pull[1]) / 2
    box(cell, "poly", gate_x - 0.075, PULL_Y + 0.84, gate_x + 0.075, PULL_Y + 1.3)
    poly_contact(cell, gate_x, PULL_Y + 1.3)
    box(cell, "mcon", gate_x - 0.085, PULL_Y + 1.215, gate_x + 0.085, PULL_Y + 1.385)
    box(cell, "met1", gate_x - 0.145, PULL_Y + 1.155, gate_x + 0.145, PULL_Y + 1.445)
    box(cell, "li", pull[1] - 0.085, tap_y - 0.085, pull[1] + 0.085, PULL_Y + 0.42)
    box(cell, "via1", pull[0] - 0.075, PULL_Y + 0.125, pull[0] + 0.075, PULL_Y + 0.275)
    box(cell, "met2", pull[0] - 0.145, PULL_Y, pull[0] + 0.145, PULL_Y + 0.84)
    box(cell, "via2", pull[0] - 0.1, PULL_Y + 0.5, pull[0] + 0.1, PULL_Y + 0.7)
    return gate_x, PULL_Y + 1.3


# Header group
#
# Four cells at a 12 um pitch inside a 49 um frame, mirrored in pairs, so like column wires and supply
# collectors meet at every shared edge. Every row line and band runs from the left edge of the frame to the
# right, and the supply risers lie on the side edges, so groups abut in x and y with no wiring between them.

CELL_PITCH = 12.0
LEFT_MARGIN, RIGHT_MARGIN = 0.5, 0.95
GROUP_W = LEFT_MARGIN + 4 * CELL_PITCH + RIGHT_MARGIN
GROUP_H = VDD_Y2
CENTRES = [LEFT_MARGIN + (index + 0.5) * CELL_PITCH for index in range(4)]
VSSP_Y1 = 0.5
LINES = {"VSS": 0.35, "PWSB": 0.9, "VDD": 1.45}
HT_MARGIN = 0.3
RISER_W = 0.4


def body(top):
    """Draw the group into top, without port labels."""
    unit = awakey_cell()
    for index, x in enumerate(CENTRES):
        turn = db.Trans(db.Trans.M90 if index % 2 else db.Trans.R0, nm(x), 0)
        top.insert(db.CellInstArray(unit.cell_index(), turn))

    # row lines and word line
    for y in list(LINES.values()) + [WL_Y]:
        box(top, "met1", 0, y - 0.15, GROUP_W, y + 0.15)

    # VSSP band
    box(top, "met4", 0, VSSP_Y1, GROUP_W, FB_TOP)

    # HT strap, clear of the neighbouring groups' straps
    for layer in ("met3", "met4"):
        box(top, layer, HT_MARGIN, HT_Y1, GROUP_W - HT_MARGIN, HT_Y2)
    cuts(top, "via3", HT_MARGIN + 0.09, HT_Y1 + 0.09, GROUP_W - HT_MARGIN - 0.09, HT_Y2 - 0.09)

    # header segments over the cells, their gate line and one n-well
    segment = header_segment()
    for x in CENTRES:
        top.insert(db.CellInstArray(segment.cell_index(), db.Trans(1, False, nm(x + SEGMENT_W / 2), nm(HEADER_Y))))
    reach = SEGMENT_W / 2 + 0.61
    box(top, "met1", CENTRES[0] - reach, HDRB_Y - 0.15, CENTRES[-1] + reach, HDRB_Y + 0.15)
    box(top, "nwell", 0, HEADER_Y - 0.6, GROUP_W, VDD_Y1)

    # pull-up on the last segment's first drain strap, which is carried up over it
    y1, y2 = DRAIN_STRAPS[0]
    strap_x1, strap_x2 = CENTRES[-1] + SEGMENT_W / 2 - y2, CENTRES[-1] + SEGMENT_W / 2 - y1
    tap_y = HEADER_Y + SEGMENT_NF * 0.44 + 0.29 + 0.51
    pull = pull_up(top, (strap_x1 + strap_x2) / 2 - 0.145, tap_y)
    for layer in ("met3", "met4"):
        box(top, layer, strap_x1, HEADER_Y, strap_x2, PULL_Y + 0.94)

    # VDD band
    for layer in ("met3", "met4"):
        box(top, layer, 0, VDD_Y1, GROUP_W, VDD_Y2)
    cuts(top, "via3", 0.15, VDD_Y1 + 0.09, GROUP_W - 0.15, VDD_Y2 - 0.15)

    # risers merging with the neighbours' own: VDD on the left edge, VSS and VSSP on the right
    box(top, "met2", 0, 0, RISER_W, GROUP_H)
    via1(top, RISER_W / 2, LINES["VDD"], upright=True)
    cuts(top, "via2", RISER_W / 2 - 0.1, VDD_Y1 + 0.085, RISER_W / 2 + 0.1, VDD_Y2 - 0.2)
    x = GROUP_W - RISER_W / 2
    box(top, "met2", GROUP_W - RISER_W, 0, GROUP_W, GROUP_H)
    for y1, y2 in VSSP_STRAPS:
        box(top, "met3", GROUP_W - RIGHT_MARGIN, y1, GROUP_W, y2)
        cuts(top, "via2", x - 0.1, y1 + 0.085, x + 0.1, y2 - 0.085)
    x = GROUP_W - RIGHT_MARGIN + 0.12
    box(top, "met2", x - 0.07, 0, x + 0.07, GROUP_H)
    box(top, "met2", x - 0.06, LINES["VSS"] - 0.16, x + 0.2, LINES["VSS"] + 0.16)
    box(top, "via1", x + 0.065 - 0.075, LINES["VSS"] - 0.075, x + 0.065 + 0.075, LINES["VSS"] + 0.075)
    box(top, "boundary", 0, 0, GROUP_W, GROUP_H)
    return pull


def labels(pull):
    """Every port of the group and the Q and QB probes, as (layer, name, x, y) in the group's frame."""
    found = [
        ("met3", "VDD", GROUP_W / 2, (VDD_Y1 + VDD_Y2) / 2),
        ("met1", "VSS", GROUP_W / 2, LINES["VSS"]),
        ("met4", "VSSP", GROUP_W / 2, (VSSP_Y1 + FB_TOP) / 2),
        ("met1", "PWSB", GROUP_W / 2, LINES["PWSB"]),
        ("met1", "WL", GROUP_W / 2, WL_Y),
        ("met3", "HT", GROUP_W / 2, (HT_Y1 + HT_Y2) / 2),
        ("met1", "HDRB", GROUP_W / 2, HDRB_Y),
        ("met1", "PUB", pull[0], pull[1]),
    ]
    for index, x in enumerate(CENTRES):
        side = -1 if index % 2 else 1
        found += [
            ("met2", f"BL{index}", x + side * COLUMN_X, 5.0),
            ("met2", f"IN_LOW{index}", x - side * COLUMN_X, 5.0),
            ("met2", f"FB{index}", x, (FB_PAD_Y + FB_TOP) / 2),
            ("li", f"X{index}/Q", x - side * 0.78, CORE_Y),
            ("li", f"X{index}/QB", x + side * 0.78, CORE_Y),
        ]
    return found


def group(path):
    top = layout.create_cell("awakey_group")
    pull = body(top)
    for layer, name, x, y in labels(pull):
        label(top, layer, name, x, y)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/awakey_group.gds"
    print(f"awakey_group: writing {target}")
    drawn = group(target)
    area = drawn.dbbox()
    print(f"awakey_group: {area.width():.2f} x {area.height():.2f} um")
