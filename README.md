<!-- README.md : VESCAR two-port DSRL register file -->

# VESCAR

VESCAR is a 16-word by 8-bit two-port configuration register file for the
transceiver of a low-orbit satellite radio, in IHP SG13G2 sg13_lv devices
at 1.2 V (1.08 to 1.32 V, -40 to 125 C). A serial bus writes it on WCLK
while the synthesizer reads it on RCLK, and the two clocks are
asynchronous. Each bit is a double-node-upset self-recoverable latch
(DSRL): seven clock-gated two-input C-elements and two inverters, after
"A Low Overhead and Double-Node-Upset Self-Recoverable Latch", Section
III.A. A particle that flips one node or two nodes of a bit in hold is
undone by the bit itself, and the read port is gated by the node that
such strikes disturb least.

The leaf cells are xschem sheets, the macro is hand-written SPICE, and the
benches are plain ngspice decks driven and measured by the project's own
Tcl.

## 1. Block diagram

The macro is built from the blocks below.

```
              ┌──────────┐ WA, WE  ┌────────────┐ WWL/WWLB[15:0]
 WCLK, WEN ──►│          ├────────►│ wl_decoder ├──────────────┐
 WADDR[3:0] ─►│          │         └────────────┘              ▼
 WDATA[7:0] ─►│          │ WD      ┌──────────────┐    ┌────────────────┐
              │ rf_ctrl  ├────────►│ write_driver ├───►│                │
 RCLK ───────►│          │         └──────────────┘    │ 16 x 8         │
 RADDR[3:0] ─►│          │ RA, RE  ┌────────────┐ RWL  │ dsrl_bit array │
              │          ├────────►│ wl_decoder ├─────►│                │
 RDATA[7:0] ◄─┤          │ SO      ┌────────────┐ RBL  │                │
              │          │◄────────┤ read_sense │◄─────┤                │
              └──────────┘ PRE_N ─►└────────────┘      └────────────────┘
```

| Block | File | Contents |
|---|---|---|
| dsrl_bit | xschem/dsrl_bit.sch (with cgce.sch, read_port.sch), layout/dsrl_bit.tcl | seven clock-gated C-elements with their own clock pairs, two inverters, seven write transmission gates, two-transistor read port on N1; drawn by a Magic script |
| wl_decoder | xschem/wl_decoder.sch | two 2-to-4 predecoders (EN in one), NAND2 rows, WL and WLB drivers, for the write port |
| read_decoder | xschem/read_decoder.sch | the same decoder with no complement outputs, for the read port |
| write_driver | xschem/write_driver.sch | WBL = D and WBLB = not D, full swing |
| read_sense | xschem/read_sense.sch | RBL precharge, skewed inverter, pulse filter on SO against struck reads, keeper released only after SO has held |
| input_register | xschem/input_register.sch | static master-slave register, rising edge, no reset |
| output_latch | xschem/output_latch.sch | inverting latch, open while RCLK is high |
| rf_ctrl | xschem/rf_ctrl.sch | input registers, enables with a delayed rise, PRE_N with a delayed fall, output latches, all own transistors |
| vescar_rf16x8 | macro/vescar_rf16x8.sp, macro/vescar_array.sp | top level and the full array |
| timed model | model/vescar_rf16x8.sv | behavioural SystemVerilog model with the macro's ports, its stage times set by block runs |
| vescar_bist | rtl/vescar_bist.sv, flow/ | March C- self-test controller, synthesisable SystemVerilog, placed and routed by the kit's OpenROAD flow |

## 2. Ports and timing

The macro's ports are listed below. Every input is taken by an input
register at its clock's rising edge.

| Port | Direction | Function |
|---|---|---|
| WCLK | in | write clock; the selected word is written while WCLK is high |
| WEN | in | write enable |
| WADDR[3:0], WDATA[7:0] | in | write address and data |
| RCLK | in | read clock; a read starts at RCLK rise |
| RADDR[3:0] | in | read address |
| RDATA[7:0] | out | read data, valid 3.5 ns after RCLK rise until the next RCLK rise |
| VDD, VSS | supply | 1.08 to 1.32 V |

The clocks must keep the times below; the benches run at the minimums.

| Parameter | Minimum | Reason |
|---|---|---|
| WCLK high | 3.0 ns | enable delay plus the write |
| WCLK low | 2.0 ns | wordline off before new data reaches the bitlines |
| RCLK high | 4.0 ns | the slowest read, a struck one included, before the output latch closes |
| RCLK low | 2.0 ns | PRE_N delay and the bitline precharge |
| input hold after clock rise | 0.4 ns | flip-flop hold plus the clock buffer |

A read of the word that is being written in the same window returns an
undefined value for the bits that change. A reader that runs on its own
clock must use a value only after two consecutive equal reads of it.
Contents are undefined after power-up until written.

## 3. Results

The figures below come from `signoff run signoff/vescar.toml` as CI runs
it on a clean clone, with the bit cell extracted from its layout and the
periphery as schematics, unless the Run column names another run. Its
table lands in build/signoff/vescar/spec/table.md and values.csv beside
it. The worst corner is taken over the five corners of the
configuration: tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 125 C), ff_cold (ff,
1.32 V, -40 C), sf_cold (sf, 1.08 V, -40 C) and fs_hot (fs, 1.08 V,
125 C).

| Row | Limit | tt | Worst corner | Cell | Run |
|---|---|---|---|---|---|
| upset_recovery, strike onset to every node within 10% | at most 1.0 ns | 0.557 ns | 0.878 ns, ss_hot | extracted | signoff run, both configurations |
| upset_recovery_mismatch, 30 samples at ss_hot | at most 1.0 ns | | 0.919 ns, sample 7 | extracted | signoff run |
| race_margin, N3/N5 race (own row) | at least 40 ps | 92.9 ps | 49.8 ps, sf_cold | extracted | signoff run |
| upset_read_errors, struck reads wrong after 3.5 ns | 0 | 0 of 450 | 7 of 450, ss_hot (missed) | extracted | signoff run |
| plain_pair_flips at the strike charge | 1 | 1 | 1 | plain pair | signoff run |
| strike_charge, charge over critical charge | 2.97 to 3.03 | 3.003 (33.2 fC over 11.06 fC) | tt only | plain pair | signoff run |
| read_access, RCLK to RDATA | at most 3.5 ns | 1.714 ns | 2.966 ns, ss_hot | extracted | signoff run |
| write_settle, WWL rise to nodes in band | at most 1.5 ns | 0.696 ns | 1.130 ns, ss_hot | extracted | signoff run |
| write_hold_neighbour, inputs moved at hold time (own row) | 0 | 0 | 0 | extracted | signoff run |
| function_typical and function, bits read wrong | 0 of 46 | 0 | 0 | extracted | signoff run |
| word_energy, one write and one read | at most 2.0 pJ | 6.264 pJ (missed) | tt only | extracted | signoff run |
| hold_leakage, per bit | at most 5 nA | 2.72 nA | tt only | extracted | signoff run |
| model_access, model against macro read access | at most 10% | 1.69% | 3.95%, ss_hot | model and extracted macro | signoff run (model bench) |
| bist_failures and bist_reset, controller against the model | 0 | 0 failures, 0 unknown outputs | one run | model (Icarus) | signoff run (bist bench) |
| bist_setup_slack and bist_hold_slack, slow and fast, 5% derate | at least 0 ns | +0.292 ns setup, +0.125 ns hold | one run | routed controller | signoff run (bist_flow bench) |
| bist_route, detailed-route violations | 0 | 0 | one run | routed controller | signoff run (bist_flow bench) |
| retention_0v9 (stretch), bits wrong after 0.9 V hold | 0 | 0 | tt only | extracted | signoff run |
| upset_recovery_fast (stretch) | at most 0.5 ns | 0.557 ns | 0.878 ns, ss_hot | extracted | signoff run |

The race margin at each corner, from the same run, is 92.9 ps at tt,
117.6 ps at ss_hot, 88.5 ps at ff_cold, 49.8 ps at sf_cold and 99.2 ps
at fs_hot. Over 30 fixed-seed samples at fs_hot and at sf_cold (`make
race-mismatch`, runs/race_mismatch.txt, extracted folded cell) the
least race margin is 43.3 ps (sf_cold, stored 1) with a sigma of 4.7 ps
in that case. The energy bench splits the word energy at tt by block
supply as follows: control 0.405 pJ, write decoder 0.982 pJ,
read decoder 0.135 pJ, write drivers 3.534 pJ, read sense
1.221 pJ and array -0.013 pJ (the array returns charge that the
drivers put on its lines). The model's difference from the macro read
is 1.69% at tt, 3.95% at ss_hot, 0.22% at ff_cold, 2.37% at sf_cold and 2.42% at fs_hot.

Every lumped cell of the critical macro carries, on each line, the wire
and line-to-line coupling that the drawn cell's extraction gives it
(macro/line_loads.tcl, written from the extraction and compared with it
by tests/array.test). The struck-read bench strikes at the worst
instants of `make struck-read-sweep` (runs/struck_read_sweep.txt,
extracted folded cell), which found struck reads of N1 with N2 or N1
with N4 wrong after 3.5 ns at ss_hot (22 of 348 swept reads, all a
stored 0) and at ss, 1.08 V, -40 C (83 of 348, in both stored values);
the sign-off bench then gives 7 of 450 struck reads wrong at ss_hot and
0 at tt, ff_cold, sf_cold and fs_hot, and the row is open. N2 with N4,
which drives N1 wrong through CE1, also leaves a stored 0 read wrong at
ss_hot; the sweep does not strike that pair.

The corner crossings run by `make crossings` (runs/crossings.txt) and
the collision sweep (`make collision-sweep`, runs/collision_sweep.txt)
are records of the one-finger cell and were not run again on the folded
one. The crossings then met every row: the worst recovery was 0.932 ns
and the slowest read 2.793 ns, both at ss, 1.08 V, -40 C. On the folded
cell the strike bench alone at fs, 1.08 V, -40 C gives a race margin of
54.4 ps (doc/design_notes.rst section 3). The collision sweep found
mixed reads only in bands of 50 to 100 ps of write offset, and two
consecutive equal reads always returned a written word.

The drawn cell, with its clock devices folded, is 28.50 um wide and
5.65 um tall (161.0 um2 of pitch, against 310.8 um2 with one finger a
device). Its nine nodes carry 1.5 to 5.8 fF of extracted wire and its
wordlines 15.2 and 16.6 fF, so the drawing misses the plan's wire
targets (1.5 to 2.0 fF a node, 7 fF a wordline) and its area target of
130 um2; the reasons are in doc/design_notes.rst section 3. Its sizes
were set on that wire: CE1's NMOS, CE2's and CE4's PMOS and CE7's PMOS
are wider than in the one-finger cell, and the write drivers are twice
as wide for the heavier write bitlines. The recorded attempts at the
cell's recovery, its struck reads and the word energy, the per-node
capacitance and the sizing sweep are in doc/design_notes.rst, and the
datasheet, with the plots, is doc/datasheet.rst. The rows still open,
word_energy and upset_read_errors, are in signoff/pending with their
reasons.

![Bit cell layout](doc/dsrl_bit_layout.png)

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the
machine. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every miss is on the list of open items, signoff/pending, which CI
prints. Two configurations are signed off. signoff/vescar.toml holds every
row of the specification on the macro, with the bit cell simulated as
extracted from its layout, and includes signoff/vescar.limits.toml.
signoff/dsrl_bit.toml holds the drawn cell and its 2 by 2 tile (DRC, LVS,
extraction and upset_recovery) and includes signoff/dsrl_bit.limits.toml.
Both limits files are exact copies of the locked specification tables.

## 5. Building and testing

`make netlists` writes the leaf netlists from the xschem sheets into
build/netlist. `make layout` draws the bit cell and its 2 by 2 tile into
build/layout with Magic, and `make picture` renders
doc/dsrl_bit_layout.png from it with KLayout. `make extract` writes the
cell's flat C extraction (`signoff extract`) into build/extracted, from
which macro/line_loads_gen.tcl writes the line capacitance that every
lumped cell of the critical macro carries. `make sim` runs the
checkerboard bench at typical and prints its bit errors. `make
check-generated` confirms that the generated benches, arrays, line
loads and the model's default stage times equal what their generators
write now.

The test command is `make test`: it runs the unit tests of the
measurement package, of the array loads against the extraction, and of
the timed model (its functional, timing-check and collision benches in
Icarus), and closes with a line `N passed, N failed`. `.ci/run` installs
what is missing, builds the netlists, the layout and the extraction
from source, runs `make test`, prints signoff/pending and runs `signoff
run` on every configuration in signoff/, side by side.

The recorded sweeps below are too long for CI. Their records are
committed in runs/, failures too.

| Target | Record | Contents |
|---|---|---|
| make sizing-sweep | runs/sizing_sweep.txt | cell sizing candidates on the schematic, with 1 or 3 fF a node, the wire targets or the folded cell's extracted wire, as each block of the record states |
| make stack-strikes | runs/stack_strikes.txt | strikes on the inner stack nodes of CE2, CE3, CE5 and CE7 paired with N7 or N2, on the extracted folded cell |
| make race-mismatch | runs/race_mismatch.txt | 30 samples of the race at fs_hot and sf_cold, extracted folded cell |
| make crossings | runs/crossings.txt | strike, write and read at the corner crossings (benches/crossings.toml); a record of the one-finger cell, run before the lumped lines carried their extracted wire |
| make collision-sweep | runs/collision_sweep.txt | a write of word 15 swept across its read at tt and ss_hot; a record of the one-finger cell before its last resizing |
| make struck-read-sweep | runs/struck_read_sweep.txt | the strike instant of N1, N1 with N2 and N1 with N4 swept every 50 ps through the read at ss_hot and ss, 1.08 V, -40 C, extracted folded cell |
| make plots | runs/plots.txt, doc/*.png | strike at the five corners and read at ss_hot, with the datasheet plots, extracted folded cell and its line wire |

`make bist` runs the controller's self-checking bench and reset test in
Icarus, and `make bist-flow` runs flow/bist_flow.tcl, which takes the
controller through the kit's stock OpenROAD flow under FLOW_HOME and
prints its slack at the slow and fast corners and its route violations.

The tools used are xschem, ngspice, Magic, KLayout, Icarus Verilog,
OpenROAD with its stock flow for the ihp-sg13g2 platform, Tcl 8.6 with
tcltest, GNU make, gnuplot (Debian's gnuplot-nox, installed by `make
plots` when missing) and the IHP SG13G2 kit under PDK_ROOT.
