Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
requirements and the plan. Each finding below was worked through and the plan was
changed where it held. No limit was eased. The last column names the test or run
that covers the case in this project, or says plainly that none does yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - State read through the shared header node: a group that powers up 0 1 1 1
       read with IN_LOW low in all four columns reads 0 in every column.
     - Serious
     - A read word is bit p of all four groups. A state read drives IN_LOW low in
       column p of each group only.
     - Bench ``stateread`` (row ``stateread_mixed_group``, every corner). Bench
       ``macro`` at every corner, in CI.
   * - The 20 uA pull-up could not lift HT, four FB nodes and the bitline inside the
       self-timed window at ss_cold.
     - Serious
     - Pull-up of 0.84/0.15 um (80 to 250 uA over the corners), held on for the
       whole powered interval so that HT is at VDD before IN_LOW moves.
     - Bench ``stateread`` at every corner. ``macro_bit_errors`` met at every corner
       with both mismatch samples in run E (``doc/macro_timing.md``).
   * - Program order: IN_LOW low before the header turns on gives HT a 1.8 V step
       and 180 to 500 uA in each unselected fuse (pattern 0101, ff_hot).
     - Serious
     - Pull-ups first, header one clock later, IN_LOW low only then, and IN_LOW
       high before the header turns off.
     - Bench ``program`` (0101 group, a cell at 1 with IN_LOW low, another group
       and another row), row ``fuse_current_unselected``; sequencer tests in
       ``tests/rtl``.
   * - An instant fuse blow lifts HT by 80 mV in 2 ps and drives about 1 mA into a
       neighbour's fuse.
     - Serious
     - The bench fuse reaches its blown value over about 10 ns.
     - ``tests/fuse`` (ramp time) and bench ``program``.
   * - A fuse left at 3 kohm reads 0 at verify (tt) but 1 in the field at sf_hot.
     - Serious
     - Verify is a margin read with half of each keeper off. The keeper is a
       res_high_po resistor with a switch, so both trip points follow the
       reference divider.
     - Bench ``readpath`` (rows ``margin_read_partial`` and ``margin_read_blown``,
       every corner); ``tests/rtl`` counts a partly blown fuse in ERRORS.
   * - The macro bench's run time had no basis.
     - Serious
     - Counted budget of reads, power-ups and pulses, measured on a one-row
       enrollment.
     - Whole runs at every corner recorded in ``doc/macro_timing.md``: 34 to 38
       minutes of CPU a run in CI (run F), 43 to 53 in earlier runs and 24 to 31
       on a quiet machine, over the budget,
       which stays in ``signoff/pending``.
       The bench runs in CI all the same.
   * - The drawn group had no DRC or LVS verdict in a configuration of kind models.
     - Serious
     - The drawn group gets its own configuration of kind analog.
     - ``signoff/awakey_group.toml``: DRC (KLayout and Magic), LVS, extraction and
       ``systematic_offset`` on the extracted group at every corner, with the planted
       layout fault ``tests/faults/layout_qb_wire.patch``.
   * - A bit that powered up 0 three times in five powers up 1 again at a program
       attempt with a chance of about 0.4.
     - Minor
     - Each attempt state-reads the row and pulses only bits that read 0 now, for up
       to eight power-ups.
     - ``tests/rtl`` (forced retry).
   * - A second ENROLL could change the key.
     - Minor
     - Guard read before any programming (see the second review, case 3).
     - ``tests/rtl``.
   * - The budgets named ss_cold as the worst corner, but the n-channel devices are
       weakest at sf_hot and the header at fs_cold.
     - Minor
     - Every budget is checked at all five corners. MPROG is 2 x 30 um and the
       header 700 um, for 11 mA or more at every corner.
     - Every row runs at all five corners.
   * - Signed figures could hide a spike or fail a lone maximum.
     - Minor
     - Currents are printed as magnitudes.
     - Benches ``program`` and ``readpower``.
   * - The program bench could not set all four cells to 0.
     - Minor
     - Q and QB set by ``.ic`` with the row powered; least current taken before the
       first blow; array wiring kept outside the group.
     - Bench ``program``.
   * - Pulse lengths counted in cycles of an unspecified clock.
     - Minor
     - CLK at most 10 MHz; 20 cycles of pulse and 2 of power-down.
     - ``tests/rtl`` (every pulse exactly 20 cycles, no power-down short).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With a 1.2 kohm keeper halved by MARGIN, a correctly blown 5 kohm fuse reads
       1 in the margin read at sf_hot, so a good die is rejected.
     - Serious
     - Full keeper of about 0.65 kohm (res_high_po and switch), so the margin trip
       lies between 3.3 and 4.3 kohm at every corner.
     - Bench ``readpath``, row ``margin_read_blown`` at every corner.
   * - The 8 mA row ignores the group's own wiring resistance.
     - Serious
     - The program bench adds the group's wiring taken from the drawn group (0.32 ohm
       at FT and 0.46 ohm at FB of each fuse, 0.10 ohm of VDD and 0.12 ohm of VSSP a
       group), besides 2 ohm of array wiring on each, and runs on the extracted group.
     - Bench ``program``, row ``fuse_current_selected``.
   * - A row whose 16 majorities are all 1 has no blown fuse, so a second ENROLL
       re-enrolls it and can change the key.
     - Minor
     - The sequencer fuse-reads all eight rows first and programs nothing if any
       fuse of the macro is blown.
     - ``tests/rtl`` (all-ones row and second ENROLL).

Review of the first cut
-----------------------

These findings are those of the Design review of the Awakey plan, section Review
of the first cut (findings 14 to 22). That review read every netlist, the benches
and the macro bench's tester, and made short runs at tt and whole runs of the
macro bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The macro bench checked the key against itself: its tester took the
       expected key from DOUT, so a sense latch stuck at 1 gave 0 bit errors.
     - Serious
     - The tester takes the expected key from the sign of V(Q) - V(QB) of each
       simulated cell at each sampling state read, counts state reads that
       disagree with their cell, and the bench runs on fixed-seed mismatch samples.
     - Bench ``macro``, rows ``macro_typical`` and ``macro_bit_errors``. The stuck
       latch (``tests/faults/sense_stuck_one.patch``) is a recorded run, not a
       fault entry, for the bench's cost: ``make stuck-latch`` at tt gave 28 bit
       errors and 65 state reads that disagreed with their cells.
   * - The read path rows came from ideal drivers and a fixed SAE at 8 ns, so a
       timer firing before the bitline settles would pass them.
     - Serious
     - The read path and state-read benches drive the path through the pin
       buffers, timer, decoder and header drivers with the critical netlist's loads.
     - Benches ``readpath`` and ``stateread`` at every corner.
   * - The read path rows held on nominal devices only, with a 3 kohm margin read
       about 15 mV over the latch's trip at slow and cold.
     - Minor
     - The read path rows run on fixed-seed mismatch samples, every sample held.
     - Benches ``readpath`` and ``stateread``.
   * - The offset and power-up benches release the pair on an ideal 1 ns PWSB
       edge, where the decoder's own edge takes tens of nanoseconds.
     - Minor
     - The offset and power-up benches take PWSB from the decoder's own driver,
       loaded by the rest of the row, at each corner.
     - Benches ``offset`` (which prints the PWSB edge it used) and ``powerup``, on the
       extracted group; ``signoff/awakey_group.toml`` too.
   * - A new die could ship unenrolled after one wrong guard read, with ERRORS 0
       and an all-ones key.
     - Minor
     - The production procedure rejects a first enrollment with SKIPPED not zero.
     - Datasheet, production programming procedure, step 6.
   * - The program current peaks at ff, 1.98 V and -20 C, a crossing no corner
       looks at, and that current sizes the group's metal.
     - Minor
     - The program bench is run once at that crossing and the drawn group's metal
       is sized for its peak.
     - Run ``signoff sim signoff/awakey.toml program --corner ff_hot --at
       temp=-20`` outside CI (schematic): 20.3 mA a fuse and 81.2 mA a group
       (Corner crossings). The drawn group's metal is sized for 23.3 mA a fuse and
       93.3 mA a group, each width with its current beside it in
       ``layout/awakey_group.py`` (Header group layout, Program current).
   * - The datasheet gave VSSP at 1.8 V and said that the whole-macro figure was
       not measured.
     - Minor
     - VSSP is the 0 V program return. The datasheet now names the macro bench.
     - Datasheet.
   * - ngspice folds names to lower case, so the decoder's and timer's inner
       address nodes were their own ports and every address reached row 0 through
       the pin buffers.
     - Serious
     - Inner nodes renamed apart from every port. A decode bench drives all 32
       addresses through the pin buffers and counts the wrong select lines.
     - Bench ``decode``, row ``address_decode`` at every corner, and the planted
       fault ``tests/faults/decoder_inner_alias.patch``.
   * - With the addresses fixed, enrollment did not converge at tt: margin reads of
       blown fuses kept returning 1 and rows used all eight attempts.
     - Serious
     - The cause was numerical. At a truncation tolerance of 7 a latch's whole
       decision fell inside one 130 to 250 ps time step. The macro bench restarts
       the time step as the timer's last stage and SAE rise.
     - Bench ``macro``: its figure ``bit_errors`` adds the sequencer's ERRORS to
       the read-back errors, so ``macro_typical`` fails unless ERRORS is 0. A second
       cause came next: a cell within a fraction of a millivolt of balance powered
       up the same way at every attempt in the noiseless transient and was never
       blown. The bench now adds power-up noise sized from the .noise estimate
       (Design failures). Every run at the five corners ended with ERRORS 0.
   * - The macro bench decided near-balanced power-ups by its integration: a
       pair rang at every time step for up to 92 ns, and gave 2 bit errors at
       sf_hot in CI.
     - Serious
     - The bench holds the time step near 50 ps for 7 ns after each PWSEN rise
       (``benches/include/step_governor.sp``); the cells are unchanged.
     - ``tests/macro`` (cells held 1 and 5 nA off balance decide as at 5 ps
       steps, and wrongly or not at all without the governor); run E, 0 bit
       errors in all ten runs (``doc/failures.md``).

Review of the signed-off macro
------------------------------

These findings are those of the Design review of the Awakey plan, section Review
of the signed-off macro (findings 23 to 32). That review read the cells, the
drawing and its extraction, the benches of the binding rows, the model bench and
the datasheet, and made runs of the program and offset benches at tt. Findings 26
and 28 to 31 are taken by the next piece of work and are listed in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The drawn group could not tile: its bitlines and IN_LOW lines ended under
       the HT strap, so two rows could not share a column wire.
     - Serious
     - The eight column wires run on met2 from the group's bottom edge to its top
       edge, the header is four segments between the column channels, and the
       lines and bands run edge to edge. A 3 by 3 tile places the group as the
       array does. The critical netlist takes its BL, IN_LOW, WL and PWSB wire
       loads from the extracted tile.
     - ``signoff/awakey_tile.toml``: drc, lvs (each column wire one net through
       three rows), pex and ``systematic_offset`` of the middle group at every
       corner. ``tests/layout/check_tile.py`` (column wires and row lines
       connected across the tile), ``tests/tile/run.sh`` (generator loads within
       5% of the extraction).
   * - The finger merge raised the current in a fuse not to be blown from 8.2 to
       15.8 uA at tt, and the published figures predated it.
     - Serious
     - Cause: the kit's transistor has fixed 50 ohm body resistors a device, so one
       merged header had twenty times the body resistance of its fingers. The
       header is merged into bundles of at most 70 um. The program bench was run
       at ff, 1.98 V, -20 C on the sign-off netlist with a lone fuse added.
     - ``tests/pex/compare.sh`` (program, offset and powerup at tt on the merged
       and the unmerged netlist, within a tenth). Range crossings, Peak program
       current.
   * - The program path's cut layers carried twice their figure (24 via2 on the
       MPROG drains), and a lone fuse carries more than a quarter of the group.
     - Serious
     - Every cut layer and strap of the program path is held to 40 mA a fuse and
       100 mA a group under the kit's average figures, above the measured 35.8 mA
       and 95.6 mA. MPROG is three 10 um fingers a half with two columns of every
       cut. Counted stripe by stripe, the inner stripes' via2 still carry 0.61 mA
       against 0.48 mA, which ``signoff/pending`` lists.
     - ``tests/layout/check_cuts.py`` (cuts of each path in the drawn GDS against
       the peak). Header group and array tile layout, Program current.
   * - VREF's time constant is 0.26 us from its netlist's sizes and nothing delays
       a read: reads soon after VDD was valid returned 1 for a 5 kohm fuse at tt
       and ss_cold.
     - Serious
     - Not built; datasheet says so.
     - ``signoff/pending``
   * - The offset bench held Q and QB through the pair's decision, so nothing of
       the power-up reached ``systematic_offset``, the model's sigma or the macro
       bench's noise current.
     - Serious
     - The offset is a source in series with the gate of the inverter that drives
       Q, in a copy of the netlist, bisected while the cell powers up through its
       own power gate on the decoder's edge. The model's sigma and the noise
       current (18.7 nA, from 42 nA) are taken again by the same method.
     - ``benches/offset`` in ``signoff/awakey.toml``, ``signoff/awakey_group.toml``
       and ``signoff/awakey_tile.toml``, ``tests/offset``. The planted longer QB
       wire and the dropped dummy tri-state still fail their rows. Old and new
       figures: Header group and array tile layout, Systematic offset.
   * - ``model_agreement`` could not fail on a missing term.
     - Minor
     - Taken by the next piece of work: each parameter from its block alone with
       its next stage as load.
     - None yet; listed in ``signoff/pending``.
   * - The enrollment yield was not stated.
     - Minor
     - Taken by the next piece of work.
     - None yet; listed in ``signoff/pending``.
   * - RST_N in the middle of a program pulse was shown only in the RTL.
     - Minor
     - Taken by the next piece of work.
     - None yet; listed in ``signoff/pending``.
   * - The program bench drives IN_LOW, GSEL and PWSB from ideal sources between
       blocks.
     - Minor
     - Taken by the next piece of work.
     - None yet; listed in ``signoff/pending``.
   * - The fuse neck's top lay under the HT strap, where a blow can bridge upwards.
     - Minor
     - The neck is 0.5 um clear in plan view of every met3 and met4 shape (the
       kit's spacing is 0.3 um).
     - ``tests/layout/check_neck.py``, which refuses the old geometry.
