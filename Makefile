# bagdec: build, simulate and test
SHELL := bash
PY    ?= python3
CELLS := ota bias tg phdrv cap_array
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists phases cosim layout array-parasitics sim test pytest signoff notch-mc64 crossings logic logic-reset flow clean
all: netlists phases cosim layout

# ---- generated sources (committed, each with its generator) ----
model/counts.json: model/design.py model/hz.py model/mim.py netlist/bagdec.spice netlist/branches.spice scripts/gen_cap_array.py $(wildcard model/array_extracted.json)
	$(PY) -m model.design --write $@ >/dev/null
xschem/cap_array.sch xschem/cap_array.sym benches/cap_array_trims.spice &: model/counts.json scripts/gen_cap_array.py
	$(PY) scripts/gen_cap_array.py
netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $*
netlist/phasegen.spice: rtl/phasegen_pkg.sv scripts/gen_phasegen_spice.py
	$(PY) scripts/gen_phasegen_spice.py
benches/params.spice: model/counts.json netlist/bagdec.spice scripts/gen_bench_params.py
	$(PY) scripts/gen_bench_params.py
netlists: $(CELLS:%=netlist/%.spice) netlist/phasegen.spice benches/params.spice

# ---- build products (never committed) ----
phases: build/phases/table.txt
build/phases/table.txt: rtl/phasegen_pkg.sv rtl/phasegen.sv tb/phase_dump.sv
	mkdir -p build/phases
	cd build/phases && iverilog -g2012 -o dump.vvp ../../rtl/phasegen_pkg.sv ../../rtl/phasegen.sv ../../tb/phase_dump.sv && vvp -n dump.vvp >/dev/null
	test -s $@

cosim: build/cosim/phasegen_cosim.so
build/cosim/phasegen_cosim.so: rtl/phasegen_pkg.sv rtl/phasegen.sv rtl/phasegen_cosim.sv scripts/build_cosim.sh
	scripts/build_cosim.sh

layout: build/layout/cap_array.gds
build/layout/cap_array.gds: layout/cap_array.tcl scripts/gen_cap_array.py model/counts.json xschem/cap_array.sch
	mkdir -p build/layout
	rm -f build/layout/cap_array.gds build/layout/cap_array.mag build/layout/ports.txt build/layout/unit_centres.txt
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cap_array.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s $@ && test -s build/layout/cap_array.mag && test -s build/layout/unit_centres.txt

# the array's extracted capacitances for the count search (committed; needs signoff)
array-parasitics: layout
	signoff extract signoff/cap_array.toml
	$(PY) scripts/array_parasitics.py --write model/array_extracted.json

# ---- simulation and tests ----
sim: all
	scripts/sim_tt.sh

pytest: all
	$(PY) -m pytest -q tests

signoff: all
	scripts/signoff_all.sh $(CONFIGS)

# pytest takes one core for over a minute, so it runs beside the sign-off
test: all
	$(MAKE) --no-print-directory -j2 pytest signoff

# ---- the phase generator's logic, each in its own folder under build/ ----
logic:
	SIGNOFF_DIR=$(CURDIR)/build benches/logic.sh bench

logic-reset:
	SIGNOFF_DIR=$(CURDIR)/build benches/logic.sh reset

flow:
	SIGNOFF_DIR=$(CURDIR)/build benches/flow.sh

# ---- longer runs outside CI, recorded in the design notes ----
JOBS ?= $(shell nproc)
notch-mc64: all
	signoff sim signoff/bagdec.toml notch --corner ss_cold --samples 64 -j $(JOBS) --out build/notch_mc64
	cat build/notch_mc64/spec/table.md

crossings: all
	scripts/crossings.sh

clean:
	rm -rf build
