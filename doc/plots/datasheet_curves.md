# Curves

Every curve below is drawn from a testbench run by `signoff sim` at one corner with no mismatch samples, except the offset distribution, which comes from the kit's mismatch model at one fixed seed. You can make all four pictures again with `doc/plots/run.sh`, which runs the benches two at a time into build/plots/ and writes the PNG files into doc/. `doc/plots/run.sh --no-sim` redraws them from the runs already in build/plots/. The scripts need Debian's python3-matplotlib, and PLOT_PYTHON names another interpreter that has it.

## Read waveform

![Field read at tt](../read_tt.png)

![Field read at ss_cold](../read_ss_cold.png)

The pictures show the first read of the read path testbench (benches/readpath.sp), a field read of word 2 on row 7. The read goes through the pin buffers, timer, decoder, header drivers, columns and sense latches of the critical row. Bit 2 of group 0 holds an intact 20 ohm fuse and reads 1 on DOUT0 through BL2. Bit 2 of group 1 holds a fuse blown to 5 kohm and reads 0 on DOUT1 through BL6. Each latch starts at the value opposite to its read, so both outputs must switch. The header groups are their extracted layout, and every other block is its schematic. The runs were `signoff sim signoff/awakey.toml readpath --corner tt --samples 0` and the same at ss_cold.

| Corner | SAE after RE | Later DOUT edge after RE | BL2 at SAE, from VREF | BL6 at SAE, from VREF |
|---|---|---|---|---|
| tt (1.8 V, 25 C) | 4.95 ns | 5.43 ns | +297 mV | -247 mV |
| ss_cold (1.62 V, -20 C) | 9.05 ns | 10.00 ns | +170 mV | -205 mV |

Every time is taken between crossings of VDD/2. They are delays of this testbench and not the whole macro's access time.

## Fuse current while programming

![Fuse currents while programming at tt](../fuse_current.png)

The picture comes from the program testbench (benches/program.sp) at tt, run as `signoff sim signoff/awakey.toml program --corner tt --samples 0`. The header groups are their extracted layout, with the metal and cut resistances of the drawing put back as resistors in the testbench, and the header drivers are their schematic. Each fuse current is sensed by a zero-volt source in series with the fuse model. Group a of row 0 programs all four of its cells from 0.2 to 2.2 us. Group b then programs bits 1 and 3 from 2.5 to 4.5 us, while bit 0 is not selected and bit 2 holds a cell at 1. Group d sits on row 1, which is not powered. A selected fuse carries 17.3 mA until its model blows after 1.0 us above 6 mA, and then about 0.36 mA through 5 kohm. Bit 1 of group b carries more because only two fuses share its header, and group c then programs bit 0 alone from 4.8 to 7.0 us, which carries 24.7 mA (not shown in the picture).

| Figure at tt | Value | Specification's limit |
|---|---|---|
| Least current in a selected fuse, 0.4 to 1.0 us | 17.3 mA | at least 8 mA |
| Most current in a fuse not to be blown | 9.9 uA | at most 50 uA |
| Time above 6 mA, group a, bit 0 | 1.00 us | |

The current in the fuses not to be blown consists of spikes at the select and IN_LOW edges. After the header of group b turns off at 4.6 us, bits 0 and 2 of group b show a ringing that is still about 3 uA at the end of the run.

## Power-up offset distribution

![Power-up offset of 32 cells](../offset_distribution.png)

The offsets come from the block run cell_mismatch (benches/model/cell_mismatch.sp) of the model testbench at tt, run as `signoff sim signoff/awakey.toml model --corner tt --samples 0`. It powers up 32 schematic cells on two rows driven by the decoder, each with its own draw of the kit's mismatch at the run's fixed seed. A DC source in series with the gates of the inverter that drives Q, in a copy of the netlist, is bisected over +-200 mV in 13 steps (49 uV) while each cell powers up through its own power gate on the decoder's PWSB edge, with nothing holding Q or QB. The plotted offset is the source's value at the flip, so a positive offset pulls the cell towards Q = 1. The 32 offsets have a mean of +2.3 mV and a sigma of 32.2 mV, and they range from -95.8 to +62.4 mV. With 32 cells the sigma is known only roughly, 26 to 43 mV at 95% confidence. The earlier fixture, which held Q and QB apart until PWSB fell below 0.25 V, gave 32.6 mV.

The powerup testbench is not used here. Its per-sample figure split_mv is the difference of Q and QB of one cell while the pair resolves, which also depends on the power-up edge and the pair's gain, so it is not an offset.

The extracted group is not in this distribution. Its systematic offset is the offset testbench's figure in the table of results.
