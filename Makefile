CELLS    := orgel_bias orgel_stage1 orgel_stage2 orgel_comp orgel_trimdac orgel_feedback
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/orgel_trim.toml
CONFIGS  := signoff/orgel_trim.toml signoff/orgel_core.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
TYPICAL  := tone ac loop step noise supply psrr trimdac feedback powerup overload loop_blank wake

.PHONY: all netlists typical check test clean crossings

all: netlists typical

netlists: $(NETLISTS)

# xschem needs its user folder, and several at once need undo in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/$(@D) -N $(@F) --tcl 'set undo_type memory' $<
	@test -s $@ && grep -q '^\*\*\.subckt $*' $@

# every bench runs even after a miss, and the make fails at the end if any missed or broke
typical: netlists layout
	@missed=""; \
	for bench in $(TYPICAL); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || missed="$$missed $$bench"; done; \
	if [ -n "$$missed" ]; then echo "missed or failed at tt:$$missed"; exit 1; fi

# the DAC schematic is typed out by its script and must equal a fresh copy
test:
	@mkdir -p build
	tclsh xschem/orgel_trimdac.tcl build/orgel_trimdac.sch
	cmp build/orgel_trimdac.sch xschem/orgel_trimdac.sch
	tclsh tests/all.tcl

JOBS     ?= 8

# once, outside CI: each block's short benches at the crossings of the ranges
crossings: netlists
	tclsh benches/crossings.tcl $(JOBS)

# Every configuration runs, each into its own log, whose last line is its verdict, and
# its wall, user and system time go into a file beside the log.
check: netlists layout test
	@mkdir -p build/check
	@status=0; \
	for config in $(CONFIGS); do \
	    name=build/check/$$(basename $$config .toml); \
	    /usr/bin/time -f "$$config: %e s wall, %U s user, %S s system" -o $$name.time \
	        signoff run -j $(JOBS) $$config > $$name.log 2>&1 || status=1; \
	    cat $$name.log; \
	done; \
	exit $$status

# LAYOUT
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN    := orgel_bias orgel_stage1 orgel_stage2 orgel_comp orgel_trimdac

.PHONY: layout layout-png

# The schematic of the drawn core for LVS: the leaves, then the core.
# xschem comments out each leaf's .subckt and .ends and closes it with .end,
# so those lines are restored and dropped to give a plain SPICE file.
build/netlist/orgel_core.spice: $(DRAWN:%=build/netlist/%.spice) spice/orgel_core.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@
	@test $$(grep -c '^\.subckt ' $@) -eq 6

# the committed picture of the layout, drawn again from a fresh GDS
layout-png: layout
	klayout -zz -r layout/render.py -rd gds=build/gds/orgel_core.gds -rd png=doc/orgel_core_layout.png \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
	test -s doc/orgel_core_layout.png

# magic can end with 0 when the script never ran, so the GDS must be a new one
layout: netlists build/netlist/orgel_core.spice
	@mkdir -p build/gds
	rm -f build/gds/orgel_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/orgel_core.tcl < /dev/null
	test -s build/gds/orgel_core.gds

clean:
	rm -rf build spec

# KIT RULES
# The tests of the rule script draw their layouts under build at test time.
RULES_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: test-rules

test: test-rules

test-rules:
	$(RULES_PYTHON) tests/test_rules.py

# LOGIC AND MODEL
.PHONY: lint

test: lint

# The model's step is a variable delay that Verilator can't prove non-zero. The model
# refuses a step under 1 ps, so its lines take --no-sched-zero-delay.
lint:
	verilator --lint-only -Wall rtl/orgel_trim_ctrl.sv
	verilator --lint-only -Wall --no-sched-zero-delay model/orgel_trim_model.sv
	verilator --lint-only -Wall --no-sched-zero-delay --top-module orgel_trim_model_tb \
	    model/orgel_trim_model_tb.sv model/orgel_trim_model.sv

# SNDR against output amplitude on the model at 1 and 3 MHz, with parameters from a fresh model bench at tt
.PHONY: sndr

sndr: netlists layout
	@mkdir -p build/sndr
	rm -rf build/sndr/model.tt
	signoff sim $(CONFIG) model --corner tt --out build/sndr/model.tt
	tclsh model/sndr.tcl -parameters build/sndr/model.tt/spec/model/tt/orgel_trim_model.par \
	    -frequency 1e6 -table build/sndr/sndr_1mhz.tsv
	tclsh model/sndr.tcl -parameters build/sndr/model.tt/spec/model/tt/orgel_trim_model.par \
	    -frequency 3e6 -table build/sndr/sndr_3mhz.tsv
	gnuplot -e "low='build/sndr/sndr_1mhz.tsv'; high='build/sndr/sndr_3mhz.tsv'; picture='doc/datasheet_sndr.png'" \
	    doc/plots/sndr.gp
	test -s doc/datasheet_sndr.png

# DATASHEET
.PHONY: plots

# once, outside CI: the datasheet's curves from fresh runs at the CI corners
plots: netlists layout
	tclsh doc/plots/datasheet.tcl

# TRIM REGISTER
.PHONY: register flow

check: register

# the routed register's CDL netlist for the register bench, made by the flow bench's own script
register: build/flow/orgel_trim_ctrl.cdl

build/flow/orgel_trim_ctrl.cdl: rtl/orgel_trim_ctrl.sv $(wildcard flow/*)
	tclsh flow/run.tcl -work build/flow

# a fresh run of the flow, with its slack and violations
flow:
	tclsh flow/run.tcl -work build/flow

# LOGIC BENCH
.PHONY: logic lint-logic

TYPICAL += logic

lint: lint-logic

lint-logic:
	verilator --lint-only -Wall --timing --top-module reset_tb benches/reset_tb.sv rtl/orgel_trim_ctrl.sv
	verilator --lint-only -Wall --timing --no-sched-zero-delay --top-module logic_tb \
	    benches/logic_tb.sv rtl/orgel_trim_ctrl.sv model/orgel_trim_model.sv

# the register around the model and the reset test, offsets from a transistor run at tt
logic: netlists layout
	rm -rf build/sim/logic.tt
	signoff sim $(CONFIG) logic --corner tt --out build/sim/logic.tt
