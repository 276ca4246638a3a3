v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 -60 150 60 150 {}
L 4 -60 -150 -60 150 {}
L 4 60 -150 60 150 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=vdd dir=inout}
L 4 -80 -130 -60 -130 {}
T {vdd} -55 -136 0 0 0.15 0.15 {}
B 5 77.5 -112.5 82.5 -107.5 {name=vss dir=inout}
L 4 80 -110 60 -110 {}
T {vss} 55 -116 0 1 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=iin dir=inout}
L 4 -80 -90 -60 -90 {}
T {iin} -55 -96 0 0 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=ib dir=inout}
L 4 80 -70 60 -70 {}
T {ib} 55 -76 0 1 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=dump dir=inout}
L 4 -80 -50 -60 -50 {}
T {dump} -55 -56 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=y dir=inout}
L 4 80 -30 60 -30 {}
T {y} 55 -36 0 1 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=iidle dir=inout}
L 4 -80 -10 -60 -10 {}
T {iidle} -55 -16 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=vbn dir=in}
L 4 80 10 60 10 {}
T {vbn} 55 4 0 1 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=sample dir=in}
L 4 -80 30 -60 30 {}
T {sample} -55 24 0 0 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=sample_n dir=in}
L 4 80 50 60 50 {}
T {sample_n} 55 44 0 1 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=write dir=in}
L 4 -80 70 -60 70 {}
T {write} -55 64 0 0 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=write_n dir=in}
L 4 80 90 60 90 {}
T {write_n} 55 84 0 1 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=r dir=inout}
L 4 -80 110 -60 110 {}
T {r} -55 104 0 0 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=rs dir=inout}
L 4 80 130 60 130 {}
T {rs} 55 124 0 1 0.15 0.15 {}
T {@symname} -40 -170 0 0 0.2 0.2 {}
T {@name} -40 155 0 0 0.2 0.2 {}
