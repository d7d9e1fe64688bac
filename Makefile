# ------------------------------------------------------------------------------
# Makefile    netlists, co-simulation library, checks and sign-off
# ------------------------------------------------------------------------------

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ldo_bias ldo_stage1 ldo_stage2 ldo_pass ldo_divider
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

export PDK := ihp-sg13g2

.PHONY: all netlists cosim bitwalk divider-check test signoff check typical clean

all: netlists cosim layout

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

build/%.spice: design/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@grep -qi '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

divider-check:
	python3 design/gen_ldo_divider.py --check

# ---------------------------------------------------------------- trim logic
cosim: build/trim_cosim.so

# vlnggen exits 0 even when Verilator fails, so the library itself is checked.
build/trim_cosim.so: rtl/trim_cosim.v rtl/trim_search.sv
	@mkdir -p build
	rm -rf build/trim_cosim.so build/trim_cosim_obj_dir
	cd build && ngspice vlnggen -- --top-module trim_cosim --build-jobs 2 ../rtl/trim_cosim.v ../rtl/trim_search.sv
	test -f $@

bitwalk: build/trim_cosim.so
	ngspice -b benches/bitwalk.sp > build/bitwalk.log 2>&1 || { cat build/bitwalk.log; exit 1; }
	@grep -q '^bitwalk_failures = 0$$' build/bitwalk.log || { grep -i 'bitwalk\|error' build/bitwalk.log; exit 1; }
	@echo "bitwalk: vector order checked"

# Icarus bench and reset test of the trim search; both figures must be 0
.PHONY: logic flow flow-picture

logic:
	@mkdir -p build
	@bash tb/run_logic.sh | tee build/logic.log
	@grep -q '^failures = 0$$' build/logic.log && grep -q '^reset_unknown_bits = 0$$' build/logic.log

# the trim search through the stock ORFS flow, in build/flow
flow:
	bash flow/run_flow.sh

flow-picture:
	bash flow/run_flow.sh --picture

# ---------------------------------------------------------------- checks
test: all bitwalk divider-check layout-rules
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff
	signoff sim signoff/mystic_rail.toml divider --corner tt
	@echo "pending items:"; cat signoff/pending

# ---------------------------------------------------------------- typical run
# Longest benches first. slow_ramp takes two minutes alone, so it stays out.
TYPICAL_BENCHES := startup_sequence stability trim startup load_step noise psrr \
                   gate_recovery divider quiescent
TYPICAL_JOBS    ?= 4

typical: all
	rm -rf build/typical && mkdir -p build/typical
	@printf '%s\n' $(TYPICAL_BENCHES) | xargs -P $(TYPICAL_JOBS) -I BENCH sh -c \
	    'signoff sim -j 1 --out build/typical/BENCH signoff/mystic_rail.toml BENCH --corner tt --samples 0 \
	    > build/typical/BENCH.log 2>&1; echo $$? > build/typical/BENCH.status'
	python3 benches/typical.py build/typical $(TYPICAL_BENCHES)

# ---------------------------------------------------------------- datasheet plots
# Typical runs on the extracted ldo_ea, then the plots; matplotlib is needed
# here only, so it is not part of the CI setup. signoff sim exits 1 on a
# missed row (psrr_hf), so a run is judged by the files that the plots read.
DATASHEET_BENCHES := stability psrr load_step startup dropout model

.PHONY: datasheet

datasheet: all
	rm -rf build/datasheet && mkdir -p build/datasheet
	@for bench in $(DATASHEET_BENCHES); do \
	    signoff sim -j 2 --out build/datasheet/$$bench signoff/mystic_rail.toml $$bench --corner tt \
	    > build/datasheet/$$bench.log 2>&1; done
	python3 -m mystic_rail.plots build/datasheet doc/plots

clean:
	rm -rf build spec

# ---------------------------------------------------------------- layout of ldo_ea
KLAYOUT_TECH  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
EA_SOURCES    := build/ldo_stage1.spice build/ldo_stage2.spice netlist/ldo_ea.spice

.PHONY: layout layout-rules layout-picture

layout: build/layout/ldo_ea.gds build/ldo_ea.spice

# The kit's PCell library writes its preprocessed modules under TMPDIR by
# fixed names, so two builds at once (planted faults) remove each other's;
# each build gets a folder of its own.
build/layout/ldo_ea.gds: layout/ldo_ea.py $(EA_SOURCES)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/ldo_ea.py; \
	    status=$$?; rm -rf $$scratch; exit $$status

build/ldo_ea.spice: layout/lvs_netlist.py $(EA_SOURCES)
	python3 layout/lvs_netlist.py $@

layout-rules: build/layout/ldo_ea.gds
	$(LAYOUT_PYTHON) layout/rules.py build/layout/ldo_ea.gds --not-drawn TopMetal2

layout-picture: build/layout/ldo_ea.gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd gds=build/layout/ldo_ea.gds \
	    -rd png=doc/ldo_ea_layout.png -r layout/picture.py

# ---------------------------------------------------------------- second mismatch set
# Another fixed set of 16 draws of the trim bench on the extracted core, run by
# hand, never by CI; its count and worst figure are recorded in doc/trim_budget.rst.
MISMATCH_SEED ?= 7

.PHONY: mismatch-second

mismatch-second: all
	signoff sim -j 8 --out build/mismatch_seed$(MISMATCH_SEED) --seed $(MISMATCH_SEED) \
	    signoff/mystic_rail.toml trim --corner tt --samples 16

# ---------------------------------------------------------------- 200 dies at the operating point
# The kit's mismatch at the tester's condition, one operating point a die and
# load, run by hand, never by CI; its figures are recorded in doc/trim_budget.rst
# beside the model's 500 dies.
DIES_JOBS ?= 8

.PHONY: mismatch-dies

mismatch-dies: all
	signoff run -j $(DIES_JOBS) -v signoff/mismatch/mystic_rail.toml

# ---------------------------------------------------------------- corner crossings
# Run by hand, never by CI, which takes only signoff/*.toml.
CROSSINGS_JOBS ?= 4

.PHONY: crossings

crossings: all
	signoff run -j $(CROSSINGS_JOBS) -v signoff/crossings/mystic_rail.toml
