* phases of a settling case
vphi1 phi1_source 0 pwl(0 0 0.1u 0 0.101u {vdd} 2.5u {vdd} 2.501u 0)
vphi2 phi2_source 0 pwl(0 0 2.6u 0 2.601u {vdd} 5.0u {vdd} 5.001u 0 7.6u 0
+ 7.601u {vdd} 15.6u {vdd} 15.601u 0)
.end
