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

Every figure below comes from the schematic netlists (no layout is drawn yet) and was made by `signoff run signoff/awakey.toml` on this repository, except where the run says otherwise. Each row holds at the five corners (tt; ss_cold at 1.62 V and -20 C; ff_hot at 1.98 V and 85 C; sf_hot at 1.62 V and 85 C; fs_cold at 1.62 V and -20 C) unless its limit names one corner.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Systematic power-up offset | at most 2 mV | 0.0008 mV (bisection resolution) | every corner | schematic, bench offset |
| Fraction of ones, 200 mismatch power-ups | 0.40 to 0.60 | 0.464 | tt | schematic, bench powerup |
| Current in each selected fuse | at least 8 mA | 11.1 mA | ss_cold | schematic, bench program |
| Current in any fuse not to be blown | at most 50 uA | 17.9 uA | tt | schematic, bench program |
| Supply current, reads at 10 MHz | at most 1 mA | 0.43 mA | tt | schematic, bench readpower (critical row and column) |
| Whole macro, bit errors and read access | 0 errors, 15 ns | 0 errors, 5.92 ns (nominal devices, one run) | tt | schematic, benches/macro.sp run directly in ngspice outside sign-off, not in CI; see doc/macro_timing.md |
| Model agreement, inter-chip Hamming distance | 15 %, 0.48 to 0.52 | not built | | pending |
| Sequencer bench, reset test, flow slack and routing | 0, 0, 0 ns, 0 | not built as sign-off benches | | pending |
| State reads of a group at 0 1 1 1 (own row) | 0 wrong words | 0 | every corner | schematic, bench stateread |
| Margin read of 5 kohm and 3 kohm fuses (own rows) | reads 0 and 1 | 0 and 1 | every corner | schematic, bench readpath |

The read path bench gives a field trip resistance of 1.6 to 2.1 kohm and a margin trip of 3.3 to 4.3 kohm over the corners, and the sense latch resolves 50 mV in 0.49 ns at tt and 0.92 ns at ss_cold (schematic, benches/unit/readpath_tb.sp and awakey_sense_tb.sp, run outside sign-off at each corner). doc/corner_crossings.md has the block benches at the range crossings. The timer fires SAE 5.0 ns after RE at tt and 9.1 ns at ss_cold, and raises DONE at 6.0 and 10.9 ns (schematic, benches/unit/awakey_timer_tb.sp, run outside sign-off).

signoff/pending lists every row not met yet and every part of the specification not built yet. CI prints it.

## Use

The project needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, Icarus Verilog and the SKY130 kit under $PDK_ROOT. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`make sim` runs the whole macro at the typical corner: the sequencer in ngspice's d_cosim enrolls the critical row and column on transistors, then reads the key back with blown fuses of 5 kohm and 1 Mohm. It prints the enrolled key, the read-back and the access time. One run takes about an hour of CPU (two samples run side by side), so it is not part of CI. `make macro CORNER=ss_cold` runs another corner.

`make test` builds the generated netlists and the co-simulation, runs the project's own tests, and runs `signoff run signoff/awakey.toml`. CI (.ci/run) calls `make test` and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; awakey_array.spice is generated by tools/gen_array.py |
| rtl/ | the enrollment sequencer and its d_cosim wrapper |
| benches/ | ngspice decks that signoff runs; benches/include has the fuse bench model, the pin buffers and the generated critical-row netlist |
| benches/unit/ | block benches of the periphery and read path |
| tools/ | the array generator and the macro bench's post-processing |
| tests/ | the project's own tests, and tests/faults with the planted faults |
| doc/ | datasheet, design review, design failures and the macro bench's timing |
