CELLS    := orgel_bias orgel_stage1 orgel_stage2 orgel_comp orgel_trimdac orgel_feedback
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/orgel_trim.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
TYPICAL  := tone ac loop step noise supply psrr trimdac feedback powerup

.PHONY: all netlists typical check test clean crossings

all: netlists typical

netlists: $(NETLISTS)

# xschem needs its user folder, and several at once need undo in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/$(@D) -N $(@F) --tcl 'set undo_type memory' $<
	@test -s $@ && grep -q '^\*\*\.subckt $*' $@

# every bench runs even after a miss, and the make fails at the end if any missed or broke
typical: netlists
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

check: netlists test
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build spec
