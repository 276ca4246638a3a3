* chancopier top level
.subckt chancopier vdd vss iin iref vref phi1 phi2 enable vout
xbias vdd vss iref ib dump iidle vbn chancopier_bias
xsequencer phi1 phi2 enable sample sample_n write write_n vdd vss chancopier_sequencer
* R is joined here, where the force and sense ends of the read node meet
xcore vdd vss iin ib dump y iidle vbn sample sample_n write write_n r r chancopier_core
* out and fb join here, at the load
xota vdd vss vref y vout vout vbn chancopier_ota

* wire estimates between blocks
cw_ib ib vss 8f
cw_dump dump vss 6f
cw_iidle iidle vss 5f
cw_vbn vbn vss 15f
cw_y y vss 10f
cw_vout vout vss 10f
cw_sample sample vss 6f
cw_sample_n sample_n vss 6f
cw_write write vss 10f
cw_write_n write_n vss 10f
.ends
