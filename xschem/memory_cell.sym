v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 -60 170 60 170 {}
L 4 -60 -130 -60 170 {}
L 4 60 -130 60 170 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=iin dir=inout}
L 4 -80 -110 -60 -110 {}
T {iin} -55 -116 0 0 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=ib dir=inout}
L 4 80 -90 60 -90 {}
T {ib} 55 -96 0 1 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=dump dir=inout}
L 4 -80 -70 -60 -70 {}
T {dump} -55 -76 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=y dir=inout}
L 4 80 -50 60 -50 {}
T {y} 55 -56 0 1 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d dir=inout}
L 4 -80 -30 -60 -30 {}
T {d} -55 -36 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=r dir=inout}
L 4 80 -10 60 -10 {}
T {r} 55 -16 0 1 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=g dir=inout}
L 4 -80 10 -60 10 {}
T {g} -55 4 0 0 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=sample dir=in}
L 4 80 30 60 30 {}
T {sample} 55 24 0 1 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=sample_n dir=in}
L 4 -80 50 -60 50 {}
T {sample_n} -55 44 0 0 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=write dir=in}
L 4 80 70 60 70 {}
T {write} 55 64 0 1 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=write_n dir=in}
L 4 -80 90 -60 90 {}
T {write_n} -55 84 0 0 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=vss dir=inout}
L 4 80 110 60 110 {}
T {vss} 55 104 0 1 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vdd dir=inout}
L 4 -80 130 -60 130 {}
T {vdd} -55 124 0 0 0.15 0.15 {}
B 5 77.5 147.5 82.5 152.5 {name=vbn dir=in}
L 4 80 150 60 150 {}
T {vbn} 55 144 0 1 0.15 0.15 {}
T {@symname} -40 -150 0 0 0.2 0.2 {}
T {@name} -40 175 0 0 0.2 0.2 {}
