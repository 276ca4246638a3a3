* the design alone, its cells in cells_kit.spice
.subckt holder set reset q vdd vss
X_0_ reset vss vss vdd vdd reset_n sky130_fd_sc_hd__clkinv_1
Xlatch reset_n set reset_n vss vss vdd vdd q sky130_fd_sc_hd__dlrtp_1
.ends

.subckt top a b q q_n vdd vss
Xholder a b q vdd vss holder
X_1_ q vss vss vdd vdd
+ q_n sky130_fd_sc_hd__clkinv_1
.ends
