* chancopier top level
.subckt chancopier vdd vss iin iref vref phi1 phi2 enable vout interleave cal
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6
xbias vdd vss iref vref interleave ib dump iidle vbn ib_b iidle_b vbn_b itrim_a itrim_b vpark
+ chancopier_bias
xsequencer phi1 phi2 enable interleave cal trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6
+ sample_a sample_n_a write_a write_n_a sample_b sample_n_b write_b write_n_b in_a in_b pd
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a6
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 vdd vss chancopier_sequencer

* copier A, and copier B, whose dump port is a node of its own so the dump replica stays single
* R is joined here, where the force and sense ends of the read node meet
xcore_a vdd vss iin_a ib dump y_a iidle vbn sample_a sample_n_a write_a write_n_a r_a r_a
+ chancopier_core
xcore_b vdd vss iin_b ib_b dump_b y_b iidle_b vbn_b sample_b sample_n_b write_b write_n_b r_b r_b
+ chancopier_core
xsteer_a vdd vss iin iin_a y_a y vpark dump vbn in_a write_a write_n_a pd chancopier_steer
xsteer_b vdd vss iin iin_b y_b y vpark dump vbn in_b write_b write_n_b pd chancopier_steer
xtrim_a vdd vss itrim_a y_a vpark code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a6 chancopier_trim
xtrim_b vdd vss itrim_b y_b vpark code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 chancopier_trim

* out and fb join here, at the load
xota vdd vss vref y vout vout vbn chancopier_ota

* wire estimates between blocks
cw_ib ib vss 8f
cw_ib_b ib_b vss 8f
cw_dump dump vss 8f
cw_iidle iidle vss 5f
cw_iidle_b iidle_b vss 5f
cw_vbn vbn vss 20f
cw_vbn_b vbn_b vss 15f
cw_iin iin vss 10f
cw_iin_a iin_a vss 5f
cw_iin_b iin_b vss 5f
cw_y y vss 15f
cw_y_a y_a vss 8f
cw_y_b y_b vss 8f
cw_vpark vpark vss 15f
cw_itrim_a itrim_a vss 5f
cw_itrim_b itrim_b vss 5f
cw_vout vout vss 10f
cw_sample_a sample_a vss 6f
cw_sample_n_a sample_n_a vss 6f
cw_write_a write_a vss 12f
cw_write_n_a write_n_a vss 12f
cw_sample_b sample_b vss 6f
cw_sample_n_b sample_n_b vss 6f
cw_write_b write_b vss 12f
cw_write_n_b write_n_b vss 12f
cw_in_a in_a vss 6f
cw_in_b in_b vss 6f
cw_pd pd vss 8f
.ends
