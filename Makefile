# chancopier build, benches and checks

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
export PDK_ROOT PDK
export TMPDIR := /tmp

LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

LEAVES := chancopier_bias chancopier_core chancopier_ota
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/chancopier_sequencer.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all build extract bench nl logic test tcltest signoff pending sim noise plots datasheet crossings core png model thd flow clean
.DELETE_ON_ERROR:

all: build

build: $(NETLISTS) build/layout/chancopier_core.gds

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

# drawn core from the kit's device generators. Magic exits 0 even when its script fails,
# so the GDS itself is checked
build/layout/chancopier_core.gds: layout/chancopier_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "no GDS from $<, see build/layout/magic.log"; exit 1; }

# the drawn core's netlist for plain ngspice runs, as signoff extracts it
extract: build/extracted/chancopier_core.spice

build/extracted/chancopier_core.spice: build/layout/chancopier_core.gds build/netlist/chancopier_core.spice
	signoff extract signoff/chancopier_core.toml chancopier_core

# picture of the drawn core for the docs
png: doc/chancopier_core_layout.png

doc/chancopier_core_layout.png: build/layout/chancopier_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# whole channel at any process, supply and temperature
bench: build extract
	tclsh scripts/run_deck.tcl benches/func.sp $(CORNER) $(VDD) $(TEMP) build/run/func_$(CORNER)_$(VDD)_$(TEMP)

nl: build extract
	tclsh scripts/run_deck.tcl benches/nl.sp $(CORNER) $(VDD) $(TEMP) build/run/nl_$(CORNER)_$(VDD)_$(TEMP)
	tclsh benches/post.tcl nl build/run/nl_$(CORNER)_$(VDD)_$(TEMP)/nl_levels.txt

# the sequencer inside the channel model in Icarus, as RTL and as synthesised cells: the
# self-checking bench and the reset test
logic: build/netlist/chancopier_sequencer.spice
	tclsh scripts/logic_bench.tcl build/logic

# one bench at one corner through signoff, while designing
BENCH ?= func
sim: build
	signoff sim signoff/chancopier.toml $(BENCH) --corner $(CORNER)

# the channel model at a corner of signoff/chancopier.toml (tt, ss_cold, ff_hot): its block
# runs, parameters, own transistor sweep and THD record, through signoff
MODEL_DIR = build/model/$(CORNER)
model: build
	@case "$(CORNER)" in tt|ss_cold|ff_hot) ;; \
		*) echo "make model: CORNER is one of tt ss_cold ff_hot, not $(CORNER)"; exit 1 ;; esac
	rm -rf $(MODEL_DIR)
	signoff sim signoff/chancopier.toml model --corner $(CORNER) --out $(MODEL_DIR)/signoff
	cp $(MODEL_DIR)/signoff/spec/model/$(CORNER)/parameters.txt $(MODEL_DIR)/parameters.txt

# the coherent 4096-read THD record on the parameters that make model wrote, with its spectrum
# in $(MODEL_DIR)/spectrum.png
thd:
	@test -s $(MODEL_DIR)/parameters.txt || { echo "make thd: no $(MODEL_DIR)/parameters.txt, run make model CORNER=$(CORNER)"; exit 1; }
	tclsh scripts/model_bench.tcl thd $(MODEL_DIR)/parameters.txt $(MODEL_DIR)
	tclsh scripts/plots.tcl thd $(MODEL_DIR)/spectrum.txt $(MODEL_DIR)/spectrum.png

# noise estimate at the signoff corners. signoff run leaves out a bench that feeds no row, so
# each corner is a signoff sim, kept in build/noise/CORNER
NOISE_CORNERS := tt ss_cold ff_hot
noise: build
	@mkdir -p build/noise
	@for corner in $(NOISE_CORNERS); do \
		signoff sim signoff/chancopier.toml noise --corner $$corner || exit 1; \
		rm -rf build/noise/$$corner; \
		cp -rp build/signoff/chancopier.sim.noise/spec/noise/$$corner build/noise/$$corner || exit 1; \
	done

# datasheet plots into doc/, from the last signoff run; a plot whose input is missing fails
plots:
	tclsh scripts/plots.tcl

# the datasheet and the README's results from the last signoff runs, with the noise and crossings
# runs made when they are missing. A failed crossings run still goes in, with its verdict.
datasheet:
	@test -s build/signoff/chancopier/report.json -a -s build/signoff/chancopier_core/report.json || \
		{ echo "make datasheet: no signoff runs in build/signoff, run make test first"; exit 1; }
	@test -s build/noise/ff_hot/post.log || $(MAKE) noise
	@test -s build/crossings/signoff/report.json || $(MAKE) crossings || \
		echo "make datasheet: the crossings run failed, and the datasheet gives its verdict"
	$(MAKE) png
	tclsh scripts/plots.tcl
	tclsh scripts/datasheet.tcl

# the drawn core: drawing, DRC, LVS, extraction and the extracted benches of both configurations
core: build
	signoff run signoff/chancopier_core.toml
	signoff run signoff/chancopier.toml

# the channel at the crossings of the specification's ranges, outside CI
CROSSINGS := signoff/crossings/chancopier_crossings
crossings: build
	@mkdir -p build/crossings; status=0; \
	signoff run $(CROSSINGS).toml -j 3 --out build/crossings/signoff || status=1; \
	tclsh scripts/crossings_table.tcl build/crossings/signoff/spec/values.csv \
		> build/crossings/table.rst || status=1; \
	cat build/crossings/table.rst; \
	exit $$status

# the sequencer through ORFS, as signoff's flow bench runs it
flow: build/netlist/chancopier_sequencer.spice
	tclsh scripts/flow.tcl build/flow

tcltest:
	tclsh tests/all.tcl

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: build tcltest signoff pending

clean:
	rm -rf build
