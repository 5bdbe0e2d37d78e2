# Cost of the whole-macro bench

The macro bench (benches/macro.sp) enrolls the critical row and column on transistors with the sequencer and the bench tester Verilated into ngspice's d_cosim, then reads the key back with blown fuses of 5 kohm and 1 Mohm. Its netlist (benches/include/array_critical.sp, from tools/gen_array.py) holds about 1,700 transistors: the four extracted header groups of row 7, one cell of column 15 in every other row, the header drivers, decoder, timer, columns, latches, reference and pin buffers. Every other cell is its MREAD device alone.

## Runs at the five corners

These runs (run C) simulated Magic's extraction of the groups with a device a finger and restarted the time step on both edges of the two probes; the bench has since changed (see Merged fingers below). Each corner was run with its two fixed-seed mismatch samples by `signoff sim signoff/awakey.toml macro --corner CORNER -j 2`, all ten runs side by side on the 8 cores of this machine (load 10 to 13), with the header groups extracted and the rest schematic. CPU is ngspice's transient analysis time. Attempts are the program power-ups that each row needed, rows 0 to 7.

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

## Merged fingers and rising-edge restarts

Two changes made after run C:

- The groups are Magic's extraction with each transistor's parallel fingers merged into one multi-finger device (make pex, tools/merge_fingers.py; doc/layout.md). A group had 74 devices instead of 153, so the four groups of row 7 lost 316 devices and their inner body nodes. Since the group was redrawn to tile, its header has 80 fingers and is merged into bundles of at most 70 um, because one 700 um device doubled the current in a fuse not to be blown (doc/failures.md); a group now has 83 devices against Magic's 213 fingers.
- The two step-restart probes pass their rising edges only, through a toggle flip-flop: the timer and SAE falling back need no restart.

Trial on the first 15 us of the tt sample 1 deck (32 guard reads and 9 state reads of row 0, one ngspice alone or beside four others, counted in iterations, which the machine's load does not change):

| Deck | Newton iterations | Accepted time points | CPU | Reads against the first deck |
|---|---|---|---|---|
| Run C's deck | 41,887 | 8,000 | 193 s alone | - |
| Fingers merged | 41,909 | 7,988 | 144 s, alone for most of it | DONE within 40 ps; one state read of the row 0 cell differs |
| and rising-edge restarts | 40,796 | 7,413 | (beside four others) | DONE within 33 ps of the merged deck, same DOUT |

The one differing state read is of row 0's simulated cell, which sits within the power-up noise of balance; its five power-ups are a majority vote.

Whole runs at tt with both changes, `signoff sim signoff/awakey.toml macro --corner tt -j 2` with the bench and netlists of commit be524fe, the two samples side by side with little else running (one short trial for their first minutes):

| Sample | CPU (min) | Newton iterations | Reads | Pulses | Enrollment done (us) | Slowest access (ns) |
|---|---|---|---|---|---|---|
| 1 | 31.5 | 283,489 | 240 | 8 | 132.9 | 5.78 |
| 2 | 31.0 | 280,444 | 240 | 7 | 130.6 | 6.10 |

Both ended ERRORS 0, SKIPPED 0 and 0 bit errors. The enrolled keys differ from run C's. The kit's mismatch is a random draw for each device instance and the merged groups have fewer instances, so the same seed gives the cells other draws, another die of the same population; this was not traced draw by draw. At 6.7 ms an iteration at that load, a run is still about 31 minutes of CPU, over the 20-minute budget.

Whole runs at the five corners in CI (.ci/run on a clean clone of commit be524fe, `signoff run` with -j 11 on 8 cores, the ten macro runs side by side with one short bench):

| Corner, sample | CPU (min) | Newton iterations | Reads | Pulses | Enrollment done (us) | Slowest access (ns) | Bit errors |
|---|---|---|---|---|---|---|---|
| tt 1 | 45.7 | 283,489 | 240 | 8 | 132.9 | 5.78 | 0 |
| tt 2 | 46.8 | 280,444 | 240 | 7 | 130.6 | 6.10 | 0 |
| ss_cold 1 | 46.2 | 297,098 | 232 | 8 | 129.5 | 10.46 | 0 |
| ss_cold 2 | 51.8 | 325,654 | 256 | 11 | 146.6 | 11.30 | 0 |
| ff_hot 1 | 47.5 | 270,245 | 232 | 9 | 131.8 | 3.69 | 0 |
| ff_hot 2 | 44.4 | 259,530 | 224 | 6 | 121.5 | 3.85 | 0 |
| sf_hot 1 | 49.9 | 289,999 | 248 | 9 | 138.6 | 7.19 | 2 |
| sf_hot 2 | 46.1 | 276,880 | 240 | 9 | 135.2 | 7.64 | 0 |
| fs_cold 1 | 49.7 | 298,760 | 248 | 9 | 138.6 | 7.15 | 0 |
| fs_cold 2 | 46.4 | 283,621 | 240 | 10 | 137.5 | 7.62 | 0 |

The tt runs took exactly the iterations of the quiet runs above, so the CPU per iteration grew from 6.7 ms to 9.7 and 10.0 ms with the machine's load (its memory and caches shared by eleven runs). Every run ended ERRORS 0; sf_hot sample 1 read back 2 bit errors (see Design failures, Power-up decided by the integration, not by the cell, and Power-up step governor below). The sf_hot sample 1 deck, run again by ngspice alone with more nodes saved, took 23.8 minutes of CPU. With -j 11 the ten runs share the cores instead of running in two waves, and .ci/run took 68 minutes instead of 105.

## Power-up step governor

The sf_hot sample 1 bit errors of the CI run above came from the integration, not the cell: with ngspice's charge tolerance the step on a regenerating pair is not limited, and a near-balanced pair rang for up to 92 ns (see Design failures, Power-up decided by the integration, not by the cell). The bench now holds the step near 50 ps for 7 ns after each PWSEN rise (benches/include/step_governor.sp). On the first 15 us of the sf_hot sample 1 deck it took 40,166 Newton iterations against 39,388, with the same reads and DONE within 11 ps; chgtol 1e-15 took 55,349.

Run E: the ten runs with the governor, `signoff sim signoff/awakey.toml macro --corner tt,ss_cold,ff_hot,fs_cold -j 8` and `--corner sf_hot -j 2` on 2026-12-24, side by side on the 8 cores with one or two other ngspice runs. The sf_hot pair ran from a copy of the project whose bench also saved the column 6 cell's nodes and printed two probes' events; saving nodes does not change the path under signoff (the sf_hot sample 1 deck gave 289,999 iterations with and without them).

| Corner, sample | CPU (min) | Newton iterations | Reads | Pulses | Enrollment done (us) | Slowest access (ns) | Bit errors |
|---|---|---|---|---|---|---|---|
| tt 1 | 44.8 | 271,086 | 224 | 6 | 121.5 | 5.78 | 0 |
| tt 2 | 47.1 | 290,626 | 240 | 7 | 130.6 | 6.10 | 0 |
| ss_cold 1 | 48.5 | 301,600 | 232 | 7 | 127.2 | 10.43 | 0 |
| ss_cold 2 | 49.0 | 312,765 | 240 | 7 | 130.6 | 11.27 | 0 |
| ff_hot 1 | 44.3 | 276,072 | 232 | 7 | 127.2 | 3.69 | 0 |
| ff_hot 2 | 44.1 | 271,262 | 224 | 6 | 121.5 | 3.85 | 0 |
| sf_hot 1 | 44.1 | 268,024 | 224 | 6 | 121.5 | 7.19 | 0 |
| sf_hot 2 | 43.0 | 265,969 | 224 | 7 | 123.8 | 7.64 | 0 |
| fs_cold 1 | 46.7 | 284,448 | 232 | 6 | 124.9 | 7.15 | 0 |
| fs_cold 2 | 46.1 | 286,379 | 240 | 8 | 132.9 | 7.63 | 0 |

Every run ended ERRORS 0 and 0 bit errors. The ten runs took 1.3% fewer iterations in all than the CI runs above; their keys, and so their reads and program attempts, changed too, so this is not the governor's cost alone. The keys differ from the earlier runs', because cells that rang now follow their mismatch.

CI on commit 5670aa5 (.ci/run on a clean clone, `signoff run` with -j 11) repeated the ten runs with exactly the iterations above and 0 bit errors in each, at 47.8 to 53.1 minutes of CPU a run; .ci/run took 64 minutes.

## Run F, the tiling group

Run F is .ci/run on a clean clone of commit f1fa9d5 (2026-12-25, -j 11), with the group redrawn to tile, MPROG in three 10 um fingers a half, the header merged in 70 um bundles, the array line loads of the critical netlist from the extracted tile (a bitline 125 fF outside row 7 against 30 fF before) and a power-up noise current of 18.7 nA (from 42 nA, with the gate-series offset). The tile's and the comparison test's runs finished before the macro runs started, so the ten runs shared the machine only with the other benches of signoff/awakey.toml.

| Corner, sample | CPU (min) | Newton iterations | Reads | Pulses | Enrollment done (us) | Slowest access (ns) | Bit errors |
|---|---|---|---|---|---|---|---|
| tt 1 | 37.8 | 322,390 | 278 | 10 | 144.3 | 5.79 | 0 |
| tt 2 | 35.3 | 281,447 | 246 | 9 | 128.4 | 6.11 | 0 |
| ss_cold 1 | 35.0 | 298,672 | 246 | 7 | 123.8 | 10.44 | 0 |
| ss_cold 2 | 36.8 | 304,824 | 254 | 8 | 129.5 | 11.29 | 0 |
| ff_hot 1 | 33.6 | 277,475 | 246 | 8 | 126.1 | 3.70 | 0 |
| ff_hot 2 | 34.3 | 279,843 | 246 | 7 | 123.8 | 3.85 | 0 |
| sf_hot 1 | 35.1 | 277,852 | 246 | 9 | 128.4 | 7.17 | 0 |
| sf_hot 2 | 34.2 | 276,361 | 246 | 9 | 128.4 | 7.63 | 0 |
| fs_cold 1 | 34.8 | 278,152 | 246 | 6 | 121.5 | 7.15 | 0 |
| fs_cold 2 | 36.4 | 294,777 | 262 | 9 | 135.2 | 7.63 | 0 |

Every run ended ERRORS 0 and SKIPPED 0 with 0 bit errors. The iterations are those of run E within 10%, while the CPU a run fell from 48 to 53 minutes in the CI run of commit 5670aa5 to 34 to 38 minutes, so the CPU an iteration fell by about a quarter. The cause was not isolated: the bench's netlist changed little (83 devices a group against 74), and the machine or its load may differ between the two runs, so this is not counted as an attempt. Reads and pulses are counted from the bench's own log and the post-processing (post.log). .ci/run took 50 minutes.

## Run G, the same deck again

Run G is .ci/run on a clean clone of commit 2a9c629 (2026-12-25, -j 11), which differs from run F's commit only in README, doc/ and the text of signoff/pending, so the ten macro runs simulated the same decks. All three configurations ended SIGNOFF PASS, every run with 0 bit errors, and .ci/run took 74 minutes on 8 cores, against 50 in run F and within the 75-minute bound by one minute. ngspice's transient analysis time was 50.0 to 57.1 minutes a run (tt 57.1 and 50.1, ss_cold 54.2 and 52.9, ff_hot 52.6 and 51.0, sf_hot 50.1 and 50.5, fs_cold 50.0 and 54.2), and signoff's spec item took 3,566 s. Iterations, reads and pulses were not kept from this run. The same decks cost about half as much CPU again as in run F, so the CPU a run varies with the machine's state by that much; the cause was not isolated.

## Run H, the same deck on a slower machine

Run H is .ci/run on a clean clone of commit f024ebb (2026-12-26, -j 11). Against run F's commit the drawing changed only in the nsdm round the p rows' well ties, which leaves Magic's extraction of the group the same netlist, so the ten macro runs simulated the same decks. All three configurations ended SIGNOFF PASS, faults 5 of 5, every macro run with 0 bit errors, and tests/pex/compare.sh held 56 figures within 10% with its one listed miss. Each macro run took exactly the Newton iterations of run F, while ngspice's transient analysis time was 58.1 to 67.3 minutes a run (tt 67.3 and 60.7, ss_cold 62.3 and 61.9, ff_hot 60.8 and 58.1, sf_hot 59.9 and 58.9, fs_cold 58.6 and 62.8); signoff's spec item took 4,243 s and .ci/run 91 minutes on 8 cores, over the 75-minute bound. After it, on the idle machine, a copy of run H's tt sample 1 deck stopped at 15 us, ngspice alone, took 41,952 iterations and 256 s of transient analysis time, against 144 s for 41,909 iterations in the trial under Merged fingers and rising-edge restarts. So each iteration cost about 1.8 times as much even with nothing else running; the cause lies outside the decks and was not isolated.

Run I is .ci/run on a clean clone of commit 257eee1 (2026-12-26), which against f024ebb changed only documents and the layout checks' tests. All three configurations ended SIGNOFF PASS, faults 5 of 5, every macro run with 0 bit errors and compare.sh 56 figures within 10% with its one listed miss. The macro runs again took run F's iterations exactly, at 53.9 to 63.9 minutes of transient analysis time a run (tt 63.9 and 57.4, ss_cold 60.5 and 60.0, ff_hot 53.9 and 57.0, sf_hot 55.3 and 56.9, fs_cold 55.9 and 56.6); signoff's spec item took 4,014 s and .ci/run 85 minutes on 8 cores, over the 75-minute bound.

## Attempts to cut the cost

| Attempt | Effect on a read | Kept |
|---|---|---|
| Lumped loads for the cells and drivers that are not simulated, stub cells of MREAD alone | about 1,700 transistors instead of the whole array's | yes |
| Truncation tolerance back to 7 (XSPICE sets 1), with time-step restarts at the latch decisions | about half the iterations | yes |
| KLU with a pivot threshold of 0.1 | 2.3 times less CPU than Sparse | yes |
| The fifth power-up's state reads taken as the first attempt's | 4 reads and one power-up less a row | yes |
| Gear integration | 44% more iterations on a 3 us window | no |
| Device bypass | little | on |
| Parallel fingers of the extracted groups merged | a quarter less CPU an iteration, the same iterations | yes |
| Step restarts on rising probe edges only | 7% fewer accepted time points, 3% fewer iterations | yes |
| Tester edges of 1 ns instead of 200 ps | 6% fewer iterations, but the pin buffers' edges changed and DONE moved by up to 175 ps | no |
| reltol 2e-3 | 28% fewer iterations, but DONE moved by up to 170 ps | no |
| Time step 10 ns in .tran, itl4 40, rshunt 1e12 | no fewer iterations | no |
| Power-up step governor (for correct power-ups, not for cost) | 2% more iterations over the first 15 us; 1.3% fewer over ten whole runs, whose keys changed | yes |
| chgtol 1e-15 (for correct power-ups) | 41% more iterations over the first 15 us | no |

Cutting more devices does not reach a factor of 2: besides the merged fingers, the groups, columns and header drivers that remain are on the read path of every read. The bench needs either fewer reads per enrollment, which the sequencer's procedure sets, or a cheaper solver.

## Memory

Each run holds about 1.6 GB, mostly the kit's models. Ten runs beside seven short benches filled the machine's 24 GB once and one run was killed, so keep sign-off's -j at 8 on this machine.
