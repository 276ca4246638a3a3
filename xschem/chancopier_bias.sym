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
L 4 -120 -220 120 -220 {}
L 4 -120 220 120 220 {}
L 4 -120 -220 -120 220 {}
L 4 120 -220 120 220 {}
L 4 0 -240 0 -220 {}
L 4 0 220 0 240 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -190 140 -190 {}
L 4 120 -150 140 -150 {}
L 4 120 -110 140 -110 {}
L 4 120 -70 140 -70 {}
L 4 120 -30 140 -30 {}
L 4 120 10 140 10 {}
L 4 120 50 140 50 {}
L 4 120 90 140 90 {}
L 4 120 130 140 130 {}
L 4 120 170 140 170 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=iref dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=vref dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=interleave dir=in}
B 5 137.5 -192.5 142.5 -187.5 {name=ib dir=out}
B 5 137.5 -152.5 142.5 -147.5 {name=idump dir=out}
B 5 137.5 -112.5 142.5 -107.5 {name=iidle dir=out}
B 5 137.5 -72.5 142.5 -67.5 {name=vbn dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=ib_b dir=out}
B 5 137.5 7.5 142.5 12.5 {name=iidle_b dir=out}
B 5 137.5 47.5 142.5 52.5 {name=vbn_b dir=out}
B 5 137.5 87.5 142.5 92.5 {name=itrim_a dir=out}
B 5 137.5 127.5 142.5 132.5 {name=itrim_b dir=out}
B 5 137.5 167.5 142.5 172.5 {name=vpark dir=out}
T {@symname} -80 -15 0 0 0.3 0.3 {}
T {@name} 125 -235 0 0 0.2 0.2 {}
T {vdd} 5 -215 0 0 0.2 0.2 {}
T {vss} 5 195 0 0 0.2 0.2 {}
T {iref} -115 -50 0 0 0.2 0.2 {}
T {vref} -115 -10 0 0 0.2 0.2 {}
T {interleave} -115 30 0 0 0.2 0.2 {}
T {ib} 115 -200 0 1 0.2 0.2 {}
T {idump} 115 -160 0 1 0.2 0.2 {}
T {iidle} 115 -120 0 1 0.2 0.2 {}
T {vbn} 115 -80 0 1 0.2 0.2 {}
T {ib_b} 115 -40 0 1 0.2 0.2 {}
T {iidle_b} 115 0 0 1 0.2 0.2 {}
T {vbn_b} 115 40 0 1 0.2 0.2 {}
T {itrim_a} 115 80 0 1 0.2 0.2 {}
T {itrim_b} 115 120 0 1 0.2 0.2 {}
T {vpark} 115 160 0 1 0.2 0.2 {}
