# Cost of the whole-macro bench

The macro bench (benches/macro.sp) enrolls the critical row and column on transistors with the sequencer and the bench tester Verilated into ngspice's d_cosim, then reads the key back with blown fuses of 5 kohm and 1 Mohm. Its netlist (benches/include/array_critical.sp, from tools/gen_array.py) holds about 1,700 transistors: the four extracted header groups of row 7, one cell of column 15 in every other row, the header drivers, decoder, timer, columns, latches, reference and pin buffers. Every other cell is its MREAD device alone.

## Runs at the five corners

Each corner was run with its two fixed-seed mismatch samples by `signoff sim signoff/awakey.toml macro --corner CORNER -j 2`, all ten runs side by side on the 8 cores of this machine (load 10 to 13), with the header groups extracted and the rest schematic. CPU is ngspice's transient analysis time. Attempts are the program power-ups that each row needed, rows 0 to 7.

| Corner, sample | CPU (min) | Newton iterations | Reads | Pulses | Attempts | Enrollment done (us) | Slowest access (ns) |
|---|---|---|---|---|---|---|---|
| tt 1 | 47.2 | 272,736 | 232 | 7 | 1 1 1 1 2 1 1 1 | 127.2 | 5.78 |
| tt 2 | 46.7 | 267,266 | 224 | 7 | 1 1 1 1 1 1 1 1 | 123.8 | 6.11 |
| ss_cold 1 | 43.7 | 323,637 | 256 | 5 | 1 5 1 1 1 1 1 1 | 132.8 | 10.45 |
| ss_cold 2 | 44.4 | 340,717 | 264 | 10 | 1 1 1 3 1 1 2 3 | 147.7 | 11.31 |
| ff_hot 1 | 47.3 | 288,478 | 248 | 8 | 1 1 1 1 1 1 1 4 | 136.3 | 3.69 |
| ff_hot 2 | 46.5 | 290,896 | 240 | 11 | 1 1 1 1 1 1 1 3 | 139.8 | 3.85 |
| sf_hot 1 | 45.8 | 273,256 | 232 | 7 | 1 2 1 1 1 1 1 1 | 127.2 | 7.17 |
| sf_hot 2 | 47.5 | 283,599 | 240 | 9 | 1 1 1 1 1 1 1 3 | 135.2 | 7.65 |
| fs_cold 1 | 48.5 | 311,491 | 248 | 11 | 1 1 1 1 1 1 1 4 | 143.2 | 7.15 |
| fs_cold 2 | 50.3 | 327,193 | 272 | 10 | 1 1 2 1 1 1 1 6 | 151.1 | 7.63 |

Every run ended with ERRORS 0, SKIPPED 0 and 0 bit errors in both read-backs, and each run log holds the enrolled key of its sample. No time reversal error was printed.

A run costs 44 to 50 minutes of CPU, against the bench's budget of 20 minutes (30 at the very most), so macro_cpu_budget stays in signoff/pending. About 1,000 Newton iterations are spent on each read and each costs about 10 ms at this load, where a quiet machine gives 5 to 10 ms. A run makes 224 to 272 reads: 32 guard reads, 20 state reads a row for the five power-ups, 4 margin reads for each attempt, and 24 read-back reads.

Most rows need one program attempt. A row that holds a cell within about a millivolt of balance needs more, because the bench's power-up noise (see Design failures, A near-balanced cell could never be blown) gives that cell a fresh state at each attempt, and the sequencer pulses it only when it reads 0. Row 7, with 16 simulated cells, needed up to six.

## Attempts to cut the cost

| Attempt | Effect on a read | Kept |
|---|---|---|
| Lumped loads for the cells and drivers that are not simulated, stub cells of MREAD alone | about 1,700 transistors instead of the whole array's | yes |
| Truncation tolerance back to 7 (XSPICE sets 1), with time-step restarts at the latch decisions | about half the iterations | yes |
| KLU with a pivot threshold of 0.1 | 2.3 times less CPU than Sparse | yes |
| The fifth power-up's state reads taken as the first attempt's | 4 reads and one power-up less a row | yes |
| Gear integration | 44% more iterations on a 3 us window | no |
| Device bypass | little | on |

Cutting more devices does not reach a factor of 2: the groups, columns and header drivers that remain are on the read path of every read. The bench needs either fewer reads per enrollment, which the sequencer's procedure sets, or a cheaper solver.

## Memory

Each run holds about 1.6 GB, mostly the kit's models. Ten runs beside seven short benches filled the machine's 24 GB once and one run was killed, so keep sign-off's -j at 8 on this machine.
