# Range crossings

Before the corners count as closed, the shortest bench of each block was run once outside CI at crossings of the specification's ranges that the five sign-off corners leave out. The runs used the committed benches and cells with the kit's model files for each combination, on the schematic netlists, with ngspice on one thread. The cell and group are covered by the offset and program benches, the header driver by the program bench, the decoder, timer, column, latch and reference by the state-read and read-path benches.

| Crossing | Models | offset | program: selected, unselected | state read | read path: field trip, margin trip |
|---|---|---|---|---|---|
| Fast and hot at low supply | ff, 1.62 V, 85 C, res and cap low | 0.0008 mV | 12.7 mA, 12.6 uA | 0 wrong | 1.61 kohm, 3.35 kohm |
| Slow and cold, passives low | ss, 1.62 V, -20 C, res and cap low | 0.0008 mV | 11.1 mA, 12.8 uA | 0 wrong | 1.51 kohm, 3.17 kohm |
| Fast and hot, passives high | ff, 1.98 V, 85 C, res and cap high | 0.0008 mV | 18.3 mA, 12.5 uA | 0 wrong | 2.17 kohm, 4.45 kohm |

Every block works at each crossing, and every read-path decision is right (intact reads 1, 5 kohm reads 0 in both modes, 3 kohm reads 1 in a margin read). The margin trip moves from 3.17 to 4.45 kohm over these crossings, so the band between a partly blown 3 kohm fuse and a 5 kohm one is narrowest here.

## Peak program current

The program current is largest at ff, 1.98 V and -20 C, which no sign-off corner covers. You run the program bench there with

    signoff sim benches/crossings/program_crossing.toml program --corner ff_cold_high_supply

which simulates the merged extraction of the drawn group that signoff/awakey.toml uses, and holds its two rows at 8 mA and 50 uA. The bench programs a group of four fuses, a group that blows two fuses beside a cell at 1 with IN_LOW low, and a group that blows one fuse alone.

| Figure | Merged extraction | Unmerged extraction | Schematic |
|---|---|---|---|
| Selected fuse, four programming (least) | 23.89 mA | 23.91 mA | 20.3 mA |
| Fuse programming alone (peak) | 35.84 mA | 35.87 mA | not run |
| Group of four (peak) | 95.57 mA | 95.66 mA | 81.2 mA |
| Fuse not to be blown (largest) | 14.38 uA | 15.41 uA | 22.6 uA |

Both extracted columns come from runs on 2026-12-25 of the program bench with the lone fuse case, on Magic's extraction of the group as drawn for tiling, with MPROG in three 10 um fingers a half. The merged netlist is the one that `make pex` writes (`tools/merge_fingers.py --width HDRB=70`, the header in bundles of 70 um, see Finger merge below); the unmerged one is Magic's netlist as extracted (`-D pex=build/extracted/awakey_group.spice`). The two agree within a tenth on every figure. Every selected fuse blew and no other did. Earlier runs on the group drawn at commit 5ecd9d0, before the redraw, gave 23.31 mA, 35.48 mA, 93.22 mA and 12.07 uA merged and 23.34 mA, 35.54 mA, 93.35 mA and 11.14 uA unmerged; there the largest unselected current flowed when the header of the two-fuse group turned off (4.6 us). The schematic column is an earlier run (`signoff sim signoff/awakey.toml program --corner ff_hot --at temp=-20`) of the bench without the lone fuse.

A fuse that programs alone sees far less header drop than one of four, so it carries 35.8 mA, half as much again as a fuse of a full group. The program path of the drawn group is held to 40 mA a fuse and 100 mA a group (Header group and array tile layout, Program current), above both peaks.

### Finger merge

Magic extracts every finger of a drawn transistor as its own device, and `make pex` merges the parallel fingers into multi-finger devices to save CPU in the whole-macro bench. The kit's transistor cards use the BSIM4 body-resistance network with fixed resistors (rbodymod 1, 50 ohm each), which are the same for an instance of one finger and for one of many. A merged device of nf fingers therefore has nf times the body resistance of its fingers in parallel. With the header merged into one device of 20 fingers, the model's inner body node swings by 12 mV when HDRB moves at header turn-on, against 0.6 mV with the body resistors at 2.5 ohm (50 ohm over 20, set by `alter` in a copy of the deck), and the swing reaches HT through the drain junction. The program bench at tt then gave 15.8 uA in a fuse not to be blown against 8.2 uA on the unmerged netlist, with the selected current unchanged. The same device with its body resistors at 2.5 ohm gave 8.16 uA, and the merged netlist with the header's twenty extracted fingers put back gave 8.15 uA.

The merge therefore bundles the fingers on HDRB into devices of at most 70 um (`--width HDRB=70`). At tt the unselected current stays within 3% of the unmerged figure up to a body resistance of 10 ohm over the whole header, and rises by 11% at 12.5 ohm, so ten bundles (5 ohm) leave a margin of two. A single header instance of many fingers in the schematic netlist has the same fault, so the schematic figure of 22.6 uA above is probably high for the same reason (not run again). The other merged devices (MPROG, MREAD and the power gate) keep one device each.

| Netlist of the group at commit 5ecd9d0 | Devices | unselected_ua at tt | readpower CPU at tt |
|---|---|---|---|
| Unmerged | 153 | 7.89 | 155 s |
| Header in 10 devices of 70 um | 83 | 7.78 | 132 s |
| One header device | 74 | 15.75 | 129 s |

The CPU column comes from one readpower run of each netlist on one thread, the three at once on a shared machine, so it gives the order and not the exact cost. The bundles keep about 90% of the CPU that the merge saves in these reads, where every header of the row switches. Header bundles of 35 um gave 7.85 uA.

### Comparison of the two netlists

`bash tests/pex/compare.sh` runs the program, offset and powerup benches that signoff/awakey.toml names at tt on the merged netlist (build/pex) and on Magic's unmerged extraction of the same GDS, and fails when any printed figure differs by more than a tenth of the larger magnitude. Figures that can sit near zero (the offsets and the power-up split, in mV) count as at least 0.2 mV, a tenth of the offset limit, so they are held to 0.02 mV. The powerup bench runs once at nominal and then over 50 fixed-seed mismatch samples on each netlist, which is fewer than the row's 200 to keep the test at about 5 minutes. The kit draws mismatch once an instance, so the two netlists get different draws, and their mean fractions of ones agree only within a standard error of about 0.05, the size of the tolerance.

On the group of commit 5ecd9d0 with the 70 um bundles, and with the offset bench that bisects a source in series with one gate (benches/offset/run.sh), the test passed with all 57 figures within 2% (unselected_ua 7.78 against 7.89 uA, offset_mv at most 0.1011 against 0.1049 mV, mean ones 0.475 against 0.465). It took 308 s of wall time and about 9 minutes of CPU on two threads. With one header device it failed on the six unselected currents of the groups that program (15.7 against 7.9 uA).

## Whole macro at the crossings

The whole-macro bench was run once at each of four crossings by `make crossings` (benches/crossings/macro_crossings.toml), with nominal devices, the header groups extracted and the rest schematic. The fourth crossing is the one of the peak program current.

| Crossing | Models | ERRORS | SKIPPED | Bit errors, both read-backs | Pulses | Slowest access |
|---|---|---|---|---|---|---|
| Fast and hot at low supply | ff, 1.62 V, 85 C, res and cap low | 0 | 0 | 0 | 8 | 5.20 ns |
| Slow and cold, passives low | ss, 1.62 V, -20 C, res and cap low | 0 | 0 | 0 | 10 | 8.54 ns |
| Fast and hot, passives high | ff, 1.98 V, 85 C, res and cap high | 0 | 0 | 0 | 5 | 4.88 ns |
| Fast and cold at high supply | ff, 1.98 V, -20 C, res and cap low | 0 | 0 | 0 | 13 | 3.69 ns |

Every crossing enrolled with ERRORS 0 and read the key back without error at 5 kohm and at 1 Mohm. The four runs shared the machine with a CI run at low priority, so their CPU times (97 to 106 minutes) say nothing about the bench's cost.
