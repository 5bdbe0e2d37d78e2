# Enrollment sequencer

The enrollment sequencer awakey_enroll (rtl/awakey_enroll.sv) burns each cell's power-up state into its fuse at wafer test. It drives the analog pins of awakey_array during enrollment and passes the field read port through to RE and A at every other time. It is synthesisable SystemVerilog for the sky130hd cells and runs from the tester clock.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Tester clock, at most 10 MHz |
| RST_N | in | Asynchronous reset, active low |
| ENROLL | in | A rising edge starts the enrollment of all rows while the sequencer is idle |
| BUSY | out | High during enrollment |
| ENROLL_DONE | out | High from the end of an enrollment until the next one starts |
| ERRORS[7:0] | out | Bits whose margin read disagrees with the enrolled majority, saturating at 255 |
| SKIPPED[7:0] | out | Rows found with a blown fuse, which were left alone |
| KEY_RE, KEY_A[4:0] | in | Field read port, passed to RE and A while BUSY is low |
| RE, A[4:0], MARGIN, SRD, PGM, PWSEN, PUEN, PROG[15:0] | out | Array controls |
| DOUT[3:0], DONE | in | Array read data and its strobe |

## Operation

An enrollment starts with a guard pass that fuse-reads all 32 words. If any bit reads blown, the row is flagged on SKIPPED and no row is enrolled, so a second ENROLL can never change a key. The architecture leaves only the rows that hold a blown fuse alone. The sequencer enrolls no row at all once any fuse is blown, because a row whose 16 majorities were all 1 holds no blown fuse and would otherwise be enrolled again with a new key. Otherwise each row is enrolled in turn as follows:

1. The row is powered up five times with the pull-ups on. After each power-up the four words are state-read and the ones of every bit are counted.
2. A bit with fewer than three ones is to be blown. The first program attempt keeps the row powered from its fifth power-up and uses that power-up's state reads.
3. Each group with bits to blow gets its header for one clock, then IN_LOW low for 2 us on the bits that read 0 in this power-up, then IN_LOW high a clock before the header turns off.
4. A margin read of the four words follows with the row powered down. A bit to be blown that still reads 1 gets another attempt, which powers the row up and state-reads it again, up to eight attempts.
5. Every bit whose margin read disagrees with its majority is added to ERRORS.

The timing counts are parameters of the module.

| Parameter | Value | Meaning |
|---|---|---|
| SETTLE_CYCLES | 2 | Clocks from PWSEN to the first state read, at least 200 ns at 10 MHz |
| POWER_DOWN_CYCLES | 2 | Clocks with the row unpowered, at least 200 ns at 10 MHz |
| PULSE_CYCLES | 20 | Clocks of program current, 2 us at 10 MHz and twice the fuse's 1 us |
| POWER_UPS | 5 | Sampling power-ups a row |
| MAJORITY | 3 | Ones that keep a bit intact |
| MAX_ATTEMPTS | 8 | Program attempts a row |

The intervals scale with the clock period, so you must not run the sequencer above 10 MHz. A whole enrollment of a random die takes about 1,800 to 2,500 clocks (180 to 250 us at 10 MHz) in the testbench below.

An enrollment cut short by RST_N cannot be finished later: the next ENROLL finds the fuses that were already blown and programs nothing, so such a die must be rejected. A first enrollment must end with SKIPPED at zero. A nonzero SKIPPED on a new die means that a guard read returned a wrong 0, and the die must be rejected because nothing was programmed.

## Testbench

The testbench (benches/sequencer/tb_sequencer.sv) runs the sequencer in Icarus around the timed real-number array model (model/awakey_model.sv) at its typical parameters. Each case is a separate die (benches/sequencer/sequencer_die.sv) with its own sequencer, array model and scoreboard, and all dies run in parallel from one clock. Every seed is fixed.

Each die turns the model's power-up noise off and writes every cell's offset as PUEN rises, one clock before the row is powered, so the state of each cell at each power-up is chosen by the die. Most cells are drawn as stable (a 2% or 98% chance of a one) and one in five as unstable (30% to 70%), and a case can script the states of a cell's next power-ups. A fuse that stops partway is set through the model's stop value.

The scoreboard never takes the expected key from DOUT. It reads each cell's power-up state from the model's offsets and each fuse from the model's resistance, and from those it predicts the majority, the bits to pulse in every attempt, the margin reads and ERRORS. It also checks the protocol on every clock: the header a clock ahead of IN_LOW, 2 us pulses, one column a group in a state read, at least 200 ns between power-ups, a state read of all four words before any pulse, no array activity while idle, and no unknown output.

| Die | Case | Checked |
|---|---|---|
| random_a | Random die, then a second ENROLL | Read-back equals the cells' majority. The second enrollment powers no row, sets SKIPPED on every enrolled row and leaves the key unchanged |
| random_b | Random die | Read-back and ERRORS |
| flipping | One bit with two ones in five power-ups that powers up 1 at the first two attempts, one bit with two ones and one with three | The first bit is pulsed at its seventh power-up, the second at its fifth, the third is kept |
| partial | A fuse that stops at 3 kohm | Retried to the eighth attempt and counted in ERRORS |
| all_ones | Row 5 powers up all ones, then all zeros at a second ENROLL | Row 5 is left intact, and the second ENROLL changes no fuse |
| busy | ENROLL, KEY_RE and KEY_A toggled 62 times while BUSY | One enrollment, with RE and A never following the field port |
| reset | RST_N 4 clocks into the first program pulse | Array controls safe a clock later, nothing blown, and a clean enrollment afterwards |
| mismatch | The model's own mismatch draw with its power-up noise off, offsets within 1 mV of zero moved out to 1 mV | Every row enrolled, read-back equals the cells' majority |

Across the dies the run must also contain bits with exactly two and exactly three ones, and bits that flipped between power-ups and were blown at a later attempt.

## Reset test

The reset test (benches/sequencer/tb_reset.sv) starts the sequencer with every flip-flop and input unknown, asserts RST_N between clock edges, and requires every output known and the array controls safe one clock later. It then holds reset with ENROLL, DOUT and DONE unknown, releases it, and checks the idle state and the field port.

| Case | Start |
|---|---|
| clock stopped | RST_N unknown, no clock edge |
| clock running | RST_N unknown, clock running |
| reset released | RST_N high, clock running |

The figure is the number of unknown output bits summed over every check, and it must be 0.

## Running the bench

```
bash benches/sequencer/run.sh
signoff sim signoff/awakey.toml sequencer
```

The script compiles both testbenches with Icarus (`-g2012 -Wall`), runs them and prints two figures. A compile error, a simulator error or a log without its summary line stops the script with an error. A hang counts as one more failure.

| Figure | Row | Limit |
|---|---|---|
| sequencer.failures | sequencer_bench | 0 |
| sequencer.unknown_outputs | sequencer_reset | 0 |

The bench reported 0 failures in 38 checks and the reset test 0 unknown outputs in 15 checks, in one run of `signoff sim` on the sequencer bench that took about 20 s. With the planted fault that sets MAJORITY to 2 (tests/faults/majority_two.patch) the same bench reported 144 failures.

tests/sequencer/run.sh tests the summary script on logs with known figures and on missing, truncated and inconsistent logs, and runs the bench on a clean copy and on a copy with the planted fault.

## Place and route

flow/run.sh takes the sequencer through the kit's stock OpenROAD flow (ORFS, platform sky130hd) from synthesis to the final database, in $SIGNOFF_DIR or else build/flow. It then times the routed layout in one OpenROAD session at both corners (flow/report.tcl), and flow/figures.py turns the reports into figures. The script stops with an error if a stage fails or leaves no database, or if a report or a figure is missing or unreadable.

```
bash flow/run.sh
signoff sim signoff/awakey.toml flow
```

| Setting | Value |
|---|---|
| Clock | 100 ns (10 MHz) |
| Slow corner | sky130_fd_sc_hd ss, 100 C, 1.60 V |
| Fast corner | sky130_fd_sc_hd ff, -40 C, 1.95 V |
| Derate | 5% early and late, on cells and nets |
| Clock uncertainty | 0.25 ns setup, 0.05 ns hold |
| Input and output budgets | 20 ns for the tester pins, 30 ns for DOUT and DONE, from the mean clock arrival |
| Repair margins | 0.1 ns setup and hold |
| Core utilization | 40%, placement density 0.60 |

The flow repairs both corners (CORNERS = slow fast). Timing repair after clock tree synthesis runs from flow/post_cts.tcl, which reads the constraints again once the tree is built, so the port budgets count from the real clock arrival. The kit has no sky130_fd_sc_hd Liberty at 1.98 V, so the fast corner is the nearest one below it.

| Result | Slow | Fast |
|---|---|---|
| Worst setup or recovery slack | 58.41 ns | 59.33 ns |
| Worst hold or removal slack | 0.68 ns | 0.18 ns |

| Result | Value |
|---|---|
| Detailed routing violations | 0 |
| Logic cells (without taps, fill and decaps) | 1,075 |
| Logic cell area | 11,062 um2 |
| Die area | 24,863 um2 |

These figures come from the routed layout of one run of `signoff sim` on the flow bench, which took 9.5 minutes on two cores. The worst setup path is the field port's pass-through from KEY_A to A, which uses 40 ns of port budget. The worst hold path is between two state flip-flops at the fast corner.

Note that both corners are timed with the single parasitic extraction of the stock flow (6_final.spef), not with a maximum and a minimum RC extraction. DRC and LVS of this layout are not run, and the only layout figure is the router's own violation count.

tests/flow/run.sh tests flow/figures.py on reports with known slacks, with the worst corner and the worst path group in either order, with a violated slack, and on missing, swapped and garbled reports and route metrics.
