* the kit cells alone
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
.ends sky130_fd_sc_hd__clkinv_1

.subckt sky130_fd_sc_hd__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
X0 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
.ends sky130_fd_sc_hd__dlrtp_1

