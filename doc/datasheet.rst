.. ---------------------------------------------------------------------
.. datasheet.rst : VESCAR register file datasheet
.. ---------------------------------------------------------------------

=====================================================
VESCAR 16 x 8 two-port upset-tolerant register file
=====================================================

1. Description
==============

VESCAR is a 16-word by 8-bit two-port register file for the configuration
registers of a low-orbit satellite radio transceiver. It is built from IHP
SG13G2 sg13_lv devices and runs from 1.08 to 1.32 V over -40 to 125 C. A
serial bus writes it on WCLK while the synthesizer reads it on RCLK; the
two clocks are asynchronous.

Each bit is a double-node-upset self-recoverable latch (DSRL) after "A Low
Overhead and Double-Node-Upset Self-Recoverable Latch", Section III.A:
seven two-input C-elements, each with its own clock pair on the write
wordline, and two inverters. The stored value sits on N2, N4, N6, X3 and
X5 and its complement on N1, N3, N5 and N7. A particle that flips one or
two of the nine nodes in hold is undone by the cell itself. Seven
transmission gates write the whole cell while the C-elements float, so no
write fights a driver. The read port is two stacked NMOS on a precharged
read bitline, gated by N1, the node that such strikes disturb least, and
a pulse filter in the read sense holds back a struck read until N1 has
returned.

The blocks of the macro are shown below.

.. code-block:: text

                 ┌──────────┐ WA, WE  ┌────────────┐ WWL/WWLB[15:0]
    WCLK, WEN ──►│          ├────────►│ wl_decoder ├──────────────┐
    WADDR[3:0] ─►│          │         └────────────┘              ▼
    WDATA[7:0] ─►│          │ WD      ┌──────────────┐    ┌────────────────┐
                 │ rf_ctrl  ├────────►│ write_driver ├───►│                │
    RCLK ───────►│          │         └──────────────┘    │ 16 x 8         │
    RADDR[3:0] ─►│          │ RA, RE  ┌──────────────┐RWL │ dsrl_bit array │
                 │          ├────────►│ read_decoder ├───►│                │
    RDATA[7:0] ◄─┤          │ SO      ┌────────────┐ RBL  │                │
                 │          │◄────────┤ read_sense │◄─────┤                │
                 └──────────┘ PRE_N ─►└────────────┘      └────────────────┘

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - dsrl_bit
     - seven clock-gated C-elements, two inverters, seven write gates and
       a two-transistor read port on N1; drawn and extracted
   * - wl_decoder
     - two 2-to-4 predecoders, NAND2 rows and WWL and WWLB drivers
   * - read_decoder
     - the same decoder with RWL outputs only
   * - write_driver
     - WBL and WBLB driven full swing from the data register
   * - read_sense
     - RBL precharge, high-skewed inverter, pulse filter against struck
       reads, keeper held on until SO has held
   * - rf_ctrl
     - rising-edge input registers, enables with a delayed rise, PRE_N
       with a delayed fall, inverting output latches, all own transistors

2. Ports and timing
===================

The macro's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - WCLK
     - in
     - write clock; the selected word is written while WCLK is high
   * - WEN
     - in
     - write enable, taken at WCLK rise
   * - WADDR[3:0], WDATA[7:0]
     - in
     - write address and data, taken at WCLK rise
   * - RCLK
     - in
     - read clock; a read starts at RCLK rise
   * - RADDR[3:0]
     - in
     - read address, taken at RCLK rise
   * - RDATA[7:0]
     - out
     - read data, valid 3.5 ns after RCLK rise until the next RCLK rise
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The clocks must keep the times below. The benches run at these minimums.

.. list-table::
   :header-rows: 1
   :widths: 36 14 50

   * - Parameter
     - Minimum
     - Reason
   * - WCLK high
     - 3.0 ns
     - enable delay plus the write
   * - WCLK low
     - 2.0 ns
     - wordline off before new data reaches the bitlines
   * - RCLK high
     - 4.0 ns
     - the slowest read, a struck one included, before the output
       latch closes
   * - RCLK low
     - 2.0 ns
     - PRE_N delay and the bitline precharge
   * - input hold after clock rise
     - 0.4 ns
     - register hold plus the clock buffer

A read of the word that is being written in the same window returns an
undefined value for the bits that change (section 9 gives the measured
window). A reader on its own clock must use a value only after two
consecutive equal reads of it. Contents are undefined after power-up
until written.

3. Electrical characteristics
=============================

Every row of the specification is given below with its limit and its
figure at each corner. The corners are tt (1.2 V, 27 C), ss_hot (ss,
1.08 V, 125 C), ff_cold (ff, 1.32 V, -40 C), sf_cold (sf, 1.08 V, -40 C)
and fs_hot (fs, 1.08 V, 125 C). Unless the Source column says otherwise,
the figures come from ``signoff run signoff/vescar.toml`` as CI runs it,
on transistors with the bit cell extracted from its layout, every
lumped array line at the drawn cell's extracted wire, and the periphery
as schematics with junction areas and estimated clock wire.

.. include:: electrical.rst

The rows upset_read_errors and word_energy are not met and stand on the
list of open items (section 11). A dash marks a corner where the row
is not run; the rows of the controller run once, in
Icarus and in the flow. The stretch row retention_0v9 holds at 0.9 V.

4. Upset tolerance
==================

4.1 Strike model
----------------

A strike is a double-exponential current (0.1 ps rise, 3.0 ps fall)
between the node and the rail that flips it, present in the benches only.
Its charge of 33.2 fC is three times the critical charge of a plain
cross-coupled pair built from the cell's widest C-element data
transistors, 1.5/0.75 um (11.06 fC at tt, 1.2 V, 27 C), and every corner
uses it. Recovery is timed
from strike onset until all nine nodes are within 10% of their rails. The
strike bench strikes every node and every pair of nodes in both stored
values, 90 cases in one transient, with the write bitlines at the data
opposite to the stored value.

4.2 Recovery by case and corner
-------------------------------

Every single and double strike recovers within the specification's
1.0 ns at every corner. The worst cases mostly hold N7, which CE7
restores, and N2 or N6, which waits for it. The four slowest cases at
each corner are given in the following table, from the strike run of
``make plots`` on the extracted folded cell (runs/plots.txt keeps the
worst of each corner); a0 and a1 name the stored value.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Worst
     - Second
     - Third
     - Fourth
   * - tt
     - 0.557 ns, N2 with N7, a0
     - 0.552 ns, N6 with N7, a0
     - 0.548 ns, N6 with N7, a1
     - 0.531 ns, N2 with N7, a1
   * - ss_hot
     - 0.878 ns, N2 with N7, a0
     - 0.871 ns, N6 with N7, a0
     - 0.865 ns, N6 with N7, a1
     - 0.836 ns, N2 with N7, a1
   * - ff_cold
     - 0.368 ns, N2 with N7, a0
     - 0.363 ns, N6 with N7, a0
     - 0.360 ns, N6 with N7, a1
     - 0.350 ns, N2 with N7, a1
   * - sf_cold
     - 0.714 ns, N2 with N7, a0
     - 0.709 ns, N6 with N7, a0
     - 0.703 ns, N6 with N7, a1
     - 0.681 ns, N2 with N7, a1
   * - fs_hot
     - 0.709 ns, N2 with N7, a0
     - 0.702 ns, N6 with N7, a0
     - 0.699 ns, N6 with N7, a1
     - 0.689 ns, N3 with N6, a1

The slowest case is 0.878 ns at ss_hot. At the crossing ss, 1.08 V,
-40 C (``make crossings``, runs/crossings.txt) the one-finger cell gave
0.932 ns; that run was not made again on the folded cell. The stretch
row of 0.5 ns is met at ff_cold only.

.. figure:: worst_upset_ss_hot.png

   Worst upset at ss_hot, extracted cell (``make plots``).

.. figure:: recovery_by_corner.png

   Worst recovery and race margin at each corner, extracted cell
   (``make plots``, runs/plots.txt).

4.3 Race margin and mismatch
----------------------------

N3 with N5 is the one pair that the cell can lose as a race: CE3 and
CE5 must restore N3 and N5 before X3 or X5, CE7 and CE2 or CE4 invert
the cell. The strike bench prints the margin of that race (N7's
crossing less the N3 and N5 return) for both stored values. The margin
at each corner is given below, from ``make plots`` (runs/plots.txt),
against the project's own row of at least 40 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - Race margin (ps)
     - 92.9
     - 117.6
     - 88.5
     - 49.8
     - 99.2

Over 30 fixed-seed mismatch samples at fs_hot and at sf_cold (``make
race-mismatch``, runs/race_mismatch.txt, extracted cell) the least
margin was 43.3 ps, at sf_cold for a stored 1, with a sigma of 4.7 ps
in that case and at most 7.3 ps over the four; the least at fs_hot was
87.9 ps. At the crossing fs, 1.08 V, -40 C the strike bench alone
(``signoff sim benches/crossings.toml strike --corner fs_cold``, design
notes section 3) gives 54.4 ps with no mismatch. The 30-sample strike run at ss_hot of the CI
run gives a worst recovery of 0.919 ns (sample 7), against 1.0 ns.

4.4 Struck reads
----------------

The struck-read bench reads one extracted cell continuously on a
precharged RBL with its sense, filter, output latch and the column load
of fifteen lumped cells at their extracted wire, RWL rising 1.4 ns after
RCLK as the macro's does at ss_hot. It strikes every case before the
read and before RCLK fall, just after RWL rise, in the evaluation, and
at the two instants with the most wrong reads in the swept run below:
450 reads. A read counts as wrong if RDATA is wrong at any time from 3.5
ns after RCLK rise to the next rise. The sign-off run gave 7 of 450
struck reads wrong at ss_hot and 0 at tt, ff_cold, sf_cold and fs_hot
(``signoff run``, strike_read bench); the row is open.

The strike instant was swept every 50 ps through the read for N1, N1
with N2 and N1 with N4 in both stored values (``make
struck-read-sweep``, runs/struck_read_sweep.txt, extracted folded cell).
The results are given in the following table. The sweep does not strike
N2 with N4, so that pair's row is given in words.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - ss_hot
     - ss, 1.08 V, -40 C
   * - N1, stored 0 or 1
     - read of 0 settles by 3.182 ns; a 1 is not disturbed
     - read of 0 settles by 3.139 ns; a 1 is not disturbed
   * - N1 with N2 or N4, stored 0
     - wrong at 3.5 ns when struck 1.70 to 2.20 ns after RCLK rise;
       settles by 3.836 ns
     - wrong at 3.5 ns when struck 1.70 to 2.15 ns; settles by
       3.799 ns
   * - N1 with N2 or N4, stored 1
     - not disturbed
     - wrong when struck 1.60 to 3.15 ns, mostly until the next RCLK
       rise
   * - N2 with N4, stored 0
     - wrong after 3.5 ns at some strike instants in the evaluation
     - not run
   * - Wrong reads of the 348 swept
     - 22
     - 83

A pair that holds N1 wrong turns the port on while RWL is high. For a
stored 0 the keeper then recharges RBL and the filter starts again, so
the read ends late. For a stored 1 the port pulls RBL down against the
keeper; at ss, 1.08 V, -40 C the keeper's hold-off, 0.2 ns from SO rise
to its release, runs out while N1 is still wrong, RBL stays low and the
output latch takes the wrong value. Three sizings of the cell and sense
are recorded in the design notes (sections 1.34 and 1.36); N1's wrong
time, whether N1 is struck or N2 with N4 drives it wrong through CE1,
must fall by about 0.3 ns, which needs N1 and N2 near their wire
targets.

5. Energy and leakage
=====================

One write plus one read of a word with every bit toggling takes
6.264 pJ at tt on the macro with the extracted folded cell and every
lumped line at its extracted wire (``signoff run``, energy bench),
against the specification's 2.0 pJ; the row is open. The bench feeds
each block from its own supply and splits the energy as in the
following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Energy (pJ)
   * - control (registers, enables, output latches)
     - 0.405
   * - write decoder and wordline drivers
     - 0.982
   * - read decoder
     - 0.135
   * - write drivers and bitlines
     - 3.534
   * - read sense, precharge and filter
     - 1.221
   * - array
     - -0.013
   * - total
     - 6.264

The array returns charge that the drivers put on its lines, so its share
is negative. The write drivers, twice as wide as on the one-finger cell
for the write settle (design notes section 1.33), charge WBLB's 11.58 fF
and WBL's 6.29 fF of wire a cell in every column, and the read sense
spends about 150 fJ a column, much of it while the keeper fights the
read port through the filter and hold-off time. The one-finger cell took
5.117 pJ. The hold leakage of the macro is 2.72 nA a bit at tt
(leakage bench, clocks stopped), against 5 nA.

6. Bit cell layout
==================

The bit cell is drawn by layout/dsrl_bit.tcl (Magic, every W, L and
finger count read from the schematic netlist) as one NMOS row on VSS and
one PMOS row on VDD, each as tall as its widest finger, with the clock
devices folded into two or three fingers. Each C-element is a group with
its PMOS stack over its NMOS stack and shared data gates; the logic nodes
run on metal 2 and metal 3 in the gap between the rows, WWL (metal 3) and
WWLB (metal 4) run across over the NMOS row and RWL (metal 4) over the
PMOS row, WBLB, RBL and WBL run down on metal 5 with RBL midway between
the write bitlines, and mirrored neighbours share the rails. CE3 and
CE5, and X3 and X5, are drawn alike and in the same orientation. The
cell is 28.50 um wide and 5.65 um tall (161.0 um2 of pitch, against
310.8 um2 with one finger a device); a bit holds 62 transistors. Its
2 by 2 tile and the cell pass DRC with no error and match their
schematics in LVS (``signoff run signoff/dsrl_bit.toml``). Its nine logic
nodes carry 1.5 to 5.8 fF of extracted wire, WWL and WWLB 15.2 and
16.6 fF and WBLB 11.6 fF (design notes, section 3), against the
architecture's targets of 1.5 to 2.0 fF a node, 7 fF a wordline and
2.5 fF a write bitline, which the one-row drawing misses; the recovery
on the extracted cell is 0.878 ns at ss_hot in that run.

.. figure:: dsrl_bit_layout.png

   The drawn bit cell (``make picture``).

7. Self-test controller
=======================

The self-test controller vescar_bist (rtl/vescar_bist.sv) runs March C-
on the macro from one system clock and drives both of its ports. Its
ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Port
     - Direction
     - Function
   * - clock
     - in
     - system clock, 2.5 ns
   * - reset_n
     - in
     - asynchronous reset, low active, released synchronously
   * - start
     - in
     - a rising edge starts a run; taken through two flip-flops
   * - done
     - out
     - the run has ended, held until the next start
   * - fail
     - out
     - a read returned a wrong or unknown bit
   * - fail_address[3:0], fail_bit[2:0]
     - out
     - the first failing word and its lowest wrong bit
   * - wclk, wen, waddr[3:0], wdata[7:0]
     - out
     - the macro's write port
   * - rclk, raddr[3:0]
     - out
     - the macro's read port
   * - rdata[7:0]
     - in
     - the macro's read data

The sequence is up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, up r0
over the 16 words, once with a solid background (00 for a 0) and once
with a checkerboard (55 on even and AA on odd words for a 0). Each macro
operation takes six system clocks. Address and data change at the end of
the first, the port clock is high for three clocks (7.5 ns) and low for
three, and RDATA is taken as RCLK falls, 7.5 ns after it rose, so every
minimum of section 2 is kept with margin. The first failing read sets
done, fail, the address and the bit, which hold until the next start; a
run takes 320 operations, 4.8 us.

The controller's results are given in the following table, from
``signoff run signoff/vescar.toml`` (benches bist and bist_flow).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check
     - Result
     - Run
   * - fault-free model, and models with a stuck-at bit (0 and 1), a bit
       that cannot rise or fall, a coupling that sets or flips a bit of
       another word, a bridge inside a word, and faults at word 15
     - 0 failures, 11 of 11 cases as expected
     - tests/bist/bist_tb.sv in Icarus against model/vescar_rf16x8.sv
   * - outputs unknown after a reset with every input X before and during
       it
     - 0 of 28 output bits
     - the same bench
   * - worst setup slack, slow and fast Liberty corners, 5% derate
     - +0.292 ns (slow corner)
     - flow/bist_flow.tcl, stock OpenROAD flow, routed
   * - worst hold slack, slow and fast Liberty corners, 5% derate
     - +0.125 ns (fast corner)
     - flow/bist_flow.tcl
   * - detailed-route violations
     - 0
     - flow/bist_flow.tcl

The routed controller holds 327 standard cells (44 flip-flops, 69
timing-repair buffers and 13 clock-tree cells) in 4850 um2 of cell area,
on a 12365 um2 core, from a run of flow/bist_flow.tcl with CORNERS = slow
fast and a hold margin of 0.1 ns.

8. Timed model
==============

The timed model (model/vescar_rf16x8.sv) has the macro's ports. It
takes WEN, WADDR and WDATA at WCLK rise and writes the word
t_wclk_wwl + t_write_settle later; a write whose WCLK falls before that
leaves the whole word X, never a mixed one. RDATA goes X at RCLK rise,
because the output latch reopens onto the precharged sense output, and
takes the addressed word after the access time

    t_access = t_rclk_rwl + t_rwl_so + t_so_rdata,

the stage delays of the read budget: RCLK through the input register,
predecode, read enable, NAND2 and the RWL driver; RBL through sixteen
ports against the keeper and the struck-read filter to SO; and SO through
the output latch to RDATA with its load. Every word is X after power-up
until written. A write of the word being read whose wordline is high
within t_collision_before (1.0 ns) before RCLK rise, or rises before
RCLK falls and the output latch closes, makes the bits that change X in
that read. A strike task makes one or two of a bit's nine nodes wrong for
t_recovery and leaves RDATA alone, so the model does not show the wrong
struck reads that section 4.4 lists.

The model checks the port table's timing itself. The checks and what a
violation does are given in the following table; each violation is
reported by name with its time and counted, and an unknown RCLK or
RADDR makes that read's RDATA X without a count.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Name
     - Check
     - Effect
   * - wclk_high
     - WCLK high at least 3.0 ns
     - the word being written is X
   * - wclk_low
     - WCLK low at least 2.0 ns
     - the previous write's word and the new one are X
   * - rclk_high, rclk_low
     - RCLK high at least 4.0 ns, low at least 2.0 ns
     - that read's RDATA is X
   * - write_hold
     - WEN, WADDR and WDATA held 0.4 ns after WCLK rise
     - every word that either address can reach is X
   * - read_hold
     - RADDR held 0.4 ns after RCLK rise
     - that read's RDATA is X
   * - wclk_unknown, wen_unknown, waddr_unknown
     - WCLK, WEN or WADDR X or Z during a write
     - every word that the write can reach is X, all sixteen for an
       unknown address

The model's own Icarus bench (tests/model_timing.test, run by ``make
test``) holds one case for each check, with the answer it must give
written in the case, and six fault-free cases that must read clean data;
all 16 pass. The default stage times are the ss_hot figures of the model
bench (runs/model_ss_hot.txt), written into the model by
benches/model_times_gen.tcl, which ``make check-generated`` runs.

The model bench (benches/model.tcl) sets the stage times at each corner
from block runs on the same netlists (the control block with both
decoders, reading and writing word 15 in separate cycles, one column of
sixteen extracted cells with RBL and its sense, the output latch into a
kit flip-flop and 10 fF, and the strike bench for the recovery), runs
the model in Icarus under the read bench's stimulus, runs the
transistor macro read and the write bench's deck, and prints the
differences. Every lumped line of its block runs and of the macro
carries the drawn cell's extracted wire. Its figures are given in the
following table, from ``signoff run signoff/vescar.toml`` (times in ns;
the write settle pair is the model's t_write_settle and the transistor
write bench's settle time).

.. list-table::
   :header-rows: 1

   * - Corner
     - t_rclk_rwl
     - t_rwl_so
     - t_so_rdata
     - t_wclk_wwl
     - t_write_settle
     - Write bench settle
     - t_recovery
     - Model access
     - Macro access
     - Difference
   * - tt
     - 0.855
     - 0.683
     - 0.147
     - 1.045
     - 0.640
     - 0.696
     - 0.557
     - 1.685
     - 1.714
     - 1.69%
   * - ss_hot
     - 1.406
     - 1.184
     - 0.259
     - 1.692
     - 1.110
     - 1.130
     - 0.878
     - 2.849
     - 2.966
     - 3.95%
   * - ff_cold
     - 0.575
     - 0.448
     - 0.091
     - 0.704
     - 0.411
     - 0.457
     - 0.368
     - 1.113
     - 1.115
     - 0.22%
   * - sf_cold
     - 1.026
     - 0.932
     - 0.194
     - 1.248
     - 0.686
     - 0.723
     - 0.714
     - 2.152
     - 2.204
     - 2.37%
   * - fs_hot
     - 1.136
     - 0.901
     - 0.179
     - 1.377
     - 0.887
     - 0.939
     - 0.709
     - 2.215
     - 2.270
     - 2.42%

The model's read is within 3.95% of the macro's at every corner,
against the 10% of row model_access. Both runs see every lumped line at
the folded cell's extracted wire; before that, the lumped columns
carried too much RBL wire and the difference reached 10.47% at sf_cold
(design notes sections 1.26 and 1.27). The model's write settle is
shorter than the write bench's by 1.7% at ss_hot and by up to 10.1% at
ff_cold; no row bounds it. The planted precharge fault (section 10)
leaves the model alone and slows the macro read.

9. Read and write collision
===========================

A write of word 15 was swept across its own read on the transistor
macro with the extracted cell (``make collision-sweep``,
runs/collision_sweep.txt), FF over 00 and 00 over FF, with WCLK rising
from 4 ns before to 5 ns after RCLK. Each read was taken just before the
next RCLK rise, where the reader's register takes it. The results are
given in the following table; the offset is WCLK rise less RCLK rise.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Corner
     - FF written over 00
     - 00 written over FF
   * - tt
     - new word up to +0.35 ns, 7F at +0.40 ns, old word from +0.45 ns
     - new word up to +1.90 ns (late from +1.25 ns), 7F at +1.95 ns,
       old word from +2.00 ns
   * - ss_hot
     - new word up to +0.60 ns (late at +0.60 ns), 7F at +0.70 to
       +0.80 ns, old word from +0.90 ns
     - new word up to +0.30 ns (late from 0 ns), 7F at +0.40 to
       +0.50 ns, old word from +0.60 ns

The sweep was run on the one-finger cell before the sizes of design
notes section 1.24, with the lumped lines at the earlier per-micron wire
estimate, and has not been run again on the folded cell or its sizes. A late read settled
after RCLK rise plus 3.5 ns, but before the next rise. No bit was left
between the rails, and two consecutive equal reads always returned a
word that had been written, at every one of the 43 offsets. The mixed
reads are all on bit 7, the column of sixteen drawn cells, against the
lumped columns of the other bits. The timed model
returns X for every mixed or late read of the sweep and never returns a
clean word that differs from the transistors' (tests/collision_model.test,
which runs the model at every recorded offset with the model bench's
stage times of the folded cell at tt and ss_hot, runs/model_tt.txt
and runs/model_ss_hot.txt); it is conservative, with 94 of 301 reads X
where the transistors returned a clean word.

10. Planted faults
==================

Each planted fault is a patch that ``signoff run`` applies to a copy of
the project, whose first lines say that it is a deliberate test bug.
The copy is rebuilt and the row named is run again at every corner;
the fault counts as caught only if that row then fails. The four faults
are given in the following table, with what the CI run of commit 18a37b1
showed.

.. list-table::
   :header-rows: 1
   :widths: 16 20 30 14 20

   * - Fault
     - Part
     - Slip planted
     - Row it must fail
     - Sign-off run
   * - ce7_clock_phase
     - dsrl_bit schematic and layout script
     - CE7's clock PMOS on WWLB and clock NMOS on WWL, so CE7 is off in
       hold and on during a write
     - upset_recovery
     - caught: recovery at least 2.4 ns (the end of the strike window,
       not recovered) at all five corners, against 1.0 ns
   * - precharge_overlap
     - rf_ctrl schematic
     - PRE_N's pull-up drawn as a slow delay device (0.15/0.45 um), so
       PRE_N rises slowly and the precharge stays on after RWL rises
     - model_access
     - caught: 16.01 to 20.87% at the five corners (20.87% at ss_hot),
       against 10%
   * - drop_contact
     - bit cell layout script
     - the read-port wordline gate keeps its poly pad but loses its
       contact, so RWL no longer reaches it
     - lvs (signoff/dsrl_bit.toml)
     - caught: LVS finds RWL short of one read-port gate in dsrl_bit
       and two a row in the 2 by 2 tile
   * - march_skip_last
     - self-test controller RTL
     - the last March element, up r0, ends at word 14, so word 15 is
       never read back
     - bist_failures
     - caught: 4 failures, against 0

11. Open items
==============

The rows below are not met; each stands on the list of open items
(signoff/pending) with its best figure, and the attempts made are in the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Row
     - Figure
     - Attempts
   * - word_energy
     - 6.264 pJ at tt with the folded cell and every lumped line at
       its extracted wire; 5.117 pJ on the one-finger cell and 2.642 pJ
       at best on the schematic of the first-cut cell
     - three recorded attempts on the control and drivers (design notes
       1.11) and the folded drawing (section 1.35); the cell's write
       bitline and wordline wire and the doubled write drivers take
       most of it
   * - upset_read_errors
     - 7 of 450 struck reads wrong at ss_hot and 0 at tt, ff_cold,
       sf_cold and fs_hot; 22 of 348 swept reads wrong at ss_hot and 83
       at ss, 1.08 V, -40 C
     - three sizings recorded (11, 4 and 7 wrong at ss_hot, design notes
       sections 1.34 and 1.36); N1 with N2 or N4 holds N1 wrong about
       0.3 ns too long for both stored values to read right, and N2 with
       N4, which drives N1 wrong through CE1, also leaves a stored 0 read
       wrong at ss_hot

The drawn cell also misses the plan's own targets, which are not rows of
the specification: 161.0 um2 of pitch against 130 um2, and 1.5 to
5.8 fF of wire a node, 15.2 and 16.6 fF a wordline and 11.6 fF on WBLB,
against 1.5 to 2.0 fF, 7 fF and 2.5 fF (design notes section 3).
