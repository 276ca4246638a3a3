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
# write reaches its own reset through sample and the clear. sample can move only while enable is
# high and phi2 low, and then the clear is held low whatever sample does, so the loop carries no
# requirement. The latch's D is its reset input's net.
set_false_path -through [get_pins write_latch/latch/Q] \
    -to [get_pins {write_latch/latch/RESET_B write_latch/latch/D}]
