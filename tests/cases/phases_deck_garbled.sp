* phases with a level that is neither 0 nor vdd
vphi2 phi2_source 0 pwl(0 0 2.6u 0 2.601u 0.9 5.0u 0.9 5.001u 0)
.end
