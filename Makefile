# Ducat build and checks

ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed kits)
endif

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ducat_header ducat_core ducat_ring ducat_procring ducat_ready
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VVP := build/rtl/ducat_seq.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all main netlists rtl unit signoff test trim-nominal clean

all: main

# one conversion of the whole macro at the typical corner
main: netlists rtl
	signoff sim signoff/ducat.toml macro --corner tt

netlists: $(NETLISTS)

# Several xschem runs may start together under make -j, and without an undo
# buffer in memory some of them exit with no netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

rtl: $(VVP)

$(VVP): rtl/ducat_seq_cosim.sv rtl/ducat_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

unit:
	tclsh tests/all.tcl

signoff: netlists rtl
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) | tee build/signoff.log; \
	  verdict=$$(tail -n 1 build/signoff.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config ended with: $$verdict"; exit 1 ;; \
	  esac; \
	done

test: unit signoff

# the typical die's transfer line, which the untrimmed error is taken against
trim-nominal: netlists
	signoff sim signoff/ducat.toml trim --corner tt --samples 0 --out build/nominal || true
	tclsh benches/trim_nominal.tcl build/nominal/spec/trim/tt/run.log

clean:
	rm -rf build spec
