#-----------------------------------------------------------------------
# Makefile : VESCAR netlists, simulations and checks
#-----------------------------------------------------------------------

SHELL    := /bin/bash
CONFIG   := signoff/vescar.toml
BUILD    := build
NETLISTS := $(BUILD)/netlist
SHEETS   := cgce read_port dsrl_bit dsrl_bit_2x2 wl_decoder read_decoder write_driver read_sense \
            input_register output_latch rf_ctrl
CELLS    := dsrl_bit dsrl_bit_2x2 wl_decoder read_decoder write_driver read_sense \
            input_register output_latch rf_ctrl

# xschem reads the kit name from PDK, which the machine may set to another kit
export PDK := ihp-sg13g2

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists layout extract picture plots generate check-generated sim test signoff race-mismatch \
        crossings sizing-sweep stack-strikes collision-sweep struck-read-sweep bist bist-flow clean

all: netlists

#-----------------------------------------------------------------------
# Netlists
#-----------------------------------------------------------------------

netlists: $(CELLS:%=$(NETLISTS)/%.spice)

$(NETLISTS)/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch) xschem/xschemrc
	@mkdir -p $(NETLISTS) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(NETLISTS)) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

#-----------------------------------------------------------------------
# Layout
#-----------------------------------------------------------------------

LAYOUT  := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT)/dsrl_bit.gds

# Magic ends with status 0 after a script error, so the outputs are the test
$(LAYOUT)/dsrl_bit.gds: layout/dsrl_bit.tcl $(NETLISTS)/dsrl_bit.spice
	@mkdir -p $(LAYOUT)
	@rm -f $(LAYOUT)/dsrl_bit.gds $(LAYOUT)/dsrl_bit_2x2.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dsrl_bit.tcl < /dev/null > $(LAYOUT)/dsrl_bit.log 2>&1 \
	    || { tail -20 $(LAYOUT)/dsrl_bit.log; exit 1; }
	@test -s $(LAYOUT)/dsrl_bit.gds && test -s $(LAYOUT)/dsrl_bit_2x2.gds \
	    || { tail -20 $(LAYOUT)/dsrl_bit.log; rm -f $(LAYOUT)/dsrl_bit.gds; exit 1; }
	@grep '^dsrl_bit:' $(LAYOUT)/dsrl_bit.log

# Flat C extraction of the cell, the source of the lumped cells' line wire
extract: $(BUILD)/extracted/dsrl_bit.spice

$(BUILD)/extracted/dsrl_bit.spice: $(LAYOUT)/dsrl_bit.gds $(NETLISTS)/dsrl_bit.spice
	signoff extract signoff/dsrl_bit.toml dsrl_bit
	@grep -q '^\.subckt dsrl_bit ' $@

# Picture of the cell for the documents (committed, made on request)
picture: doc/dsrl_bit_layout.png

doc/dsrl_bit_layout.png: layout/dsrl_bit_png.py $(LAYOUT)/dsrl_bit.gds
	klayout -zz -r layout/dsrl_bit_png.py -rd gds=$(LAYOUT)/dsrl_bit.gds -rd png=$@
	@test -s $@

# Datasheet plots: strike at five corners and read at ss_hot, then gnuplot
plots: netlists layout picture
	tclsh doc/plots.tcl

#-----------------------------------------------------------------------
# Generated files
#-----------------------------------------------------------------------

GENERATED := macro/line_loads.tcl macro/vescar_array.sp benches/array_critical.sp \
             benches/function.sp benches/function_reads.txt benches/read.sp benches/read_reads.txt \
             benches/write.sp benches/write_cases.txt benches/energy.sp benches/energy_macro.sp benches/leakage.sp \
             benches/retention.sp benches/retention_reads.txt \
             benches/strike_read.sp benches/strike_read_reads.txt \
             benches/strike_read_sweep.sp benches/strike_read_sweep_reads.txt \
             benches/strike.sp benches/strike_cases.txt \
             benches/stack_strike.sp benches/stack_strike_cases.txt \
             benches/collision.sp benches/collision_reads.txt \
             model/vescar_rf16x8.sv

generate: extract
	tclsh macro/line_loads_gen.tcl
	tclsh macro/array_gen.tcl
	tclsh benches/macro_gen.tcl
	tclsh benches/strike_read_gen.tcl
	tclsh benches/strike_gen.tcl
	tclsh benches/model_times_gen.tcl

# The committed files must equal what their generators write now
check-generated: extract
	@rm -rf $(BUILD)/generated
	@tclsh macro/line_loads_gen.tcl $(BUILD)/generated
	@tclsh macro/array_gen.tcl $(BUILD)/generated
	@tclsh benches/macro_gen.tcl $(BUILD)/generated
	@tclsh benches/strike_read_gen.tcl $(BUILD)/generated
	@tclsh benches/strike_gen.tcl $(BUILD)/generated
	@tclsh benches/model_times_gen.tcl $(BUILD)/generated
	@for file in $(GENERATED); do \
	    cmp -s $$file $(BUILD)/generated/$$file || { echo "$$file differs from its generator's output"; exit 1; }; \
	done
	@echo "generated files are current"

#-----------------------------------------------------------------------
# Tests and simulations
#-----------------------------------------------------------------------

test:
	tclsh tests/all.tcl

sim: netlists
	signoff sim $(CONFIG) function --corner tt

# March C- controller against the model in Icarus
bist:
	tclsh tests/bist/bist_run.tcl

# Controller through the stock OpenROAD flow into build/bist_flow, two cores
bist-flow:
	tclsh flow/bist_flow.tcl

#-----------------------------------------------------------------------
# Recorded sweeps (too long for CI)
#-----------------------------------------------------------------------

# 30 fixed-seed mismatch samples of the strike bench where the N3/N5 race
# is tightest; the record is committed, failures too.
race-mismatch: netlists layout
	@mkdir -p runs
	echo "# Record of make race-mismatch (extracted cell, 30 fixed-seed samples a corner)" > runs/race_mismatch.txt
	signoff sim $(CONFIG) strike --corner fs_hot,sf_cold --samples 30 -j 7 2>&1 | tee -a runs/race_mismatch.txt
	@for corner in fs_hot sf_cold; do for figure in race_margin_a0_ps race_margin_a1_ps recovery_ns; do \
	    tclsh meas/spread.tcl $$figure $$corner build/signoff/vescar.sim.strike/spec/strike/$${corner}_sample_*/post.log \
	        | tee -a runs/race_mismatch.txt || exit 1; \
	done; done

# Sizing candidates of the bit (benches/sizing_candidates.tcl), all or
# those named in CANDIDATES, with WIRE on each logic node (a capacitance,
# targets or extracted); each run appends its section to the record.
CANDIDATES :=
WIRE       := extracted
sizing-sweep: netlists extract
	@mkdir -p runs
	@test -f runs/sizing_sweep.txt || echo "# Record of make sizing-sweep (schematic variants with node wire, nominal corners)" > runs/sizing_sweep.txt
	@set -o pipefail; { echo; echo "# make sizing-sweep WIRE=$(WIRE)$(if $(CANDIDATES), CANDIDATES=\"$(CANDIDATES)\")"; \
	    tclsh benches/sizing_sweep.tcl -wire $(WIRE) -j 4 $(CANDIDATES); } 2>&1 | tee -a runs/sizing_sweep.txt

# Strikes on the inner stack nodes of CE2, CE3, CE5 and CE7 with n7 and
# with n2, on the extracted cell; the record is committed, failures too.
stack-strikes: netlists layout
	@mkdir -p runs
	echo "# Record of make stack-strikes (extracted cell, nominal)" > runs/stack_strikes.txt
	set -o pipefail; signoff sim $(CONFIG) stack_strike --corner ss_hot,sf_cold --samples 0 -j 2 2>&1 | tee -a runs/stack_strikes.txt
	@for corner in ss_hot sf_cold; do \
	    echo "# $$corner" | tee -a runs/stack_strikes.txt; \
	    cat build/signoff/vescar.sim.stack_strike/spec/stack_strike/$$corner/post.log | tee -a runs/stack_strikes.txt || exit 1; \
	done

# A write of the word being read, WCLK rise at each offset (ns) from the
# RCLK rise of the colliding read, at tt and ss_hot; the record is
# committed, failures too. The steps are finer where the read changes.
COLLISION_TT     := -4 -3 -2 -1 0 0.25 0.3 0.35 0.4 0.45 0.5 0.75 1 1.25 1.5 1.75 1.8 1.85 1.9 1.95 2 3 4 5
COLLISION_SS_HOT := -4 -3 -2 -1 0 0.25 0.3 0.4 0.5 0.6 0.7 0.75 0.8 0.9 1 2 3 4 5

collision-sweep: netlists layout
	@mkdir -p runs
	set -o pipefail; tclsh benches/collision_sweep.tcl tt "$(COLLISION_TT)" ss_hot "$(COLLISION_SS_HOT)" \
	    | tee runs/collision_sweep.txt

# Strike instant of N1, N1 with N2 and N1 with N4 swept every 50 ps
# through the evaluation, both stored values, at ss_hot and at ss,
# 1.08 V, -40 C (ss_cold of benches/crossings.toml); the record is
# committed, wrong reads too.
SWEEP := $(BUILD)/struck_read_sweep

struck-read-sweep: netlists layout
	@mkdir -p runs
	echo "# Record of make struck-read-sweep (extracted cell, no mismatch samples)" > runs/struck_read_sweep.txt
	set -o pipefail; signoff sim benches/crossings.toml strike_read_sweep --corner ss_hot,ss_cold --samples 0 -j 2 \
	    --out $(SWEEP) 2>&1 | tee -a runs/struck_read_sweep.txt
	@for corner in ss_hot ss_cold; do \
	    { echo; echo "# $$corner"; } | tee -a runs/struck_read_sweep.txt; \
	    cat $(SWEEP)/spec/strike_read_sweep/$$corner/post.log | tee -a runs/struck_read_sweep.txt || exit 1; \
	done

signoff: netlists
	signoff run $(CONFIG)

# The shortest bench of each block (strike for the cell; write for the
# write path; read for the read path and control) at the crossings that
# the ranges allow, once before the corners close.
CROSSINGS := ss_cold,ff_hot_low,fs_cold,sf_hot,fs_hot_high,tt_wire_high,tt_wire_low

crossings: netlists
	@mkdir -p runs
	echo "# Record of make crossings (benches/crossings.toml, no mismatch samples)" > runs/crossings.txt
	set -o pipefail; status=0; \
	signoff sim benches/crossings.toml strike write read --corner $(CROSSINGS) --samples 0 -j 3 \
	    --out $(BUILD)/crossings 2>&1 | tee -a runs/crossings.txt || status=$$?; \
	cat $(BUILD)/crossings/spec/table.md >> runs/crossings.txt && exit $$status
