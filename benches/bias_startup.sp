chancopier_bias power-up

* supply ramp, each reference source rides on it
Vdd vdd 0 PWL(0 0 1u {vdd})
Iref_source vdd iref_source PWL(0 0 1u {iref})
Rref_source vdd iref_source 10meg
Iref_diode vdd iref_diode PWL(0 0 1u {iref})
Rref_diode vdd iref_diode 10meg

* ten gate-only tails on each vbn
.subckt tails gate vss
Xtail1 vss gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xtail2 vss gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xtail3 vss gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xtail4 vss gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xtail5 vss gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xtail6 vss gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xtail7 vss gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xtail8 vss gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xtail9 vss gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xtail10 vss gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* copy with ib on the Phi1 level
Xbias_source vdd 0 iref_source ib_source idump_source iidle_source vbn_source chancopier_bias
Vib_source ib_source 0 PWL(0 0 1u 0.84)
Xdump_source idump_source idump_source 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
Viidle_source iidle_source 0 PWL(0 0 1u 0.8)
Xtails_source vbn_source 0 tails

* copy with ib into a diode like the memory transistor
Xbias_diode vdd 0 iref_diode ib_diode idump_diode iidle_diode vbn_diode chancopier_bias
Vib_diode ib_diode memory_diode 0
Xmemory_diode memory_diode memory_diode 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
Xdump_diode idump_diode idump_diode 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
Viidle_diode iidle_diode 0 PWL(0 0 1u 0.8)
Xtails_diode vbn_diode 0 tails

.control
set num_threads=1
save i(vib_source) i(vib_diode)

* uic starts every node at 0 V, so a dead operating point would stay dead
tran 5n 20u uic

* last sample more than 1 % from the final value
let ib_source = i(vib_source)
let ib_diode = i(vib_diode)
let final_source = ib_source[length(ib_source)-1]
let final_diode = ib_diode[length(ib_diode)-1]
let outside_source = abs(ib_source/final_source - 1) gt 0.01
let outside_diode = abs(ib_diode/final_diode - 1) gt 0.01
let start_source_us = vecmax(time*outside_source)*1e6
let start_diode_us = vecmax(time*outside_diode)*1e6
let start_us = max(start_source_us, start_diode_us)
let ib_final_ua = final_diode*1e6

echo "start_source_us = $&start_source_us"
echo "start_diode_us = $&start_diode_us"
echo "start_us = $&start_us"
echo "ib_final_ua = $&ib_final_ua"
.endc
.end
