# Awakey

Awakey is a 128-bit identity-key macro for SKY130. Its 8 by 16 array of hybrid cells powers up to a random state set by device mismatch, and at wafer test that state is burnt into a met2 fuse inside each cell, so the camera reads the same key at every supply, temperature and power-up. It runs from 1.62 to 1.98 V over -20 to 85 C and delivers a 4-bit word within 15 ns of read enable. The circuits are hand-written SPICE on the kit's devices, and the enrollment sequencer is synthesisable SystemVerilog.

```
            A[4:2]  PWSEN                 VDD
              |       |                    |
        +-----v-------v-----+     +--------+---------+   x 32 header groups
        | awakey_decoder    |WL   | awakey_group      |   (8 rows x 4 groups)
        | 3-to-8 NAND,      |---->|  header 700 um    |
        | WL and PWSB       |PWSB |  pull-up          |
        | drivers           |---->|  4 x awakey_cell  |--FB--fuse--HT
        +-------------------+     |   pair, TA, TB,   |
   RE, A[1:0],  +-------------+   |   MPROG, MREAD    |--VSSP
   SRD, PGM --->| awakey_timer|   +--------+---------+
                | self-timed  |HDREN       | BL[15:0]      PROG[15:0]
                +--+-------+--+--> header  v                  |
                   | SAE   | P, GSEL  drivers +---------------v------+
                   |       +----------------->| awakey_column x 4    |
                   |                          | predischarge, keeper |
                   |                          | (MARGIN), 4:1 mux,   |
                   |                          | IN_LOW drivers       |
                   |                          +----------+-----------+
                   |          awakey_reference           | SA
                   |          VREF = VDD/4 -------+      |
                   |                              v      v
                   +------------------------> awakey_sense x 4 --> DOUT[3:0], DONE
```

The enrollment sequencer awakey_enroll (rtl/) drives the macro's pins at wafer test and passes the field read port through otherwise. The datasheet in doc/datasheet.md gives the pins and the production programming procedure.

## Results

The figures below come from sign-off runs on this repository. The header group is drawn (doc/layout.md), and signoff puts its extracted netlist, with wire capacitance and no wire resistance, in place of its schematic in every bench that uses it, the whole-macro bench too. In signoff/awakey.toml that netlist is Magic's with each transistor's parallel fingers merged into one device (make pex); signoff/awakey_group.toml simulates Magic's as it is. Every other block is its schematic. The model rows come from the model, with parameters from the same block runs. Each row holds at the five corners (tt; ss_cold at 1.62 V and -20 C; ff_hot at 1.98 V and 85 C; sf_hot at 1.62 V and 85 C; fs_cold at 1.62 V and -20 C) unless its limit names one corner.

| Row | Limit | Worst figure | Where | Source and run |
|---|---|---|---|---|
| Systematic power-up offset | at most 2 mV | 0.185 mV | ff_hot | extracted group, bench offset, run A |
| Systematic power-up offset, group configuration | at most 2 mV | 0.187 mV | ff_hot | extracted group, bench offset, run B |
| Fraction of ones, 200 mismatch power-ups | 0.40 to 0.60 | 0.505 | tt | extracted group, bench powerup, run A |
| Current in each selected fuse | at least 8 mA | 12.4 mA | ss_cold | extracted group with the drawing's wiring resistance, bench program, run A |
| Current in any fuse not to be blown | at most 50 uA | 9.97 uA | ff_hot | as above, run A |
| Supply current, reads at 10 MHz | at most 1 mA | 0.431 mA | tt | extracted group, bench readpower (critical row and column), run A |
| Whole macro at tt, bit errors over both samples and both blown values | 0 | 0 | tt | extracted groups (fingers merged), bench macro, run E |
| Whole macro, bit errors | 0 | 0 (ERRORS 0 in all ten runs) | every corner, 2 samples | extracted groups (fingers merged), bench macro with the power-up step governor, run E |
| Whole macro, read enable to latched data | at most 15 ns | 11.27 ns | ss_cold, sample 2 | extracted groups (fingers merged), bench macro, run E |
| Model read access against the transistor read path | at most 15 % | 0.054 % | sf_hot | model and extracted group, bench model, run A |
| Model fraction of ones over 100 dies (own row) | 0.40 to 0.60 | 0.503 | tt | model, bench keystats, run A |
| Mean inter-chip Hamming distance over 100 dies (stretch) | 0.48 to 0.52 | 0.499 | tt | model, bench keystats, run A |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | RTL in Icarus, bench sequencer, run A |
| Flow setup slack, hold slack, routing violations | at least 0 ns, 0 ns, at most 0 | 58.41 ns, 0.177 ns, 0 | slow and fast Liberty corners | routed sequencer, bench flow, run A |
| State reads of a group at 0 1 1 1 (own row) | 0 wrong words | 0 | every corner, 5 samples | extracted group, bench stateread, run A |
| Margin and field reads of 20 ohm, 3 kohm and 5 kohm fuses (own rows) | right bit | right bit | every corner, 10 samples | extracted group, bench readpath, run A |
| Wrong select lines over 32 addresses through the pin buffers (own row) | 0 | 0 | every corner | schematic, bench decode, run A |

Run A is `signoff run` of signoff/awakey.toml without its macro bench, on 2026-12-24 with -j 7. Run B is `signoff run signoff/awakey_group.toml`, which ended SIGNOFF PASS with DRC, LVS and extraction. Run C is `signoff sim signoff/awakey.toml macro --corner CORNER -j 2` at each corner, the ten runs side by side (doc/macro_timing.md). CI repeats all three in `make test`: .ci/run on a clean clone of commit 7ba435f ended SIGNOFF PASS for both configurations in 105 minutes on 8 cores. The planted faults were caught: in run A aliased decoder nodes fail address_decode and a majority threshold of two fails sequencer_bench, and in run B a longer QB wire in the drawing fails systematic_offset on the extracted group. The dropped dummy tri-state and the quarter-width MPROG must now be drawn into the group as well as the schematic, because the benches simulate the extracted group. Runs of single benches on patched copies show them caught: the dropped tri-state gives a systematic offset of 42.5 mV and a model fraction of ones of 0.89 at tt, and the quarter-width MPROG 4.86 mA in a selected fuse at ss_cold. In that CI run all five fault entries of signoff/awakey.toml and the layout fault of signoff/awakey_group.toml were caught. A sense latch stuck at 1 is a recorded run of the macro bench (`make stuck-latch`, tt, nominal devices): it ended with 28 bit errors in the read-back and 65 state reads that disagreed with their cells, so the bench catches it.

Run D is .ci/run on a clean clone of commit be524fe, where the groups are Magic's extraction with parallel fingers merged: awakey_group ended SIGNOFF PASS, and awakey failed only macro_bit_errors, 2 bit errors at sf_hot sample 1; its five faults were caught. Those errors came from the macro bench's integration: a near-balanced pair rang at each time step of its power-up (doc/failures.md, Power-up decided by the integration, not by the cell). The bench now bounds the time step for 7 ns after each power-up. Run E is `signoff sim signoff/awakey.toml macro` at the five corners with that bench, the ten runs side by side on 2026-12-24: 0 bit errors and ERRORS 0 in every run (doc/macro_timing.md). CI repeated it: .ci/run on a clean clone of commit 5670aa5 (empty HOME) ended SIGNOFF PASS for both configurations in 64 minutes on 8 cores, with the same Newton iterations in each of the ten macro runs as run E, 0 bit errors in each, and all five faults of signoff/awakey.toml and the layout fault caught. The other rows of the table come from runs A to C, before the fingers were merged. The whole-macro bench costs 43 to 49 minutes of CPU a run in run E, 48 to 53 in that CI run and 24 to 31 minutes on a quiet machine against its 20-minute budget, so that row stays in signoff/pending too (doc/macro_timing.md). The read path bench gives a field trip of 1.6 to 2.1 kohm and a margin trip of 3.3 to 4.3 kohm over the corners (schematic, earlier block runs), and doc/corner_crossings.md has the blocks and the whole macro at the range crossings (0 bit errors at all four). The datasheet (doc/datasheet.md) has the read waveforms, the fuse current and the offset distribution.

signoff/pending lists every row not met yet and every part of the specification not built yet. CI prints it.

## Use

The project needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, Icarus Verilog, Verilator, OpenROAD with its flow scripts, the kit's Python with the klayout module ($PYTHON_EXE) and the SKY130 kit under $PDK_ROOT. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`make sim` runs the whole macro at the typical corner with nominal devices: the sequencer in ngspice's d_cosim enrolls the critical row and column on transistors, then reads the key back with blown fuses of 5 kohm and 1 Mohm. It shows each read as it runs, then prints the enrolled key, the read-back and the slowest access. A run takes about 31 minutes of CPU (doc/macro_timing.md). `make macro CORNER=ss_cold` runs another corner.

`make test` draws and extracts the group and the tile, builds the generated netlists and the co-simulation, runs the project's own tests, and runs `signoff run` on signoff/awakey_group.toml, signoff/awakey_tile.toml and signoff/awakey.toml. The comparison of the merged and unmerged group netlists (tests/pex/compare.sh) runs beside the group's and the tile's sign-off, and its log is printed after them. The tile's runs hold 1.5 GB each, as a macro run does, so they finish before the macro's sign-off starts. CI (.ci/run) calls `make test` and prints signoff/pending. Sign-off runs four simulations more than the cores at once, as far as the memory holds them at 1.6 GB each (SIGNOFF_JOBS; 11 on 8 cores and 24 GB).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; awakey_array.spice is generated by tools/gen_array.py |
| rtl/ | the enrollment sequencer and its d_cosim wrapper |
| model/ | the timed real-number model of the macro (doc/model.md) |
| layout/ | the klayout.db scripts that draw the header group and the 3 by 3 array tile, and their plot |
| flow/ | the stock OpenROAD flow of the sequencer (doc/sequencer.md) |
| benches/ | ngspice decks that signoff runs; benches/include has the fuse bench model, the pin buffers and the generated critical-row netlist |
| benches/unit/ | block benches of the periphery and read path |
| tools/ | the array generator, the tile's wire capacitance, the finger merge and the macro bench's post-processing |
| tests/ | the project's own tests, and tests/faults with the planted faults |
| doc/ | datasheet, layout, model, sequencer, design review, design failures and the macro bench's timing; doc/plots makes the datasheet's plots |
