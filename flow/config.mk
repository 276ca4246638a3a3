# ORFS design configuration of the sequencer, read through DESIGN_CONFIG
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = chancopier_sequencer
export DESIGN_NICKNAME = chancopier_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/chancopier_sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The gates and the drivers hold sample's fall ahead of write's, the set latches and the code
# registers keep their hand-placed kit latches, and the selects keep the pin's make-before-break
# chain out of the optimiser's reach.
export SYNTH_KEEP_MODULES = chancopier_sample_gate chancopier_sample_gate_b \
    chancopier_dummy_driver chancopier_set_latch chancopier_input_select_a \
    chancopier_input_select_b chancopier_dump_select chancopier_code_register

# The platform's met4 and met5 straps repeat every 27 um, so the die is made to hold two of each.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.3

# timing repair at both extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# no clock tree
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/pre_cts.tcl
