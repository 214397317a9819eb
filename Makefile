# Seltide build and run

CONFIGURATION := signoff/seltide.toml
PROCESSES := checkerboard_low checkerboard_high inverse_low inverse_high
MASTERS := build/benches/master.vvp $(PROCESSES:%=build/benches/master_%.vvp) \
           build/benches/master_model.vvp build/benches/startup_master.vvp
IVERILOG := iverilog -g2012 -Wall

.PHONY: all build test pattern corners clean
.PHONY: layout layout-png plots

all: build pattern

# BUILD
build: layout $(MASTERS) build/array-current

# The pattern bench plays each pass as two runs, rows 0 to 7 and rows 8 to 15, each with its own master.
# A pass is 34 steps, the two at row 0 and then 16 for each half.
build/benches/master.vvp: benches/master.sv
	mkdir -p build/benches
	$(IVERILOG) -o $@ $<

build/benches/master_checkerboard_low.vvp: benches/master.sv
	mkdir -p build/benches
	$(IVERILOG) -Pmaster.FIRST=0 -Pmaster.LAST=17 -o $@ $<

build/benches/master_checkerboard_high.vvp: benches/master.sv
	mkdir -p build/benches
	$(IVERILOG) -Pmaster.FIRST=18 -Pmaster.LAST=33 -o $@ $<

build/benches/master_inverse_low.vvp: benches/master.sv
	mkdir -p build/benches
	$(IVERILOG) -Pmaster.FIRST=34 -Pmaster.LAST=51 -o $@ $<

build/benches/master_inverse_high.vvp: benches/master.sv
	mkdir -p build/benches
	$(IVERILOG) -Pmaster.FIRST=52 -Pmaster.LAST=67 -o $@ $<

# The model bench writes 0x0000 to row 0 and reads it back, the first two steps.
build/benches/master_model.vvp: benches/master.sv
	mkdir -p build/benches
	$(IVERILOG) -Pmaster.FIRST=0 -Pmaster.LAST=1 -o $@ $<

build/benches/startup_master.vvp: benches/startup_master.sv
	mkdir -p build/benches
	$(IVERILOG) -o $@ $<

# The committed array netlist must be the one its generator writes.
build/array-current: scripts/make_array.py cells/array.spice
	mkdir -p build
	python3 scripts/make_array.py build/array.spice
	cmp build/array.spice cells/array.spice
	touch $@

# LAYOUT
# The drawn core, written by its gdstk script.
layout:
	python3 layout/core.py build/gds

# Pictures of the drawn core for doc/, in the kit's layer colours.
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds doc

# PLOTS
# The datasheet's plots, drawn from the figures of the last sign-off run of signoff/seltide.toml.
plots:
	python3 scripts/plots.py build/signoff/seltide doc

# RUNS
pattern: build
	signoff sim $(CONFIGURATION) pattern --corner tt
	cat build/signoff/seltide.sim.pattern/spec/table.md

test: build
	python3 -m pytest -q tests
	signoff run -j 2 $(CONFIGURATION)
	signoff run signoff/dummy_column.toml
	signoff run signoff/sense_amp.toml

# Shortest block benches and the whole-macro pattern bench at the crossings outside the locked corners,
# recorded in doc/corners.md.
corners: build
	python3 scripts/crossings.py

clean:
	rm -rf build
