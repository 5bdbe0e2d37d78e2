# Header group and array tile layout

The header group is drawn by layout/awakey_group.py, a short klayout.db script that writes build/gds/awakey_group.gds from the kit's layers with one transistor routine of its own. layout/awakey_tile.py places that group nine times, as the array places it, and writes build/gds/awakey_tile.gds. Run both with the kit's Python (`make gds`). No GDS is committed. layout/plot_group.py draws doc/awakey_group.png and doc/awakey_tile.png from them.

![Drawn header group](awakey_group.png)

The group is 49.45 by 48.6 um (2,403 um², signoff's figure for the cell). Its four cells sit along the bottom at a 12 um pitch, from x = 0.5 to 48.5, mirrored in pairs, so like column wires and supply collectors meet at every shared edge. The VSSP band on met4 lies over the cells and the HT strap on met3 and met4 runs above them. The 700 um header is drawn as four segments, one above each cell, and the VDD band on met3 and met4 lies on top.

## Tiling

The group abuts its neighbours on all four sides with no wiring between them. The array places 8 rows of 4 groups, with odd groups mirrored in x and odd rows mirrored in y, so neighbouring rows share the VDD band at their tops and meet at their bottom lines. The array pitch is the group's frame, 49.45 um in x and 48.6 um in y, so the 8 by 4 array of groups covers 197.8 by 388.8 um (0.077 mm²).

| Edge | What crosses it |
|---|---|
| Bottom and top | The eight column wires (BL0 to BL3, IN_LOW0 to IN_LOW3), met2 0.14 um wide at 5.78 um either side of each cell's axis; the three risers; the VDD band (top) |
| Left and right | The VSS, PWSB and VDD lines and the word line WL on met1, the VSSP band on met4 and the VDD band on met3 and met4 |
| Left only | The VDD riser, met2 0.4 um wide |
| Right only | The VSS riser (met2, 0.14 um) and the VSSP riser (met2, 0.4 um, joined to the VSSP straps through via2) |

Each shape that reaches an edge meets its own mirror image in the neighbour, which is the same net, so the bands, lines, wires and risers merge. The risers tie VDD, VSS and VSSP of every row together through the array's columns. HT, HDRB and PUB belong to one group, so they stay clear of the side edges: the HT strap ends 0.3 um from each edge, 0.6 um from the neighbour's, and the HDRB line ends more than 1.5 um inside. Cuts near an edge keep at least half their spacing from it.

The column wires pass each cell at the same distance from its axis, IN_LOW on one side and BL on the other, and run past the core from the group's bottom edge to its top. The core is its own image turned by 180 degrees, which maps the BL wire onto the IN_LOW wire, so Q sees the BL wire exactly as QB sees the IN_LOW wire. Above the cells the wires run under the HT strap, between the header segments and under the VDD band, where only met1 (the HDRB line) and met3 and met4 cross them.

![Drawn array tile](awakey_tile.png)

The tile is 3 rows by 3 groups, 148.35 by 145.8 um, group g mirrored in x for odd g and row r mirrored in y for odd r, so every seam of the array occurs once and the middle group XG_1_1 is surrounded. Its groups carry no labels. Every label is in the tile's top cell, named as the ports of cells/awakey_tile.spice: column c of the tile is BL(4g + i) and IN_LOW(4g + i) for cell i of group g, whatever the mirroring, and each group's own nets are HT_r_g, HDRB_r_g, PUB_r_g and FB_r_g_i. The middle group's cells also carry the probes XG_1_1/X0/Q to XG_1_1/X3/QB, which the extraction names xg_1_1_x0_q and so on.

## Cell

Each cell is mirror-symmetric about its vertical axis except for its own column wires. The pair, the two tri-states TA and TB and the discharge devices are drawn as an upper half and that half turned by 180 degrees, so every shape of Q has a twin of QB at the same distance from every other net, and Q and QB cross without a via. TB is TA's twin with its enable on IN_HIGH, which the group ties to VDD. MPROG and MREAD are split into two halves on either side of the core. Each MPROG half is three fingers of 10 um between the IN_LOW or BL column wire and MREAD, and MREAD sits beside its top, under the FB pad.

The fuse is a met2 neck, 0.14 by 1.4 um, between the FT pad under the HT strap and the FB pad, under the kit's met2 resistor marker, so extraction gives one sky130_fd_pr__res_generic_m2 device for each fuse. The neck is kept 0.5 um in plan view from every met3 and met4 shape, against the kit's spacing of 0.3 um on both layers, so a blow cannot bridge up into the FB straps and pad, the VSSP band or the HT strap. Each of those stops 0.5 um short of the neck's foot or top.

## Header

The header has 80 fingers of 8.75 um (700 um) in four segments of 20 fingers. Each segment is drawn upright and placed turned by 90 degrees, so its met1 and met2 source and drain stripes run along the group and stop short of the column wires. Across the stripes, straps of met3 and met4 alternate source, drain, source, drain, source: the two drain straps reach down into the HT strap and the three source straps up into the VDD band. The gate bars at both ends of each segment reach down to one met1 HDRB line under the segments, which crosses the column wires. One n-well covers the four segments and runs to both side edges, where it merges with the neighbours' wells. A well tie runs along the top of each segment.

The pull-up MPU (0.84 um) sits above the last segment, under the first drain strap, which is carried up over it to take its drain. Its source joins the well tie.

The schematic's header line in cells/awakey_group.spice gives the drawn junctions: 40 drain and 44 source stripes of 0.29 by 8.75 um, with their full perimeters (Magic's convention, which the merged extraction reproduces).

## Program current

The program path is sized for the largest program current, at ff, 1.98 V and -20 C, a crossing that no sign-off corner covers. Every cut and strap of a fuse's own path is held to 40 mA, and the shared header, HT strap and bands also to 100 mA, the group's four-fuse peak. The program bench measured 35.8 mA in a fuse that programs alone in its group and 95.6 mA a group with four fuses programming, on the merged extraction of this drawing (Range crossings, Peak program current). Before MPROG was redrawn the figures were 35.5 and 93.2 mA.

The criterion is the kit's DCCURRENTDENSITY AVERAGE in sky130_fd_sc_hd__nom.tlef, applied to the peak. Electromigration follows the lifetime average current, which for a 2 us pulse seen a few times in a fuse's life is negligible, so the average figure applied to the peak is a conservative bound, and it is the only figure the kit gives for cuts. The figures are 0.36 mA a cut for mcon, 0.29 mA for via1, 0.48 mA for via2 and via3, 2.8 mA/um for met1 and met2 and 6.8 mA/um for met3 and met4. No file of the kit gives a figure for licon or li, so licon is held to the mcon figure. The li between stacked licons and mcons carries current only through its thickness and is not tabled.

Two metals drawn over the same shape and joined by cuts along its whole length count as parallel, with their figures added. This holds for the met1 and met2 of every source and drain stripe, which carry via1 along their length, and for the pads. The met2 next to the 0.14 um neck converges the whole current into the fuse by design, so the criterion applies to each pad from its first via2 row, 0.7 um below the neck at FB and 0.6 um above it at FT. From that row on, the FB pad's met2 and met3 are joined at every 0.4 um over their full 4.3 um width, and the FT pad's met2 is joined to the met3 and met4 of the HT strap over its 3.6 um.

Each MPROG half is three fingers of 10 um with 0.62 um source and drain stripes at a 0.77 um pitch, so every stripe takes two columns of licon, mcon, via1 and via2. Five met3 straps cross the half: FB, VSSP, FB, VSSP and FB from the top, each as tall as its rows of via2 (4, 6, 4, 5 and 3 rows) with the kit's 0.3 um between them. Under the straps of its own net a stripe's met2 widens from 0.58 to 0.68 um to enclose its two via2, while its neighbours keep 0.58 um. The FB straps run into the FB pad, and the VSSP straps carry via3 up into the VSSP band and reach the cell edge, where they join the neighbour's. No point of a stripe is more than 1.87 um from a strap of its own net.

Counts come from the drawing, by tests/layout/check_cuts.py (the cuts of cell 0 and of the four header segments), and widths from the script. The peaks are the sizing figures above, and a stripe's peak is its share of the current collected over its longest run to a strap.

| Path | Layer | Drawn | Capacity | Peak it carries | Met |
|---|---|---|---|---|---|
| VDD band | met3 and met4 | 7.5 um each | 102 mA | 100 mA, the group | yes |
| Header sources | via3 | 828 | 397 mA | 100 mA | yes |
| | met3 and met4 straps | 3 x 1.19 um each a segment | 48.6 mA a segment | 25 mA a segment | yes |
| | via2 | 396 | 190 mA | 100 mA | yes |
| | met1 and met2 stripes | 0.29 um each | 1.62 mA | 0.45 mA, collected over 1.6 um | yes |
| | via1 | 1188 | 345 mA | 100 mA | yes |
| | mcon | 1056 | 380 mA | 100 mA | yes |
| | licon | 1100 | 396 mA | 100 mA | yes |
| Header drains | licon | 1000 | 360 mA | 100 mA | yes |
| | mcon | 960 | 346 mA | 100 mA | yes |
| | via1 | 1080 | 313 mA | 100 mA | yes |
| | met1 and met2 stripes | 0.29 um each | 1.62 mA | 0.45 mA | yes |
| | via2 | 320 | 154 mA | 100 mA | yes |
| | met3 and met4 straps | 2 x 1.79 um each a segment | 48.7 mA a segment | 25 mA a segment | yes |
| | via3 | 704 | 338 mA | 100 mA | yes |
| HT strap | met3 and met4 | 4.0 um each | 54.4 mA | 40 mA, one fuse fed from every segment | yes |
| FT pad | via2 | 90 | 43.2 mA | 40 mA | yes |
| | met2, met3 and met4 from the first via2 row | 3.6 um each | 59.0 mA | 40 mA | yes |
| FB pad | met2 and met3 from the first via2 row | 4.3 um each | 41.3 mA | 40 mA | yes |
| | via2 | 250 | 120 mA | 40 mA | yes |
| FB straps, each half | met3 | 1.57 + 1.57 + 1.17 um | 29.3 mA | 20 mA | yes |
| MPROG drains | via2 | 88 | 42.2 mA | 40 mA | yes |
| | met1 and met2 stripes | 0.59 and 0.58 um | 3.28 mA | 1.98 mA, collected over 1.49 um | yes |
| | via1 | 248 | 71.9 mA | 40 mA | yes |
| | mcon | 216 | 77.8 mA | 40 mA | yes |
| | licon | 232 | 83.5 mA | 40 mA | yes |
| MPROG sources | licon | 232 | 83.5 mA | 40 mA | yes |
| | mcon | 216 | 77.8 mA | 40 mA | yes |
| | via1 | 248 | 71.9 mA | 40 mA | yes |
| | met1 and met2 stripes | 0.59 and 0.58 um | 3.28 mA | 2.49 mA, collected over 1.87 um | yes |
| | via2 | 88 | 42.2 mA | 40 mA | yes |
| VSSP straps, each half | met3 | 2.37 + 1.97 um | 29.5 mA | under 5 mA along them, from via2 to the via3 beside it | yes |
| VSSP straps, cell 0 | via3 | 108 | 51.8 mA | 40 mA | yes |
| VSSP band | met4 | 21.9 um | 149 mA | 100 mA, the group | yes |

The cut counts are totals for the cell, as the criterion asks, and tests/layout/check_cuts.py fails if any of them falls short. Note that the current does not share evenly between the stripes of a net. With three fingers a half, the inner drain stripe and the inner source stripe each carry two thirds of their half's 20 mA and the edge stripes one third, while every stripe of a net holds the same cuts. The inner stripes' licon, mcon and via1 then carry 0.23, 0.25 and 0.22 mA each, inside their figures, but their via2 carry 0.61 mA each against 0.48 mA. Held stripe by stripe, the via2 rows of both MPROG paths are therefore not met. Meeting them would take about 14 rows of via2 of each net instead of 11, which 10 um fingers cannot hold.

Redrawing MPROG for 40 mA made the cell 5 um taller, because the 84 via2 that each of its nets needs set its area. The group grew from 49.45 by 43.6 um to 49.45 by 48.6 um (2,156 to 2,403 um², 11.5% more), and the array of 4 by 8 groups from 0.069 to 0.077 mm². MPROG keeps its 30 um a half and 0.15 um length, and cells/awakey_cell.spice gives its drawn junctions.

## Systematic offset

The offset bench (benches/offset) copies the extracted netlist with a DC source in series with the gates of the inverter that drives Q in each cell, and bisects that source while the row powers up through each cell's own power gate on the decoder's PWSB edge. Nothing holds Q or QB. The figure is the source's value at the flip, in the table as the pull towards Q = 1. The earlier bench held Q and QB apart through switches until PWSB fell below 0.25 V, while the power gate already conducted. Both methods were run on the drawing described here, the old one from a copy of its deck (`signoff sim` of the group and of the tile with that deck, outside CI), the new one as sign-off runs it.

| Corner | Group, held | Group, free | Tile middle group, held | Tile middle group, free |
|---|---|---|---|---|
| tt | +0.019, +0.143, +0.143, +0.056 | -0.010, +0.101, +0.097, +0.017 | +0.127, +0.106, +0.106, +0.127 | +0.071, +0.063, +0.063, +0.071 |
| ss_cold | +0.011, +0.095, +0.095, +0.036 | -0.040, +0.082, +0.078, -0.013 | +0.085, +0.071, +0.071, +0.085 | +0.055, +0.055, +0.055, +0.048 |
| ff_hot | +0.027, +0.181, +0.181, +0.072 | -0.002, +0.074, +0.074, +0.021 | +0.161, +0.135, +0.135, +0.161 | +0.052, +0.044, +0.044, +0.048 |
| sf_hot | +0.014, +0.109, +0.109, +0.040 | -0.010, +0.086, +0.086, +0.013 | +0.097, +0.082, +0.082, +0.097 | +0.063, +0.055, +0.055, +0.059 |
| fs_cold | +0.018, +0.126, +0.126, +0.048 | -0.025, +0.097, +0.093, +0.002 | +0.112, +0.094, +0.094, +0.112 | +0.067, +0.063, +0.063, +0.063 |

Figures are in mV, cells 0 to 3, on Magic's unmerged extraction. The largest is 0.18 mV held and 0.10 mV free in the group, and 0.16 mV held and 0.071 mV free in the tile, against the 2 mV limit. The free figures of the group are `signoff sim signoff/awakey_group.toml offset` at each corner and those of the tile come from the sign-off of signoff/awakey_tile.toml in run F of the README. In the group alone the outer cells differ from the inner ones, while in the tile, with neighbours on every side, the cells differ by no more than two bisection steps of 3.8 uV. The free power-up needs ngspice's reltol at 1e-5, because at the default of 1e-3 the decision at ff_hot changed back and forth as the source moved by 1 mV (Design failures).

## Checks

signoff/awakey_group.toml signs the group off as an analog block: the kit's KLayout DRC deck and Magic's full rules, LVS against cells/awakey_group.spice and cells/awakey_cell.spice, extraction with capacitance (no wire resistance), and the offset bench on the extracted group at all five corners. signoff/awakey_tile.toml does the same for the tile against cells/awakey_tile.spice, where each column wire is one net through the three rows and each WL and PWSB line one net through the three groups. Both pass drc, lvs and pex (`signoff run ... --only drc,lvs,pex`). The group's drc takes about 7 s and the tile's about 35 s, with 12 s for its lvs. Neither rule set checks how far nsdm and psdm enclose diffusion and tap (nsd.5a and psd.5a, 0.125 um): the kit's KLayout deck has no such rule, and Magic does not see a GDS's implants. tests/layout/check_implant.py checks it instead, in the group and the tile (below). The nsdm round each p row's well tie is 0.66 by 0.65 um, 0.125 um round its 0.41 by 0.4 um tap; this implant alone changed since run F of the README, and Magic's extraction of the group is the same netlist, line for line, before and after it.

In signoff/awakey.toml the group is a drawn cell, so every bench that uses it simulates the extracted group. There it is Magic's extraction (`signoff extract`) with each transistor's parallel fingers merged into one multi-finger device, its widths and diffusion areas summed, and every capacitor kept (`make pex`, tools/merge_fingers.py, tested by tests/pex). signoff takes that netlist only if it matches the schematic. Magic gives 189 fingers, which become 83 devices: one for each device of the schematic, once the two halves of each MPROG and MREAD count as one, except the header, which is merged into ten bundles of 70 um (Range crossings, Finger merge). signoff/awakey_group.toml simulates Magic's netlist as it is.

tests/layout/run.sh draws the group and the tile and checks them:

| Check | What it holds |
|---|---|
| test_group.py | Every port labelled on metal in the top cell, four necks of 0.14 by 1.4 um, the cells mirrored in pairs, the core point-symmetric and the cell mirror-symmetric outside its column wires |
| check_symmetry.py | Q and QB of every cell carry equal wire area on every layer, in the group and in the tile's middle group, and the planted longer QB wire is refused |
| check_neck.py | Every neck at least the kit's spacing from met3 and met4 in plan view (the old geometry, with the HT strap over the neck's top 0.4 um, fails) |
| check_cuts.py | The cuts on each program path of cell 0 and the header against its peak, with no misses listed |
| check_implant.py | Every diffusion and tap under nsdm or psdm at least 0.125 um inside it (nsd.5a, psd.5a), except along a butting edge, and none under no implant, in the group and in the tile (the old well tie, 0.1 um above and below its tap, fails) |
| check_tile.py | Each column wire one met2 path from the tile's bottom to its top and each WL and PWSB line one met1 path across it, none joined to another |

Each check has known-answer cases, including broken layouts that it must refuse.

The planted fault tests/faults/layout_qb_wire.patch routes QB of one cell up to met3 and round the cell while its Q stays on li. The extracted group then has a systematic offset, and systematic_offset fails.

Antenna and density rules are not run on the group or the tile.
