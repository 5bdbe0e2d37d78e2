# Awakey datasheet

Awakey is a 128-bit identity key for SKY130 image-sensor SoCs. Each of its 8 by 16 cells holds a cross-coupled pair whose power-up state is set by device mismatch, and a met2 fuse in the same cell. At wafer test the enrollment sequencer takes the bitwise majority of five power-ups and blows the fuse of every cell whose majority is 0. In the field only the fuses are read, so the key does not depend on supply, temperature or power-up.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V (1.8 V typical) |
| Temperature | -20 to 85 C |
| Tester clock CLK | at most 10 MHz |
| Program current per fuse | at least 8 mA, from VDD through the group header to VSSP |

## Pins of the macro

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | core supply and ground |
| VSSP | supply | return of the program current, kept apart from VSS |
| RE | in | read enable, a read starts on its rising edge |
| A[4:0] | in | A[4:2] row; A[1:0] bit position in a read, group in a program operation |
| MARGIN | in | verify read with half of each keeper off |
| SRD | in | state read of a powered row (enrollment only) |
| PGM | in | header of group A[1:0] on |
| PWSEN, PUEN | in | power row A[4:2], and hold its pull-ups on |
| PROG[15:0] | in | drives IN_LOW of column c low |
| DOUT[3:0] | out | DOUT[g] is bit position A[1:0] of group g; 1 for an intact fuse |
| DONE | out | data latched; closes the word line and headers |

Key bit 16r + 4g + p is DOUT[g] of the read at row r and bit position p.

## Reading the key

Set A and raise RE. DONE rises once DOUT is latched, and DOUT holds its value until the next read. Lower RE before the next read. The specification's limit from RE to latched data is 15 ns. The whole macro takes at most 6.11 ns at tt and 11.29 ns at ss_cold, the slowest corner (extracted header groups and schematic periphery, the macro bench's two mismatch samples at each corner, README run F). MARGIN, SRD, PGM, PWSEN, PUEN and PROG stay low in the field. A read started soon after VDD becomes valid can return 1 for a blown fuse, because the read reference VREF is still charging: its resistor divider and decoupling capacitors have a time constant of about 0.26 us, computed from the sizes in the reference's netlist and the kit's typical sheet resistance and capacitance per area, not simulated. The least time from VDD valid to the first read is not given yet (signoff/pending, vdd_ramp_read).

## Production programming procedure

You program a die once, at wafer test, with the enrollment sequencer awakey_enroll.

1. Supply VDD at 1.8 V nominal, connect VSSP to the tester's ground (0 V, the return of the program current) and hold RST_N low for at least one CLK cycle. The array is then in its safe state, with IN_LOW high, every header off and every row unpowered.
2. Run CLK at 10 MHz. A slower clock lengthens the 2 us program pulses and the 200 ns power-downs. A faster one shortens them below the fuse's 1 us and must not be used.
3. Raise ENROLL for one cycle. BUSY rises.
4. The sequencer first fuse-reads all eight rows. If any fuse reads blown, it programs nothing, sets SKIPPED[r] for each row that holds a blown fuse and finishes. A die that was enrolled before therefore keeps its key.
5. Otherwise, for each row it powers the row up five times and takes the bitwise majority of the state reads. It then programs the bits whose majority is 0, group by group, for 2 us each, and only those bits that read 0 at that power-up. A margin read with half of each keeper off verifies the row, and a bit still intact gets another attempt, up to eight power-ups.
6. When ENROLL_DONE rises, read ERRORS[7:0] and SKIPPED[7:0]. ERRORS counts the bits whose margin read disagrees with the enrolled majority. Reject a die with ERRORS above zero. On the first enrollment of a die, also reject it if SKIPPED is not zero: a new die holds no blown fuse, so a skipped row means that a guard read failed and that nothing was programmed. An enrollment cut short by RST_N or a supply loss cannot be finished, because the next ENROLL sees the fuses already blown and programs nothing, so reject that die as well.
7. Read the key back through KEY_RE and KEY_A and store it in the test record.

A row whose 16 majorities are all 1 holds no blown fuse after enrollment. It happens on about one die in 8000 at a ones fraction of 0.5, and step 4 still protects that key as long as any other fuse of the macro is blown. A die whose 128 majorities are all 1 cannot be told from a new die.

## Area

The drawn header group is 49.45 by 48.6 um, 2,403 um², and it abuts its neighbours on all four sides, so it is also the array's pitch (doc/layout.md; the 3 by 3 tile of signoff/awakey_tile.toml passes DRC and LVS as placed, and tests/layout/check_implant.py the implant enclosure that the DRC deck leaves out). The array of 4 by 8 groups is then 197.8 by 388.8 um, 0.077 mm². The periphery is not drawn yet. With a rough allowance of 0.045 mm² for it (the decoder and 32 header drivers, the four columns and latches, and the reference's ten 30 by 30 um MIM capacitors, 9,000 um² that can lie over logic), the macro comes to about 0.12 mm². That allowance is an estimate, not a layout figure. The enrollment sequencer routed by the stock flow takes 24,863 um² more (doc/sequencer.md).

## Curves

Every curve below is drawn from a testbench run by `signoff sim` at one corner with no mismatch samples, except the offset distribution, which comes from the kit's mismatch model at one fixed seed. You can make all four pictures again with `doc/plots/run.sh`, which runs the benches two at a time into build/plots/ and writes the PNG files into doc/. `doc/plots/run.sh --no-sim` redraws them from the runs already in build/plots/. The scripts need Debian's python3-matplotlib, and PLOT_PYTHON names another interpreter that has it.

### Read waveform

![Field read at tt](read_tt.png)

![Field read at ss_cold](read_ss_cold.png)

The pictures show the first read of the read path testbench (benches/readpath.sp), a field read of word 2 on row 7. The read goes through the pin buffers, timer, decoder, header drivers, columns and sense latches of the critical row. Bit 2 of group 0 holds an intact 20 ohm fuse and reads 1 on DOUT0 through BL2. Bit 2 of group 1 holds a fuse blown to 5 kohm and reads 0 on DOUT1 through BL6. Each latch starts at the value opposite to its read, so both outputs must switch. The header groups are their extracted layout, and every other block is its schematic. The runs were `signoff sim signoff/awakey.toml readpath --corner tt --samples 0` and the same at ss_cold.

| Corner | SAE after RE | Later DOUT edge after RE | BL2 at SAE, from VREF | BL6 at SAE, from VREF |
|---|---|---|---|---|
| tt (1.8 V, 25 C) | 4.95 ns | 5.43 ns | +297 mV | -247 mV |
| ss_cold (1.62 V, -20 C) | 9.05 ns | 10.00 ns | +170 mV | -205 mV |

Every time is taken between crossings of VDD/2. They are delays of this testbench and not the whole macro's access time.

### Fuse current while programming

![Fuse currents while programming at tt](fuse_current.png)

The picture comes from the program testbench (benches/program.sp) at tt, run as `signoff sim signoff/awakey.toml program --corner tt --samples 0`. The header groups are their extracted layout, with the metal and cut resistances of the drawing put back as resistors in the testbench, and the header drivers are their schematic. Each fuse current is sensed by a zero-volt source in series with the fuse model. Group a of row 0 programs all four of its cells from 0.2 to 2.2 us. Group b then programs bits 1 and 3 from 2.5 to 4.5 us, while bit 0 is not selected and bit 2 holds a cell at 1. Group d sits on row 1, which is not powered. A selected fuse carries 17.3 mA until its model blows after 1.0 us above 6 mA, and then about 0.36 mA through 5 kohm. Bit 1 of group b carries more because only two fuses share its header, and group c then programs bit 0 alone from 4.8 to 7.0 us, which carries 24.7 mA (not shown in the picture).

| Figure at tt | Value | Specification's limit |
|---|---|---|
| Least current in a selected fuse, 0.4 to 1.0 us | 17.3 mA | at least 8 mA |
| Most current in a fuse not to be blown | 9.9 uA | at most 50 uA |
| Time above 6 mA, group a, bit 0 | 1.00 us | |

The current in the fuses not to be blown consists of spikes at the select and IN_LOW edges. After the header of group b turns off at 4.6 us, bits 0 and 2 of group b show a ringing that is still about 3 uA at the end of the run.

### Power-up offset distribution

![Power-up offset of 32 cells](offset_distribution.png)

The offsets come from the block run cell_mismatch (benches/model/cell_mismatch.sp) of the model testbench at tt, run as `signoff sim signoff/awakey.toml model --corner tt --samples 0`. It powers up 32 schematic cells on two rows driven by the decoder, each with its own draw of the kit's mismatch at the run's fixed seed. A DC source in series with the gates of the inverter that drives Q, in a copy of the netlist, is bisected over +-200 mV in 13 steps (49 uV) while each cell powers up through its own power gate on the decoder's PWSB edge, with nothing holding Q or QB. The plotted offset is the source's value at the flip, so a positive offset pulls the cell towards Q = 1. The 32 offsets have a mean of +2.3 mV and a sigma of 32.2 mV, and they range from -95.8 to +62.4 mV. With 32 cells the sigma is known only roughly, 26 to 43 mV at 95% confidence. The earlier fixture, which held Q and QB apart until PWSB fell below 0.25 V, gave 32.6 mV.

The powerup testbench is not used here. Its per-sample figure split_mv is the difference of Q and QB of one cell while the pair resolves, which also depends on the power-up edge and the pair's gain, so it is not an offset.

The extracted group is not in this distribution. Its systematic offset is the offset testbench's figure in the table of results.

## Results

The figures are those of run F in the README's table of results (.ci/run on commit f1fa9d5, SIGNOFF PASS for the group, the tile and the macro). Every row of the specification is met at every corner except one, which signoff/pending lists: the whole-macro bench's CPU budget. The curves above were drawn by doc/plots/run.sh from runs of the same benches on the same drawing, and where run F prints the same figure the two agree (17.3 mA in a selected fuse and 9.9 uA in a fuse not to be blown at tt). signoff/pending also lists the parts not built yet: the read after power-up, the program drivers on transistors, the reset in a program pulse, the model composed of its blocks, the enrollment yield and the drawn periphery.
