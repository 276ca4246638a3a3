# chancopier build, benches and checks

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
export TMPDIR := /tmp

LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

LEAVES := chancopier_bias chancopier_core chancopier_ota
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/chancopier_sequencer.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all build bench nl test tcltest signoff pending sim crossings clean
.DELETE_ON_ERROR:

all: build

build: $(NETLISTS)

# analog leaves, from their schematics
build/netlist/chancopier_core.spice: xschem/memory_cell.sch xschem/regulated_cascode.sch xschem/memory_cell.sym xschem/regulated_cascode.sym
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; exit 1; }
	@! grep -nwE 'net[0-9]+' $@ || { echo "netlist of $*: a device pin without a named net"; exit 1; }

# sequencer: synthesised onto sky130_fd_sc_hd, then written as kit cells
build/sequencer/chancopier_sequencer.v: rtl/chancopier_sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) NETLIST=$@ yosys -q -l build/sequencer/yosys.log -c scripts/synth_sequencer.tcl

build/netlist/chancopier_sequencer.spice: build/sequencer/chancopier_sequencer.v scripts/verilog_to_spice.tcl
	@mkdir -p $(@D)
	tclsh scripts/verilog_to_spice.tcl $< $(CELLS_SPICE) chancopier_sequencer $@

# whole channel at any process, supply and temperature
bench: build
	tclsh scripts/run_deck.tcl benches/func.sp $(CORNER) $(VDD) $(TEMP) build/run/func_$(CORNER)_$(VDD)_$(TEMP)

nl: build
	tclsh scripts/run_deck.tcl benches/nl.sp $(CORNER) $(VDD) $(TEMP) build/run/nl_$(CORNER)_$(VDD)_$(TEMP)
	tclsh benches/post.tcl nl build/run/nl_$(CORNER)_$(VDD)_$(TEMP)/nl_levels.txt

# one bench at one corner through signoff, while designing
BENCH ?= func
sim: build
	signoff sim signoff/chancopier.toml $(BENCH) --corner $(CORNER)

# the channel at the crossings of the specification's ranges, outside CI
CROSSINGS := signoff/crossings/chancopier_crossings
crossings: build
	@mkdir -p build/crossings; status=0; \
	signoff run $(CROSSINGS).toml -j 3 --out build/crossings/signoff || status=1; \
	tclsh scripts/crossings_table.tcl $(CROSSINGS).limits.toml build/crossings/signoff/spec/values.csv \
		> build/crossings/table.rst || status=1; \
	cat build/crossings/table.rst; \
	exit $$status

tcltest:
	tclsh tests/all.tcl

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: build tcltest signoff pending

clean:
	rm -rf build
