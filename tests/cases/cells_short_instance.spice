* an instance with one net too few
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
.ends sky130_fd_sc_hd__clkinv_1

.subckt sky130_fd_sc_hd__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
X0 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
.ends sky130_fd_sc_hd__dlrtp_1

.subckt holder set reset q vdd vss
X_0_ reset vss vss vdd vdd reset_n sky130_fd_sc_hd__clkinv_1
Xlatch reset_n set reset_n vss vss vdd vdd q sky130_fd_sc_hd__dlrtp_1
.ends

.subckt top a b q q_n vdd vss
Xholder a b q vdd vss holder
X_1_ q vss vss vdd
+ q_n sky130_fd_sc_hd__clkinv_1
.ends
