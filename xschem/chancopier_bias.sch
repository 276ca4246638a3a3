v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=iref}
C {opin.sym} -600 -280 0 0 {name=p4 lab=ib}
C {opin.sym} -600 -240 0 0 {name=p5 lab=idump}
C {opin.sym} -600 -200 0 0 {name=p6 lab=iidle}
C {opin.sym} -600 -160 0 0 {name=p7 lab=vbn}
T {chancopier_bias} -600 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -250 120 0 0 {name=Rinput
L=14
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -250 90 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -250 150 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -270 120 0 0 {name=l3 sig_type=std_logic lab=vss}
T {0.3 V at 20 uA lifts the
cascode gates above vbn} -210 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Minput_cascode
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
C {lab_pin.sym} 20 170 0 1 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 200 0 1 {name=l6 sig_type=std_logic lab=vss}
T {copies of the input share
its drain level through L=2 cascodes} 70 180 0 0 0.2 0.2 {}
N 20 230 20 270 {lab=input_mid}
C {lab_pin.sym} 20 250 0 1 {name=l7 sig_type=std_logic lab=input_mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Minput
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
C {lab_pin.sym} -20 300 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {8/2 diode through its cascode
at 20 uA, gate is vbn} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mcopy_cascode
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
C {lab_pin.sym} 420 170 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 200 0 0 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 200 0 1 {name=l13 sig_type=std_logic lab=vss}
N 420 230 420 270 {lab=copy_mid}
C {lab_pin.sym} 420 250 0 1 {name=l14 sig_type=std_logic lab=copy_mid}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mcopy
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
C {lab_pin.sym} 380 300 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l17 sig_type=std_logic lab=vss}
T {10 uA, with W=4.25 rather than 4
to make up the narrow-width loss} 470 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Midle_cascode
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
C {lab_pin.sym} 820 170 0 1 {name=l18 sig_type=std_logic lab=iidle}
C {lab_pin.sym} 780 200 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 820 200 0 1 {name=l20 sig_type=std_logic lab=vss}
N 820 230 820 270 {lab=idle_mid}
C {lab_pin.sym} 820 250 0 1 {name=l21 sig_type=std_logic lab=idle_mid}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Midle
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
C {lab_pin.sym} 780 300 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {about 2 uA} 870 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=Mshift_diode
L=3
W=36
nf=1
mult=1
ad=10.44
pd=72.58
as=10.44
ps=72.58
nrd=0.00805556 nrs=0.00805556
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l26 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1220 -270 0 1 {name=l27 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {one finger of the output
cascode at 5 uA} 1270 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -170 0 0 {name=Rshift
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -200 0 1 {name=l29 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1220 -140 0 1 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1200 -170 0 0 {name=l31 sig_type=std_logic lab=vss}
T {5 uA x 70 um splits the headroom between the source devices at res low
and the cascode at res high, at 85 C and 1.62 V} 1260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mshift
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
C {lab_pin.sym} 1220 170 0 1 {name=l32 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1180 200 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l35 sig_type=std_logic lab=vss}
T {5 uA without a cascode
because its error only moves vcp} 1270 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=Mref
L=4
W=72
nf=3
mult=1
ad=13.92
pd=97.16
as=13.92
ps=97.16
nrd=0.00402778 nrs=0.00402778
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -300 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {half of an output} 470 -320 0 0 0.2 0.2 {}
N 420 -270 420 -230 {lab=ref_mid}
C {lab_pin.sym} 420 -250 0 1 {name=l39 sig_type=std_logic lab=ref_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=Mref_cascode
L=3
W=72
nf=2
mult=1
ad=10.44
pd=72.58
as=20.88
ps=145.16
nrd=0.00402778 nrs=0.00402778
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 -200 0 0 {name=l40 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 420 -170 0 1 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -200 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {half of an output cascode} 470 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=Mib
L=4
W=144
nf=6
mult=1
ad=20.88
pd=145.74
as=27.84
ps=194.32
nrd=0.00201389 nrs=0.00201389
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -330 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -300 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 -300 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {W/L 36 keeps 0.1 V over V_dsat at fs, 85 C, 1.62 V, res low,
L=4 raises the output resistance} 1770 -320 0 0 0.2 0.2 {}
N 1720 -270 1720 -230 {lab=ib_mid}
C {lab_pin.sym} 1720 -250 0 1 {name=l46 sig_type=std_logic lab=ib_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -200 0 0 {name=Mib_cascode
L=3
W=144
nf=4
mult=1
ad=20.88
pd=145.16
as=31.32
ps=217.74
nrd=0.00201389 nrs=0.00201389
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1680 -200 0 0 {name=l47 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1720 -170 0 1 {name=l48 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1720 -200 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {W/L 48 (V_dsat 0.10 V at ss_cold)
stays saturated with ib at 1.05 V} 1770 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -300 0 0 {name=Mdump
L=4
W=144
nf=6
mult=1
ad=20.88
pd=145.74
as=27.84
ps=194.32
nrd=0.00201389 nrs=0.00201389
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 -330 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -300 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {same pair as I_B} 2270 -320 0 0 0.2 0.2 {}
N 2220 -270 2220 -230 {lab=dump_mid}
C {lab_pin.sym} 2220 -250 0 1 {name=l53 sig_type=std_logic lab=dump_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -200 0 0 {name=Mdump_cascode
L=3
W=144
nf=4
mult=1
ad=20.88
pd=145.16
as=31.32
ps=217.74
nrd=0.00201389 nrs=0.00201389
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2180 -200 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2220 -170 0 1 {name=l55 sig_type=std_logic lab=idump}
C {lab_pin.sym} 2220 -200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {capa.sym} -300 550 0 0 {name=Cw_iref
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} -300 520 0 1 {name=l57 sig_type=std_logic lab=iref}
C {lab_pin.sym} -300 580 0 1 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} -100 550 0 0 {name=Cw_vbn
m=1
value=5f
device="wire estimate"}
C {lab_pin.sym} -100 520 0 1 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 580 0 1 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 100 550 0 0 {name=Cw_vbp
m=1
value=5f
device="wire estimate"}
C {lab_pin.sym} 100 520 0 1 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 580 0 1 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 300 550 0 0 {name=Cw_vcp
m=1
value=5f
device="wire estimate"}
C {lab_pin.sym} 300 520 0 1 {name=l63 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 300 580 0 1 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 500 550 0 0 {name=Cw_shift
m=1
value=2f
device="wire estimate"}
C {lab_pin.sym} 500 520 0 1 {name=l65 sig_type=std_logic lab=shift}
C {lab_pin.sym} 500 580 0 1 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 700 550 0 0 {name=Cw_ib
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 700 520 0 1 {name=l67 sig_type=std_logic lab=ib}
C {lab_pin.sym} 700 580 0 1 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 900 550 0 0 {name=Cw_idump
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 900 520 0 1 {name=l69 sig_type=std_logic lab=idump}
C {lab_pin.sym} 900 580 0 1 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 1100 550 0 0 {name=Cw_iidle
m=1
value=3f
device="wire estimate"}
C {lab_pin.sym} 1100 520 0 1 {name=l71 sig_type=std_logic lab=iidle}
C {lab_pin.sym} 1100 580 0 1 {name=l72 sig_type=std_logic lab=vss}
T {wire estimates} -320 480 0 0 0.3 0.3 {}
