v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=iin}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=ib}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=dump}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=y}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=d}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=r}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=g}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=sample}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=sample_n}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=write}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=write_n}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=vss}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=vdd}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=vbn}
T {memory_cell: second-generation copier, its switches and the I_B steering pair} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Tmem L=2 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
T {T_mem 10/2: V_GS 0.85 V or less at 30 uA, ss_cold} 45 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cmem model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l17 lab=g}
C {lab_pin.sym} 200 30 0 1 {name=l18 lab=vss}
T {C_mem 28x28 (1.6 pF): kT/C and injection well under 1 LSB} 230 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=Ss L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l19 lab=d}
C {lab_pin.sym} -20 -200 0 0 {name=l20 lab=sample}
C {lab_pin.sym} 20 -170 0 1 {name=l21 lab=g}
C {lab_pin.sym} 20 -200 0 1 {name=l22 lab=vss}
T {S_s: least charge; lvt for overdrive at 0.85 V} 45 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=Ssd L=0.15 W=0.5 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l23 lab=g}
C {lab_pin.sym} 180 -200 0 0 {name=l24 lab=sample_n}
C {lab_pin.sym} 220 -170 0 1 {name=l25 lab=g}
C {lab_pin.sym} 220 -200 0 1 {name=l26 lab=vss}
T {dummy: half of S_s, takes its channel charge back} 245 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=Swr L=0.15 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l27 lab=iin}
C {lab_pin.sym} -20 -400 0 0 {name=l28 lab=write}
C {lab_pin.sym} 20 -370 0 1 {name=l29 lab=d}
C {lab_pin.sym} 20 -400 0 1 {name=l30 lab=vss}
T {S_wr: about 0.1 V of overdrive at ss_cold, so wide to keep the pin near D} 45 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=Sdump L=0.15 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l31 lab=iin}
C {lab_pin.sym} 180 -400 0 0 {name=l32 lab=write_n}
C {lab_pin.sym} 220 -370 0 1 {name=l33 lab=dump}
C {lab_pin.sym} 220 -400 0 1 {name=l34 lab=vss}
T {S_dump: same as S_wr, so the pin sees one R_on} 245 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=Tdump L=2 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l35 lab=dump}
C {lab_pin.sym} 380 -400 0 0 {name=l36 lab=dump}
C {lab_pin.sym} 420 -370 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 -400 0 1 {name=l38 lab=vss}
T {dump replica of T_mem: sensor stays at V_G} 445 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=Sbd L=0.15 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l39 lab=ib}
C {lab_pin.sym} -20 -600 0 0 {name=l40 lab=write}
C {lab_pin.sym} 20 -570 0 1 {name=l41 lab=d}
C {lab_pin.sym} 20 -600 0 1 {name=l42 lab=vss}
T {S_bd: 20 uA at 0.85 V with 0.1 V of overdrive at ss_cold} 45 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=Sby L=0.35 W=20 nf=4 mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -570 0 1 {name=l43 lab=y}
C {lab_pin.sym} 180 -600 0 0 {name=l44 lab=write}
C {lab_pin.sym} 220 -630 0 1 {name=l45 lab=ib}
C {lab_pin.sym} 220 -600 0 1 {name=l46 lab=y}
T {S_by: wide for I_B compliance. Well on y, which is at or above ib in both phases} 245 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=Srd L=0.15 W=16 nf=4 mult=1
ad=2.32 as=3.48 pd=17.16 ps=25.74
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l47 lab=d}
C {lab_pin.sym} -20 200 0 0 {name=l48 lab=write_n}
C {lab_pin.sym} 20 230 0 1 {name=l49 lab=r}
C {lab_pin.sym} 20 200 0 1 {name=l50 lab=vss}
T {S_rd: drop is inside the loop, but R must stay 0.1 V under Y at 30 uA, ss_cold} 45 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=Swrp L=0.35 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l65 lab=d}
C {lab_pin.sym} -20 -800 0 0 {name=l66 lab=write_n}
C {lab_pin.sym} 20 -770 0 1 {name=l67 lab=iin}
C {lab_pin.sym} 20 -800 0 1 {name=l68 lab=vdd}
T {PMOS half of S_wr: carries over-range input, where the NMOS runs out of overdrive} 45 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=Sdumpp L=0.35 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l69 lab=dump}
C {lab_pin.sym} 180 -800 0 0 {name=l70 lab=write}
C {lab_pin.sym} 220 -770 0 1 {name=l71 lab=iin}
C {lab_pin.sym} 220 -800 0 1 {name=l72 lab=vdd}
T {PMOS half of S_dump, as S_wr} 245 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -800 0 0 {name=Mclamp L=1 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 380 -800 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 420 -770 0 1 {name=l75 lab=iin}
C {lab_pin.sym} 420 -800 0 1 {name=l76 lab=vss}
T {pin clamp: sources over-range negative input from about 0.2 V, off by 0.3 V in range} 445 -780 0 0 0.2 0.2 {}
