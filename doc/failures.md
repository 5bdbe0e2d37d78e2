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
