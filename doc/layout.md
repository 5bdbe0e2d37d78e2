# Header group layout

The header group is drawn by layout/awakey_group.py, a short klayout.db script that writes build/gds/awakey_group.gds from the kit's layers with one transistor routine of its own. Run it with the kit's Python (`make gds`). The GDS is not committed. layout/plot_group.py draws doc/awakey_group.png from it.

![Drawn header group](awakey_group.png)

The group is 50.0 by 43.5 um (2,175 um², signoff's figure for the cell). Its four cells sit along the bottom at a 12 um pitch, mirrored in pairs, so like column wires and supply collectors meet at every shared edge. The VSSP band on met4 lies over the cells, the HT strap on met3 and met4 runs between the cells and the header, and the VDD band on met3 and met4 lies above the 700 um header, whose 20 fingers run along the group.

## Cell

Each cell is mirror-symmetric about its vertical axis except for its own column wires (IN_LOW on one edge, BL on the other). The pair, the two tri-states TA and TB and the discharge devices are drawn as an upper half and that half turned by 180 degrees, so every shape of Q has a twin of QB at the same distance from every other net, and Q and QB cross without a via. TB is TA's twin with its enable on IN_HIGH, which the group ties to VDD. MPROG and MREAD are split into two halves on either side of the core.

The fuse is a met2 neck, 0.14 by 1.4 um, between the FT pad under the HT strap and the FB pad, under the kit's met2 resistor marker, so extraction gives one sky130_fd_pr__res_generic_m2 device for each fuse. Every port of the group is labelled on metal in the top cell, and Q and QB of each cell carry labels (X0/Q, X0/QB) so that benches can probe them in the extracted netlist as x0_q and x0_qb.

## Program current

The group's metal is sized for the largest program current, at ff, 1.98 V and -20 C, a crossing that no sign-off corner covers. The widths and their capacity, at the average current densities of the kit's sky130_fd_sc_hd__nom.tlef (met3 and met4 6.8 mA/um, via2 0.48 mA a cut), are:

| Path | Drawn | Capacity | Peak it carries |
|---|---|---|---|
| VDD band | met3 and met4, 7.2 um each | 97.9 mA | 93.3 mA, the group |
| Header drain straps into HT | met3 and met4, 2.6 um each | 35.4 mA | 18.7 mA each |
| HT strap | met3 and met4, 6 um each | 81.6 mA | 23.3 mA, one fuse, between straps |
| FT pad | 91 via2 | 43.7 mA | 23.3 mA |
| FB pad to FB straps | 54 via2 | 25.9 mA | 23.3 mA |
| MPROG straps, each half | met3, 2 x 1 um | 13.6 mA | 11.7 mA |
| VSSP band | met4, 17.1 um | 116 mA | 93.3 mA, the group |

The program bench takes the group's wiring resistance from these shapes, with the sheet and cut resistances of the same tlef: 0.10 ohm of VDD and 0.12 ohm of VSSP a group, 0.32 ohm at FT and 0.46 ohm at FB a fuse.

## Checks

signoff/awakey_group.toml signs the group off as an analog block: the kit's KLayout DRC deck and Magic's full rules, LVS against cells/awakey_group.spice and cells/awakey_cell.spice, extraction with capacitance (no wire resistance), and the offset bench on the extracted group at all five corners. In signoff/awakey.toml the group is a drawn cell, so every bench that uses it, the whole-macro bench too, simulates the extracted group. There it is Magic's extraction (`signoff extract`) with each transistor's parallel fingers merged into one multi-finger device, its widths and diffusion areas summed, and every capacitor kept (`make pex`, tools/merge_fingers.py, tested by tests/pex). signoff takes that netlist only if it matches the schematic. Magic gives 153 fingers, which become 74 devices, as many as the schematic has once the two halves of each MPROG and MREAD count as one. Against a device a finger it cut the CPU of a stretch of the whole-macro bench by a quarter, with DONE within 40 ps on every read (doc/macro_timing.md). signoff/awakey_group.toml simulates Magic's netlist as it is.

The planted fault tests/faults/layout_qb_wire.patch routes QB of one cell up to met3 and round the cell while its Q stays on li. The extracted group then has a systematic offset, and systematic_offset fails. tests/layout/run.sh draws the group, checks its ports, fuse necks and symmetry, and checks that a longer QB wire is refused.

Antenna and density rules are not run on the group.
