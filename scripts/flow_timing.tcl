# openroad -no_init -exit scripts/flow_timing.tcl: worst slack of the routed sequencer at both extremes
set odb $::env(FLOW_ODB)
set sdc $::env(FLOW_SDC)
set work $::env(FLOW_TIMING_DIR)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rcx_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane

# kit extremes, slow with maximum RC and fast with minimum RC
set corners {
  slow sky130_fd_sc_hd__ss_100C_1v60.lib max
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib min
}

define_corners slow fast
foreach {corner lib rc} $corners {
  read_liberty -corner $corner $lib_dir/$lib
}
read_db $odb
read_sdc $sdc

# parasitics, extracted afresh for each corner
define_process_corner -ext_model_index 0 X
foreach {corner lib rc} $corners {
  extract_parasitics -ext_model_file $rcx_dir/rules.openrcx.sky130A.$rc.calibre
  write_spef $work/$corner.spef
}
foreach {corner lib rc} $corners {
  read_spef -corner $corner $work/$corner.spef
}

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach {corner lib rc} $corners {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    puts "slack $corner $check $slack"
    report_checks -corner $corner -path_delay [string range $min_max 1 end] \
      -group_path_count 100 -endpoint_path_count 1 -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 > $work/${corner}_$check.rpt
  }
}
