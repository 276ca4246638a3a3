v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 -60 140 60 140 {}
L 4 -60 -140 -60 140 {}
L 4 60 -140 60 140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
L 4 -80 -120 -60 -120 {}
T {vdd} -55 -126 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=vss dir=inout}
L 4 80 -100 60 -100 {}
T {vss} 55 -106 0 1 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=pin dir=inout}
L 4 -80 -80 -60 -80 {}
T {pin} -55 -86 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=iin dir=inout}
L 4 80 -60 60 -60 {}
T {iin} 55 -66 0 1 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=y dir=inout}
L 4 -80 -40 -60 -40 {}
T {y} -55 -46 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=inout}
L 4 80 -20 60 -20 {}
T {out} 55 -26 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vpark dir=inout}
L 4 -80 0 -60 0 {}
T {vpark} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=dump dir=inout}
L 4 80 20 60 20 {}
T {dump} 55 14 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
L 4 -80 40 -60 40 {}
T {vbn} -55 34 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=in dir=in}
L 4 80 60 60 60 {}
T {in} 55 54 0 1 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=write dir=in}
L 4 -80 80 -60 80 {}
T {write} -55 74 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=write_n dir=in}
L 4 80 100 60 100 {}
T {write_n} 55 94 0 1 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=cal dir=in}
L 4 -80 120 -60 120 {}
T {cal} -55 114 0 0 0.15 0.15 {}
T {@symname} -50 145 0 0 0.2 0.2 {}
T {@name} -50 -165 0 0 0.2 0.2 {}
