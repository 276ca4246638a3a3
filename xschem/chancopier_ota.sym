v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
L 4 -40 80 -40 100 {}
L 4 -60 -20 -40 -20 {}
L 4 -50 -30 -50 -10 {}
L 4 -60 20 -40 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vref dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=y dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=fb dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=vbn dir=in}
T {@symname} -70 -75 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {vref} -75 -50 0 0 0.15 0.15 {}
T {y} -75 -10 0 0 0.15 0.15 {}
T {fb} -75 30 0 0 0.15 0.15 {}
T {vbn} -35 65 0 0 0.15 0.15 {}
T {out} 50 -10 0 0 0.15 0.15 {}
