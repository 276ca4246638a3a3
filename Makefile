# chancopier build, benches and checks

# CORNER is a process (tt ss ff sf fs) or a signoff corner (tt ss_cold ff_hot). make bench and
# make nl take either, with VDD, TEMP and PASSIVES (typical, high, low) for a process, and
# OUT_OF_RANGE=1 for a supply or temperature outside the specification. model, thd and sim take
# a signoff corner alone. VDD, TEMP, PASSIVES and OUT_OF_RANGE have no default here: the
# scripts read the corner's, and refuse a variable given empty by its name.
CORNER ?= tt
CONDITIONS := CORNER VDD TEMP PASSIVES OUT_OF_RANGE
# cores for signoff run in make core
JOBS ?= $(shell nproc 2>/dev/null || echo 1)

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
export PDK_ROOT PDK
export TMPDIR := /tmp

LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

LEAVES := chancopier_bias chancopier_core chancopier_ota chancopier_steer chancopier_trim
DRAWN := chancopier_core chancopier_steer chancopier_trim
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/chancopier_sequencer.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# the variables of $(1) that the command line or the environment gave, as 'NAME=VALUE' words
GIVEN = $(strip $(foreach name,$(1),\
	$(if $(filter undefined,$(origin $(name))),,'$(name)=$($(name))')))

# a target's variables, tools, kit and inputs, before its build and its first simulation
CHECKS := check-bench check-nl check-model check-thd check-sim check-core check-noise \
	check-crossings check-png check-datasheet
PRECHECK = @command -v tclsh >/dev/null || { echo "make $*: tclsh is not installed"; exit 1; }; \
	PYTHON_EXE='$(PYTHON_EXE)' tclsh scripts/precheck.tcl $*

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all build extract bench nl logic test tcltest signoff pending sim noise plots datasheet crossings core png model thd flow clean
.PHONY: $(CHECKS)
.DELETE_ON_ERROR:

all: build

check-bench check-nl check-model check-thd: check-%:
	$(PRECHECK) $(call GIVEN,$(CONDITIONS))
check-sim: check-%:
	$(PRECHECK) $(call GIVEN,$(CONDITIONS) BENCH)
check-core check-crossings: check-%:
	$(PRECHECK) $(call GIVEN,JOBS)
check-noise check-png check-datasheet: check-%:
	$(PRECHECK)

build: $(NETLISTS) $(DRAWN:%=build/layout/%.gds) build/extracted/chancopier_trim.merged.spice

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

# drawn leaves from the kit's device generators. Magic exits 0 even when its script fails,
# so the GDS itself is checked
build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "no GDS from $<, see build/layout/$*.log"; exit 1; }

# the drawn blocks' netlists for plain ngspice runs, as signoff extracts them
extract: $(DRAWN:%=build/extracted/%.spice) build/extracted/chancopier_trim.merged.spice

build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice
	signoff extract signoff/$*.toml $*

# the trim DAC's unit array as one line a group, which every configuration simulates
build/extracted/chancopier_trim.spice: build/layout/chancopier_trim.gds build/netlist/chancopier_trim.spice
	signoff extract -D merged= signoff/chancopier_trim.toml chancopier_trim

build/extracted/chancopier_trim.merged.spice: build/extracted/chancopier_trim.spice scripts/merge_parallel.tcl
	tclsh scripts/merge_parallel.tcl $< $@

# pictures of the drawn blocks for the docs
png: check-png $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# whole channel at a process, supply, temperature and passives, or at a signoff corner, in
# build/run/BENCH_PROCESS_VDD_TEMP_PASSIVES, replaced only by a run that succeeds
bench: check-bench build extract
	tclsh scripts/bench.tcl bench $(call GIVEN,$(CONDITIONS))

nl: check-nl build extract
	tclsh scripts/bench.tcl nl $(call GIVEN,$(CONDITIONS))

# the sequencer inside the channel model in Icarus, as RTL and as synthesised cells: the
# self-checking bench and the reset test
logic: build/netlist/chancopier_sequencer.spice
	tclsh scripts/logic_bench.tcl build/logic

# one bench at one corner through signoff, while designing, in build/sim/BENCH_CORNER
BENCH ?= func
sim: check-sim build
	signoff sim signoff/chancopier.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

# the channel model at a corner of signoff/chancopier.toml (tt, ss_cold, ff_hot): its block
# runs, parameters, own transistor sweep and THD record, through signoff, in build/model/CORNER
model: check-model build
	tclsh scripts/model_run.tcl model $(call GIVEN,$(CONDITIONS))

# the coherent 4096-read THD record on the parameters that make model wrote, with its spectrum
# in build/model/CORNER/spectrum.png
thd: check-thd
	tclsh scripts/model_run.tcl thd $(call GIVEN,$(CONDITIONS))

# noise estimate at the signoff corners. signoff run leaves out a bench that feeds no row, so
# each corner is a signoff sim, kept in build/noise/CORNER
NOISE_CORNERS := tt ss_cold ff_hot
noise: check-noise build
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
datasheet: check-datasheet
	@test -s build/noise/ff_hot/post.log || $(MAKE) noise
	@test -s build/crossings/signoff/report.json || $(MAKE) crossings || \
		echo "make datasheet: the crossings run failed, and the datasheet gives its verdict"
	$(MAKE) png
	tclsh scripts/plots.tcl
	tclsh scripts/datasheet.tcl

# the drawn core: drawing, DRC, LVS, extraction and the extracted benches of both
# configurations on JOBS cores, each configuration's rows printed after its run
CORE_CONFIGS := chancopier_core chancopier
core: check-core build
	@for name in $(CORE_CONFIGS); do \
		echo "signoff run signoff/$$name.toml -j $(JOBS)"; \
		status=0; signoff run signoff/$$name.toml -j $(JOBS) || status=1; \
		table=build/signoff/$$name/spec/table.md; \
		if [ -s $$table ]; then echo "rows of signoff/$$name.toml ($$table):"; cat $$table; \
		else echo "make core: signoff left no $$table"; status=1; fi; \
		[ $$status -eq 0 ] || exit 1; \
	done

# the channel at the crossings of the specification's ranges, outside CI, on JOBS cores
CROSSINGS := signoff/crossings/chancopier_crossings
crossings: check-crossings build
	@mkdir -p build/crossings; status=0; \
	signoff run $(CROSSINGS).toml -j $(JOBS) --out build/crossings/signoff || status=1; \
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
