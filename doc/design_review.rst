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
finding is listed with its failing case, its severity, the fix taken and
the bench or run that covers it. Where that bench has not run yet at the
corners named, the finding stands on the pending list
(``signoff/pending``).

2. Findings
===========

The findings and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A read port on N2 reads wrong while a pair through the slow CE7
       (N5 with N7, N5 with X3, N3 with N5) holds N2 wrong for 0.3 to
       0.6 ns; the discharged RBL turns its keeper off and RDATA stays
       wrong for the cycle.
     - serious
     - Read port gated by N1, which only a direct strike or N2 with N4
       flips, and whose restoring path does not wait on CE7, X3 or X5.
     - ``strike_read`` bench, row upset_read_errors.
   * - DR-2
     - Transparent-low input latches stay open after the wordline rises,
       so inputs launched on the same edge write a second row.
     - serious
     - Kit flip-flops capture the inputs at the clock's rise; the enable
       is the clock AND a delayed clock; WCLK low time of 2 ns or more;
       PRE_N falls after a delay.
     - ``write`` bench hold-time case with the neighbour row checked
       (own row write_hold_neighbour); ``function`` bench.
   * - DR-3
     - The N3/N5 race is worst for a stored 0 at fs, 1.08 V and for a
       stored 1 at sf, 1.08 V; neither was a corner.
     - serious
     - fs_hot at 1.08 V and sf_cold in the corner set; the strike bench
       prints the race margin.
     - ``strike`` bench at fs_hot and sf_cold, race_margin_ps.
   * - DR-4
     - Bitlines left at the data just written help a struck node back
       through its own off transmission gate.
     - moderate
     - The strike bench holds the bitlines at the opposite data.
     - ``strike`` bench stimulus.
   * - DR-5
     - A square 80 um2 cell and an enable on all sixteen row gates give
       2.4 pJ a word against 2.0 pJ.
     - serious
     - Cell about 4 um by 20 um, so columns are 64 um; EN enters one
       predecoder only.
     - ``energy`` bench, row word_energy.
   * - DR-6
     - The device count and time points of the checkerboard bench were
       under-counted, which puts the CI run near its limit.
     - serious
     - Lumped loads merged to one device for each line and device type;
       bench drivers and loads are small kit cells.
     - Measured bench times in the design notes.
   * - DR-7
     - The recovery budget left out the four-stage chain CE5, X5, CE7,
       CE2 of the pair N5 with N7.
     - moderate
     - Recovery budgeted at 0.7 ns for that chain; the strike report
       gives each case's recovery.
     - ``strike`` bench per-case figures.
   * - DR-8
     - Full-swing WBL and WBLB edges couple into the dynamic RBL of the
       same column and can trip the skewed inverter.
     - moderate
     - RBL midway between WBL and WBLB; the wire estimates couple RBL to
       both.
     - ``function`` bench, with reads and writes on the same columns in
       the same cycles.
   * - DR-9
     - Retention at 0.9 V was planned on one cell, so a wordline glitch
       during the supply ramp would not be seen.
     - moderate
     - Retention bench on the critical row and column, supply ramped in
       hold and back, read at nominal supply.
     - ``retention`` bench, stretch row retention_0v9.
   * - R-1
     - Mismatch runs only at ss_hot, where the race is easy; a 10 ps
       nominal margin at fs_hot can be lost in a skewed die.
     - serious
     - 30 fixed-seed samples of the strike bench at fs_hot and sf_cold as
       a recorded make target (``make race-mismatch``); its sigma of at
       most 6.4 ps set a minimum nominal margin of 40 ps at every corner.
     - ``make race-mismatch`` (runs/race_mismatch.txt); own row
       race_margin on the ``strike`` bench.
   * - R-2
     - RCLK had no minimum high or low time, so a short high phase
       latches the precharged state.
     - serious
     - RCLK high at least 4.0 ns and low at least 2.0 ns in the port
       table; read, function and strike_read run at those minimums.
     - ``read``, ``function`` and ``strike_read`` benches.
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

3. Findings on the first cut
============================

The first cut was read as netlists and strike waveforms, and short strike
runs were made on copies of its cell with capacitors on the nine nodes and
with other sizes. Those findings and their coverage are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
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
       race_margin). The drawn cell's nodes carry 1.7 to 4.9 fF, so the
       whole cell was widened instead (design notes section 1.24);
       ``make race-mismatch`` on the extracted cell
       (runs/race_mismatch.txt): least margin 58.7 ps.
   * - RV-2
     - N6 feeds both CE3 and CE5; with the N3 and N5 drains at opposite
       ends of the cell it would span about 18 um (2.7 fF) and recover in
       1.174 ns.
     - serious
     - Placement by fan-out; every pair is struck wherever its drains
       lie.
     - Extracted per-node capacitance in the design notes; ``strike``
       bench on the extracted cell.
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
   * - RV-4
     - Word energy of 3.59 pJ at tt against 2.0 pJ; the floors with kit
       sequential cells are already over 2.0 pJ.
     - serious
     - Own edge-triggered input registers and output latches, inverter
       delays, no unused read-decoder outputs, sizes set by the timing
       margins; the energy bench prints the split by block.
     - ``energy`` bench (word_energy and its split); ``write`` bench
       hold case with the new registers (write_hold_neighbour).
   * - RV-5
     - The access budget left out the struck-read filter, 0.65 ns at
       ss_hot.
     - serious
     - Filter and keeper hold-off in the block table and the budget; the
       decoders are not shrunk at the access margin's expense.
     - ``read`` bench on the extracted cell (read_access).
   * - RV-6
     - The inner nodes of a C-element stack were never struck.
     - moderate
     - A strike there reaches the output only through a conducting
       device; a recorded run strikes the inner nodes of CE2, CE3, CE5
       and CE7 paired with N7 and N2.
     - ``make stack-strikes`` (runs/stack_strikes.txt).
   * - RV-7
     - With wider clock devices, a plain pair of the same sizes could be
       read as one of clock-device width.
     - moderate
     - The plain pair is built from the C-element data transistors only.
     - ``qcrit`` bench (strike_charge, plain_pair_flips).
   * - RV-8
     - The planted fault on the clock of CE7 was not built.
     - moderate
     - Built: a patch puts the clock gates of CE7 on the wrong wordline
       phase.
     - ``[[fault]]`` ce7_clock_phase on upset_recovery in
       signoff/vescar.toml.
