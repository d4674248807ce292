.. ---------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------

===================
VESCAR design notes
===================

1. Design failures
==================

Each failure met while the first cut was built is noted here with its
cause and its fix. Figures are from the schematic, at tt unless a corner
is named, from ``signoff sim signoff/vescar.toml BENCH --corner CORNER
--samples 0``.

1.1 Strike pulses skipped by long time steps
--------------------------------------------

A mismatch sample of the strike bench saw the N3 with N5 strike reach only
0.39 V. ngspice sets no breakpoint at the onset of an EXP source, so a
10 ps step could pass over most of a 3 ps pulse. A dummy PWL source with a
corner at every strike instant now forces short steps in the strike and
struck-read benches. The measured critical charge rose from 5.63 fC to
5.91 fC with it, and the strike charge was set again to 17.8 fC.

1.2 Race levers on the recovery paths
-------------------------------------

Every lever of the N3 with N5 race also sits on a recovery path. With the
CE7 PMOS at L = 0.13 um the race margin of a stored 1 at sf_cold was
-7.5 ps; L = 0.15 um made it positive at the cost of a slower N7. Wider
CE3 and CE5 (1.2/0.6 um) raised the strike charge with them, since the
plain pair takes the widest data devices, and loaded N2, N4 and N6; they
stay at 0.8/0.4 um. Wider CE2, CE4 and CE6 loaded N7, and long X3 and X5
inverters stretched the N3 with N6 recovery to 1.29 ns at ss_hot; both
were reverted, except a wider CE6 NMOS.

1.3 Wordline fall disturbed the cell
------------------------------------

The first cell placed the clock pair of each C-element beside its output.
The write wordline's fall coupled through them into the nodes, and N6 of
the far cell dipped to 1.069 V, outside the 10% band, so write_settle read
2.69 ns at tt. The clock pair now sits at the rails, where its edges reach
only the stack's inner nodes. The same change sped up every restoring
stage: write_settle is 0.25 ns, the worst recovery at ss_hot fell from
about 1.05 ns to 0.91 ns, and the sf_cold race margin of a stored 1 rose
from 28.6 ps to 61.3 ps.

1.4 Struck reads of a stored 1
------------------------------

The first struck-read bench gave five wrong reads at tt (four at ss_hot,
five at fs_hot), all for a stored 1 struck on N1 with N2 or N1 with N4 at
wordline rise, at mid-evaluation or before the read. N1 stays wrong until
its partner recovers, about 0.5 ns at tt, while one port takes RBL to the
sense threshold in about 0.27 ns; SO rose, turned the keeper off, and RBL
stayed low for the rest of the read. A port and keeper ratio alone has no
window over the corners: a keeper that holds a 0.3 ns pulse at ff and fs
no longer lets a real 0 read at sf.

read_sense now filters its output. SO is the sense output AND a copy of it
delayed by three inverters with one slow device each (0.37 ns at tt,
0.65 ns at ss_hot), and the keeper is gated by SO delayed again by two such
stages, so it stays on through the filter time and recharges RBL once N1
is back. Three trials on the way failed:

- The keeper of 0.5 um, held on through the filter, kept RBL above the
  trip point when a 0 was read at sf_cold; it is now 0.35 um.
- Four filter stages with a NAND and an inverter made struck reads of a 0
  at ss_hot too late; three stages and one NOR fit.
- A higher trip point (PMOS 2.5 um) lengthened the strike pulse on the
  sense output more than it sped up real reads; the PMOS is now 1.0 um.

With the filter alone the strike pulse at tt (0.6 to 0.74 ns) outlasted
the filter and passed only by chance; the keeper hold-off is what makes
it pass. The read access rose from 1.34 ns to 1.70 ns at tt and from
2.18 ns to 2.86 ns at ss_hot. A struck stored 1 can still flip RDATA
briefly early in a read, before the 3.5 ns point at which RDATA is
promised.

1.5 Strike instants rounded in the bench generators
---------------------------------------------------

The generators printed times with four significant digits, so every strike
of the struck-read bench after 100 ns was moved by up to 50 ps (186.35 ns
became 186.3 ns) and fell outside the forced short steps. Times are now
printed with six digits.

1.6 Energy a word over its limit
--------------------------------

One write plus one read of a word took 3.36 pJ at tt against 2.0 pJ
before the read filter of section 1.4, and takes 3.59 pJ with it. Supplies
split by block in a scratch copy of the energy bench, before the filter,
gave a word: control 1.65 pJ, write decoder 0.39 pJ, read decoder
0.24 pJ, write drivers 0.57 pJ, read sense 0.27 pJ and array 0.07 pJ. The
budget gave the control about 0.8 pJ. Its current in the same run came in
bursts at the clock edges, about 0.45 pC at each WCLK rise and 0.3 pC at
each RCLK edge, which points at its seventeen flip-flops, clock buffers
and delay cells; no finer split was run. The levers left are flip-flops
clocked only on an enabled write, fewer clock buffer stages, and inverter
delays in place of the delay cells.

1.7 Hold operating point of the full array
------------------------------------------

The leakage bench runs the full 16 by 8 array. Its operating point with
initial conditions on 128 bistable cells was still in gmin stepping after
11 minutes. The bench now starts from the initial conditions (uic) and
takes the idle current after 10 ns of settling.

1.8 Write bench operating point at sf_cold
------------------------------------------

The write bench set rows 14 and 15 by initial conditions, and its
operating point failed at sf_cold (gmin and source stepping, then
"timestep too small"). Node sets in their place converged but left row 14
at the wrong value. The bench now writes both rows before the timed
cycles, with no initial conditions.

1.9 Tool traps
--------------

- The machine sets PDK to another kit, and the kit's xschemrc then fails
  part-way and netlists symbols as missing. The Makefile exports
  PDK=ihp-sg13g2.
- ngspice's wrdata refuses node names with brackets, so the macro's nets
  are named WWL15, RBL7 and so on.
- A subcircuit parameter named ln is taken by ngspice as its logarithm
  function and silently gives wrong sizes; the lengths are lenp and lenn.
- The macro benches take half the time at reltol = 1e-3, and the read
  access moved by 1% (1.352 ns to 1.338 ns); they set it in their decks.

2. Bench run times
==================

The processor time of each bench at tt, one ngspice thread, is given in
the following table, from ``signoff sim`` runs of the committed benches.
The whole ``signoff run`` in CI took 28 minutes on 8 cores (136 processor
minutes), the longest part being the function bench at its five corners. The critical macro holds 2,966 transistors (3,298
with the bench's drivers and loads); the full macro of the leakage bench
holds 9,366.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - CPU time at tt
   * - qcrit
     - plain pair, bisection
     - 3 s
   * - strike
     - one cell, 90 strikes and 2 race probes
     - 31 s
   * - strike_read
     - one cell with sense and latch, 270 reads
     - 222 s
   * - read
     - critical macro, 7 cycles
     - 146 s
   * - write
     - critical macro, 5 cycles
     - 77 s
   * - energy
     - critical macro, 5 cycles
     - 103 s
   * - leakage
     - full macro, 20 ns of hold
     - 71 s
   * - retention
     - critical macro, supply ramp and 16 reads
     - 297 s
   * - function
     - critical macro, 33 cycles
     - 737 s
