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

The struck-read bench gives five wrong reads at tt, all for a stored 1
struck on N1 with N2 or N1 with N4 at wordline rise, at mid-evaluation or
before the read. N1 stays wrong until its partner recovers, about 0.5 ns,
while one port takes RBL to the sense threshold in about 0.27 ns; SO
rises, turns the keeper off, and RBL stays low for the rest of the read. A
port and keeper ratio alone has no window over the corners: a keeper that
holds a 0.3 ns pulse at ff and fs no longer lets a real 0 read at sf.

1.5 Energy a word over its limit
--------------------------------

One write plus one read of a word takes 3.36 pJ at tt against 2.0 pJ.
Supplies split by block in a scratch copy of the energy bench gave, a word:
control 1.65 pJ, write decoder 0.39 pJ, read decoder 0.24 pJ, write
drivers 0.57 pJ, read sense 0.27 pJ and array 0.07 pJ. The control block's
seventeen kit flip-flops, its clock buffers and its delay cells take about
three quarters of its share, which the budget put at 0.8 pJ. The levers
left are flip-flops clocked only on an enabled write, fewer clock buffer
stages, and inverter delays in place of the delay cells.

1.6 Hold operating point of the full array
------------------------------------------

The leakage bench runs the full 16 by 8 array. Its operating point with
initial conditions on 128 bistable cells was still in gmin stepping after
11 minutes. The bench now starts from the initial conditions (uic) and
takes the idle current after 10 ns of settling.

1.7 Tool traps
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
the following table. The critical macro holds 2,966 transistors (3,298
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
     - 200 s
   * - read
     - critical macro, 7 cycles
     - 135 s
   * - write
     - critical macro, 3 cycles
     - 95 s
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
