v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 -120 120 120 120 {}
L 4 -120 -120 -120 120 {}
L 4 120 -120 120 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -142.5 -72.5 -137.5 -67.5 {name=reference dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=y dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=vpark dir=inout}
B 5 -142.5 -52.5 -137.5 -47.5 {name=code0 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=code1 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=code2 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=code3 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=code4 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=code5 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=code6 dir=in}
T {@symname} -70 -15 0 0 0.3 0.3 {}
T {@name} 125 -135 0 0 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 95 0 0 0.2 0.2 {}
T {reference} -115 -77 0 0 0.15 0.15 {}
T {code0} -115 -57 0 0 0.15 0.15 {}
T {code1} -115 -37 0 0 0.15 0.15 {}
T {code2} -115 -17 0 0 0.15 0.15 {}
T {code3} -115 3 0 0 0.15 0.15 {}
T {code4} -115 23 0 0 0.15 0.15 {}
T {code5} -115 43 0 0 0.15 0.15 {}
T {code6} -115 63 0 0 0.15 0.15 {}
T {y} 115 -27 0 1 0.2 0.2 {}
T {vpark} 115 13 0 1 0.2 0.2 {}
