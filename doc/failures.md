# Design failures

Each note gives what failed, its cause and the fix. Figures are from schematic runs.

## Header turn-on kicked the unselected fuses
The program bench first showed 130 to 210 uA in the fuses not to be blown, against 50 uA. The header driver pulled the 700 um header gate down in 0.4 ns, and the gate-drain overlap dipped HT by 0.18 V before the channel formed, so each unselected FB node recharged through its fuse in tens of picoseconds. The driver now has a slow stage (0.6/0.42 um) that alone drives the gate while PUB is low, which is whenever the pull-up holds HT during a program operation. Field reads still get the fast stage. The largest unselected current is now 12 to 18 uA.

## Fuse model overflowed at the operating point
ngspice printed "out of range for *" while solving the operating point of any bench with the fuse model. The model's integrator nodes had only 10 Tohm to ground, so Newton steps sent them to 1e300 V. The integrators now use 1 nF with 10 Gohm of leakage (a 10 s time constant), and the blown fraction is clamped where the resistance uses it.

## Timer tracked the corner too steeply
With every delay stage at minimum size, ss_cold ran 1.96 times slower than tt and DONE came 11.8 ns after RE at ss_cold. Two of the four stages were widened, which gives a ratio of 1.82 and DONE at 10.9 ns.

## Latch kickback looked like offset
With a bitline on SA and a large capacitor on VREF, the input pair's kickback acted as more than 40 mV of offset and flipped margin decisions. The VREF input now sees a copy of the keeper and bitline, which brings the offset to within -6 to +7 mV over the corners.

## Latch too slow at ss_cold
Resolving 50 mV took 1.55 ns at ss_cold, because the input pair ran short of current with its inputs near 0.5 V. A 12/0.25 um pair with a 20 um tail brings it to 0.91 ns.

## Reference moved with four latches
VREF moved 14 mV when four latches fired on 5.5 pF of decoupling. The MIM decoupling is now 18.5 pF, and VREF moves 3.7 mV at most.

## Tester clock in the co-simulation
With the tester clock generated inside Icarus, ngspice rejected time steps after the Verilog side had moved on, and the Icarus shim reported time reversal errors. An ngspice pulse source through an analog-to-digital bridge was worse: when ngspice rejected a step across a clock edge, the sequencer saw a second edge, sampled reads before DONE and counted blown fuses in the guard, so the first enrollment skipped every row. The clock now comes from a digital oscillator (d_osc) in ngspice, and reads are exactly 300 ns apart. The shim still reports a time reversal when a step is rejected just before a clock event (7 times in 6 us), which ngspice prints as an error; a run that prints it is void in sign-off, so this stays open.

## Latch decision inside one time step
A state read at ff_hot returned 1 for a cell at 0. The timer's SAE edge arrived after a quiet stretch in which the time step had grown to nanoseconds, and ngspice solved the whole latch decision in one step, on the wrong side. The read benches now set trtol=1, which keeps the step small at the edge; with it, the same case reads 0 at every corner.

## Whole-macro bench far over its CPU budget
A read of the critical-row netlist (about 1,600 transistors) costs about 9 s of CPU, because every transistor is evaluated at each of about 1,000 Newton iterations per read and device bypass saves little. A whole enrollment and read-back is about 370 reads, so one run takes about an hour against the 15-minute budget. The stub cells, lumped loads and a larger maximum time step have been applied. The bench runs with `make macro` and is not yet in CI. See doc/macro_timing.md.

## Decoder and timer inputs latched by their own inverters
Driven through the standard-cell pin buffers, every address reached row 0. ngspice folds node names to lower case, so the decoder's inner true-address nodes a2 to a4 were its ports A2 to A4 (and a0, a1 in the timer): each true-address inverter drove its own input and formed a latch with the inverter before it. The benches drove these pins from ideal sources through 500 ohm, which overpowered the latch, so none of them showed it. The inner nodes are now addr0 to addr4 and addr0_b to addr4_b, and the decode bench drives all 32 addresses through the pin buffers and counts the wrong select lines at every corner.

## Margin reads flipped inside one time step
In the macro bench at tt with mismatch, margin reads of blown 5 kohm fuses returned 1 on some latches, so the sequencer kept retrying rows (row 7 used all eight attempts). The bitline sat about 88 mV below VREF, but with the truncation tolerance at ngspice's default of 7 the latch's whole decision fell inside one 130 to 250 ps time step, and the solution landed on either side depending on the mismatch. With nominal devices the same reads were right. The bench now restarts the time step where the timer's last delay stage and SAE cross a threshold (probes through bridges that load no node), which gives 11 or more steps in every decision at tt, ss_cold and ff_hot for the cost of about 1% more iterations. A truncation tolerance of 3 also cured it, for 31% more iterations.

## Macro bench dominated by the sparse solver
On this machine a read of the critical-row netlist cost 15 to 18 s of CPU, of which the Sparse solver's factor and solve took 42%. KLU with its default pivot threshold needed twice the Newton iterations, which is why it first looked no faster. With a pivot threshold of 0.1 KLU takes exactly the iterations and time points of Sparse, the waveforms agree within picoseconds, and the analysis costs 2.3 times less.

## Header driver loads of the critical netlist
The lumped gates that stand for the header drivers that are not simulated were 4/2.5 um on every input, so RSEL carried too little load and GSEL and HDREN too much, and PUEN half its load. They are now taken from awakey_header_driver: 5/3.5 um on RSEL, 3/1.5 um on GSEL and HDREN, and 2/2 um on PUEN for each driver.

## A near-balanced cell could never be blown
In the macro bench at tt with the first mismatch sample, the only simulated cell of row 4 powered up 1, 0, 0, 0, 1, so its majority was 0, and then read 1 at every one of the eight program attempts. The sequencer pulses only bits that read 0 at that power-up, so the fuse was never blown and ERRORS counted it. ngspice's devices are silent in a transient run, so a cell within a fraction of a millivolt of balance powers up by the history of its nodes and the placement of the time steps, not at random as in silicon. The macro bench now adds a current from QB into Q of every simulated cell, a new Gaussian draw every 100 ns clock period from the run's seed, sized to the pair's power-up noise estimated from .noise (1.45 mV, 42 nA), so that each attempt of a near-balanced cell is a fresh draw.

## Extracted group in the benches
With the group drawn, signoff puts its extracted netlist in place of the schematic in every bench. The macro bench's current sources and state probes named inner nets of the groups as x0.q, which are not nets of the flat extraction, so they made new floating nodes and the operating point failed. The probes of the row's groups now use the extracted names (x0_q), while the column's single cells keep the schematic names.

## Ten macro runs ran the machine out of memory
Each macro run holds about 1.6 GB, mostly the kit's models. Ten of them next to seven short benches filled the 24 GB of the machine, and the kernel killed one run. Run at most about twelve simulations at once on this machine, and give a short bench's signoff sim -j 1 while the macro runs.

## Circuit faults no longer reached the benches
Once the group was drawn, the dropped dummy tri-state and the quarter-width MPROG changed only cells/awakey_cell.spice, while every bench simulated the extracted group, so fuse_current_selected still passed with the fault in place. Both planted faults now change the drawing as well. The first quarter-width drawing left the program gates off DA, so no current flowed at all and the fault was caught for the wrong reason. The DA strap now reaches the narrower gate bar, and a selected fuse carries 4.86 mA at ss_cold.

## Power-up decided by the integration, not by the cell
In CI on commit be524fe the macro bench at sf_hot with mismatch sample 1 ended with 2 bit errors, the same bit in both read-backs, and ERRORS 0. Rerun under `signoff sim` with the cell's nodes saved, it repeated exactly (289,999 iterations). Row 7 column 6 read 1 0 0 1 1 at its five sampling state reads, and at every one of them the read agreed with the cell's own Q and QB at the sampling edge; yet the bench tester's majority for that cell was 0 and it counted one disagreeing state read. The cause lay before the reads: at four of the row's eight power-ups Q-QB changed sign 2 to 27 times, at every time step of 2.5 to 20 ns, and the pair took 17 to 92 ns to leave the middle; once it rang at about 0.4 V until the clock edge that ends the 200 ns settle cut the step, and then went to 1. A rerun that printed the probe's events (ngspice's eprint) showed the digital probe following the pair, and 1 from 10 ps after that clock edge on, through the read at 105.5 us. The tester's majority of 0 and its one disagreeing read can only come from the tester still holding 0 at that read, so the co-simulation (d_cosim, with the Verilated tester) appears not to have passed on an input change that came 10 ps after a clock edge. This was not traced inside d_cosim. With the fix below a pair decides within 2 ns of its power-up, far from any clock edge. ngspice's charge tolerance (chgtol, 10 fC) is far above the charge on a cell node, so the truncation error never limits the step on the pair; with steps of nanoseconds the trapezoidal rule rings on the pair's regenerative mode. A bench of one schematic cell held 1 or 5 nA off balance shows it: at the macro bench's step settings the 5 nA cells decided the wrong way and the 1 nA cells had not decided after 50 ns, where a run at 5 ps steps decides each in under 1 ns. The fix is in the bench, not the cell: for 7 ns after each PWSEN rise a 1.4 GHz sine on a 1 nF capacitor, gated by the PWSEN edge, holds the step near 50 ps (benches/include/step_governor.sp; tests/macro/run.sh checks the four held cells against the 5 ps run, and that without it they fail). Lowering chgtol to 1e-15 instead cost 40% more iterations over the first 15 us of a run; the governor costs 2% there. With it the same sf_hot sample 1 run decided column 6 within 1.8 ns at each power-up, 0 every time, and ended with 0 bit errors in 268,024 iterations. The enrolled keys are not those of the earlier runs: cells that the ringing had sent either way now follow their mismatch. The cells that powered up either way in earlier runs (row 4 at tt in A near-balanced cell could never be blown) may have been this ringing too; that run was not repeated. The power-up noise source stays, as the pair's noise estimate.

## The drawn group could not form the array
The first drawn group ended its bitlines and IN_LOW lines under the HT strap, 18 um into a 43.5 um group, because the header's met1 and met2 stripes ran across the group above them. Two rows could not share a bitline, and every figure that assumed abutting groups (array area, bitline wire) rested on a drawing that did not exist. The header is now four segments of 20 fingers of 8.75 um between the column channels, the eight column wires run on met2 from edge to edge, and the 3 by 3 tile is signed off with every column wire one net through its three rows. The first tile left VSSP open between rows and VSS joined only through the substrate, so the group gained a VSSP and a VSS riser on its right edge and a VDD riser on its left edge, which mirrored neighbours merge. The frame grew from 49 to 49.45 um for the VSS riser beside the IN_LOW via. The first group DRC failed the wide-metal spacing (0.4 um beside metal over 3 um wide) between the header's source straps and the HT strap, so every strap gap is 0.4 um.

## The program device's cuts carried twice their figure
MPROG's six 5 um fingers a half had one column of cuts on 0.29 um stripes, and the FB and VSSP straps shared each stripe's length, so 24 via2 a cell took a fuse's whole current (11.5 mA at the kit's 0.48 mA a cut against 23.3 mA with four fuses and 35.5 mA for a fuse that programs alone, at ff, 1.98 V and -20 C). MPROG is now three 10 um fingers a half on 0.62 um stripes with two columns of every cut and five straps a half, 88 via2 a net, and the cell is 5 um taller. Counted stripe by stripe the via2 still fall short, because the inner stripe of a half carries two thirds of its current (Header group layout).

## The finger merge doubled a fuse's kick current
Merging the header's 20 fingers into one w=700 nf=20 device raised the current in a fuse not to be blown at tt from 8.2 to 15.8 uA. The kit's transistor wraps every instance in a network of fixed 50 ohm body resistors whatever its finger count, so one merged header had 50 ohm where its fingers in parallel had 2.5 ohm, and its body node swung 12 mV when HDRB moved at turn-on and coupled into HT through the drain junction. Setting those resistors to 2.5 ohm in the merged device gave 8.16 uA. The header is now merged into bundles of at most 70 um (tools/merge_fingers.py --width HDRB=70), 5 ohm, and tests/pex/compare.sh holds the program, offset and power-up figures of the merged netlist within a tenth of Magic's unmerged one. The schematic writes the header as one device too, so the group's schematic overstates that current in the same way; the 22.6 uA of the schematic at ff, 1.98 V and -20 C is likely high for this reason, and it was not rerun.

## The offset bench held the pair while it decided
The offset bench and the model's offset and mismatch runs held Q and QB at plus and minus half the offset through switches until PWSB fell below 0.25 V, while the power gate conducts from about 1.2 V, so the pair was held while it regenerated and the power-up itself never reached the figure. The offset is now a source in series with the gate of the inverter that drives Q, in a copy of the netlist (benches/offset/inject.py), bisected while the cell powers up through its own gate on the decoder's edge. At ngspice's default reltol of 1e-3 the decision flipped back and forth over a 0.5 mV sweep at ff_hot and every cell read 7.27 mV, because the time-step error in Q - QB during a power-up under a nanosecond was about 1 mV. The offset decks run at reltol 1e-5, which gave the same flip points as 1e-6 within one bisection step. A bracket of 200 mV was too narrow for the planted longer QB wire, whose cell flips near 213 mV, so the row came out unmeasured rather than failed; the bracket is now 500 mV and must flip at both ends.

## The well ties' nsdm stopped short of their taps
The nsdm round each p row's well tie was 0.6 um tall over a 0.4 um tap, 0.1 um above and below it against the kit's 0.125 um (nsd.5a): two edges at each of the group's eight well ties, 16 in the group and 144 in the tile. signoff's DRC passed it, because the kit's KLayout deck has no implant enclosure rule and Magic does not see the implants of a GDS. The nsdm is now 0.65 um tall, and tests/layout/check_implant.py holds nsd.5a and psd.5a in the group and the tile.
