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

Every figure below comes from run F, .ci/run on a clean clone of commit f1fa9d5 with an empty HOME on 2026-12-25, which ended SIGNOFF PASS for signoff/awakey_group.toml, signoff/awakey_tile.toml and signoff/awakey.toml in 50 minutes on 8 cores. The header group is drawn so that it tiles (doc/layout.md), and signoff puts its extracted netlist, with wire capacitance and no wire resistance, in place of its schematic in every bench that uses it, the whole-macro bench too. In signoff/awakey.toml that netlist is Magic's with each transistor's parallel fingers merged and the header in bundles of 70 um (make pex), while signoff/awakey_group.toml and signoff/awakey_tile.toml simulate Magic's as it is. Every other block is its schematic. The critical netlist's bitline, IN_LOW, word line and PWSB loads come from the extracted tile. The model rows come from the model, with parameters from the same block runs. Each row holds at the five corners (tt; ss_cold at 1.62 V and -20 C; ff_hot at 1.98 V and 85 C; sf_hot at 1.62 V and 85 C; fs_cold at 1.62 V and -20 C) unless its limit names one corner.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Systematic power-up offset | at most 2 mV | 0.097 mV | tt | extracted group (merged), bench offset |
| Systematic power-up offset, group configuration | at most 2 mV | 0.101 mV | tt | extracted group, bench offset |
| Systematic power-up offset, middle group of the tile | at most 2 mV | 0.071 mV | tt | extracted tile, bench offset |
| Fraction of ones, 200 mismatch power-ups | 0.40 to 0.60 | 0.481 | tt | extracted group, bench powerup |
| Current in each selected fuse | at least 8 mA | 12.5 mA | ss_cold | extracted group with the drawing's wiring resistance, bench program |
| Current in any fuse not to be blown | at most 50 uA | 12.0 uA | ff_hot | as above |
| Supply current, reads at 10 MHz | at most 1 mA | 0.448 mA | tt | extracted group, bench readpower (critical row and column) |
| Whole macro at tt, bit errors over both samples and both blown values | 0 | 0 | tt | extracted groups, bench macro |
| Whole macro, bit errors | 0 | 0 (ERRORS 0 in all ten runs) | every corner, 2 samples | extracted groups, bench macro |
| Whole macro, read enable to latched data | at most 15 ns | 11.29 ns | ss_cold, sample 2 | extracted groups, bench macro |
| Model read access against the transistor read path | at most 15 % | 0.037 % | tt | model and extracted group, bench model |
| Model fraction of ones over 100 dies (own row) | 0.40 to 0.60 | 0.503 | tt | model, bench keystats |
| Mean inter-chip Hamming distance over 100 dies (stretch) | 0.48 to 0.52 | 0.499 | tt | model, bench keystats |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | RTL in Icarus, bench sequencer |
| Flow setup slack, hold slack, routing violations | at least 0 ns, 0 ns, at most 0 | 58.41 ns, 0.177 ns, 0 | slow and fast Liberty corners | routed sequencer, bench flow |
| State reads of a group at 0 1 1 1 (own row) | 0 wrong words | 0 | every corner, 5 samples | extracted group, bench stateread |
| Margin and field reads of 20 ohm, 3 kohm and 5 kohm fuses (own rows) | right bit | right bit | every corner, 10 samples | extracted group, bench readpath |
| Wrong select lines over 32 addresses through the pin buffers (own row) | 0 | 0 | every corner | schematic, bench decode |

The group and the tile also passed the kit's KLayout DRC and Magic's full rules, LVS and extraction in run F. Neither rule set checks how far an implant encloses diffusion and tap (nsd.5a and psd.5a, 0.125 um); tests/layout/check_implant.py does, in `make test`, and the group and the tile meet it since the nsdm round the p rows' well ties was widened, the only change to the drawing since run F, which leaves Magic's extraction of the group the same netlist (doc/layout.md, Checks). The group is 49.45 by 48.6 um (2,403 um²) and is the array's pitch. The program bench's lone selected fuse carried 28.9 mA at ff_hot in run F. At ff, 1.98 V and -20 C, a crossing that no corner covers, the same bench on the merged netlist gave 23.9 mA in each of four fuses, 35.8 mA in a fuse that programs alone, 95.6 mA a group and 14.4 uA in a fuse not to be blown (doc/corner_crossings.md, run outside CI). The drawn program path is held to 40 mA a fuse and 100 mA a group under the kit's average current figures (doc/layout.md).

Every planted fault was caught in run F: aliased decoder nodes fail address_decode (128 wrong lines), a majority threshold of two fails sequencer_bench, the dropped dummy tri-state gives a systematic offset of 29.2 mV and a model fraction of ones of 0.824, the quarter-width MPROG 4.83 mA in a selected fuse at ss_cold, and a longer QB wire in the drawing 214.8 mV on the extracted group. tests/pex/compare.sh held 56 figures of the program, offset and powerup benches within a tenth on the merged and the unmerged netlist, with one listed miss (the fraction of ones over 50 samples, whose mismatch draws differ between the two netlists). A sense latch stuck at 1 is a recorded run of the macro bench (`make stuck-latch`, tt, nominal devices, on an earlier drawing): it ended with 28 bit errors in the read-back and 65 state reads that disagreed with their cells.

The ten macro runs of run F made 246 to 278 reads each and took 33.6 to 37.8 minutes of CPU a run against the bench's 20-minute budget, so that row stays in signoff/pending (doc/macro_timing.md). The read path bench gives a field trip of 1.5 to 2.0 kohm and a margin trip of 3.4 to 4.2 kohm over the corners (model bench, run F), and doc/corner_crossings.md has the blocks and the whole macro at the range crossings, from earlier drawings. The datasheet (doc/datasheet.md) has the read waveforms, the fuse current and the offset distribution.

signoff/pending lists every row not met yet and every part of the specification not built yet, among them findings 26 and 28 to 31 of the design review (doc/design_review.rst). CI prints it. One of them is the read after power-up: a read started soon after VDD becomes valid can return 1 for a blown fuse, because the read reference is still charging, and the least time from VDD valid to the first read is not given yet.

## Use

The project needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, Icarus Verilog, Verilator, OpenROAD with its flow scripts, the kit's Python with the klayout module ($PYTHON_EXE) and the SKY130 kit under $PDK_ROOT. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`make sim` runs the whole macro at the typical corner with nominal devices: the sequencer in ngspice's d_cosim enrolls the critical row and column on transistors, then reads the key back with blown fuses of 5 kohm and 1 Mohm. It shows each read as it runs, then prints the enrolled key, the read-back and the slowest access. The mismatch runs of run F took 34 to 38 minutes of CPU each, ten at once on 8 cores (doc/macro_timing.md). `make macro CORNER=ss_cold` runs another corner.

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
