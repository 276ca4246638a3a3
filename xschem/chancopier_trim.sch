v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -660 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -620 0 0 {name=p3 lab=reference}
C {devices/iopin.sym} -600 -580 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -600 -540 0 0 {name=p5 lab=vpark}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=code0}
C {devices/ipin.sym} -600 -460 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -600 -420 0 0 {name=p8 lab=code2}
C {devices/ipin.sym} -600 -380 0 0 {name=p9 lab=code3}
C {devices/ipin.sym} -600 -340 0 0 {name=p10 lab=code4}
C {devices/ipin.sym} -600 -300 0 0 {name=p11 lab=code5}
C {devices/ipin.sym} -600 -260 0 0 {name=p12 lab=code6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 0 0 0 {name=Mreference1
L=20
W=0.42
nf=1
mult=64
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 -30 -180 -50 {lab=vdd}
C {devices/lab_pin.sym} -180 -50 1 1 {name=l1 sig_type=std_logic lab=vdd}
N -180 30 -180 50 {lab=reference_1}
C {devices/lab_pin.sym} -180 50 3 1 {name=l2 sig_type=std_logic lab=reference_1}
N -220 0 -240 0 {lab=reference}
C {devices/lab_pin.sym} -240 0 0 0 {name=l3 sig_type=std_logic lab=reference}
N -180 0 -160 0 {lab=vdd}
C {devices/lab_pin.sym} -160 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 120 0 0 {name=Mreference2
L=20
W=0.42
nf=1
mult=64
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 90 -180 70 {lab=reference_1}
C {devices/lab_pin.sym} -180 70 1 1 {name=l5 sig_type=std_logic lab=reference_1}
N -180 150 -180 170 {lab=reference_2}
C {devices/lab_pin.sym} -180 170 3 1 {name=l6 sig_type=std_logic lab=reference_2}
N -220 120 -240 120 {lab=reference}
C {devices/lab_pin.sym} -240 120 0 0 {name=l7 sig_type=std_logic lab=reference}
N -180 120 -160 120 {lab=vdd}
C {devices/lab_pin.sym} -160 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 240 0 0 {name=Mreference3
L=20
W=0.42
nf=1
mult=64
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 210 -180 190 {lab=reference_2}
C {devices/lab_pin.sym} -180 190 1 1 {name=l9 sig_type=std_logic lab=reference_2}
N -180 270 -180 290 {lab=reference_3}
C {devices/lab_pin.sym} -180 290 3 1 {name=l10 sig_type=std_logic lab=reference_3}
N -220 240 -240 240 {lab=reference}
C {devices/lab_pin.sym} -240 240 0 0 {name=l11 sig_type=std_logic lab=reference}
N -180 240 -160 240 {lab=vdd}
C {devices/lab_pin.sym} -160 240 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 360 0 0 {name=Mreference4
L=20
W=0.42
nf=1
mult=64
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 330 -180 310 {lab=reference_3}
C {devices/lab_pin.sym} -180 310 1 1 {name=l13 sig_type=std_logic lab=reference_3}
N -180 390 -180 410 {lab=sink_gate}
C {devices/lab_pin.sym} -180 410 3 1 {name=l14 sig_type=std_logic lab=sink_gate}
N -220 360 -240 360 {lab=reference}
C {devices/lab_pin.sym} -240 360 0 0 {name=l15 sig_type=std_logic lab=reference}
N -180 360 -160 360 {lab=vdd}
C {devices/lab_pin.sym} -160 360 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {The bias drives reference, the units' gates (22 pF), from a buffered
replica. These 64 units copy the 64 that code 64 puts on y, and feed the
sink's diode, so the sink takes the same current from y and follows the
units through start-up. Same 0.42 wide fingers as the units, because
the kit's corner shift of Vt depends on W} -520 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Munit0_1
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 -30 420 -50 {lab=vdd}
C {devices/lab_pin.sym} 420 -50 1 1 {name=l17 sig_type=std_logic lab=vdd}
N 420 30 420 50 {lab=unit0_1}
C {devices/lab_pin.sym} 420 50 3 1 {name=l18 sig_type=std_logic lab=unit0_1}
N 380 0 360 0 {lab=reference}
C {devices/lab_pin.sym} 360 0 0 0 {name=l19 sig_type=std_logic lab=reference}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 120 0 0 {name=Munit0_2
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 90 420 70 {lab=unit0_1}
C {devices/lab_pin.sym} 420 70 1 1 {name=l21 sig_type=std_logic lab=unit0_1}
N 420 150 420 170 {lab=unit0_2}
C {devices/lab_pin.sym} 420 170 3 1 {name=l22 sig_type=std_logic lab=unit0_2}
N 380 120 360 120 {lab=reference}
C {devices/lab_pin.sym} 360 120 0 0 {name=l23 sig_type=std_logic lab=reference}
N 420 120 440 120 {lab=vdd}
C {devices/lab_pin.sym} 440 120 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 240 0 0 {name=Munit0_3
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 210 420 190 {lab=unit0_2}
C {devices/lab_pin.sym} 420 190 1 1 {name=l25 sig_type=std_logic lab=unit0_2}
N 420 270 420 290 {lab=unit0_3}
C {devices/lab_pin.sym} 420 290 3 1 {name=l26 sig_type=std_logic lab=unit0_3}
N 380 240 360 240 {lab=reference}
C {devices/lab_pin.sym} 360 240 0 0 {name=l27 sig_type=std_logic lab=reference}
N 420 240 440 240 {lab=vdd}
C {devices/lab_pin.sym} 440 240 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 360 0 0 {name=Munit0_4
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 330 420 310 {lab=unit0_3}
C {devices/lab_pin.sym} 420 310 1 1 {name=l29 sig_type=std_logic lab=unit0_3}
N 420 390 420 410 {lab=steer0}
C {devices/lab_pin.sym} 420 410 3 1 {name=l30 sig_type=std_logic lab=steer0}
N 380 360 360 360 {lab=reference}
C {devices/lab_pin.sym} 360 360 0 0 {name=l31 sig_type=std_logic lab=reference}
N 420 360 440 360 {lab=vdd}
C {devices/lab_pin.sym} 440 360 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 620 0 0 {name=Msteer_y0
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 590 420 570 {lab=steer0}
C {devices/lab_pin.sym} 420 570 1 1 {name=l33 sig_type=std_logic lab=steer0}
N 420 650 420 670 {lab=y}
C {devices/lab_pin.sym} 420 670 3 1 {name=l34 sig_type=std_logic lab=y}
N 380 620 360 620 {lab=code0_n}
C {devices/lab_pin.sym} 360 620 0 0 {name=l35 sig_type=std_logic lab=code0_n}
N 420 620 440 620 {lab=vdd}
C {devices/lab_pin.sym} 440 620 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 620 0 0 {name=Msteer_park0
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 590 620 570 {lab=steer0}
C {devices/lab_pin.sym} 620 570 1 1 {name=l37 sig_type=std_logic lab=steer0}
N 620 650 620 670 {lab=vpark}
C {devices/lab_pin.sym} 620 670 3 1 {name=l38 sig_type=std_logic lab=vpark}
N 580 620 560 620 {lab=code0}
C {devices/lab_pin.sym} 560 620 0 0 {name=l39 sig_type=std_logic lab=code0}
N 620 620 640 620 {lab=vdd}
C {devices/lab_pin.sym} 640 620 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 820 0 0 {name=Minvert_p0
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 420 790 420 770 {lab=vdd}
C {devices/lab_pin.sym} 420 770 1 1 {name=l41 sig_type=std_logic lab=vdd}
N 420 850 420 870 {lab=code0_n}
C {devices/lab_pin.sym} 420 870 3 1 {name=l42 sig_type=std_logic lab=code0_n}
N 380 820 360 820 {lab=code0}
C {devices/lab_pin.sym} 360 820 0 0 {name=l43 sig_type=std_logic lab=code0}
N 420 820 440 820 {lab=vdd}
C {devices/lab_pin.sym} 440 820 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 940 0 0 {name=Minvert_n0
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 910 420 890 {lab=code0_n}
C {devices/lab_pin.sym} 420 890 1 1 {name=l45 sig_type=std_logic lab=code0_n}
N 420 970 420 990 {lab=vss}
C {devices/lab_pin.sym} 420 990 3 1 {name=l46 sig_type=std_logic lab=vss}
N 380 940 360 940 {lab=code0}
C {devices/lab_pin.sym} 360 940 0 0 {name=l47 sig_type=std_logic lab=code0}
N 420 940 440 940 {lab=vss}
C {devices/lab_pin.sym} 440 940 0 1 {name=l48 sig_type=std_logic lab=vss}
T {bit 0, 1 unit} 340 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Munit1_1
L=20
W=0.42
nf=1
mult=2
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 -30 920 -50 {lab=vdd}
C {devices/lab_pin.sym} 920 -50 1 1 {name=l49 sig_type=std_logic lab=vdd}
N 920 30 920 50 {lab=unit1_1}
C {devices/lab_pin.sym} 920 50 3 1 {name=l50 sig_type=std_logic lab=unit1_1}
N 880 0 860 0 {lab=reference}
C {devices/lab_pin.sym} 860 0 0 0 {name=l51 sig_type=std_logic lab=reference}
N 920 0 940 0 {lab=vdd}
C {devices/lab_pin.sym} 940 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 120 0 0 {name=Munit1_2
L=20
W=0.42
nf=1
mult=2
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 90 920 70 {lab=unit1_1}
C {devices/lab_pin.sym} 920 70 1 1 {name=l53 sig_type=std_logic lab=unit1_1}
N 920 150 920 170 {lab=unit1_2}
C {devices/lab_pin.sym} 920 170 3 1 {name=l54 sig_type=std_logic lab=unit1_2}
N 880 120 860 120 {lab=reference}
C {devices/lab_pin.sym} 860 120 0 0 {name=l55 sig_type=std_logic lab=reference}
N 920 120 940 120 {lab=vdd}
C {devices/lab_pin.sym} 940 120 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 240 0 0 {name=Munit1_3
L=20
W=0.42
nf=1
mult=2
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 210 920 190 {lab=unit1_2}
C {devices/lab_pin.sym} 920 190 1 1 {name=l57 sig_type=std_logic lab=unit1_2}
N 920 270 920 290 {lab=unit1_3}
C {devices/lab_pin.sym} 920 290 3 1 {name=l58 sig_type=std_logic lab=unit1_3}
N 880 240 860 240 {lab=reference}
C {devices/lab_pin.sym} 860 240 0 0 {name=l59 sig_type=std_logic lab=reference}
N 920 240 940 240 {lab=vdd}
C {devices/lab_pin.sym} 940 240 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 360 0 0 {name=Munit1_4
L=20
W=0.42
nf=1
mult=2
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 330 920 310 {lab=unit1_3}
C {devices/lab_pin.sym} 920 310 1 1 {name=l61 sig_type=std_logic lab=unit1_3}
N 920 390 920 410 {lab=steer1}
C {devices/lab_pin.sym} 920 410 3 1 {name=l62 sig_type=std_logic lab=steer1}
N 880 360 860 360 {lab=reference}
C {devices/lab_pin.sym} 860 360 0 0 {name=l63 sig_type=std_logic lab=reference}
N 920 360 940 360 {lab=vdd}
C {devices/lab_pin.sym} 940 360 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 620 0 0 {name=Msteer_y1
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 590 920 570 {lab=steer1}
C {devices/lab_pin.sym} 920 570 1 1 {name=l65 sig_type=std_logic lab=steer1}
N 920 650 920 670 {lab=y}
C {devices/lab_pin.sym} 920 670 3 1 {name=l66 sig_type=std_logic lab=y}
N 880 620 860 620 {lab=code1_n}
C {devices/lab_pin.sym} 860 620 0 0 {name=l67 sig_type=std_logic lab=code1_n}
N 920 620 940 620 {lab=vdd}
C {devices/lab_pin.sym} 940 620 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 620 0 0 {name=Msteer_park1
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1120 590 1120 570 {lab=steer1}
C {devices/lab_pin.sym} 1120 570 1 1 {name=l69 sig_type=std_logic lab=steer1}
N 1120 650 1120 670 {lab=vpark}
C {devices/lab_pin.sym} 1120 670 3 1 {name=l70 sig_type=std_logic lab=vpark}
N 1080 620 1060 620 {lab=code1}
C {devices/lab_pin.sym} 1060 620 0 0 {name=l71 sig_type=std_logic lab=code1}
N 1120 620 1140 620 {lab=vdd}
C {devices/lab_pin.sym} 1140 620 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 820 0 0 {name=Minvert_p1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 920 790 920 770 {lab=vdd}
C {devices/lab_pin.sym} 920 770 1 1 {name=l73 sig_type=std_logic lab=vdd}
N 920 850 920 870 {lab=code1_n}
C {devices/lab_pin.sym} 920 870 3 1 {name=l74 sig_type=std_logic lab=code1_n}
N 880 820 860 820 {lab=code1}
C {devices/lab_pin.sym} 860 820 0 0 {name=l75 sig_type=std_logic lab=code1}
N 920 820 940 820 {lab=vdd}
C {devices/lab_pin.sym} 940 820 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 940 0 0 {name=Minvert_n1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 910 920 890 {lab=code1_n}
C {devices/lab_pin.sym} 920 890 1 1 {name=l77 sig_type=std_logic lab=code1_n}
N 920 970 920 990 {lab=vss}
C {devices/lab_pin.sym} 920 990 3 1 {name=l78 sig_type=std_logic lab=vss}
N 880 940 860 940 {lab=code1}
C {devices/lab_pin.sym} 860 940 0 0 {name=l79 sig_type=std_logic lab=code1}
N 920 940 940 940 {lab=vss}
C {devices/lab_pin.sym} 940 940 0 1 {name=l80 sig_type=std_logic lab=vss}
T {bit 1, 2 units} 840 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Munit2_1
L=20
W=0.42
nf=1
mult=4
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1420 -30 1420 -50 {lab=vdd}
C {devices/lab_pin.sym} 1420 -50 1 1 {name=l81 sig_type=std_logic lab=vdd}
N 1420 30 1420 50 {lab=unit2_1}
C {devices/lab_pin.sym} 1420 50 3 1 {name=l82 sig_type=std_logic lab=unit2_1}
N 1380 0 1360 0 {lab=reference}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l83 sig_type=std_logic lab=reference}
N 1420 0 1440 0 {lab=vdd}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 120 0 0 {name=Munit2_2
L=20
W=0.42
nf=1
mult=4
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1420 90 1420 70 {lab=unit2_1}
C {devices/lab_pin.sym} 1420 70 1 1 {name=l85 sig_type=std_logic lab=unit2_1}
N 1420 150 1420 170 {lab=unit2_2}
C {devices/lab_pin.sym} 1420 170 3 1 {name=l86 sig_type=std_logic lab=unit2_2}
N 1380 120 1360 120 {lab=reference}
C {devices/lab_pin.sym} 1360 120 0 0 {name=l87 sig_type=std_logic lab=reference}
N 1420 120 1440 120 {lab=vdd}
C {devices/lab_pin.sym} 1440 120 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 240 0 0 {name=Munit2_3
L=20
W=0.42
nf=1
mult=4
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1420 210 1420 190 {lab=unit2_2}
C {devices/lab_pin.sym} 1420 190 1 1 {name=l89 sig_type=std_logic lab=unit2_2}
N 1420 270 1420 290 {lab=unit2_3}
C {devices/lab_pin.sym} 1420 290 3 1 {name=l90 sig_type=std_logic lab=unit2_3}
N 1380 240 1360 240 {lab=reference}
C {devices/lab_pin.sym} 1360 240 0 0 {name=l91 sig_type=std_logic lab=reference}
N 1420 240 1440 240 {lab=vdd}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 360 0 0 {name=Munit2_4
L=20
W=0.42
nf=1
mult=4
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1420 330 1420 310 {lab=unit2_3}
C {devices/lab_pin.sym} 1420 310 1 1 {name=l93 sig_type=std_logic lab=unit2_3}
N 1420 390 1420 410 {lab=steer2}
C {devices/lab_pin.sym} 1420 410 3 1 {name=l94 sig_type=std_logic lab=steer2}
N 1380 360 1360 360 {lab=reference}
C {devices/lab_pin.sym} 1360 360 0 0 {name=l95 sig_type=std_logic lab=reference}
N 1420 360 1440 360 {lab=vdd}
C {devices/lab_pin.sym} 1440 360 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 620 0 0 {name=Msteer_y2
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1420 590 1420 570 {lab=steer2}
C {devices/lab_pin.sym} 1420 570 1 1 {name=l97 sig_type=std_logic lab=steer2}
N 1420 650 1420 670 {lab=y}
C {devices/lab_pin.sym} 1420 670 3 1 {name=l98 sig_type=std_logic lab=y}
N 1380 620 1360 620 {lab=code2_n}
C {devices/lab_pin.sym} 1360 620 0 0 {name=l99 sig_type=std_logic lab=code2_n}
N 1420 620 1440 620 {lab=vdd}
C {devices/lab_pin.sym} 1440 620 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 620 0 0 {name=Msteer_park2
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1620 590 1620 570 {lab=steer2}
C {devices/lab_pin.sym} 1620 570 1 1 {name=l101 sig_type=std_logic lab=steer2}
N 1620 650 1620 670 {lab=vpark}
C {devices/lab_pin.sym} 1620 670 3 1 {name=l102 sig_type=std_logic lab=vpark}
N 1580 620 1560 620 {lab=code2}
C {devices/lab_pin.sym} 1560 620 0 0 {name=l103 sig_type=std_logic lab=code2}
N 1620 620 1640 620 {lab=vdd}
C {devices/lab_pin.sym} 1640 620 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 820 0 0 {name=Minvert_p2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1420 790 1420 770 {lab=vdd}
C {devices/lab_pin.sym} 1420 770 1 1 {name=l105 sig_type=std_logic lab=vdd}
N 1420 850 1420 870 {lab=code2_n}
C {devices/lab_pin.sym} 1420 870 3 1 {name=l106 sig_type=std_logic lab=code2_n}
N 1380 820 1360 820 {lab=code2}
C {devices/lab_pin.sym} 1360 820 0 0 {name=l107 sig_type=std_logic lab=code2}
N 1420 820 1440 820 {lab=vdd}
C {devices/lab_pin.sym} 1440 820 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 940 0 0 {name=Minvert_n2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1420 910 1420 890 {lab=code2_n}
C {devices/lab_pin.sym} 1420 890 1 1 {name=l109 sig_type=std_logic lab=code2_n}
N 1420 970 1420 990 {lab=vss}
C {devices/lab_pin.sym} 1420 990 3 1 {name=l110 sig_type=std_logic lab=vss}
N 1380 940 1360 940 {lab=code2}
C {devices/lab_pin.sym} 1360 940 0 0 {name=l111 sig_type=std_logic lab=code2}
N 1420 940 1440 940 {lab=vss}
C {devices/lab_pin.sym} 1440 940 0 1 {name=l112 sig_type=std_logic lab=vss}
T {bit 2, 4 units} 1340 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=Munit3_1
L=20
W=0.42
nf=1
mult=8
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1920 -30 1920 -50 {lab=vdd}
C {devices/lab_pin.sym} 1920 -50 1 1 {name=l113 sig_type=std_logic lab=vdd}
N 1920 30 1920 50 {lab=unit3_1}
C {devices/lab_pin.sym} 1920 50 3 1 {name=l114 sig_type=std_logic lab=unit3_1}
N 1880 0 1860 0 {lab=reference}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l115 sig_type=std_logic lab=reference}
N 1920 0 1940 0 {lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 120 0 0 {name=Munit3_2
L=20
W=0.42
nf=1
mult=8
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1920 90 1920 70 {lab=unit3_1}
C {devices/lab_pin.sym} 1920 70 1 1 {name=l117 sig_type=std_logic lab=unit3_1}
N 1920 150 1920 170 {lab=unit3_2}
C {devices/lab_pin.sym} 1920 170 3 1 {name=l118 sig_type=std_logic lab=unit3_2}
N 1880 120 1860 120 {lab=reference}
C {devices/lab_pin.sym} 1860 120 0 0 {name=l119 sig_type=std_logic lab=reference}
N 1920 120 1940 120 {lab=vdd}
C {devices/lab_pin.sym} 1940 120 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 240 0 0 {name=Munit3_3
L=20
W=0.42
nf=1
mult=8
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1920 210 1920 190 {lab=unit3_2}
C {devices/lab_pin.sym} 1920 190 1 1 {name=l121 sig_type=std_logic lab=unit3_2}
N 1920 270 1920 290 {lab=unit3_3}
C {devices/lab_pin.sym} 1920 290 3 1 {name=l122 sig_type=std_logic lab=unit3_3}
N 1880 240 1860 240 {lab=reference}
C {devices/lab_pin.sym} 1860 240 0 0 {name=l123 sig_type=std_logic lab=reference}
N 1920 240 1940 240 {lab=vdd}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 360 0 0 {name=Munit3_4
L=20
W=0.42
nf=1
mult=8
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1920 330 1920 310 {lab=unit3_3}
C {devices/lab_pin.sym} 1920 310 1 1 {name=l125 sig_type=std_logic lab=unit3_3}
N 1920 390 1920 410 {lab=steer3}
C {devices/lab_pin.sym} 1920 410 3 1 {name=l126 sig_type=std_logic lab=steer3}
N 1880 360 1860 360 {lab=reference}
C {devices/lab_pin.sym} 1860 360 0 0 {name=l127 sig_type=std_logic lab=reference}
N 1920 360 1940 360 {lab=vdd}
C {devices/lab_pin.sym} 1940 360 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 620 0 0 {name=Msteer_y3
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1920 590 1920 570 {lab=steer3}
C {devices/lab_pin.sym} 1920 570 1 1 {name=l129 sig_type=std_logic lab=steer3}
N 1920 650 1920 670 {lab=y}
C {devices/lab_pin.sym} 1920 670 3 1 {name=l130 sig_type=std_logic lab=y}
N 1880 620 1860 620 {lab=code3_n}
C {devices/lab_pin.sym} 1860 620 0 0 {name=l131 sig_type=std_logic lab=code3_n}
N 1920 620 1940 620 {lab=vdd}
C {devices/lab_pin.sym} 1940 620 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 620 0 0 {name=Msteer_park3
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2120 590 2120 570 {lab=steer3}
C {devices/lab_pin.sym} 2120 570 1 1 {name=l133 sig_type=std_logic lab=steer3}
N 2120 650 2120 670 {lab=vpark}
C {devices/lab_pin.sym} 2120 670 3 1 {name=l134 sig_type=std_logic lab=vpark}
N 2080 620 2060 620 {lab=code3}
C {devices/lab_pin.sym} 2060 620 0 0 {name=l135 sig_type=std_logic lab=code3}
N 2120 620 2140 620 {lab=vdd}
C {devices/lab_pin.sym} 2140 620 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 820 0 0 {name=Minvert_p3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1920 790 1920 770 {lab=vdd}
C {devices/lab_pin.sym} 1920 770 1 1 {name=l137 sig_type=std_logic lab=vdd}
N 1920 850 1920 870 {lab=code3_n}
C {devices/lab_pin.sym} 1920 870 3 1 {name=l138 sig_type=std_logic lab=code3_n}
N 1880 820 1860 820 {lab=code3}
C {devices/lab_pin.sym} 1860 820 0 0 {name=l139 sig_type=std_logic lab=code3}
N 1920 820 1940 820 {lab=vdd}
C {devices/lab_pin.sym} 1940 820 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 940 0 0 {name=Minvert_n3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1920 910 1920 890 {lab=code3_n}
C {devices/lab_pin.sym} 1920 890 1 1 {name=l141 sig_type=std_logic lab=code3_n}
N 1920 970 1920 990 {lab=vss}
C {devices/lab_pin.sym} 1920 990 3 1 {name=l142 sig_type=std_logic lab=vss}
N 1880 940 1860 940 {lab=code3}
C {devices/lab_pin.sym} 1860 940 0 0 {name=l143 sig_type=std_logic lab=code3}
N 1920 940 1940 940 {lab=vss}
C {devices/lab_pin.sym} 1940 940 0 1 {name=l144 sig_type=std_logic lab=vss}
T {bit 3, 8 units} 1840 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=Munit4_1
L=20
W=0.42
nf=1
mult=16
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2420 -30 2420 -50 {lab=vdd}
C {devices/lab_pin.sym} 2420 -50 1 1 {name=l145 sig_type=std_logic lab=vdd}
N 2420 30 2420 50 {lab=unit4_1}
C {devices/lab_pin.sym} 2420 50 3 1 {name=l146 sig_type=std_logic lab=unit4_1}
N 2380 0 2360 0 {lab=reference}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l147 sig_type=std_logic lab=reference}
N 2420 0 2440 0 {lab=vdd}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 120 0 0 {name=Munit4_2
L=20
W=0.42
nf=1
mult=16
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2420 90 2420 70 {lab=unit4_1}
C {devices/lab_pin.sym} 2420 70 1 1 {name=l149 sig_type=std_logic lab=unit4_1}
N 2420 150 2420 170 {lab=unit4_2}
C {devices/lab_pin.sym} 2420 170 3 1 {name=l150 sig_type=std_logic lab=unit4_2}
N 2380 120 2360 120 {lab=reference}
C {devices/lab_pin.sym} 2360 120 0 0 {name=l151 sig_type=std_logic lab=reference}
N 2420 120 2440 120 {lab=vdd}
C {devices/lab_pin.sym} 2440 120 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 240 0 0 {name=Munit4_3
L=20
W=0.42
nf=1
mult=16
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2420 210 2420 190 {lab=unit4_2}
C {devices/lab_pin.sym} 2420 190 1 1 {name=l153 sig_type=std_logic lab=unit4_2}
N 2420 270 2420 290 {lab=unit4_3}
C {devices/lab_pin.sym} 2420 290 3 1 {name=l154 sig_type=std_logic lab=unit4_3}
N 2380 240 2360 240 {lab=reference}
C {devices/lab_pin.sym} 2360 240 0 0 {name=l155 sig_type=std_logic lab=reference}
N 2420 240 2440 240 {lab=vdd}
C {devices/lab_pin.sym} 2440 240 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 360 0 0 {name=Munit4_4
L=20
W=0.42
nf=1
mult=16
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2420 330 2420 310 {lab=unit4_3}
C {devices/lab_pin.sym} 2420 310 1 1 {name=l157 sig_type=std_logic lab=unit4_3}
N 2420 390 2420 410 {lab=steer4}
C {devices/lab_pin.sym} 2420 410 3 1 {name=l158 sig_type=std_logic lab=steer4}
N 2380 360 2360 360 {lab=reference}
C {devices/lab_pin.sym} 2360 360 0 0 {name=l159 sig_type=std_logic lab=reference}
N 2420 360 2440 360 {lab=vdd}
C {devices/lab_pin.sym} 2440 360 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 620 0 0 {name=Msteer_y4
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2420 590 2420 570 {lab=steer4}
C {devices/lab_pin.sym} 2420 570 1 1 {name=l161 sig_type=std_logic lab=steer4}
N 2420 650 2420 670 {lab=y}
C {devices/lab_pin.sym} 2420 670 3 1 {name=l162 sig_type=std_logic lab=y}
N 2380 620 2360 620 {lab=code4_n}
C {devices/lab_pin.sym} 2360 620 0 0 {name=l163 sig_type=std_logic lab=code4_n}
N 2420 620 2440 620 {lab=vdd}
C {devices/lab_pin.sym} 2440 620 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 620 0 0 {name=Msteer_park4
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2620 590 2620 570 {lab=steer4}
C {devices/lab_pin.sym} 2620 570 1 1 {name=l165 sig_type=std_logic lab=steer4}
N 2620 650 2620 670 {lab=vpark}
C {devices/lab_pin.sym} 2620 670 3 1 {name=l166 sig_type=std_logic lab=vpark}
N 2580 620 2560 620 {lab=code4}
C {devices/lab_pin.sym} 2560 620 0 0 {name=l167 sig_type=std_logic lab=code4}
N 2620 620 2640 620 {lab=vdd}
C {devices/lab_pin.sym} 2640 620 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 820 0 0 {name=Minvert_p4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2420 790 2420 770 {lab=vdd}
C {devices/lab_pin.sym} 2420 770 1 1 {name=l169 sig_type=std_logic lab=vdd}
N 2420 850 2420 870 {lab=code4_n}
C {devices/lab_pin.sym} 2420 870 3 1 {name=l170 sig_type=std_logic lab=code4_n}
N 2380 820 2360 820 {lab=code4}
C {devices/lab_pin.sym} 2360 820 0 0 {name=l171 sig_type=std_logic lab=code4}
N 2420 820 2440 820 {lab=vdd}
C {devices/lab_pin.sym} 2440 820 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 940 0 0 {name=Minvert_n4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2420 910 2420 890 {lab=code4_n}
C {devices/lab_pin.sym} 2420 890 1 1 {name=l173 sig_type=std_logic lab=code4_n}
N 2420 970 2420 990 {lab=vss}
C {devices/lab_pin.sym} 2420 990 3 1 {name=l174 sig_type=std_logic lab=vss}
N 2380 940 2360 940 {lab=code4}
C {devices/lab_pin.sym} 2360 940 0 0 {name=l175 sig_type=std_logic lab=code4}
N 2420 940 2440 940 {lab=vss}
C {devices/lab_pin.sym} 2440 940 0 1 {name=l176 sig_type=std_logic lab=vss}
T {bit 4, 16 units} 2340 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 0 0 0 {name=Munit5_1
L=20
W=0.42
nf=1
mult=32
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2920 -30 2920 -50 {lab=vdd}
C {devices/lab_pin.sym} 2920 -50 1 1 {name=l177 sig_type=std_logic lab=vdd}
N 2920 30 2920 50 {lab=unit5_1}
C {devices/lab_pin.sym} 2920 50 3 1 {name=l178 sig_type=std_logic lab=unit5_1}
N 2880 0 2860 0 {lab=reference}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l179 sig_type=std_logic lab=reference}
N 2920 0 2940 0 {lab=vdd}
C {devices/lab_pin.sym} 2940 0 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 120 0 0 {name=Munit5_2
L=20
W=0.42
nf=1
mult=32
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2920 90 2920 70 {lab=unit5_1}
C {devices/lab_pin.sym} 2920 70 1 1 {name=l181 sig_type=std_logic lab=unit5_1}
N 2920 150 2920 170 {lab=unit5_2}
C {devices/lab_pin.sym} 2920 170 3 1 {name=l182 sig_type=std_logic lab=unit5_2}
N 2880 120 2860 120 {lab=reference}
C {devices/lab_pin.sym} 2860 120 0 0 {name=l183 sig_type=std_logic lab=reference}
N 2920 120 2940 120 {lab=vdd}
C {devices/lab_pin.sym} 2940 120 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 240 0 0 {name=Munit5_3
L=20
W=0.42
nf=1
mult=32
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2920 210 2920 190 {lab=unit5_2}
C {devices/lab_pin.sym} 2920 190 1 1 {name=l185 sig_type=std_logic lab=unit5_2}
N 2920 270 2920 290 {lab=unit5_3}
C {devices/lab_pin.sym} 2920 290 3 1 {name=l186 sig_type=std_logic lab=unit5_3}
N 2880 240 2860 240 {lab=reference}
C {devices/lab_pin.sym} 2860 240 0 0 {name=l187 sig_type=std_logic lab=reference}
N 2920 240 2940 240 {lab=vdd}
C {devices/lab_pin.sym} 2940 240 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 360 0 0 {name=Munit5_4
L=20
W=0.42
nf=1
mult=32
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2920 330 2920 310 {lab=unit5_3}
C {devices/lab_pin.sym} 2920 310 1 1 {name=l189 sig_type=std_logic lab=unit5_3}
N 2920 390 2920 410 {lab=steer5}
C {devices/lab_pin.sym} 2920 410 3 1 {name=l190 sig_type=std_logic lab=steer5}
N 2880 360 2860 360 {lab=reference}
C {devices/lab_pin.sym} 2860 360 0 0 {name=l191 sig_type=std_logic lab=reference}
N 2920 360 2940 360 {lab=vdd}
C {devices/lab_pin.sym} 2940 360 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 620 0 0 {name=Msteer_y5
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2920 590 2920 570 {lab=steer5}
C {devices/lab_pin.sym} 2920 570 1 1 {name=l193 sig_type=std_logic lab=steer5}
N 2920 650 2920 670 {lab=y}
C {devices/lab_pin.sym} 2920 670 3 1 {name=l194 sig_type=std_logic lab=y}
N 2880 620 2860 620 {lab=code5_n}
C {devices/lab_pin.sym} 2860 620 0 0 {name=l195 sig_type=std_logic lab=code5_n}
N 2920 620 2940 620 {lab=vdd}
C {devices/lab_pin.sym} 2940 620 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 620 0 0 {name=Msteer_park5
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3120 590 3120 570 {lab=steer5}
C {devices/lab_pin.sym} 3120 570 1 1 {name=l197 sig_type=std_logic lab=steer5}
N 3120 650 3120 670 {lab=vpark}
C {devices/lab_pin.sym} 3120 670 3 1 {name=l198 sig_type=std_logic lab=vpark}
N 3080 620 3060 620 {lab=code5}
C {devices/lab_pin.sym} 3060 620 0 0 {name=l199 sig_type=std_logic lab=code5}
N 3120 620 3140 620 {lab=vdd}
C {devices/lab_pin.sym} 3140 620 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 820 0 0 {name=Minvert_p5
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2920 790 2920 770 {lab=vdd}
C {devices/lab_pin.sym} 2920 770 1 1 {name=l201 sig_type=std_logic lab=vdd}
N 2920 850 2920 870 {lab=code5_n}
C {devices/lab_pin.sym} 2920 870 3 1 {name=l202 sig_type=std_logic lab=code5_n}
N 2880 820 2860 820 {lab=code5}
C {devices/lab_pin.sym} 2860 820 0 0 {name=l203 sig_type=std_logic lab=code5}
N 2920 820 2940 820 {lab=vdd}
C {devices/lab_pin.sym} 2940 820 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 940 0 0 {name=Minvert_n5
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2920 910 2920 890 {lab=code5_n}
C {devices/lab_pin.sym} 2920 890 1 1 {name=l205 sig_type=std_logic lab=code5_n}
N 2920 970 2920 990 {lab=vss}
C {devices/lab_pin.sym} 2920 990 3 1 {name=l206 sig_type=std_logic lab=vss}
N 2880 940 2860 940 {lab=code5}
C {devices/lab_pin.sym} 2860 940 0 0 {name=l207 sig_type=std_logic lab=code5}
N 2920 940 2940 940 {lab=vss}
C {devices/lab_pin.sym} 2940 940 0 1 {name=l208 sig_type=std_logic lab=vss}
T {bit 5, 32 units} 2840 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 0 0 0 {name=Munit6_1
L=20
W=0.42
nf=1
mult=64
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3420 -30 3420 -50 {lab=vdd}
C {devices/lab_pin.sym} 3420 -50 1 1 {name=l209 sig_type=std_logic lab=vdd}
N 3420 30 3420 50 {lab=unit6_1}
C {devices/lab_pin.sym} 3420 50 3 1 {name=l210 sig_type=std_logic lab=unit6_1}
N 3380 0 3360 0 {lab=reference}
C {devices/lab_pin.sym} 3360 0 0 0 {name=l211 sig_type=std_logic lab=reference}
N 3420 0 3440 0 {lab=vdd}
C {devices/lab_pin.sym} 3440 0 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 120 0 0 {name=Munit6_2
L=20
W=0.42
nf=1
mult=64
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3420 90 3420 70 {lab=unit6_1}
C {devices/lab_pin.sym} 3420 70 1 1 {name=l213 sig_type=std_logic lab=unit6_1}
N 3420 150 3420 170 {lab=unit6_2}
C {devices/lab_pin.sym} 3420 170 3 1 {name=l214 sig_type=std_logic lab=unit6_2}
N 3380 120 3360 120 {lab=reference}
C {devices/lab_pin.sym} 3360 120 0 0 {name=l215 sig_type=std_logic lab=reference}
N 3420 120 3440 120 {lab=vdd}
C {devices/lab_pin.sym} 3440 120 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 240 0 0 {name=Munit6_3
L=20
W=0.42
nf=1
mult=64
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3420 210 3420 190 {lab=unit6_2}
C {devices/lab_pin.sym} 3420 190 1 1 {name=l217 sig_type=std_logic lab=unit6_2}
N 3420 270 3420 290 {lab=unit6_3}
C {devices/lab_pin.sym} 3420 290 3 1 {name=l218 sig_type=std_logic lab=unit6_3}
N 3380 240 3360 240 {lab=reference}
C {devices/lab_pin.sym} 3360 240 0 0 {name=l219 sig_type=std_logic lab=reference}
N 3420 240 3440 240 {lab=vdd}
C {devices/lab_pin.sym} 3440 240 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 360 0 0 {name=Munit6_4
L=20
W=0.42
nf=1
mult=64
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3420 330 3420 310 {lab=unit6_3}
C {devices/lab_pin.sym} 3420 310 1 1 {name=l221 sig_type=std_logic lab=unit6_3}
N 3420 390 3420 410 {lab=steer6}
C {devices/lab_pin.sym} 3420 410 3 1 {name=l222 sig_type=std_logic lab=steer6}
N 3380 360 3360 360 {lab=reference}
C {devices/lab_pin.sym} 3360 360 0 0 {name=l223 sig_type=std_logic lab=reference}
N 3420 360 3440 360 {lab=vdd}
C {devices/lab_pin.sym} 3440 360 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 620 0 0 {name=Msteer_y6
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3420 590 3420 570 {lab=steer6}
C {devices/lab_pin.sym} 3420 570 1 1 {name=l225 sig_type=std_logic lab=steer6}
N 3420 650 3420 670 {lab=y}
C {devices/lab_pin.sym} 3420 670 3 1 {name=l226 sig_type=std_logic lab=y}
N 3380 620 3360 620 {lab=code6_n}
C {devices/lab_pin.sym} 3360 620 0 0 {name=l227 sig_type=std_logic lab=code6_n}
N 3420 620 3440 620 {lab=vdd}
C {devices/lab_pin.sym} 3440 620 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 620 0 0 {name=Msteer_park6
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3620 590 3620 570 {lab=steer6}
C {devices/lab_pin.sym} 3620 570 1 1 {name=l229 sig_type=std_logic lab=steer6}
N 3620 650 3620 670 {lab=vpark}
C {devices/lab_pin.sym} 3620 670 3 1 {name=l230 sig_type=std_logic lab=vpark}
N 3580 620 3560 620 {lab=code6}
C {devices/lab_pin.sym} 3560 620 0 0 {name=l231 sig_type=std_logic lab=code6}
N 3620 620 3640 620 {lab=vdd}
C {devices/lab_pin.sym} 3640 620 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 820 0 0 {name=Minvert_p6
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3420 790 3420 770 {lab=vdd}
C {devices/lab_pin.sym} 3420 770 1 1 {name=l233 sig_type=std_logic lab=vdd}
N 3420 850 3420 870 {lab=code6_n}
C {devices/lab_pin.sym} 3420 870 3 1 {name=l234 sig_type=std_logic lab=code6_n}
N 3380 820 3360 820 {lab=code6}
C {devices/lab_pin.sym} 3360 820 0 0 {name=l235 sig_type=std_logic lab=code6}
N 3420 820 3440 820 {lab=vdd}
C {devices/lab_pin.sym} 3440 820 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 940 0 0 {name=Minvert_n6
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3420 910 3420 890 {lab=code6_n}
C {devices/lab_pin.sym} 3420 890 1 1 {name=l237 sig_type=std_logic lab=code6_n}
N 3420 970 3420 990 {lab=vss}
C {devices/lab_pin.sym} 3420 990 3 1 {name=l238 sig_type=std_logic lab=vss}
N 3380 940 3360 940 {lab=code6}
C {devices/lab_pin.sym} 3360 940 0 0 {name=l239 sig_type=std_logic lab=code6}
N 3420 940 3440 940 {lab=vss}
C {devices/lab_pin.sym} 3440 940 0 1 {name=l240 sig_type=std_logic lab=vss}
T {bit 6, 64 units} 3340 -140 0 0 0.3 0.3 {}
T {Unit 0.42/80 as four 0.42/20 in series, the longest modelled bin. 1.9 mV of Vt sigma at 9 V^-1 gm/I
is 1.7 % a unit, about 0.2 step of DNL sigma from code 63 to 64. A bit is one device with mult, whose single
mismatch draw is scaled to the whole area, so it has the sigma of separate units} 400 -240 0 0 0.25 0.25 {}
T {0.42/0.35 lvt switches, fully on with the gate at 0 V.
A unit's drain follows y or vpark and sees the same
level in both states. Minimum size keeps the load on y low} -520 560 0 0 0.25 0.25 {}
T {L=0.5 inverters keep the leakage down at ff_hot} -520 820 0 0 0.25 0.25 {}
T {16 spare units drained to vdd, so the array
keeps its common-centroid plan} 3940 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=Mcopy1
L=20
W=0.42
nf=1
mult=16
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 4020 -30 4020 -50 {lab=vdd}
C {devices/lab_pin.sym} 4020 -50 1 1 {name=l241 sig_type=std_logic lab=vdd}
N 4020 30 4020 50 {lab=copy_1}
C {devices/lab_pin.sym} 4020 50 3 1 {name=l242 sig_type=std_logic lab=copy_1}
N 3980 0 3960 0 {lab=reference}
C {devices/lab_pin.sym} 3960 0 0 0 {name=l243 sig_type=std_logic lab=reference}
N 4020 0 4040 0 {lab=vdd}
C {devices/lab_pin.sym} 4040 0 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 120 0 0 {name=Mcopy2
L=20
W=0.42
nf=1
mult=16
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 4020 90 4020 70 {lab=copy_1}
C {devices/lab_pin.sym} 4020 70 1 1 {name=l245 sig_type=std_logic lab=copy_1}
N 4020 150 4020 170 {lab=copy_2}
C {devices/lab_pin.sym} 4020 170 3 1 {name=l246 sig_type=std_logic lab=copy_2}
N 3980 120 3960 120 {lab=reference}
C {devices/lab_pin.sym} 3960 120 0 0 {name=l247 sig_type=std_logic lab=reference}
N 4020 120 4040 120 {lab=vdd}
C {devices/lab_pin.sym} 4040 120 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 240 0 0 {name=Mcopy3
L=20
W=0.42
nf=1
mult=16
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 4020 210 4020 190 {lab=copy_2}
C {devices/lab_pin.sym} 4020 190 1 1 {name=l249 sig_type=std_logic lab=copy_2}
N 4020 270 4020 290 {lab=copy_3}
C {devices/lab_pin.sym} 4020 290 3 1 {name=l250 sig_type=std_logic lab=copy_3}
N 3980 240 3960 240 {lab=reference}
C {devices/lab_pin.sym} 3960 240 0 0 {name=l251 sig_type=std_logic lab=reference}
N 4020 240 4040 240 {lab=vdd}
C {devices/lab_pin.sym} 4040 240 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 360 0 0 {name=Mcopy4
L=20
W=0.42
nf=1
mult=16
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 4020 330 4020 310 {lab=copy_3}
C {devices/lab_pin.sym} 4020 310 1 1 {name=l253 sig_type=std_logic lab=copy_3}
N 4020 390 4020 410 {lab=vdd}
C {devices/lab_pin.sym} 4020 410 3 1 {name=l254 sig_type=std_logic lab=vdd}
N 3980 360 3960 360 {lab=reference}
C {devices/lab_pin.sym} 3960 360 0 0 {name=l255 sig_type=std_logic lab=reference}
N 4020 360 4040 360 {lab=vdd}
C {devices/lab_pin.sym} 4040 360 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=Msink_reference1
L=5
W=1
nf=1
mult=2
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4420 -30 4420 -50 {lab=sink_gate}
C {devices/lab_pin.sym} 4420 -50 1 1 {name=l257 sig_type=std_logic lab=sink_gate}
N 4420 30 4420 50 {lab=sink_reference_1}
C {devices/lab_pin.sym} 4420 50 3 1 {name=l258 sig_type=std_logic lab=sink_reference_1}
N 4380 0 4360 0 {lab=sink_gate}
C {devices/lab_pin.sym} 4360 0 0 0 {name=l259 sig_type=std_logic lab=sink_gate}
N 4420 0 4440 0 {lab=vss}
C {devices/lab_pin.sym} 4440 0 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 120 0 0 {name=Msink_reference2
L=5
W=1
nf=1
mult=2
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4420 90 4420 70 {lab=sink_reference_1}
C {devices/lab_pin.sym} 4420 70 1 1 {name=l261 sig_type=std_logic lab=sink_reference_1}
N 4420 150 4420 170 {lab=sink_reference_2}
C {devices/lab_pin.sym} 4420 170 3 1 {name=l262 sig_type=std_logic lab=sink_reference_2}
N 4380 120 4360 120 {lab=sink_gate}
C {devices/lab_pin.sym} 4360 120 0 0 {name=l263 sig_type=std_logic lab=sink_gate}
N 4420 120 4440 120 {lab=vss}
C {devices/lab_pin.sym} 4440 120 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 240 0 0 {name=Msink_reference3
L=5
W=1
nf=1
mult=2
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4420 210 4420 190 {lab=sink_reference_2}
C {devices/lab_pin.sym} 4420 190 1 1 {name=l265 sig_type=std_logic lab=sink_reference_2}
N 4420 270 4420 290 {lab=sink_reference_3}
C {devices/lab_pin.sym} 4420 290 3 1 {name=l266 sig_type=std_logic lab=sink_reference_3}
N 4380 240 4360 240 {lab=sink_gate}
C {devices/lab_pin.sym} 4360 240 0 0 {name=l267 sig_type=std_logic lab=sink_gate}
N 4420 240 4440 240 {lab=vss}
C {devices/lab_pin.sym} 4440 240 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 360 0 0 {name=Msink_reference4
L=5
W=1
nf=1
mult=2
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4420 330 4420 310 {lab=sink_reference_3}
C {devices/lab_pin.sym} 4420 310 1 1 {name=l269 sig_type=std_logic lab=sink_reference_3}
N 4420 390 4420 410 {lab=vss}
C {devices/lab_pin.sym} 4420 410 3 1 {name=l270 sig_type=std_logic lab=vss}
N 4380 360 4360 360 {lab=sink_gate}
C {devices/lab_pin.sym} 4360 360 0 0 {name=l271 sig_type=std_logic lab=sink_gate}
N 4420 360 4440 360 {lab=vss}
C {devices/lab_pin.sym} 4440 360 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=Msink1
L=5
W=1
nf=1
mult=2
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4820 -30 4820 -50 {lab=y}
C {devices/lab_pin.sym} 4820 -50 1 1 {name=l273 sig_type=std_logic lab=y}
N 4820 30 4820 50 {lab=sink_1}
C {devices/lab_pin.sym} 4820 50 3 1 {name=l274 sig_type=std_logic lab=sink_1}
N 4780 0 4760 0 {lab=sink_gate}
C {devices/lab_pin.sym} 4760 0 0 0 {name=l275 sig_type=std_logic lab=sink_gate}
N 4820 0 4840 0 {lab=vss}
C {devices/lab_pin.sym} 4840 0 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 120 0 0 {name=Msink2
L=5
W=1
nf=1
mult=2
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4820 90 4820 70 {lab=sink_1}
C {devices/lab_pin.sym} 4820 70 1 1 {name=l277 sig_type=std_logic lab=sink_1}
N 4820 150 4820 170 {lab=sink_2}
C {devices/lab_pin.sym} 4820 170 3 1 {name=l278 sig_type=std_logic lab=sink_2}
N 4780 120 4760 120 {lab=sink_gate}
C {devices/lab_pin.sym} 4760 120 0 0 {name=l279 sig_type=std_logic lab=sink_gate}
N 4820 120 4840 120 {lab=vss}
C {devices/lab_pin.sym} 4840 120 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 240 0 0 {name=Msink3
L=5
W=1
nf=1
mult=2
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4820 210 4820 190 {lab=sink_2}
C {devices/lab_pin.sym} 4820 190 1 1 {name=l281 sig_type=std_logic lab=sink_2}
N 4820 270 4820 290 {lab=sink_3}
C {devices/lab_pin.sym} 4820 290 3 1 {name=l282 sig_type=std_logic lab=sink_3}
N 4780 240 4760 240 {lab=sink_gate}
C {devices/lab_pin.sym} 4760 240 0 0 {name=l283 sig_type=std_logic lab=sink_gate}
N 4820 240 4840 240 {lab=vss}
C {devices/lab_pin.sym} 4840 240 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 360 0 0 {name=Msink4
L=5
W=1
nf=1
mult=2
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4820 330 4820 310 {lab=sink_3}
C {devices/lab_pin.sym} 4820 310 1 1 {name=l285 sig_type=std_logic lab=sink_3}
N 4820 390 4820 410 {lab=vss}
C {devices/lab_pin.sym} 4820 410 3 1 {name=l286 sig_type=std_logic lab=vss}
N 4780 360 4760 360 {lab=sink_gate}
C {devices/lab_pin.sym} 4760 360 0 0 {name=l287 sig_type=std_logic lab=sink_gate}
N 4820 360 4840 360 {lab=vss}
C {devices/lab_pin.sym} 4840 360 0 1 {name=l288 sig_type=std_logic lab=vss}
T {The 64 reference units set the sink through a 1:1 mirror, so code 64 gives zero.
1/20 as four 1/5 in series, two of each interleaved: 0.6 pF on sink_gate
follows the reference units within about 1 us of start-up} 4340 -240 0 0 0.25 0.25 {}
