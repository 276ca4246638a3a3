v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
L 4 -80 -100 -60 -100 {}
T {vdd} -55 -106 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vss dir=inout}
L 4 80 -80 60 -80 {}
T {vss} 55 -86 0 1 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=g dir=in}
L 4 -80 -60 -60 -60 {}
T {g} -55 -66 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=d dir=inout}
L 4 80 -40 60 -40 {}
T {d} 55 -46 0 1 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=r dir=inout}
L 4 -80 -20 -60 -20 {}
T {r} -55 -26 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=rs dir=inout}
L 4 80 0 60 0 {}
T {rs} 55 -6 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=y dir=inout}
L 4 -80 20 -60 20 {}
T {y} -55 14 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=iidle dir=inout}
L 4 80 40 60 40 {}
T {iidle} 55 34 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbn dir=in}
L 4 -80 60 -60 60 {}
T {vbn} -55 54 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=write dir=in}
L 4 80 80 60 80 {}
T {write} 55 74 0 1 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=write_n dir=in}
L 4 -80 100 -60 100 {}
T {write_n} -55 94 0 0 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}
