v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=pin}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=iin}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=y}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vpark}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=dump}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=vbn}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=in}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=write}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=write_n}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=cal}
T {chancopier_steer: one copier's input, output and park switches, and the pin's clamp in cal} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Sin L=0.15 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pin}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {S_in, NMOS half: lvt, 2.9 kOhm at ss_cold} 45 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Sinp L=0.35 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=pin}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=iin}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {S_in, PMOS half: carries +40 uA of over-range, where the NMOS half runs out of gate drive at ss_cold} 445 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=Soutn L=0.15 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=write_n}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=y}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {S_out, NMOS half: little drive at 1.0 V with 1.62 V} 45 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=Soutp L=0.35 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=y}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=write}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=out}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vdd}
T {S_out, PMOS half: carries the read; 4 kOhm or less at 10 uA at ff, 1.62 V, 85 C} 445 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=Sparkn L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=vpark}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=write}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=y}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {S_park: idle current and trim, 2.5 uA at most} 45 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=Sparkp L=0.35 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=y}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=write_n}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=vpark}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=vdd}
T {S_park, PMOS half; n-wells at vdd, y never above 1.1 V} 445 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Spd L=0.15 W=5 nf=1 mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=dump}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=cal}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=pin}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vss}
T {S_pd, NMOS half: half of S_in, the other copier's steer adds the other half} 45 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=Spdp L=0.35 W=5 nf=1 mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l29 lab=pin}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=cal_n}
C {lab_pin.sym} 420 630 0 1 {name=l31 lab=dump}
C {lab_pin.sym} 420 600 0 1 {name=l32 lab=vdd}
T {S_pd, PMOS half, for +40 uA in cal} 445 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mclamp L=1 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=clamp}
C {lab_pin.sym} 20 830 0 1 {name=l35 lab=pin}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=vss}
T {pin clamp in cal: half of the core's, one in each steer} 45 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=Sclamp L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 380 800 0 0 {name=l38 lab=cal}
C {lab_pin.sym} 420 830 0 1 {name=l39 lab=clamp}
C {lab_pin.sym} 420 800 0 1 {name=l40 lab=vss}
T {clamp gate on vbn in cal only, so no clamp leaks into the pin in normal use} 445 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=Mclampoff L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l41 lab=clamp}
C {lab_pin.sym} 780 800 0 0 {name=l42 lab=cal_n}
C {lab_pin.sym} 820 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l44 lab=vss}
T {clamp gate to vss outside cal} 845 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Minvp L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l46 lab=cal}
C {lab_pin.sym} 20 1030 0 1 {name=l47 lab=cal_n}
C {lab_pin.sym} 20 1000 0 1 {name=l48 lab=vdd}
T {cal_n} 45 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l49 lab=cal_n}
C {lab_pin.sym} 380 1000 0 0 {name=l50 lab=cal}
C {lab_pin.sym} 420 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l52 lab=vss}
T {cal_n} 445 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=Minvinp L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l54 lab=in}
C {lab_pin.sym} 820 1030 0 1 {name=l55 lab=in_n}
C {lab_pin.sym} 820 1000 0 1 {name=l56 lab=vdd}
T {in_n} 845 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=Minvinn L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l57 lab=in_n}
C {lab_pin.sym} 1180 1000 0 0 {name=l58 lab=in}
C {lab_pin.sym} 1220 1030 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l60 lab=vss}
T {in_n} 1245 1020 0 0 0.2 0.2 {}
