# Awakey model

The Awakey model (model/awakey_model.sv, module awakey_model) is a timed real-number SystemVerilog model of the whole macro. It has the macro's logic pins, powers up each of its 128 cells to a state set by a drawn offset, blows fuses by the fuse bench's rule and reads them back through trip resistances and block delays. You use it wherever transistors are too slow: around the enrollment sequencer, and for power-up statistics and Hamming distances over many dies. Every figure it gives comes from the model, with parameters taken from schematic block runs at the same corner.

## Pins

The pins and the bit mapping are those of the macro. Key bit 16r + 4g + p is cell p of group g in row r, and a read word (r, p) returns it on DOUT[g].

| Pin | Direction | Function |
|---|---|---|
| RE | in | Starts a read on its rising edge |
| A[4:0] | in | Row in A[4:2]; bit position p (read) or group g (program) in A[1:0] |
| MARGIN | in | Margin read (verify) instead of a field read |
| SRD | in | State read of the powered row |
| PGM | in | Program mode, header of group A[1:0] on |
| PWSEN | in | Powers row A[4:2] |
| PUEN | in | Group pull-ups on |
| PROG[15:0] | in | PROG[c] high drives IN_LOW of column c low |
| DOUT[3:0] | out | Latched data, one bit a group |
| DONE | out | Read finished, falls after RE falls |

The parameter SEED sets the instance's mismatch draw and its power-up noise sequence, so two instances with the same SEED are the same die.

## Power-up

Each cell has a power-up offset, in mV, towards Q = 1:

    offset(i) = offset_mv[i] + systematic_mv[i mod 4]

offset_mv[i] is drawn once at time 0 from a normal distribution with sigma sigma_mv. systematic_mv[p] is the systematic offset of position p in the header group. When PWSEN rises, every cell of row A[4:2] powers up to

    Q(i) = (offset(i) + noise_mv * n) > 0

with a fresh standard normal draw n for each cell and power-up. noise_mv is an estimate from .noise, because ngspice's devices make no noise in a transient run. A row powered up again less than discharge_ns after its power-down keeps its previous states, since the discharge devices have not emptied Q and QB. A row is powered down when PWSEN falls or A[4:2] moves away from it.

## Programming

A cell draws program current when PGM and PUEN are high, its row is powered and addressed, its group is A[1:0], its PROG bit is high and its Q is 0. The current in its fuse is

    I = program_v / (program_path_ohm + fuse_ohm[i])

The time during which I exceeds blow_ma adds up over pulses. When it reaches blow_ns, the fuse ramps linearly over ramp_ns to blown_ohm, or to stop_ohm[i] if that is set. A blown fuse is never pulsed again. A cell at 1 never blows, because its DA stays low.

## Reads

A read starts on the rising edge of RE. The sense latches fire sae_ns later, if RE is still high. Each bit is then:

| Read | Bit is 1 when |
|---|---|
| Field (MARGIN low) | fuse_ohm < field_trip_ohm |
| Margin (MARGIN high) | fuse_ohm < margin_trip_ohm |
| State (SRD high) | no cell of the group with its PROG bit high is at 0, PUEN is high and fuse_ohm < field_trip_ohm |

DOUT takes the bits latch_ns after SAE and holds them until the next read. DONE rises done_ns after SAE and falls done_fall_ns after RE falls. The read access time, from RE rising to the later of DONE and the last data edge, is therefore

    access = sae_ns + max(latch_ns, done_ns)

The word line reaches 90% wordline_ns after RE, the header node HT reaches 90% header_ns after RE, and the selected bitline settles within 20 mV bitline_ns after the later of the two. If SAE fires before max(wordline_ns, header_ns) + bitline_ns, DOUT goes unknown and the model prints a warning, so a timer that fires too early fails every bench that reads.

## Parameters

A parameter file holds one `name = value` line for each parameter below. Lines that begin with # are comments. A missing file, an unknown name, a name given twice, a missing name or a line that is not a name and a number stops the simulation with $fatal. You give the file with the plusarg +awakey_params=FILE. Without it the model uses the typical values written in the source, which are those of the model bench at tt with the schematic group, before the group was drawn.

| Parameter | Meaning | Source | tt |
|---|---|---|---|
| sigma_mv | Mismatch sigma of the pair's flip point | Bisection of 32 schematic cells with the kit's mismatch | 32.25 |
| systematic0_mv to systematic3_mv | Systematic offset of each group position | Bisection of the nominal extracted group | -0.006, 0.104, 0.104, 0.018 (tt, run F) |
| noise_mv | Power-up noise sigma, an estimate | .noise of each half of the pair | 1.48 |
| discharge_ns | Least power-down that clears a cell | Specification of the sequencer | 200 |
| sae_ns | RE to SAE | Timer | 4.955 |
| latch_ns | SAE to DOUT, slower edge | Sense latch | 0.479 |
| done_ns | SAE to DONE | Timer | 0.961 |
| done_fall_ns | RE falling to DONE falling | Timer | 0.291 |
| wordline_ns | RE to WL at 90% | Timer and decoder | 0.489 |
| header_ns | RE to HT at 90% | Timer, header driver and group | 0.592 |
| bitline_ns | Bitline settled within 20 mV, after the later of WL and HT | Group and column | 0.031 |
| field_trip_ohm | Fuse resistance at which the field read trips | Group, column and reference | 1752 |
| margin_trip_ohm | The same for the margin read | Group, column and reference | 3785 |
| program_v | Supply during programming | Corner supply | 1.8 |
| program_path_ohm | Header, MPROG and wiring in series with the fuse | Fixed | 126 |
| blow_ma, blow_ns, ramp_ns | Fuse rule: current, time over it, ramp to the blown value | Fuse bench model | 6, 1000, 10 |

The trip resistances come from the selected bitline's level against VREF as SAE fires, at 20 ohm, 2 kohm, 3 kohm and 5 kohm. Between the two reads that bracket VREF, 1/V(BL) is taken as linear in the fuse resistance, as it is for a follower feeding a resistive keeper. The latch's offset is not included.

program_path_ohm is not simulated by the model bench. It sets 11.1 mA at 1.62 V through an intact fuse, the least selected-fuse current that the program bench recorded (ss_cold, schematic), so that the model never blows a fuse that the macro might not.

Both offsets are flip points of a source in series with one gate of the pair. benches/offset/inject.py copies the netlist and puts a DC source between QB and the gates of the inverter that drives Q (its nfet and pfet, which it finds by their gate on QB and their drain or source on Q). The cell then powers up through its own power gate on the decoder's PWSB edge, with nothing holding Q or QB, and a bisection finds the source value at which the state flips. The source lifts that gate above QB and so pulls Q towards 0, so a cell with a positive flip point powers up to 1 without it. The flip point is therefore the offset towards Q = 1 that the model draws. cell_offset.sp bisects the four cells of the extracted group over +-200 mV in 15 steps (12 uV), and cell_mismatch.sp bisects 32 schematic cells over +-200 mV in 13 steps (49 uV). Each deck fails if a cell is not decided at the end of a run or if either end of the bracket does not give the state it must. The decks run with reltol 1e-5, because at the default of 1e-3 the power-up at ff_hot changes its decision back and forth as the source moves by 1 mV. Before this method the benches held Q and QB apart through switches until PWSB fell below 0.25 V, while the power gate was already conducting, and on the same extracted group that fixture gave sigma_mv 32.56 and systematic offsets of -0.006, 0.140, 0.140 and -0.006 mV at tt (`signoff sim signoff/awakey.toml model --corner tt` on the earlier benches).

The noise estimate holds QB of one powered cell at the pair's switching point (0.814 V at tt), so that Q is one inverter of the pair. Its input-referred noise, integrated from 10 MHz to the inverter's unity-gain frequency (3.7 GHz at tt), is 1.03 mV at tt. The two halves are independent, so noise_mv is that figure times the square root of 2. The macro bench turns the estimate into a current from QB into Q in each simulated cell. A DC 1 uA from QB into Q moves the flip point of the gate-series source by 79.2 mV (77.6 mV for -1 uA, 7.81 mV for 0.1 uA), so 1.48 mV becomes a sigma of 18.7 nA (offset testbench with OFFSET_BIAS_UA set, tt, extracted group).

## Bench controls

A testbench can set these variables hierarchically. Set them after time 0, because the model draws its offsets and clears its fuses at time 0.

| Variable | Default | Use |
|---|---|---|
| offset_mv[128] | Drawn from SEED | Mismatch part of each cell's offset |
| noise_mv | From the parameters | Power-up noise sigma (0 for a noiseless die) |
| blown_ohm | 5000 | Blown value, followed at once by every fuse that blew fully |
| stop_ohm[128] | 0 (none) | A fuse that stops blowing at this value, such as 3000 |
| fuse_ohm[128] | 20 | Present fuse resistance, to preset a partly blown fuse |

## Model bench

The model bench (benches/model/run.sh, a command bench of the configuration) runs at every corner. It simulates three block decks through the corner's header and netlist: read_blocks.sp (pin buffers, timer, decoder, one header driver and group, its column, latch and reference, with the other blocks of the critical row as lumped loads), cell_offset.sp (systematic offset of the group with the decoder's PWSB edge, and the .noise estimate) and cell_mismatch.sp (32 cells with the kit's mismatch at the header's fixed seed). benches/model/parameters.py turns their figures into a parameter file. The model then reads word 2 of row 7 in a field read and word 3 in a margin read in Icarus (tb_access.sv), and the transistor read path of the critical row does the same reads (readpath_access.sp, the netlist of the read path bench). The bench prints model.access_error_pct, the difference of the slowest access times as a share of the transistors' figure, which the specification holds within 15%.

The bench shares no results with other benches and writes no cache. It takes about 2.5 minutes a corner on one thread.

| Corner | Model access (ns) | Transistor access (ns) | Error (%) | sigma (mV) | Field trip (ohm) | Margin trip (ohm) |
|---|---|---|---|---|---|---|
| tt | 5.912 | 5.914 | 0.037 | 32.2 | 1752 | 3785 |
| ss_cold | 10.836 | 10.837 | 0.006 | 31.9 | 2035 | 4179 |
| ff_hot | 3.742 | 3.743 | 0.013 | 50.3 | 1510 | 3371 |
| sf_hot | 7.388 | 7.386 | 0.024 | 33.8 | 1818 | 3900 |
| fs_cold | 7.335 | 7.334 | 0.010 | 29.0 | 1586 | 3689 |

These figures come from the model and from the block runs, with the header group extracted and the other blocks schematic, in run F of the README (the sign-off of signoff/awakey.toml in CI, with the gate-series offset source). Without the node hold the sigma at ff_hot rose from 34.6 mV to 50.3 mV, and the cause was not isolated. PWSB falls fastest there (0.69 ns on the extracted group). Two of its 32 cells flip beyond 120 mV (-159.6 and +129.0 mV), and a sweep of the first with the other cells at 0 V flips between -160 and -150 mV, so the bisection is not fooled by the other cells sitting near their own flip points. The other corners moved by at most 2.2 mV.

The model's access agrees so closely because its delays are measured on the same read path that it is compared with.

## Key statistics

The key statistics bench (benches/keystats/run.sh) runs the same block decks at tt and then 100 model dies with seeds 1 to 100 (tb_keystats.sv). All dies share the control pins. Each row is powered up twice and state-read, then hardened in one program pass that blows every cell at 0, and read back in field reads at 5 kohm and at 1 Mohm.

| Figure | Meaning | tt |
|---|---|---|
| keystats.ones_fraction | Ones at the first power-up, 12,800 cells | 0.503 |
| keystats.hd_intra_noise_estimate | Fractional Hamming distance between two power-ups of a die, mean of 100 dies | 0.0207 |
| keystats.hd_intra_hardened | The same between the two read-backs after hardening | 0 |
| keystats.hd_inter_mean | Mean fractional Hamming distance between the hardened keys of two dies, 4,950 pairs | 0.499 |
| keystats.enroll_errors | Read-back bits that differ from the state at programming | 0 |

The intra-chip distance before hardening rests entirely on the .noise estimate of power-up noise, so treat it as an estimate. These figures come from the model, with parameters from block runs at tt on the extracted group and the schematic periphery (`signoff sim signoff/awakey.toml keystats --corner tt`).

The specification's stretch row holds keystats.hd_inter_mean between 0.48 and 0.52. The model's own row model_ones_fraction holds keystats.ones_fraction between 0.40 and 0.60. With the dummy tri-state TB left out of the cell and the drawn group (the planted fault no_dummy_tristate.patch), the extracted group's systematic offset becomes 29.2 to 29.3 mV towards 1 in every cell and the fraction of ones 0.825 at tt, so that row fails (offset and keystats benches at tt on a patched copy).

## Tests

tests/model/run.sh checks the model and the parameter script without any transistor run:
- a cell with a known offset powers up to the known state, and the same cell with Q and QB swapped to the other;
- the systematic offset adds to the draw, and a short power-down keeps the state;
- pulses blow a fuse after 1 us in total and not before, a stopped fuse holds at 3 kohm, and a cell at 1 never blows;
- field, margin and state reads return the expected bits, and the blown value can be changed after the blow;
- doubling sae_ns, done_ns or latch_ns moves the access time by exactly what the access equation gives;
- a missing, garbled, incomplete or unknown-key parameter file stops the model;
- the parameter script finds known trip resistances, sigma and latch delays, picks the slower of two values in both orders, and fails on missing or garbled input.

## Limits of the model

- The sense latch's own offset and kickback are left out of the trip resistances.
- The state read has no timing of its own. It uses the field read's timing and trip resistance.
- The program current is a fixed path resistance, not a simulation of the header and MPROG at the corner.
- The mismatch sigma comes from 32 schematic cells, not from the extracted group. With 32 cells its 95% range at tt is 26 to 43 mV.
