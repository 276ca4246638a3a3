v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vsg at 4.6 uA matches Mout at 35 uA, systematic offset under 0.16 mV} -230 -560 0 0 0.25 0.25 {}
T {L=6 keeps stage-1 gain with only Vsg of Mout across the loads} 360 -560 0 0 0.25 0.25 {}
T {Pair area for 0.85 mV offset sigma in all} -230 -340 0 0 0.25 0.25 {}
T {10 uA from the 8/2 reference} 210 -140 0 0 0.25 0.25 {}
T {168/1 holds 61 dB of loop gain at 1.44 V out, ff, 1.62 V, 85 C, res high} 860 -560 0 0 0.25 0.25 {}
T {35 uA, sinks the -10 uA end and the slew} 860 -140 0 0 0.25 0.25 {}
T {15 kOhm puts the zero in the left half plane} 620 -430 0 0 0.25 0.25 {}
T {2.3 pF for 3.1 to 4.9 MHz crossover, two MIMs under the 30 um side} 620 -310 0 0 0.25 0.25 {}
T {4 x 9.0 kOhm, 36.0 kOhm at 27 C} 1260 -610 0 0 0.25 0.25 {}
T {1.2 pF offsets the pole of R_F with the y capacitance} 1560 -430 0 0 0.25 0.25 {}
T {Wire estimates} 100 150 0 0 0.3 0.3 {}
N -20 -630 -20 -650 {lab=vdd}
N -20 -570 -20 -550 {lab=mirror}
N 20 -600 40 -600 {lab=mirror}
N -20 -600 -40 -600 {lab=vdd}
N 320 -630 320 -650 {lab=vdd}
N 320 -570 320 -550 {lab=stage1}
N 280 -600 260 -600 {lab=mirror}
N 320 -600 340 -600 {lab=vdd}
N -20 -410 -20 -430 {lab=mirror}
N -20 -350 -20 -330 {lab=tail}
N 20 -380 40 -380 {lab=y}
N -20 -380 -40 -380 {lab=vss}
N 320 -410 320 -430 {lab=stage1}
N 320 -350 320 -330 {lab=tail}
N 280 -380 260 -380 {lab=vref}
N 320 -380 340 -380 {lab=vss}
N 170 -210 170 -230 {lab=tail}
N 170 -150 170 -130 {lab=vss}
N 130 -180 110 -180 {lab=vbn}
N 170 -180 190 -180 {lab=vss}
N 820 -630 820 -650 {lab=vdd}
N 820 -570 820 -550 {lab=out}
N 780 -600 760 -600 {lab=stage1}
N 820 -600 840 -600 {lab=vdd}
N 820 -210 820 -230 {lab=out}
N 820 -150 820 -130 {lab=vss}
N 780 -180 760 -180 {lab=vbn}
N 820 -180 840 -180 {lab=vss}
N 560 -490 560 -510 {lab=stage1}
N 560 -430 560 -410 {lab=comp}
N 540 -460 520 -460 {lab=vss}
N 560 -370 560 -390 {lab=comp}
N 560 -310 560 -290 {lab=out}
N 680 -370 680 -390 {lab=comp}
N 680 -310 680 -290 {lab=out}
N 1200 -670 1200 -690 {lab=fb}
N 1200 -610 1200 -590 {lab=rf1}
N 1180 -640 1160 -640 {lab=vss}
N 1200 -540 1200 -560 {lab=rf1}
N 1200 -480 1200 -460 {lab=rf2}
N 1180 -510 1160 -510 {lab=vss}
N 1200 -410 1200 -430 {lab=rf2}
N 1200 -350 1200 -330 {lab=rf3}
N 1180 -380 1160 -380 {lab=vss}
N 1200 -280 1200 -300 {lab=rf3}
N 1200 -220 1200 -200 {lab=y}
N 1180 -250 1160 -250 {lab=vss}
N 1500 -490 1500 -510 {lab=y}
N 1500 -430 1500 -410 {lab=fb}
N 100 50 100 30 {lab=y}
N 100 110 100 130 {lab=vss}
N 250 50 250 30 {lab=out}
N 250 110 250 130 {lab=vss}
N 400 50 400 30 {lab=fb}
N 400 110 400 130 {lab=vss}
N 550 50 550 30 {lab=stage1}
N 550 110 550 130 {lab=vss}
N 700 50 700 30 {lab=mirror}
N 700 110 700 130 {lab=vss}
N 850 50 850 30 {lab=tail}
N 850 110 850 130 {lab=vss}
N 1000 50 1000 30 {lab=comp}
N 1000 110 1000 130 {lab=vss}
N 1150 50 1150 30 {lab=vbn}
N 1150 110 1150 130 {lab=vss}
N 1300 50 1300 30 {lab=vref}
N 1300 110 1300 130 {lab=vss}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -400 -580 0 0 {name=p4 lab=y}
C {devices/opin.sym} -400 -540 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=fb}
C {devices/ipin.sym} -400 -460 0 0 {name=p7 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 1 {name=Mload_diode
L=6
W=150
nf=1
mult=1
ad=43.5
pd=300.58
as=43.5
ps=300.58
nrd=0.00193 nrs=0.00193
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -650 1 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -550 3 1 {name=l2 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 40 -600 0 1 {name=l3 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=Mload_out
L=6
W=150
nf=1
mult=1
ad=43.5
pd=300.58
as=43.5
ps=300.58
nrd=0.00193 nrs=0.00193
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -650 1 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -550 3 1 {name=l6 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 260 -600 0 0 {name=l7 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -380 0 1 {name=Min_y
L=4
W=32
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0.00906 nrs=0.00906
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -430 1 1 {name=l9 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 -330 3 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 40 -380 0 1 {name=l11 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -40 -380 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -380 0 0 {name=Min_ref
L=4
W=32
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0.00906 nrs=0.00906
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 1 1 {name=l13 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 320 -330 3 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 -380 0 0 {name=l15 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 340 -380 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -180 0 0 {name=Mtail
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -230 1 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 170 -130 3 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 110 -180 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 190 -180 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=Mout
L=1
W=168
nf=1
mult=1
ad=48.72
pd=336.58
as=48.72
ps=336.58
nrd=0.00173 nrs=0.00173
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -650 1 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -550 3 1 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 -600 0 0 {name=l23 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=Msink
L=2
W=14
nf=1
mult=1
ad=4.06
pd=28.58
as=4.06
ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 1 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -130 3 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 840 -180 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -460 0 0 {name=Rz
L=14
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -510 1 1 {name=l29 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 560 -410 3 1 {name=l30 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 520 -460 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -340 0 0 {name=Cc1 model=cap_mim_m3_1 W=24 L=24.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -390 1 1 {name=l32 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 560 -290 3 1 {name=l33 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -340 0 0 {name=Cc2 model=cap_mim_m3_1 W=24 L=24.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -390 1 1 {name=l77 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 680 -290 3 1 {name=l78 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -640 0 0 {name=Rf1
L=8.08
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -690 1 1 {name=l34 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1200 -590 3 1 {name=l35 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 1160 -640 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -510 0 0 {name=Rf2
L=8.08
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -560 1 1 {name=l37 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 1200 -460 3 1 {name=l38 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 1160 -510 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -380 0 0 {name=Rf3
L=8.08
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -430 1 1 {name=l40 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 1200 -330 3 1 {name=l41 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1160 -380 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -250 0 0 {name=Rf4
L=8.08
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -300 1 1 {name=l43 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1200 -200 3 1 {name=l44 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1160 -250 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -460 0 0 {name=Cf model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -510 1 1 {name=l46 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1500 -410 3 1 {name=l47 sig_type=std_logic lab=fb}
C {devices/capa.sym} 100 80 0 0 {name=Cw_y
m=1
value=5f}
C {devices/lab_pin.sym} 100 30 1 1 {name=l48 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 100 130 3 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/capa.sym} 250 80 0 0 {name=Cw_out
m=1
value=5f}
C {devices/lab_pin.sym} 250 30 1 1 {name=l50 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 250 130 3 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 80 0 0 {name=Cw_fb
m=1
value=3f}
C {devices/lab_pin.sym} 400 30 1 1 {name=l52 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 400 130 3 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/capa.sym} 550 80 0 0 {name=Cw_stage1
m=1
value=4f}
C {devices/lab_pin.sym} 550 30 1 1 {name=l54 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 550 130 3 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 80 0 0 {name=Cw_mirror
m=1
value=3f}
C {devices/lab_pin.sym} 700 30 1 1 {name=l56 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 700 130 3 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/capa.sym} 850 80 0 0 {name=Cw_tail
m=1
value=2f}
C {devices/lab_pin.sym} 850 30 1 1 {name=l58 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 850 130 3 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 80 0 0 {name=Cw_comp
m=1
value=2f}
C {devices/lab_pin.sym} 1000 30 1 1 {name=l60 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1000 130 3 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1150 80 0 0 {name=Cw_vbn
m=1
value=3f}
C {devices/lab_pin.sym} 1150 30 1 1 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1150 130 3 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 80 0 0 {name=Cw_vref
m=1
value=3f}
C {devices/lab_pin.sym} 1300 30 1 1 {name=l64 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1300 130 3 1 {name=l65 sig_type=std_logic lab=vss}
