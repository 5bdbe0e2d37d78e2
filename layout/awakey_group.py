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
    box(cell, "nsdm", -2.38, -0.3, -1.72, 0.3)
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


def fingers(cell, kind, x0, y0, width, length, count, via=True):
    """count gates of the given width up y from (x0, y0), every stripe contacted to met1 and, with via, to met2.

    Returns the stripe centres, sources first.
    """
    pitch = length + 0.29
    centres = [x0 + 0.145 + i * pitch for i in range(count + 1)]
    right = centres[-1] + 0.145
    box(cell, "diff", x0, y0, right, y0 + width)
    box(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    for x in centres[:-1]:
        box(cell, "poly", x + 0.145, y0 - 0.13, x + 0.145 + length, y0 + width + 0.13)
    for x in centres:
        low, high = contact_stripe(cell, x, y0, y0 + width)
        cuts(cell, "mcon", x - 0.085, low, x + 0.085, high)
        box(cell, "met1", x - 0.145, y0, x + 0.145, y0 + width)
        if via:
            cuts(cell, "via1", x - 0.075, y0 + 0.1, x + 0.075, y0 + width - 0.1)
            box(cell, "met2", x - 0.145, y0, x + 0.145, y0 + width)
    return centres


def gate_bar(cell, centres, y):
    """A poly bar across the gate ends at height y, contacted up to met1."""
    x1, x2 = centres[0] + 0.145, centres[-1] - 0.145
    box(cell, "poly", x1, y - 0.165, x2, y + 0.165)
    cuts(cell, "licon", x1 + 0.08, y - 0.085, x2 - 0.08, y + 0.085)
    box(cell, "npc", x1 - 0.1, y - 0.2, x2 + 0.1, y + 0.2)
    box(cell, "li", x1, y - 0.085, x2, y + 0.085)
    cuts(cell, "mcon", x1 + 0.08, y - 0.085, x2 - 0.08, y + 0.085)
    box(cell, "met1", x1, y - 0.145, x2, y + 0.145)


def extend_gates(cell, centres, length, y1, y2):
    for x in centres[:-1]:
        box(cell, "poly", x + 0.145, y1, x + 0.145 + length, y2)


def strap_vias(cell, cut, x, y1, y2, margin=0.085):
    cuts(cell, cut, x - 0.1, y1 + margin, x + 0.1, y2 - margin)


# Hybrid cell
#
# The cell is mirror-symmetric about x = 0 but for its own column wires: IN_LOW on the left edge and BL on the
# right. Program current enters at FT under the HT strap, passes the neck to FB, and leaves through both halves of
# MPROG into the VSSP band on met4.

CORE_Y = 6.8
PROGRAM_Y, PROGRAM_W = 12.4, 5.0
READ_Y, READ_W = 13.0, 4.0
# met3 straps, 2 x 1 um a half: 13.6 mA at 6.8 mA/um (tlef met3 average) for half of the 23.3 mA fuse peak
FB_STRAPS = ((13.733, 14.733), (16.4, 17.4))
VSSP_STRAPS = ((12.4, 13.4), (15.067, 16.067))
BL_Y, WL_Y = 17.75, 18.25
NECK_Y = 17.6
MDA_Y = 11.36
NECK_L, NECK_W = 1.4, 0.14
# HT strap, met3 and met4, 6 um each: 81.6 mA at 6.8 mA/um (tlef met3 and met4 average). The header's five
# drain straps feed it between the cells, so along its length it carries at most one fuse's 23.3 mA.
HT_Y1, HT_Y2 = 18.6, 24.6


def cell_half():
    """The left half of the cell around the core; the right half is its mirror image."""
    cell = layout.create_cell("awakey_cell_half")

    # program device, one half
    program = fingers(cell, "n", -5.55, PROGRAM_Y, PROGRAM_W, 0.15, 6)
    extend_gates(cell, program, 0.15, PROGRAM_Y - 0.35, PROGRAM_Y)
    gate_bar(cell, program, PROGRAM_Y - 0.315)
    for y1, y2 in FB_STRAPS:
        for x in program[1::2]:
            strap_vias(cell, "via2", x, y1, y2)
    for y1, y2 in VSSP_STRAPS:
        for x in program[0::2]:
            strap_vias(cell, "via2", x, y1, y2)
        box(cell, "met3", -6.0, y1, program[-1] + 0.2, y2)
        cuts(cell, "via3", program[0] - 0.1, y1 + 0.09, program[-1] + 0.1, y2 - 0.09)

    # DA from the ring to the program gates
    box(cell, "met1", -3.4, CORE_Y + 3.045, -3.11, PROGRAM_Y - 0.17)
    box(cell, "met1", -3.4, PROGRAM_Y - 0.46, program[-1], PROGRAM_Y - 0.17)

    # read device, one half
    read = fingers(cell, "n", -2.35, READ_Y, READ_W, 0.15, 2, via=False)
    box(cell, "nsdm", program[0] - 0.27, PROGRAM_Y - 0.125, read[-1] + 0.27, PROGRAM_Y + PROGRAM_W + 0.125)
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
    for y1, y2 in FB_STRAPS:
        strap_vias(cell, "via2", read[1], max(y1, READ_Y), min(y2, READ_Y + READ_W))
    for x in (read[0], read[2]):
        box(cell, "met1", x - 0.145, READ_Y + READ_W, x + 0.145, BL_Y + 0.15)

    # FB straps over both halves and the pad
    for y1, y2 in FB_STRAPS:
        box(cell, "met3", -5.85, y1, 0, y2)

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

    # fuse: FB pad, the met2 neck under the resistor marker, FT pad under the HT strap
    # 54 via2 join the FB pad to the FB straps, 25.9 mA at 0.48 mA a cut (tlef via2 average)
    box(cell, "met2", -1.3, 13.6, 1.3, NECK_Y)
    box(cell, "met3", -1.4, FB_STRAPS[0][0], 1.4, FB_STRAPS[1][1])
    cuts(cell, "via2", -1.215, FB_STRAPS[0][0] + 0.085, 1.215, FB_STRAPS[1][1] - 0.085)
    box(cell, "met2", -NECK_W / 2, NECK_Y, NECK_W / 2, NECK_Y + NECK_L)
    box(cell, "met2res", -NECK_W / 2, NECK_Y, NECK_W / 2, NECK_Y + NECK_L)
    ft_y = NECK_Y + NECK_L
    box(cell, "met2", -1.4, ft_y, 1.4, ft_y + 5.3)
    cuts(cell, "via2", -1.315, ft_y + 0.085, 1.315, ft_y + 5.215)  # 91 via2, 43.7 mA at 0.48 mA a cut

    # read bitline bar and column wires
    box(cell, "met1", -2.35, BL_Y - 0.15, 5.91, BL_Y + 0.15)
    box(cell, "met2", 5.71, 0, 5.85, HT_Y1 - 0.4)
    via1(cell, 5.78, BL_Y, upright=True)
    box(cell, "met2", -5.85, 0, -5.71, HT_Y1 - 0.4)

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
    via1(cell, -5.78, y, upright=True)
    y = CORE_Y - 1.61
    box(cell, "li", 4.2, y - 0.085, 4.535, y + 0.085)
    box(cell, "mcon", 4.365, y - 0.085, 4.535, y + 0.085)
    box(cell, "met1", 4.305, y - 0.145, 4.595, y + 0.145)
    via1(cell, 4.45, y, upright=True)
    return cell


# Program header and pull-up
#
# Drawn with its 20 fingers upright and placed turned by 90 degrees, so the fingers run along the group. Every
# source and drain stripe carries met1 and met2. Straps of met3 and met4 across the fingers alternate drain (down
# into the HT strap) and source (up into the VDD band).

HEADER_W, HEADER_NF = 35.0, 20
# Each drain strap collects exactly 7 um of every finger, 18.7 mA of the 93.3 mA peak. met3 and met4, 2.6 um
# each: 35.4 mA at 6.8 mA/um (DCCURRENTDENSITY AVERAGE of met3 and met4 in sky130_fd_sc_hd__nom.tlef)
DRAIN_STRAPS = [(3.5 + 7 * k - 1.3, 3.5 + 7 * k + 1.3) for k in range(5)]
SOURCE_STRAPS = [(0.0, 1.3)] + [(7 * k - 1.3, 7 * k + 1.3) for k in range(1, 5)] + [(33.7, 35.0)]
HEADER_X, HEADER_Y = 41.5, 25.3
# met3 and met4, 7.2 um each: 97.9 mA at 6.8 mA/um (tlef met3 and met4 average) for the 93.3 mA group peak
VDD_Y1, VDD_Y2 = HEADER_Y + 11.0, HEADER_Y + 18.2


def header():
    cell = layout.create_cell("awakey_header")

    # 700 um in 20 fingers. Stripes are met1 and met2, 0.29 um each, good for 1.6 mA at 2.8 mA/um (tlef average),
    # and carry at most 0.59 mA, collected over the 2.2 um of finger outside a strap
    stripes = fingers(cell, "p", 0, 0, HEADER_W, 0.15, HEADER_NF)
    right = stripes[-1] + 0.145
    for y in (-0.465, HEADER_W + 0.465):
        extend_gates(cell, stripes, 0.15, min(y, HEADER_W / 2), max(y, HEADER_W / 2))
        gate_bar(cell, stripes, y)

    # well tie along the fingers, taken to VDD through the source straps
    box(cell, "tap", right + 0.31, 0, right + 0.71, HEADER_W + 3.0)
    box(cell, "nsdm", right + 0.185, -0.125, right + 0.835, HEADER_W + 3.125)
    tap_x = right + 0.51
    contact_stripe(cell, tap_x, 0, HEADER_W + 3.0)
    cuts(cell, "mcon", tap_x - 0.085, 0.11, tap_x + 0.085, HEADER_W + 2.89)
    box(cell, "met1", tap_x - 0.145, 0, tap_x + 0.145, HEADER_W + 3.0)
    cuts(cell, "via1", tap_x - 0.075, 0.1, tap_x + 0.075, HEADER_W + 2.9)
    box(cell, "met2", tap_x - 0.145, 0, tap_x + 0.145, HEADER_W + 3.0)
    box(cell, "nwell", -0.6, -1.2, right + 1.1, HEADER_W + 3.4)

    # drain and source straps
    for y1, y2 in DRAIN_STRAPS:
        for layer in ("met3", "met4"):
            box(cell, layer, -0.8, y1, right, y2)
        cuts(cell, "via3", 0.09, y1 + 0.09, right - 0.09, y2 - 0.09)
        for x in stripes[1::2]:
            strap_vias(cell, "via2", x, y1, y2)
    for y1, y2 in SOURCE_STRAPS:
        for layer in ("met3", "met4"):
            box(cell, layer, -0.2, y1, VDD_Y1 - HEADER_Y + 0.3, y2)
        cuts(cell, "via3", 0.09, y1 + 0.09, right - 0.09, y2 - 0.09)
        for x in stripes[0::2] + [tap_x]:
            strap_vias(cell, "via2", x, y1, y2)

    # pull-up MPU beyond the gate bar, drain to HT and source to the well tie
    pull_x, pull_y = right - 1.3, HEADER_W + 1.6
    pull = fingers(cell, "p", pull_x, pull_y, 0.84, 0.15, 1, via=False)
    box(cell, "poly", pull[0] + 0.145, pull_y + 0.84, pull[1] - 0.145, pull_y + 1.3)
    poly_contact(cell, (pull[0] + pull[1]) / 2, pull_y + 1.3)
    box(cell, "mcon", (pull[0] + pull[1]) / 2 - 0.085, pull_y + 1.215, (pull[0] + pull[1]) / 2 + 0.085, pull_y + 1.385)
    box(cell, "met1", (pull[0] + pull[1]) / 2 - 0.145, pull_y + 1.155, (pull[0] + pull[1]) / 2 + 0.145, pull_y + 1.445)
    box(cell, "li", pull[1], pull_y + 0.335, tap_x, pull_y + 0.505)
    box(cell, "via1", pull[0] - 0.075, pull_y + 0.345, pull[0] + 0.075, pull_y + 0.495)
    box(cell, "met2", pull[0] - 0.145, pull_y, pull[0] + 0.145, pull_y + 0.84)
    cuts(cell, "via2", pull[0] - 0.1, pull_y + 0.085, pull[0] + 0.1, pull_y + 0.755)
    box(cell, "met3", -0.8, pull_y - 0.1, pull[0] + 0.2, pull_y + 0.94)
    return cell, (pull[0] + pull[1]) / 2, pull_y + 1.3


# Header group
#
# Four cells mirrored in pairs, so like column wires and supply collectors meet at every shared edge. Group lines
# run along the bottom on met1; the VSSP band (met4) lies over the cells, the HT strap (met3 and met4) between the
# cells and the header, and the VDD band (met3 and met4) above the header.

CELL_PITCH = 12.0
GROUP_W = 4 * CELL_PITCH
VSSP_Y1, VSSP_Y2 = 0.5, 17.6  # met4, 17.1 um: 116 mA at 6.8 mA/um (tlef met4 average) for the 93.3 mA peak
LINES = {"VSS": 0.35, "PWSB": 0.9, "VDD": 1.45}


def group(path):
    top = layout.create_cell("awakey_group")
    unit = awakey_cell()
    centres = []
    for index in range(4):
        x = (index + 0.5) * CELL_PITCH
        mirrored = index % 2 == 1
        turn = db.Trans(db.Trans.M90 if mirrored else db.Trans.R0, nm(x), 0)
        top.insert(db.CellInstArray(unit.cell_index(), turn))
        centres.append((x, -1 if mirrored else 1))

    # group lines and word line
    for name, y in LINES.items():
        left, right = (-1.0, GROUP_W + 1.0) if name == "VDD" else (0, GROUP_W)
        box(top, "met1", left, y - 0.15, right, y + 0.15)
    box(top, "met1", 0, WL_Y - 0.15, GROUP_W, WL_Y + 0.15)

    # VSSP band
    box(top, "met4", 0, VSSP_Y1, GROUP_W, VSSP_Y2)

    # HT strap
    box(top, "met3", 0, HT_Y1, GROUP_W, HT_Y2)
    box(top, "met4", 0, HT_Y1, GROUP_W, HT_Y2)
    cuts(top, "via3", 0.09, HT_Y1 + 0.09, GROUP_W - 0.09, HT_Y2 - 0.09)

    # header, pull-up and VDD band
    unit_header, pull_x, pull_y = header()
    top.insert(db.CellInstArray(unit_header.cell_index(), db.Trans(1, False, nm(HEADER_X), nm(HEADER_Y))))
    box(top, "met3", -1.0, VDD_Y1, GROUP_W + 1.0, VDD_Y2)
    box(top, "met4", -1.0, VDD_Y1, GROUP_W + 1.0, VDD_Y2)
    cuts(top, "via3", -0.91, VDD_Y1 + 0.09, GROUP_W + 0.91, VDD_Y2 - 0.09)

    # VDD risers from the group line to the VDD band
    for x in (-0.75, GROUP_W + 0.75):
        box(top, "met2", x - 0.15, LINES["VDD"] - 0.15, x + 0.15, VDD_Y1 + 1.0)
        via1(top, x, LINES["VDD"], upright=True)
        cuts(top, "via2", x - 0.1, VDD_Y1 + 0.085, x + 0.1, VDD_Y1 + 0.915)

    # ports
    label(top, "met3", "VDD", GROUP_W / 2, (VDD_Y1 + VDD_Y2) / 2)
    label(top, "met1", "VSS", GROUP_W / 2, LINES["VSS"])
    label(top, "met4", "VSSP", GROUP_W / 2, (VSSP_Y1 + VSSP_Y2) / 2)
    label(top, "met1", "PWSB", GROUP_W / 2, LINES["PWSB"])
    label(top, "met1", "WL", GROUP_W / 2, WL_Y)
    label(top, "met3", "HT", GROUP_W / 2, (HT_Y1 + HT_Y2) / 2)
    label(top, "met1", "HDRB", HEADER_X + 0.465, HEADER_Y + 4.5)
    label(top, "met1", "PUB", HEADER_X - pull_y, HEADER_Y + pull_x)
    for index, (x, side) in enumerate(centres):
        label(top, "met2", f"BL{index}", x + side * 5.78, 5.0)
        label(top, "met2", f"IN_LOW{index}", x - side * 5.78, 5.0)
        label(top, "met2", f"FB{index}", x, 15.5)
        label(top, "li", f"X{index}/Q", x - side * 0.78, CORE_Y)
        label(top, "li", f"X{index}/QB", x + side * 0.78, CORE_Y)
    box(top, "boundary", -1.0, 0, GROUP_W + 1.0, VDD_Y2)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/awakey_group.gds"
    print(f"awakey_group: writing {target}")
    drawn = group(target)
    area = drawn.dbbox()
    print(f"awakey_group: {area.width():.2f} x {area.height():.2f} um")
