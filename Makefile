# bagdec: build, simulate and test.
#   make          netlists, phase table, d_cosim library (everything from source)
#   make sim      the decimator at typical: response, notch, offset; prints its table
#   make test     every test: pytest, then signoff run on each configuration in signoff/
SHELL := bash
PY    ?= python3
CELLS := ota bias tg phdrv cap_array
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists phases cosim sim test pytest signoff clean
all: netlists phases cosim

# ---- generated sources (committed, each with its generator) ----
model/counts.json: model/design.py model/hz.py netlist/bagdec.spice netlist/branches.spice scripts/gen_cap_array.py $(wildcard model/array_extracted.json)
	$(PY) -m model.design --write $@ >/dev/null
xschem/cap_array.sch xschem/cap_array.sym &: model/counts.json scripts/gen_cap_array.py
	$(PY) scripts/gen_cap_array.py
netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $*
netlist/phasegen.spice: rtl/phasegen_pkg.sv scripts/gen_phasegen_spice.py
	$(PY) scripts/gen_phasegen_spice.py
netlists: $(CELLS:%=netlist/%.spice) netlist/phasegen.spice

# ---- build products (never committed) ----
phases: build/phases/table.txt
build/phases/table.txt: rtl/phasegen_pkg.sv rtl/phasegen.sv tb/phase_dump.sv
	mkdir -p build/phases
	cd build/phases && iverilog -g2012 -o dump.vvp ../../rtl/phasegen_pkg.sv ../../rtl/phasegen.sv ../../tb/phase_dump.sv && vvp -n dump.vvp >/dev/null
	test -s $@

cosim: build/cosim/phasegen_cosim.so
build/cosim/phasegen_cosim.so: rtl/phasegen_pkg.sv rtl/phasegen.sv rtl/phasegen_cosim.sv scripts/build_cosim.sh
	scripts/build_cosim.sh

# ---- simulation and tests ----
sim: all
	scripts/sim_tt.sh

pytest: all
	$(PY) -m pytest -q tests

signoff: all
	scripts/signoff_all.sh $(CONFIGS)

test: pytest signoff

clean:
	rm -rf build
