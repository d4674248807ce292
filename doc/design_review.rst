.. ---------------------------------------------------------------------
.. design_review.rst : review findings and the runs that cover them
.. ---------------------------------------------------------------------

=====================
VESCAR design review
=====================

1. Scope
========

Before any circuit was drawn, concrete cases were worked through the plan
against the specification (DR-1 to DR-9); a second reading of the plan
and the specification added the R-cases. The R-cases were then checked by
the shortest simulation that shows each, where one is built. Each
finding is listed with its failing case, its severity, the fix taken,
the bench or run that covers it and its status: met or open, with the
figure and the run that gave it. An open finding whose row is missed
stands on the pending list (``signoff/pending``).

2. Findings
===========

The findings and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - A read port on N2 reads wrong while a pair through the slow CE7
       (N5 with N7, N5 with X3, N3 with N5) holds N2 wrong for 0.3 to
       0.6 ns; the discharged RBL turns its keeper off and RDATA stays
       wrong for the cycle.
     - serious
     - Read port gated by N1, which only a direct strike or N2 with N4
       flips, and whose restoring path does not wait on CE7, X3 or X5.
     - ``strike_read`` bench, row upset_read_errors.
     - Open: 7 of 450 struck reads wrong at ss_hot and 0 at tt,
       ff_cold, sf_cold and fs_hot on the folded cell (signoff run,
       strike_read bench), all a stored 0 struck on N1 with N2 or N1
       with N4; N2 with N4 also leaves a stored 0 read wrong at ss_hot
       (RV-21); single strikes are met.
   * - DR-2
     - Transparent-low input latches stay open after the wordline rises,
       so inputs launched on the same edge write a second row.
     - serious
     - Kit flip-flops capture the inputs at the clock's rise; the enable
       is the clock AND a delayed clock; WCLK low time of 2 ns or more;
       PRE_N falls after a delay.
     - ``write`` bench hold-time case with the neighbour row checked
       (own row write_hold_neighbour); ``function`` bench.
     - Met: 0 neighbour bits disturbed and 0 bits read wrong at every
       corner (signoff run, write and function benches, extracted
       cell).
   * - DR-3
     - The N3/N5 race is worst for a stored 0 at fs, 1.08 V and for a
       stored 1 at sf, 1.08 V; neither was a corner.
     - serious
     - fs_hot at 1.08 V and sf_cold in the corner set; the strike bench
       prints the race margin.
     - ``strike`` bench at fs_hot and sf_cold, race_margin_ps.
     - Met: race margin at least 49.8 ps at the five corners
       (signoff run, folded cell) and 54.4 ps at fs, 1.08 V, -40 C
       (strike bench at that crossing, folded cell).
   * - DR-4
     - Bitlines left at the data just written help a struck node back
       through its own off transmission gate.
     - moderate
     - The strike bench holds the bitlines at the opposite data.
     - ``strike`` bench stimulus.
     - Met: the strike bench holds the bitlines at the opposite data
       (benches/strike_gen.tcl).
   * - DR-5
     - A square 80 um2 cell and an enable on all sixteen row gates give
       2.4 pJ a word against 2.0 pJ.
     - serious
     - Cell about 4 um by 20 um, so columns are 64 um; EN enters one
       predecoder only.
     - ``energy`` bench, row word_energy.
     - Open: 6.264 pJ a word at tt (signoff run, energy bench,
       extracted folded cell and extracted lumped lines).
   * - DR-6
     - The device count and time points of the checkerboard bench were
       under-counted, which puts the CI run near its limit.
     - serious
     - Lumped loads merged to one device for each line and device type;
       bench drivers and loads are small kit cells.
     - Measured bench times in the design notes.
     - Open: .ci/run took 27.8 minutes on 8 cores (commit 796ef2a),
       31.0 minutes (commit 7ce137b) and, with the folded cell,
       31.5 minutes (commit 18a37b1), against an aim of 30 (clean-clone
       runs; design notes section 2).
   * - DR-7
     - The recovery budget left out the four-stage chain CE5, X5, CE7,
       CE2 of the pair N5 with N7.
     - moderate
     - Recovery budgeted at 0.7 ns for that chain; the strike report
       gives each case's recovery.
     - ``strike`` bench per-case figures.
     - Met: worst recovery 0.878 ns at ss_hot (signoff run, strike
       bench, extracted folded cell).
   * - DR-8
     - Full-swing WBL and WBLB edges couple into the dynamic RBL of the
       same column and can trip the skewed inverter.
     - moderate
     - RBL midway between WBL and WBLB; the wire estimates couple RBL to
       both.
     - ``function`` bench, with reads and writes on the same columns in
       the same cycles.
     - Met: 0 bits read wrong at every corner with WBL and WBLB
       coupled to RBL as extracted (signoff run, function bench).
   * - DR-9
     - Retention at 0.9 V was planned on one cell, so a wordline glitch
       during the supply ramp would not be seen.
     - moderate
     - Retention bench on the critical row and column, supply ramped in
       hold and back, read at nominal supply.
     - ``retention`` bench, stretch row retention_0v9.
     - Met: 0 bits wrong after the 0.9 V hold at tt (signoff run,
       retention bench, stretch row).
   * - R-1
     - Mismatch runs only at ss_hot, where the race is easy; a 10 ps
       nominal margin at fs_hot can be lost in a skewed die.
     - serious
     - 30 fixed-seed samples of the strike bench at fs_hot and sf_cold as
       a recorded make target (``make race-mismatch``); its sigma of at
       most 6.4 ps set a minimum nominal margin of 40 ps at every corner.
     - ``make race-mismatch`` (runs/race_mismatch.txt); own row
       race_margin on the ``strike`` bench.
     - Met: least margin 43.3 ps over 30 samples at sf_cold, sigma
       4.7 ps in that case and at most 7.3 ps (make race-mismatch,
       extracted folded cell).
   * - R-2
     - RCLK had no minimum high or low time, so a short high phase
       latches the precharged state.
     - serious
     - RCLK high at least 4.0 ns and low at least 2.0 ns in the port
       table; read, function and strike_read run at those minimums.
     - ``read``, ``function`` and ``strike_read`` benches.
     - Met: the benches run at the port table minimums (signoff run).
   * - R-3
     - A struck read that is correct only after the promised 3.5 ns
       passes a bench that looks at the end of the read; strikes just
       before RCLK fall were missing.
     - serious
     - The struck-read bench carries the output latch and column load,
       counts RDATA wrong at any time from 3.5 ns after RCLK rise to the
       next rise, and strikes before RCLK fall. It found wrong reads, and
       read_sense now filters its output and holds its keeper on.
     - ``strike_read`` bench.
     - Open: see DR-1 and RV-16.
   * - R-4
     - A continuous reader can latch a word that is neither the old nor
       the new one while the same word is written.
     - moderate
     - Reader rule in the datasheet: a value is used only after two
       consecutive equal reads. The timed model returns X for the bits
       that change when a write of the word being read has its wordline
       high in the read's window.
     - ``make collision-sweep`` (runs/collision_sweep.txt): a write of
       word 15 swept from -4 to +5 ns across its read at tt and ss_hot on
       the extracted cell; mixed reads (7F) only in bands of 50 to 100 ps,
       and two consecutive equal reads held a written word at all 43
       offsets. tests/collision_model.test runs the model at every
       recorded offset: every unclean or late transistor read is X in the
       model, and no clean model read differs.
     - Met on the cell before its last resizing (make
       collision-sweep, runs/collision_sweep.txt); not run again on the
       present cell.

3. Findings on the first cut
============================

The first cut was read as netlists and strike waveforms, and short strike
runs were made on copies of its cell with capacitors on the nine nodes and
with other sizes. Those findings and their coverage are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - RV-1
     - The nine nodes of the cell carried no wire. With 1 fF a node the
       worst recovery at ss_hot was 1.156 ns (N2 with N7, stored 0),
       with 2 fF 1.403 ns, against 1.0 ns. The slow CE7 that wins the
       N3/N5 race is the stage that restores N7.
     - serious
     - A wire estimate of 1 fF on every node of the cell benches until
       the cell was drawn, the extraction after. Clock devices wider than
       the data devices on the slow chains only, and a faster CE7 paid
       for by the race margin that the wire adds, chosen in one recorded
       sweep.
     - ``make sizing-sweep`` (runs/sizing_sweep.txt); ``strike`` bench
       on the extracted cell (upset_recovery, upset_recovery_mismatch,
       race_margin). The one-finger drawing's nodes carried 1.7 to 4.9 fF
       and the folded one's carry 1.5 to 5.8 fF, so the whole cell was
       sized on its wire instead (design notes sections 1.24 and 1.32);
       ``make race-mismatch`` on the extracted cell
       (runs/race_mismatch.txt): least margin 43.3 ps.
     - Met: 0.878 ns at ss_hot and 0.919 ns, sample 7 over 30 samples
       (signoff run, extracted folded cell).
   * - RV-2
     - N6 feeds both CE3 and CE5; with the N3 and N5 drains at opposite
       ends of the cell it would span about 18 um (2.7 fF) and recover in
       1.174 ns.
     - serious
     - Placement by fan-out; every pair is struck wherever its drains
       lie.
     - Extracted per-node capacitance in the design notes; ``strike``
       bench on the extracted cell.
     - Met: every pair recovers within 0.878 ns (signoff run, strike
       bench, extracted folded cell).
   * - RV-3
     - With 2 fF a node and wide clock devices, N1 with N2 and N1 with N4
       struck at mid-evaluation read wrong at ss_hot.
     - serious
     - ``strike_read`` at ss_hot is a column of the sizing sweep; N1, N2,
       N4 and CE1 are kept short and fast.
     - ``strike_read`` bench on the extracted cell (upset_read_errors).
       The wrong reads at ss_hot (N1 with N4 at mid-evaluation) were
       mended by a wider CE1 pull-up and, on the taller cell, a wider
       read port (design notes sections 1.18 and 1.24).
     - Open: see RV-16.
   * - RV-4
     - Word energy of 3.59 pJ at tt against 2.0 pJ; the floors with kit
       sequential cells are already over 2.0 pJ.
     - serious
     - Own edge-triggered input registers and output latches, inverter
       delays, no unused read-decoder outputs, sizes set by the timing
       margins; the energy bench prints the split by block.
     - ``energy`` bench (word_energy and its split); ``write`` bench
       hold case with the new registers (write_hold_neighbour).
     - Open: 6.264 pJ a word at tt (signoff run, energy bench, folded
       cell); 1.8 pJ was the plan, not a figure reached.
   * - RV-5
     - The access budget left out the struck-read filter, 0.65 ns at
       ss_hot.
     - serious
     - Filter and keeper hold-off in the block table and the budget; the
       decoders are not shrunk at the access margin's expense.
     - ``read`` bench on the extracted cell (read_access).
     - Met: read access 2.966 ns at ss_hot (signoff run, read bench,
       extracted folded cell).
   * - RV-6
     - The inner nodes of a C-element stack were never struck.
     - moderate
     - A strike there reaches the output only through a conducting
       device; a recorded run strikes the inner nodes of CE2, CE3, CE5
       and CE7 paired with N7 and N2.
     - ``make stack-strikes`` (runs/stack_strikes.txt).
     - Met on the schematic with 1 fF a node (make stack-strikes,
       runs/stack_strikes.txt, worst 0.675 ns at ss_hot); not run on
       the extracted cell.
   * - RV-7
     - With wider clock devices, a plain pair of the same sizes could be
       read as one of clock-device width.
     - moderate
     - The plain pair is built from the C-element data transistors only.
     - ``qcrit`` bench (strike_charge, plain_pair_flips).
     - Met: charge ratio 3.003 at tt (signoff run, qcrit bench).
   * - RV-8
     - The planted fault on the clock of CE7 was not built.
     - moderate
     - Built: a patch puts the clock gates of CE7 on the wrong wordline
       phase.
     - ``[[fault]]`` ce7_clock_phase on upset_recovery in
       signoff/vescar.toml.
     - Met: caught, upset_recovery fails under the fault (signoff
       run).

4. Findings on the drawn cell
=============================

The landed macro with the drawn cell was read as netlists, extraction,
layout, waveforms and documents, and short runs were made on copies of
its benches. A second reading of the revised plan reran the struck-read
deck with other strike instants. Those findings and their coverage are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - RV-9
     - The lumped cells of the critical macro carried line wire from a
       per-micron estimate (2.32 fF a cell on every column line, 4.03 fF
       on every row line) against the extraction's 1.30 fF on RBL,
       8.62 fF on WBLB, 3.77 fF on WBL and 9.06 and 9.34 fF on WWL and
       WWLB. The slowest bit was a lumped column, and model_access read
       10.47% at sf_cold; the word energy was 4.31 pJ.
     - serious
     - Every lumped cell carries, on each line, the extraction's wire to
       ground and its coupling to the other lines (macro/line_loads.tcl,
       written from the extraction); the struck-read bench's fifteen
       ports are 0.8 um each.
     - tests/array.test (2% on every line and line pair); ``read``,
       ``energy``, ``model`` and ``strike_read`` benches.
     - Met: model_access at most 3.95% (signoff run, model bench,
       folded cell); read access 2.204 ns at sf_cold (signoff run).
   * - RV-10
     - The drawn cell is 26.84 by 11.58 um (311 um2), every device one
       finger, its nodes at 1.7 to 4.9 fF, and the word takes 5.08 pJ on
       true loads.
     - serious
     - Compact redraw with folded devices, then a sizing sweep that
       weighs energy with recovery, race and struck reads.
     - ``dsrl_bit`` configuration; extracted per-net table; sizing sweep;
       ``energy`` bench.
     - Open: redrawn with folded clock devices, 28.50 by 5.65 um
       (161.0 um2 of pitch), SIGNOFF PASS of signoff/dsrl_bit.toml; its
       wire is no lighter (nodes 1.5 to 5.8 fF, WWL 15.2 fF, WBLB
       11.6 fF, design notes section 3) and the word took 6.264 pJ at tt
       (design notes section 1.35).
   * - RV-11
     - A column read of 0 costs about 148 fJ, most of it the keeper
       fighting the port through the filter and hold-off; a smaller
       keeper breaks struck reads of a 1.
     - serious
     - Keeper and hold-off sized to the compact cell's RBL; a read
       bitline in two segments is allowed once its own review entry and
       the struck-read bench show it sound.
     - ``energy`` split; ``strike_read`` and ``read`` benches.
     - Open: read sense 1.205 pJ of the word at tt (signoff run,
       energy bench); not resized yet.
   * - RV-12
     - The timed model ignored the port table: an unknown WCLK or a
       short clock phase wrote or read clean data, and inputs moved
       inside the hold time wrote the earlier word.
     - serious
     - The model checks every clock width and the input hold time; a
       violation, or an unknown clock, enable or address during a
       write, sets the words it can reach, or that read's RDATA, to X,
       and is counted by name.
     - The model's timing bench (tests/model_timing.test in ``make
       test``).
     - Met: the 16 cases of the timing bench pass, ten of them
       violations, each counted by name (make test,
       tests/model_timing.test).
   * - RV-13
     - The model's collision window was two constants, so a write 4 ns
       into a 7.5 ns RCLK high phase left RDATA clean; its default times
       were older figures.
     - serious
     - The read window ends at RCLK fall; the defaults are written from
       the model bench's ss_hot figures by a generator.
     - tests/collision_model.test; ``make check-generated``.
     - Met: the collision check passes on the recorded sweep, and the
       defaults equal the ss_hot record (make test, make
       check-generated).
   * - RV-14
     - The model's write time was 10 to 15% below the write bench's
       settle time, and its control run read word 15 while writing it.
     - moderate
     - Read and write block runs in separate cycles; the model's write
       time printed beside the transistor write settle.
     - ``model`` bench.
     - Met: the model's write settle is within 0.70 to 8.57% of the
       write bench's deck run in the same bench, 1.247 against 1.238 ns
       at ss_hot (signoff run, model bench).
   * - RV-15
     - Records and documents lagged the cell: the collision sweep and
       the stack strikes came from earlier designs, the mismatch figure
       quoted was not the sign-off run's, the datasheet listed one of
       the four planted faults, and this table had no status column.
     - moderate
     - Each record named where quoted with the design it ran on; a
       planted-fault table in the datasheet; a status column here.
     - The records under runs/; the datasheet; this table.
     - Met for the documents of this design; the collision sweep and
       the stack strikes are still records of earlier designs, named as
       such.
   * - RV-16
     - The struck-read bench struck at fixed instants only; at ss_hot a
       read of 0 with N1 and N4 struck 1.6 to 1.8 ns after RCLK rise
       settled after 3.5 ns.
     - serious
     - The strike instant swept every 50 ps through the evaluation in a
       recorded run; the sign-off bench strikes at the worst instants
       found.
     - ``make struck-read-sweep`` (runs/struck_read_sweep.txt);
       ``strike_read`` bench (upset_read_errors).
     - Open: 7 of 450 struck reads wrong at ss_hot and 0 at tt, ff_cold,
       sf_cold and fs_hot (signoff run, strike_read bench, folded cell);
       the sweep at ss, 1.08 V, -40 C finds stored 1s struck on N1 with
       N2 or N4 latched wrong (design notes section 1.36).
   * - RV-17
     - A keeper sized to a lighter RBL broke struck reads of a 1 at tt
       and ff_cold.
     - serious
     - The keeper is sized by how long N1 stays wrong, not by the RBL
       capacitance.
     - ``strike_read`` bench at tt and ff_cold.
     - Open: the keeper is unchanged at 0.35 um; on the folded cell the
       sweep at ss, 1.08 V, -40 C still finds a stored 1 struck on N1
       with N2 or N4 from 1.60 to 3.15 ns wrong until the precharge, the
       hold-off ending while N1 is wrong (design notes section 1.36).
   * - RV-18
     - A NAND2 of two segments' inverter outputs reads 1 for a 0 in one
       segment and for a 1 alike.
     - serious
     - The merge takes the active-low segment bitlines; each segment
       keeps its own keeper, filter and hold-off.
     - ``read`` and ``strike_read`` benches with both segments.
     - Open: no segmented bitline is built.
   * - RV-19
     - A one-tier 5 um cell cannot meet 120 um2, 1.5 fF on every node
       and 5.5 fF a wordline together.
     - serious
     - Targets set per net and an area of at most 130 um2.
     - Extracted per-net table; ``dsrl_bit`` configuration.
     - Open: the one-row folded drawing misses the area (161.0 against
       130 um2), the height (5.65 um) and every wire target but those of
       x3 and x5; the reasons are in design notes section 3.
   * - RV-20
     - The energy levers were counted twice and did not add up; the
       compact cell with every lever comes to about 2.7 pJ, 0.7 pJ over
       the row.
     - serious
     - Budget per block from the plan's wire targets, each lever with
       its own figure, and the gap stated.
     - ``energy`` bench with its split; recorded attempts.
     - Open: 6.264 pJ a word at tt on true line loads (signoff run,
       energy bench, folded cell); the folded drawing added wire to the
       write bitlines (design notes section 1.35).
   * - RV-21
     - N2 with N4 drives N1 wrong through CE1; a struck stored 0 reads
       wrong at ss_hot.
     - serious
     - A shorter wrong time on N1.
     - ``strike_read`` bench at fixed instants only.
     - Open (upset_read_errors).
