v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -480 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=vref}
C {ipin.sym} -600 -400 0 0 {name=p5 lab=interleave}
C {opin.sym} -600 -360 0 0 {name=p6 lab=ib}
C {opin.sym} -600 -320 0 0 {name=p7 lab=idump}
C {opin.sym} -600 -280 0 0 {name=p8 lab=iidle}
C {opin.sym} -600 -240 0 0 {name=p9 lab=vbn}
C {opin.sym} -600 -200 0 0 {name=p10 lab=ib_b}
C {opin.sym} -600 -160 0 0 {name=p11 lab=iidle_b}
C {opin.sym} -600 -120 0 0 {name=p12 lab=vbn_b}
C {opin.sym} -600 -80 0 0 {name=p13 lab=itrim_a}
C {opin.sym} -600 -40 0 0 {name=p14 lab=itrim_b}
C {opin.sym} -600 0 0 0 {name=p15 lab=vpark}
T {chancopier_bias} -600 -720 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Minvert_p
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=interleave}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=interleave_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {interleave_n for the
switches, minimum size} 220 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Minvert_n
L=0.15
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
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=interleave_n}
C {lab_pin.sym} -20 260 0 0 {name=l6 sig_type=std_logic lab=interleave}
C {lab_pin.sym} 20 290 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Minput_cascode
L=2
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 520 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 550 0 1 {name=l11 sig_type=std_logic lab=input_mid}
C {lab_pin.sym} 20 520 0 1 {name=l12 sig_type=std_logic lab=vss}
T {top of the input stack: the old
8/2 diode, and a replica of every
NMOS cascode at its density} 220 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Minput
L=12
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l13 sig_type=std_logic lab=input_mid}
C {lab_pin.sym} -20 780 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 810 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W/L a sixth of the top, in triode:
its drop is the V_DS of every
NMOS source, and tracks V_dsat} 220 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=Mcopy_cascode
L=2
W=4.2
nf=1
mult=1
ad=1.218
pd=8.98
as=1.218
ps=8.98
nrd=0.0690476 nrs=0.0690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 1040 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1070 0 1 {name=l19 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 20 1040 0 1 {name=l20 sig_type=std_logic lab=vss}
T {the input stack at 4.2 wide
for I_B = 20 uA at tt} 220 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mcopy
L=12
W=4.2
nf=1
mult=1
ad=1.218
pd=8.98
as=1.218
ps=8.98
nrd=0.0690476 nrs=0.0690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 1 {name=l21 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} -20 1300 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=Mshift_cascode
L=2
W=2.4
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.120833 nrs=0.120833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l25 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 1560 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1590 0 1 {name=l27 sig_type=std_logic lab=shift_mid}
C {lab_pin.sym} 20 1560 0 1 {name=l28 sig_type=std_logic lab=vss}
T {the input stack at about
5 uA, feeds the vcp stack} 220 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=Mshift
L=12
W=2.4
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.120833 nrs=0.120833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1790 0 1 {name=l29 sig_type=std_logic lab=shift_mid}
C {lab_pin.sym} -20 1820 0 0 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1850 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mref
L=6
W=108
nf=3
mult=1
ad=20.88
pd=145.16
as=20.88
ps=145.16
nrd=0.00268519 nrs=0.00268519
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {plain diode: a cascoded lvt diode
has no room for both devices
at fs, 85 C and 1.62 V} 1120 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 260 0 0 {name=Mvcp
L=20
W=30
nf=1
mult=1
ad=8.7
pd=60.58
as=8.7
ps=60.58
nrd=0.00966667 nrs=0.00966667
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 260 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 290 0 1 {name=l39 sig_type=std_logic lab=vcp_mid}
C {lab_pin.sym} 920 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {in triode: its V_SD is the V_SD
of every PMOS source, 50 mV or
more over V_dsat} 1120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=Mvcp_cascode
L=4
W=48
nf=1
mult=1
ad=13.92
pd=96.58
as=13.92
ps=96.58
nrd=0.00604167 nrs=0.00604167
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 490 0 1 {name=l41 sig_type=std_logic lab=vcp_mid}
C {lab_pin.sym} 880 520 0 0 {name=l42 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 550 0 1 {name=l43 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 520 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {output cascode density at
5 uA, so its V_SG is theirs} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 780 0 0 {name=Mib
L=6
W=216
nf=6
mult=1
ad=31.32
pd=217.74
as=41.76
ps=290.32
nrd=0.00134259 nrs=0.00134259
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 780 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 810 0 1 {name=l47 sig_type=std_logic lab=ib_mid}
C {lab_pin.sym} 920 780 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {W/L 36 as before, L=6 for output
resistance: with 0.52 V for both
devices at 1.62 V and ib at 1.10 V
L=4 misses ib_compliance when hot} 1120 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1040 0 0 {name=Mib_cascode
L=4
W=192
nf=4
mult=1
ad=27.84
pd=193.16
as=41.76
ps=289.74
nrd=0.00151042 nrs=0.00151042
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 1010 0 1 {name=l49 sig_type=std_logic lab=ib_mid}
C {lab_pin.sym} 880 1040 0 0 {name=l50 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 1070 0 1 {name=l51 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 1040 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W/L 48 as before, L=4
for the same reason} 1120 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1300 0 0 {name=Mdump
L=6
W=216
nf=6
mult=1
ad=31.32
pd=217.74
as=41.76
ps=290.32
nrd=0.00134259 nrs=0.00134259
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 1270 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1300 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 1330 0 1 {name=l55 sig_type=std_logic lab=dump_mid}
C {lab_pin.sym} 920 1300 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {same pair as I_B} 1120 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1560 0 0 {name=Mdump_cascode
L=4
W=192
nf=4
mult=1
ad=27.84
pd=193.16
as=41.76
ps=289.74
nrd=0.00151042 nrs=0.00151042
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 1530 0 1 {name=l57 sig_type=std_logic lab=dump_mid}
C {lab_pin.sym} 880 1560 0 0 {name=l58 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 1590 0 1 {name=l59 sig_type=std_logic lab=idump}
C {lab_pin.sym} 920 1560 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mbn_source
L=6
W=108
nf=3
mult=1
ad=20.88
pd=145.16
as=20.88
ps=145.16
nrd=0.00268519 nrs=0.00268519
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 30 0 1 {name=l63 sig_type=std_logic lab=bn_source_mid}
C {lab_pin.sym} 1820 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {half an output:
10 uA for vbn} 2020 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 260 0 0 {name=Mbn_source_cascode
L=4
W=96
nf=2
mult=1
ad=13.92
pd=96.58
as=27.84
ps=193.16
nrd=0.00302083 nrs=0.00302083
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 230 0 1 {name=l65 sig_type=std_logic lab=bn_source_mid}
C {lab_pin.sym} 1780 260 0 0 {name=l66 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1820 290 0 1 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 260 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=Mbn_cascode
L=2
W=4.25
nf=1
mult=1
ad=1.2325
pd=9.08
as=1.2325
ps=9.08
nrd=0.0682353 nrs=0.0682353
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 490 0 1 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1780 520 0 0 {name=l70 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1820 550 0 1 {name=l71 sig_type=std_logic lab=bn_mid}
C {lab_pin.sym} 1820 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {4.25 wide at 10 uA gives
the old 8/2 diode level} 2020 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=Mbn
L=2
W=4.25
nf=1
mult=1
ad=1.2325
pd=9.08
as=1.2325
ps=9.08
nrd=0.0682353 nrs=0.0682353
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 750 0 1 {name=l73 sig_type=std_logic lab=bn_mid}
C {lab_pin.sym} 1780 780 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 810 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 780 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=Midle_cascode
L=2
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1010 0 1 {name=l77 sig_type=std_logic lab=iidle}
C {lab_pin.sym} 1780 1040 0 0 {name=l78 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1820 1070 0 1 {name=l79 sig_type=std_logic lab=idle_mid}
C {lab_pin.sym} 1820 1040 0 1 {name=l80 sig_type=std_logic lab=vss}
T {about 2 uA} 2020 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=Midle
L=2
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1270 0 1 {name=l81 sig_type=std_logic lab=idle_mid}
C {lab_pin.sym} 1780 1300 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 1330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1300 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1560 0 0 {name=Mtrim_source
L=6
W=13.8
nf=1
mult=1
ad=4.002
pd=28.18
as=4.002
ps=28.18
nrd=0.0210145 nrs=0.0210145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 1530 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1560 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 1590 0 1 {name=l87 sig_type=std_logic lab=trim_source_mid}
C {lab_pin.sym} 1820 1560 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {about 1.25 uA
for the trim diode} 2020 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1820 0 0 {name=Mtrim_source_cascode
L=4
W=12.2667
nf=1
mult=1
ad=3.55733
pd=25.1133
as=3.55733
ps=25.1133
nrd=0.0236413 nrs=0.0236413
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 1790 0 1 {name=l89 sig_type=std_logic lab=trim_source_mid}
C {lab_pin.sym} 1780 1820 0 0 {name=l90 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1820 1850 0 1 {name=l91 sig_type=std_logic lab=trim_gate}
C {lab_pin.sym} 1820 1820 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2080 0 0 {name=Mtrim_diode
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2050 0 1 {name=l93 sig_type=std_logic lab=trim_gate}
C {lab_pin.sym} 1780 2080 0 0 {name=l94 sig_type=std_logic lab=trim_gate}
C {lab_pin.sym} 1820 2110 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2080 0 1 {name=l96 sig_type=std_logic lab=vss}
T {one trim unit} 2020 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -260 0 0 {name=Mtrim_replica
L=6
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
C {lab_pin.sym} 2720 -290 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -260 0 0 {name=l402 sig_type=std_logic lab=trim_replica}
C {lab_pin.sym} 2720 -230 0 1 {name=l403 sig_type=std_logic lab=trim_replica}
C {lab_pin.sym} 2720 -260 0 1 {name=l404 sig_type=std_logic lab=vdd}
T {four 0.42/6: the width of a unit
at a 13th of their length, so its
time constant is about 0.2 us} 2920 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1040 0 0 {name=Mtrim_replica_sink1
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 1010 0 1 {name=l405 sig_type=std_logic lab=trim_replica_1}
C {lab_pin.sym} 2680 1040 0 0 {name=l406 sig_type=std_logic lab=trim_gate}
C {lab_pin.sym} 2720 1070 0 1 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1040 0 1 {name=l408 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 780 0 0 {name=Mtrim_replica_sink2
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 750 0 1 {name=l409 sig_type=std_logic lab=trim_replica_2}
C {lab_pin.sym} 2680 780 0 0 {name=l410 sig_type=std_logic lab=trim_gate}
C {lab_pin.sym} 2720 810 0 1 {name=l411 sig_type=std_logic lab=trim_replica_1}
C {lab_pin.sym} 2720 780 0 1 {name=l412 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 520 0 0 {name=Mtrim_replica_sink3
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 490 0 1 {name=l413 sig_type=std_logic lab=trim_replica_3}
C {lab_pin.sym} 2680 520 0 0 {name=l414 sig_type=std_logic lab=trim_gate}
C {lab_pin.sym} 2720 550 0 1 {name=l415 sig_type=std_logic lab=trim_replica_2}
C {lab_pin.sym} 2720 520 0 1 {name=l416 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 260 0 0 {name=Mtrim_replica_sink4
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 230 0 1 {name=l417 sig_type=std_logic lab=trim_replica_4}
C {lab_pin.sym} 2680 260 0 0 {name=l418 sig_type=std_logic lab=trim_gate}
C {lab_pin.sym} 2720 290 0 1 {name=l419 sig_type=std_logic lab=trim_replica_3}
C {lab_pin.sym} 2720 260 0 1 {name=l420 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mtrim_replica_sink5
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -30 0 1 {name=l421 sig_type=std_logic lab=trim_replica}
C {lab_pin.sym} 2680 0 0 0 {name=l422 sig_type=std_logic lab=trim_gate}
C {lab_pin.sym} 2720 30 0 1 {name=l423 sig_type=std_logic lab=trim_replica_4}
C {lab_pin.sym} 2720 0 0 1 {name=l424 sig_type=std_logic lab=vss}
T {five units in series
carry about 0.25 uA} 2920 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=Mtrim_load_diode_a
L=2
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.018125 nrs=0.018125
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3320 -30 0 1 {name=l425 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=l426 sig_type=std_logic lab=trim_mirror_a}
C {lab_pin.sym} 3320 30 0 1 {name=l427 sig_type=std_logic lab=trim_mirror_a}
C {lab_pin.sym} 3320 0 0 1 {name=l428 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=Mtrim_load_a
L=2
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.018125 nrs=0.018125
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 -30 0 1 {name=l429 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l430 sig_type=std_logic lab=trim_mirror_a}
C {lab_pin.sym} 3620 30 0 1 {name=l431 sig_type=std_logic lab=trim_out_a}
C {lab_pin.sym} 3620 0 0 1 {name=l432 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 260 0 0 {name=Mtrim_plus_a
L=1
W=160
nf=2
mult=1
ad=23.2
pd=160.58
as=46.4
ps=321.16
nrd=0.0018125 nrs=0.0018125
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3320 230 0 1 {name=l433 sig_type=std_logic lab=trim_mirror_a}
C {lab_pin.sym} 3280 260 0 0 {name=l434 sig_type=std_logic lab=trim_replica}
C {lab_pin.sym} 3320 290 0 1 {name=l435 sig_type=std_logic lab=trim_tail_a}
C {lab_pin.sym} 3320 260 0 1 {name=l436 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 260 0 0 {name=Mtrim_minus_a
L=1
W=160
nf=2
mult=1
ad=23.2
pd=160.58
as=46.4
ps=321.16
nrd=0.0018125 nrs=0.0018125
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 230 0 1 {name=l437 sig_type=std_logic lab=trim_out_a}
C {lab_pin.sym} 3580 260 0 0 {name=l438 sig_type=std_logic lab=itrim_a}
C {lab_pin.sym} 3620 290 0 1 {name=l439 sig_type=std_logic lab=trim_tail_a}
C {lab_pin.sym} 3620 260 0 1 {name=l440 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3450 520 0 0 {name=Mtrim_tail_a
L=2
W=4.25
nf=1
mult=2
ad=1.2325
pd=9.08
as=1.2325
ps=9.08
nrd=0.068235 nrs=0.068235
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3470 490 0 1 {name=l441 sig_type=std_logic lab=trim_tail_a}
C {lab_pin.sym} 3430 520 0 0 {name=l442 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3470 550 0 1 {name=l443 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3470 520 0 1 {name=l444 sig_type=std_logic lab=vss}
C {vsource.sym} 3450 820 0 0 {name=Vtrim_probe_a value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 3450 790 0 1 {name=l445 sig_type=std_logic lab=itrim_a}
C {lab_pin.sym} 3450 850 0 1 {name=l446 sig_type=std_logic lab=trim_out_a}
C {isource.sym} 3650 820 0 0 {name=Itrim_probe_a value="dc 0 ac 0"}
C {lab_pin.sym} 3650 790 0 1 {name=l447 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3650 850 0 1 {name=l448 sig_type=std_logic lab=itrim_a}
T {16/2 loads: a V_dsat of 0.27 V or less fits under
a line at vdd - 0.38 V (fs, hot)} 3200 -120 0 0 0.2 0.2 {}
T {lvt 160/1 pair in weak inversion,
gm about 0.26 mS: the line stays within
1 mV while the units' stacks recover} 3800 220 0 0 0.2 0.2 {}
T {two copies of the 4.25/2 vbn generator, 20 uA:
the line's 27 pF slews at 0.7 V/us} 3650 480 0 0 0.2 0.2 {}
T {loop break for stab_trim, 0 V and 0 A
in operation} 3700 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1300 0 0 {name=Mtrim_load_diode_b
L=2
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.018125 nrs=0.018125
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3320 1270 0 1 {name=l449 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 1300 0 0 {name=l450 sig_type=std_logic lab=trim_mirror_b}
C {lab_pin.sym} 3320 1330 0 1 {name=l451 sig_type=std_logic lab=trim_mirror_b}
C {lab_pin.sym} 3320 1300 0 1 {name=l452 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1300 0 0 {name=Mtrim_load_b
L=2
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.018125 nrs=0.018125
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 1270 0 1 {name=l453 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 1300 0 0 {name=l454 sig_type=std_logic lab=trim_mirror_b}
C {lab_pin.sym} 3620 1330 0 1 {name=l455 sig_type=std_logic lab=trim_out_b}
C {lab_pin.sym} 3620 1300 0 1 {name=l456 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 1560 0 0 {name=Mtrim_plus_b
L=1
W=160
nf=2
mult=1
ad=23.2
pd=160.58
as=46.4
ps=321.16
nrd=0.0018125 nrs=0.0018125
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3320 1530 0 1 {name=l457 sig_type=std_logic lab=trim_mirror_b}
C {lab_pin.sym} 3280 1560 0 0 {name=l458 sig_type=std_logic lab=trim_replica}
C {lab_pin.sym} 3320 1590 0 1 {name=l459 sig_type=std_logic lab=trim_tail_b}
C {lab_pin.sym} 3320 1560 0 1 {name=l460 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1560 0 0 {name=Mtrim_minus_b
L=1
W=160
nf=2
mult=1
ad=23.2
pd=160.58
as=46.4
ps=321.16
nrd=0.0018125 nrs=0.0018125
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 1530 0 1 {name=l461 sig_type=std_logic lab=trim_out_b}
C {lab_pin.sym} 3580 1560 0 0 {name=l462 sig_type=std_logic lab=itrim_b}
C {lab_pin.sym} 3620 1590 0 1 {name=l463 sig_type=std_logic lab=trim_tail_b}
C {lab_pin.sym} 3620 1560 0 1 {name=l464 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3450 1820 0 0 {name=Mtrim_tail_b
L=2
W=4.25
nf=1
mult=2
ad=1.2325
pd=9.08
as=1.2325
ps=9.08
nrd=0.068235 nrs=0.068235
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3470 1790 0 1 {name=l465 sig_type=std_logic lab=trim_tail_b}
C {lab_pin.sym} 3430 1820 0 0 {name=l466 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3470 1850 0 1 {name=l467 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3470 1820 0 1 {name=l468 sig_type=std_logic lab=vss}
C {vsource.sym} 3450 2120 0 0 {name=Vtrim_probe_b value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 3450 2090 0 1 {name=l469 sig_type=std_logic lab=itrim_b}
C {lab_pin.sym} 3450 2150 0 1 {name=l470 sig_type=std_logic lab=trim_out_b}
C {isource.sym} 3650 2120 0 0 {name=Itrim_probe_b value="dc 0 ac 0"}
C {lab_pin.sym} 3650 2090 0 1 {name=l471 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3650 2150 0 1 {name=l472 sig_type=std_logic lab=itrim_b}
T {as for itrim_a} 3650 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 0 0 0 {name=Mpark_source
L=6
W=13.5
nf=1
mult=1
ad=3.915
pd=27.58
as=3.915
ps=27.58
nrd=0.0214815 nrs=0.0214815
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4520 -30 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l138 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4520 30 0 1 {name=l139 sig_type=std_logic lab=park_source_mid}
C {lab_pin.sym} 4520 0 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {1.25 uA centres the load
range (3 uA out to 0.5 uA in)} 4720 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 260 0 0 {name=Mpark_source_cascode
L=4
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0241667 nrs=0.0241667
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4520 230 0 1 {name=l141 sig_type=std_logic lab=park_source_mid}
C {lab_pin.sym} 4480 260 0 0 {name=l142 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 4520 290 0 1 {name=l143 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 4520 260 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 520 0 0 {name=Mpark_load_diode
L=3
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4520 490 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 520 0 0 {name=l146 sig_type=std_logic lab=park_mirror}
C {lab_pin.sym} 4520 550 0 1 {name=l147 sig_type=std_logic lab=park_mirror}
C {lab_pin.sym} 4520 520 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {L=3 for gain} 4720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 780 0 0 {name=Mpark_load
L=3
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4520 750 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 780 0 0 {name=l150 sig_type=std_logic lab=park_mirror}
C {lab_pin.sym} 4520 810 0 1 {name=l151 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 4520 780 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 1040 0 0 {name=Mpark_plus
L=1
W=32
nf=2
mult=1
ad=4.64
pd=32.58
as=9.28
ps=65.16
nrd=0.0090625 nrs=0.0090625
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4520 1010 0 1 {name=l153 sig_type=std_logic lab=park_mirror}
C {lab_pin.sym} 4480 1040 0 0 {name=l154 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4520 1070 0 1 {name=l155 sig_type=std_logic lab=park_tail}
C {lab_pin.sym} 4520 1040 0 1 {name=l156 sig_type=std_logic lab=vss}
T {lvt pair near weak
inversion, for gm} 4720 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 1300 0 0 {name=Mpark_minus
L=1
W=32
nf=2
mult=1
ad=4.64
pd=32.58
as=9.28
ps=65.16
nrd=0.0090625 nrs=0.0090625
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4520 1270 0 1 {name=l157 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 4480 1300 0 0 {name=l158 sig_type=std_logic lab=park_fb}
C {lab_pin.sym} 4520 1330 0 1 {name=l159 sig_type=std_logic lab=park_tail}
C {lab_pin.sym} 4520 1300 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1560 0 0 {name=Mpark_tail
L=2
W=2.4
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.120833 nrs=0.120833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4520 1530 0 1 {name=l161 sig_type=std_logic lab=park_tail}
C {lab_pin.sym} 4480 1560 0 0 {name=l162 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4520 1590 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 1560 0 1 {name=l164 sig_type=std_logic lab=vss}
T {about 5 uA: 1/gm keeps vpark
within 40 mV of vref over
the load range} 4720 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 0 0 0 {name=Mfilter_b
L=4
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
C {lab_pin.sym} 5420 -30 0 1 {name=l165 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5380 0 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 30 0 1 {name=l167 sig_type=std_logic lab=iref_b}
C {lab_pin.sym} 5420 0 0 1 {name=l168 sig_type=std_logic lab=iref}
T {with the copies' gates a pole near
1 MHz: a kick from B's switches
reaches the iref line spread out.
Well at iref, so it stays on when
cold. Longer L slows B's start-up} 5620 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 260 0 0 {name=Mcopy_b_cascode
L=2
W=4.2
nf=1
mult=1
ad=1.218
pd=8.98
as=1.218
ps=8.98
nrd=0.0690476 nrs=0.0690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5420 230 0 1 {name=l169 sig_type=std_logic lab=copy_b_steer}
C {lab_pin.sym} 5380 260 0 0 {name=l170 sig_type=std_logic lab=iref_b}
C {lab_pin.sym} 5420 290 0 1 {name=l171 sig_type=std_logic lab=copy_b_mid}
C {lab_pin.sym} 5420 260 0 1 {name=l172 sig_type=std_logic lab=vss}
T {as Mcopy, steered
rather than cut} 5620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 520 0 0 {name=Mcopy_b
L=12
W=4.2
nf=1
mult=1
ad=1.218
pd=8.98
as=1.218
ps=8.98
nrd=0.0690476 nrs=0.0690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5420 490 0 1 {name=l173 sig_type=std_logic lab=copy_b_mid}
C {lab_pin.sym} 5380 520 0 0 {name=l174 sig_type=std_logic lab=iref_b}
C {lab_pin.sym} 5420 550 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 520 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 780 0 0 {name=Scopy_b_on_p
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5420 750 0 1 {name=l177 sig_type=std_logic lab=vbp_b}
C {lab_pin.sym} 5380 780 0 0 {name=l178 sig_type=std_logic lab=interleave_n}
C {lab_pin.sym} 5420 810 0 1 {name=l179 sig_type=std_logic lab=copy_b_steer}
C {lab_pin.sym} 5420 780 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {transmission gates: the
steered node spans 0.8 to 1.5 V} 5620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 1040 0 0 {name=Scopy_b_on_n
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5420 1010 0 1 {name=l181 sig_type=std_logic lab=copy_b_steer}
C {lab_pin.sym} 5380 1040 0 0 {name=l182 sig_type=std_logic lab=interleave}
C {lab_pin.sym} 5420 1070 0 1 {name=l183 sig_type=std_logic lab=vbp_b}
C {lab_pin.sym} 5420 1040 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 1300 0 0 {name=Scopy_b_off_p
L=1
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5420 1270 0 1 {name=l185 sig_type=std_logic lab=copy_b_dummy}
C {lab_pin.sym} 5380 1300 0 0 {name=l186 sig_type=std_logic lab=interleave}
C {lab_pin.sym} 5420 1330 0 1 {name=l187 sig_type=std_logic lab=copy_b_steer}
C {lab_pin.sym} 5420 1300 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 1560 0 0 {name=Scopy_b_off_n
L=0.5
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5420 1530 0 1 {name=l189 sig_type=std_logic lab=copy_b_steer}
C {lab_pin.sym} 5380 1560 0 0 {name=l190 sig_type=std_logic lab=interleave_n}
C {lab_pin.sym} 5420 1590 0 1 {name=l191 sig_type=std_logic lab=copy_b_dummy}
C {lab_pin.sym} 5420 1560 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 1820 0 0 {name=Mcopy_b_dummy
L=6
W=108
nf=3
mult=1
ad=20.88
pd=145.16
as=20.88
ps=145.16
nrd=0.00268519 nrs=0.00268519
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5420 1790 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5380 1820 0 0 {name=l194 sig_type=std_logic lab=copy_b_dummy}
C {lab_pin.sym} 5420 1850 0 1 {name=l195 sig_type=std_logic lab=copy_b_dummy}
C {lab_pin.sym} 5420 1820 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {as Mref_b: holds the steered
node near vbp_b while B is off} 5620 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 0 0 0 {name=Mshift_b_cascode
L=2
W=2.4
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.120833 nrs=0.120833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6320 -30 0 1 {name=l197 sig_type=std_logic lab=shift_b_steer}
C {lab_pin.sym} 6280 0 0 0 {name=l198 sig_type=std_logic lab=iref_b}
C {lab_pin.sym} 6320 30 0 1 {name=l199 sig_type=std_logic lab=shift_b_mid}
C {lab_pin.sym} 6320 0 0 1 {name=l200 sig_type=std_logic lab=vss}
T {as Mshift} 6520 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 260 0 0 {name=Mshift_b
L=12
W=2.4
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.120833 nrs=0.120833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6320 230 0 1 {name=l201 sig_type=std_logic lab=shift_b_mid}
C {lab_pin.sym} 6280 260 0 0 {name=l202 sig_type=std_logic lab=iref_b}
C {lab_pin.sym} 6320 290 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 260 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 520 0 0 {name=Sshift_b_on_p
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 6320 490 0 1 {name=l205 sig_type=std_logic lab=vcp_b}
C {lab_pin.sym} 6280 520 0 0 {name=l206 sig_type=std_logic lab=interleave_n}
C {lab_pin.sym} 6320 550 0 1 {name=l207 sig_type=std_logic lab=shift_b_steer}
C {lab_pin.sym} 6320 520 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 780 0 0 {name=Sshift_b_on_n
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 6320 750 0 1 {name=l209 sig_type=std_logic lab=shift_b_steer}
C {lab_pin.sym} 6280 780 0 0 {name=l210 sig_type=std_logic lab=interleave}
C {lab_pin.sym} 6320 810 0 1 {name=l211 sig_type=std_logic lab=vcp_b}
C {lab_pin.sym} 6320 780 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1040 0 0 {name=Sshift_b_off
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6320 1010 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 1040 0 0 {name=l214 sig_type=std_logic lab=interleave}
C {lab_pin.sym} 6320 1070 0 1 {name=l215 sig_type=std_logic lab=shift_b_steer}
C {lab_pin.sym} 6320 1040 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 0 0 0 {name=Mref_b
L=6
W=108
nf=3
mult=1
ad=20.88
pd=145.16
as=20.88
ps=145.16
nrd=0.00268519 nrs=0.00268519
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 7220 -30 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7180 0 0 0 {name=l218 sig_type=std_logic lab=vbp_b}
C {lab_pin.sym} 7220 30 0 1 {name=l219 sig_type=std_logic lab=vbp_b}
C {lab_pin.sym} 7220 0 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {as copier A} 7420 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 260 0 0 {name=Mvcp_b
L=20
W=30
nf=1
mult=1
ad=8.7
pd=60.58
as=8.7
ps=60.58
nrd=0.00966667 nrs=0.00966667
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 7220 230 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7180 260 0 0 {name=l222 sig_type=std_logic lab=vcp_b}
C {lab_pin.sym} 7220 290 0 1 {name=l223 sig_type=std_logic lab=vcp_b_mid}
C {lab_pin.sym} 7220 260 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 520 0 0 {name=Mvcp_b_cascode
L=4
W=48
nf=1
mult=1
ad=13.92
pd=96.58
as=13.92
ps=96.58
nrd=0.00604167 nrs=0.00604167
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 7220 490 0 1 {name=l225 sig_type=std_logic lab=vcp_b_mid}
C {lab_pin.sym} 7180 520 0 0 {name=l226 sig_type=std_logic lab=vcp_b}
C {lab_pin.sym} 7220 550 0 1 {name=l227 sig_type=std_logic lab=vcp_b}
C {lab_pin.sym} 7220 520 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 780 0 0 {name=Mib_b
L=6
W=216
nf=6
mult=1
ad=31.32
pd=217.74
as=41.76
ps=290.32
nrd=0.00134259 nrs=0.00134259
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 7220 750 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7180 780 0 0 {name=l230 sig_type=std_logic lab=vbp_b}
C {lab_pin.sym} 7220 810 0 1 {name=l231 sig_type=std_logic lab=ib_b_mid}
C {lab_pin.sym} 7220 780 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {as copier A} 7420 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 1040 0 0 {name=Mib_b_cascode
L=4
W=192
nf=4
mult=1
ad=27.84
pd=193.16
as=41.76
ps=289.74
nrd=0.00151042 nrs=0.00151042
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 7220 1010 0 1 {name=l233 sig_type=std_logic lab=ib_b_mid}
C {lab_pin.sym} 7180 1040 0 0 {name=l234 sig_type=std_logic lab=vcp_b}
C {lab_pin.sym} 7220 1070 0 1 {name=l235 sig_type=std_logic lab=ib_b}
C {lab_pin.sym} 7220 1040 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7200 1300 0 0 {name=Nib_b_mid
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
C {lab_pin.sym} 7220 1270 0 1 {name=l237 sig_type=std_logic lab=ib_b_mid}
C {lab_pin.sym} 7180 1300 0 0 {name=l238 sig_type=std_logic lab=interleave_n}
C {lab_pin.sym} 7220 1330 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 1300 0 1 {name=l240 sig_type=std_logic lab=vss}
T {an lvt cascode with its gate at vdd
still leaks 40 nA at 85 C, so its
source is pulled low} 7420 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8100 0 0 0 {name=Mcn_b_source
L=6
W=27
nf=1
mult=1
ad=7.83
pd=54.58
as=7.83
ps=54.58
nrd=0.0107407 nrs=0.0107407
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 8120 -30 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8080 0 0 0 {name=l242 sig_type=std_logic lab=vbp_b}
C {lab_pin.sym} 8120 30 0 1 {name=l243 sig_type=std_logic lab=vcn_b}
C {lab_pin.sym} 8120 0 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {2.5 uA, no cascode:
vcn_b sits near 1.1 V} 8320 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8100 260 0 0 {name=Mcn_b_cascode
L=2
W=1.2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.241667 nrs=0.241667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 8120 230 0 1 {name=l245 sig_type=std_logic lab=vcn_b}
C {lab_pin.sym} 8080 260 0 0 {name=l246 sig_type=std_logic lab=vcn_b}
C {lab_pin.sym} 8120 290 0 1 {name=l247 sig_type=std_logic lab=cn_b_mid}
C {lab_pin.sym} 8120 260 0 1 {name=l248 sig_type=std_logic lab=vss}
T {input stack at 2.5 uA:
vcn_b sits where iref does} 8320 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8100 520 0 0 {name=Mcn_b
L=12
W=1.2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.241667 nrs=0.241667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 8120 490 0 1 {name=l249 sig_type=std_logic lab=cn_b_mid}
C {lab_pin.sym} 8080 520 0 0 {name=l250 sig_type=std_logic lab=vcn_b}
C {lab_pin.sym} 8120 550 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8120 520 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8100 780 0 0 {name=Mbn_b_source
L=6
W=108
nf=3
mult=1
ad=20.88
pd=145.16
as=20.88
ps=145.16
nrd=0.00268519 nrs=0.00268519
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 8120 750 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8080 780 0 0 {name=l254 sig_type=std_logic lab=vbp_b}
C {lab_pin.sym} 8120 810 0 1 {name=l255 sig_type=std_logic lab=bn_b_source_mid}
C {lab_pin.sym} 8120 780 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {as vbn} 8320 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8100 1040 0 0 {name=Mbn_b_source_cascode
L=4
W=96
nf=2
mult=1
ad=13.92
pd=96.58
as=27.84
ps=193.16
nrd=0.00302083 nrs=0.00302083
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 8120 1010 0 1 {name=l257 sig_type=std_logic lab=bn_b_source_mid}
C {lab_pin.sym} 8080 1040 0 0 {name=l258 sig_type=std_logic lab=vcp_b}
C {lab_pin.sym} 8120 1070 0 1 {name=l259 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 8120 1040 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8100 1300 0 0 {name=Mbn_b_cascode
L=2
W=4.25
nf=1
mult=1
ad=1.2325
pd=9.08
as=1.2325
ps=9.08
nrd=0.0682353 nrs=0.0682353
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 8120 1270 0 1 {name=l261 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 8080 1300 0 0 {name=l262 sig_type=std_logic lab=vcn_b}
C {lab_pin.sym} 8120 1330 0 1 {name=l263 sig_type=std_logic lab=bn_b_mid}
C {lab_pin.sym} 8120 1300 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8100 1560 0 0 {name=Mbn_b
L=2
W=4.25
nf=1
mult=1
ad=1.2325
pd=9.08
as=1.2325
ps=9.08
nrd=0.0682353 nrs=0.0682353
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 8120 1530 0 1 {name=l265 sig_type=std_logic lab=bn_b_mid}
C {lab_pin.sym} 8080 1560 0 0 {name=l266 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 8120 1590 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8120 1560 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9000 0 0 0 {name=Midle_b_cascode
L=2
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9020 -30 0 1 {name=l269 sig_type=std_logic lab=iidle_b}
C {lab_pin.sym} 8980 0 0 0 {name=l270 sig_type=std_logic lab=vcn_b}
C {lab_pin.sym} 9020 30 0 1 {name=l271 sig_type=std_logic lab=idle_b_mid}
C {lab_pin.sym} 9020 0 0 1 {name=l272 sig_type=std_logic lab=vss}
T {as iidle} 9220 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 260 0 0 {name=Midle_b
L=2
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9020 230 0 1 {name=l273 sig_type=std_logic lab=idle_b_mid}
C {lab_pin.sym} 8980 260 0 0 {name=l274 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 9020 290 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9020 260 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 9000 520 0 0 {name=Pvbp_b
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9020 490 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8980 520 0 0 {name=l278 sig_type=std_logic lab=interleave}
C {lab_pin.sym} 9020 550 0 1 {name=l279 sig_type=std_logic lab=vbp_b}
C {lab_pin.sym} 9020 520 0 1 {name=l280 sig_type=std_logic lab=vdd}
T {park B's PMOS
gates at vdd} 9220 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 780 0 0 {name=Pvcp_b
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9020 750 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8980 780 0 0 {name=l282 sig_type=std_logic lab=interleave}
C {lab_pin.sym} 9020 810 0 1 {name=l283 sig_type=std_logic lab=vcp_b}
C {lab_pin.sym} 9020 780 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 9000 1040 0 0 {name=Nvbn_b
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9020 1010 0 1 {name=l285 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 8980 1040 0 0 {name=l286 sig_type=std_logic lab=interleave_n}
C {lab_pin.sym} 9020 1070 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9020 1040 0 1 {name=l288 sig_type=std_logic lab=vss}
T {hold B's NMOS
lines at vss} 9220 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 1300 0 0 {name=Nvcn_b
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9020 1270 0 1 {name=l289 sig_type=std_logic lab=vcn_b}
C {lab_pin.sym} 8980 1300 0 0 {name=l290 sig_type=std_logic lab=interleave_n}
C {lab_pin.sym} 9020 1330 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9020 1300 0 1 {name=l292 sig_type=std_logic lab=vss}
C {vsource.sym} 4500 1920 0 0 {name=Vpark_probe value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 4500 1890 0 1 {name=l293 sig_type=std_logic lab=park_fb}
C {lab_pin.sym} 4500 1950 0 1 {name=l294 sig_type=std_logic lab=vpark}
C {isource.sym} 4700 1920 0 0 {name=Ipark_probe value="dc 0 ac 0"}
C {lab_pin.sym} 4700 1890 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 1950 0 1 {name=l296 sig_type=std_logic lab=park_fb}
T {loop break for stab_vpark, 0 V and 0 A
in operation} 4760 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 2120 0 0 {name=Cpark model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 2090 0 1 {name=l297 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 4500 2150 0 1 {name=l298 sig_type=std_logic lab=vss}
T {1 pF keeps the margin above
75 deg with no load} 4560 2100 0 0 0.2 0.2 {}
T {wire estimates} -320 2570 0 0 0.3 0.3 {}
C {capa.sym} -300 2640 0 0 {name=Cw_iref
m=1
value=5f
device="wire estimate"}
C {lab_pin.sym} -300 2610 0 1 {name=l299 sig_type=std_logic lab=iref}
C {lab_pin.sym} -300 2670 0 1 {name=l300 sig_type=std_logic lab=vss}
C {capa.sym} -100 2640 0 0 {name=Cw_vbn
m=1
value=5f
device="wire estimate"}
C {lab_pin.sym} -100 2610 0 1 {name=l301 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 2670 0 1 {name=l302 sig_type=std_logic lab=vss}
C {capa.sym} 100 2640 0 0 {name=Cw_vbp
m=1
value=5f
device="wire estimate"}
C {lab_pin.sym} 100 2610 0 1 {name=l303 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 2670 0 1 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 300 2640 0 0 {name=Cw_vcp
m=1
value=5f
device="wire estimate"}
C {lab_pin.sym} 300 2610 0 1 {name=l305 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 300 2670 0 1 {name=l306 sig_type=std_logic lab=vss}
C {capa.sym} 500 2640 0 0 {name=Cw_ib
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 500 2610 0 1 {name=l307 sig_type=std_logic lab=ib}
C {lab_pin.sym} 500 2670 0 1 {name=l308 sig_type=std_logic lab=vss}
C {capa.sym} 700 2640 0 0 {name=Cw_idump
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 700 2610 0 1 {name=l309 sig_type=std_logic lab=idump}
C {lab_pin.sym} 700 2670 0 1 {name=l310 sig_type=std_logic lab=vss}
C {capa.sym} 900 2640 0 0 {name=Cw_iidle
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 900 2610 0 1 {name=l311 sig_type=std_logic lab=iidle}
C {lab_pin.sym} 900 2670 0 1 {name=l312 sig_type=std_logic lab=vss}
C {capa.sym} 1100 2640 0 0 {name=Cw_ib_b
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 1100 2610 0 1 {name=l313 sig_type=std_logic lab=ib_b}
C {lab_pin.sym} 1100 2670 0 1 {name=l314 sig_type=std_logic lab=vss}
C {capa.sym} 1300 2640 0 0 {name=Cw_iidle_b
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 1300 2610 0 1 {name=l315 sig_type=std_logic lab=iidle_b}
C {lab_pin.sym} 1300 2670 0 1 {name=l316 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2640 0 0 {name=Cw_vbn_b
m=1
value=5f
device="wire estimate"}
C {lab_pin.sym} 1500 2610 0 1 {name=l317 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 1500 2670 0 1 {name=l318 sig_type=std_logic lab=vss}
C {capa.sym} 1700 2640 0 0 {name=Cw_vbp_b
m=1
value=5f
device="wire estimate"}
C {lab_pin.sym} 1700 2610 0 1 {name=l319 sig_type=std_logic lab=vbp_b}
C {lab_pin.sym} 1700 2670 0 1 {name=l320 sig_type=std_logic lab=vss}
C {capa.sym} 1900 2640 0 0 {name=Cw_vcp_b
m=1
value=5f
device="wire estimate"}
C {lab_pin.sym} 1900 2610 0 1 {name=l321 sig_type=std_logic lab=vcp_b}
C {lab_pin.sym} 1900 2670 0 1 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 2100 2640 0 0 {name=Cw_vcn_b
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 2100 2610 0 1 {name=l323 sig_type=std_logic lab=vcn_b}
C {lab_pin.sym} 2100 2670 0 1 {name=l324 sig_type=std_logic lab=vss}
C {capa.sym} 2300 2640 0 0 {name=Cw_itrim_a
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 2300 2610 0 1 {name=l325 sig_type=std_logic lab=itrim_a}
C {lab_pin.sym} 2300 2670 0 1 {name=l326 sig_type=std_logic lab=vss}
C {capa.sym} 2500 2640 0 0 {name=Cw_itrim_b
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 2500 2610 0 1 {name=l327 sig_type=std_logic lab=itrim_b}
C {lab_pin.sym} 2500 2670 0 1 {name=l328 sig_type=std_logic lab=vss}
C {capa.sym} 2700 2640 0 0 {name=Cw_vpark
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 2700 2610 0 1 {name=l329 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 2700 2670 0 1 {name=l330 sig_type=std_logic lab=vss}
