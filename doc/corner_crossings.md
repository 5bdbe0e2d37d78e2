# Range crossings

Before the corners count as closed, the shortest bench of each block was run once outside CI at crossings of the specification's ranges that the five sign-off corners leave out. The runs used the committed benches and cells with the kit's model files for each combination, on the schematic netlists, with ngspice on one thread. The cell and group are covered by the offset and program benches, the header driver by the program bench, the decoder, timer, column, latch and reference by the state-read and read-path benches.

| Crossing | Models | offset | program: selected, unselected | state read | read path: field trip, margin trip |
|---|---|---|---|---|---|
| Fast and hot at low supply | ff, 1.62 V, 85 C, res and cap low | 0.0008 mV | 12.7 mA, 12.6 uA | 0 wrong | 1.61 kohm, 3.35 kohm |
| Slow and cold, passives low | ss, 1.62 V, -20 C, res and cap low | 0.0008 mV | 11.1 mA, 12.8 uA | 0 wrong | 1.51 kohm, 3.17 kohm |
| Fast and hot, passives high | ff, 1.98 V, 85 C, res and cap high | 0.0008 mV | 18.3 mA, 12.5 uA | 0 wrong | 2.17 kohm, 4.45 kohm |

Every block works at each crossing, and every read-path decision is right (intact reads 1, 5 kohm reads 0 in both modes, 3 kohm reads 1 in a margin read). The margin trip moves from 3.17 to 4.45 kohm over these crossings, so the band between a partly blown 3 kohm fuse and a 5 kohm one is narrowest here.

## Peak program current

The program current is largest at ff, 1.98 V and -20 C, which no sign-off corner covers. The program bench was run there once outside CI (`signoff sim signoff/awakey.toml program --corner ff_hot --at temp=-20`, schematic). Each of the four fuses of a group carries 20.3 mA before it blows and the group 81.2 mA, against 17.8 mA and 71.1 mA at ff_hot. The largest current in a fuse not to be blown is 22.6 uA there. The drawn group's HT strap, header source and drain metal and VSSP metal are sized for 23.3 mA a fuse and 93.3 mA a group, above these figures (Header group layout, Program current).

## Whole macro at the crossings

The whole-macro bench was run once at each of four crossings by `make crossings` (benches/crossings/macro_crossings.toml), with nominal devices, the header groups extracted and the rest schematic. The fourth crossing is the one of the peak program current.

| Crossing | Models | ERRORS | SKIPPED | Bit errors, both read-backs | Pulses | Slowest access |
|---|---|---|---|---|---|---|
| Fast and hot at low supply | ff, 1.62 V, 85 C, res and cap low | 0 | 0 | 0 | 8 | 5.20 ns |
| Slow and cold, passives low | ss, 1.62 V, -20 C, res and cap low | 0 | 0 | 0 | 10 | 8.54 ns |
| Fast and hot, passives high | ff, 1.98 V, 85 C, res and cap high | 0 | 0 | 0 | 5 | 4.88 ns |
| Fast and cold at high supply | ff, 1.98 V, -20 C, res and cap low | 0 | 0 | 0 | 13 | 3.69 ns |

Every crossing enrolled with ERRORS 0 and read the key back without error at 5 kohm and at 1 Mohm. The four runs shared the machine with a CI run at low priority, so their CPU times (97 to 106 minutes) say nothing about the bench's cost.
