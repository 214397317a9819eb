# Seltide build and run

CONFIGURATION := signoff/seltide.toml
MASTERS := build/benches/master.vvp build/benches/master_checkerboard.vvp \
           build/benches/master_inverse.vvp build/benches/startup_master.vvp
IVERILOG := iverilog -g2012 -Wall

.PHONY: all build test pattern corners clean

all: build pattern

# BUILD
build: $(MASTERS) build/array-current

# The pattern bench plays its two passes as separate runs, each with its own master.
build/benches/master.vvp: benches/master.sv
	mkdir -p build/benches
	$(IVERILOG) -o $@ $<

build/benches/master_checkerboard.vvp: benches/master.sv
	mkdir -p build/benches
	$(IVERILOG) -Pmaster.LAST=31 -o $@ $<

build/benches/master_inverse.vvp: benches/master.sv
	mkdir -p build/benches
	$(IVERILOG) -Pmaster.FIRST=32 -o $@ $<

build/benches/startup_master.vvp: benches/startup_master.sv
	mkdir -p build/benches
	$(IVERILOG) -o $@ $<

# The committed array netlist must be the one its generator writes.
build/array-current: scripts/make_array.py cells/array.spice
	mkdir -p build
	python3 scripts/make_array.py build/array.spice
	cmp build/array.spice cells/array.spice
	touch $@

# RUNS
pattern: build
	signoff sim $(CONFIGURATION) pattern --corner tt
	cat build/signoff/seltide.sim.pattern/spec/table.md

test: build
	python3 -m pytest -q tests
	signoff run -j 3 $(CONFIGURATION)

# Shortest benches at the crossings outside the locked corners, recorded in doc/corners.md.
corners: build
	python3 scripts/crossings.py

clean:
	rm -rf build
