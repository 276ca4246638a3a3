current_design chancopier_sequencer

# phases at 200 kS/s
create_clock -name phi1 -period 5000 -waveform {100 2500} [get_ports phi1]
create_clock -name phi2 -period 5000 -waveform {2600 5000} [get_ports phi2]
set_clock_transition 1.0 [all_clocks]
set_input_transition 1.0 [get_ports {phi1 phi2 enable interleave cal trim_*}]

# levels
# enable, interleave, cal and the trims are levels with no phase relation, and the latches accept a
# change at any time. We time them from phi2's rising edge, anywhere within the gap that follows,
# to keep a bound on their paths.
set levels [get_ports {enable interleave cal trim_*}]
set_input_delay -max 100 -clock phi2 $levels
set_input_delay -min 0 -clock phi2 $levels

# outputs
# Every switch must have moved by the middle of the 100 ns gap that follows its phase edge. The
# codes are held to the same bound, which is far tighter than the trim DACs need.
set controls [get_ports {sample_* write_* in_a in_b pd code_*}]
set_output_delay -max 50 -clock phi1 $controls
set_output_delay -max 50 -clock phi2 -add_delay $controls
set_output_delay -min 0 -clock phi1 -add_delay $controls
set_output_delay -min 0 -clock phi2 -add_delay $controls

# Switch gate area at 8.3 fF/um2 plus the top level's wire estimates. write drives S_by and
# S_dump's PMOS as well as four NMOS switches, so it carries far more than sample. The steering
# leaf adds S_out and S_park to write and write_n, and in_a, in_b and pd each drive up to three
# switch gates of 16 um.
set_load 0.008 [get_ports {sample_a sample_b}]
set_load 0.007 [get_ports {sample_n_a sample_n_b}]
set_load 0.175 [get_ports {write_a write_b}]
set_load 0.125 [get_ports {write_n_a write_n_b}]
set_load 0.1 [get_ports {in_a in_b pd}]
set_load 0.01 [get_ports code_*]

# latch exceptions
# write reaches its own reset through sample and the clear. sample can move only while enable is
# high and the read phase low, and then the clear is held low whatever sample does, so the loop
# carries no requirement. B's clear is also held low while interleave is low, where its sample
# follows write. The latch's D is its reset input's net.
foreach copier {a b} {
    set_false_path -through [get_pins write_latch_$copier/latch/Q] \
        -to [get_pins "write_latch_$copier/latch/RESET_B write_latch_$copier/latch/D"]
}
