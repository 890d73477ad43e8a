# Ducat build and checks

ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed kits)
endif

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ducat_header ducat_core ducat_ring ducat_procring ducat_ready
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VVP := build/rtl/ducat_seq.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all main netlists rtl layout layout-picture extract unit signoff test run-minutes trim-nominal logic-corners trim-nine convergence lock ring-ratio core-ratio noise crossed plots flow clean

all: main

# one conversion of the whole macro at the typical corner
main: netlists rtl layout
	@echo "== one conversion of the whole macro on transistors at tt (1.8 V, 27 C), window 6"
	@echo "== ngspice prints nothing until it ends, in about four minutes on one core"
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

# The drawn core takes about two seconds, so it is always redrawn.
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ducat_core.tcl

layout-picture: layout
	$(PYTHON_EXE) layout/plot.py

# the drawn core's match and extracted netlist, for reading
extract: layout netlists
	signoff extract signoff/ducat_core.toml ducat_core

unit:
	tclsh tests/all.tcl

# The configurations run side by side, because the drawn core's own runs are
# short and would otherwise wait until the macro's configuration has finished.
signoff: netlists rtl layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config -j $(JOBS), log in build/logs/signoff_$$name.log"; \
	  signoff run $$config -j $(JOBS) > build/logs/signoff_$$name.log 2>&1 & \
	done; \
	wait
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/signoff_$$name.log; \
	  verdict=$$(tail -n 1 build/logs/signoff_$$name.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config ended with: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	exit $$status

test: unit signoff

# the start-to-end times of every run folder of the last sign-off, added up
run-minutes:
	tclsh benches/run_minutes.tcl build/signoff

# the typical die's transfer line, which the untrimmed error is taken against
trim-nominal: netlists layout
	signoff sim signoff/ducat.toml trim --corner tt --samples 0 --out build/nominal || true
	tclsh benches/trim_nominal.tcl build/nominal/spec/trim/tt/run.log

# the logic bench's slowest and fastest model parameter sets, from the model
# bench at ss_cold and ff_hot
logic-corners: netlists layout
	signoff sim signoff/ducat.toml model --corner ss_cold,ff_hot -j $(JOBS) --out build/logic_corners || echo "a row was missed or a run failed; the sets below need both runs"
	tclsh benches/logic_corners.tcl build/logic_corners/spec/model/ss_cold_temp_27/model_params.svh build/logic_corners/spec/model/ff_hot_temp_27/model_params.svh

# Records kept outside CI. Each writes its own folder under build/.

# trim bench at refine 1 and 2 (tolerance and step halved, settling and
# period counts doubled) at the typical and the slow cold corner
convergence: netlists layout
	signoff sim signoff/ducat.toml trim --corner tt,ss_cold --samples 0 --at refine=1,2 -j $(JOBS) --out build/convergence || echo "a row was missed or a run failed; the comparison below needs all four runs"
	tclsh benches/convergence.tcl build/convergence

# trim bench at nine temperatures, whose worst residual the five-point list
# must match within 0.1 C
trim-nine: netlists layout
	signoff sim signoff/ducat.toml trim --corner tt,ss_cold --samples 0 --at points=9 -j $(JOBS) --out build/trim_nine || echo "a row was missed or a run failed; the comparison below needs both runs"
	tclsh benches/trim_nine.tcl build/trim_nine

# f_P/f_S of the two rings at 1 C steps across their crossing, where they
# could lock, each step a run in a folder of its own. The crossing lies near
# 17 C at tt and 20 C at ss_cold.
LOCK_TT_TEMPS ?= 16 17 18
LOCK_SS_COLD_TEMPS ?= 19 20 21
LOCK_STEPS := $(foreach t,$(LOCK_TT_TEMPS),tt/$(t)) $(foreach t,$(LOCK_SS_COLD_TEMPS),ss_cold/$(t))
lock: netlists layout
	@mkdir -p build/lock_logs
	printf '%s\n' $(LOCK_STEPS) | xargs -P $(JOBS) -I{} sh -c 'corner=$${0%/*}; temp=$${0#*/}; signoff sim benches/diagnostics.toml lock --corner $$corner --at temp=$$temp --out build/lock/$${corner}_$$temp > build/lock_logs/$${corner}_$$temp.log 2>&1 || echo "step $$0 failed"' {}
	tclsh benches/lock.tcl build/lock/*

# ring ratio error and core current ratio with the corners' own supplies and
# temperatures, at the three locked corners
ring-ratio: netlists layout
	signoff sim benches/diagnostics.toml ring_ratio --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/ring_ratio

core-ratio: netlists layout
	signoff sim benches/diagnostics.toml core_ratio --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/core_ratio

# the code noise estimate from .noise at the three corners
noise: netlists layout
	signoff sim benches/diagnostics.toml noise --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/noise

# each block's shortest bench at the crossed corners
CROSSED := ss_cold_nominal,ss_hot,ff_cold,ff_hot_low_supply,sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_low,fs_hot_high,ss_low_rc,ff_high_rc
# The supply bench sets its own supply and temperature, so it runs once for
# each process and R and C of the crossings.
CROSSED_SUPPLY := ss_cold_nominal,ff_cold,ff_hot_low_supply,sf_cold_low,fs_cold_low,ss_low_rc,ff_high_rc
crossed: netlists rtl layout
	signoff sim benches/diagnostics.toml startup sleep procring ring_point wake --corner $(CROSSED) -j $(JOBS) --out build/crossed
	signoff sim benches/diagnostics.toml supply --corner $(CROSSED_SUPPLY) -j $(JOBS) --out build/crossed_supply

# the sequencer through the stock OpenROAD flow, into build/flow
flow:
	tclsh flow/flow.tcl

# datasheet curves from a whole run's logs; RUN_NAME names that run on each plot
RUN ?= build/signoff/ducat/spec
plots:
	@test -n "$(RUN_NAME)" || { echo "say which run the plots come from: make plots RUN_NAME='...'"; exit 1; }
	tclsh doc/plots/data.tcl $(RUN) build/plots
	python3 doc/plots/plot.py build/plots "$(RUN_NAME)"

clean:
	rm -rf build spec
