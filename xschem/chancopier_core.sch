v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=iin}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=dump}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=y}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=iidle}
C {ipin.sym} -400 10 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 40 0 0 {name=p8 lab=sample}
C {ipin.sym} -400 70 0 0 {name=p9 lab=sample_n}
C {ipin.sym} -400 100 0 0 {name=p10 lab=write}
C {ipin.sym} -400 130 0 0 {name=p11 lab=write_n}
C {iopin.sym} -400 160 0 0 {name=p12 lab=r}
C {iopin.sym} -400 190 0 0 {name=p13 lab=rs}
C {memory_cell.sym} 0 0 0 0 {name=xcell}
C {lab_pin.sym} -80 -110 0 0 {name=l_xcell_0 lab=iin}
C {lab_pin.sym} 80 -90 0 1 {name=l_xcell_1 lab=ib}
C {lab_pin.sym} -80 -70 0 0 {name=l_xcell_2 lab=dump}
C {lab_pin.sym} 80 -50 0 1 {name=l_xcell_3 lab=y}
C {lab_pin.sym} -80 -30 0 0 {name=l_xcell_4 lab=d}
C {lab_pin.sym} 80 -10 0 1 {name=l_xcell_5 lab=rs}
C {lab_pin.sym} -80 10 0 0 {name=l_xcell_6 lab=g}
C {lab_pin.sym} 80 30 0 1 {name=l_xcell_7 lab=sample}
C {lab_pin.sym} -80 50 0 0 {name=l_xcell_8 lab=sample_n}
C {lab_pin.sym} 80 70 0 1 {name=l_xcell_9 lab=write}
C {lab_pin.sym} -80 90 0 0 {name=l_xcell_10 lab=write_n}
C {lab_pin.sym} 80 110 0 1 {name=l_xcell_11 lab=vss}
C {lab_pin.sym} -80 130 0 0 {name=l_xcell_12 lab=vdd}
C {lab_pin.sym} 80 150 0 1 {name=l_xcell_13 lab=vbn}
C {regulated_cascode.sym} 400 0 0 0 {name=xcascode}
C {lab_pin.sym} 320 -100 0 0 {name=l_xcascode_0 lab=vdd}
C {lab_pin.sym} 480 -80 0 1 {name=l_xcascode_1 lab=vss}
C {lab_pin.sym} 320 -60 0 0 {name=l_xcascode_2 lab=g}
C {lab_pin.sym} 480 -40 0 1 {name=l_xcascode_3 lab=d}
C {lab_pin.sym} 320 -20 0 0 {name=l_xcascode_4 lab=r}
C {lab_pin.sym} 480 0 0 1 {name=l_xcascode_5 lab=rs}
C {lab_pin.sym} 320 20 0 0 {name=l_xcascode_6 lab=y}
C {lab_pin.sym} 480 40 0 1 {name=l_xcascode_7 lab=iidle}
C {lab_pin.sym} 320 60 0 0 {name=l_xcascode_8 lab=vbn}
C {lab_pin.sym} 480 80 0 1 {name=l_xcascode_9 lab=write}
C {lab_pin.sym} 320 100 0 0 {name=l_xcascode_10 lab=write_n}
T {R is brought out twice: r at Mc's source and rs at S_rd, where the sense taps. The level above joins them, so a loop-gain bench can break the loop there.} -400 260 0 0 0.2 0.2 {}
