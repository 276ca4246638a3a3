current_design chancopier_sequencer

# phases at 200 kS/s
create_clock -name phi1 -period 5000 -waveform {100 2500} [get_ports phi1]
create_clock -name phi2 -period 5000 -waveform {2600 5000} [get_ports phi2]
set_clock_transition 1.0 [all_clocks]
set_input_transition 1.0 [get_ports {phi1 phi2 enable}]

# enable
# enable is a level with no phase relation, and the latches accept a change at any time.
# We time it from phi2's rising edge, anywhere within the gap that follows, to keep a bound on its paths.
set_input_delay -max 100 -clock phi2 [get_ports enable]
set_input_delay -min 0 -clock phi2 [get_ports enable]

# switch controls
# Every switch must have moved by the middle of the 100 ns gap that follows its phase edge.
set controls [get_ports {sample sample_n write write_n}]
set_output_delay -max 50 -clock phi1 $controls
set_output_delay -max 50 -clock phi2 -add_delay $controls
set_output_delay -min 0 -clock phi1 -add_delay $controls
set_output_delay -min 0 -clock phi2 -add_delay $controls

# Switch gate area at 8.3 fF/um2 plus the top level's wire estimates. write drives S_by and
# S_dump's PMOS as well as four NMOS switches, so it carries far more than sample.
set_load 0.008 [get_ports sample]
set_load 0.007 [get_ports sample_n]
set_load 0.125 [get_ports write]
set_load 0.075 [get_ports write_n]

# latch exceptions
# write reaches its own D through sample. While the latch is open to set, D is already held high
# by enable and not phi2, so the loop carries no requirement. The timer cuts the other loop,
# sample into the write latch's gate, at that gate's sample input.
set write_latch {write$_DLATCH_N_}
set_false_path -through [get_pins $write_latch/Q] -to [get_pins $write_latch/D]

# phi2 reaches the armed latch's gate only through the AND with phi1, and phi1 is low whenever
# phi2 moves, so phi2 never closes that latch.
set armed_latch {armed$_DLATCH_N_}
set_false_path -to [get_clocks phi2] -through [get_pins $armed_latch/D]
