v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 0 -120 0 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=iref dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=ib dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=idump dir=out}
B 5 137.5 17.5 142.5 22.5 {name=iidle dir=out}
B 5 137.5 57.5 142.5 62.5 {name=vbn dir=out}
T {@symname} -80 -15 0 0 0.3 0.3 {}
T {@name} 125 -115 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 75 0 0 0.2 0.2 {}
T {iref} -115 -10 0 0 0.2 0.2 {}
T {ib} 115 -70 0 1 0.2 0.2 {}
T {idump} 115 -30 0 1 0.2 0.2 {}
T {iidle} 115 10 0 1 0.2 0.2 {}
T {vbn} 115 50 0 1 0.2 0.2 {}
