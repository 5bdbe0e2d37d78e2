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

Set A and raise RE. DONE rises once DOUT is latched, and DOUT holds its value until the next read. Lower RE before the next read. The specification's limit from RE to latched data is 15 ns. The timer raises DONE 6.0 ns after RE at tt and 10.9 ns at ss_cold (schematic, timer block bench); the whole-macro figure is not measured yet. MARGIN, SRD, PGM, PWSEN, PUEN and PROG stay low in the field.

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

The area waits for the drawn group and is not given yet.

## Results

The figures and the runs that made them are in the table of results in the README.
