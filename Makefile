PDK ?= ihp-sg13g2
export PDK

CELLS := bt05 bt1 bt2 bt4 pi8 pi16 swdrv trimdrv detector tapdiv comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl test main accuracy slice signoff pending check clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

rtl: build/rtl/prephase_cal.vvp

build/rtl/prephase_cal.vvp: rtl/prephase_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# Project's own tests of its measurements, benches and logic
test: all
	tclsh tests/run.tcl

# Main job at typical: full calibration from reset, then the S-parameters
main: all
	signoff sim signoff/prephase.toml calibrate --corner tt
	signoff sim signoff/prephase.toml sparam --corner tt

# One decision of the calibrate transient at CI's solver settings and at half the step
# with a tighter reltol, about 45 minutes of CPU, outside CI
accuracy: all
	signoff sim signoff/checks/accuracy.toml accuracy --corner tt --samples 0

# CPU of reset and the first 10 ns of Wake of the whole circuit at tt, to compare two
# commits side by side on one machine, outside CI
slice: all
	signoff sim signoff/checks/slice.toml slice --corner tt --samples 0

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Tests, every sign-off configuration, then what stays open
check: all
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
