# Fusra build and test

CONFIG := signoff/fusra.toml
CONFIGS := signoff/fusra.toml signoff/fusra_core.toml
CASES := build/cases/main_train.spice build/cases/inl_train.spice build/cases/rearm_train.spice

.PHONY: all main cases logic cosim netlist flow layout pictures plots datasheet crossings check-measure check-logic test clean

# Run the main bench at tt
# Every target that simulates draws the layout that its configuration names.
all: main

main: cases cosim layout
	signoff sim $(CONFIG) main --corner tt

# Write the pulse trains
cases: $(CASES)

build/cases/%_train.spice: tests/cases/%_pulses.txt scripts/train.tcl scripts/pulse.tcl
	tclsh scripts/train.tcl $< $@

# Build the logic for ngspice and for the supply bench
logic: cosim netlist

cosim:
	tclsh scripts/build_cosim.tcl

netlist:
	yosys -q -c scripts/synth.tcl

# Place and route the logic with the stock OpenROAD flow
flow:
	tclsh scripts/flow.tcl

# Draw the core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/gds/fusra_cgbuf.gds build/gds/fusra_disc.gds

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $<

# Draw the layout pictures for the documents
PICTURES := doc/fusra_cgbuf_layout.png doc/fusra_disc_layout.png

pictures: $(PICTURES)

doc/fusra_cgbuf_layout.png: build/gds/fusra_cgbuf.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py fusra_cgbuf

doc/fusra_disc_layout.png: build/gds/fusra_disc.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py fusra_disc 1600 420

# Draw the datasheet plots from the last sign-off run, or from SPEC_DIR
# It needs gnuplot and a whole run of signoff/fusra.toml; it runs no simulation.
SPEC_DIR :=

plots:
	tclsh scripts/plots.tcl $(SPEC_DIR)

# Write the datasheet's figure table from the same run
datasheet:
	tclsh scripts/datasheet.tcl $(SPEC_DIR)

# Run the block benches at the crossing corners, outside CI
# BENCHES names a few of them to run again; the report takes the others from their last run.
BENCHES :=

crossings: cases logic layout
	tclsh scripts/crossings.tcl $(BENCHES)

# Run the project's own tests
check-measure:
	tclsh tests/pulse_test.tcl
	tclsh tests/plots_test.tcl
	tclsh tests/agreement_test.tcl
	tclsh tests/rating_test.tcl
	tclsh tests/loop_gain_test.tcl

# Run the logic bench outside signoff
check-logic: netlist
	tclsh benches/logic.tcl

# Build everything, sign off the configurations side by side and print the open items
# Each run writes its own log, and each log is printed whole once both runs have ended. A run
# that leaves no status counts as failed. The logic bench runs inside signoff, so check-logic
# is left out here.
test: cases logic layout check-measure
	@mkdir -p build/test; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    rm -f build/test/$$name.status; \
	    echo "test: signoff run $$config started, output into build/test/$$name.log"; \
	    { signoff run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status; } & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    code=$$(cat build/test/$$name.status 2>/dev/null || echo missing); \
	    echo "test: signoff run $$config ended with status $$code, its log follows"; \
	    cat build/test/$$name.log; \
	    [ "$$code" = 0 ] || status=1; \
	done; \
	echo "Open items in signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
