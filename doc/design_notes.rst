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
promised; section 1.28 shows that a strike later in the evaluation can
leave it wrong past that point.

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

1.9 Cell recovery with wire on its nodes
----------------------------------------

With 1 fF on each of the nine nodes (the kit's parasitic capacitor, so
1.1 fF at ss_hot) the first-cut cell recovered in 1.181 ns at ss_hot and
gave three wrong struck reads there. The cell was sized again with that
wire in place in ``make sizing-sweep`` (runs/sizing_sweep.txt, schematic,
14 candidates). The attempts that failed on the way were these:

- Clock devices three times the data width on the slow chains only, with
  CE7 at L 0.13/0.15 um, gave 0.995 ns. The restore of N6 became the
  slowest step, so CE6 and CE1 got wide clock pairs too.
- Wider data devices on CE1, CE2, CE4 and CE6 gave 1.046 and 0.983 ns.
  CE2, CE4 and CE6 take N7 as an input, and their gate load slowed the
  restore of N7 by CE7. The data devices on N7 stay narrow and only their
  clock pairs were widened.
- A wider CE7 PMOS (0.4 um), or CE7 data at 0.4/0.2 um, left 37 to 41 ps
  of race margin at sf_cold, close to the 40 ps row, and was dropped.
- Wider CE2 and CE4 NMOS alone moved the worst case to N3 with N7 at
  0.925 ns, since N4 then waits on the PMOS of CE4; their PMOS went to
  0.5 um (0.6 um loaded N7 too much).

The chosen candidate (balanced_light) gave 0.882 ns at ss_hot (N2 with
N7, stored 0), 0.934 ns over 30 samples, a race margin of at least 60 ps
at every corner and no wrong struck read, all on the schematic with
1 fF a node. Its wordline gate width rose from 4.55/2.90 um to
12.75/8.80 um (WWL/WWLB), about 57 fJ a cell a write against 26 fJ. The
plan's budget of 0.85 ns was not reached. Strikes on the inner stack
nodes of CE2, CE3, CE5 and CE7 with N7 and with N2 (``make
stack-strikes``, runs/stack_strikes.txt, schematic with 1 fF a node)
recovered in at most 0.764 ns at ss_hot and 0.655 ns at sf_cold, below
the nine-node worst, as a weaker strike on the output should. Those
figures are of the balanced_light sizes. The record now holds the run
on the sizes of section 1.24, still on the schematic with 1 fF a node
and not on the extracted cell: 0.675 ns at ss_hot and 0.564 ns at
sf_cold.

1.10 Energy bench windows and register start state
--------------------------------------------------

The first energy bench measured 3.59 pJ, but on a flawed stimulus. The
input registers start at 0xFF, so its write of 0xFF moved no bitline,
and its windows cut off the precharge after the last read and took in
that of the cycle before. Cycle 0 now writes 0x00, and each window runs
from one RCLK rise to the rise two cycles later. The first cut reads
3.958 pJ on the corrected bench.

1.11 Word energy, three attempts
--------------------------------

The control block was rebuilt on own transistors: static master-slave
input registers with no reset, inverting output latches, inverter-chain
delays, and a read decoder with no complement outputs. The three recorded
attempts are given in the following table, all at tt on the schematic of
the first-cut cell (``signoff sim signoff/vescar.toml energy --corner
tt``), with the split of the worse window in pJ.

.. list-table::
   :header-rows: 1

   * - Attempt
     - word_pj
     - Control
     - Write decoder
     - Read decoder
     - Write drivers
     - Read sense
   * - First cut, corrected bench
     - 3.958
     - 1.442
     - 0.382
     - 0.245
     - 0.778
     - 1.128
   * - 1: own registers and latches, inverter delays, no RWLB path
     - 2.836
     - 0.425
     - 0.382
     - 0.111
     - 0.779
     - 1.153
   * - 2: write drivers halved, wordline drivers 5/3 um, precharge 0.8 um
     - 2.657
     - 0.411
     - 0.331
     - 0.110
     - 0.688
     - 1.133
   * - 3: wordline drivers 4/2.5 um, clock drivers 2.4 um
     - 2.642
     - 0.407
     - 0.314
     - 0.109
     - 0.696
     - 1.131

The read sense takes about 140 fJ a column: about 60 fJ while the keeper
fights the read port through the filter and hold-off time, about 40 fJ to
recharge RBL, and the rest in the filter. A weaker keeper or a shorter
hold-off (L 0.2 or 0.3 um) saved 4 to 30 fJ a column but failed the
struck stored-1 read at tt in the read_sense block bench. Writing 0
charges WBLB with its sixteen transmission-gate drains, about 0.6 pJ.
The floor of this read scheme is about 2.4 pJ, so word_energy stays open
with its best figure. The next lever is architectural (a read bitline
split in two, each half with its own sense) and needs a review first.
The wider clock devices of section 1.9 and the extracted cell add to the
figure; the sign-off run gives it for the cell as drawn.

1.12 Control timing on own cells
--------------------------------

With the first own control block the read wordline fell 0.66 ns and
PRE_N 0.77 ns after RCLK fall at tt, because the clock drivers and the
enable gates were small. Wider clock drivers and enable pull-ups, and a
precharge delay at L 0.6 um, mended it. At ff_cold the precharge now
turns on 93 ps after the read wordline is off, positive but thin. The
input register holds for 225 ps at ss_hot at its pins, against the
0.4 ns of the port table.

1.13 Recovery of the drawn cell, three attempts
-----------------------------------------------

The cell is drawn by layout/dsrl_bit.tcl as one NMOS row on VSS and one
PMOS row on VDD, series stacks on shared contacts, with a routing channel
between the rows that holds WWL, WWLB and the gate pins of the nodes; the
nodes run on metal 4 and metal 5. Every W and L comes from the schematic
netlist. DRC, LVS and the planted contact fault pass in every attempt
below, but upset_recovery on the extracted cell does not, so the row
stays open with its best figure. The attempts were measured by
``signoff run signoff/dsrl_bit.toml``, extracted cell, and are given in
the following table (recovery in ns, race margin in ps).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Node wire
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
     - Least race margin
   * - 1: first-cut sizes, node trunks packed on metal 4 and 5
     - 1.8 to 5.8 fF
     - 1.212
     - 2.019
     - 0.747
     - 1.541
     - 1.566
     - 102.1
   * - 2: first-cut sizes, order chosen by extracted wire, trunks off
       the wordlines, RBL between WBLB and WBL
     - 1.8 to 4.7 fF
     - 1.099
     - 1.817
     - 0.687
     - 1.397
     - 1.412
     - 78.8
   * - 3: sizes of section 1.9 in the layout of attempt 2
     - 1.7 to 4.7 fF
     - 0.778
     - 1.274
     - 0.492
     - 0.982
     - 1.003
     - 72.7

In every attempt the worst cases hold N7 (N4 with N7, N6 with N7, N3
with N7), which CE7 restores. A faster CE7 (data 0.5/0.25 um, clock
1.5/0.75 um) on attempt 3 gave 1.228 ns at ss_hot but left 20.9 ps of
race margin at sf_cold, against the 40 ps row, and was reverted.

The wire follows the number of pins on a node rather than the length of
its trunk. Each data gate is one poly line of about 2.5 um across the
channel, each output a metal-1 strap across it, and each pin a via stack
with a metal-3 jog; the extraction gives about 0.09 fF for each micron of
drawn perimeter on any layer. A channel pitch from 0.42 to 0.75 um, other
trunk layers, or metal-2 trunks moved the total by about 5%, and leaving
out the wordlines saved 13%. With no wire the cell recovers in 0.909 ns
at ss_hot and the slope is about 0.25 ns a femtofarad, so 1.0 ns needs
about 0.4 fF a node, which only a redraw as compact local groups (each
C-element's PMOS stack over its NMOS stack, nodes on metal 1 and 2
between neighbours) can give. Section 1.24 meets the row by sizing
instead. The wider clock devices of section 1.9 also made the rows
7.58 um tall, since the script draws every device as one finger.

1.14 Layout tool traps
----------------------

- Magic's device generator draws at the origin; each device is drawn in
  its own cell, placed, and the cell flattened so that shared contacts
  merge.
- Below W = 0.3 um the generator moves its contacts out by 0.03 um, so
  the contact to gate distance is taken for each column.
- Magic's via pads are 0.21 um tall, so the routing levels need a pitch
  of at least 0.42 um (M2.b).
- Magic ends with status 0 after an error in its script; make layout
  checks that both GDS files were written.
- In the 2x2 tile a port label needs a shape in the tile's own top cell,
  and the two VSS rails must be joined by metal, since the substrate
  joins nothing for LVS.
- ``signoff sim`` runs the 30 mismatch samples of a row that has them on
  every core unless ``--samples 0`` is given, and two runs of one bench
  at once are refused; one run takes several corners with ``-j``.

1.15 Struck read at ss_hot on the extracted cell
------------------------------------------------

The struck-read bench gave no wrong read at any corner on the schematic
with 1 fF a node, but one of 270 at ss_hot with the extracted cell (N1
with N4 struck at mid-evaluation, stored 0), the case that the review of
the first cut foresaw for wired nodes. N1 carries 3.4 fF of extracted
wire and stays wrong longer than the 0.65 ns filter of read_sense. The
bench now also carries the own output latch in place of a kit latch and
the column wire of fifteen lumped cells at the drawn height (113.7 um).
The levers were a shorter N1 and CE1 in a compact redraw, a longer
filter, which the read access margin at ss_hot (3.078 ns against 3.5 ns)
can pay for only in part, or a stronger CE1; section 1.18 gives the fix.

1.16 Corner crossings
---------------------

``make crossings`` ran strike, write and read once at the crossings of
benches/crossings.toml with the extracted cell (runs/crossings.txt, last
run after the changes of sections 1.18 and 1.23). Two cases miss. At fs,
1.08 V and -40 C the race margin is 19.5 ps against the 40 ps of row
race_margin, because the cold fast NMOS speeds the X3, X5 and CE7 chain
more than the slow PMOS restore of N3 and N5 gains; the five corners of
the configuration put fs at 125 C only. At ss, 1.08 V and -40 C the
worst recovery is 1.370 ns, above the 1.284 ns of ss_hot. In the first
run the read and write benches at ss, 1.08 V and -40 C did not finish
within signoff's 30-minute limit (section 1.23); they now give a read
access of 2.966 ns and a write settle of 0.877 ns there. At the other
crossings read access is at most 2.554 ns (sf, 1.08 V, 125 C), write
settle at most 0.739 ns, and no neighbour row or read is wrong.

The last run, with the sizes of section 1.24 and pivtol at 1e-16, meets
every row at every crossing: the worst recovery is 0.932 ns at ss,
1.08 V, -40 C, the least race margin 58.4 ps at fs, 1.08 V, -40 C, the
slowest read 2.793 ns and the slowest write 1.095 ns, both at ss,
1.08 V, -40 C, and no neighbour row or read is wrong.

1.17 Tool traps
---------------

- The machine sets PDK to another kit, and the kit's xschemrc then fails
  part-way and netlists symbols as missing. The Makefile exports
  PDK=ihp-sg13g2.
- ngspice's wrdata refuses node names with brackets, so the macro's nets
  are named WWL15, RBL7 and so on.
- A subcircuit parameter named ln is taken by ngspice as its logarithm
  function and silently gives wrong sizes; the lengths are lenp and lenn.
- The macro benches take half the time at reltol = 1e-3, and the read
  access moved by 1% (1.352 ns to 1.338 ns); they set it in their decks.

1.18 Struck read at ss_hot mended by a wider CE1 pull-up
-------------------------------------------------------

The wrong struck read of section 1.15 (N1 with N4 at mid-evaluation,
stored 0) waits for CE4 to restore N4 and then for CE1 to pull N1 up
through its three series PMOS. On the extracted cell its RDATA fell
3.545 ns after RCLK rise, against 2.48 ns for a read with no strike, and
N1 with N2 took 3.506 ns. Widening only CE1's clock PMOS to 3.0 um left
the wrong read (the two series data devices dominate) and made the cell
8.18 um tall, so it was reverted. CE1's data PMOS went from 0.6 to 0.8 um
and its clock PMOS from 1.8 to 2.4 um. The data width equals CE3's, so
the strike charge, which follows the widest data device of each type,
is unchanged. ``signoff sim signoff/vescar.toml strike_read strike
--corner CORNER --samples 0`` on the extracted cell then gave no wrong
read at any of the five corners, with the slowest struck read at 3.484 ns
at ss_hot (16 ps inside the window). The wider CE1 loads N2 and N4, and
the worst recovery rose from 1.274 to 1.284 ns at ss_hot and from 1.003
to 1.011 ns at fs_hot; the race margin was unchanged (72.6 ps at
sf_cold). ``signoff run signoff/dsrl_bit.toml`` still gives zero DRC
errors and an LVS match at the same 26.84 by 7.58 um.

1.19 Timed model and its bench
------------------------------

- The first fault planted for model_access took PRE_N from the delayed
  read clock. It gave no overlap: PRE_N still crossed VDD/2 at 0.71 ns,
  before RWL at 0.83 ns, because every node of the clock chain rises no
  later than the read enable, and the macro read 1.769 ns against
  1.782 ns. A longer or narrower precharge pull-up moved the read by 1%.
  An inverted PRE_N gave wrong reads, which end the bench before any
  figure. The planted slip is the PRE_N pull-up drawn at the delay
  stage's size (0.15/0.25 um): PRE_N then crosses VDD/2 at 1.30 ns, about
  0.5 ns after RWL, and the macro reads in 1.939 ns at tt (13.17% against
  the model).
- The model reads faster than the macro by 5.5% at tt and 7.0% at
  ss_hot. Its RWL to SO run drives a column of sixteen drawn cells, as
  bit 7 of the macro has; bits 0 to 6 of the critical macro are one drawn
  cell and fifteen lumped ports with wire estimates, and they read
  1.7815 ns at tt against 1.7002 ns on bit 7.
- Icarus 13 takes only plain signals in $fstrobe, compares a string in a
  case statement wrongly, and refuses ``bit`` and ``before`` as names,
  which are SystemVerilog keywords. The model and its benches use wires,
  a lookup in a string array, and other names.
- Tcl's ``exec ... 2>&1`` writes a file named ``&1``; the tests use
  ``2>@1``.
- The block runs at a 5 ps step and reltol 1e-4 took 2 minutes 21 s for
  the control run; at the macro benches' reltol of 1e-3 and a 20 ps step
  they take 59 s.

1.20 Self-test controller
-------------------------

- At a 2.0 ns system clock the routed controller had -0.10 ns of setup
  slack at the slow corner: the read compare fed the next-address logic,
  and ``start`` went straight into the sequencer. The clock is now 2.5 ns
  and ``start`` passes two flip-flops.
- The first coupling fault at word 15 was caught by the checkerboard
  background in an earlier element at the same address and bit, so the
  planted skip of the last address left no failing case. The case now
  couples word 14 bit 7 to word 15 bit 0, which have the same polarity in
  both backgrounds, so that only the final up r0 sees it.
- A test of the flow driver changed FLOW_HOME for the tests after it,
  because ``array unset env`` and ``array set env`` left the process
  environment out of step. The test now restores only the variables that
  it changed.

1.21 Read and write collision
-----------------------------

- Every mixed read of the collision sweep was 7F: bit 7 is the critical
  column, with sixteen drawn cells, and it resolves on the other side of
  bits 0 to 6, whose columns are lumped loads. The mixed bands measure the
  difference between the drawn and the lumped columns.
- Some colliding reads changed after RCLK rise plus 3.5 ns, and at ss_hot
  RDATA moved up to about 0.4 ns after RCLK fell at the pin, because the
  output latch's clock follows RCLK through the input buffer and the
  clock chain. Every read taken just before the next RCLK rise was
  settled, and two consecutive equal reads always held a written word.

1.22 Compact redraw of the cell, a fourth attempt
-------------------------------------------------

A fourth layout kept every size and redrew the cell with a 1.06 um gap
between the rows holding only the gate pads, WWL and WWLB on metal 3 over
the pads, RWL on metal 4 by the VDD rail, each node on one track over a
row (metal 2 and metal 4 in turn, two pitches from the bitline lines),
and the element order chosen by a wire and coupling estimate over a fixed
series of 3000 orders. It passed DRC and LVS, with both planted faults
rewritten and caught on copies. Its node wire fell to 1.16 to 4.14 fF
(n1 2.02, n3 2.57, n5 2.55, n7 4.14 fF), and ``signoff run
signoff/dsrl_bit.toml`` gave the figures below on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Recovery (ns)
     - Race margin (ps)
   * - tt
     - 0.741
     - 62.8
   * - ss_hot
     - 1.213
     - 109.7
   * - ff_cold
     - 0.459
     - 69.0
   * - sf_cold
     - 0.932
     - 45.0
   * - fs_hot
     - 0.955
     - 72.6

The cell grew to 27.83 by 8.68 um, and its bitlines and write wordlines
carry more metal (WBL 6.82 fF, WBLB 10.84 fF, WWL 11.32 fF, against 3.48,
7.24 and 8.82 fF), so the write settle at ss_hot rose from 0.969 to
1.212 ns and the word energy at tt from 3.577 to 3.984 pJ. RBL sits next
to WBLB rather than between the write bitlines. Orders with shorter N7,
X3 and X5 wire recovered in 1.120 ns but left 33.2 ps of race margin at
sf_cold. With a single row every node still spans 5 to 19 um, and the
extraction gives about 0.14 fF a micron of trunk and 0.35 to 0.4 fF a
pin, so the 0.4 fF a node that 1.0 ns needs takes a two-dimensional
placement. The redraw was not adopted: it gains 71 ps on a row that it
still misses, while it takes the race margin at sf_cold from 72.6 to
45.0 ps (the margin at fs, 1.08 V, -40 C was already 19.7 ps with the
drawn cell), undoes the bitline order that keeps the write swings off RBL,
and adds 0.41 pJ to a word energy already over its limit. Its struck
reads and mismatch were not run. The failures met while drawing it were
node-to-node coupling of up to 4.0 fF between neighbouring metal-2
tracks, 3.07 fF from a node track to WBL, a WBL tap stack shorted to RWL,
and 6.4 fF between WBL and WBLB one pitch apart (write settle 2.06 ns),
each mended as described before the figures above were taken.

1.23 Macro benches stalled at ss, 1.08 V, -40 C
-----------------------------------------------

The read and write benches at ss, 1.08 V, -40 C stopped in the operating
point at "Starting dynamic gmin stepping" and ran into signoff's time
limit. The sparse solver refuses a pivot below pivtol, 1e-13 by default,
and at that corner the nodes held only by off devices have less
conductance than that once gmin steps down, so the matrix was taken as
singular and reordered again and again; a profile showed almost all the
time in the solver and 0.4% in the device model. Skipping gmin stepping,
a .nodeset or an .ic on the 33 register and latch nodes did not help
within minutes. The generator now sets ``.options pivtol=1e-18`` in every
macro deck (at 1e-25 the write bench went to NaN there). The read access
at tt moved by 0.006% and the write settle by 0.017%, and the read access
at ss_hot did not move. At ss, 1.08 V, -40 C the read access is then
2.966 ns, the write settle 0.877 ns, and the function bench reads no bit
wrong (``signoff sim benches/crossings.toml read write function
--corner ss_cold``). The struck-read deck and the model bench's own decks
do not carry the option and were not run at that crossing. With the
wider cell of section 1.24 the write bench went to NaN there at 1e-18,
and the option is now 1e-16 (1e-15 gave the same write settle).

1.24 Recovery met by a wider cell
---------------------------------

The drawn cell of section 1.18 recovered in 1.284 ns at ss_hot. Every
worst case holds N7, and a single strike on N7 alone took 0.937 ns,
because CE7 was kept narrow to win the N3/N5 race. Scratch schematic
runs with each node loaded by a grounded capacitor equal to its
extracted total (1.454 ns at ss_hot against the extracted 1.284 ns,
so pessimistic) showed where the time went, and the sizes were then
set on the extracted cell:

- The strike charge hardly moves the recovery: 26.7 fC in place of
  17.8 fC changed the worst case by 1 ps. Wider data devices on CE3
  and CE5, which set the plain pair, are therefore cheap.
- CE7's PMOS restores N7 after every strike on a stored 0 and flips it
  in the stored-1 race at sf_cold. Widening it alone to 0.45 um (clock
  1.35 um) left 24.7 ps of race margin. CE3 and CE5 at 1.0/0.5 um
  (clock 3.0/2.6 um) won the margin back but loaded N6, so CE6's PMOS
  went to 0.6 um (clock 1.8 um), and CE7's NMOS to 0.3 um (clock
  0.9 um) for the stored-1 cases.
- Scaling those sizes by 1.5 on every C-element, with CE1's NMOS at
  0.45 um for N1 with N4 (stored 1), took the wire's share down; CE7's
  PMOS at 0.75 um (clock 2.25 um) and the X3 and X5 PMOS at L 0.15 um
  took the last stored-1 cases with N7 and N3.

With these sizes (candidate wide_fast of ``make sizing-sweep``) the
cell is drawn 26.84 by 11.58 um, since the script draws every device as
one finger and CE3's clock PMOS is 4.5 um wide. The strike charge is
33.2 fC (critical charge 11.06 fC of the 1.5/0.75 um pair at tt).
``signoff sim signoff/vescar.toml strike`` on the extracted cell gave
0.851 ns at ss_hot, 0.698 ns at sf_cold, 0.706 ns at fs_hot, 0.544 ns
at tt and 0.364 ns at ff_cold, with a race margin of at least 71.3 ps,
and 0.886 ns (sample 19) over the 30 samples at ss_hot; the CI's
``signoff run`` gives 0.895 ns (sample 14) there. At the crossings of
section 1.16 it gave 0.932 ns at ss, 1.08 V, -40 C and a race margin
of 58.4 ps at fs, 1.08 V, -40 C.

Two rows moved with the taller cell. The read bitline grew by half, and
a struck read of a stored 0 (N1 with N2 and N1 with N4 at
mid-evaluation) returned the wrong value twice at ss_hot, because the
read ended after the 3.5 ns point; the read port went from 0.6 to
0.8 um, which gave no wrong struck read at any corner at the fixed
strike instants of the time (section 1.28) and a read access of
2.958 ns at ss_hot on the lumped lines of the time (section 1.27). The
write wordlines carry 23 and 15.6 um of gate a cell against 13.4 and 8.8 um,
and in the model bench's control run the cell was not within its band
when WCLK fell at ss_hot; the wordline drivers went to 8/4 um (WL) and
6/4 um (WLB), with the pre-inverter and the matching gate doubled. The
word energy at tt rose from 3.574 to 4.314 pJ, most of it in the write
decoder and the write drivers.

The struck-read bench at fs_hot also stopped in its measurement: two
time points of strike_read.dat printed equal at ten digits, since a step
at a breakpoint can be finer than the default print. Every deck now
prints 15 digits (``set numdgt=15``).

``make sizing-sweep WIRE=3f`` records the way there on the schematic
with 3 fF on every node and the strike charge of the new pair
(runs/sizing_sweep.txt): 1.348 ns at ss_hot for the drawn sizes,
1.364 ns and 39.3 ps of race margin at sf_cold with the faster CE7 PMOS
alone, 1.180 ns with wider CE3 and CE5, and 0.968 ns for wide_fast. With
3 fF on every node wide_fast gave one wrong struck read at ss_hot, which
the extracted cell, with less wire on N1, does not give.

With the row met, the planted fault on CE7's clock phase was run on a
copy and the strike report stopped at the race probe, since a CE7 that
is off in hold never flips N7, so no recovery figure was printed. The
report now prints the recovery figures and leaves race_margin out when a
race does not run, which fails that row; the fault then gives a
recovery of at least 2.4 ns at tt.

1.25 Two-tier redraw of the cell, not adopted
---------------------------------------------

Before the sizes of section 1.24 were set, a layout with two tiers was
drawn with the sizes of section 1.18 (branch wip-layout2): each tier an
NMOS row, a node channel and a PMOS row, the tiers sharing a VSS rail in
the middle, CE5, CE1, CE3 and CE4 in the lower tier and the read port,
CE6, CE2, X5, CE7 and X3 in the upper, the nodes on metal 2 with one
metal-3 climb between the tiers, the wordlines on metal 4 and the
bitlines on metal 5. It passed DRC and LVS and its planted faults were
caught, but it took the node wire down by about 15% only (n1 2.89, n2
3.32, n3 2.96, n4 3.70, n5 4.09, n6 3.94, n7 3.65, x3 1.13, x5 1.41 fF),
because the coupling between neighbouring node tracks (1.0 to 2.6 fF a
node) replaced the pin wire. ``signoff run signoff/dsrl_bit.toml`` gave
1.144 ns at ss_hot and 0.902 ns at fs_hot with a least race margin of
47.7 ps (sf_cold). The cell was 14.16 by 14.20 um, so the bitlines
carried about twice the wire (RBL 2.14 fF, WBL 4.60 fF a cell) and the
read access at ss_hot rose to 3.408 ns. Without folded devices a second
tier doubles the height that the widest device sets, and the sizes of
section 1.24 would have made it taller still, so the one-row layout was
kept. The failures met while drawing it were a channel with too few
node levels, metal-2 minimum-area errors on lone via stacks, about 1 fF
a node from wordlines on metal 2 beside the node tracks, a WWLB pad on a
WWL poly bar, 8.7 fF between WWL and WWLB lines 0.5 um apart, and
2.2 fF between RBL and WBLB columns 0.55 um apart; each was mended before
the figures above were taken.

1.26 Model access at sf_cold on the wider cell
----------------------------------------------

The CI run on a clean clone of commit 3131a04 gave a model_access of
10.47% at sf_cold (model 2.057 ns, macro 2.298 ns), against 10%, and
4.49 to 7.34% at the other corners; before the sizes of section 1.24 it
was 8.41% there. The model's RWL to SO run drives a column of sixteen
drawn cells, as bit 7 of the macro has, while bits 0 to 6 of the
critical macro are one drawn cell and fifteen lumped ports with wire
estimates, and the wider read port and the taller column widened that
gap. With the row missed, the planted precharge fault cannot be shown
caught. Both stood on the pending list until the lumped lines took
the extracted wire of section 1.27, after which the row is met at
every corner and the fault of section 1.29 is caught.

1.27 Lumped lines at the drawn cell's wire
------------------------------------------

The lumped cells of the critical macro carried line wire from a
per-micron estimate (0.15 fF/um on the bitlines and wordlines, 0.10 fF/um
on RBL with 0.05 fF/um to each write bitline), which gave 2.32 fF a cell
on every column line and 4.03 fF on every row line. The drawn cell's
extraction gives 3.77 fF on WBL, 8.62 fF on WBLB, 1.30 fF on RBL, 9.06 fF
on WWL, 9.34 fF on WWLB and 3.03 fF on RWL. The macro's read was
therefore slowest on a lumped column with too much RBL wire, while the
model's column run carries sixteen drawn cells, and the word energy
counted a quarter of WBLB's wire.

Every lumped cell now carries the extraction itself: macro/line_loads.tcl
is written from build/extracted/dsrl_bit.spice by
macro/line_loads_gen.tcl (``make check-generated`` compares it with the
current extraction), each line's wire to the rails and the cell's own
nodes goes to ground, and its coupling to the other lines of the same
cell is drawn between the two lines, row to column included. The
struck-read bench and the model's block runs take their column and row
wire from the same table, and the struck-read bench's fifteen
unselected ports are 0.8 um each (12 um in all, against 9 um before).
tests/array.test fails when a lumped line or line pair differs from the
extraction by more than 2%.

``signoff sim signoff/vescar.toml read --corner sf_cold --samples 0``
then read in 2.138 ns (bit 3), against 2.298 ns before, and ``signoff
sim signoff/vescar.toml energy --corner tt --samples 0`` gave 5.117 pJ a
word, against 4.314 pJ: control 0.405, write decoder 0.908, read decoder
0.111, write drivers 2.533, read sense 1.205 and array -0.045 pJ. The
write drivers now charge the drawn WBLB wire, 8.62 fF a cell, in every
column.

1.28 Struck reads swept through the evaluation
----------------------------------------------

The struck-read bench struck each case at four fixed instants (RCLK
plus 0.7, 1.05, 1.35 and 3.8 ns), and a read struck between them could
be later than any of them. ``make struck-read-sweep``
(runs/struck_read_sweep.txt) now sweeps the strike instant every 50 ps
from just before RWL rise to just before RCLK fall, for N1, N1 with N2
and N1 with N4 in both stored values, at ss_hot and at ss, 1.08 V,
-40 C, on the extracted cell with the extracted column wire.

The bench raised RWL 1.0 ns after RCLK, while the macro's RCLK to RWL
delay is 1.39 ns at ss_hot (model bench), so every read of the bench
was about 0.4 ns early there. RWL now rises 1.4 ns after RCLK at every
corner, so that no corner reads earlier than the macro. With it, the
sweep gave 63 of 348 struck reads wrong at or after 3.5 ns at ss_hot
and 80 at ss, 1.08 V, -40 C:

- A stored 0 with N1 and N2 or N1 and N4 struck 1.75 to 2.15 ns after
  RCLK rise settles up to 3.743 ns after it (3.668 ns at -40 C), since
  the keeper recharges RBL while N1 is wrong and the filter starts
  again once the port conducts.
- A stored 1 with N1 and N2 or N1 and N4 struck from 1.75 ns (1.40 ns
  at -40 C) to 3.0 ns pulls RBL down through the port. At ss_hot the
  keeper wins, but SO and RDATA are wrong until about 1.5 ns after the
  strike; struck later than about 2.25 ns, RDATA is still wrong when
  the output latch closes. At -40 C the hold-off, about 0.2 ns from SO
  rise to the keeper's release, ends before the keeper has lifted RBL,
  which then stays low until the precharge.

The sign-off bench now also strikes every case at the sweep's worst
instants, 2.1 ns (ss_hot) and 1.9 ns (ss, 1.08 V, -40 C), and its
other instants moved with RWL (1.1, 1.45, 1.75 and 3.8 ns): 450 reads a
corner. ``signoff sim signoff/vescar.toml strike_read --corner ss_hot
--samples 0`` gave 9 wrong reads of 450, all N1 with N2 or N1 with N4
struck at 1.75, 1.9 or 2.1 ns, in both stored values. No mend was
tried here: the keeper, its hold-off, the filter and N1's wire are sized
again with the compact cell, and upset_read_errors stands on the
pending list.

1.29 Timed model on true line loads
-----------------------------------

With the lumped lines at their extracted wire, the model bench stopped at
ss_hot: in its control run the written word was not within its band by
the end of the write window. The window ended at the start of the
source's WCLK edge, about 0.15 ns before the fall reaches the macro's
pin, while t_wclk_wwl is measured from the pin; it now ends at the pin's
fall, where the model cuts a write too. The write is then in band
2.876 ns after WCLK rise at ss_hot (t_wclk_wwl 1.629 ns plus
t_write_settle 1.247 ns, ``signoff sim signoff/vescar.toml model
--corner ss_hot --samples 0``), 0.12 ns inside the 3.0 ns WCLK high of
the port table. That margin is thin, and the wordline drivers are sized
again with the compact cell's lighter wordlines.

The control run used to read word 15 while writing it, a collision that
the read bench never has; its reads and writes are now in separate
cycles. The model's write settle then lies within 0.7 to 8.6% of the
write bench's deck run inside the same bench, against 10 to 15% below
it before.

The planted precharge fault (PRE_N's pull-up drawn at the delay stage's
size, 0.15/0.25 um) slowed the macro read by only 0.05 to 0.12 ns on the
lighter lumped lines, so access_error_pct rose from 0.8 to 5.0% to 7.0
to 8.9% and the fault was no longer caught. The slip planted now is the
pull-up drawn as a slow delay device, 0.15/0.45 um, the size of the read
sense's hold-off stage: in copies of the read
bench the macro read took 1.938 ns at tt and 3.517 ns at ss_hot,
against 1.681 and 2.866 ns, while the model's times do not move. Two
other slips were tried on copies: PRE_N taken from the slow tap
RCLK_DLY2 on both gates of its NOR read in 1.668 ns at tt, no slower
than the clean macro, since that tap still rises before RWL; and the
pull-up at the PRE_N delay stage's 0.15/0.6 um read in 3.964 ns at
ss_hot, 36 ps short of RCLK fall, too close to a read that never
settles.

1.30 Bench run time and the sparse solver
-----------------------------------------

The lumped lines of section 1.27 add 1077 capacitors to the critical
macro, and the CI run before them was near its time limit. On copies
of the checkerboard bench cut to its first 40 ns at tt, the macro took
147 s with every line pair drawn, 135 s with the row-to-column coupling
moved to ground and 143 s with no line wire at all, so the wire costs
little. The KLU solver (``.options klu``) took 103 s against 142 s on
the same copy, with RDATA within 3 pV of the default solver's, and the
macro benches now use it. The model bench's block runs took it too,
and in the next CI run the column run's operating point at sf_cold went
to NaN (timestep too small) and model_access gave no value there. The
block runs keep the default solver: ``signoff sim signoff/vescar.toml
model --corner sf_cold --samples 0`` then gave 4.34%, as before.

1.31 Compact redraw with folded clock devices
---------------------------------------------

The cell was redrawn with the clock devices folded (section 3). The
failures met on the way, all found with ``signoff extract
signoff/dsrl_bit.toml dsrl_bit`` or ``signoff run signoff/dsrl_bit.toml
--only drc,lvs`` on the extracted cell, were these:

- The first routed drawing put every node trunk on metal 2 at the level
  pitch of 0.41 um, and trunks side by side coupled about 0.2 fF a
  micron: n2 carried 9.2 fF, 3.4 fF of it to n5, and WBLB 18.2 fF from
  metal-4 jogs along WWLB and WBL. Each node now takes the level and
  layer (metal 2, or metal 3 between the pad bands) where its trunk runs
  least beside the others, the wordline stubs cross the gap on metal 4
  only so that metal 3 stays free, each write bitline takes the jog
  track that costs it least, and the group order was chosen again for
  the worst node and the bitline jogs.
- With four or three levels in the gap no group order tried routed,
  so the gap keeps five levels (2.13 um).
- WBL and WBLB were shorted through the metal-2 landings of two bitline
  contact stacks one column apart. Overlapping shapes of two nets raise
  no DRC error, and the match in the extraction found it; these
  landings now stand upright.
- WWL and WWLB were first stacked on metal 3 and metal 4 over the NMOS
  row. Moving them 0.42 um apart changed their coupling little (3.6 to
  3.4 fF in a trial); cutting the WWLB stubs in a trial took it to
  0.8 fF, so most of it lies between the clock and write-gate pad
  stacks on the bands, which every group needs on both.
- Trials on scratch copies with lighter sizes found the drawing of a
  C-element with one clock finger in each row wrong. Both clock pads
  then stand on its rail column, and the clock PMOS via, stepped aside,
  came 0.175 um from the NMOS stub (M4.b) with the sizes of section
  1.24 scaled by two thirds (CE7's clock pair by one third), and met
  the write-gate stack of the next group, shorting WWL to WWLB, with
  the first-cut sizes. The clock PMOS stub now steps inwards on metal 4
  above the NMOS band, and both trials draw with no DRC error and an
  LVS match.
- DRC: two gate pads on neighbouring levels beside a contact column
  with a pad of another net came 0.15 um apart (Gat.b, M1.b), so such a
  gate keeps 0.48 um from the column; the pads' metal 1 was below the
  0.09 um2 minimum (M1.d), so the pads grew and the row contacts stop
  0.09 um from the gap; an output strap stood 0.175 um from the B pad
  (M1.b), so it steps 0.16 um off its contact column.

1.32 Sizes on the folded cell's wire
------------------------------------

``make sizing-sweep`` now writes each candidate's wire into its variant
netlist: 1 fF a node, the compact drawing's targets (1.5 fF on n1, n2,
n4 and n7, 2.0 fF on the others) or, with ``WIRE=extracted``, every
capacitor of the cell's extraction on a node or a line, coupling kept.
It runs the strike bench at ss_hot, ff_cold, sf_cold, fs_hot and the
fs, 1.08 V, -40 C crossing, the struck-read bench at ss_hot with the
swept instants, and the energy bench at tt (runs/sizing_sweep.txt).

On the target wire, the first cut's shape at 1.25 and 1.0 times its
widths recovered in 0.831 and 0.894 ns at ss_hot, but every candidate
read wrong after some struck reads (5 to 13 of 450), and the 1.0 times
candidate left 37.6 ps of race margin at the crossing. Wider CE1 NMOS
and CE2 and CE4 devices (n1_fast_150, n1_fast_125c) gave no wrong read
at ss_hot, tt, fs_hot or sf_cold on that wire. On the folded drawing's
extracted wire the schematic variants recover about 0.2 ns later than
the extracted cell (wide_fast 1.153 ns against 0.931 ns); the cause was
not run down (the schematic's junction areas are one suspect). The
sweep ranks the candidates, and the sizes were then set on the
extracted cell.

The following runs were made with ``signoff sim signoff/vescar.toml
BENCH --corner ss_hot --samples 0`` on scratch copies of the project,
each with its sizes in xschem/dsrl_bit.sch and the cell redrawn and
extracted.

.. list-table::
   :header-rows: 1

   * - Sizes
     - Recovery (ns)
     - Wrong struck reads
     - Write settle (ns)
   * - wide_fast, as drawn first
     - 0.931
     - 11 of 450
     - 1.619
   * - wide_fast, write gates 0.3 um
     - 0.939
     - 11
     - 1.535
   * - n1_fast_150, write gates 0.3 um
     - 0.968
     - 4, stored 0 only
     - 1.567
   * - wide_fast, write drivers doubled
     - not run
     - not run
     - 1.087
   * - CE1 NMOS 0.75, CE2 and CE4 PMOS 1.0, write drivers doubled
     - 0.952
     - 7, stored 0 only
     - 1.113
   * - as above with CE7 PMOS 0.9 (compact, adopted)
     - 0.878
     - 7, stored 0 only
     - not run

The adopted sizes (candidate compact) are those of wide_fast with CE1
NMOS 0.75 um (clock 2.25 um, two fingers), CE2 and CE4 PMOS 1.0 um
(clock 3.0 um) and CE7 PMOS 0.9 um (clock 2.7 um); they took 49.8 ps of
race margin at sf_cold and 99.2 ps at fs_hot. The widest data devices
are still those of CE3 and CE5, so the plain pair and the strike charge
stand. The wider CE2 and CE4 NMOS of n1_fast_150 load n7 through their
B inputs and set the n6 with n7 recovery; they were left out.

1.33 Write settle on the folded cell's bitlines
-----------------------------------------------

With the folded cell's extracted wire on every lumped line, the write
bench settled 1.619 ns after the wordline at ss_hot, against 1.5 ns.
The written nodes on WBLB rose together at one slope, 0.8 ns from 20%
to 80%, and doubling the write gates moved the settle only to 1.535 ns:
the column's write bitline, at 11.58 fF of wire a cell against 8.62 fF
before, was the limit, not the gates. The write drivers were doubled to
3.0/1.5 um, and the settle fell to 1.087 ns with the gates kept at
0.15 um.

1.34 Struck reads of a 0 on the folded cell
-------------------------------------------

Three sizings of the folded cell were run against upset_read_errors at
ss_hot (section 1.32): 11 wrong reads of 450 with the first sizes, 4
with n1_fast_150 and 7 with the adopted sizes. The wider CE1 NMOS and
CE2 and CE4 PMOS removed every wrong read of a stored 1; the reads of a
stored 0 struck on N1 with N2 or N4 at the swept instants stay late.
For a stored 0 struck 1.94 ns after RCLK rise (the ss, 1.08 V, -40 C
worst instant) at ss_hot, N1 is wrong for 0.48 ns while the keeper
lifts RBL back to 0.89 V, RBL then takes 0.46 ns to reach the sense
threshold again, the filter 0.60 ns and the output 0.27 ns: RDATA
settles at 3.78 ns against 3.5 ns. The struck read of a stored 1 needs
the opposite: its false discharge holds SI high for about 0.65 ns, and
the filter must outlast it. A shorter filter, a weaker keeper or a
stronger port each moves time from one stored value to the other, so
only a shorter wrong time on N1 closes both, about 0.3 ns, which asks
for N1 and N2 near their wire targets (1.5 fF against 3.79 and
5.02 fF). upset_read_errors stays on the pending list with its figures.

1.35 Word energy on the folded cell, an attempt
-----------------------------------------------

With the folded cell, its extracted line wire on every lumped line and
the write drivers of section 1.33, ``signoff sim signoff/vescar.toml
energy --corner tt --samples 0`` gave 6.264 pJ a word, against 5.117 pJ
with the one-finger drawing and 2.0 pJ allowed. The split is given in
the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Folded cell (pJ)
     - One-finger cell (pJ)
   * - write drivers
     - 3.534
     - 2.533
   * - read sense
     - 1.221
     - 1.205
   * - write decoder
     - 0.982
     - 0.908
   * - control
     - 0.405
     - 0.405
   * - read decoder
     - 0.135
     - 0.111
   * - array
     - -0.013
     - -0.045

The write drivers carry most of the rise: a column's bitlines gained
2.96 fF (WBLB) and 2.52 fF (WBL) of wire a cell, about 1.0 pJ a word at
full swing over eight columns, and the drivers are twice as wide. The
folded drawing halved the cell's area but not its wire (section 3), so
it is no lever on this row; word_energy stays on the pending list.

1.36 Records on the folded cell
-------------------------------

The recorded runs of the cell were made again on the folded cell with
the sizes of section 1.32, extracted, with no mismatch unless a sample
count is given.

- ``make stack-strikes`` (runs/stack_strikes.txt) now strikes the
  extracted cell rather than the schematic with 1 fF a node: every
  inner stack node of CE2, CE3, CE5 and CE7 paired with N7 or N2
  recovers, the slowest in 0.776 ns at ss_hot and 0.676 ns at sf_cold,
  none missed.
- ``make race-mismatch`` (runs/race_mismatch.txt), 30 fixed-seed
  samples a corner: the least race margin is 43.3 ps at sf_cold with a
  stored 1 (sigma 4.7 ps) and 87.9 ps at fs_hot; the slowest recovery
  over the samples is 0.753 ns at sf_cold.
- ``make struck-read-sweep`` (runs/struck_read_sweep.txt): 22 of 348
  swept reads wrong at ss_hot, all stored 0s struck on N1 with N2 or N4
  1.70 to 2.20 ns after RCLK rise (latest 3.836 ns), against 63 on the
  one-finger cell; 83 at ss, 1.08 V, -40 C, where a stored 1 struck on
  N1 with N2 or N4 from 1.60 to 3.15 ns still reads wrong at the next
  RCLK rise. There the keeper's hold-off, 0.2 ns from SO rise to the
  keeper's release, ends while N1 is still wrong, and RBL stays low
  until the precharge. The instants of the sign-off bench (2.1 and
  1.9 ns) are still among those with the most wrong reads in both
  sweeps, so they were kept.
- The model bench was run again at ss_hot and at tt (``signoff sim
  signoff/vescar.toml model --corner ss_hot --samples 0``), its records
  runs/model_ss_hot.txt and runs/model_tt.txt replaced, and ``make
  generate`` wrote the new ss_hot stage times into the model's
  defaults. tests/collision_model.test still passes on them: 207 reads
  the same, 94 X, none differing.

``make crossings`` and ``make collision-sweep`` were not run again;
runs/crossings.txt and runs/collision_sweep.txt are records of the
one-finger cell.

1.37 The CE7 fault on the folded layout script
---------------------------------------------

The CI run of commit 6173c52 ended SIGNOFF FAIL on signoff/vescar.toml:
the patch of the ce7_clock_phase fault no longer applied to the layout
script, whose drawing code the folded cell had replaced, so the fault
could not be planted. Its layout hunk now takes CE7's two clock pads to
the other wordline phase where draw_group draws each row's clock bar.
The patched copy's cell and 2 by 2 tile pass DRC and match the patched
schematic in LVS (``signoff run signoff/dsrl_bit.toml --only lvs,drc``
on a patched worktree), and its strike bench at ss_hot gives 2.4 ns,
the end of the strike window, against 1.0 ns.

2. Bench run times
==================

The wall time of each bench at tt in the CI run on a clean clone of
commit 796ef2a, eight cores shared by the benches and by the run of
signoff/dsrl_bit.toml beside it, is given in the following table, with
the bit cell extracted, every lumped line at its extracted wire and the
macro benches on the KLU solver (section 1.30).

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Wall time at tt
   * - qcrit
     - plain pair, bisection
     - 2 s
   * - strike
     - one extracted cell, 90 strikes and 2 race probes
     - 48 s (27 to 37 s for each of the 30 samples at ss_hot)
   * - strike_read
     - one extracted cell with sense and latch, 450 reads
     - 352 s (389 s at ff_cold)
   * - read
     - critical macro, 7 cycles
     - 80 s
   * - write
     - critical macro, 5 cycles
     - 54 s
   * - energy
     - critical macro, 5 cycles
     - 61 s
   * - leakage
     - full macro, 20 ns of hold
     - 53 s
   * - retention
     - critical macro, supply ramp and 16 reads
     - 198 s
   * - function
     - critical macro, 33 cycles
     - 474 s (490 s at ff_cold)
   * - model
     - block runs, strike bench, model in Icarus, macro read and write
     - 237 s (249 s at sf_cold)
   * - bist
     - controller against the model in Icarus
     - under 1 s
   * - bist_flow
     - stock OpenROAD flow of the controller
     - 84 s

That CI run took 27.8 minutes in all (144 processor minutes, from
``/usr/bin/time`` around .ci/run), inside the specification's aim of
30 minutes. The rows of
signoff/vescar.toml took 1007 s and its three planted faults 654 s,
most of it the precharge fault, which runs the model bench again at the
five corners. The CI run before it, of commit 4e92f13 with KLU also in
the model's block runs, took 27.3 minutes and failed at model_access
for sf_cold (section 1.30). The CI run of commit 7ce137b, whose only
change to what CI runs is a rewrite of the model bench's report calls,
gave the same figures and faults in 31.0 minutes (162 processor
minutes; rows 1140 s, faults 710 s), so the run sits at the aim of 30
minutes rather than clear of it.

The table above is a record of the one-finger cell; the benches were
not timed one by one on the folded cell. The CI run on a clean clone of
commit 18a37b1, with the folded cell, took 31.5 minutes of wall time
(from the clock around .ci/run; processor time was not taken): the rows
of signoff/vescar.toml took 1157 s and its three planted faults 710 s,
and signoff/dsrl_bit.toml ran beside them, its rows in 76 s. The run
before it, of commit 6173c52, took 35.5 minutes and ended at the CE7
fault's patch (section 1.37). The CI run of commit 39b0d7b, whose only
change to what CI runs is the shared capacitor reader of the line-load
generator, gave the same table, generated files and faults in
32.6 minutes (rows 1174 s, faults 759 s).

3. Extracted cell
=================

The cell is drawn by layout/dsrl_bit.tcl with the sizes of section 1.32
and is 28.50 um wide and 5.65 um tall between rail centres (161.0 um2
of pitch), against 26.84 by 11.58 um (310.8 um2) drawn with one finger
a device. Each row is as tall as its widest finger: 1.35 um for the
NMOS (the unfolded clock NMOS of CE2, CE4, CE6 and CE7) and 1.5 um for
the PMOS (the data PMOS of CE3 and CE5). The clock PMOS are folded into
three fingers in CE1, CE3 and CE5 and two in the others, and the clock
NMOS into three in CE3 and CE5 and two in CE1; every other device is
one finger.
The script folds clock devices and inverters to any count that the
schematic gives, and stops with a message if it folds a data device, a
write gate or the read port.
Each C-element is a group with its clock fingers at the outer end, the
data gates shared by both rows, and its write gate and bitline contact
at the output end, in the order CE1, CE5, read port, CE6, CE4, CE2,
CE3, X3, X5, CE7. The 2.13 um gap between the rows holds five node
levels, the outer two on the pad bands, and one more level runs over
each row.

Its extracted capacitance for each net, from ``signoff extract
signoff/dsrl_bit.toml dsrl_bit``, is given in the following table
beside that of the one-finger drawing. The total includes the coupling
to every other net; the junctions are in the devices and not here.

.. list-table::
   :header-rows: 1

   * - Net
     - Target (fF)
     - One finger, total (fF)
     - Folded, total (fF)
     - Folded, to VDD and VSS (fF)
   * - n1
     - 1.5
     - 3.50
     - 3.79
     - 0.77
   * - n2
     - 1.5
     - 3.88
     - 5.02
     - 1.17
   * - n3
     - 2.0
     - 4.52
     - 3.92
     - 1.10
   * - n4
     - 1.5
     - 4.42
     - 4.07
     - 1.06
   * - n5
     - 2.0
     - 3.97
     - 5.07
     - 1.38
   * - n6
     - 2.0
     - 4.11
     - 5.38
     - 0.79
   * - n7
     - 1.5
     - 4.86
     - 5.76
     - 1.03
   * - x3
     - 2.0
     - 1.92
     - 1.68
     - 0.55
   * - x5
     - 2.0
     - 1.71
     - 1.47
     - 0.53
   * - WWL
     - 7
     - 9.06
     - 15.22
     - 4.11
   * - WWLB
     - 7
     - 9.34
     - 16.56
     - 3.06
   * - RWL
     - none
     - 3.03
     - 5.37
     - 0.46
   * - WBL
     - 2.5
     - 3.77
     - 6.29
     - 0.73
   * - WBLB
     - 2.5
     - 8.62
     - 11.58
     - 3.47
   * - RBL
     - 1
     - 1.30
     - 1.61
     - 0.35

Only x3 and x5 meet their targets, and the area (161.0 against
130 um2) and the height (5.65 against about 5 um) are missed as well:

- In one row every node spans several groups: the trunks are 2 to
  18 um long, and no group order tried gives a sum of node spans much
  below 85 um. Five long trunks cross most of the cell, so the gap
  needs five levels, which sets the height; side by side they couple
  about 0.2 fF a micron, and the order that shortens n1, n2, n4 and n7
  lengthens the bitline jogs.
- Each write gate is gated by the opposite wordline to its C-element's
  clock device on the same side, so every group puts a WWL and a WWLB
  pad on both bands and one stub of each wordline crosses the gap. The
  pad stacks and stubs, not the lines, carry most of the WWL and WWLB
  wire and their 3.6 fF of mutual coupling.
- The contacts of WBLB (four C-elements) and WBL (three) interleave
  along the row, so each reaches its metal-5 column by a metal-4 jog
  beside WWLB or RWL.

``signoff run signoff/dsrl_bit.toml`` on this cell, with the sizes of
section 1.32, gives zero DRC errors, an LVS match of the cell and its
2 by 2 tile, the planted contact fault caught, and an upset recovery on
the extracted cell of 0.557 ns at tt, 0.878 ns at ss_hot, 0.368 ns at
ff_cold, 0.714 ns at sf_cold and 0.709 ns at fs_hot (no mismatch),
against 0.851 ns at ss_hot for the one-finger drawing; the least race
margin is 49.8 ps at sf_cold (71.3 ps before), and the run ends SIGNOFF
PASS. At the crossing fs, 1.08 V, -40 C (``signoff sim
benches/crossings.toml strike --corner fs_cold --samples 0``) the race
margin is 54.4 ps. The first sizes on this drawing gave 0.931 ns at
ss_hot and 63.2 ps at sf_cold. macro/line_loads.tcl is generated from
this extraction, so every lumped cell of the macro carries its wire.
