# yosys -c scripts/synth_sequencer.tcl: the sequencer onto sky130_fd_sc_hd
yosys -import

set liberty $::env(LIBERTY)
set out $::env(NETLIST)

read_liberty -lib $liberty
read_verilog -sv rtl/chancopier_sequencer.sv
hierarchy -check -top chancopier_sequencer
synth -top chancopier_sequencer
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean
check -assert -noinit
stat -liberty $liberty
write_verilog -noattr $out
