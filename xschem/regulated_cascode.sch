v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=g}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=d}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=r}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=rs}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=y}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=iidle}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=vbn}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=write}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=write_n}
T {regulated_cascode: Mc with its regulating amplifier and sense switches} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 0 0 0 {name=Mc L=0.5 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=a}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=r}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=vss}
T {Mc native: gate at 1.2 V or less at ss_cold; V_dsat about 0.1 V} 445 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mp L=2 W=8 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=vss}
T {pair on G, diode side: non-inverting; lvt for tail headroom} 45 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=Mn L=2 W=8 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l20 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l21 lab=k}
C {lab_pin.sym} 220 30 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l23 lab=vss}
T {pair on K: inverting} 245 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=Ml1 L=2 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l24 lab=m}
C {lab_pin.sym} -20 -200 0 0 {name=l25 lab=m}
C {lab_pin.sym} 20 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l27 lab=vdd}
T {mirror diode, lvt} 45 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=Ml2 L=2 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l28 lab=a}
C {lab_pin.sym} 180 -200 0 0 {name=l29 lab=m}
C {lab_pin.sym} 220 -230 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l31 lab=vdd}
T {mirror output} 245 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mt L=2 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l32 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 120 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l35 lab=vss}
T {tail 5 uA: quarter of the 8/2 reference} 145 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Ca model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l36 lab=a}
C {lab_pin.sym} 600 30 0 1 {name=l37 lab=vss}
T {C_A 0.8 pF: dominant pole at A, set by the write phase at ss_cold} 630 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=SkR L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l38 lab=rs}
C {lab_pin.sym} -20 400 0 0 {name=l39 lab=write}
C {lab_pin.sym} 20 430 0 1 {name=l40 lab=k}
C {lab_pin.sym} 20 400 0 1 {name=l41 lab=vss}
T {S_kR: sense only, no current; 2 um keeps it above threshold at fs, 1.62 V, -40 C} 45 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=SkD L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l42 lab=d}
C {lab_pin.sym} 180 400 0 0 {name=l43 lab=write_n}
C {lab_pin.sym} 220 430 0 1 {name=l44 lab=k}
C {lab_pin.sym} 220 400 0 1 {name=l45 lab=vss}
T {S_kD: as S_kR} 245 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=Sidle L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l46 lab=r}
C {lab_pin.sym} 380 400 0 0 {name=l47 lab=write}
C {lab_pin.sym} 420 430 0 1 {name=l48 lab=iidle}
C {lab_pin.sym} 420 400 0 1 {name=l49 lab=vss}
T {S_idle: 2 uA} 445 420 0 0 0.2 0.2 {}
