# Cost of the whole-macro bench

The macro bench (benches/macro.sp) enrolls the critical row and column on transistors with the sequencer in ngspice's d_cosim, then reads the key back twice. Its netlist (benches/include/array_critical.sp, from tools/gen_array.py) holds about 1,600 transistors: the critical row and one cell of the critical column in every other row, with the header drivers, decoder, timer, columns, latches, reference and pin buffers. Every other cell is its MREAD device alone.

## Measured runs

All runs are at tt on the schematic netlist, one thread, on the machine of this session. CPU times are ngspice's own totals.

| Run | Simulated | Reads | Setup | Analysis | Notes |
|---|---|---|---|---|---|
| Guard reads, pulse-source clock, default trtol | 4 us | 10 | 72 s | 142 s | the bridge gave extra clock edges, so the reads are uneven |
| Guard reads, digital clock, trtol=1 | 6 us | 19 | about 70 s | 167 s | the bench as committed |
| Guard reads and the first row, Icarus clock | 26 us | about 55 | 64 s | 771 s | before the clock and trtol fixes; time reversal errors |
| Whole enrollment and both read-backs, nominal devices | 163 us | 320 | | about 72 min in all | the bench as committed, run directly in ngspice without mismatch |

A read costs about 9 s of CPU with the committed bench, because all 1,600 transistors are evaluated at each of the roughly 1,000 Newton iterations that a read needs, and device bypass saves little. An idle stretch costs about 8 ms an iteration as well. The first enrollment of the sequencer makes 32 fuse reads, about 220 state reads and 60 margin reads, and the bench reads the key back 64 times, so a whole run is about 370 reads, roughly an hour, against the bench's 15-minute budget. The cost of a power-up and of a program pulse has not been separated from that of the reads yet.

## Whole run at tt

The committed bench was run once to the end at tt with nominal devices (no mismatch sample), directly in ngspice outside sign-off. The sequencer finished enrollment at 143.7 us with ERRORS 0 and no row skipped, and the tester read the 23 simulated bits back with 0 errors at 5 kohm and again at 1 Mohm. The slowest of the 320 reads took 5.92 ns from RE to latched data (tools/macro_post.py on that run's data). Without mismatch the key is not random: column 15 powered up to 0 in every row and was blown. The Icarus shim printed 251 time reversal errors in that run, so a sign-off run of it would be void. The two mismatch samples started through `make macro` did not finish within this session.

## Consequence

The five corners with two samples each would need ten such runs, which do not fit CI's time, so the whole-macro rows stay in signoff/pending and the bench runs with `make macro CORNER=...` outside CI. The netlist must become several times cheaper before the bench can enter CI.
